* NAND2_X1_LVT: the lvt variant of NAND2_X1 (!(A&B) on Y).  sky130_fd_pr nfet_01v8_lvt / pfet_01v8_lvt.
* Every width of NAND2_X1; NMOS L 0.15 um, PMOS L 0.35 um (pfet_01v8_lvt has no bin below 0.35 um).
* Junctions as in NAND2_X1.
* Devices declared in cells.toml (the device table this file is checked against).
* Pins as the kit names them: A, B, Y, VPWR, VGND, VPB, VNB.
.subckt NAND2_X1_LVT A B Y VPWR VGND VPB VNB
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.71 l=0.35 nf=1 ad=0.09585 as=0.1988 pd=0.98 ps=1.98
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.71 l=0.35 nf=1 ad=0.09585 as=0.1988 pd=0.98 ps=1.98
XMNA Y A NMID VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.182 as=0.06825 pd=1.86 ps=0.86
XMNB NMID B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.06825 as=0.182 pd=0.86 ps=1.86
.ends NAND2_X1_LVT

* NOR2_X1_LVT: the lvt variant of NOR2_X1 (!(A|B) on Y).  sky130_fd_pr nfet_01v8_lvt / pfet_01v8_lvt.
* Every width of NOR2_X1; NMOS L 0.15 um, PMOS L 0.35 um (pfet_01v8_lvt has no bin below 0.35 um).
* Junctions as in NOR2_X1.
* Devices declared in cells.toml (the device table this file is checked against).
* Pins as the kit names them: A, B, Y, VPWR, VGND, VPB, VNB.
.subckt NOR2_X1_LVT A B Y VPWR VGND VPB VNB
XMPA PMID A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.105 as=0.28 pd=1.21 ps=2.56
XMPB Y B PMID VPB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.28 as=0.105 pd=2.56 ps=1.21
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.08775 as=0.182 pd=0.92 ps=1.86
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.08775 as=0.182 pd=0.92 ps=1.86
.ends NOR2_X1_LVT

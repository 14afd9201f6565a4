* NOR2_X1_LVT: the lvt variant of NOR2_X1 (!(A|B) on Y).  sky130_fd_pr nfet_01v8_lvt / pfet_01v8_lvt.
* Every width of NOR2_X1; NMOS L 0.15 um, PMOS L 0.35 um (pfet_01v8_lvt has no bin below 0.35 um).
* Junctions as in NOR2_X1.
* Devices declared in cells.toml (the device table this file is checked against).
* Pins as the kit names them: A, B, Y, VPWR, VGND, VPB, VNB.
.subckt NOR2_X1_LVT A B Y VPWR VGND VPB VNB
XMPA PMID A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.74 l=0.35 nf=1 ad=0.0777 as=0.2072 pd=0.95 ps=2.04
XMPB Y B PMID VPB sky130_fd_pr__pfet_01v8_lvt w=0.74 l=0.35 nf=1 ad=0.2072 as=0.0777 pd=2.04 ps=0.95
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.08775 as=0.182 pd=0.92 ps=1.86
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.08775 as=0.182 pd=0.92 ps=1.86
.ends NOR2_X1_LVT

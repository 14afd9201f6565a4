* BUF_X1_LVT: the lvt variant of BUF_X1 (A on X).  sky130_fd_pr nfet_01v8_lvt / pfet_01v8_lvt.
* Every width of BUF_X1; NMOS L 0.15 um, PMOS L 0.35 um (pfet_01v8_lvt has no bin below 0.35 um).
* Junctions as in BUF_X1.
* Devices declared in cells.toml (the device table this file is checked against).
* Pins as the kit names them: A, X, VPWR, VGND, VPB, VNB.
.subckt BUF_X1_LVT A X VPWR VGND VPB VNB
XMP1 AN A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.58 l=0.35 nf=1 ad=0.1624 as=0.1624 pd=1.72 ps=1.72
XMN1 AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15 nf=1 ad=0.1456 as=0.1456 pd=1.6 ps=1.6
XMP2 X AN VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.58 l=0.35 nf=1 ad=0.1624 as=0.1624 pd=1.72 ps=1.72
XMN2 X AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15 nf=1 ad=0.1456 as=0.1456 pd=1.6 ps=1.6
.ends BUF_X1_LVT

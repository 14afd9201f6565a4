* INV_X1_LVT: the lvt variant of INV_X1 (!A on Y).  sky130_fd_pr nfet_01v8_lvt / pfet_01v8_lvt.
* Every width of INV_X1; NMOS L 0.15 um, PMOS L 0.35 um (pfet_01v8_lvt has no bin below 0.35 um).
* Junctions as in INV_X1.
* Devices declared in cells.toml (the device table this file is checked against).
* Pins as the kit names them: A, Y, VPWR, VGND, VPB, VNB.
.subckt INV_X1_LVT A Y VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 nf=1 ad=0.182 as=0.182 pd=1.86 ps=1.86
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.71 l=0.35 nf=1 ad=0.1988 as=0.1988 pd=1.98 ps=1.98
.ends INV_X1_LVT

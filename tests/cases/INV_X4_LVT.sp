* INV_X4_LVT: the lvt variant of INV_X4 (!A on Y).  sky130_fd_pr nfet_01v8_lvt / pfet_01v8_lvt.
* Every width of INV_X4; NMOS L 0.15 um, PMOS L 0.35 um (pfet_01v8_lvt has no bin below 0.35 um).
* Junctions as in INV_X4.
* Devices declared in cells.toml (the device table this file is checked against).
* Pins as the kit names them: A, Y, VPWR, VGND, VPB, VNB.
.subckt INV_X4_LVT A Y VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=4 ad=0.351 as=0.5395 pd=3.68 ps=5.56
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=2.84 l=0.35 nf=4 ad=0.3834 as=0.5893 pd=3.92 ps=5.92
.ends INV_X4_LVT

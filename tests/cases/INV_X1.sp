* INV_X1: Y = !A.  sky130_fd_pr nfet_01v8 / pfet_01v8 at minimum L (0.15 um).
* Sizes: NMOS 0.65 um and PMOS 1.00 um, the widths of the kit's inv_1 (so its tables are a
* fair reference), with pfet_01v8 instead of the kit's pfet_01v8_hvt: the lower-Vt PMOS
* makes up most of the hole-mobility gap, putting the rise/fall delay ratio near 1 at 1.8 V.
* Pins as the kit names them: A, Y, VPWR, VGND, VPB, VNB.
.subckt INV_X1 A Y VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends INV_X1

* INV_X4: Y = !A, four times INV_X1's drive.  sky130_fd_pr nfet_01v8 / pfet_01v8 at L = 0.15 um.
* Sizes: four fingers a type of INV_X1's widths (NMOS 4 x 0.65 um, PMOS 4 x 1.00 um), the widths of
* the kit's inv_4; w is the total over the fingers (nf = 4), as the kit's models take it.
* Junctions: one strip a type, S G D G S G D G S: two shared drains, two end and one shared source.
* Devices declared in cells.toml (the device table this file is checked against).
* Pins as the kit names them: A, Y, VPWR, VGND, VPB, VNB.
.subckt INV_X4 A Y VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=4 ad=0.351 as=0.5395 pd=3.68 ps=5.56
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.54 as=0.83 pd=5.08 ps=7.66
.ends INV_X4

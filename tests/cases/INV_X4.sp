* INV_X4: Y = !A, four times INV_X1's drive.  sky130_fd_pr nfet_01v8 / pfet_01v8 at L = 0.15 um.
* Sizes: four fingers a type, each network's saturation current equal to the kit's inv_4's at tt,
* 1.8 V, 25 C (partivolt.char.sizing, as INV_X1 to inv_1; the PMOS fingers narrower than inv_4's
* 1.00 um); w is the total over the fingers (nf = 4), as the kit's models take it.
* Junctions: one strip a type, S G D G S G D G S: two shared drains, two end and one shared source.
* Devices declared in cells.toml (the device table this file is checked against).
* Pins as the kit names them: A, Y, VPWR, VGND, VPB, VNB.
.subckt INV_X4 A Y VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=4 ad=0.351 as=0.5395 pd=3.68 ps=5.56
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.84 l=0.15 nf=4 ad=0.3834 as=0.5893 pd=3.92 ps=5.92
.ends INV_X4

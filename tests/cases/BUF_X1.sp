* BUF_X1: X = A.  Two inverters, sky130_fd_pr nfet_01v8 / pfet_01v8 at minimum L (0.15 um).
* Sizes: the two stages of the kit's buf_1 in its proportions (one factor a device type), each
* network's saturation current equal to buf_1's at tt, 1.8 V, 25 C, with pfet_01v8 where buf_1 has
* pfet_01v8_hvt (partivolt.char.sizing, as in INV_X1).
* Equal stages keep the input pin small (about 0.8 of INV_X1's) at the price of some delay at
* large loads. Junctions as in INV_X1: contacted diffusion 0.28 um, AD = W x 0.28, PD = 2 (W + 0.28).
* Pins as the kit names them: A, X, VPWR, VGND, VPB, VNB.
.subckt BUF_X1 A X VPWR VGND VPB VNB
XMP1 AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15 ad=0.1624 as=0.1624 pd=1.72 ps=1.72
XMN1 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1456 as=0.1456 pd=1.6 ps=1.6
XMP2 X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15 ad=0.1624 as=0.1624 pd=1.72 ps=1.72
XMN2 X AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1456 as=0.1456 pd=1.6 ps=1.6
.ends BUF_X1

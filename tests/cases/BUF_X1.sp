* BUF_X1: X = A.  Two inverters, sky130_fd_pr nfet_01v8 / pfet_01v8 at minimum L (0.15 um).
* Sizes: NMOS 0.52 um and PMOS 0.79 um in both stages, the widths of the kit's buf_1 (so its
* tables are a fair reference), with pfet_01v8 instead of the kit's pfet_01v8_hvt as in INV_X1.
* Equal stages keep the input pin small (about 0.8 of INV_X1's) at the price of some delay at
* large loads. Junctions as in INV_X1: contacted diffusion 0.28 um, AD = W x 0.28, PD = 2 (W + 0.28).
* Pins as the kit names them: A, X, VPWR, VGND, VPB, VNB.
.subckt BUF_X1 A X VPWR VGND VPB VNB
XMP1 AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15 ad=0.2212 as=0.2212 pd=2.14 ps=2.14
XMN1 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1456 as=0.1456 pd=1.6 ps=1.6
XMP2 X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15 ad=0.2212 as=0.2212 pd=2.14 ps=2.14
XMN2 X AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1456 as=0.1456 pd=1.6 ps=1.6
.ends BUF_X1

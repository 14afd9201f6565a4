* NAND2_X1: Y = !(A&B).  sky130_fd_pr nfet_01v8 / pfet_01v8 at minimum L (0.15 um).
* Sizes: NMOS two in series, PMOS two in parallel, each network's saturation current (mean over
* the two arcs) equal to the kit's nand2_1's at tt, 1.8 V, 25 C, with pfet_01v8 where nand2_1 has
* pfet_01v8_hvt (partivolt.char.sizing, as in INV_X1). As in nand2_1, A drives the NMOS next to
* the output and B the one next to ground: A is the faster input of the pull-down stack (its
* internal node is already low).
* Junctions as in INV_X1, for one diffusion strip a type with the gates in a row:
*   PMOS  VPWR [0.28] A [Y, 0.27 shared: 0.05 + 0.17 + 0.05] B [0.28] VPWR
*   NMOS  Y [0.28] A [NMID, 0.21 uncontacted: poly spacing, poly.2] B [0.28] VGND
* a shared region split half to each transistor (area W x L / 2, perimeter W + L).
* Pins as the kit names them: A, B, Y, VPWR, VGND, VPB, VNB.
.subckt NAND2_X1 A B Y VPWR VGND VPB VNB
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.71 l=0.15 ad=0.09585 pd=0.98 as=0.1988 ps=1.98
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.71 l=0.15 ad=0.09585 pd=0.98 as=0.1988 ps=1.98
XMNA Y A NMID VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.182 pd=1.86 as=0.06825 ps=0.86
XMNB NMID B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.06825 pd=0.86 as=0.182 ps=1.86
.ends NAND2_X1

* NOR2_X1: Y = !(A|B).  sky130_fd_pr nfet_01v8 / pfet_01v8 at L = 0.15 um.
* Sizes: PMOS two in series, NMOS two in parallel, each network's saturation current (mean over the
* two arcs) equal to the kit's nor2_1's at tt, 1.8 V, 25 C (partivolt.char.sizing, as in INV_X1).
* As in nor2_1, A drives the PMOS next to VPWR and B the one next to the output.
* Devices declared in cells.toml (the device table this file is checked against).
* Pins as the kit names them: A, B, Y, VPWR, VGND, VPB, VNB.
.subckt NOR2_X1 A B Y VPWR VGND VPB VNB
XMPA PMID A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.74 l=0.15 nf=1 ad=0.0777 as=0.2072 pd=0.95 ps=2.04
XMPB Y B PMID VPB sky130_fd_pr__pfet_01v8 w=0.74 l=0.15 nf=1 ad=0.2072 as=0.0777 pd=2.04 ps=0.95
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.08775 as=0.182 pd=0.92 ps=1.86
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.08775 as=0.182 pd=0.92 ps=1.86
.ends NOR2_X1

* INV_X1: Y = !A.  sky130_fd_pr nfet_01v8 / pfet_01v8 at minimum L (0.15 um).
* Sizes: the drop-in for the kit's inv_1. With pfet_01v8 where inv_1 has pfet_01v8_hvt, each
* network is sized so that its saturation current at tt, 1.8 V, 25 C equals inv_1's, from DC runs
* of both cells (partivolt.char.sizing; the figures in docs/cells.md): the NMOS keeps inv_1's
* width (the same model), the PMOS is narrower than inv_1's 1.00 um. Widths in cells.toml.
* Junctions (added for characterisation): the kit's models default AD/AS/PD/PS to 0, i.e. no
* drain capacitance at all, and then a slow input (1.5 ns) into a tiny load gives a negative
* cell_fall (-7 ps) that no layout has. Each source/drain is given the contacted diffusion a
* layout must have: 0.28 um long = contact to gate 0.05 (licon.11) + contact 0.17 (licon.1) +
* diffusion beyond the contact 0.06 (licon.5c), so AD = W x 0.28 um^2, PD = 2 (W + 0.28) um.
* Pins as the kit names them: A, Y, VPWR, VGND, VPB, VNB.
.subckt INV_X1 A Y VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.182 as=0.182 pd=1.86 ps=1.86
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.71 l=0.15 ad=0.1988 as=0.1988 pd=1.98 ps=1.98
.ends INV_X1

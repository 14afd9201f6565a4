# The cell set: devices, figures at the default corner, planted faults

Written by `partivolt report` from the figures record of the last test session and from `cells.toml`. Figure ids at a corner are `<corner>/<figure>`; the unmet list is `unmet.toml`. The held-out bound is 5 % or 2 ps (the larger) at every point; its value is the worst |error| over that allowance.

## Devices (cells.toml)

Every transistor as declared; w is the total over the fingers (um), l in um. The check figure `devices.<cell>` compares the committed netlist the characteriser simulates with this table, device by device (docs/cells.md).

| cell | device | model | d g s b | w | l | nf |
|---|---|---|---|---|---|---|
| INV_X1 | MN | nfet_01v8 | Y A VGND VNB | 0.65 | 0.15 | 1 |
| INV_X1 | MP | pfet_01v8 | Y A VPWR VPB | 1 | 0.15 | 1 |
| INV_X4 | MN | nfet_01v8 | Y A VGND VNB | 2.6 | 0.15 | 4 |
| INV_X4 | MP | pfet_01v8 | Y A VPWR VPB | 4 | 0.15 | 4 |
| NAND2_X1 | MPA | pfet_01v8 | Y A VPWR VPB | 1 | 0.15 | 1 |
| NAND2_X1 | MPB | pfet_01v8 | Y B VPWR VPB | 1 | 0.15 | 1 |
| NAND2_X1 | MNA | nfet_01v8 | Y A NMID VNB | 0.65 | 0.15 | 1 |
| NAND2_X1 | MNB | nfet_01v8 | NMID B VGND VNB | 0.65 | 0.15 | 1 |
| NOR2_X1 | MPA | pfet_01v8 | PMID A VPWR VPB | 1 | 0.15 | 1 |
| NOR2_X1 | MPB | pfet_01v8 | Y B PMID VPB | 1 | 0.15 | 1 |
| NOR2_X1 | MNA | nfet_01v8 | Y A VGND VNB | 0.65 | 0.15 | 1 |
| NOR2_X1 | MNB | nfet_01v8 | Y B VGND VNB | 0.65 | 0.15 | 1 |
| BUF_X1 | MP1 | pfet_01v8 | AN A VPWR VPB | 0.79 | 0.15 | 1 |
| BUF_X1 | MN1 | nfet_01v8 | AN A VGND VNB | 0.52 | 0.15 | 1 |
| BUF_X1 | MP2 | pfet_01v8 | X AN VPWR VPB | 0.79 | 0.15 | 1 |
| BUF_X1 | MN2 | nfet_01v8 | X AN VGND VNB | 0.52 | 0.15 | 1 |
| INV_X1_LVT | MN | nfet_01v8_lvt | Y A VGND VNB | 0.65 | 0.15 | 1 |
| INV_X1_LVT | MP | pfet_01v8_lvt | Y A VPWR VPB | 1 | 0.35 | 1 |
| INV_X4_LVT | MN | nfet_01v8_lvt | Y A VGND VNB | 2.6 | 0.15 | 4 |
| INV_X4_LVT | MP | pfet_01v8_lvt | Y A VPWR VPB | 4 | 0.35 | 4 |
| NAND2_X1_LVT | MPA | pfet_01v8_lvt | Y A VPWR VPB | 1 | 0.35 | 1 |
| NAND2_X1_LVT | MPB | pfet_01v8_lvt | Y B VPWR VPB | 1 | 0.35 | 1 |
| NAND2_X1_LVT | MNA | nfet_01v8_lvt | Y A NMID VNB | 0.65 | 0.15 | 1 |
| NAND2_X1_LVT | MNB | nfet_01v8_lvt | NMID B VGND VNB | 0.65 | 0.15 | 1 |
| NOR2_X1_LVT | MPA | pfet_01v8_lvt | PMID A VPWR VPB | 1 | 0.35 | 1 |
| NOR2_X1_LVT | MPB | pfet_01v8_lvt | Y B PMID VPB | 1 | 0.35 | 1 |
| NOR2_X1_LVT | MNA | nfet_01v8_lvt | Y A VGND VNB | 0.65 | 0.15 | 1 |
| NOR2_X1_LVT | MNB | nfet_01v8_lvt | Y B VGND VNB | 0.65 | 0.15 | 1 |
| BUF_X1_LVT | MP1 | pfet_01v8_lvt | AN A VPWR VPB | 0.79 | 0.35 | 1 |
| BUF_X1_LVT | MN1 | nfet_01v8_lvt | AN A VGND VNB | 0.52 | 0.15 | 1 |
| BUF_X1_LVT | MP2 | pfet_01v8_lvt | X AN VPWR VPB | 0.79 | 0.35 | 1 |
| BUF_X1_LVT | MN2 | nfet_01v8_lvt | X AN VGND VNB | 0.52 | 0.15 | 1 |

| cell | reference | check figure | measured | met |
|---|---|---|---|---|
| INV_X1 | sky130_fd_sc_hd__inv_1 | devices.INV_X1 | every device agrees | yes |
| INV_X4 | sky130_fd_sc_hd__inv_4 | devices.INV_X4 | every device agrees | yes |
| NAND2_X1 | sky130_fd_sc_hd__nand2_1 | devices.NAND2_X1 | every device agrees | yes |
| NOR2_X1 | sky130_fd_sc_hd__nor2_1 | devices.NOR2_X1 | every device agrees | yes |
| BUF_X1 | sky130_fd_sc_hd__buf_1 | devices.BUF_X1 | every device agrees | yes |
| INV_X1_LVT | standard-Vt twin | devices.INV_X1_LVT | every device agrees | yes |
| INV_X4_LVT | standard-Vt twin | devices.INV_X4_LVT | every device agrees | yes |
| NAND2_X1_LVT | standard-Vt twin | devices.NAND2_X1_LVT | every device agrees | yes |
| NOR2_X1_LVT | standard-Vt twin | devices.NOR2_X1_LVT | every device agrees | yes |
| BUF_X1_LVT | standard-Vt twin | devices.BUF_X1_LVT | every device agrees | yes |

## Cells at tt_025C_1v80 (the default corner)

| cell.arc | worst held-out (5 % or 2 ps): entry, measured | reference (bound) | cell_rise | cell_fall | rise_transition | fall_transition | sense |
|---|---|---|---|---|---|---|---|
| INV_X1.A->Y | cell_fall: -2.79 % (-4.11 ps of 147.73 ps) at (0.4425 ns, 0.01061 pF), 0.56 of the allowance | kit sky130_fd_sc_hd__inv_1, median \|error\| (25 %) | 10.44 % (signed -10.44 %) | 6.96 % (signed -6.96 %) | 2.57 % (signed +0.68 %) | 4.54 % (signed -4.52 %) | ok |
| INV_X4.A->Y | cell_fall: -2.53 % (-1.43 ps of 56.57 ps) at (0.1482 ns, 0.01524 pF), 0.51 of the allowance | kit sky130_fd_sc_hd__inv_4, median \|error\| (25 %) | 33.14 % (signed -33.14 %) (unmet list) | 11.07 % (signed -7.09 %) | 8.25 % (signed -8.18 %) | 7.17 % (signed -5.04 %) | ok |
| NAND2_X1.A->Y | cell_fall: -2.09 % (-6.22 ps of 298.36 ps) at (0.5772 ns, 0.02031 pF), 0.42 of the allowance | kit sky130_fd_sc_hd__nand2_1, median \|error\| (25 %) | 18.00 % (signed -18.00 %) | 4.81 % (signed +3.52 %) | 5.85 % (signed -4.99 %) | 2.94 % (signed +1.56 %) | ok |
| NAND2_X1.B->Y | cell_rise: -1.94 % (-6.65 ps of 342.48 ps) at (0.5772 ns, 0.02031 pF), 0.39 of the allowance | kit sky130_fd_sc_hd__nand2_1, median \|error\| (25 %) | 16.33 % (signed -16.33 %) | 2.95 % (signed +0.02 %) | 6.09 % (signed -5.24 %) | 2.65 % (signed +1.34 %) | ok |
| NOR2_X1.A->Y | cell_fall: -1.88 % (-0.67 ps of 35.63 ps) at (0.06746 ns, 0.0006729 pF), 0.33 of the allowance | kit sky130_fd_sc_hd__nor2_1, median \|error\| (25 %) | 14.42 % (signed -14.42 %) | 1.84 % (signed -0.77 %) | 2.95 % (signed -2.39 %) | 1.98 % (signed -1.98 %) | ok |
| NOR2_X1.B->Y | rise_transition: -3.15 % (-1.56 ps of 49.69 ps) at (0.09969 ns, 0.0005611 pF), 0.63 of the allowance | kit sky130_fd_sc_hd__nor2_1, median \|error\| (25 %) | 12.88 % (signed -12.88 %) | 2.65 % (signed -1.00 %) | 3.31 % (signed -2.99 %) | 2.10 % (signed -2.10 %) | ok |
| BUF_X1.A->X | cell_fall: -1.62 % (-1.86 ps of 114.63 ps) at (0.2524 ns, 0.001496 pF), 0.32 of the allowance | kit sky130_fd_sc_hd__buf_1, median \|error\| (25 %) | 14.65 % (signed -14.65 %) | 22.15 % (signed -22.15 %) | 12.42 % (signed -12.42 %) | 7.62 % (signed -7.62 %) | ok |
| INV_X1_LVT.A->Y | cell_fall: -2.88 % (-1.36 ps of 47.29 ps) at (0.2083 ns, 0.003293 pF), 0.58 of the allowance | svt twin, median lvt / twin (ranges below) | 0.443 (0.436 to 0.501) | 0.856 (0.708 to 0.885) | 0.512 (0.480 to 0.813) | 0.875 (0.823 to 0.954) | ok |
| INV_X4_LVT.A->Y | cell_fall: -3.39 % (-4.02 ps of 118.61 ps) at (0.2503 ns, 0.06348 pF), 0.68 of the allowance | svt twin, median lvt / twin (ranges below) | 0.427 (0.318 to 0.489) | 0.718 (0.416 to 0.879) | 0.734 (0.484 to 0.811) | 0.954 (0.839 to 1.032) | ok |
| NAND2_X1_LVT.A->Y | rise_transition: -2.61 % (-1.26 ps of 48.29 ps) at (0.1045 ns, 0.001815 pF), 0.52 of the allowance | svt twin, median lvt / twin (ranges below) | 0.460 (0.433 to 0.483) | 0.821 (0.761 to 0.839) | 0.516 (0.480 to 0.802) | 0.844 (0.767 to 0.920) | ok |
| NAND2_X1_LVT.B->Y | rise_transition: -3.56 % (-1.88 ps of 52.87 ps) at (0.1045 ns, 0.001815 pF), 0.71 of the allowance | svt twin, median lvt / twin (ranges below) | 0.456 (0.422 to 0.484) | 0.802 (0.701 to 0.821) | 0.503 (0.479 to 0.789) | 0.832 (0.768 to 0.958) | ok |
| NOR2_X1_LVT.A->Y | cell_fall: -2.63 % (-1.29 ps of 48.97 ps) at (0.5999 ns, 0.0006144 pF), 0.53 of the allowance | svt twin, median lvt / twin (ranges below) | 0.411 (0.338 to 0.446) | 0.837 (0.618 to 1.003) | 0.543 (0.457 to 0.962) | 1.012 (0.880 to 1.255) | ok |
| NOR2_X1_LVT.B->Y | cell_fall: -3.13 % (-2.39 ps of 76.55 ps) at (0.2233 ns, 0.00716 pF), 0.63 of the allowance | svt twin, median lvt / twin (ranges below) | 0.400 (0.379 to 0.468) | 0.818 (0.157 to 0.911) | 0.544 (0.457 to 0.719) | 0.907 (0.840 to 0.966) | ok |
| BUF_X1_LVT.A->X | cell_fall: -0.82 % (-1.30 ps of 157.31 ps) at (0.3069 ns, 0.00704 pF), 0.16 of the allowance | svt twin, median lvt / twin (ranges below) | 0.480 (0.437 to 0.518) | 0.579 (0.381 to 0.739) | 0.486 (0.481 to 0.821) | 0.824 (0.736 to 0.850) | ok |

The lvt cells' bound, a range of the median lvt / twin an entry type: cell_rise 0.3 to 0.6; cell_fall 0.45 to 1; rise_transition 0.4 to 0.85; fall_transition 0.7 to 1.3 (docs/cells.md).

| cell | function (truth table) | pin capacitance against AC (10 %) |
|---|---|---|
| INV_X1 | !A: ok | A -0.00 % (0.0021425 vs 0.00214252) |
| INV_X4 | !A: ok | A -0.00 % (0.00857006 vs 0.00857008) |
| NAND2_X1 | !(A&B): ok | A -0.00 % (0.0021425 vs 0.00214252); B -1.01 % (0.00208642 vs 0.00210771) |
| NOR2_X1 | !(A\|B): ok | A -0.42 % (0.00212037 vs 0.00212938); B -0.00 % (0.0021425 vs 0.00214251) |
| BUF_X1 | A: ok | A +0.01 % (0.00170132 vs 0.00170122) |
| INV_X1_LVT | !A: ok | A -0.00 % (0.00326927 vs 0.00326931) |
| INV_X4_LVT | !A: ok | A +0.00 % (0.0130778 vs 0.0130772) |
| NAND2_X1_LVT | !(A&B): ok | A +0.00 % (0.00326938 vs 0.0032693); B -0.68 % (0.00322698 vs 0.00324903) |
| NOR2_X1_LVT | !(A\|B): ok | A -0.01 % (0.00326551 vs 0.00326588); B -0.00 % (0.00326924 vs 0.00326932) |
| BUF_X1_LVT | A: ok | A +0.00 % (0.00257779 vs 0.00257767) |

Held-out errors a cell: [tt_025C_1v80-heldout.png](cells/tt_025C_1v80-heldout.png)

## The sampled cells at the other corners

| corner | cells | worst held-out (of the allowance) | worst kit median (25 %) | cell figures not met |
|---|---|---|---|---|
| tt_100C_1v80 | BUF_X1, INV_X1, NAND2_X1 | NAND2_X1.A->Y.rise_transition: +2.19 % (+2.68 ps of 122.39 ps) at (0.1468 ns, 0.01334 pF), 0.44 of the allowance | BUF_X1.A->X.cell_fall: 23.23 % (signed median -23.23 %, 56 points) | 0 |
| ss_n40C_1v60 | BUF_X1, INV_X1, NAND2_X1 | INV_X1.A->Y.fall_transition: +2.38 % (+6.57 ps of 276.30 ps) at (0.5712 ns, 0.04422 pF), 0.48 of the allowance | BUF_X1.A->X.cell_rise: 34.75 % (signed median -34.75 %, 56 points) (unmet list) | 7 |
| ss_100C_1v60 | BUF_X1, INV_X1, NAND2_X1 | NAND2_X1.A->Y.cell_rise: -3.09 % (-4.95 ps of 159.95 ps) at (0.2601 ns, 0.006511 pF), 0.62 of the allowance | BUF_X1.A->X.cell_fall: 33.66 % (signed median -33.66 %, 56 points) (unmet list) | 5 |
| ff_n40C_1v95 | BUF_X1, INV_X1, NAND2_X1 | INV_X1.A->Y.cell_fall: -4.82 % (-1.47 ps of 30.50 ps) at (0.2445 ns, 0.002766 pF), 0.73 of the allowance | NAND2_X1.A->Y.cell_fall: 25.85 % (signed median +16.47 %, 56 points) (unmet list) | 1 |
| ff_100C_1v95 | BUF_X1, INV_X1, NAND2_X1 | INV_X1.A->Y.cell_fall: -3.47 % (-4.70 ps of 135.48 ps) at (0.5172 ns, 0.01457 pF), 0.69 of the allowance | NAND2_X1.A->Y.cell_fall: 23.26 % (signed median +18.99 %, 56 points) | 0 |

## Planted faults

14 of 14 faults caught (every figure recorded for it outside its bound); the figure is the one that caught it, the value what it measured with the fault.

Planted where the fault would arise (a netlist, the characteriser, the WR-TP update, the wire model, a writer) and run through the pipeline:

| fault | figure that caught it | value | bound | caught |
|---|---|---|---|---|
| char_rise_fall_swapped | heldout.NAND2_X1.A->Y.cell_rise | -21.64 % (-19.99 ps of 92.40 ps) at (0.4214 ns, 0.00155 pF), 4.33 of the allowance; clean run: -2.02 % (-6.71 ps of 331.85 ps) at (0.5772 ns, 0.02031 pF), 0.40 of the allowance; also failing: heldout.NAND2_X1.A->Y.cell_fall, heldout.NAND2_X1.A->Y.fall_transition, heldout.NAND2_X1.A->Y.rise_transition | 5 % or 2 ps | yes |
| char_wrong_timing_sense | sense.NAND2_X1.A->Y | simulated negative_unate (output moves -1.800 to -1.799 V for a rising input), Liberty positive_unate; clean run: simulated negative_unate (output moves -1.800 to -1.799 V for a rising input), Liberty negative_unate | Liberty timing_sense = simulated direction | yes |
| nand2_pulldown_l_doubled | devices.NAND2_X1 | XMNB: l = 0.3, declared 0.15 | no mismatch | yes |
| nand2_pulldown_l_doubled | heldout.NAND2_X1.A->Y.cell_fall | +24.94 % (+62.52 ps of 250.72 ps) at (0.01391 ns, 0.04342 pF), 4.99 of the allowance | 5 % or 2 ps | yes |
| nand2_pulldown_l_doubled | heldout.NAND2_X1.A->Y.fall_transition | +28.12 % (+19.76 ps of 70.27 ps) at (0.01479 ns, 0.008504 pF), 5.62 of the allowance | 5 % or 2 ps | yes |
| nand2_pulldown_l_doubled | heldout.NAND2_X1.B->Y.cell_fall | +26.90 % (+18.27 ps of 67.93 ps) at (0.01479 ns, 0.008504 pF), 5.38 of the allowance | 5 % or 2 ps | yes |
| nand2_pulldown_l_doubled | heldout.NAND2_X1.B->Y.fall_transition | +28.25 % (+17.28 ps of 61.18 ps) at (0.06666 ns, 0.007148 pF), 5.65 of the allowance | 5 % or 2 ps | yes |
| sweep_t_reversed | INV_X1.cell.fall.crossover.1v40 | none in -40..125 C (falling); direct: +13.1782 ps over -40.0..42.5 C (+0.1597 ps/C), +11.8265 ps over 42.5..125.0 C (+0.1434 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X1.cell.fall.crossover.1v60 | none in -40..125 C (falling); direct: +12.2129 ps over -40.0..42.5 C (+0.1480 ps/C), +11.7570 ps over 42.5..125.0 C (+0.1425 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X1.cell.fall.crossover.1v80 | none in -40..125 C (falling); direct: +11.2361 ps over -40.0..42.5 C (+0.1362 ps/C), +11.3181 ps over 42.5..125.0 C (+0.1372 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X1.cell.fall.crossover.1v95 | none in -40..125 C (falling); direct: +10.6727 ps over -40.0..42.5 C (+0.1294 ps/C), +11.0132 ps over 42.5..125.0 C (+0.1335 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X1.cell.rise.crossover.1v40 | none in -40..125 C (rising); direct: -67.1719 ps over -40.0..42.5 C (-0.8142 ps/C), -40.8621 ps over 42.5..125.0 C (-0.4953 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X1.cell.rise.crossover.1v60 | none in -40..125 C (rising); direct: -30.9304 ps over -40.0..42.5 C (-0.3749 ps/C), -22.0006 ps over 42.5..125.0 C (-0.2667 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X1.cell.rise.crossover.1v80 | none in -40..125 C (rising); direct: -16.9688 ps over -40.0..42.5 C (-0.2057 ps/C), -13.3448 ps over 42.5..125.0 C (-0.1618 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X1.cell.rise.crossover.1v95 | none in -40..125 C (rising); direct: -11.7034 ps over -40.0..42.5 C (-0.1419 ps/C), -9.7077 ps over 42.5..125.0 C (-0.1177 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X1.wire.fall.crossover.1v40 | none in -40..125 C (falling); direct: +1009.1094 ps over -40.0..42.5 C (+12.2316 ps/C), +981.7607 ps over 42.5..125.0 C (+11.9001 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X1.wire.fall.crossover.1v60 | none in -40..125 C (falling); direct: +993.0389 ps over -40.0..42.5 C (+12.0368 ps/C), +1028.7475 ps over 42.5..125.0 C (+12.4697 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X1.wire.fall.crossover.1v80 | none in -40..125 C (falling); direct: +976.3005 ps over -40.0..42.5 C (+11.8339 ps/C), +1043.7023 ps over 42.5..125.0 C (+12.6509 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X1.wire.fall.crossover.1v95 | none in -40..125 C (falling); direct: +969.0075 ps over -40.0..42.5 C (+11.7455 ps/C), +1048.2812 ps over 42.5..125.0 C (+12.7064 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X1.wire.rise.crossover.1v40 | none in -40..125 C (rising); direct: -2436.9020 ps over -40.0..42.5 C (-29.5382 ps/C), -1087.8148 ps over 42.5..125.0 C (-13.1856 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X1.wire.rise.crossover.1v60 | none in -40..125 C (rising); direct: -767.1586 ps over -40.0..42.5 C (-9.2989 ps/C), -228.7140 ps over 42.5..125.0 C (-2.7723 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X1.wire.rise.crossover.1v80 | 50.7 C (min); direct: +5.6130 ps over 35.7..50.7 C (+0.3742 ps/C), +14.7041 ps over 50.7..65.7 C (+0.9803 ps/C); model's signs - + | each side's slope of the model's sign, \|move\| > 0.05 ps (opposite signs) | yes |
| sweep_t_reversed | INV_X1.wire.rise.crossover.1v95 | none in -40..125 C (falling); direct: +138.4072 ps over -40.0..42.5 C (+1.6777 ps/C), +317.5501 ps over 42.5..125.0 C (+3.8491 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.cell.fall.crossover.1v40 | none in -40..125 C (falling); direct: +3.3432 ps over -40.0..42.5 C (+0.0405 ps/C), +2.9971 ps over 42.5..125.0 C (+0.0363 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.cell.fall.crossover.1v60 | none in -40..125 C (falling); direct: +3.1468 ps over -40.0..42.5 C (+0.0381 ps/C), +3.0750 ps over 42.5..125.0 C (+0.0373 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.cell.fall.crossover.1v80 | none in -40..125 C (falling); direct: +2.9887 ps over -40.0..42.5 C (+0.0362 ps/C), +3.0689 ps over 42.5..125.0 C (+0.0372 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.cell.fall.crossover.1v95 | none in -40..125 C (falling); direct: +2.9719 ps over -40.0..42.5 C (+0.0360 ps/C), +3.0682 ps over 42.5..125.0 C (+0.0372 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.cell.rise.crossover.1v40 | none in -40..125 C (rising); direct: -21.2072 ps over -40.0..42.5 C (-0.2571 ps/C), -13.7121 ps over 42.5..125.0 C (-0.1662 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.cell.rise.crossover.1v60 | none in -40..125 C (rising); direct: -10.5785 ps over -40.0..42.5 C (-0.1282 ps/C), -7.8675 ps over 42.5..125.0 C (-0.0954 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.cell.rise.crossover.1v80 | none in -40..125 C (rising); direct: -6.2381 ps over -40.0..42.5 C (-0.0756 ps/C), -5.0182 ps over 42.5..125.0 C (-0.0608 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.cell.rise.crossover.1v95 | none in -40..125 C (rising); direct: -4.4834 ps over -40.0..42.5 C (-0.0543 ps/C), -3.7618 ps over 42.5..125.0 C (-0.0456 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.wire.fall.crossover.1v40 | none in -40..125 C (falling); direct: +818.8710 ps over -40.0..42.5 C (+9.9257 ps/C), +838.2611 ps over 42.5..125.0 C (+10.1607 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.wire.fall.crossover.1v60 | none in -40..125 C (falling); direct: +824.8641 ps over -40.0..42.5 C (+9.9984 ps/C), +843.2376 ps over 42.5..125.0 C (+10.2211 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.wire.fall.crossover.1v80 | none in -40..125 C (falling); direct: +821.5751 ps over -40.0..42.5 C (+9.9585 ps/C), +841.2062 ps over 42.5..125.0 C (+10.1964 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.wire.fall.crossover.1v95 | none in -40..125 C (falling); direct: +818.7253 ps over -40.0..42.5 C (+9.9239 ps/C), +839.2092 ps over 42.5..125.0 C (+10.1722 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.wire.rise.crossover.1v40 | 78.1 C (min); direct: +67.6841 ps over 63.1..78.1 C (+4.5123 ps/C), +77.5120 ps over 78.1..93.1 C (+5.1675 ps/C); model's signs - + | each side's slope of the model's sign, \|move\| > 0.05 ps (opposite signs) | yes |
| sweep_t_reversed | INV_X4.wire.rise.crossover.1v60 | none in -40..125 C (falling); direct: +414.4380 ps over -40.0..42.5 C (+5.0235 ps/C), +593.8621 ps over 42.5..125.0 C (+7.1983 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.wire.rise.crossover.1v80 | none in -40..125 C (falling); direct: +583.7788 ps over -40.0..42.5 C (+7.0761 ps/C), +667.0231 ps over 42.5..125.0 C (+8.0851 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.wire.rise.crossover.1v95 | none in -40..125 C (falling); direct: +640.6672 ps over -40.0..42.5 C (+7.7657 ps/C), +693.7599 ps over 42.5..125.0 C (+8.4092 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| tc_dropped | wire.r_t.nom.n40C | worst 28.4 % at -40 C (line 4: 368.317 ohm vs ngspice 286.914 ohm); by temperature 28.4 % at -40 C, 1.61 % at 25 C, 18.3 % at 100 C, 23.4 % at 125 C; at 25 C alone, the old check's one temperature and 2 % bound: 1.61 % | 0.1 % | yes |
| tc_x1000 | wire.r_t.nom.n40C | worst 2.83e+04 % at -40 C (line 4: -81034.8 ohm vs ngspice 286.914 ohm); by temperature 2.83e+04 % at -40 C, 1.61e+03 % at 25 C, 1.83e+04 % at 100 C, 2.33e+04 % at 125 C; at 25 C alone, the old check's one temperature and 2 % bound: 1.61e+03 % | 0.1 % | yes |
| tc_x1_5 | wire.r_t.nom.n40C | worst 14.2 % at -40 C (line 4: 246.212 ohm vs ngspice 286.914 ohm); by temperature 14.2 % at -40 C, 0.807 % at 25 C, 9.15 % at 100 C, 11.7 % at 125 C; at 25 C alone, the old check's one temperature and 2 % bound: 0.807 % | 0.1 % | yes |
| writer_pincap_in_ff | pincap.NAND2_X1.A | +99899.42 % (2.14251 vs 0.00214252) [AC: {'B': 0}: 1.4838 fF, {'B': 1}: 2.1425 fF]; clean run: -0.00 % (0.0021425 vs 0.00214252) [AC: {'B': 0}: 1.4838 fF, {'B': 1}: 2.1425 fF]; also failing: pincap.NAND2_X1.B | 10 % | yes |
| wrtp_coupling_sign_flipped | wrtp.single.line1.rise.glitch | +820.210 mV (full -465.985, WR-TP 354.225); clean run: +0.080 mV (full -465.985, WR-TP -465.905); also failing: wrtp.single.line1.fall.glitch, wrtp.single.line2.fall.delay, wrtp.single.line2.rise.delay, wrtp.single.line2.rise.slew, wrtp.single.line3.rise.glitch, wrtp.single.line4.rise.glitch | \|err\| <= 36.000 mV | yes |

Edits of a finished Liberty: they test the comparators, not the pipeline:

| fault | figure that caught it | value | bound | caught |
|---|---|---|---|---|
| liberty_text_cell_fall_x2 | heldout.NAND2_X1.A->Y.cell_fall | +99.98 % (+250.67 ps of 250.72 ps) at (0.01391 ns, 0.04342 pF), 20.00 of the allowance | 5 % or 2 ps | yes |
| liberty_text_cell_fall_x2 | kitref.NAND2_X1.A->Y.cell_fall | 107.05 % (signed median +107.05 %, 72 points) | 25 % | yes |
| liberty_text_pincap_min_for_max | pincap.NAND2_X1.A | -30.74 % (0.00148381 vs 0.00214252) [AC: {'B': 0}: 1.4838 fF, {'B': 1}: 2.1425 fF] | 10 % | yes |
| liberty_text_rise_fall_swapped | heldout.NAND2_X1.B->Y.cell_fall | +47.02 % (+36.72 ps of 78.10 ps) at (0.4214 ns, 0.00155 pF), 9.40 of the allowance | 5 % or 2 ps | yes |
| liberty_text_stack_min_for_max | heldout.NAND2_X1.B->Y.cell_rise | -25.32 % (-14.76 ps of 58.30 ps) at (0.116 ns, 0.0006139 pF), 5.06 of the allowance | 5 % or 2 ps | yes |
| liberty_text_wrong_timing_sense | sense.BUF_X1.A->X | simulated positive_unate (output moves +1.796 to +1.800 V for a rising input), Liberty negative_unate | Liberty timing_sense = simulated direction | yes |

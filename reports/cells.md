# The cell set: devices, figures at the default corner, test faults

Written by `partivolt report` from the figures record of the last test session (`pytest -ra --durations=25` at commit a85ab60) and from `cells.toml`. Figure ids at a corner are `<corner>/<figure>`; the unmet list is `unmet.toml`. The held-out bound is 5 % or 2 ps (the larger) at every point; its value is the worst |error| over that allowance.

## Devices (cells.toml)

Every transistor as declared; w is the total over the fingers (um), l in um. The check figure `devices.<cell>` compares the committed netlist the characteriser simulates with this table, device by device (docs/cells.md).

| cell | device | model | d g s b | w | l | nf |
|---|---|---|---|---|---|---|
| INV_X1 | MN | nfet_01v8 | Y A VGND VNB | 0.65 | 0.15 | 1 |
| INV_X1 | MP | pfet_01v8 | Y A VPWR VPB | 0.71 | 0.15 | 1 |
| INV_X4 | MN | nfet_01v8 | Y A VGND VNB | 2.6 | 0.15 | 4 |
| INV_X4 | MP | pfet_01v8 | Y A VPWR VPB | 2.84 | 0.15 | 4 |
| NAND2_X1 | MPA | pfet_01v8 | Y A VPWR VPB | 0.71 | 0.15 | 1 |
| NAND2_X1 | MPB | pfet_01v8 | Y B VPWR VPB | 0.71 | 0.15 | 1 |
| NAND2_X1 | MNA | nfet_01v8 | Y A NMID VNB | 0.65 | 0.15 | 1 |
| NAND2_X1 | MNB | nfet_01v8 | NMID B VGND VNB | 0.65 | 0.15 | 1 |
| NOR2_X1 | MPA | pfet_01v8 | PMID A VPWR VPB | 0.74 | 0.15 | 1 |
| NOR2_X1 | MPB | pfet_01v8 | Y B PMID VPB | 0.74 | 0.15 | 1 |
| NOR2_X1 | MNA | nfet_01v8 | Y A VGND VNB | 0.65 | 0.15 | 1 |
| NOR2_X1 | MNB | nfet_01v8 | Y B VGND VNB | 0.65 | 0.15 | 1 |
| BUF_X1 | MP1 | pfet_01v8 | AN A VPWR VPB | 0.58 | 0.15 | 1 |
| BUF_X1 | MN1 | nfet_01v8 | AN A VGND VNB | 0.52 | 0.15 | 1 |
| BUF_X1 | MP2 | pfet_01v8 | X AN VPWR VPB | 0.58 | 0.15 | 1 |
| BUF_X1 | MN2 | nfet_01v8 | X AN VGND VNB | 0.52 | 0.15 | 1 |
| INV_X1_LVT | MN | nfet_01v8_lvt | Y A VGND VNB | 0.65 | 0.15 | 1 |
| INV_X1_LVT | MP | pfet_01v8_lvt | Y A VPWR VPB | 0.71 | 0.35 | 1 |
| INV_X4_LVT | MN | nfet_01v8_lvt | Y A VGND VNB | 2.6 | 0.15 | 4 |
| INV_X4_LVT | MP | pfet_01v8_lvt | Y A VPWR VPB | 2.84 | 0.35 | 4 |
| NAND2_X1_LVT | MPA | pfet_01v8_lvt | Y A VPWR VPB | 0.71 | 0.35 | 1 |
| NAND2_X1_LVT | MPB | pfet_01v8_lvt | Y B VPWR VPB | 0.71 | 0.35 | 1 |
| NAND2_X1_LVT | MNA | nfet_01v8_lvt | Y A NMID VNB | 0.65 | 0.15 | 1 |
| NAND2_X1_LVT | MNB | nfet_01v8_lvt | NMID B VGND VNB | 0.65 | 0.15 | 1 |
| NOR2_X1_LVT | MPA | pfet_01v8_lvt | PMID A VPWR VPB | 0.74 | 0.35 | 1 |
| NOR2_X1_LVT | MPB | pfet_01v8_lvt | Y B PMID VPB | 0.74 | 0.35 | 1 |
| NOR2_X1_LVT | MNA | nfet_01v8_lvt | Y A VGND VNB | 0.65 | 0.15 | 1 |
| NOR2_X1_LVT | MNB | nfet_01v8_lvt | Y B VGND VNB | 0.65 | 0.15 | 1 |
| BUF_X1_LVT | MP1 | pfet_01v8_lvt | AN A VPWR VPB | 0.58 | 0.35 | 1 |
| BUF_X1_LVT | MN1 | nfet_01v8_lvt | AN A VGND VNB | 0.52 | 0.15 | 1 |
| BUF_X1_LVT | MP2 | pfet_01v8_lvt | X AN VPWR VPB | 0.58 | 0.35 | 1 |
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
| INV_X1.A->Y | cell_fall: -4.00 % (-1.82 ps of 45.65 ps) at (0.5334 ns, 0.001375 pF), 0.80 of the allowance | kit sky130_fd_sc_hd__inv_1, median \|error\| (25 %) | 8.69 % (signed +6.63 %); kit floor 19.12 % (+19.12 %) / 26.56 % (+26.56 %) (unmet list) | 10.20 % (signed -10.20 %); kit floor 13.87 % (-13.87 %) / 3.66 % (-3.66 %) | 20.37 % (signed +20.37 %); kit floor 9.71 % (+4.35 %) / 14.87 % (+14.87 %) | 4.59 % (signed -4.59 %); kit floor 7.24 % (-7.24 %) / 3.52 % (+1.46 %) | ok |
| INV_X4.A->Y | cell_fall: -4.55 % (-1.83 ps of 40.18 ps) at (0.545 ns, 0.0055 pF), 0.91 of the allowance | kit sky130_fd_sc_hd__inv_4, median \|error\| (25 %) | 11.38 % (signed -11.38 %); kit floor 3.58 % (-0.54 %) / 2.64 % (+2.64 %) | 8.51 % (signed -5.30 %); kit floor 7.35 % (-7.01 %) / 5.27 % (+1.53 %) | 4.69 % (signed +4.42 %); kit floor 4.15 % (-4.15 %) / 1.62 % (+0.83 %) | 6.12 % (signed -6.12 %); kit floor 9.14 % (-9.14 %) / 3.41 % (-2.29 %) | ok |
| NAND2_X1.A->Y | cell_fall: -3.59 % (-7.93 ps of 220.98 ps) at (0.5126 ns, 0.01308 pF), 0.72 of the allowance | kit sky130_fd_sc_hd__nand2_1, median \|error\| (25 %) | 9.80 % (signed -2.02 %); kit floor 10.44 % (+10.23 %) / 18.26 % (+18.26 %) | 4.53 % (signed -1.52 %); kit floor 5.61 % (-4.49 %) / 6.48 % (+6.28 %) | 14.71 % (signed +14.71 %); kit floor 7.26 % (+1.63 %) / 11.84 % (+11.84 %) | 2.31 % (signed +0.83 %); kit floor 3.91 % (-1.16 %) / 7.72 % (+7.72 %) | ok |
| NAND2_X1.B->Y | cell_fall: -3.16 % (-6.55 ps of 207.13 ps) at (0.5219 ns, 0.01275 pF), 0.63 of the allowance | kit sky130_fd_sc_hd__nand2_1, median \|error\| (25 %) | 8.03 % (signed +0.23 %); kit floor 10.02 % (+9.92 %) / 18.22 % (+18.22 %) | 4.29 % (signed -4.06 %); kit floor 6.68 % (-6.68 %) / 4.42 % (+4.21 %) | 15.61 % (signed +15.61 %); kit floor 7.02 % (+2.03 %) / 13.55 % (+13.55 %) | 2.09 % (signed +0.13 %); kit floor 4.01 % (-2.15 %) / 6.55 % (+6.55 %) | ok |
| NOR2_X1.A->Y | cell_fall: -3.53 % (-6.51 ps of 184.40 ps) at (0.5126 ns, 0.01308 pF), 0.71 of the allowance | kit sky130_fd_sc_hd__nor2_1, median \|error\| (25 %) | 10.44 % (signed -0.81 %); kit floor 10.99 % (+10.17 %) / 18.96 % (+18.96 %) | 8.17 % (signed -8.17 %); kit floor 9.72 % (-9.72 %) / 1.60 % (-0.54 %) | 19.05 % (signed +19.05 %); kit floor 9.39 % (+5.61 %) / 23.62 % (+23.62 %) | 2.13 % (signed -2.13 %); kit floor 6.31 % (-6.31 %) / 1.63 % (+0.36 %) | ok |
| NOR2_X1.B->Y | cell_fall: -4.07 % (-1.99 ps of 49.03 ps) at (0.5334 ns, 0.001375 pF), 0.81 of the allowance | kit sky130_fd_sc_hd__nor2_1, median \|error\| (25 %) | 9.19 % (signed +3.70 %); kit floor 12.23 % (+11.71 %) / 22.72 % (+22.72 %) | 6.28 % (signed -6.28 %); kit floor 9.74 % (-9.74 %) / 1.83 % (+0.06 %) | 18.06 % (signed +18.06 %); kit floor 10.83 % (+4.78 %) / 21.48 % (+21.48 %) | 1.99 % (signed -1.99 %); kit floor 5.25 % (-5.25 %) / 2.54 % (+2.02 %) | ok |
| BUF_X1.A->X | cell_rise: -2.06 % (-2.00 ps of 97.13 ps) at (0.5126 ns, 0.0007071 pF), 0.41 of the allowance | kit sky130_fd_sc_hd__buf_1, median \|error\| (25 %) | 11.81 % (signed -8.45 %); kit floor 13.81 % (-13.17 %) / 10.93 % (+10.93 %) | 16.17 % (signed -16.17 %); kit floor 7.24 % (-7.24 %) / 11.72 % (+11.72 %) | 13.32 % (signed +13.32 %); kit floor 11.43 % (+1.75 %) / 15.85 % (+15.85 %) | 7.18 % (signed -7.18 %); kit floor 14.62 % (-14.62 %) / 2.14 % (+2.14 %) | ok |
| INV_X1_LVT.A->Y | cell_fall: -4.51 % (-5.60 ps of 124.27 ps) at (0.5219 ns, 0.01275 pF), 0.90 of the allowance | svt twin, median lvt / twin (ranges below) | 0.440 (0.368 to 0.501) | median lvt / svt twin 0.801 (82 points, -0.427 to 10.913) | 0.547 (0.483 to 0.861) | 0.942 (0.824 to 1.091) | ok |
| INV_X4_LVT.A->Y | cell_fall: -4.61 % (-5.64 ps of 122.49 ps) at (0.5219 ns, 0.051 pF), 0.92 of the allowance | svt twin, median lvt / twin (ranges below) | - | median lvt / svt twin 0.774 (82 points, -1.021 to 2.335) | - | 0.943 (0.842 to 1.118) | ok |
| NAND2_X1_LVT.A->Y | rise_transition: -4.21 % (-2.31 ps of 54.87 ps) at (0.1075 ns, 0.001719 pF), 0.84 of the allowance | svt twin, median lvt / twin (ranges below) | 0.439 (0.331 to 0.497) | 0.778 (0.432 to 0.833) | 0.564 (0.483 to 0.856) | 0.909 (0.773 to 1.100) | ok |
| NAND2_X1_LVT.B->Y | rise_transition: -4.13 % (-2.15 ps of 52.09 ps) at (0.1075 ns, 0.0009219 pF), 0.83 of the allowance | svt twin, median lvt / twin (ranges below) | 0.435 (0.362 to 0.497) | median lvt / svt twin 0.754 (82 points, -1.245 to 0.822) | 0.541 (0.482 to 0.819) | 0.908 (0.771 to 1.106) | ok |
| NOR2_X1_LVT.A->Y | cell_fall: -4.26 % (-1.71 ps of 40.17 ps) at (0.545 ns, 0.001313 pF), 0.85 of the allowance | svt twin, median lvt / twin (ranges below) | 0.410 (0.367 to 0.440) | median lvt / svt twin 0.790 (82 points, -0.276 to 0.955) | 0.516 (0.456 to 0.853) | 1.023 (0.862 to 1.248) | ok |
| NOR2_X1_LVT.B->Y | cell_fall: -4.79 % (-1.93 ps of 40.36 ps) at (0.545 ns, 0.003375 pF), 0.96 of the allowance | svt twin, median lvt / twin (ranges below) | - | median lvt / svt twin 0.767 (82 points, -15.858 to 2.692) | - | 0.934 (0.831 to 1.006) | ok |
| BUF_X1_LVT.A->X | cell_rise: -2.33 % (-1.63 ps of 69.77 ps) at (0.5126 ns, 0.0007071 pF), 0.47 of the allowance | svt twin, median lvt / twin (ranges below) | 0.471 (0.313 to 0.564) | 0.538 (0.406 to 0.707) | 0.499 (0.490 to 0.801) | 0.809 (0.666 to 0.890) | ok |

The lvt cells' bound, a range of the median lvt / twin an entry type: cell_rise 0.3 to 0.6; cell_fall 0.45 to 1; rise_transition 0.4 to 0.85; fall_transition 0.7 to 1.3 (docs/cells.md).

| cell | function (truth table) | pin capacitance against AC (10 %) |
|---|---|---|
| INV_X1 | !A: ok | A +0.00 % (0.00180369 vs 0.00180368) |
| INV_X4 | !A: ok | A +0.00 % (0.00721478 vs 0.0072147) |
| NAND2_X1 | !(A&B): ok | A -0.00 % (0.00180368 vs 0.00180368); B -1.27 % (0.00174621 vs 0.00176864) |
| NOR2_X1 | !(A\|B): ok | A -0.38 % (0.00182279 vs 0.00182966); B -0.00 % (0.00183892 vs 0.001839) |
| BUF_X1 | A: ok | A -0.00 % (0.0014535 vs 0.00145354) |
| INV_X1_LVT | !A: ok | A -0.00 % (0.00258705 vs 0.00258714) |
| INV_X4_LVT | !A: ok | A +0.00 % (0.0103489 vs 0.0103485) |
| NAND2_X1_LVT | !(A&B): ok | A -0.00 % (0.00258711 vs 0.00258713); B -0.89 % (0.00254402 vs 0.00256684) |
| NOR2_X1_LVT | !(A\|B): ok | A -0.01 % (0.00265477 vs 0.00265514); B -0.01 % (0.00265759 vs 0.00265774) |
| BUF_X1_LVT | A: ok | A +0.00 % (0.00208373 vs 0.0020837) |

Held-out errors a cell: [tt_025C_1v80-heldout.png](cells/tt_025C_1v80-heldout.png)

## The sampled cells at the other corners

| corner | cells | worst held-out (of the allowance) | worst kit median (25 %) | cell figures not met |
|---|---|---|---|---|
| tt_100C_1v80 | BUF_X1, INV_X1, INV_X4, NAND2_X1 | INV_X4.A->Y.cell_fall: -3.66 % (-6.40 ps of 174.81 ps) at (0.5126 ns, 0.05231 pF), 0.73 of the allowance | INV_X1.A->Y.rise_transition: 20.38 % (signed median +20.38 %, 81 points); kit floor inv_1: 8.29 % (signed +5.15 %), layout 12.73 % (signed +12.73 %) | 0 |
| ss_n40C_1v60 | BUF_X1, INV_X1, INV_X4, NAND2_X1 | INV_X4.A->Y.rise_transition: +3.28 % (+9.04 ps of 275.25 ps) at (0.5334 ns, 0.051 pF), 0.66 of the allowance | BUF_X1.A->X.cell_fall: 23.57 % (signed median -23.57 %, 81 points); kit floor buf_1: 19.90 % (signed -19.90 %), layout 4.89 % (signed -3.98 %) | 0 |
| ss_100C_1v60 | BUF_X1, INV_X1, INV_X4, NAND2_X1 | INV_X1.A->Y.cell_fall: -3.25 % (-8.34 ps of 257.10 ps) at (0.5126 ns, 0.01308 pF), 0.65 of the allowance | INV_X1.A->Y.cell_fall: 24.92 % (signed median -24.92 %, 81 points); kit floor inv_1: 27.62 % (signed -27.62 %), layout 20.83 % (signed -20.83 %) | 0 |
| ff_n40C_1v95 | BUF_X1, INV_X4, NAND2_X1 | INV_X4.A->Y.cell_fall: -4.74 % (-5.14 ps of 108.25 ps) at (0.5219 ns, 0.051 pF), 0.95 of the allowance | NAND2_X1.B->Y.rise_transition: 23.19 % (signed median +23.19 %, 81 points); kit floor nand2_1: 18.89 % (signed +18.89 %), layout 28.75 % (signed +28.75 %) | 0 |
| ff_100C_1v95 | BUF_X1, INV_X1, INV_X4, NAND2_X1 | INV_X1.A->Y.cell_fall: -4.19 % (-4.92 ps of 117.44 ps) at (0.5219 ns, 0.01275 pF), 0.84 of the allowance | NAND2_X1.B->Y.rise_transition: 21.82 % (signed median +21.82 %, 81 points); kit floor nand2_1: 21.58 % (signed +21.58 %), layout 29.98 % (signed +29.98 %) | 0 |

## Test faults

17 of 17 faults caught (every figure recorded for it outside its bound); the figure is the one that caught it, the value what it measured with the fault.

Faults put where they would arise (a netlist, the characteriser, the WR-TP update, the wire model, a writer) and run through the pipeline:

| fault | figure that caught it | value | bound | caught |
|---|---|---|---|---|
| char_rise_fall_swapped | heldout.NAND2_X1.A->Y.cell_rise | -75.16 % (-117.34 ps of 156.12 ps) at (1.255 ns, 0.0007071 pF), 15.03 of the allowance; clean run: -3.25 % (-9.85 ps of 303.18 ps) at (0.5126 ns, 0.01308 pF), 0.65 of the allowance; also failing: heldout.NAND2_X1.A->Y.cell_fall, heldout.NAND2_X1.A->Y.fall_transition, heldout.NAND2_X1.A->Y.rise_transition, heldout.NAND2_X1.B->Y.cell_fall, heldout.NAND2_X1.B->Y.cell_rise, heldout.NAND2_X1.B->Y.fall_transition, heldout.NAND2_X1.B->Y.rise_transition, kitref.NAND2_X1.A->Y.cell_fall, kitref.NAND2_X1.A->Y.cell_rise, kitref.NAND2_X1.A->Y.fall_transition, kitref.NAND2_X1.B->Y.cell_fall, kitref.NAND2_X1.B->Y.cell_rise, kitref.NAND2_X1.B->Y.fall_transition, kitref.NAND2_X1.B->Y.rise_transition | 5 % or 2 ps | yes |
| char_wrong_timing_sense | sense.NAND2_X1.A->Y | simulated negative_unate (output moves -1.800 to -1.800 V for a rising input), Liberty positive_unate; clean run: simulated negative_unate (output moves -1.800 to -1.800 V for a rising input), Liberty negative_unate; also failing: sense.NAND2_X1.B->Y | Liberty timing_sense = simulated direction | yes |
| nand2_pulldown_l_doubled | sizing.current.NAND2_X1.down | 139.18 uA against nand2_1's 176.03 uA (-20.93 %); clean 176.03 uA (-0.00 %); the Liberty's figures all within bound, kit medians NAND2_X1.A->Y.cell_fall 13.83 % (clean 4.53 %), NAND2_X1.A->Y.fall_transition 14.72 % (clean 2.31 %), NAND2_X1.B->Y.cell_fall 15.76 % (clean 4.29 %), NAND2_X1.B->Y.fall_transition 19.61 % (clean 2.09 %) | 1 % | yes |
| nand2_pulldown_l_doubled_netlist | devices.NAND2_X1 | XMNB: l = 0.3, declared 0.15 | no mismatch | yes |
| spef_coupling_mirrored | ff_100C_1v95/views.spef.playback | +1.02 % of VDD at line 4 node u_rcv4:A (place 10), 804 ps, line 3 rising; lines +1.02, +0.823, +0.823, +1.02 %; past the bound: line 1, 2, 3, 4; clean copy: -2.44e-05 % of VDD at line 1 node u_rcv1:A (place 10), 101 ps, line 1 rising; lines -2.44e-05, -6.53e-06, -6.53e-06, -2.44e-05 % | 0.1 % of VDD | yes |
| spef_coupling_mirrored | ff_n40C_1v95/views.spef.playback | +0.544 % of VDD at line 4 node u_rcv4:A (place 10), 660 ps, line 3 rising; lines +0.544, +0.448, +0.448, +0.544 %; past the bound: line 1, 2, 3, 4; clean copy: -4.64e-05 % of VDD at line 1 node u_rcv1:A (place 10), 101 ps, line 1 rising; lines -4.64e-05, -3.76e-05, -3.76e-05, -4.64e-05 % | 0.1 % of VDD | yes |
| spef_coupling_mirrored | ss_100C_1v60/views.spef.playback | +3.35 % of VDD at line 4 node u_rcv4:A (place 10), 1512 ps, line 3 rising; lines +3.35, +2.59, +2.59, +3.35 %; past the bound: line 1, 2, 3, 4; clean copy: +1.05e-05 % of VDD at line 1 node bus1:9 (place 9), 103 ps, line 1 rising; lines +1.05e-05, +2.34e-06, +2.34e-06, +1.05e-05 % | 0.1 % of VDD | yes |
| spef_coupling_mirrored | ss_n40C_1v60/views.spef.playback | +1.92 % of VDD at line 4 node u_rcv4:A (place 10), 1128 ps, line 3 rising; lines +1.92, +1.51, +1.51, +1.92 %; past the bound: line 1, 2, 3, 4; clean copy: +8.96e-06 % of VDD at line 1 node bus1:9 (place 9), 101 ps, line 1 rising; lines +8.96e-06, +1.68e-06, +1.68e-06, +8.96e-06 % | 0.1 % of VDD | yes |
| spef_coupling_mirrored | tt_025C_1v80/views.spef.playback | +1.27 % of VDD at line 4 node u_rcv4:A (place 10), 881 ps, line 3 rising; lines +1.27, +1.02, +1.02, +1.27 %; past the bound: line 1, 2, 3, 4; clean copy: +1.85e-05 % of VDD at line 4 node bus4:9 (place 9), 1331 ps, line 4 rising; lines +1.85e-05, -7.74e-06, -7.74e-06, +1.85e-05 % | 0.1 % of VDD | yes |
| spef_coupling_mirrored | tt_100C_1v80/views.spef.playback | +1.68 % of VDD at line 4 node u_rcv4:A (place 10), 997 ps, line 3 rising; lines +1.68, +1.34, +1.34, +1.68 %; past the bound: line 1, 2, 3, 4; clean copy: +2.05e-05 % of VDD at line 4 node bus4:9 (place 9), 1502 ps, line 4 rising; lines +2.05e-05, -8.2e-06, -8.2e-06, +2.05e-05 % | 0.1 % of VDD | yes |
| sweep_t_reversed | INV_X1.cell.fall.crossover.1v40 | none in -40..125 C (falling); direct: +12.5327 ps over -40.0..42.5 C (+0.1519 ps/C), +11.1525 ps over 42.5..125.0 C (+0.1352 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X1.cell.fall.crossover.1v60 | none in -40..125 C (falling); direct: +11.6743 ps over -40.0..42.5 C (+0.1415 ps/C), +11.1999 ps over 42.5..125.0 C (+0.1358 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X1.cell.fall.crossover.1v80 | none in -40..125 C (falling); direct: +10.7761 ps over -40.0..42.5 C (+0.1306 ps/C), +10.8246 ps over 42.5..125.0 C (+0.1312 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X1.cell.fall.crossover.1v95 | none in -40..125 C (falling); direct: +10.2495 ps over -40.0..42.5 C (+0.1242 ps/C), +10.5530 ps over 42.5..125.0 C (+0.1279 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X1.cell.rise.crossover.1v40 | none in -40..125 C (rising); direct: -92.5379 ps over -40.0..42.5 C (-1.1217 ps/C), -55.4621 ps over 42.5..125.0 C (-0.6723 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X1.cell.rise.crossover.1v60 | none in -40..125 C (rising); direct: -42.3711 ps over -40.0..42.5 C (-0.5136 ps/C), -29.4159 ps over 42.5..125.0 C (-0.3566 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X1.cell.rise.crossover.1v80 | none in -40..125 C (rising); direct: -22.9462 ps over -40.0..42.5 C (-0.2781 ps/C), -17.4488 ps over 42.5..125.0 C (-0.2115 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X1.cell.rise.crossover.1v95 | none in -40..125 C (rising); direct: -15.6830 ps over -40.0..42.5 C (-0.1901 ps/C), -12.5210 ps over 42.5..125.0 C (-0.1518 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X1.wire.fall.crossover.1v40 | none in -40..125 C (falling); direct: +1729.4439 ps over -40.0..42.5 C (+20.9630 ps/C), +1766.8859 ps over 42.5..125.0 C (+21.4168 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X1.wire.fall.crossover.1v60 | none in -40..125 C (falling); direct: +1769.4157 ps over -40.0..42.5 C (+21.4475 ps/C), +1868.2351 ps over 42.5..125.0 C (+22.6453 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X1.wire.fall.crossover.1v80 | none in -40..125 C (falling); direct: +1781.8835 ps over -40.0..42.5 C (+21.5986 ps/C), +1898.1206 ps over 42.5..125.0 C (+23.0075 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X1.wire.fall.crossover.1v95 | none in -40..125 C (falling); direct: +1785.2712 ps over -40.0..42.5 C (+21.6397 ps/C), +1904.5043 ps over 42.5..125.0 C (+23.0849 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X1.wire.rise.crossover.1v40 | none in -40..125 C (rising); direct: -4778.6376 ps over -40.0..42.5 C (-57.9229 ps/C), -2091.0279 ps over 42.5..125.0 C (-25.3458 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X1.wire.rise.crossover.1v60 | -36.1 C (min); direct: -98.9746 ps over -40.0..-36.1 C (-25.5529 ps/C), -354.7088 ps over -36.1..-21.1 C (-23.6473 ps/C); model's signs - + | each side's slope of the model's sign, \|move\| > 0.05 ps (opposite signs) | yes |
| sweep_t_reversed | INV_X1.wire.rise.crossover.1v80 | 57.5 C (min); direct: +27.9629 ps over 42.5..57.5 C (+1.8642 ps/C), +45.8872 ps over 57.5..72.5 C (+3.0591 ps/C); model's signs - + | each side's slope of the model's sign, \|move\| > 0.05 ps (opposite signs) | yes |
| sweep_t_reversed | INV_X1.wire.rise.crossover.1v95 | none in -40..125 C (falling); direct: +312.3349 ps over -40.0..42.5 C (+3.7859 ps/C), +674.3442 ps over 42.5..125.0 C (+8.1739 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.cell.fall.crossover.1v40 | none in -40..125 C (falling); direct: +3.0524 ps over -40.0..42.5 C (+0.0370 ps/C), +2.7080 ps over 42.5..125.0 C (+0.0328 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.cell.fall.crossover.1v60 | none in -40..125 C (falling); direct: +2.9076 ps over -40.0..42.5 C (+0.0352 ps/C), +2.8125 ps over 42.5..125.0 C (+0.0341 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.cell.fall.crossover.1v80 | none in -40..125 C (falling); direct: +2.7687 ps over -40.0..42.5 C (+0.0336 ps/C), +2.8084 ps over 42.5..125.0 C (+0.0340 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.cell.fall.crossover.1v95 | none in -40..125 C (falling); direct: +2.8030 ps over -40.0..42.5 C (+0.0340 ps/C), +2.8100 ps over 42.5..125.0 C (+0.0341 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.cell.rise.crossover.1v40 | none in -40..125 C (rising); direct: -28.0286 ps over -40.0..42.5 C (-0.3397 ps/C), -17.6847 ps over 42.5..125.0 C (-0.2144 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.cell.rise.crossover.1v60 | none in -40..125 C (rising); direct: -13.6509 ps over -40.0..42.5 C (-0.1655 ps/C), -9.8880 ps over 42.5..125.0 C (-0.1199 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.cell.rise.crossover.1v80 | none in -40..125 C (rising); direct: -7.8368 ps over -40.0..42.5 C (-0.0950 ps/C), -6.1479 ps over 42.5..125.0 C (-0.0745 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.cell.rise.crossover.1v95 | none in -40..125 C (rising); direct: -5.5343 ps over -40.0..42.5 C (-0.0671 ps/C), -4.5168 ps over 42.5..125.0 C (-0.0547 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.wire.fall.crossover.1v40 | none in -40..125 C (falling); direct: +1574.6733 ps over -40.0..42.5 C (+19.0869 ps/C), +1603.1298 ps over 42.5..125.0 C (+19.4319 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.wire.fall.crossover.1v60 | none in -40..125 C (falling); direct: +1574.6000 ps over -40.0..42.5 C (+19.0861 ps/C), +1604.2768 ps over 42.5..125.0 C (+19.4458 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.wire.fall.crossover.1v80 | none in -40..125 C (falling); direct: +1567.0210 ps over -40.0..42.5 C (+18.9942 ps/C), +1599.2905 ps over 42.5..125.0 C (+19.3853 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.wire.fall.crossover.1v95 | none in -40..125 C (falling); direct: +1562.0987 ps over -40.0..42.5 C (+18.9345 ps/C), +1595.3438 ps over 42.5..125.0 C (+19.3375 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.wire.rise.crossover.1v40 | 82.6 C (min); direct: +143.5990 ps over 67.6..82.6 C (+9.5733 ps/C), +160.5874 ps over 82.6..97.6 C (+10.7058 ps/C); model's signs - + | each side's slope of the model's sign, \|move\| > 0.05 ps (opposite signs) | yes |
| sweep_t_reversed | INV_X4.wire.rise.crossover.1v60 | none in -40..125 C (falling); direct: +848.1242 ps over -40.0..42.5 C (+10.2803 ps/C), +1174.2224 ps over 42.5..125.0 C (+14.2330 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.wire.rise.crossover.1v80 | none in -40..125 C (falling); direct: +1163.1695 ps over -40.0..42.5 C (+14.0990 ps/C), +1312.2956 ps over 42.5..125.0 C (+15.9066 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep_t_reversed | INV_X4.wire.rise.crossover.1v95 | none in -40..125 C (falling); direct: +1268.1134 ps over -40.0..42.5 C (+15.3711 ps/C), +1363.3402 ps over 42.5..125.0 C (+16.5253 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| tc_dropped | wire.r_t.nom.n40C | worst 28.4 % at -40 C (line 4: 368.317 ohm vs ngspice 286.914 ohm); by temperature 28.4 % at -40 C, 1.61 % at 25 C, 18.3 % at 100 C, 23.4 % at 125 C; at 25 C alone, the old check's one temperature and 2 % bound: 1.61 % | 0.1 % | yes |
| tc_x1000 | wire.r_t.nom.n40C | worst 2.83e+04 % at -40 C (line 4: -81034.8 ohm vs ngspice 286.914 ohm); by temperature 2.83e+04 % at -40 C, 1.61e+03 % at 25 C, 1.83e+04 % at 100 C, 2.33e+04 % at 125 C; at 25 C alone, the old check's one temperature and 2 % bound: 1.61e+03 % | 0.1 % | yes |
| tc_x1_5 | wire.r_t.nom.n40C | worst 14.2 % at -40 C (line 4: 246.212 ohm vs ngspice 286.914 ohm); by temperature 14.2 % at -40 C, 0.807 % at 25 C, 9.15 % at 100 C, 11.7 % at 125 C; at 25 C alone, the old check's one temperature and 2 % bound: 0.807 % | 0.1 % | yes |
| writer_pincap_in_ff | pincap.NAND2_X1.A | +99899.94 % (1.80368 vs 0.00180368) [AC: {'B': 0}: 1.1643 fF, {'B': 1}: 1.8037 fF]; clean run: -0.00 % (0.00180368 vs 0.00180368) [AC: {'B': 0}: 1.1643 fF, {'B': 1}: 1.8037 fF]; also failing: pincap.NAND2_X1.B | 10 % | yes |
| wrtp_coupling_sign_flipped | wrtp.single.line1.rise.glitch | +1030.148 mV (full -575.727, WR-TP 454.422); clean run: +1.017 mV (full -575.727, WR-TP -574.710); also failing: wrtp.single.line1.fall.glitch, wrtp.single.line2.fall.delay, wrtp.single.line2.rise.delay, wrtp.single.line2.rise.slew, wrtp.single.line3.rise.glitch, wrtp.single.line4.rise.glitch | \|err\| <= 36.000 mV | yes |

Edits of a finished Liberty: they test the comparators, not the pipeline:

| fault | figure that caught it | value | bound | caught |
|---|---|---|---|---|
| liberty_text_cell_fall_x2 | heldout.NAND2_X1.A->Y.cell_fall | +100.12 % (+72.18 ps of 72.09 ps) at (0.05831 ns, 0.007649 pF), 20.02 of the allowance | 5 % or 2 ps | yes |
| liberty_text_cell_fall_x2 | kitref.NAND2_X1.A->Y.cell_fall | 96.96 % (signed median +96.96 %, 90 points) | 25 % | yes |
| liberty_text_floor_cell_fall_x2 | kitfloor_heldout.nand2_1.B->Y.cell_fall | +99.89 % (+50.44 ps of 50.49 ps) at (0.01895 ns, 0.005572 pF), 19.98 of the allowance | 5 % or 2 ps | yes |
| liberty_text_pincap_min_for_max | pincap.NAND2_X1.A | -35.45 % (0.00116427 vs 0.00180368) [AC: {'B': 0}: 1.1643 fF, {'B': 1}: 1.8037 fF] | 10 % | yes |
| liberty_text_rise_fall_swapped | heldout.NAND2_X1.B->Y.cell_fall | +337.59 % (+161.21 ps of 47.76 ps) at (1.255 ns, 0.0007071 pF), 67.52 of the allowance | 5 % or 2 ps | yes |
| liberty_text_stack_min_for_max | heldout.NAND2_X1.B->Y.cell_rise | -27.83 % (-35.34 ps of 126.97 ps) at (0.4525 ns, 0.000625 pF), 5.57 of the allowance | 5 % or 2 ps | yes |
| liberty_text_wrong_timing_sense | sense.BUF_X1.A->X | simulated positive_unate (output moves +1.795 to +1.800 V for a rising input), Liberty negative_unate | Liberty timing_sense = simulated direction | yes |

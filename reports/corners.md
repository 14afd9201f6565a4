# Six named corners: the bus, its SPEF and the cells' Liberty at every corner

Written by `partivolt report` from the figures record of the last test session (`bash scripts/test.sh`). Ids are `<corner>/<figure>`; the unmet list is `unmet.toml`.

## Summary

| corner | RC | worst held-out (of allowance) | worst kit median | WR-TP sweeps (single / opposite) | path max | path min |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | nom | INV_X1.A->Y.cell_fall: -3.56 % (-18.65 ps of 524.13 ps) | BUF_X1.A->X.cell_fall: 20.98 % | - / - | - | - |

## tt_025C_1v80 (nominal): section tt, 1.8 V, 25 C, RC corner nom

RC pairing: typical devices with typical wires: the reference every other corner is judged against.

| errors | points | median | worst | histogram |
|---|---|---|---|---|
| held-out (every arc and table) | 160 | -0.10 % | -3.56 % | [tt_025C_1v80-heldout.png](corners/tt_025C_1v80-heldout.png) |
| against the kit's tables | 1024 | -7.11 % (median \|error\| 7.29 %) | -56.18 % | [tt_025C_1v80-kitref.png](corners/tt_025C_1v80-kitref.png) |

### Liberty against held-out simulations (worst error an arc and table)

| figure | measured | bound | met |
|---|---|---|---|
| heldout.BUF_X1.A->X.cell_fall | -1.62 % (-1.86 ps of 114.63 ps) at (0.2524 ns, 0.001496 pF), 0.32 of the allowance | 5 % or 2 ps | yes |
| heldout.BUF_X1.A->X.cell_rise | -1.54 % (-1.40 ps of 91.24 ps) at (0.2524 ns, 0.001496 pF), 0.31 of the allowance | 5 % or 2 ps | yes |
| heldout.BUF_X1.A->X.fall_transition | +1.97 % (+0.28 ps of 14.32 ps) at (0.07198 ns, 0.0009191 pF), 0.14 of the allowance | 5 % or 2 ps | yes |
| heldout.BUF_X1.A->X.rise_transition | +0.72 % (+0.20 ps of 28.43 ps) at (0.2524 ns, 0.001496 pF), 0.10 of the allowance | 5 % or 2 ps | yes |
| heldout.INV_X1.A->Y.cell_fall | -3.56 % (-18.65 ps of 524.13 ps) at (1.132 ns, 0.05242 pF), 0.71 of the allowance | 5 % or 2 ps | yes |
| heldout.INV_X1.A->Y.cell_rise | -3.01 % (-22.08 ps of 733.21 ps) at (1.132 ns, 0.05242 pF), 0.60 of the allowance | 5 % or 2 ps | yes |
| heldout.INV_X1.A->Y.fall_transition | -2.25 % (-9.47 ps of 421.57 ps) at (1.132 ns, 0.05242 pF), 0.45 of the allowance | 5 % or 2 ps | yes |
| heldout.INV_X1.A->Y.rise_transition | -1.93 % (-3.43 ps of 177.44 ps) at (0.4425 ns, 0.01061 pF), 0.39 of the allowance | 5 % or 2 ps | yes |
| heldout.NAND2_X1.A->Y.cell_fall | -3.35 % (-13.68 ps of 408.68 ps) at (0.9752 ns, 0.02462 pF), 0.67 of the allowance | 5 % or 2 ps | yes |
| heldout.NAND2_X1.A->Y.cell_rise | -3.28 % (-15.23 ps of 465.05 ps) at (0.9752 ns, 0.02462 pF), 0.66 of the allowance | 5 % or 2 ps | yes |
| heldout.NAND2_X1.A->Y.fall_transition | -2.21 % (-7.68 ps of 346.75 ps) at (0.9752 ns, 0.02462 pF), 0.44 of the allowance | 5 % or 2 ps | yes |
| heldout.NAND2_X1.A->Y.rise_transition | -2.35 % (-9.28 ps of 394.74 ps) at (0.9752 ns, 0.02462 pF), 0.47 of the allowance | 5 % or 2 ps | yes |
| heldout.NAND2_X1.B->Y.cell_fall | -3.04 % (-11.53 ps of 379.14 ps) at (0.9752 ns, 0.02462 pF), 0.61 of the allowance | 5 % or 2 ps | yes |
| heldout.NAND2_X1.B->Y.cell_rise | -3.10 % (-14.83 ps of 478.39 ps) at (0.9752 ns, 0.02462 pF), 0.62 of the allowance | 5 % or 2 ps | yes |
| heldout.NAND2_X1.B->Y.fall_transition | -1.11 % (-3.30 ps of 296.61 ps) at (0.9752 ns, 0.02462 pF), 0.22 of the allowance | 5 % or 2 ps | yes |
| heldout.NAND2_X1.B->Y.rise_transition | -2.30 % (-9.13 ps of 396.77 ps) at (0.9752 ns, 0.02462 pF), 0.46 of the allowance | 5 % or 2 ps | yes |

### Median error against the kit's tables

| figure | measured | bound | met |
|---|---|---|---|
| kitref.BUF_X1.A->X.cell_fall | 20.98 % (signed median -20.98 %, 64 points) | 25 % | yes |
| kitref.BUF_X1.A->X.cell_rise | 14.86 % (signed median -14.86 %, 64 points) | 25 % | yes |
| kitref.BUF_X1.A->X.fall_transition | 7.53 % (signed median -7.53 %, 64 points) | 25 % | yes |
| kitref.BUF_X1.A->X.rise_transition | 12.62 % (signed median -12.62 %, 64 points) | 25 % | yes |
| kitref.INV_X1.A->Y.cell_fall | 6.89 % (signed median -6.89 %, 64 points) | 25 % | yes |
| kitref.INV_X1.A->Y.cell_rise | 10.13 % (signed median -10.13 %, 64 points) | 25 % | yes |
| kitref.INV_X1.A->Y.fall_transition | 4.98 % (signed median -4.97 %, 64 points) | 25 % | yes |
| kitref.INV_X1.A->Y.rise_transition | 2.09 % (signed median +0.39 %, 64 points) | 25 % | yes |
| kitref.NAND2_X1.A->Y.cell_fall | 4.49 % (signed median +3.09 %, 64 points) | 25 % | yes |
| kitref.NAND2_X1.A->Y.cell_rise | 17.37 % (signed median -17.37 %, 64 points) | 25 % | yes |
| kitref.NAND2_X1.A->Y.fall_transition | 3.04 % (signed median +1.19 %, 64 points) | 25 % | yes |
| kitref.NAND2_X1.A->Y.rise_transition | 7.24 % (signed median -7.24 %, 64 points) | 25 % | yes |
| kitref.NAND2_X1.B->Y.cell_fall | 3.23 % (signed median -0.56 %, 64 points) | 25 % | yes |
| kitref.NAND2_X1.B->Y.cell_rise | 16.06 % (signed median -16.06 %, 64 points) | 25 % | yes |
| kitref.NAND2_X1.B->Y.fall_transition | 2.91 % (signed median +0.90 %, 64 points) | 25 % | yes |
| kitref.NAND2_X1.B->Y.rise_transition | 6.45 % (signed median -6.45 %, 64 points) | 25 % | yes |

### Pin capacitance, second method

| figure | measured | bound | met |
|---|---|---|---|
| pincap.BUF_X1.A | +0.06 % (0.0017022 vs 0.00170122) [AC: no side input: 1.7012 fF] | 10 % | yes |
| pincap.INV_X1.A | +0.05 % (0.0021437 vs 0.00214252) [AC: no side input: 2.1425 fF] | 10 % | yes |
| pincap.NAND2_X1.A | +0.05 % (0.00214363 vs 0.00214252) [AC: {'B': 0}: 1.4838 fF, {'B': 1}: 2.1425 fF] | 10 % | yes |
| pincap.NAND2_X1.B | -0.90 % (0.00208875 vs 0.00210771) [AC: {'A': 0}: 1.9154 fF, {'A': 1}: 2.1077 fF] | 10 % | yes |

### Function by simulation (truth table)

| figure | measured | bound | met |
|---|---|---|---|
| function.BUF_X1.X | all 2 rows agree | output > 0.9 VDD for 1, < 0.1 VDD for 0, as the function says | yes |
| function.INV_X1.Y | all 2 rows agree | output > 0.9 VDD for 1, < 0.1 VDD for 0, as the function says | yes |
| function.NAND2_X1.Y | all 4 rows agree | output > 0.9 VDD for 1, < 0.1 VDD for 0, as the function says | yes |

### Timing sense by simulation

| figure | measured | bound | met |
|---|---|---|---|
| sense.BUF_X1.A->X | simulated positive_unate (output moves +1.799 to +1.800 V for a rising input), Liberty positive_unate | Liberty timing_sense = simulated direction | yes |
| sense.INV_X1.A->Y | simulated negative_unate (output moves -1.800 to -1.800 V for a rising input), Liberty negative_unate | Liberty timing_sense = simulated direction | yes |
| sense.NAND2_X1.A->Y | simulated negative_unate (output moves -1.800 to -1.800 V for a rising input), Liberty negative_unate | Liberty timing_sense = simulated direction | yes |
| sense.NAND2_X1.B->Y | simulated negative_unate (output moves -1.800 to -1.800 V for a rising input), Liberty negative_unate | Liberty timing_sense = simulated direction | yes |

## Cases just past a limit (each must fail its gate)

| case | value that failed it | bound | caught |
|---|---|---|---|
| fault.cell_fall_x2.heldout.NAND2_X1.A->Y.cell_fall | +99.94 % (+154.57 ps of 154.66 ps) at (0.05051 ns, 0.02311 pF), 19.99 of the allowance | 5 % or 2 ps | yes |
| fault.cell_fall_x2.kitref.NAND2_X1.A->Y.cell_fall | 106.18 % (signed median +106.18 %, 64 points) | 25 % | yes |
| fault.pincap_min_for_max.pincap.NAND2_X1.A | -30.71 % (0.00148459 vs 0.00214252) [AC: {'B': 0}: 1.4838 fF, {'B': 1}: 2.1425 fF] | 10 % | yes |
| fault.rise_fall_swapped.heldout.NAND2_X1.B->Y.cell_fall | +47.01 % (+36.72 ps of 78.10 ps) at (0.4214 ns, 0.00155 pF), 9.40 of the allowance | 5 % or 2 ps | yes |
| fault.stack_min_for_max.heldout.NAND2_X1.B->Y.cell_rise | -25.32 % (-14.76 ps of 58.30 ps) at (0.116 ns, 0.0006139 pF), 5.06 of the allowance | 5 % or 2 ps | yes |
| fault.wrong_timing_sense.sense.BUF_X1.A->X | simulated positive_unate (output moves +1.799 to +1.800 V for a rising input), Liberty negative_unate | Liberty timing_sense = simulated direction | yes |
| limit.function.high | {'A': 1}: simulated 1.618 V, Liberty says 1 | output > 0.9 VDD for 1, < 0.1 VDD for 0, as the function says | yes |
| limit.function.low | {'A': 0}: simulated 0.182 V, Liberty says 0 | output > 0.9 VDD for 1, < 0.1 VDD for 0, as the function says | yes |
| limit.heldout.INV_X1.A.cell_fall.fast.abs | -9.44 % (-2.00 ps of 21.22 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.cell_fall.fast.rel | -5.00 % (-26.23 ps of 524.13 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.cell_fall.slow.abs | +9.44 % (+2.00 ps of 21.22 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.cell_fall.slow.rel | +5.00 % (+26.23 ps of 524.13 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.cell_rise.fast.abs | -6.98 % (-2.00 ps of 28.67 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.cell_rise.fast.rel | -5.01 % (-36.70 ps of 733.21 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.cell_rise.slow.abs | +6.98 % (+2.00 ps of 28.67 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.cell_rise.slow.rel | +5.01 % (+36.70 ps of 733.21 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.fall_transition.fast.abs | -15.82 % (-2.00 ps of 12.65 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.fall_transition.fast.rel | -5.01 % (-21.10 ps of 421.57 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.fall_transition.slow.abs | +15.82 % (+2.00 ps of 12.65 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.fall_transition.slow.rel | +5.01 % (+21.10 ps of 421.57 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.rise_transition.fast.abs | -10.11 % (-2.00 ps of 19.80 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.rise_transition.fast.rel | -5.00 % (-29.74 ps of 594.24 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.rise_transition.slow.abs | +10.11 % (+2.00 ps of 19.80 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.rise_transition.slow.rel | +5.00 % (+29.74 ps of 594.24 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_fall.fast.abs | -6.57 % (-2.00 ps of 30.45 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_fall.fast.rel | -5.01 % (-18.98 ps of 379.14 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_fall.slow.abs | +6.57 % (+2.00 ps of 30.45 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_fall.slow.rel | +5.01 % (+18.98 ps of 379.14 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_rise.fast.abs | -6.12 % (-2.00 ps of 32.70 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_rise.fast.rel | -5.00 % (-23.94 ps of 478.39 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_rise.slow.abs | +6.12 % (+2.00 ps of 32.70 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_rise.slow.rel | +5.00 % (+23.94 ps of 478.39 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.fall_transition.fast.abs | -9.23 % (-2.00 ps of 21.70 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.fall_transition.fast.rel | -5.00 % (-16.02 ps of 320.00 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.fall_transition.slow.abs | +9.23 % (+2.00 ps of 21.70 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.fall_transition.slow.rel | +5.00 % (+16.02 ps of 320.00 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.rise_transition.fast.abs | -6.75 % (-2.00 ps of 29.66 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.rise_transition.fast.rel | -5.00 % (-19.86 ps of 396.77 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.rise_transition.slow.abs | +6.75 % (+2.00 ps of 29.66 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.rise_transition.slow.rel | +5.00 % (+19.86 ps of 396.77 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.pincap.large | +10.01 % (0.00235699 vs 0.00214252) | 10 % | yes |
| limit.pincap.small | -10.01 % (0.00192805 vs 0.00214252) | 10 % | yes |
| limit.sense.swing | simulated non_unate (output moves +1.618 to +1.618 V for a rising input), Liberty positive_unate | Liberty timing_sense = simulated direction | yes |
| views.sta.function_unknown_pin | OpenSTA read_check.tcl in read_check-vl217v45: exit -11: Warning 1130: badfn.lib line 160, function references unknown port C. | no OpenSTA message, exit 0 | yes |
| views.sta.one_unannotated_driver | OpenSTA: 1 unannotated and 0 partially unannotated drivers with one.spef: | 0 unannotated drivers | yes |
| views.sta.short_table_row | OpenSTA read_check.tcl in read_check-x_wbcwd_: exit 0: Warning 1259: short.lib line 78, cell_rise row has 7 columns but axis has 8. | no OpenSTA message | yes |
| views.yosys.no_area | Yosys: no 'Chip area' in stat -liberty: noarea.lib gives its cells no area (yosys.log) | a known chip area | yes |
| views.yosys.no_buffer | Yosys mapping onto nobuf.lib (yosys.log): exit 1: ABC: Error: Current library is not available.; Warning: ABC: failed to rename yosys_merged_2346d243.scl.14405. | no ABC library complaint | yes |

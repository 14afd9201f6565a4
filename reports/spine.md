# Spine: 4-line met1 bus and three cells at tt_025C_1v80

## Bus p.u.l. R, L, C and their independent checks

| figure | measured | bound | met |
|---|---|---|---|
| wire.c.openrcx | ground 0.0461, 0.0074, 0.0074, 0.0461 fF/um, coupling 0.1128 fF/um; worst 6.95 % (total/rules [0.983, 1.013, 1.013, 0.983], coupling/rules [1.069, 1.069, 1.069]) | 15 % | yes |
| wire.l.filament_gmd | line 1 to 1..4: 1.5217, 1.3161, 1.1906, 1.1125 pH/um; second formula 1.5218, 1.3161, 1.1906, 1.1125 pH/um; worst 0.0071 % | 1 % | yes |
| wire.r.ngspice_res_generic_m1 | 1.2082 ohm/um at 25 C: 362.5 ohm over 300 um vs ngspice 366 ohm (0.96 %) | 2 % | yes |

## Layout sign-off

| figure | measured | bound | met |
|---|---|---|---|
| layout.cap.coupling_bounds | [0.1128, 0.1128, 0.1128] fF/um | (0.0888, 0.2049) fF/um | yes |
| layout.cap.ground_bounds | [0.0461, 0.0074, 0.0074, 0.0461] fF/um | (0.0035, 0.0875) fF/um | yes |

## WR-TP against the full coupled run (far end of each line)

| figure | measured | bound | met |
|---|---|---|---|
| wrtp.fixedpoint.current | 0.629 mV | 3 mV | yes |
| wrtp.fixedpoint.voltage | 1.719 mV | 3 mV | yes |
| wrtp.opposite.line1.fall.delay | +0.040 ps (full 120.041, WR-TP 120.081) | \|err\| <= 6.002 ps | yes |
| wrtp.opposite.line1.fall.slew | -0.322 ps (full 154.758, WR-TP 154.437) | \|err\| <= 7.738 ps | yes |
| wrtp.opposite.line1.rise.delay | +0.007 ps (full 579.178, WR-TP 579.185) | \|err\| <= 28.959 ps | yes |
| wrtp.opposite.line1.rise.slew | +0.397 ps (full 685.149, WR-TP 685.546) | \|err\| <= 34.257 ps | yes |
| wrtp.opposite.line2.fall.delay | +0.022 ps (full 992.606, WR-TP 992.628) | \|err\| <= 49.630 ps | yes |
| wrtp.opposite.line2.fall.slew | -0.114 ps (full 651.856, WR-TP 651.742) | \|err\| <= 32.593 ps | yes |
| wrtp.opposite.line2.rise.delay | +0.106 ps (full 405.062, WR-TP 405.168) | \|err\| <= 20.253 ps | yes |
| wrtp.opposite.line2.rise.slew | -0.144 ps (full 520.270, WR-TP 520.126) | \|err\| <= 26.014 ps | yes |
| wrtp.opposite.line3.fall.delay | -0.003 ps (full 125.418, WR-TP 125.415) | \|err\| <= 6.271 ps | yes |
| wrtp.opposite.line3.fall.slew | +1.134 ps (full 236.791, WR-TP 237.925) | \|err\| <= 11.840 ps | yes |
| wrtp.opposite.line3.rise.delay | -0.102 ps (full 701.306, WR-TP 701.204) | \|err\| <= 35.065 ps | yes |
| wrtp.opposite.line3.rise.slew | +0.188 ps (full 862.729, WR-TP 862.917) | \|err\| <= 43.136 ps | yes |
| wrtp.opposite.line4.fall.glitch | -0.712 mV (full -544.263, WR-TP -544.975) | \|err\| <= 36.000 mV | yes |
| wrtp.opposite.line4.rise.glitch | -0.234 mV (full 175.557, WR-TP 175.323) | \|err\| <= 36.000 mV | yes |
| wrtp.opposite.sweeps | 28 sweeps (last change 0.970 mV) | <= 100 sweeps to 1 mV | yes |
| wrtp.single.line1.fall.glitch | -0.392 mV (full 251.156, WR-TP 250.763) | \|err\| <= 36.000 mV | yes |
| wrtp.single.line1.rise.glitch | +0.547 mV (full -500.657, WR-TP -500.110) | \|err\| <= 36.000 mV | yes |
| wrtp.single.line2.fall.delay | +0.012 ps (full 343.515, WR-TP 343.526) | \|err\| <= 17.176 ps | yes |
| wrtp.single.line2.fall.slew | +0.382 ps (full 635.142, WR-TP 635.524) | \|err\| <= 31.757 ps | yes |
| wrtp.single.line2.rise.delay | -0.389 ps (full 164.215, WR-TP 163.826) | \|err\| <= 8.211 ps | yes |
| wrtp.single.line2.rise.slew | +0.613 ps (full 261.659, WR-TP 262.272) | \|err\| <= 13.083 ps | yes |
| wrtp.single.line3.fall.glitch | -0.528 mV (full 216.027, WR-TP 215.499) | \|err\| <= 36.000 mV | yes |
| wrtp.single.line3.rise.glitch | +0.366 mV (full -424.864, WR-TP -424.498) | \|err\| <= 36.000 mV | yes |
| wrtp.single.line4.fall.glitch | +0.841 mV (full 94.907, WR-TP 95.747) | \|err\| <= 36.000 mV | yes |
| wrtp.single.line4.rise.glitch | -1.268 mV (full -171.285, WR-TP -172.553) | \|err\| <= 36.000 mV | yes |
| wrtp.single.sweeps | 22 sweeps (last change 0.856 mV) | <= 100 sweeps to 1 mV | yes |

## Liberty against held-out simulations (worst error a arc and table)

| figure | measured | bound | met |
|---|---|---|---|
| heldout.BUF_X1.A->X.cell_fall | -1.20 % (-1.78 ps of 148.74 ps) at (0.5791 ns, 0.0007748 pF), 0.24 of the allowance | 5 % or 2 ps | yes |
| heldout.BUF_X1.A->X.cell_rise | -2.16 % (-2.54 ps of 117.87 ps) at (1.175 ns, 0.0006729 pF), 0.43 of the allowance | 5 % or 2 ps | yes |
| heldout.BUF_X1.A->X.fall_transition | -1.19 % (-0.47 ps of 39.99 ps) at (1.235 ns, 0.001423 pF), 0.24 of the allowance | 5 % or 2 ps | yes |
| heldout.BUF_X1.A->X.rise_transition | -1.34 % (-0.53 ps of 39.72 ps) at (1.175 ns, 0.0006729 pF), 0.27 of the allowance | 5 % or 2 ps | yes |
| heldout.INV_X1.A->Y.cell_fall | -2.50 % (-7.13 ps of 284.73 ps) at (0.9558 ns, 0.02034 pF), 0.50 of the allowance | 5 % or 2 ps | yes |
| heldout.INV_X1.A->Y.cell_rise | -2.23 % (-9.33 ps of 418.06 ps) at (0.9558 ns, 0.02034 pF), 0.45 of the allowance | 5 % or 2 ps | yes |
| heldout.INV_X1.A->Y.fall_transition | +2.09 % (+1.76 ps of 84.30 ps) at (0.1282 ns, 0.01719 pF), 0.42 of the allowance | 5 % or 2 ps | yes |
| heldout.INV_X1.A->Y.rise_transition | +2.44 % (+0.82 ps of 33.75 ps) at (0.04851 ns, 0.002742 pF), 0.41 of the allowance | 5 % or 2 ps | yes |
| heldout.NAND2_X1.A->Y.cell_fall | -2.50 % (-2.65 ps of 105.71 ps) at (0.4357 ns, 0.003452 pF), 0.50 of the allowance | 5 % or 2 ps | yes |
| heldout.NAND2_X1.A->Y.cell_rise | -2.21 % (-2.80 ps of 126.84 ps) at (0.4357 ns, 0.003452 pF), 0.44 of the allowance | 5 % or 2 ps | yes |
| heldout.NAND2_X1.A->Y.fall_transition | -1.59 % (-1.58 ps of 99.60 ps) at (0.4357 ns, 0.003452 pF), 0.32 of the allowance | 5 % or 2 ps | yes |
| heldout.NAND2_X1.A->Y.rise_transition | -2.09 % (-2.45 ps of 117.41 ps) at (0.4357 ns, 0.003452 pF), 0.42 of the allowance | 5 % or 2 ps | yes |
| heldout.NAND2_X1.B->Y.cell_fall | -2.47 % (-2.63 ps of 106.46 ps) at (0.4357 ns, 0.003452 pF), 0.49 of the allowance | 5 % or 2 ps | yes |
| heldout.NAND2_X1.B->Y.cell_rise | -1.87 % (-2.74 ps of 146.50 ps) at (0.4357 ns, 0.003452 pF), 0.37 of the allowance | 5 % or 2 ps | yes |
| heldout.NAND2_X1.B->Y.fall_transition | -1.15 % (-0.97 ps of 84.32 ps) at (0.4357 ns, 0.003452 pF), 0.23 of the allowance | 5 % or 2 ps | yes |
| heldout.NAND2_X1.B->Y.rise_transition | -2.12 % (-2.56 ps of 120.84 ps) at (0.4357 ns, 0.003452 pF), 0.42 of the allowance | 5 % or 2 ps | yes |

## Pin capacitance, second method

| figure | measured | bound | met |
|---|---|---|---|
| pincap.BUF_X1.A | +0.06 % (0.0017022 vs 0.00170122) [AC: no side input: 1.7012 fF] | 10 % | yes |
| pincap.INV_X1.A | +0.05 % (0.0021437 vs 0.00214252) [AC: no side input: 2.1425 fF] | 10 % | yes |
| pincap.NAND2_X1.A | +0.05 % (0.00214363 vs 0.00214252) [AC: {'B': 0}: 1.4838 fF, {'B': 1}: 2.1425 fF] | 10 % | yes |
| pincap.NAND2_X1.B | -0.90 % (0.00208875 vs 0.00210771) [AC: {'A': 0}: 1.9154 fF, {'A': 1}: 2.1077 fF] | 10 % | yes |

## Function by simulation (truth table)

| figure | measured | bound | met |
|---|---|---|---|
| function.BUF_X1.X | all 2 rows agree | output > 0.9 VDD for 1, < 0.1 VDD for 0, as the function says | yes |
| function.INV_X1.Y | all 2 rows agree | output > 0.9 VDD for 1, < 0.1 VDD for 0, as the function says | yes |
| function.NAND2_X1.Y | all 4 rows agree | output > 0.9 VDD for 1, < 0.1 VDD for 0, as the function says | yes |

## Timing sense by simulation

| figure | measured | bound | met |
|---|---|---|---|
| sense.BUF_X1.A->X | simulated positive_unate (output moves +1.799 to +1.800 V for a rising input), Liberty positive_unate | Liberty timing_sense = simulated direction | yes |
| sense.INV_X1.A->Y | simulated negative_unate (output moves -1.800 to -1.800 V for a rising input), Liberty negative_unate | Liberty timing_sense = simulated direction | yes |
| sense.NAND2_X1.A->Y | simulated negative_unate (output moves -1.800 to -1.800 V for a rising input), Liberty negative_unate | Liberty timing_sense = simulated direction | yes |
| sense.NAND2_X1.B->Y | simulated negative_unate (output moves -1.800 to -1.800 V for a rising input), Liberty negative_unate | Liberty timing_sense = simulated direction | yes |

## Median error against the kit's tables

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

## Path: OpenSTA against transistor level

| figure | measured | bound | met |
|---|---|---|---|
| path.max | OpenSTA 628.8 ps (reported 660.2 ps with derate), SPICE 533.8 ps, +17.79 %; quiet neighbours move 499 mV | 10 % | no (unmet list) |
| path.max.coupling_grounded | OpenSTA 628.8 ps, SPICE 622.6 ps, +0.99 % | 10 % | yes |
| path.min | OpenSTA 470.0 ps (reported 446.5 ps with derate), SPICE 362.5 ps, +29.66 %; quiet neighbours move 499 mV | 10 % | no (unmet list) |
| path.min.coupling_grounded | OpenSTA 470.0 ps, SPICE 467.8 ps, +0.48 % | 10 % | yes |

## Cases just past a limit (each must fail its gate)

| case | value that failed it | bound | caught |
|---|---|---|---|
| char.build.negative_delay | cell INV_X1 pin Y timing 0 cell_rise: negative value -0.001 | every table value >= 0 | yes |
| char.measure.window_far_too_short | ngspice failed on char_INV_X1_A.sp: Error: measure  dly_a  trig(TARG) : out of interval; Error: measure  tr_a  trig(TRIG) : out of interval; Error: measure  dly | every .meas found in the window | yes |
| char.settle.tolerance | 9.045 mV from the rail: fake_deck.sp: Y did not settle (fall) at slew 0.1 ns, load 0.01 pF: 0.0090 V at the end of the window, rail 0.0 V (window too short) | 9.000 mV | yes |
| char.settle.window_too_short | char_INV_X1_A.sp: Y did not settle (rise) at slew 0.01 ns, load 0.08 pF: 1.6544 V at the end of the window, rail 1.8 V (window too short) | within 0.5 % of VDD of the rail before the next edge | yes |
| fault.cell_fall_x2.heldout.NAND2_X1.A->Y.cell_fall | +100.05 % (+397.83 ps of 397.64 ps) at (0.2601 ns, 0.05463 pF), 20.01 of the allowance | 5 % or 2 ps | yes |
| fault.cell_fall_x2.kitref.NAND2_X1.A->Y.cell_fall | 106.18 % (signed median +106.18 %, 64 points) | 25 % | yes |
| fault.pincap_min_for_max.pincap.NAND2_X1.A | -30.71 % (0.00148459 vs 0.00214252) [AC: {'B': 0}: 1.4838 fF, {'B': 1}: 2.1425 fF] | 10 % | yes |
| fault.rise_fall_swapped.heldout.NAND2_X1.B->Y.fall_transition | +42.76 % (+29.88 ps of 69.88 ps) at (0.3406 ns, 0.003038 pF), 8.55 of the allowance | 5 % or 2 ps | yes |
| fault.stack_min_for_max.heldout.NAND2_X1.B->Y.cell_rise | -21.67 % (-13.80 ps of 63.68 ps) at (0.1193 ns, 0.001093 pF), 4.33 of the allowance | 5 % or 2 ps | yes |
| fault.wrong_timing_sense.sense.BUF_X1.A->X | simulated positive_unate (output moves +1.799 to +1.800 V for a rising input), Liberty negative_unate | Liberty timing_sense = simulated direction | yes |
| layout.narrow_gap.klayout_drc | gap 0.135 um: 1 violation(s) {'m1.2': 1} | spacing >= 0.14 um, 0 errors | yes |
| layout.narrow_gap.magic_drc | gap 0.135 um: 2 error(s), (met1.2) reported | spacing >= 0.14 um, 0 errors | yes |
| layout.narrow_width.klayout_drc | width 0.135 um: 1 violation(s) {'m1.1': 1} | width >= 0.14 um, 0 errors | yes |
| layout.narrow_width.magic_drc | width 0.135 um: 1 error(s), (met1.1) reported | width >= 0.14 um, 0 errors | yes |
| layout.narrow_width.signoff | magic_drc: 1 error(s) | sign-off passes | yes |
| layout.open.netgen_lvs | 'Top level cell failed pin matching.', nets 8 (layout) vs 8 (schematic), disconnected node in2 | 'Final result: Circuits match uniquely.' | yes |
| layout.short.netgen_lvs | 'Top level cell failed pin matching.', nets 7 (layout) vs 8 (schematic) | 'Final result: Circuits match uniquely.' | yes |
| layout.short.signoff | netgen_lvs: the layout does not match its schematic | sign-off passes | yes |
| limit.function.high | {'A': 1}: simulated 1.618 V, Liberty says 1 | output > 0.9 VDD for 1, < 0.1 VDD for 0, as the function says | yes |
| limit.function.low | {'A': 0}: simulated 0.182 V, Liberty says 0 | output > 0.9 VDD for 1, < 0.1 VDD for 0, as the function says | yes |
| limit.heldout.INV_X1.A.cell_fall.fast.abs | -10.40 % (-2.00 ps of 19.25 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.cell_fall.fast.rel | -5.00 % (-24.00 ps of 479.59 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.cell_fall.slow.abs | +10.40 % (+2.00 ps of 19.25 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.cell_fall.slow.rel | +5.01 % (+24.00 ps of 479.59 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.cell_rise.fast.abs | -7.92 % (-2.00 ps of 25.28 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.cell_rise.fast.rel | -5.01 % (-32.74 ps of 654.13 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.cell_rise.slow.abs | +7.92 % (+2.00 ps of 25.28 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.cell_rise.slow.rel | +5.01 % (+32.74 ps of 654.13 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.fall_transition.fast.abs | -19.13 % (-2.00 ps of 10.47 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.fall_transition.fast.rel | -5.00 % (-18.11 ps of 361.79 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.fall_transition.slow.abs | +19.13 % (+2.00 ps of 10.47 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.fall_transition.slow.rel | +5.00 % (+18.11 ps of 361.79 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.rise_transition.fast.abs | -10.87 % (-2.00 ps of 18.41 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.rise_transition.fast.rel | -5.00 % (-29.48 ps of 589.05 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.rise_transition.slow.abs | +10.87 % (+2.00 ps of 18.41 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.rise_transition.slow.rel | +5.00 % (+29.48 ps of 589.05 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_fall.fast.abs | -5.59 % (-2.00 ps of 35.83 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_fall.fast.rel | -5.01 % (-23.11 ps of 461.81 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_fall.slow.abs | +5.59 % (+2.00 ps of 35.83 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_fall.slow.rel | +5.01 % (+23.11 ps of 461.81 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_rise.fast.abs | -5.03 % (-2.00 ps of 39.82 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_rise.fast.rel | -5.00 % (-24.62 ps of 491.94 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_rise.slow.abs | +5.03 % (+2.00 ps of 39.82 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_rise.slow.rel | +5.00 % (+24.62 ps of 491.94 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.fall_transition.fast.abs | -9.65 % (-2.00 ps of 20.74 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.fall_transition.fast.rel | -5.00 % (-26.02 ps of 519.87 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.fall_transition.slow.abs | +9.65 % (+2.00 ps of 20.74 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.fall_transition.slow.rel | +5.00 % (+26.02 ps of 519.87 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.rise_transition.fast.abs | -7.03 % (-2.00 ps of 28.48 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.rise_transition.fast.rel | -5.00 % (-29.97 ps of 598.78 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.rise_transition.slow.abs | +7.03 % (+2.00 ps of 28.48 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.rise_transition.slow.rel | +5.00 % (+29.97 ps of 598.78 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.kitref.fast | 25.02 % (signed median -25.02 %, 9 points) | 25 % | yes |
| limit.kitref.slow | 25.02 % (signed median +25.02 %, 9 points) | 25 % | yes |
| limit.pincap.large | +10.01 % (0.00235699 vs 0.00214252) | 10 % | yes |
| limit.pincap.small | -10.01 % (0.00192805 vs 0.00214252) | 10 % | yes |
| limit.sense.swing | simulated non_unate (output moves +1.618 to +1.618 V for a rising input), Liberty positive_unate | Liberty timing_sense = simulated direction | yes |
| lint.attribute | cell INV_X1: unknown attribute 'aera' | lint clean | yes |
| lint.direction | cell INV_X1 pin Y: no direction | lint clean | yes |
| lint.duplicate_cell | cell INV_X1: duplicate cell | lint clean | yes |
| lint.function | cell INV_X1 pin Y: function names 'Z', not an input pin of the cell | lint clean | yes |
| lint.function_on_output | cell NAND2_X1 pin Y: function names 'Y', not an input pin of the cell | lint clean | yes |
| lint.group | cell INV_X1: unknown group 'bundle' | lint clean | yes |
| lint.increasing_limit | index_1 0.01, 0.01: ['lu_table_template delay_8x8 index_1: indices not strictly increasing: [0.01, 0.01, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5]'] | strictly increasing | yes |
| lint.index_order | lu_table_template delay_8x8 index_1: indices not strictly increasing: [0.01, 0.04, 0.02, 0.085, 0.175, 0.36, 0.73, 1.5] | lint clean | yes |
| lint.index_repeat | lu_table_template delay_8x8 index_1: indices not strictly increasing: [0.01, 0.01, 0.04, 0.085, 0.175, 0.36, 0.73, 1.5] | lint clean | yes |
| lint.infinite | cell INV_X1 pin Y timing 0 cell_rise: non-finite value | lint clean | yes |
| lint.negative | cell INV_X1 pin Y timing 0 cell_rise: negative value -0.01638754 | lint clean | yes |
| lint.negative_limit | first value -1e-9: ['cell INV_X1 pin Y timing 0 cell_rise: negative value -1e-09'] | value >= 0 | yes |
| lint.no_related_pin | cell INV_X1 pin Y timing 0: no related_pin | lint clean | yes |
| lint.non-finite | cell INV_X1 pin Y timing 0 cell_rise: non-finite value | lint clean | yes |
| lint.related_pin | cell INV_X1 pin Y timing 0: related_pin 'Q' is not a pin of the cell | lint clean | yes |
| lint.semicolon | line 42: statement does not end with ';': area : 3.7536 | lint clean | yes |
| lint.shape | cell INV_X1 pin Y timing 0 cell_rise: values are 8 rows of [7, 8], indices want 8 x 8 | lint clean | yes |
| lint.syntax | does not parse: Error on line 269, position 9: UnexpectedToken("'(' \| ':'", 'area') | lint clean | yes |
| lint.template | cell INV_X1 pin Y timing 0 cell_rise: template 'delay_99x99' is not defined | lint clean | yes |
| lint.threshold | library: no slew_upper_threshold_pct_fall | lint clean | yes |
| path.fault.max_for_min | +34.43 % against SPICE min 467.8 ps | 10 % | yes |
| path.fault.min_for_max | -24.51 % against SPICE max 622.6 ps | 10 % | yes |
| path.limit.fast | -10.01 % | 10 % | yes |
| path.limit.slow | +10.01 % | 10 % | yes |
| path.spef_missing_bus3 | notated and 1 partially unannotated drivers with <test folder>/cut.spef: | every driver annotated | yes |
| views.liberty_header.current_unit_off | Liberty current_unit: written 1uA, kit header 1mA | written = kit header / spec | yes |
| views.liberty_header.default_max_transition_off | Liberty default_max_transition: written 1.2, expected 1.5 | written = kit header / spec | yes |
| views.liberty_header.input_threshold_pct_fall_off | Liberty input_threshold_pct_fall: written 40.0, kit header 50.0 | written = kit header / spec | yes |
| views.liberty_header.nom_temperature_off | Liberty nom_temperature: written 26.0, expected 25.0 | written = kit header / spec | yes |
| views.liberty_header.operating_voltage_off | Liberty operating_conditions voltage: written 1.62, corner 1.8 | 1.8 V | yes |
| views.liberty_header.slew_derate_from_library_off | Liberty slew_derate_from_library: written 0.5, expected 1.0 | written = kit header / spec | yes |
| views.liberty_header.slew_lower_threshold_pct_rise_off | Liberty slew_lower_threshold_pct_rise: written 10.0, kit header 20.0 | written = kit header / spec | yes |
| views.liberty_header.time_unit_off | Liberty time_unit: written 1ps, kit header 1ns | written = kit header / spec | yes |
| views.sdc.clock_period_off | SDC clock_period: written 2.002001, spec 2.0 | written = spec | yes |
| views.sdc.early_off | SDC derate_early: written 0.950951, spec 0.95 | written = spec | yes |
| views.sdc.input_transition_off | SDC input_transition: written 0.050051, spec 0.05 | written = spec | yes |
| views.sdc.late_off | SDC derate_late: written 1.051051, spec 1.05 | written = spec | yes |
| views.sdc.max_capacitance_off | SDC max_capacitance: written 0.080081, spec 0.08 | written = spec | yes |
| views.sdc.max_transition_off | SDC max_transition: written 1.501501, spec 1.5 | written = spec | yes |
| views.sdc.output_load_off | SDC output_load: written 0.005006, spec 0.005 | written = spec | yes |
| views.spef.r_off_0.3pct | SPEF bus1 R 270.81 ohm, model at 25.0 C 270 ohm; SPEF bus2 R 270.81 ohm, model at 25.0 C 270 ohm; SPEF bus3 R 270.81 ohm, model at 25.0 C 270 ohm; SPEF bus4 R 270.81 ohm, model at 25.0 C 270 ohm | R = r(T) length within 0.01 % | yes |
| views.spef.rc_corner_max_for_nom | SPEF rc_corner max, spec pairs tt_025C_1v80 with nom | tt_025C_1v80 pairs with rc_corner nom | yes |
| views.sta.function_unknown_pin | OpenSTA read_check.tcl in read_check-bv9tfy4p: exit -11: Warning 1130: badfn.lib line 159, function references unknown port C. | no OpenSTA message, exit 0 | yes |
| views.sta.one_unannotated_driver | OpenSTA: 1 unannotated and 0 partially unannotated drivers with one.spef: | 0 unannotated drivers | yes |
| views.sta.short_table_row | OpenSTA read_check.tcl in read_check-slkrxk9l: exit 0: Warning 1259: short.lib line 77, cell_rise row has 7 columns but axis has 8. | no OpenSTA message | yes |
| views.yosys.no_area | Yosys: no 'Chip area' in stat -liberty: noarea.lib gives its cells no area (yosys.log) | a known chip area | yes |
| views.yosys.no_buffer | Yosys mapping onto nobuf.lib (yosys.log): exit 1: ABC: Error: Current library is not available.; Warning: ABC: failed to rename yosys_merged_bec5c245.scl.1514.t | no ABC library complaint | yes |
| wire.c.bound.high | C x 1.15015 | 15 % | yes |
| wire.c.bound.low | C x 0.84985 | 15 % | yes |
| wire.c.coupling_x2 | coupling x 2 | 15 % | yes |
| wire.c.factor_0.5 | C x 0.5 | 15 % | yes |
| wire.c.factor_2 | C x 2 | 15 % | yes |
| wire.l.bound.high | L x 1.01001 | 1 % | yes |
| wire.l.bound.low | L x 0.98999 | 1 % | yes |
| wire.l.factor_0.5 | L x 0.5 | 1 % | yes |
| wire.l.factor_2 | L x 2 | 1 % | yes |
| wire.r.bound.high | R x 1.02002 | 2 % | yes |
| wire.r.bound.low | R x 0.97998 | 2 % | yes |
| wire.r.factor_0.5 | R x 0.5 | 2 % | yes |
| wire.r.factor_2 | R x 2 | 2 % | yes |
| wrtp.fixedpoint.current.inductive_x-1 | 19.025 mV | 3 mV | yes |
| wrtp.fixedpoint.current.inductive_x0 | 9.575 mV | 3 mV | yes |
| wrtp.fixedpoint.voltage.inductive_x-1 | 23.051 mV | 3 mV | yes |
| wrtp.fixedpoint.voltage.inductive_x0 | 11.644 mV | 3 mV | yes |
| wrtp.limit.delay.2e-11.+ | error +2.002e-12 | bound 2e-12 | yes |
| wrtp.limit.delay.2e-11.- | error -2.002e-12 | bound 2e-12 | yes |
| wrtp.limit.delay.4e-10.+ | error +2.002e-11 | bound 2e-11 | yes |
| wrtp.limit.delay.4e-10.- | error -2.002e-11 | bound 2e-11 | yes |
| wrtp.limit.glitch.-0.3.+ | error +0.03604 | bound 0.036 | yes |
| wrtp.limit.glitch.-0.3.- | error -0.03604 | bound 0.036 | yes |
| wrtp.limit.glitch.0.5.+ | error +0.03604 | bound 0.036 | yes |
| wrtp.limit.glitch.0.5.- | error -0.03604 | bound 0.036 | yes |
| wrtp.limit.slew.1e-11.+ | error +2.002e-12 | bound 2e-12 | yes |
| wrtp.limit.slew.1e-11.- | error -2.002e-12 | bound 2e-12 | yes |
| wrtp.limit.slew.3e-10.+ | error +1.501e-11 | bound 1.5e-11 | yes |
| wrtp.limit.slew.3e-10.- | error -1.501e-11 | bound 1.5e-11 | yes |
| wrtp.opposite.compare.delay_shift | shift 22.279 ps | 20.253 ps | yes |
| wrtp.opposite.compare.glitch_offset | offset -39.60 mV | 36.00 mV | yes |
| wrtp.single.compare.delay_shift | shift 9.035 ps | 8.211 ps | yes |
| wrtp.single.compare.glitch_offset | offset -39.60 mV | 36.00 mV | yes |

## CI

| figure | value |
|---|---|
| test wall time | clean clone, empty HOME: 3 min 10 s on 8 cores (pytest 124 s); 4 min 9 s restricted to 2 cores (taskset -c 0,1; pytest 186 s), venv install included |

# Six named corners: the bus, its SPEF and the cells' Liberty at every corner

Written by `partivolt report` from the figures record of the last test session (`pytest -ra --durations=25` at commit a85ab60). Ids are `<corner>/<figure>`; the unmet list is `unmet.toml`.

## Summary

| corner | RC | worst held-out (of allowance) | worst kit median | WR-TP sweeps (single / opposite) | path max | path min |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | nom | NOR2_X1_LVT.B->Y.cell_fall: -4.79 % (-1.93 ps of 40.36 ps), 0.96 of the allowance | INV_X1.A->Y.rise_transition: 20.37 % | 6 / 6 | - | - |
| tt_100C_1v80 | nom | INV_X4.A->Y.cell_fall: -3.66 % (-6.40 ps of 174.81 ps), 0.73 of the allowance | INV_X1.A->Y.rise_transition: 20.38 % | 6 / 6 | - | - |
| ss_n40C_1v60 | max | INV_X4.A->Y.rise_transition: +3.28 % (+9.04 ps of 275.25 ps), 0.66 of the allowance | BUF_X1.A->X.cell_fall: 23.57 % | 5 / 6 | - | - |
| ss_100C_1v60 | max | INV_X1.A->Y.cell_fall: -3.25 % (-8.34 ps of 257.10 ps), 0.65 of the allowance | INV_X1.A->Y.cell_fall: 24.92 % | 6 / 6 | - | - |
| ff_n40C_1v95 | min | INV_X4.A->Y.cell_fall: -4.74 % (-5.14 ps of 108.25 ps), 0.95 of the allowance | NAND2_X1.B->Y.rise_transition: 23.19 % | 6 / 7 | - | - |
| ff_100C_1v95 | min | INV_X1.A->Y.cell_fall: -4.19 % (-4.92 ps of 117.44 ps), 0.84 of the allowance | NAND2_X1.B->Y.rise_transition: 21.82 % | 6 / 6 | - | - |

## tt_025C_1v80 (nominal): section tt, 1.8 V, 25 C, RC corner nom

RC pairing: typical devices with typical wires: the reference every other corner is judged against.

Bus at this corner (wire model, `tests/cases/bus4_met1_tt_025C_1v80.toml`): R at 25 C and RC corner nom; C ground from OpenRCX, coupling from Magic (docs/wire-model.md).

| line | R (ohm/um) | C ground (fF/um) | C to next line (fF/um) | C total (fF/um) |
|---|---|---|---|---|
| 1 | 1.20822 | 0.05616 | 0.11282 | 0.16898 |
| 2 | 1.20822 | 0.01905 | 0.11282 | 0.24469 |
| 3 | 1.20822 | 0.01905 | 0.11282 | 0.24469 |
| 4 | 1.20822 | 0.05616 | - | 0.16898 |

| check of the C (RC corner) | measured | bound | met |
|---|---|---|---|
| wire.c.nom.line1-2.coupling | Magic ngspice() 0.11282 fF/um, OpenRCX 0.10549 (+6.9 %) | 10 % | yes |
| wire.c.nom.line1.ground | OpenRCX 0.05616 fF/um, 0.6021 of an isolated line's; field solve 0.5172 (+16.4 %) | 10 % | no (unmet list) |
| wire.c.nom.line2-3.coupling | Magic ngspice() 0.11282 fF/um, OpenRCX 0.10549 (+6.9 %) | 10 % | yes |
| wire.c.nom.line2.ground | OpenRCX 0.01905 fF/um, 0.2042 of an isolated line's; field solve 0.2123 (-3.8 %) | 10 % | yes |
| wire.c.nom.line3-4.coupling | Magic ngspice() 0.11282 fF/um, OpenRCX 0.10549 (+6.9 %) | 10 % | yes |
| wire.c.nom.line3.ground | OpenRCX 0.01905 fF/um, 0.2042 of an isolated line's; field solve 0.2123 (-3.8 %) | 10 % | yes |
| wire.c.nom.line4.ground | OpenRCX 0.05616 fF/um, 0.6021 of an isolated line's; field solve 0.5172 (+16.4 %) | 10 % | no (unmet list) |

### Wire R(T) and L at this corner

| figure | measured | bound | met |
|---|---|---|---|
| wire.l.filament_gmd | line 1 to 1..4: 1.5217, 1.3161, 1.1906, 1.1125 pH/um; second formula 1.5218, 1.3161, 1.1906, 1.1125 pH/um; worst 0.0071 % | 1 % | yes |
| wire.r_t | 362.465285 ohm vs ngspice 362.465285 ohm at 25 C, rc nom (1.17e-11 %) | 0.1 % | yes |

### WR-TP against the full coupled run (far end of every line, both edges)

| pattern | sweeps | worst delay error | worst slew error | worst glitch error |
|---|---|---|---|---|
| single | 6 sweeps | +0.060 ps at line2.rise, 0.019 of the bound | +0.149 ps at line2.rise, 0.043 of the bound | +1.219 mV at line3.rise, 0.034 of the bound |
| opposite | 6 sweeps | +0.052 ps at line1.fall, 0.020 of the bound | +0.259 ps at line1.fall, 0.115 of the bound | +1.988 mV at line4.fall, 0.055 of the bound |

### Liberty: held-out points and the kit's tables

| errors (signed, %) | points | median | worst | histogram |
|---|---|---|---|---|
| held-out (every arc and table) | 13336 | -1.15 % | -333.87 % | [tt_025C_1v80-heldout.png](corners/tt_025C_1v80-heldout.png) |
| against the kit's tables | 2520 | -1.07 % (median \|error\| 8.15 %) | -257.72 % | [tt_025C_1v80-kitref.png](corners/tt_025C_1v80-kitref.png) |

| arc | entry | worst held-out (5 % or 2 ps) | median against the kit (25 %) | kit floor: its netlist (signed) | kit floor: its layout (signed) |
|---|---|---|---|---|---|
| BUF_X1.A->X | cell_fall | -1.60 % (-2.00 ps of 124.87 ps), 0.32 of the allowance | 16.17 % | 7.24 % (-7.24 %) | 11.72 % (+11.72 %) |
| BUF_X1.A->X | cell_rise | -2.06 % (-2.00 ps of 97.13 ps), 0.41 of the allowance | 11.81 % | 13.81 % (-13.17 %) | 10.93 % (+10.93 %) |
| BUF_X1.A->X | fall_transition | -1.64 % (-0.48 ps of 29.15 ps), 0.24 of the allowance | 7.18 % | 14.62 % (-14.62 %) | 2.14 % (+2.14 %) |
| BUF_X1.A->X | rise_transition | +0.64 % (+0.32 ps of 49.46 ps), 0.13 of the allowance | 13.32 % | 11.43 % (+1.75 %) | 15.85 % (+15.85 %) |
| BUF_X1_LVT.A->X | cell_fall | -1.39 % (-1.47 ps of 105.77 ps), 0.28 of the allowance | - | - | - |
| BUF_X1_LVT.A->X | cell_rise | -2.33 % (-1.63 ps of 69.77 ps), 0.47 of the allowance | - | - | - |
| BUF_X1_LVT.A->X | fall_transition | -2.69 % (-0.52 ps of 19.28 ps), 0.26 of the allowance | - | - | - |
| BUF_X1_LVT.A->X | rise_transition | -1.38 % (-0.50 ps of 36.39 ps), 0.25 of the allowance | - | - | - |
| INV_X1.A->Y | cell_fall | -4.00 % (-1.82 ps of 45.65 ps), 0.80 of the allowance | 10.20 % | 13.87 % (-13.87 %) | 3.66 % (-3.66 %) |
| INV_X1.A->Y | cell_rise | -3.24 % (-9.81 ps of 302.51 ps), 0.65 of the allowance | 8.69 % | 19.12 % (+19.12 %) | 26.56 % (+26.56 %) (no (unmet list)) |
| INV_X1.A->Y | fall_transition | -2.52 % (-3.77 ps of 149.45 ps), 0.50 of the allowance | 4.59 % | 7.24 % (-7.24 %) | 3.52 % (+1.46 %) |
| INV_X1.A->Y | rise_transition | +2.54 % (+4.45 ps of 175.43 ps), 0.51 of the allowance | 20.37 % | 9.71 % (+4.35 %) | 14.87 % (+14.87 %) |
| INV_X1_LVT.A->Y | cell_fall | -4.51 % (-5.60 ps of 124.27 ps), 0.90 of the allowance | - | - | - |
| INV_X1_LVT.A->Y | cell_rise | -2.76 % (-7.74 ps of 280.67 ps), 0.55 of the allowance | - | - | - |
| INV_X1_LVT.A->Y | fall_transition | +2.62 % (+1.34 ps of 51.19 ps), 0.52 of the allowance | - | - | - |
| INV_X1_LVT.A->Y | rise_transition | -4.36 % (-2.38 ps of 54.61 ps), 0.87 of the allowance | - | - | - |
| INV_X4.A->Y | cell_fall | -4.55 % (-1.83 ps of 40.18 ps), 0.91 of the allowance | 8.51 % | 7.35 % (-7.01 %) | 5.27 % (+1.53 %) |
| INV_X4.A->Y | cell_rise | -3.31 % (-9.91 ps of 299.61 ps), 0.66 of the allowance | 11.38 % | 3.58 % (-0.54 %) | 2.64 % (+2.64 %) |
| INV_X4.A->Y | fall_transition | -2.56 % (-3.77 ps of 147.28 ps), 0.51 of the allowance | 6.12 % | 9.14 % (-9.14 %) | 3.41 % (-2.29 %) |
| INV_X4.A->Y | rise_transition | +2.55 % (+4.42 ps of 173.12 ps), 0.51 of the allowance | 4.69 % | 4.15 % (-4.15 %) | 1.62 % (+0.83 %) |
| INV_X4_LVT.A->Y | cell_fall | -4.61 % (-5.64 ps of 122.49 ps), 0.92 of the allowance | - | - | - |
| INV_X4_LVT.A->Y | fall_transition | +2.71 % (+1.37 ps of 50.39 ps), 0.54 of the allowance | - | - | - |
| NAND2_X1.A->Y | cell_fall | -3.59 % (-7.93 ps of 220.98 ps), 0.72 of the allowance | 4.53 % | 5.61 % (-4.49 %) | 6.48 % (+6.28 %) |
| NAND2_X1.A->Y | cell_rise | -3.25 % (-9.85 ps of 303.18 ps), 0.65 of the allowance | 9.80 % | 10.44 % (+10.23 %) | 18.26 % (+18.26 %) |
| NAND2_X1.A->Y | fall_transition | +2.43 % (+5.17 ps of 212.35 ps), 0.49 of the allowance | 2.31 % | 3.91 % (-1.16 %) | 7.72 % (+7.72 %) |
| NAND2_X1.A->Y | rise_transition | +2.57 % (+4.53 ps of 176.20 ps), 0.51 of the allowance | 14.71 % | 7.26 % (+1.63 %) | 11.84 % (+11.84 %) |
| NAND2_X1.B->Y | cell_fall | -3.16 % (-6.55 ps of 207.13 ps), 0.63 of the allowance | 4.29 % | 6.68 % (-6.68 %) | 4.42 % (+4.21 %) |
| NAND2_X1.B->Y | cell_rise | -2.95 % (-9.35 ps of 317.40 ps), 0.59 of the allowance | 8.03 % | 10.02 % (+9.92 %) | 18.22 % (+18.22 %) |
| NAND2_X1.B->Y | fall_transition | +1.59 % (+6.70 ps of 421.04 ps), 0.32 of the allowance | 2.09 % | 4.01 % (-2.15 %) | 6.55 % (+6.55 %) |
| NAND2_X1.B->Y | rise_transition | +2.42 % (+4.39 ps of 181.95 ps), 0.48 of the allowance | 15.61 % | 7.02 % (+2.03 %) | 13.55 % (+13.55 %) |
| NAND2_X1_LVT.A->Y | cell_fall | -3.78 % (-6.37 ps of 168.47 ps), 0.76 of the allowance | - | - | - |
| NAND2_X1_LVT.A->Y | cell_rise | -2.82 % (-7.86 ps of 278.43 ps), 0.56 of the allowance | - | - | - |
| NAND2_X1_LVT.A->Y | fall_transition | +2.40 % (+2.14 ps of 89.01 ps), 0.48 of the allowance | - | - | - |
| NAND2_X1_LVT.A->Y | rise_transition | -4.21 % (-2.31 ps of 54.87 ps), 0.84 of the allowance | - | - | - |
| NAND2_X1_LVT.B->Y | cell_fall | -3.76 % (-5.66 ps of 150.46 ps), 0.75 of the allowance | - | - | - |
| NAND2_X1_LVT.B->Y | cell_rise | -2.57 % (-7.53 ps of 292.51 ps), 0.51 of the allowance | - | - | - |
| NAND2_X1_LVT.B->Y | fall_transition | +1.82 % (+1.58 ps of 86.63 ps), 0.36 of the allowance | - | - | - |
| NAND2_X1_LVT.B->Y | rise_transition | -4.13 % (-2.15 ps of 52.09 ps), 0.83 of the allowance | - | - | - |
| NOR2_X1.A->Y | cell_fall | -3.53 % (-6.51 ps of 184.40 ps), 0.71 of the allowance | 8.17 % | 9.72 % (-9.72 %) | 1.60 % (-0.54 %) |
| NOR2_X1.A->Y | cell_rise | -1.39 % (-5.28 ps of 378.37 ps), 0.28 of the allowance | 10.44 % | 10.99 % (+10.17 %) | 18.96 % (+18.96 %) |
| NOR2_X1.A->Y | fall_transition | +2.46 % (+1.77 ps of 71.91 ps), 0.49 of the allowance | 2.13 % | 6.31 % (-6.31 %) | 1.63 % (+0.36 %) |
| NOR2_X1.A->Y | rise_transition | +1.90 % (+0.89 ps of 46.60 ps), 0.38 of the allowance | 19.05 % | 9.39 % (+5.61 %) | 23.62 % (+23.62 %) |
| NOR2_X1.B->Y | cell_fall | -4.07 % (-1.99 ps of 49.03 ps), 0.81 of the allowance | 6.28 % | 9.74 % (-9.74 %) | 1.83 % (+0.06 %) |
| NOR2_X1.B->Y | cell_rise | -2.09 % (-8.29 ps of 397.23 ps), 0.42 of the allowance | 9.19 % | 12.23 % (+11.71 %) | 22.72 % (+22.72 %) |
| NOR2_X1.B->Y | fall_transition | +2.45 % (+1.70 ps of 69.41 ps), 0.49 of the allowance | 1.99 % | 5.25 % (-5.25 %) | 2.54 % (+2.02 %) |
| NOR2_X1.B->Y | rise_transition | -2.22 % (-1.37 ps of 61.71 ps), 0.44 of the allowance | 18.06 % | 10.83 % (+4.78 %) | 21.48 % (+21.48 %) |
| NOR2_X1_LVT.A->Y | cell_fall | -4.26 % (-1.71 ps of 40.17 ps), 0.85 of the allowance | - | - | - |
| NOR2_X1_LVT.A->Y | cell_rise | -1.19 % (-4.36 ps of 367.06 ps), 0.24 of the allowance | - | - | - |
| NOR2_X1_LVT.A->Y | fall_transition | +2.46 % (+5.45 ps of 221.31 ps), 0.49 of the allowance | - | - | - |
| NOR2_X1_LVT.A->Y | rise_transition | -2.50 % (-2.96 ps of 118.50 ps), 0.50 of the allowance | - | - | - |
| NOR2_X1_LVT.B->Y | cell_fall | -4.79 % (-1.93 ps of 40.36 ps), 0.96 of the allowance | - | - | - |
| NOR2_X1_LVT.B->Y | fall_transition | +2.57 % (+5.51 ps of 214.42 ps), 0.51 of the allowance | - | - | - |


Left out of the libraries written at this corner (the judge: their figures missed; not in the tables above, each on the unmet list):

- `left_out.full.INV_X4_LVT.A->Y.rise`: heldout.INV_X4_LVT.A->Y.rise_transition -6.34 % (-2.01 ps of 31.76 ps) at (0.0625 ns, 0.003 pF), 1.01 of the allowance (bound 5 % or 2 ps)
- `left_out.full.NOR2_X1_LVT.B->Y.rise`: heldout.NOR2_X1_LVT.B->Y.rise_transition -5.08 % (-4.33 ps of 85.29 ps) at (0.1525 ns, 0.000625 pF), 1.02 of the allowance (bound 5 % or 2 ps)
- `left_out.full.views`: the Liberty times every edge
- the kit's floor tables against held-out simulations (5 % or 2 ps): 56 of 56 met
- pin capacitance against AC (10 %): 14 of 14 met
- function by simulation (truth table): 10 of 10 met
- timing sense by simulation: 14 of 14 met
- views against the spec and read by OpenSTA: 7 of 7 met

### Path: OpenSTA against transistor level

| figure | measured | bound | met |
|---|---|---|---|
| path.limits.max | driver INV_X4: driver u_drv2 (INV_X4) load 0.1588 pF, max_capacitance 0.32 pF; no violator of max_capacitance or max_transition; every path cell inside its tables | no violator, no extrapolation | yes |
| path.limits.min | driver INV_X4: driver u_drv2 (INV_X4) load 0.01246 pF, max_capacitance 0.32 pF; no violator of max_capacitance or max_transition; every path cell inside its tables | no violator, no extrapolation | yes |
| path.max.coupling_grounded | OpenSTA 357.8 ps, SPICE 353.0 ps, +1.37 % | 10 % | yes |
| path.min.coupling_grounded | OpenSTA 256.0 ps, SPICE 257.4 ps, -0.54 % | 10 % | yes |
| path.xtalk.max | OpenSTA 539.5 ps (k_max 2.235), SPICE 539.2 ps (opposite/in_fall), +0.05 %; calibration 150 um: k_max 2.171, k_min 0.077; 600 um: k_max 2.300, k_min 0.069 | 10 %, inside the tables | yes |
| path.xtalk.min | OpenSTA 171.1 ps (k_min 0.073), SPICE 170.8 ps (same/in_rise), +0.17 %; calibration 150 um: k_max 2.171, k_min 0.077; 600 um: k_max 2.300, k_min 0.069 | 10 %, inside the tables | yes |

## tt_100C_1v80 (hot-nominal): section tt, 1.8 V, 100 C, RC corner nom

RC pairing: typical process, hot: the metal's own temperature coefficient raises R (R(T)); the wire geometry stays typical.

Bus at this corner (wire model, `tests/cases/bus4_met1_tt_100C_1v80.toml`): R at 100 C and RC corner nom; C ground from OpenRCX, coupling from Magic (docs/wire-model.md).

| line | R (ohm/um) | C ground (fF/um) | C to next line (fF/um) | C total (fF/um) |
|---|---|---|---|---|
| 1 | 1.50279 | 0.05616 | 0.11282 | 0.16898 |
| 2 | 1.50279 | 0.01905 | 0.11282 | 0.24469 |
| 3 | 1.50279 | 0.01905 | 0.11282 | 0.24469 |
| 4 | 1.50279 | 0.05616 | - | 0.16898 |

| check of the C (RC corner) | measured | bound | met |
|---|---|---|---|
| wire.c.nom.line1-2.coupling | Magic ngspice() 0.11282 fF/um, OpenRCX 0.10549 (+6.9 %) | 10 % | yes |
| wire.c.nom.line1.ground | OpenRCX 0.05616 fF/um, 0.6021 of an isolated line's; field solve 0.5172 (+16.4 %) | 10 % | no (unmet list) |
| wire.c.nom.line2-3.coupling | Magic ngspice() 0.11282 fF/um, OpenRCX 0.10549 (+6.9 %) | 10 % | yes |
| wire.c.nom.line2.ground | OpenRCX 0.01905 fF/um, 0.2042 of an isolated line's; field solve 0.2123 (-3.8 %) | 10 % | yes |
| wire.c.nom.line3-4.coupling | Magic ngspice() 0.11282 fF/um, OpenRCX 0.10549 (+6.9 %) | 10 % | yes |
| wire.c.nom.line3.ground | OpenRCX 0.01905 fF/um, 0.2042 of an isolated line's; field solve 0.2123 (-3.8 %) | 10 % | yes |
| wire.c.nom.line4.ground | OpenRCX 0.05616 fF/um, 0.6021 of an isolated line's; field solve 0.5172 (+16.4 %) | 10 % | no (unmet list) |

### Wire R(T) and L at this corner

| figure | measured | bound | met |
|---|---|---|---|
| wire.l.filament_gmd | line 1 to 1..4: 1.5217, 1.3161, 1.1906, 1.1125 pH/um; second formula 1.5218, 1.3161, 1.1906, 1.1125 pH/um; worst 0.0071 % | 1 % | yes |
| wire.r_t | 450.836767 ohm vs ngspice 450.836767 ohm at 100 C, rc nom (7.70e-12 %) | 0.1 % | yes |

### WR-TP against the full coupled run (far end of every line, both edges)

| pattern | sweeps | worst delay error | worst slew error | worst glitch error |
|---|---|---|---|---|
| single | 6 sweeps | +0.020 ps at line2.rise, 0.006 of the bound | +0.090 ps at line2.rise, 0.021 of the bound | +0.795 mV at line3.rise, 0.022 of the bound |
| opposite | 6 sweeps | +0.034 ps at line3.fall, 0.011 of the bound | +0.248 ps at line1.fall, 0.090 of the bound | +1.579 mV at line4.fall, 0.044 of the bound |

### Liberty: held-out points and the kit's tables

| errors (signed, %) | points | median | worst | histogram |
|---|---|---|---|---|
| held-out (every arc and table) | 2440 | -1.01 % | -3.66 % | [tt_100C_1v80-heldout.png](corners/tt_100C_1v80-heldout.png) |
| against the kit's tables | 1620 | -0.14 % (median \|error\| 7.30 %) | +2171.81 % | [tt_100C_1v80-kitref.png](corners/tt_100C_1v80-kitref.png) |

| arc | entry | worst held-out (5 % or 2 ps) | median against the kit (25 %) | kit floor: its netlist (signed) | kit floor: its layout (signed) |
|---|---|---|---|---|---|
| BUF_X1.A->X | cell_fall | -1.40 % (-1.21 ps of 86.29 ps), 0.28 of the allowance | 18.04 % | 11.14 % (-11.14 %) | 7.67 % (+7.67 %) |
| BUF_X1.A->X | cell_rise | -1.80 % (-1.89 ps of 104.92 ps), 0.36 of the allowance | 8.67 % | 13.21 % (-13.21 %) | 8.14 % (+8.14 %) |
| BUF_X1.A->X | fall_transition | -1.14 % (-0.31 ps of 27.06 ps), 0.15 of the allowance | 7.30 % | 12.72 % (-12.72 %) | 1.24 % (+1.23 %) |
| BUF_X1.A->X | rise_transition | -0.84 % (-0.45 ps of 52.81 ps), 0.17 of the allowance | 8.85 % | 7.35 % (-1.51 %) | 9.40 % (+9.40 %) |
| INV_X1.A->Y | cell_fall | -3.59 % (-6.35 ps of 176.91 ps), 0.72 of the allowance | 10.19 % | 13.53 % (-13.53 %) | 4.82 % (-4.82 %) |
| INV_X1.A->Y | cell_rise | -3.26 % (-8.57 ps of 262.82 ps), 0.65 of the allowance | 8.21 % | 19.68 % (+19.68 %) | 25.07 % (+25.07 %) (no (unmet list)) |
| INV_X1.A->Y | fall_transition | +2.46 % (+1.86 ps of 75.77 ps), 0.49 of the allowance | 5.21 % | 7.71 % (-7.71 %) | 2.78 % (-0.08 %) |
| INV_X1.A->Y | rise_transition | -2.42 % (-5.57 ps of 230.29 ps), 0.48 of the allowance | 20.38 % | 8.29 % (+5.15 %) | 12.73 % (+12.73 %) |
| INV_X4.A->Y | cell_fall | -3.66 % (-6.40 ps of 174.81 ps), 0.73 of the allowance | 7.49 % | 6.78 % (-6.78 %) | 4.06 % (+0.40 %) |
| INV_X4.A->Y | cell_rise | -3.32 % (-8.63 ps of 259.91 ps), 0.66 of the allowance | 9.59 % | 3.15 % (-1.73 %) | 2.97 % (+2.77 %) |
| INV_X4.A->Y | fall_transition | +2.49 % (+1.86 ps of 74.77 ps), 0.50 of the allowance | 6.58 % | 8.06 % (-8.06 %) | 3.32 % (-3.32 %) |
| INV_X4.A->Y | rise_transition | -2.50 % (-5.69 ps of 227.82 ps), 0.50 of the allowance | 4.21 % | 4.78 % (-4.78 %) | 1.69 % (-0.85 %) |
| NAND2_X1.A->Y | cell_fall | -3.19 % (-7.40 ps of 232.14 ps), 0.64 of the allowance | 3.31 % | 5.16 % (-4.99 %) | 4.94 % (+4.74 %) |
| NAND2_X1.A->Y | cell_rise | -3.33 % (-8.74 ps of 262.16 ps), 0.67 of the allowance | 8.96 % | 11.50 % (+11.35 %) | 17.41 % (+17.41 %) |
| NAND2_X1.A->Y | fall_transition | +2.20 % (+5.35 ps of 243.16 ps), 0.44 of the allowance | 3.12 % | 3.57 % (-1.83 %) | 6.09 % (+6.09 %) |
| NAND2_X1.A->Y | rise_transition | -2.30 % (-5.37 ps of 233.30 ps), 0.46 of the allowance | 14.89 % | 5.66 % (+2.74 %) | 11.28 % (+11.28 %) |
| NAND2_X1.B->Y | cell_fall | -2.73 % (-5.80 ps of 212.31 ps), 0.55 of the allowance | 3.57 % | 7.35 % (-7.35 %) | 3.60 % (+3.07 %) |
| NAND2_X1.B->Y | cell_rise | -3.02 % (-8.34 ps of 276.48 ps), 0.60 of the allowance | 7.50 % | 10.66 % (+10.66 %) | 17.45 % (+17.45 %) |
| NAND2_X1.B->Y | fall_transition | +1.36 % (+6.60 ps of 484.95 ps), 0.27 of the allowance | 2.88 % | 3.56 % (-2.69 %) | 5.16 % (+5.16 %) |
| NAND2_X1.B->Y | rise_transition | +2.14 % (+0.81 ps of 37.82 ps), 0.40 of the allowance | 15.28 % | 5.52 % (+3.12 %) | 11.28 % (+11.28 %) |


Left out of the libraries written at this corner (the judge: their figures missed; not in the tables above, each on the unmet list):

- `left_out.sample.views`: the Liberty times every edge
- the kit's floor tables against held-out simulations (5 % or 2 ps): 56 of 56 met
- pin capacitance against AC (10 %): 5 of 5 met
- function by simulation (truth table): 4 of 4 met
- timing sense by simulation: 5 of 5 met
- views against the spec and read by OpenSTA: 6 of 6 met

### Path: OpenSTA against transistor level

| figure | measured | bound | met |
|---|---|---|---|
| path.limits.max | driver INV_X4: driver u_drv2 (INV_X4) load 0.1607 pF, max_capacitance 0.32 pF; no violator of max_capacitance or max_transition; every path cell inside its tables | no violator, no extrapolation | yes |
| path.limits.min | driver INV_X4: driver u_drv2 (INV_X4) load 0.01295 pF, max_capacitance 0.32 pF; no violator of max_capacitance or max_transition; every path cell inside its tables | no violator, no extrapolation | yes |
| path.max.coupling_grounded | OpenSTA 342.0 ps, SPICE 337.7 ps, +1.29 % | 10 % | yes |
| path.min.coupling_grounded | OpenSTA 264.8 ps, SPICE 265.6 ps, -0.29 % | 10 % | yes |
| path.xtalk.max | OpenSTA 518.2 ps (k_max 2.262), SPICE 517.7 ps (opposite/in_fall), +0.11 %; calibration 150 um: k_max 2.218, k_min 0.088; 600 um: k_max 2.307, k_min 0.072 | 10 %, inside the tables | yes |
| path.xtalk.min | OpenSTA 176.1 ps (k_min 0.080), SPICE 175.8 ps (same/in_rise), +0.16 %; calibration 150 um: k_max 2.218, k_min 0.088; 600 um: k_max 2.307, k_min 0.072 | 10 %, inside the tables | yes |

## ss_n40C_1v60 (cold-low-supply): section ss, 1.6 V, -40 C, RC corner max

RC pairing: the slowest devices (slow process, low supply, cold: temperature inversion) with the most RC: the max (setup) analysis.

Bus at this corner (wire model, `tests/cases/bus4_met1_ss_n40C_1v60.toml`): R at -40 C and RC corner max; C ground from OpenRCX, coupling from Magic (docs/wire-model.md).

| line | R (ohm/um) | C ground (fF/um) | C to next line (fF/um) | C total (fF/um) |
|---|---|---|---|---|
| 1 | 1.46572 | 0.05903 | 0.13429 | 0.19332 |
| 2 | 1.46572 | 0.02022 | 0.13429 | 0.28879 |
| 3 | 1.46572 | 0.02022 | 0.13429 | 0.28879 |
| 4 | 1.46572 | 0.05903 | - | 0.19332 |

| check of the C (RC corner) | measured | bound | met |
|---|---|---|---|
| wire.c.max.line1-2.coupling | Magic ngspice(hrhc) 0.13429 fF/um, OpenRCX 0.09880 (+35.9 %) | 10 % | no (unmet list) |
| wire.c.max.line1.ground | OpenRCX 0.05903 fF/um, 0.6033 of an isolated line's; field solve 0.5172 (+16.6 %) | 10 % | no (unmet list) |
| wire.c.max.line2-3.coupling | Magic ngspice(hrhc) 0.13429 fF/um, OpenRCX 0.09880 (+35.9 %) | 10 % | no (unmet list) |
| wire.c.max.line2.ground | OpenRCX 0.02022 fF/um, 0.2067 of an isolated line's; field solve 0.2123 (-2.6 %) | 10 % | yes |
| wire.c.max.line3-4.coupling | Magic ngspice(hrhc) 0.13429 fF/um, OpenRCX 0.09880 (+35.9 %) | 10 % | no (unmet list) |
| wire.c.max.line3.ground | OpenRCX 0.02022 fF/um, 0.2067 of an isolated line's; field solve 0.2123 (-2.6 %) | 10 % | yes |
| wire.c.max.line4.ground | OpenRCX 0.05903 fF/um, 0.6033 of an isolated line's; field solve 0.5172 (+16.6 %) | 10 % | no (unmet list) |
| wire.rc_corner.max.line1.r | 1.85169 ohm/um at 25 C, nominal 1.20822 (+53.3 %) | >= nominal | yes |
| wire.rc_corner.max.line1.total_c | 0.19332 fF/um, nominal 0.16898 (+14.4 %) | >= nominal | yes |
| wire.rc_corner.max.line2.r | 1.85169 ohm/um at 25 C, nominal 1.20822 (+53.3 %) | >= nominal | yes |
| wire.rc_corner.max.line2.total_c | 0.28879 fF/um, nominal 0.24469 (+18.0 %) | >= nominal | yes |
| wire.rc_corner.max.line3.r | 1.85169 ohm/um at 25 C, nominal 1.20822 (+53.3 %) | >= nominal | yes |
| wire.rc_corner.max.line3.total_c | 0.28879 fF/um, nominal 0.24469 (+18.0 %) | >= nominal | yes |
| wire.rc_corner.max.line4.r | 1.85169 ohm/um at 25 C, nominal 1.20822 (+53.3 %) | >= nominal | yes |
| wire.rc_corner.max.line4.total_c | 0.19332 fF/um, nominal 0.16898 (+14.4 %) | >= nominal | yes |

### Wire R(T) and L at this corner

| figure | measured | bound | met |
|---|---|---|---|
| wire.l.filament_gmd | line 1 to 1..4: 1.5217, 1.3161, 1.1906, 1.1125 pH/um; second formula 1.5218, 1.3161, 1.1906, 1.1125 pH/um; worst 0.0071 % | 1 % | yes |
| wire.r_t | 439.717131 ohm vs ngspice 439.717131 ohm at -40 C, rc max (9.55e-12 %) | 0.1 % | yes |

### WR-TP against the full coupled run (far end of every line, both edges)

| pattern | sweeps | worst delay error | worst slew error | worst glitch error |
|---|---|---|---|---|
| single | 5 sweeps | +0.030 ps at line2.rise, 0.008 of the bound | +0.140 ps at line2.rise, 0.034 of the bound | +0.762 mV at line3.rise, 0.024 of the bound |
| opposite | 6 sweeps | +0.044 ps at line3.fall, 0.014 of the bound | +0.211 ps at line1.fall, 0.084 of the bound | +0.884 mV at line4.fall, 0.028 of the bound |

### Liberty: held-out points and the kit's tables

| errors (signed, %) | points | median | worst | histogram |
|---|---|---|---|---|
| held-out (every arc and table) | 2080 | -0.02 % | +3.28 % | [ss_n40C_1v60-heldout.png](corners/ss_n40C_1v60-heldout.png) |
| against the kit's tables | 1620 | -15.12 % (median \|error\| 16.28 %) | -52.98 % | [ss_n40C_1v60-kitref.png](corners/ss_n40C_1v60-kitref.png) |

| arc | entry | worst held-out (5 % or 2 ps) | median against the kit (25 %) | kit floor: its netlist (signed) | kit floor: its layout (signed) |
|---|---|---|---|---|---|
| BUF_X1.A->X | cell_fall | -1.31 % (-4.29 ps of 327.30 ps), 0.26 of the allowance | 23.57 % | 19.90 % (-19.90 %) | 4.89 % (-3.98 %) |
| BUF_X1.A->X | cell_rise | -1.17 % (-2.57 ps of 220.03 ps), 0.23 of the allowance | 21.35 % | 21.85 % (-21.85 %) | 5.44 % (-5.44 %) |
| BUF_X1.A->X | fall_transition | +1.31 % (+0.52 ps of 39.94 ps), 0.26 of the allowance | 19.18 % | 25.22 % (-25.22 %) (no (unmet list)) | 13.71 % (-13.71 %) |
| BUF_X1.A->X | rise_transition | +0.68 % (+0.42 ps of 61.84 ps), 0.14 of the allowance | 5.28 % | 9.31 % (-9.31 %) | 0.86 % (+0.85 %) |
| INV_X1.A->Y | cell_fall | -2.86 % (-7.49 ps of 261.65 ps), 0.57 of the allowance | 18.98 % | 21.23 % (-21.23 %) | 13.81 % (-13.81 %) |
| INV_X1.A->Y | cell_rise | -1.78 % (-2.89 ps of 162.19 ps), 0.36 of the allowance | 7.12 % | 13.03 % (+12.84 %) | 19.75 % (+19.75 %) |
| INV_X1.A->Y | fall_transition | +2.88 % (+4.49 ps of 156.02 ps), 0.58 of the allowance | 9.51 % | 14.74 % (-14.74 %) | 7.80 % (-7.80 %) |
| INV_X1.A->Y | rise_transition | +3.16 % (+8.84 ps of 279.81 ps), 0.63 of the allowance | 17.47 % | 11.66 % (+0.88 %) | 22.33 % (+22.33 %) |
| INV_X4.A->Y | cell_fall | -3.05 % (-7.58 ps of 248.63 ps), 0.61 of the allowance | 21.83 % | 18.94 % (-18.94 %) | 15.67 % (-15.67 %) |
| INV_X4.A->Y | cell_rise | -1.94 % (-4.66 ps of 240.40 ps), 0.39 of the allowance | 19.67 % | 9.77 % (-9.77 %) | 7.35 % (-6.89 %) |
| INV_X4.A->Y | fall_transition | +3.03 % (+2.24 ps of 73.78 ps), 0.61 of the allowance | 13.57 % | 14.24 % (-14.24 %) | 10.72 % (-10.72 %) |
| INV_X4.A->Y | rise_transition | +3.28 % (+9.04 ps of 275.25 ps), 0.66 of the allowance | 14.56 % | 15.58 % (-15.58 %) | 11.62 % (-11.62 %) |
| NAND2_X1.A->Y | cell_fall | -2.81 % (-8.83 ps of 313.79 ps), 0.56 of the allowance | 20.76 % | 21.27 % (-21.27 %) | 15.24 % (-15.24 %) |
| NAND2_X1.A->Y | cell_rise | -1.74 % (-2.86 ps of 164.32 ps), 0.35 of the allowance | 9.23 % | 4.23 % (+2.01 %) | 5.84 % (+5.84 %) |
| NAND2_X1.A->Y | fall_transition | +2.71 % (+3.80 ps of 140.14 ps), 0.54 of the allowance | 18.10 % | 18.57 % (-18.57 %) | 11.84 % (-11.84 %) |
| NAND2_X1.A->Y | rise_transition | +3.09 % (+8.86 ps of 287.24 ps), 0.62 of the allowance | 3.77 % | 8.51 % (-8.51 %) | 4.51 % (+4.10 %) |
| NAND2_X1.B->Y | cell_fall | -1.94 % (-5.90 ps of 304.25 ps), 0.39 of the allowance | 21.18 % | 22.51 % (-22.51 %) | 15.71 % (-15.71 %) |
| NAND2_X1.B->Y | cell_rise | -1.52 % (-4.50 ps of 295.87 ps), 0.30 of the allowance | 7.45 % | 4.08 % (+1.67 %) | 6.72 % (+6.72 %) |
| NAND2_X1.B->Y | fall_transition | +1.77 % (+4.82 ps of 272.24 ps), 0.35 of the allowance | 18.11 % | 18.91 % (-18.91 %) | 11.68 % (-11.68 %) |
| NAND2_X1.B->Y | rise_transition | +2.80 % (+8.24 ps of 294.71 ps), 0.56 of the allowance | 4.47 % | 7.02 % (-7.02 %) | 5.85 % (+5.85 %) |


Left out of the libraries written at this corner (the judge: their figures missed; not in the tables above, each on the unmet list):

- `left_out.sample.views`: the Liberty times every edge
- the kit's floor tables against held-out simulations (5 % or 2 ps): 56 of 56 met
- pin capacitance against AC (10 %): 5 of 5 met
- function by simulation (truth table): 4 of 4 met
- timing sense by simulation: 5 of 5 met
- views against the spec and read by OpenSTA: 6 of 6 met
- windows settled: 3 of 3 met

### Path: OpenSTA against transistor level

| figure | measured | bound | met |
|---|---|---|---|
| path.limits.max | driver INV_X4: driver u_drv2 (INV_X4) load 0.1728 pF, max_capacitance 0.318373 pF; no violator of max_capacitance or max_transition; every path cell inside its tables | no violator, no extrapolation | yes |
| path.limits.min | driver INV_X4: driver u_drv2 (INV_X4) load 0.01367 pF, max_capacitance 0.318373 pF; no violator of max_capacitance or max_transition; every path cell inside its tables | no violator, no extrapolation | yes |
| path.max.coupling_grounded | OpenSTA 698.4 ps, SPICE 691.5 ps, +1.00 % | 10 % | yes |
| path.min.coupling_grounded | OpenSTA 396.0 ps, SPICE 411.2 ps, -3.68 % | 10 % | yes |
| path.xtalk.max | OpenSTA 1056.4 ps (k_max 2.049), SPICE 1053.0 ps (opposite/in_fall), +0.33 %; calibration 150 um: k_max 1.993, k_min 0.079; 600 um: k_max 2.105, k_min 0.069 | 10 %, inside the tables | yes |
| path.xtalk.min | OpenSTA 263.5 ps (k_min 0.074), SPICE 261.7 ps (same/in_rise), +0.70 %; calibration 150 um: k_max 1.993, k_min 0.079; 600 um: k_max 2.105, k_min 0.069 | 10 %, inside the tables | yes |

## ss_100C_1v60 (hot-low-supply): section ss, 1.6 V, 100 C, RC corner max

RC pairing: slow devices at low supply with hot, high-R wires: the max (setup) analysis of wire-dominated paths.

Bus at this corner (wire model, `tests/cases/bus4_met1_ss_100C_1v60.toml`): R at 100 C and RC corner max; C ground from OpenRCX, coupling from Magic (docs/wire-model.md).

| line | R (ohm/um) | C ground (fF/um) | C to next line (fF/um) | C total (fF/um) |
|---|---|---|---|---|
| 1 | 2.30314 | 0.05903 | 0.13429 | 0.19332 |
| 2 | 2.30314 | 0.02022 | 0.13429 | 0.28879 |
| 3 | 2.30314 | 0.02022 | 0.13429 | 0.28879 |
| 4 | 2.30314 | 0.05903 | - | 0.19332 |

| check of the C (RC corner) | measured | bound | met |
|---|---|---|---|
| wire.c.max.line1-2.coupling | Magic ngspice(hrhc) 0.13429 fF/um, OpenRCX 0.09880 (+35.9 %) | 10 % | no (unmet list) |
| wire.c.max.line1.ground | OpenRCX 0.05903 fF/um, 0.6033 of an isolated line's; field solve 0.5172 (+16.6 %) | 10 % | no (unmet list) |
| wire.c.max.line2-3.coupling | Magic ngspice(hrhc) 0.13429 fF/um, OpenRCX 0.09880 (+35.9 %) | 10 % | no (unmet list) |
| wire.c.max.line2.ground | OpenRCX 0.02022 fF/um, 0.2067 of an isolated line's; field solve 0.2123 (-2.6 %) | 10 % | yes |
| wire.c.max.line3-4.coupling | Magic ngspice(hrhc) 0.13429 fF/um, OpenRCX 0.09880 (+35.9 %) | 10 % | no (unmet list) |
| wire.c.max.line3.ground | OpenRCX 0.02022 fF/um, 0.2067 of an isolated line's; field solve 0.2123 (-2.6 %) | 10 % | yes |
| wire.c.max.line4.ground | OpenRCX 0.05903 fF/um, 0.6033 of an isolated line's; field solve 0.5172 (+16.6 %) | 10 % | no (unmet list) |
| wire.rc_corner.max.line1.r | 1.85169 ohm/um at 25 C, nominal 1.20822 (+53.3 %) | >= nominal | yes |
| wire.rc_corner.max.line1.total_c | 0.19332 fF/um, nominal 0.16898 (+14.4 %) | >= nominal | yes |
| wire.rc_corner.max.line2.r | 1.85169 ohm/um at 25 C, nominal 1.20822 (+53.3 %) | >= nominal | yes |
| wire.rc_corner.max.line2.total_c | 0.28879 fF/um, nominal 0.24469 (+18.0 %) | >= nominal | yes |
| wire.rc_corner.max.line3.r | 1.85169 ohm/um at 25 C, nominal 1.20822 (+53.3 %) | >= nominal | yes |
| wire.rc_corner.max.line3.total_c | 0.28879 fF/um, nominal 0.24469 (+18.0 %) | >= nominal | yes |
| wire.rc_corner.max.line4.r | 1.85169 ohm/um at 25 C, nominal 1.20822 (+53.3 %) | >= nominal | yes |
| wire.rc_corner.max.line4.total_c | 0.19332 fF/um, nominal 0.16898 (+14.4 %) | >= nominal | yes |

### Wire R(T) and L at this corner

| figure | measured | bound | met |
|---|---|---|---|
| wire.l.filament_gmd | line 1 to 1..4: 1.5217, 1.3161, 1.1906, 1.1125 pH/um; second formula 1.5218, 1.3161, 1.1906, 1.1125 pH/um; worst 0.0071 % | 1 % | yes |
| wire.r_t | 690.941789 ohm vs ngspice 690.941789 ohm at 100 C, rc max (3.10e-12 %) | 0.1 % | yes |

### WR-TP against the full coupled run (far end of every line, both edges)

| pattern | sweeps | worst delay error | worst slew error | worst glitch error |
|---|---|---|---|---|
| single | 6 sweeps | +0.044 ps at line2.rise, 0.009 of the bound | -0.055 ps at line2.rise, 0.008 of the bound | +0.441 mV at line3.rise, 0.014 of the bound |
| opposite | 6 sweeps | +0.016 ps at line3.fall, 0.004 of the bound | +0.156 ps at line1.fall, 0.040 of the bound | +0.499 mV at line4.fall, 0.016 of the bound |

### Liberty: held-out points and the kit's tables

| errors (signed, %) | points | median | worst | histogram |
|---|---|---|---|---|
| held-out (every arc and table) | 1322 | -0.02 % | -3.25 % | [ss_100C_1v60-heldout.png](corners/ss_100C_1v60-heldout.png) |
| against the kit's tables | 972 | -9.20 % (median \|error\| 11.31 %) | -53.05 % | [ss_100C_1v60-kitref.png](corners/ss_100C_1v60-kitref.png) |

| arc | entry | worst held-out (5 % or 2 ps) | median against the kit (25 %) | kit floor: its netlist (signed) | kit floor: its layout (signed) |
|---|---|---|---|---|---|
| BUF_X1.A->X | cell_rise | -1.44 % (-2.64 ps of 183.85 ps), 0.29 of the allowance | 24.41 % | 25.63 % (-25.63 %) (no (unmet list)) | 7.63 % (-7.63 %) |
| BUF_X1.A->X | rise_transition | +0.69 % (+0.34 ps of 48.89 ps), 0.14 of the allowance | 3.14 % | 8.91 % (-8.91 %) | 1.62 % (+1.38 %) |
| INV_X1.A->Y | cell_fall | -3.25 % (-8.34 ps of 257.10 ps), 0.65 of the allowance | 24.92 % | 27.62 % (-27.62 %) (no (unmet list)) | 20.83 % (-20.83 %) |
| INV_X1.A->Y | cell_rise | -3.08 % (-11.12 ps of 360.62 ps), 0.62 of the allowance | 7.08 % | 14.24 % (+14.03 %) | 18.04 % (+18.04 %) |
| INV_X1.A->Y | fall_transition | +2.69 % (+10.42 ps of 386.70 ps), 0.54 of the allowance | 18.41 % | 21.78 % (-21.78 %) | 16.52 % (-16.52 %) |
| INV_X1.A->Y | rise_transition | +2.82 % (+1.13 ps of 40.09 ps), 0.56 of the allowance | 12.22 % | 8.10 % (-1.66 %) | 12.04 % (+12.04 %) |
| INV_X4.A->Y | cell_rise | -3.20 % (-11.18 ps of 348.88 ps), 0.64 of the allowance | 20.46 % | 9.62 % (-9.62 %) | 8.59 % (-6.51 %) |
| INV_X4.A->Y | rise_transition | +2.74 % (+5.81 ps of 211.62 ps), 0.55 of the allowance | 10.76 % | 14.11 % (-14.11 %) | 11.37 % (-11.37 %) |
| NAND2_X1.A->Y | cell_rise | -3.01 % (-10.81 ps of 359.19 ps), 0.60 of the allowance | 11.97 % | 5.39 % (+1.06 %) | 4.19 % (+4.19 %) |
| NAND2_X1.A->Y | rise_transition | +2.95 % (+1.21 ps of 41.10 ps), 0.59 of the allowance | 4.50 % | 7.36 % (-7.36 %) | 3.20 % (+2.72 %) |
| NAND2_X1.B->Y | cell_rise | -2.58 % (-9.68 ps of 374.95 ps), 0.52 of the allowance | 9.55 % | 4.98 % (+1.41 %) | 5.31 % (+5.31 %) |
| NAND2_X1.B->Y | rise_transition | +2.44 % (+10.96 ps of 448.29 ps), 0.49 of the allowance | 4.65 % | 6.37 % (-6.37 %) | 3.93 % (+3.67 %) |


Left out of the libraries written at this corner (the judge: their figures missed; not in the tables above, each on the unmet list):

- `left_out.full.BUF_X1.A->X.fall`: kitref.BUF_X1.A->X.cell_fall 29.48 % (signed median -29.48 %, 90 points) (bound 25 %)
- `left_out.full.BUF_X1.A->X.rise`: kitref.BUF_X1.A->X.cell_rise 25.96 % (signed median -25.96 %, 90 points) (bound 25 %)
- `left_out.full.NOR2_X1_LVT.B->Y.rise`: heldout.NOR2_X1_LVT.B->Y.rise_transition -6.30 % (-8.53 ps of 135.42 ps) at (0.251 ns, 0.0007071 pF), 1.26 of the allowance (bound 5 % or 2 ps)
- `left_out.sample.BUF_X1.A->X.fall`: kitref.BUF_X1.A->X.cell_fall 28.62 % (signed median -28.62 %, 81 points) (bound 25 %)
- `left_out.sample.INV_X4.A->Y.fall`: kitref.INV_X4.A->Y.cell_fall 25.58 % (signed median -25.58 %, 81 points) (bound 25 %)
- `left_out.sample.NAND2_X1.A->Y.fall`: kitref.NAND2_X1.A->Y.cell_fall 25.70 % (signed median -25.70 %, 81 points) (bound 25 %)
- `left_out.sample.NAND2_X1.B->Y.fall`: kitref.NAND2_X1.B->Y.cell_fall 26.65 % (signed median -26.65 %, 81 points) (bound 25 %)
- `left_out.sample.views`: OpenSTA min 285.8 ps on in_fall only; SPICE min over every edge 257.2 ps (same/in_rise), +11.12 %
- the kit's floor tables against held-out simulations (5 % or 2 ps): 56 of 56 met
- pin capacitance against AC (10 %): 5 of 5 met
- function by simulation (truth table): 4 of 4 met
- timing sense by simulation: 5 of 5 met
- views against the spec and read by OpenSTA: 6 of 6 met

### Path: OpenSTA against transistor level

| figure | measured | bound | met |
|---|---|---|---|
| path.limits.max | driver INV_X4: driver u_drv2 (INV_X4) load 0.1845 pF, max_capacitance 0.32 pF; no violator of max_capacitance or max_transition; every path cell inside its tables | no violator, no extrapolation | yes |
| path.limits.min | driver INV_X4: driver u_drv2 (INV_X4) load 0.0143 pF, max_capacitance 0.32 pF; no violator of max_capacitance or max_transition; every path cell inside its tables | no violator, no extrapolation | yes |
| path.max.coupling_grounded | OpenSTA 554.3 ps, SPICE 549.7 ps, +0.83 % | 10 % | yes |
| path.min.coupling_grounded | OpenSTA 551.9 ps, SPICE 549.7 ps, +0.40 % | 10 % | yes |

## ff_n40C_1v95 (cold-high-supply): section ff, 1.95 V, -40 C, RC corner min

RC pairing: the fastest devices with cold, low-R wires and the least C: the min (hold) analysis.

Bus at this corner (wire model, `tests/cases/bus4_met1_ff_n40C_1v95.toml`): R at -40 C and RC corner min; C ground from OpenRCX, coupling from Magic (docs/wire-model.md).

| line | R (ohm/um) | C ground (fF/um) | C to next line (fF/um) | C total (fF/um) |
|---|---|---|---|---|
| 1 | 0.64916 | 0.05215 | 0.11282 | 0.16497 |
| 2 | 0.64916 | 0.01759 | 0.11282 | 0.24324 |
| 3 | 0.64916 | 0.01759 | 0.11282 | 0.24324 |
| 4 | 0.64916 | 0.05215 | - | 0.16497 |

| check of the C (RC corner) | measured | bound | met |
|---|---|---|---|
| wire.c.min.line1-2.coupling | Magic ngspice() 0.11282 fF/um, OpenRCX 0.09126 (+23.6 %) | 10 % | no (unmet list) |
| wire.c.min.line1.ground | OpenRCX 0.05215 fF/um, 0.6015 of an isolated line's; field solve 0.5172 (+16.3 %) | 10 % | no (unmet list) |
| wire.c.min.line2-3.coupling | Magic ngspice() 0.11282 fF/um, OpenRCX 0.09126 (+23.6 %) | 10 % | no (unmet list) |
| wire.c.min.line2.ground | OpenRCX 0.01759 fF/um, 0.2029 of an isolated line's; field solve 0.2123 (-4.4 %) | 10 % | yes |
| wire.c.min.line3-4.coupling | Magic ngspice() 0.11282 fF/um, OpenRCX 0.09126 (+23.6 %) | 10 % | no (unmet list) |
| wire.c.min.line3.ground | OpenRCX 0.01759 fF/um, 0.2029 of an isolated line's; field solve 0.2123 (-4.4 %) | 10 % | yes |
| wire.c.min.line4.ground | OpenRCX 0.05215 fF/um, 0.6015 of an isolated line's; field solve 0.5172 (+16.3 %) | 10 % | no (unmet list) |
| wire.rc_corner.min.line1.r | 0.82009 ohm/um at 25 C, nominal 1.20822 (-32.1 %) | <= nominal | yes |
| wire.rc_corner.min.line1.total_c | 0.16497 fF/um, nominal 0.16898 (-2.4 %) | <= nominal | yes |
| wire.rc_corner.min.line2.r | 0.82009 ohm/um at 25 C, nominal 1.20822 (-32.1 %) | <= nominal | yes |
| wire.rc_corner.min.line2.total_c | 0.24324 fF/um, nominal 0.24469 (-0.6 %) | <= nominal | yes |
| wire.rc_corner.min.line3.r | 0.82009 ohm/um at 25 C, nominal 1.20822 (-32.1 %) | <= nominal | yes |
| wire.rc_corner.min.line3.total_c | 0.24324 fF/um, nominal 0.24469 (-0.6 %) | <= nominal | yes |
| wire.rc_corner.min.line4.r | 0.82009 ohm/um at 25 C, nominal 1.20822 (-32.1 %) | <= nominal | yes |
| wire.rc_corner.min.line4.total_c | 0.16497 fF/um, nominal 0.16898 (-2.4 %) | <= nominal | yes |

### Wire R(T) and L at this corner

| figure | measured | bound | met |
|---|---|---|---|
| wire.l.filament_gmd | line 1 to 1..4: 1.5217, 1.3161, 1.1906, 1.1125 pH/um; second formula 1.5218, 1.3161, 1.1906, 1.1125 pH/um; worst 0.0071 % | 1 % | yes |
| wire.r_t | 194.746515 ohm vs ngspice 194.746515 ohm at -40 C, rc min (0.00e+00 %) | 0.1 % | yes |

### WR-TP against the full coupled run (far end of every line, both edges)

| pattern | sweeps | worst delay error | worst slew error | worst glitch error |
|---|---|---|---|---|
| single | 6 sweeps | +0.090 ps at line2.rise, 0.038 of the bound | +0.255 ps at line2.rise, 0.110 of the bound | +2.865 mV at line3.rise, 0.073 of the bound |
| opposite | 7 sweeps | -0.042 ps at line2.rise, 0.013 of the bound | +0.395 ps at line3.fall, 0.181 of the bound | +4.447 mV at line4.fall, 0.114 of the bound |

### Liberty: held-out points and the kit's tables

| errors (signed, %) | points | median | worst | histogram |
|---|---|---|---|---|
| held-out (every arc and table) | 4696 | -1.22 % | -410.53 % | [ff_n40C_1v95-heldout.png](corners/ff_n40C_1v95-heldout.png) |
| against the kit's tables | 1296 | +6.48 % (median \|error\| 11.63 %) | -2636.03 % | [ff_n40C_1v95-kitref.png](corners/ff_n40C_1v95-kitref.png) |

| arc | entry | worst held-out (5 % or 2 ps) | median against the kit (25 %) | kit floor: its netlist (signed) | kit floor: its layout (signed) |
|---|---|---|---|---|---|
| BUF_X1.A->X | cell_fall | -1.47 % (-1.07 ps of 72.94 ps), 0.29 of the allowance | 10.75 % | 3.93 % (-3.93 %) | 13.82 % (+13.82 %) |
| BUF_X1.A->X | cell_rise | -3.42 % (-1.62 ps of 47.38 ps), 0.68 of the allowance | 17.30 % | 21.27 % (+13.39 %) | 35.20 % (+31.07 %) (no (unmet list)) |
| BUF_X1.A->X | fall_transition | +1.01 % (+1.22 ps of 120.99 ps), 0.20 of the allowance | 2.42 % | 6.49 % (-6.49 %) | 7.77 % (+7.77 %) |
| BUF_X1.A->X | rise_transition | -0.86 % (-0.40 ps of 46.25 ps), 0.17 of the allowance | 19.95 % | 16.02 % (+16.02 %) | 29.32 % (+29.32 %) (no (unmet list)) |
| INV_X4.A->Y | cell_fall | -4.74 % (-5.14 ps of 108.25 ps), 0.95 of the allowance | 20.41 % | 15.00 % (-4.08 %) | 21.72 % (+1.00 %) |
| INV_X4.A->Y | cell_rise | -3.12 % (-8.06 ps of 258.80 ps), 0.62 of the allowance | 8.14 % | 7.12 % (+4.38 %) | 9.69 % (+9.69 %) |
| INV_X4.A->Y | fall_transition | +2.94 % (+1.31 ps of 44.67 ps), 0.59 of the allowance | 5.91 % | 7.53 % (-7.53 %) | 2.81 % (-2.81 %) |
| INV_X4.A->Y | rise_transition | -2.52 % (-5.35 ps of 212.78 ps), 0.50 of the allowance | 12.79 % | 9.50 % (+9.50 %) | 14.80 % (+14.80 %) |
| NAND2_X1.A->Y | cell_fall | -4.19 % (-5.79 ps of 138.31 ps), 0.84 of the allowance | 21.24 % | 18.91 % (+13.53 %) | 30.26 % (+19.19 %) (no (unmet list)) |
| NAND2_X1.A->Y | cell_rise | -3.00 % (-7.77 ps of 259.09 ps), 0.60 of the allowance | 10.65 % | 14.77 % (+14.77 %) | 22.95 % (+22.95 %) |
| NAND2_X1.A->Y | fall_transition | -2.28 % (-3.56 ps of 156.40 ps), 0.46 of the allowance | 7.27 % | 5.61 % (+4.34 %) | 11.47 % (+11.47 %) |
| NAND2_X1.A->Y | rise_transition | -2.44 % (-5.23 ps of 214.12 ps), 0.49 of the allowance | 22.51 % | 17.94 % (+17.94 %) | 25.88 % (+25.88 %) (no (unmet list)) |
| NAND2_X1.B->Y | cell_fall | -4.15 % (-5.58 ps of 134.48 ps), 0.83 of the allowance | 13.45 % | 13.08 % (+10.45 %) | 19.64 % (+13.99 %) |
| NAND2_X1.B->Y | cell_rise | -2.75 % (-7.46 ps of 271.81 ps), 0.55 of the allowance | 10.08 % | 15.29 % (+15.29 %) | 22.27 % (+22.27 %) |
| NAND2_X1.B->Y | fall_transition | -1.72 % (-2.30 ps of 133.64 ps), 0.34 of the allowance | 4.78 % | 4.16 % (+1.45 %) | 6.59 % (+6.59 %) |
| NAND2_X1.B->Y | rise_transition | -2.26 % (-4.93 ps of 217.63 ps), 0.45 of the allowance | 23.19 % | 18.89 % (+18.89 %) | 28.75 % (+28.75 %) (no (unmet list)) |


Left out of the libraries written at this corner (the judge: their figures missed; not in the tables above, each on the unmet list):

- `left_out.full.INV_X1.A->Y.fall`: heldout.INV_X1.A->Y.cell_fall -5.15 % (-4.01 ps of 77.94 ps) at (1.387 ns, 0.0115 pF), 1.03 of the allowance (bound 5 % or 2 ps)
- `left_out.full.INV_X1.A->Y.rise`: kitref.INV_X1.A->Y.rise_transition 26.74 % (signed median +26.74 %, 90 points) (bound 25 %)
- `left_out.full.NOR2_X1.A->Y.rise`: kitref.NOR2_X1.A->Y.rise_transition 28.91 % (signed median +28.91 %, 90 points) (bound 25 %)
- `left_out.full.NOR2_X1.B->Y.fall`: heldout.NOR2_X1.B->Y.cell_fall -5.41 % (-5.22 ps of 96.39 ps) at (1.255 ns, 0.01308 pF), 1.08 of the allowance (bound 5 % or 2 ps)
- `left_out.full.NOR2_X1.B->Y.rise`: kitref.NOR2_X1.B->Y.rise_transition 28.49 % (signed median +28.49 %, 90 points) (bound 25 %)
- `left_out.full.NOR2_X1_LVT.A->Y.fall`: heldout.NOR2_X1_LVT.A->Y.cell_fall -12.60 % (-3.71 ps of 29.41 ps) at (1.255 ns, 0.01308 pF), 1.85 of the allowance (bound 5 % or 2 ps)
- `left_out.full.NOR2_X1_LVT.B->Y.fall`: heldout.NOR2_X1_LVT.B->Y.cell_fall -141.90 % (-4.50 ps of 3.17 ps) at (1.255 ns, 0.01308 pF), 2.25 of the allowance (bound 5 % or 2 ps)
- `left_out.full.NOR2_X1_LVT.B->Y.rise`: heldout.NOR2_X1_LVT.B->Y.rise_transition -7.12 % (-4.35 ps of 61.07 ps) at (0.122 ns, 0.0007071 pF), 1.42 of the allowance (bound 5 % or 2 ps)
- `left_out.sample.INV_X1.A->Y.fall`: heldout.INV_X1.A->Y.cell_fall -5.15 % (-4.01 ps of 77.94 ps) at (1.387 ns, 0.0115 pF), 1.03 of the allowance (bound 5 % or 2 ps)
- `left_out.sample.INV_X1.A->Y.rise`: kitref.INV_X1.A->Y.rise_transition 27.64 % (signed median +27.64 %, 81 points) (bound 25 %)
- `left_out.sample.views`: the Liberty does not time in2 rise and fall (left out: left_out.sample.INV_X1.A->Y.fall, left_out.sample.INV_X1.A->Y.rise); OpenSTA calls rx1, rx3, rx4 unconstrained; SPICE over every edge: max 398.8 ps (opposite/in_fall), min 119.6 ps (same/in_rise); OpenSTA times no path
- the kit's floor tables against held-out simulations (5 % or 2 ps): 56 of 56 met
- pin capacitance against AC (10 %): 5 of 5 met
- function by simulation (truth table): 4 of 4 met
- timing sense by simulation: 5 of 5 met
- views against the spec and read by OpenSTA: 6 of 6 met
- windows settled: 3 of 3 met

## ff_100C_1v95 (hot-high-supply): section ff, 1.95 V, 100 C, RC corner min

RC pairing: fast devices at high supply: a min (hold) analysis, paired with the least RC so that the wires cannot slow it.

Bus at this corner (wire model, `tests/cases/bus4_met1_ff_100C_1v95.toml`): R at 100 C and RC corner min; C ground from OpenRCX, coupling from Magic (docs/wire-model.md).

| line | R (ohm/um) | C ground (fF/um) | C to next line (fF/um) | C total (fF/um) |
|---|---|---|---|---|
| 1 | 1.02004 | 0.05215 | 0.11282 | 0.16497 |
| 2 | 1.02004 | 0.01759 | 0.11282 | 0.24324 |
| 3 | 1.02004 | 0.01759 | 0.11282 | 0.24324 |
| 4 | 1.02004 | 0.05215 | - | 0.16497 |

| check of the C (RC corner) | measured | bound | met |
|---|---|---|---|
| wire.c.min.line1-2.coupling | Magic ngspice() 0.11282 fF/um, OpenRCX 0.09126 (+23.6 %) | 10 % | no (unmet list) |
| wire.c.min.line1.ground | OpenRCX 0.05215 fF/um, 0.6015 of an isolated line's; field solve 0.5172 (+16.3 %) | 10 % | no (unmet list) |
| wire.c.min.line2-3.coupling | Magic ngspice() 0.11282 fF/um, OpenRCX 0.09126 (+23.6 %) | 10 % | no (unmet list) |
| wire.c.min.line2.ground | OpenRCX 0.01759 fF/um, 0.2029 of an isolated line's; field solve 0.2123 (-4.4 %) | 10 % | yes |
| wire.c.min.line3-4.coupling | Magic ngspice() 0.11282 fF/um, OpenRCX 0.09126 (+23.6 %) | 10 % | no (unmet list) |
| wire.c.min.line3.ground | OpenRCX 0.01759 fF/um, 0.2029 of an isolated line's; field solve 0.2123 (-4.4 %) | 10 % | yes |
| wire.c.min.line4.ground | OpenRCX 0.05215 fF/um, 0.6015 of an isolated line's; field solve 0.5172 (+16.3 %) | 10 % | no (unmet list) |
| wire.rc_corner.min.line1.r | 0.82009 ohm/um at 25 C, nominal 1.20822 (-32.1 %) | <= nominal | yes |
| wire.rc_corner.min.line1.total_c | 0.16497 fF/um, nominal 0.16898 (-2.4 %) | <= nominal | yes |
| wire.rc_corner.min.line2.r | 0.82009 ohm/um at 25 C, nominal 1.20822 (-32.1 %) | <= nominal | yes |
| wire.rc_corner.min.line2.total_c | 0.24324 fF/um, nominal 0.24469 (-0.6 %) | <= nominal | yes |
| wire.rc_corner.min.line3.r | 0.82009 ohm/um at 25 C, nominal 1.20822 (-32.1 %) | <= nominal | yes |
| wire.rc_corner.min.line3.total_c | 0.24324 fF/um, nominal 0.24469 (-0.6 %) | <= nominal | yes |
| wire.rc_corner.min.line4.r | 0.82009 ohm/um at 25 C, nominal 1.20822 (-32.1 %) | <= nominal | yes |
| wire.rc_corner.min.line4.total_c | 0.16497 fF/um, nominal 0.16898 (-2.4 %) | <= nominal | yes |

### Wire R(T) and L at this corner

| figure | measured | bound | met |
|---|---|---|---|
| wire.l.filament_gmd | line 1 to 1..4: 1.5217, 1.3161, 1.1906, 1.1125 pH/um; second formula 1.5218, 1.3161, 1.1906, 1.1125 pH/um; worst 0.0071 % | 1 % | yes |
| wire.r_t | 306.011515 ohm vs ngspice 306.011515 ohm at 100 C, rc min (2.22e-14 %) | 0.1 % | yes |

### WR-TP against the full coupled run (far end of every line, both edges)

| pattern | sweeps | worst delay error | worst slew error | worst glitch error |
|---|---|---|---|---|
| single | 6 sweeps | +0.027 ps at line2.rise, 0.010 of the bound | +0.133 ps at line2.rise, 0.039 of the bound | +1.757 mV at line3.rise, 0.045 of the bound |
| opposite | 6 sweeps | +0.111 ps at line3.fall, 0.044 of the bound | +0.306 ps at line1.fall, 0.138 of the bound | +2.437 mV at line4.fall, 0.062 of the bound |

### Liberty: held-out points and the kit's tables

| errors (signed, %) | points | median | worst | histogram |
|---|---|---|---|---|
| held-out (every arc and table) | 3108 | -0.96 % | -49.83 % | [ff_100C_1v95-heldout.png](corners/ff_100C_1v95-heldout.png) |
| against the kit's tables | 1458 | +6.31 % (median \|error\| 9.97 %) | +35919.66 % | [ff_100C_1v95-kitref.png](corners/ff_100C_1v95-kitref.png) |

| arc | entry | worst held-out (5 % or 2 ps) | median against the kit (25 %) | kit floor: its netlist (signed) | kit floor: its layout (signed) |
|---|---|---|---|---|---|
| BUF_X1.A->X | cell_fall | -1.45 % (-0.76 ps of 52.26 ps), 0.29 of the allowance | 9.50 % | 3.67 % (-3.67 %) | 14.44 % (+14.44 %) |
| BUF_X1.A->X | cell_rise | -2.35 % (-1.34 ps of 57.27 ps), 0.47 of the allowance | 14.63 % | 14.98 % (+14.89 %) | 35.95 % (+35.94 %) (no (unmet list)) |
| BUF_X1.A->X | fall_transition | +0.87 % (+0.68 ps of 78.01 ps), 0.17 of the allowance | 4.63 % | 5.00 % (-2.58 %) | 10.50 % (+10.50 %) |
| BUF_X1.A->X | rise_transition | -1.28 % (-0.46 ps of 35.60 ps), 0.23 of the allowance | 18.62 % | 15.83 % (+15.83 %) | 30.14 % (+30.14 %) (no (unmet list)) |
| INV_X1.A->Y | cell_fall | -4.19 % (-4.92 ps of 117.44 ps), 0.84 of the allowance | 8.30 % | 7.72 % (-2.77 %) | 9.55 % (+9.27 %) |
| INV_X1.A->Y | fall_transition | +2.62 % (+1.42 ps of 54.16 ps), 0.52 of the allowance | 2.96 % | 6.51 % (-6.51 %) | 1.36 % (-0.48 %) |
| INV_X4.A->Y | cell_fall | -4.08 % (-5.03 ps of 123.19 ps), 0.82 of the allowance | 16.71 % | 14.75 % (-1.61 %) | 18.32 % (+3.72 %) |
| INV_X4.A->Y | cell_rise | -2.98 % (-4.67 ps of 156.47 ps), 0.60 of the allowance | 8.16 % | 11.85 % (+9.09 %) | 15.54 % (+15.54 %) |
| INV_X4.A->Y | fall_transition | +2.65 % (+1.44 ps of 54.28 ps), 0.53 of the allowance | 4.29 % | 7.65 % (-7.65 %) | 3.59 % (-3.59 %) |
| INV_X4.A->Y | rise_transition | -2.61 % (-5.40 ps of 207.02 ps), 0.52 of the allowance | 10.57 % | 10.62 % (+10.62 %) | 15.19 % (+15.19 %) |
| NAND2_X1.A->Y | cell_fall | -3.28 % (-5.52 ps of 168.21 ps), 0.66 of the allowance | 17.99 % | 14.73 % (+14.47 %) | 25.24 % (+22.49 %) (no (unmet list)) |
| NAND2_X1.A->Y | cell_rise | -2.94 % (-4.62 ps of 156.81 ps), 0.59 of the allowance | 12.64 % | 21.69 % (+21.69 %) | 31.25 % (+31.25 %) (no (unmet list)) |
| NAND2_X1.A->Y | fall_transition | +2.09 % (+2.05 ps of 98.33 ps), 0.42 of the allowance | 8.06 % | 5.59 % (+2.69 %) | 11.06 % (+11.06 %) |
| NAND2_X1.A->Y | rise_transition | -3.26 % (-0.98 ps of 30.20 ps), 0.49 of the allowance | 21.33 % | 20.74 % (+20.74 %) | 29.63 % (+29.63 %) (no (unmet list)) |
| NAND2_X1.B->Y | cell_fall | -3.42 % (-5.14 ps of 150.58 ps), 0.68 of the allowance | 14.03 % | 12.43 % (+11.83 %) | 19.17 % (+16.52 %) |
| NAND2_X1.B->Y | cell_rise | -2.67 % (-8.61 ps of 322.42 ps), 0.53 of the allowance | 11.57 % | 21.56 % (+21.56 %) | 31.25 % (+31.25 %) (no (unmet list)) |
| NAND2_X1.B->Y | fall_transition | +1.65 % (+3.16 ps of 191.54 ps), 0.33 of the allowance | 5.71 % | 5.88 % (+0.76 %) | 9.39 % (+9.39 %) |
| NAND2_X1.B->Y | rise_transition | -2.38 % (-5.24 ps of 220.07 ps), 0.48 of the allowance | 21.82 % | 21.58 % (+21.58 %) | 29.98 % (+29.98 %) (no (unmet list)) |


Left out of the libraries written at this corner (the judge: their figures missed; not in the tables above, each on the unmet list):

- `left_out.full.INV_X4_LVT.A->Y.fall`: heldout.INV_X4_LVT.A->Y.cell_fall -12.65 % (-4.13 ps of 32.69 ps) at (1.255 ns, 0.05231 pF), 2.07 of the allowance (bound 5 % or 2 ps)
- `left_out.full.INV_X4_LVT.A->Y.rise`: heldout.INV_X4_LVT.A->Y.rise_transition -7.34 % (-2.13 ps of 28.96 ps) at (0.05831 ns, 0.002828 pF), 1.06 of the allowance (bound 5 % or 2 ps)
- `left_out.full.NAND2_X1_LVT.A->Y.rise`: heldout.NAND2_X1_LVT.A->Y.rise_transition -6.83 % (-2.25 ps of 32.99 ps) at (0.0625 ns, 0.00075 pF), 1.13 of the allowance (bound 5 % or 2 ps)
- `left_out.full.NAND2_X1_LVT.B->Y.fall`: heldout.NAND2_X1_LVT.B->Y.cell_fall -7.63 % (-4.20 ps of 54.99 ps) at (1.255 ns, 0.01308 pF), 1.53 of the allowance (bound 5 % or 2 ps)
- `left_out.full.NOR2_X1.A->Y.rise`: kitref.NOR2_X1.A->Y.rise_transition 27.61 % (signed median +27.61 %, 90 points) (bound 25 %)
- `left_out.full.NOR2_X1.B->Y.rise`: kitref.NOR2_X1.B->Y.rise_transition 27.76 % (signed median +27.76 %, 90 points) (bound 25 %)
- `left_out.full.NOR2_X1_LVT.A->Y.fall`: heldout.NOR2_X1_LVT.A->Y.cell_fall -19.39 % (-4.03 ps of 20.81 ps) at (1.255 ns, 0.01308 pF), 2.02 of the allowance (bound 5 % or 2 ps)
- `left_out.full.NOR2_X1_LVT.B->Y.fall`: heldout.NOR2_X1_LVT.B->Y.cell_fall -97.10 % (-4.75 ps of -4.89 ps) at (1.255 ns, 0.01308 pF), 2.37 of the allowance (bound 5 % or 2 ps)
- `left_out.full.NOR2_X1_LVT.B->Y.rise`: heldout.NOR2_X1_LVT.B->Y.rise_transition -5.32 % (-4.25 ps of 79.95 ps) at (0.1469 ns, 0.0007813 pF), 1.06 of the allowance (bound 5 % or 2 ps)
- `left_out.sample.INV_X1.A->Y.rise`: kitref.INV_X1.A->Y.rise_transition 25.56 % (signed median +25.56 %, 81 points) (bound 25 %)
- `left_out.sample.views`: OpenSTA min 144.1 ps on in_fall only; SPICE min over every edge 130.8 ps (same/in_rise), +10.21 %
- the kit's floor tables against held-out simulations (5 % or 2 ps): 56 of 56 met
- pin capacitance against AC (10 %): 5 of 5 met
- function by simulation (truth table): 4 of 4 met
- timing sense by simulation: 5 of 5 met
- views against the spec and read by OpenSTA: 6 of 6 met
- windows settled: 3 of 3 met

### Path: OpenSTA against transistor level

| figure | measured | bound | met |
|---|---|---|---|
| path.limits.max | driver INV_X4: driver u_drv2 (INV_X4) load 0.162 pF, max_capacitance 0.32 pF; no violator of max_capacitance or max_transition; every path cell inside its tables | no violator, no extrapolation | yes |
| path.limits.min | driver INV_X4: driver u_drv2 (INV_X4) load 0.01124 pF, max_capacitance 0.32 pF; no violator of max_capacitance or max_transition; every path cell inside its tables | no violator, no extrapolation | yes |
| path.max.coupling_grounded | OpenSTA 255.5 ps, SPICE 251.2 ps, +1.68 % | 10 % | yes |
| path.min.coupling_grounded | OpenSTA 253.8 ps, SPICE 251.2 ps, +1.01 % | 10 % | yes |

## Metal R(T) against the kit's resistor in ngspice (docs/metal-r.md)

| figure | measured | bound | met |
|---|---|---|---|
| wire.r_t.max.100C | model 690.941789 ohm vs ngspice 690.941789 ohm (hh, TNOM 30 C), worst line 3.10e-12 % | 0.1 % | yes |
| wire.r_t.max.125C | model 736.523759 ohm vs ngspice 736.523759 ohm (hh, TNOM 30 C), worst line 3.57e-12 % | 0.1 % | yes |
| wire.r_t.max.25C | model 555.505741 ohm vs ngspice 555.505741 ohm (hh, TNOM 30 C), worst line 8.48e-12 % | 0.1 % | yes |
| wire.r_t.max.n40C | model 439.717131 ohm vs ngspice 439.717131 ohm (hh, TNOM 30 C), worst line 9.55e-12 % | 0.1 % | yes |
| wire.r_t.min.100C | model 306.011515 ohm vs ngspice 306.011515 ohm (ll, TNOM 30 C), worst line 2.22e-14 % | 0.1 % | yes |
| wire.r_t.min.125C | model 326.199334 ohm vs ngspice 326.199334 ohm (ll, TNOM 30 C), worst line 0.00e+00 % | 0.1 % | yes |
| wire.r_t.min.25C | model 246.028184 ohm vs ngspice 246.028184 ohm (ll, TNOM 30 C), worst line 1.11e-14 % | 0.1 % | yes |
| wire.r_t.min.n40C | model 194.746515 ohm vs ngspice 194.746515 ohm (ll, TNOM 30 C), worst line 0.00e+00 % | 0.1 % | yes |
| wire.r_t.nom.100C | model 450.836767 ohm vs ngspice 450.836767 ohm (tt, TNOM 30 C), worst line 7.70e-12 % | 0.1 % | yes |
| wire.r_t.nom.125C | model 480.578820 ohm vs ngspice 480.578820 ohm (tt, TNOM 30 C), worst line 8.66e-12 % | 0.1 % | yes |
| wire.r_t.nom.25C | model 362.465285 ohm vs ngspice 362.465285 ohm (tt, TNOM 30 C), worst line 1.17e-11 % | 0.1 % | yes |
| wire.r_t.nom.n40C | model 286.913678 ohm vs ngspice 286.913678 ohm (tt, TNOM 30 C), worst line 1.59e-11 % | 0.1 % | yes |

Faults the tests put into the wire model's resistor (the R(T) the model and the SPEF take), each has to fail the R(T) figure:

| case | value | bound | caught |
|---|---|---|---|
| fault.tc_dropped.wire.r_t.nom.n40C | worst 28.4 % at -40 C (line 4: 368.317 ohm vs ngspice 286.914 ohm); by temperature 28.4 % at -40 C, 1.61 % at 25 C, 18.3 % at 100 C, 23.4 % at 125 C; at 25 C alone, the old check's one temperature and 2 % bound: 1.61 % | 0.1 % | yes |
| fault.tc_x1000.wire.r_t.nom.n40C | worst 2.83e+04 % at -40 C (line 4: -81034.8 ohm vs ngspice 286.914 ohm); by temperature 2.83e+04 % at -40 C, 1.61e+03 % at 25 C, 1.83e+04 % at 100 C, 2.33e+04 % at 125 C; at 25 C alone, the old check's one temperature and 2 % bound: 1.61e+03 % | 0.1 % | yes |
| fault.tc_x1_5.wire.r_t.nom.n40C | worst 14.2 % at -40 C (line 4: 246.212 ohm vs ngspice 286.914 ohm); by temperature 14.2 % at -40 C, 0.807 % at 25 C, 9.15 % at 100 C, 11.7 % at 125 C; at 25 C alone, the old check's one temperature and 2 % bound: 0.807 % | 0.1 % | yes |
| wire.r_t.fault.none | worst 0.000112 % at -40 C (line 4: 286.914 ohm vs ngspice 286.914 ohm); by temperature 0.000112 % at -40 C, 7.85e-05 % at 25 C, 5.18e-05 % at 100 C, 3.74e-05 % at 125 C; at 25 C alone, the old check's one temperature and 2 % bound: 7.85e-05 % | 0.1 % | clean (must pass) |

## Other figures of no one corner

| figure | measured | bound | met |
|---|---|---|---|
| devices.BUF_X1 | every device agrees | no mismatch | yes |
| devices.BUF_X1_LVT | every device agrees | no mismatch | yes |
| devices.INV_X1 | every device agrees | no mismatch | yes |
| devices.INV_X1_LVT | every device agrees | no mismatch | yes |
| devices.INV_X4 | every device agrees | no mismatch | yes |
| devices.INV_X4_LVT | every device agrees | no mismatch | yes |
| devices.NAND2_X1 | every device agrees | no mismatch | yes |
| devices.NAND2_X1_LVT | every device agrees | no mismatch | yes |
| devices.NOR2_X1 | every device agrees | no mismatch | yes |
| devices.NOR2_X1_LVT | every device agrees | no mismatch | yes |
| fd.coupled.met1_2um.n2.positive_real | min eigenvalue 6.324e+04 ohm/m at 100 Hz | >= 0 on 100 .. 1e+12 Hz | yes |
| fd.coupled.met1_2um.n2.verdicts | {'self_fits': True, 'lemma1': True, 'mutuals': True, 'positive_real': True} | all ok | yes |
| fd.coupled.met1_2um.n2.z11.fit | 0.00328 with 2 sections | 0.01 | yes |
| fd.coupled.met1_2um.n2.z11.lemma1 | zero first, alternating | RL pattern | yes |
| fd.coupled.met1_2um.n2.z12.mutual | 0.00914 of \|Zij\| at 1e+11 Hz on 2 poles | 0.02 | yes |
| fd.coupled.met1_2um.n2.z12.mutual.foreign_pole_given | 0.00795 | 0.02 | yes |
| fd.coupled.met1_2um.n2.z12.mutual_scale | 0.426 | 0.5 | yes |
| fd.coupled.met1_2um.n2.z22.fit | 0.00328 with 2 sections | 0.01 | yes |
| fd.coupled.met1_2um.n2.z22.lemma1 | zero first, alternating | RL pattern | yes |
| fd.coupled.met1_2um.n3.positive_real | min eigenvalue 6.323e+04 ohm/m at 2.21e+03 Hz | >= 0 on 100 .. 1e+12 Hz | yes |
| fd.coupled.met1_2um.n3.verdicts | {'self_fits': True, 'lemma1': True, 'mutuals': True, 'positive_real': True} | all ok | yes |
| fd.coupled.met1_2um.n3.z11.fit | 0.00356 with 2 sections | 0.01 | yes |
| fd.coupled.met1_2um.n3.z11.lemma1 | zero first, alternating | RL pattern | yes |
| fd.coupled.met1_2um.n3.z12.mutual | 0.00351 of \|Zij\| at 1e+11 Hz on 3 poles | 0.02 | yes |
| fd.coupled.met1_2um.n3.z12.mutual.foreign_pole_given | 0.00338 | 0.02 | yes |
| fd.coupled.met1_2um.n3.z12.mutual_scale | 0.486 | 0.5 | yes |
| fd.coupled.met1_2um.n3.z13.mutual | 0.00445 of \|Zij\| at 1e+11 Hz on 2 poles | 0.02 | yes |
| fd.coupled.met1_2um.n3.z13.mutual.foreign_pole_given | 0.00449 | 0.02 | yes |
| fd.coupled.met1_2um.n3.z13.mutual_scale | 0.333 | 0.5 | yes |
| fd.coupled.met1_2um.n3.z22.fit | 0.00748 with 1 sections | 0.01 | yes |
| fd.coupled.met1_2um.n3.z22.lemma1 | zero first, alternating | RL pattern | yes |
| fd.coupled.met1_2um.n3.z23.mutual | 0.00351 of \|Zij\| at 1e+11 Hz on 3 poles | 0.02 | yes |
| fd.coupled.met1_2um.n3.z23.mutual.foreign_pole_given | 0.00338 | 0.02 | yes |
| fd.coupled.met1_2um.n3.z23.mutual_scale | 0.486 | 0.5 | yes |
| fd.coupled.met1_2um.n3.z33.fit | 0.00356 with 2 sections | 0.01 | yes |
| fd.coupled.met1_2um.n3.z33.lemma1 | zero first, alternating | RL pattern | yes |
| fd.coupled.met5_2um.n2.positive_real | min eigenvalue 1.44e+04 ohm/m at 100 Hz | >= 0 on 100 .. 1e+12 Hz | yes |
| fd.coupled.met5_2um.n2.verdicts | {'self_fits': True, 'lemma1': True, 'mutuals': True, 'positive_real': True} | all ok | yes |
| fd.coupled.met5_2um.n2.z11.fit | 0.00181 with 3 sections | 0.01 | yes |
| fd.coupled.met5_2um.n2.z11.lemma1 | zero first, alternating | RL pattern | yes |
| fd.coupled.met5_2um.n2.z12.mutual | 0.00327 of \|Zij\| at 1e+11 Hz on 3 poles | 0.02 | yes |
| fd.coupled.met5_2um.n2.z12.mutual.foreign_pole_given | 0.00302 | 0.02 | yes |
| fd.coupled.met5_2um.n2.z12.mutual_scale | 0.416 | 0.5 | yes |
| fd.coupled.met5_2um.n2.z22.fit | 0.00181 with 3 sections | 0.01 | yes |
| fd.coupled.met5_2um.n2.z22.lemma1 | zero first, alternating | RL pattern | yes |
| fd.coupled.met5_2um.n3.positive_real | min eigenvalue 1.44e+04 ohm/m at 275 Hz | >= 0 on 100 .. 1e+12 Hz | yes |
| fd.coupled.met5_2um.n3.verdicts | {'self_fits': True, 'lemma1': True, 'mutuals': True, 'positive_real': True} | all ok | yes |
| fd.coupled.met5_2um.n3.z11.fit | 0.00178 with 3 sections | 0.01 | yes |
| fd.coupled.met5_2um.n3.z11.lemma1 | zero first, alternating | RL pattern | yes |
| fd.coupled.met5_2um.n3.z12.mutual | 0.000638 of \|Zij\| at 1e+11 Hz on 5 poles | 0.02 | yes |
| fd.coupled.met5_2um.n3.z12.mutual.foreign_pole_given | 0.000621 | 0.02 | yes |
| fd.coupled.met5_2um.n3.z12.mutual_scale | 0.472 | 0.5 | yes |
| fd.coupled.met5_2um.n3.z13.mutual | 0.00104 of \|Zij\| at 1e+11 Hz on 3 poles | 0.02 | yes |
| fd.coupled.met5_2um.n3.z13.mutual.foreign_pole_given | 0.00107 | 0.02 | yes |
| fd.coupled.met5_2um.n3.z13.mutual_scale | 0.333 | 0.5 | yes |
| fd.coupled.met5_2um.n3.z22.fit | 0.00184 with 2 sections | 0.01 | yes |
| fd.coupled.met5_2um.n3.z22.lemma1 | zero first, alternating | RL pattern | yes |
| fd.coupled.met5_2um.n3.z23.mutual | 0.000638 of \|Zij\| at 1e+11 Hz on 5 poles | 0.02 | yes |
| fd.coupled.met5_2um.n3.z23.mutual.foreign_pole_given | 0.000621 | 0.02 | yes |
| fd.coupled.met5_2um.n3.z23.mutual_scale | 0.472 | 0.5 | yes |
| fd.coupled.met5_2um.n3.z33.fit | 0.00178 with 3 sections | 0.01 | yes |
| fd.coupled.met5_2um.n3.z33.lemma1 | zero first, alternating | RL pattern | yes |
| fd.ladder.l_lf.n1.met1_2um | 6.4e-08 | 0.0001 | yes |
| fd.ladder.l_lf.n1.met1_min | 1.4e-08 | 0.0001 | yes |
| fd.ladder.l_lf.n1.met4_2um | 3.3e-08 | 0.0001 | yes |
| fd.ladder.l_lf.n1.met5_10um | 2.3e-08 | 0.0001 | yes |
| fd.ladder.l_lf.n1.met5_2um | 7.9e-09 | 0.0001 | yes |
| fd.ladder.l_lf.n3.met1_2um | 3.1e-06 | 0.0001 | yes |
| fd.ladder.l_lf.n3.met1_min | 4.5e-06 | 0.0001 | yes |
| fd.ladder.l_lf.n3.met4_2um | 3.4e-06 | 0.0001 | yes |
| fd.ladder.l_lf.n3.met5_10um | 3e-06 | 0.0001 | yes |
| fd.ladder.l_lf.n3.met5_2um | 3.1e-06 | 0.0001 | yes |
| fd.ladder.mesh.converged | 0.00058 | 0.001 | yes |
| fd.ladder.mesh.one_more | 0.00031 | 0.001 | yes |
| fd.ladder.met1_min.rise_100ghz | +0.0203 % (R + 10 % at none to 1 THz) | +10 % | yes |
| fd.ladder.r_dc.formula.met1_2um | 4.6e-16 | 0.001 | yes |
| fd.ladder.r_dc.formula.met1_min | 1.3e-16 | 0.001 | yes |
| fd.ladder.r_dc.formula.met4_2um | 1.2e-15 | 0.001 | yes |
| fd.ladder.r_dc.formula.met5_10um | 7e-14 | 0.001 | yes |
| fd.ladder.r_dc.formula.met5_2um | 1.9e-15 | 0.001 | yes |
| fd.ladder.r_dc.ngspice.met1_2um | 2.9e-15 | 0.001 | yes |
| fd.ladder.r_dc.ngspice.met1_min | 8.6e-14 | 0.001 | yes |
| fd.ladder.r_dc.ngspice.met4_2um | 9e-14 | 0.001 | yes |
| fd.ladder.r_dc.ngspice.met5_10um | 5e-14 | 0.001 | yes |
| fd.ladder.r_dc.ngspice.met5_2um | 1.6e-13 | 0.001 | yes |
| fd.ladder.r_hf.met4_2um | 0.0668 | 0.1 | yes |
| fd.ladder.r_hf.met5_10um | 0.055 | 0.1 | yes |
| fd.ladder.r_hf.met5_2um | 0.0148 | 0.1 | yes |
| fd.met1_min.committed_network | 0.000 % | 1 % | yes |
| fd.met1_min.elements | all >= 0 | every element >= 0 | yes |
| fd.met1_min.fit | 0.002 % | 1 % | yes |
| fd.met1_min.lemma1 | real, simple, non-positive, alternating, first a zero | Lemma 1 (RL) | yes |
| fd.met1_min.passive | min Re Z 1.842e+06 ohm/m at 10 Hz | Re Z >= 0 to 10 x 1e+12 Hz | yes |
| fd.met1_min.step.line.network | 0.041 % | 5 % | yes |
| fd.met1_min.step.line.no_skin | 0.038 % | 5 % | yes |
| fd.met1_min.step.lumped.network | 0.112 % | 5 % | yes |
| fd.met1_min.step.lumped.no_skin | 0.117 % | 5 % | yes |
| fd.met1_min.step.lumped.reference | 0.1099 % | 0.5 % | yes |
| fd.met5_10um.committed_network | 0.000 % | 1 % | yes |
| fd.met5_10um.elements | all >= 0 | every element >= 0 | yes |
| fd.met5_10um.fit | 0.421 % | 1 % | yes |
| fd.met5_10um.lemma1 | real, simple, non-positive, alternating, first a zero | Lemma 1 (RL) | yes |
| fd.met5_10um.passive | min Re Z 4162 ohm/m at 10 Hz | Re Z >= 0 to 10 x 1e+12 Hz | yes |
| fd.met5_10um.step.line.network | 0.090 % | 5 % | yes |
| fd.met5_10um.step.lumped.network | 0.022 % | 5 % | yes |
| fd.met5_10um.step.lumped.reference | 0.0152 % | 0.5 % | yes |
| fd.rc.c_lf | 1.3e-07 | 0.0001 | yes |
| fd.rc.elements_positive | all >= 0 | >= 0 | yes |
| fd.rc.fit | 0.000675 with 3 poles | 0.01 | yes |
| fd.rc.fit.fewest_poles | 0.02 at best with fewer than 3 | 0.01 | yes |
| fd.rc.kit.length_um | 4.1e-07 | 0.001 | yes |
| fd.rc.lemma1 | first a pole at 0.0, alternating | RC pattern, a pole at the origin first | yes |
| fd.rc.n_convergence | 0.00058 at N = 256 | 0.001 | yes |
| fd.rc.passive | min Re Z 8.306e+04 ohm at 7.49e+08 Hz | Re Z >= 0 on 74.9 .. 7.49e+08 Hz | yes |
| fd.rc.r_dc | 3.8e-12 | 1e-06 | yes |
| fd.rc.read_back | 0.000675 | 0.01 | yes |
| fd.rc.shunt.c.met1_2um | 2.2e-16 | 0.01 | yes |
| fd.rc.shunt.c.met5_2um | 2.2e-16 | 0.01 | yes |
| fd.rc.shunt.kit_dielectric | 0 line(s) in 16 files | none | yes |
| fd.rc.shunt.mesh.met1_2um | 0.00096 | 0.01 | yes |
| fd.rc.shunt.mesh.met5_2um | 0.00037 | 0.01 | yes |
| fd.rc.shunt.sections.met1_2um | 0 | 0 | yes |
| fd.rc.shunt.sections.met5_2um | 0 | 0 | yes |
| fd.step.fft_vs_exact | 0.3270 % | 0.5 % | yes |
| layout.cap.coupling_bounds | [0.1128, 0.1128, 0.1128] fF/um | (0.0888, 0.2049) fF/um | yes |
| layout.cap.ground_bounds | [0.0461, 0.0074, 0.0074, 0.0461] fF/um | (0.0035, 0.0875) fF/um | yes |
| sizing.BUF_X1.nfet | cells.toml MN1 0.52, MN2 0.52 um; rule MN1 0.52, MN2 0.52 um (factor 1 at BUF_X1's widths: kit 229.75 uA, ours 229.75 uA) | = the rule's, each finger rounded to 0.01 um | yes |
| sizing.BUF_X1.pfet | cells.toml MP1 0.58, MP2 0.58 um; rule MP1 0.58, MP2 0.58 um (factor 0.992006 at BUF_X1's widths: kit 105.95 uA, ours 106.95 uA) | = the rule's, each finger rounded to 0.01 um | yes |
| sizing.BUF_X1_LVT.nfet | cells.toml MN1 0.52, MN2 0.52 um; rule MN1 0.52, MN2 0.52 um (factor 1 at BUF_X1's widths: kit 229.75 uA, ours 229.75 uA) | = the widths of BUF_X1, the rule's | yes |
| sizing.BUF_X1_LVT.pfet | cells.toml MP1 0.58, MP2 0.58 um; rule MP1 0.58, MP2 0.58 um (factor 0.992006 at BUF_X1's widths: kit 105.95 uA, ours 106.95 uA) | = the widths of BUF_X1, the rule's | yes |
| sizing.INV_X1.nfet | cells.toml MN 0.65 um; rule MN 0.65 um (factor 1 at INV_X1's widths: kit 296.15 uA, ours 296.15 uA) | = the rule's, each finger rounded to 0.01 um | yes |
| sizing.INV_X1.pfet | cells.toml MP 0.71 um; rule MP 0.71 um (factor 1.0043 at INV_X1's widths: kit 133.73 uA, ours 133.16 uA) | = the rule's, each finger rounded to 0.01 um | yes |
| sizing.INV_X1_LVT.nfet | cells.toml MN 0.65 um; rule MN 0.65 um (factor 1 at INV_X1's widths: kit 296.15 uA, ours 296.15 uA) | = the widths of INV_X1, the rule's | yes |
| sizing.INV_X1_LVT.pfet | cells.toml MP 0.71 um; rule MP 0.71 um (factor 1.0043 at INV_X1's widths: kit 133.73 uA, ours 133.16 uA) | = the widths of INV_X1, the rule's | yes |
| sizing.INV_X4.nfet | cells.toml MN 2.6 um; rule MN 2.6 um (factor 1 at INV_X4's widths: kit 1184.61 uA, ours 1184.61 uA) | = the rule's, each finger rounded to 0.01 um | yes |
| sizing.INV_X4.pfet | cells.toml MP 2.84 um; rule MP 2.84 um (factor 1.0043 at INV_X4's widths: kit 534.94 uA, ours 532.65 uA) | = the rule's, each finger rounded to 0.01 um | yes |
| sizing.INV_X4_LVT.nfet | cells.toml MN 2.6 um; rule MN 2.6 um (factor 1 at INV_X4's widths: kit 1184.61 uA, ours 1184.61 uA) | = the widths of INV_X4, the rule's | yes |
| sizing.INV_X4_LVT.pfet | cells.toml MP 2.84 um; rule MP 2.84 um (factor 1.0043 at INV_X4's widths: kit 534.94 uA, ours 532.65 uA) | = the widths of INV_X4, the rule's | yes |
| sizing.NAND2_X1.nfet | cells.toml MNA 0.65, MNB 0.65 um; rule MNA 0.65, MNB 0.65 um (factor 1 at NAND2_X1's widths: kit 176.03 uA, ours 176.03 uA) | = the rule's, each finger rounded to 0.01 um | yes |
| sizing.NAND2_X1.pfet | cells.toml MPA 0.71, MPB 0.71 um; rule MPA 0.71, MPB 0.71 um (factor 1.0043 at NAND2_X1's widths: kit 133.73 uA, ours 133.16 uA) | = the rule's, each finger rounded to 0.01 um | yes |
| sizing.NAND2_X1_LVT.nfet | cells.toml MNA 0.65, MNB 0.65 um; rule MNA 0.65, MNB 0.65 um (factor 1 at NAND2_X1's widths: kit 176.03 uA, ours 176.03 uA) | = the widths of NAND2_X1, the rule's | yes |
| sizing.NAND2_X1_LVT.pfet | cells.toml MPA 0.71, MPB 0.71 um; rule MPA 0.71, MPB 0.71 um (factor 1.0043 at NAND2_X1's widths: kit 133.73 uA, ours 133.16 uA) | = the widths of NAND2_X1, the rule's | yes |
| sizing.NOR2_X1.nfet | cells.toml MNA 0.65, MNB 0.65 um; rule MNA 0.65, MNB 0.65 um (factor 1 at NOR2_X1's widths: kit 296.15 uA, ours 296.15 uA) | = the rule's, each finger rounded to 0.01 um | yes |
| sizing.NOR2_X1.pfet | cells.toml MPA 0.74, MPB 0.74 um; rule MPA 0.74, MPB 0.74 um (factor 0.99898 at NOR2_X1's widths: kit 62.90 uA, ours 62.97 uA) | = the rule's, each finger rounded to 0.01 um | yes |
| sizing.NOR2_X1_LVT.nfet | cells.toml MNA 0.65, MNB 0.65 um; rule MNA 0.65, MNB 0.65 um (factor 1 at NOR2_X1's widths: kit 296.15 uA, ours 296.15 uA) | = the widths of NOR2_X1, the rule's | yes |
| sizing.NOR2_X1_LVT.pfet | cells.toml MPA 0.74, MPB 0.74 um; rule MPA 0.74, MPB 0.74 um (factor 0.99898 at NOR2_X1's widths: kit 62.90 uA, ours 62.97 uA) | = the widths of NOR2_X1, the rule's | yes |
| sizing.current.BUF_X1.down | 229.75 uA against sky130_fd_sc_hd__buf_1's 229.75 uA (-0.00 %) | 1 % | yes |
| sizing.current.BUF_X1.up | 106.95 uA against sky130_fd_sc_hd__buf_1's 105.95 uA (+0.94 %) | 1 % | yes |
| sizing.current.INV_X1.down | 296.15 uA against sky130_fd_sc_hd__inv_1's 296.15 uA (-0.00 %) | 1 % | yes |
| sizing.current.INV_X1.up | 133.16 uA against sky130_fd_sc_hd__inv_1's 133.73 uA (-0.43 %) | 1 % | yes |
| sizing.current.INV_X4.down | 1184.61 uA against sky130_fd_sc_hd__inv_4's 1184.61 uA (+0.00 %) | 1 % | yes |
| sizing.current.INV_X4.up | 532.65 uA against sky130_fd_sc_hd__inv_4's 534.94 uA (-0.43 %) | 1 % | yes |
| sizing.current.NAND2_X1.down | 176.03 uA against sky130_fd_sc_hd__nand2_1's 176.03 uA (-0.00 %) | 1 % | yes |
| sizing.current.NAND2_X1.up | 133.16 uA against sky130_fd_sc_hd__nand2_1's 133.73 uA (-0.43 %) | 1 % | yes |
| sizing.current.NOR2_X1.down | 296.15 uA against sky130_fd_sc_hd__nor2_1's 296.15 uA (-0.00 %) | 1 % | yes |
| sizing.current.NOR2_X1.up | 62.97 uA against sky130_fd_sc_hd__nor2_1's 62.90 uA (+0.10 %) | 1 % | yes |
| sweep.INV_X1.cell.fall.crossover.1v40 | none in -40..125 C (rising); direct: +12.5327 ps over -40.0..42.5 C (+0.1519 ps/C), +11.1525 ps over 42.5..125.0 C (+0.1352 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X1.cell.fall.crossover.1v60 | none in -40..125 C (rising); direct: +11.6743 ps over -40.0..42.5 C (+0.1415 ps/C), +11.1999 ps over 42.5..125.0 C (+0.1358 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X1.cell.fall.crossover.1v80 | none in -40..125 C (rising); direct: +10.7761 ps over -40.0..42.5 C (+0.1306 ps/C), +10.8246 ps over 42.5..125.0 C (+0.1312 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X1.cell.fall.crossover.1v95 | none in -40..125 C (rising); direct: +10.2495 ps over -40.0..42.5 C (+0.1242 ps/C), +10.5530 ps over 42.5..125.0 C (+0.1279 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X1.cell.fall.heldout.delay | +0.15 % (+0.22 ps of 149.14 ps) at 1.504 V, 106.2 C, 0.03 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.cell.fall.heldout.slew | +0.18 % (+0.31 ps of 165.76 ps) at 1.504 V, 106.2 C, 0.04 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.cell.fall.wire_share | 0.007 at 100 um (delay 0.1098 ns, 0.1091 ns with the line's R x 1e-4) | < 0.15 | yes |
| sweep.INV_X1.cell.rise.crossover.1v40 | none in -40..125 C (falling); direct: -92.5379 ps over -40.0..42.5 C (-1.1217 ps/C), -55.4621 ps over 42.5..125.0 C (-0.6723 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X1.cell.rise.crossover.1v60 | none in -40..125 C (falling); direct: -42.3711 ps over -40.0..42.5 C (-0.5136 ps/C), -29.4159 ps over 42.5..125.0 C (-0.3566 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X1.cell.rise.crossover.1v80 | none in -40..125 C (falling); direct: -22.9462 ps over -40.0..42.5 C (-0.2781 ps/C), -17.4488 ps over 42.5..125.0 C (-0.2115 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X1.cell.rise.crossover.1v95 | none in -40..125 C (falling); direct: -15.6830 ps over -40.0..42.5 C (-0.1901 ps/C), -12.5210 ps over 42.5..125.0 C (-0.1518 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X1.cell.rise.heldout.delay | +0.21 % (+0.46 ps of 225.04 ps) at 1.891 V, -11.9 C, 0.04 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.cell.rise.heldout.slew | +0.23 % (+0.67 ps of 298.16 ps) at 1.891 V, -11.9 C, 0.05 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.cell.rise.wire_share | 0.004 at 100 um (delay 0.2319 ns, 0.2310 ns with the line's R x 1e-4) | < 0.15 | yes |
| sweep.INV_X1.wire.fall.crossover.1v40 | none in -40..125 C (rising); direct: +1729.4439 ps over -40.0..42.5 C (+20.9630 ps/C), +1766.8859 ps over 42.5..125.0 C (+21.4168 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X1.wire.fall.crossover.1v60 | none in -40..125 C (rising); direct: +1769.4157 ps over -40.0..42.5 C (+21.4475 ps/C), +1868.2351 ps over 42.5..125.0 C (+22.6453 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X1.wire.fall.crossover.1v80 | none in -40..125 C (rising); direct: +1781.8835 ps over -40.0..42.5 C (+21.5986 ps/C), +1898.1206 ps over 42.5..125.0 C (+23.0075 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X1.wire.fall.crossover.1v95 | none in -40..125 C (rising); direct: +1785.2712 ps over -40.0..42.5 C (+21.6397 ps/C), +1904.5043 ps over 42.5..125.0 C (+23.0849 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X1.wire.fall.heldout.delay | +0.12 % (+14.94 ps of 12122.50 ps) at 1.504 V, 106.2 C, 0.02 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.wire.fall.heldout.slew | +0.11 % (+17.75 ps of 16164.15 ps) at 1.504 V, 106.2 C, 0.02 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.wire.fall.wire_share | 0.382 at 7000 um (delay 8.9439 ns, 5.5312 ns with the line's R x 1e-4) | > 0.5 | no (unmet list) |
| sweep.INV_X1.wire.rise.crossover.1v40 | none in -40..125 C (falling); direct: -4778.6376 ps over -40.0..42.5 C (-57.9229 ps/C), -2091.0279 ps over 42.5..125.0 C (-25.3458 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X1.wire.rise.crossover.1v60 | 121.1 C (min); direct: -13.1416 ps over 106.1..121.1 C (-0.8761 ps/C), +0.8565 ps over 121.1..125.0 C (+0.2211 ps/C); model's signs - + | each side's slope of the model's sign, \|move\| > 0.05 ps (opposite signs) | yes |
| sweep.INV_X1.wire.rise.crossover.1v80 | 27.5 C (min); direct: -9.4958 ps over 12.5..27.5 C (-0.6331 ps/C), +9.4700 ps over 27.5..42.5 C (+0.6313 ps/C); model's signs - + | each side's slope of the model's sign, \|move\| > 0.05 ps (opposite signs) | yes |
| sweep.INV_X1.wire.rise.crossover.1v95 | none in -40..125 C (rising); direct: +312.3349 ps over -40.0..42.5 C (+3.7859 ps/C), +674.3442 ps over 42.5..125.0 C (+8.1739 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X1.wire.rise.heldout.delay | +0.19 % (+29.55 ps of 15873.67 ps) at 1.891 V, -11.9 C, 0.04 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.wire.rise.heldout.slew | +0.19 % (+42.36 ps of 22592.15 ps) at 1.891 V, -11.9 C, 0.04 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.wire.rise.wire_share | 0.227 at 7000 um (delay 16.7763 ns, 12.9602 ns with the line's R x 1e-4) | > 0.5 | no (unmet list) |
| sweep.INV_X4.cell.fall.crossover.1v40 | none in -40..125 C (rising); direct: +3.0524 ps over -40.0..42.5 C (+0.0370 ps/C), +2.7080 ps over 42.5..125.0 C (+0.0328 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.cell.fall.crossover.1v60 | none in -40..125 C (rising); direct: +2.9076 ps over -40.0..42.5 C (+0.0352 ps/C), +2.8125 ps over 42.5..125.0 C (+0.0341 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.cell.fall.crossover.1v80 | none in -40..125 C (rising); direct: +2.7687 ps over -40.0..42.5 C (+0.0336 ps/C), +2.8084 ps over 42.5..125.0 C (+0.0340 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.cell.fall.crossover.1v95 | none in -40..125 C (rising); direct: +2.8030 ps over -40.0..42.5 C (+0.0340 ps/C), +2.8100 ps over 42.5..125.0 C (+0.0341 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.cell.fall.heldout.delay | +0.11 % (+0.07 ps of 59.35 ps) at 1.504 V, 106.2 C, 0.02 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.cell.fall.heldout.slew | +0.22 % (+0.10 ps of 44.35 ps) at 1.504 V, 106.2 C, 0.04 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.cell.fall.wire_share | 0.016 at 100 um (delay 0.0460 ns, 0.0452 ns with the line's R x 1e-4) | < 0.15 | yes |
| sweep.INV_X4.cell.rise.crossover.1v40 | none in -40..125 C (falling); direct: -28.0286 ps over -40.0..42.5 C (-0.3397 ps/C), -17.6847 ps over 42.5..125.0 C (-0.2144 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.cell.rise.crossover.1v60 | none in -40..125 C (falling); direct: -13.6509 ps over -40.0..42.5 C (-0.1655 ps/C), -9.8880 ps over 42.5..125.0 C (-0.1199 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.cell.rise.crossover.1v80 | none in -40..125 C (falling); direct: -7.8368 ps over -40.0..42.5 C (-0.0950 ps/C), -6.1479 ps over 42.5..125.0 C (-0.0745 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.cell.rise.crossover.1v95 | none in -40..125 C (falling); direct: -5.5343 ps over -40.0..42.5 C (-0.0671 ps/C), -4.5168 ps over 42.5..125.0 C (-0.0547 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.cell.rise.heldout.delay | +0.17 % (+0.13 ps of 78.31 ps) at 1.891 V, -11.9 C, 0.03 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.cell.rise.heldout.slew | +0.21 % (+0.17 ps of 79.77 ps) at 1.891 V, -11.9 C, 0.04 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.cell.rise.wire_share | 0.011 at 100 um (delay 0.0803 ns, 0.0794 ns with the line's R x 1e-4) | < 0.15 | yes |
| sweep.INV_X4.wire.fall.crossover.1v40 | none in -40..125 C (rising); direct: +1574.6733 ps over -40.0..42.5 C (+19.0869 ps/C), +1603.1298 ps over 42.5..125.0 C (+19.4319 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.wire.fall.crossover.1v60 | none in -40..125 C (rising); direct: +1574.6000 ps over -40.0..42.5 C (+19.0861 ps/C), +1604.2768 ps over 42.5..125.0 C (+19.4458 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.wire.fall.crossover.1v80 | none in -40..125 C (rising); direct: +1567.0210 ps over -40.0..42.5 C (+18.9942 ps/C), +1599.2905 ps over 42.5..125.0 C (+19.3853 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.wire.fall.crossover.1v95 | none in -40..125 C (rising); direct: +1562.0987 ps over -40.0..42.5 C (+18.9345 ps/C), +1595.3438 ps over 42.5..125.0 C (+19.3375 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.wire.fall.heldout.delay | +0.03 % (+2.14 ps of 7871.05 ps) at 1.504 V, 106.2 C, 0.01 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.wire.fall.heldout.slew | +0.02 % (+1.82 ps of 11490.91 ps) at 1.504 V, 106.2 C, 0.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.wire.fall.wire_share | 0.771 at 7000 um (delay 6.1066 ns, 1.4013 ns with the line's R x 1e-4) | > 0.5 | yes |
| sweep.INV_X4.wire.rise.crossover.1v40 | 2.4 C (min); direct: -22.4286 ps over -12.6..2.4 C (-1.4952 ps/C), +21.2103 ps over 2.4..17.4 C (+1.4140 ps/C); model's signs - + | each side's slope of the model's sign, \|move\| > 0.05 ps (opposite signs) | yes |
| sweep.INV_X4.wire.rise.crossover.1v60 | none in -40..125 C (rising); direct: +848.1242 ps over -40.0..42.5 C (+10.2803 ps/C), +1174.2224 ps over 42.5..125.0 C (+14.2330 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.wire.rise.crossover.1v80 | none in -40..125 C (rising); direct: +1163.1695 ps over -40.0..42.5 C (+14.0990 ps/C), +1312.2956 ps over 42.5..125.0 C (+15.9066 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.wire.rise.crossover.1v95 | none in -40..125 C (rising); direct: +1268.1134 ps over -40.0..42.5 C (+15.3711 ps/C), +1363.3402 ps over 42.5..125.0 C (+16.5253 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.wire.rise.heldout.delay | +0.12 % (+8.74 ps of 7070.25 ps) at 1.891 V, -11.9 C, 0.02 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.wire.rise.heldout.slew | +0.10 % (+10.57 ps of 10165.95 ps) at 1.891 V, -11.9 C, 0.02 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.wire.rise.wire_share | 0.580 at 7000 um (delay 7.7769 ns, 3.2642 ns with the line's R x 1e-4) | > 0.5 | yes |
| sweep.measure.INV_X1-cell.fall.delay | -0.00004 % at 1.95 V, 125 C | 0.5 % | yes |
| sweep.measure.INV_X1-cell.fall.slew | -0.00003 % at 1.95 V, 125 C | 0.5 % | yes |
| sweep.measure.INV_X1-cell.rise.delay | +0.00001 % at 1.4 V, -40 C | 0.5 % | yes |
| sweep.measure.INV_X1-cell.rise.slew | +0.00001 % at 1.95 V, 125 C | 0.5 % | yes |
| sweep.measure.INV_X1-wire.fall.delay | +0.00004 % at 1.95 V, 125 C | 0.5 % | yes |
| sweep.measure.INV_X1-wire.fall.slew | -0.00002 % at 1.95 V, 125 C | 0.5 % | yes |
| sweep.measure.INV_X1-wire.rise.delay | -0.00002 % at 1.95 V, 125 C | 0.5 % | yes |
| sweep.measure.INV_X1-wire.rise.slew | -0.00002 % at 1.95 V, 125 C | 0.5 % | yes |
| sweep.measure.INV_X4-cell.fall.delay | +0.00000 % at 1.95 V, 125 C | 0.5 % | yes |
| sweep.measure.INV_X4-cell.fall.slew | +0.00001 % at 1.4 V, -40 C | 0.5 % | yes |
| sweep.measure.INV_X4-cell.rise.delay | +0.00001 % at 1.4 V, -40 C | 0.5 % | yes |
| sweep.measure.INV_X4-cell.rise.slew | -0.00001 % at 1.4 V, -40 C | 0.5 % | yes |
| sweep.measure.INV_X4-wire.fall.delay | -0.00001 % at 1.95 V, 125 C | 0.5 % | yes |
| sweep.measure.INV_X4-wire.fall.slew | -0.00002 % at 1.95 V, 125 C | 0.5 % | yes |
| sweep.measure.INV_X4-wire.rise.delay | -0.00000 % at 1.95 V, 125 C | 0.5 % | yes |
| sweep.measure.INV_X4-wire.rise.slew | -0.00002 % at 1.95 V, 125 C | 0.5 % | yes |
| sweep.r_t.INV_X1-cell.125C | 160.192949 ohm in the sweep deck, 160.192940 ohm the kit's resistor (5.66e-06 %) | 0.1 % | yes |
| sweep.r_t.INV_X1-cell.n40C | 95.637861 ohm in the sweep deck, 95.637893 ohm the kit's resistor (3.24e-05 %) | 0.1 % | yes |
| sweep.r_t.INV_X1-wire.125C | 11213.505366 ohm in the sweep deck, 11213.505810 ohm the kit's resistor (3.95e-06 %) | 0.1 % | yes |
| sweep.r_t.INV_X1-wire.n40C | 6694.650305 ohm in the sweep deck, 6694.652476 ohm the kit's resistor (3.24e-05 %) | 0.1 % | yes |
| sweep.r_t.INV_X4-cell.125C | 160.192949 ohm in the sweep deck, 160.192940 ohm the kit's resistor (5.66e-06 %) | 0.1 % | yes |
| sweep.r_t.INV_X4-cell.n40C | 95.637861 ohm in the sweep deck, 95.637893 ohm the kit's resistor (3.24e-05 %) | 0.1 % | yes |
| sweep.r_t.INV_X4-wire.125C | 11213.505366 ohm in the sweep deck, 11213.505810 ohm the kit's resistor (3.95e-06 %) | 0.1 % | yes |
| sweep.r_t.INV_X4-wire.n40C | 6694.650305 ohm in the sweep deck, 6694.652476 ohm the kit's resistor (3.24e-05 %) | 0.1 % | yes |
| wire.r_t.tnom27.100C | formula with tref 27 C 454.398292 ohm vs ngspice at TNOM 27 C 454.398292 ohm (4.57e-12 %) | 0.1 % | yes |
| wire.r_t.tnom27.125C | formula with tref 27 C 484.157439 ohm vs ngspice at TNOM 27 C 484.157439 ohm (9.20e-12 %) | 0.1 % | yes |
| wire.r_t.tnom27.25C | formula with tref 27 C 365.975529 ohm vs ngspice at TNOM 27 C 365.975529 ohm (1.03e-11 %) | 0.1 % | yes |
| wire.r_t.tnom27.n40C | formula with tref 27 C 290.379479 ohm vs ngspice at TNOM 27 C 290.379479 ohm (7.86e-12 %) | 0.1 % | yes |
| wrtp.cost.n24.opposite.speedup | full run 37.7 s / two-level 21.2 s = 1.78 (measured by scripts/bench_wrtp.py, reports/wrtp-cost.csv) | > 1 | yes |
| wrtp.cost.n24.single.speedup | full run 34.8 s / two-level 19.9 s = 1.75 (measured by scripts/bench_wrtp.py, reports/wrtp-cost.csv) | > 1 | yes |
| wrtp.cost.n48.opposite.speedup | full run 342.6 s / two-level 34.5 s = 9.92 (measured by scripts/bench_wrtp.py, reports/wrtp-cost.csv) | >= 10 | no (unmet list) |
| wrtp.cost.n48.single.speedup | full run 338.2 s / two-level 35.0 s = 9.67 (measured by scripts/bench_wrtp.py, reports/wrtp-cost.csv) | >= 10 | no (unmet list) |
| wrtp.fixedpoint.current | 0.896 mV | 3 mV | yes |
| wrtp.fixedpoint.voltage | 2.111 mV | 3 mV | yes |

## Cases just past a limit (each has to fail its gate)

674 of 674 caught. The tests' faults (in the Liberty text, the pipeline or the extraction) are among them (`fault.*`, `wire.r_t.fault.*`, `*.x2`, `*.half`).

<details><summary>every case, with the value that failed it</summary>

| case | value that failed it | bound | caught |
|---|---|---|---|
| bus12.layout.narrow_gap.klayout_drc | 1 violation(s) {'m1.2': 1} | 0 violations | yes |
| bus12.layout.narrow_gap.magic_drc | 2 error(s), (met1.2) reported | 0 errors | yes |
| bus12.layout.narrow_width.klayout_drc | 1 violation(s) {'m1.1': 1} | 0 violations | yes |
| bus12.layout.narrow_width.magic_drc | 1 error(s), (met1.1) reported | 0 errors | yes |
| bus12.layout.open.netgen_lvs | Final result: Top level cell failed pin matching. | 'Final result: Circuits match uniquely.' | yes |
| bus12.layout.short.netgen_lvs | Final result: Top level cell failed pin matching. | 'Final result: Circuits match uniquely.' | yes |
| case.c-specrange-1.corners.tt_025C_1v80.temperature | exit 2: "<test folder>/edit1/spec.toml: [corners.tt_025C_1v80] temperature = 300.0: must be from -40 to 125 C, the specification's range" | exit 2, one line naming spec.toml and [corners.tt_025C_1v80] temperature | yes |
| case.c-specrange-1.corners.tt_025C_1v80.vdd | exit 2: "<test folder>/edit0/spec.toml: [corners.tt_025C_1v80] vdd = 5.0: must be at most 1.95 V, the kit's highest supply for its 1.8 V devices (its ff_*_1v95 Liberty)" | exit 2, one line naming spec.toml and [corners.tt_025C_1v80] vdd | yes |
| char.build.negative_transition | cell INV_X1 pin Y timing 0 rise_transition: negative value -0.001 | every transition >= 0 | yes |
| char.measure.window_far_too_short | ngspice failed on char_INV_X1_A.sp: Error: measure  dly_a  trig(TARG) : out of interval; Error: measure  tr_a  trig(TRIG) : out of interval; Error: measure  dly | every .meas found in the window | yes |
| char.settle.tolerance | 9.045 mV from the rail: fake_deck.sp: Y did not settle (fall) at slew 0.1 ns, load 0.01 pF: 0.0090 V at the end of the window, rail 0.0 V (window too short) | 9.000 mV | yes |
| char.settle.window_too_short | char_INV_X1_A.sp: Y did not settle (rise) at slew 0.01 ns, load 0.08 pF: 1.6409 V at the end of the window, rail 1.8 V (window too short) | within 0.5 % of VDD of the rail before the next edge | yes |
| fault.char_rise_fall_swapped.heldout.NAND2_X1.A->Y.cell_rise | -75.16 % (-117.34 ps of 156.12 ps) at (1.255 ns, 0.0007071 pF), 15.03 of the allowance; clean run: -3.25 % (-9.85 ps of 303.18 ps) at (0.5126 ns, 0.01308 pF), 0.65 of the allowance; also failing: heldout.NAND2_X1.A->Y.cell_fall, heldout.NAND2_X1.A->Y.fall_transition, heldout.NAND2_X1.A->Y.rise_transition, heldout.NAND2_X1.B->Y.cell_fall, heldout.NAND2_X1.B->Y.cell_rise, heldout.NAND2_X1.B->Y.fall_transition, heldout.NAND2_X1.B->Y.rise_transition, kitref.NAND2_X1.A->Y.cell_fall, kitref.NAND2_X1.A->Y.cell_rise, kitref.NAND2_X1.A->Y.fall_transition, kitref.NAND2_X1.B->Y.cell_fall, kitref.NAND2_X1.B->Y.cell_rise, kitref.NAND2_X1.B->Y.fall_transition, kitref.NAND2_X1.B->Y.rise_transition | 5 % or 2 ps | yes |
| fault.char_wrong_timing_sense.sense.NAND2_X1.A->Y | simulated negative_unate (output moves -1.800 to -1.800 V for a rising input), Liberty positive_unate; clean run: simulated negative_unate (output moves -1.800 to -1.800 V for a rising input), Liberty negative_unate; also failing: sense.NAND2_X1.B->Y | Liberty timing_sense = simulated direction | yes |
| fault.liberty_text_cell_fall_x2.heldout.NAND2_X1.A->Y.cell_fall | +100.12 % (+72.18 ps of 72.09 ps) at (0.05831 ns, 0.007649 pF), 20.02 of the allowance | 5 % or 2 ps | yes |
| fault.liberty_text_cell_fall_x2.kitref.NAND2_X1.A->Y.cell_fall | 96.96 % (signed median +96.96 %, 90 points) | 25 % | yes |
| fault.liberty_text_floor_cell_fall_x2.kitfloor_heldout.nand2_1.B->Y.cell_fall | +99.89 % (+50.44 ps of 50.49 ps) at (0.01895 ns, 0.005572 pF), 19.98 of the allowance | 5 % or 2 ps | yes |
| fault.liberty_text_pincap_min_for_max.pincap.NAND2_X1.A | -35.45 % (0.00116427 vs 0.00180368) [AC: {'B': 0}: 1.1643 fF, {'B': 1}: 1.8037 fF] | 10 % | yes |
| fault.liberty_text_rise_fall_swapped.heldout.NAND2_X1.B->Y.cell_fall | +337.59 % (+161.21 ps of 47.76 ps) at (1.255 ns, 0.0007071 pF), 67.52 of the allowance | 5 % or 2 ps | yes |
| fault.liberty_text_stack_min_for_max.heldout.NAND2_X1.B->Y.cell_rise | -27.83 % (-35.34 ps of 126.97 ps) at (0.4525 ns, 0.000625 pF), 5.57 of the allowance | 5 % or 2 ps | yes |
| fault.liberty_text_wrong_timing_sense.sense.BUF_X1.A->X | simulated positive_unate (output moves +1.795 to +1.800 V for a rising input), Liberty negative_unate | Liberty timing_sense = simulated direction | yes |
| fault.nand2_pulldown_l_doubled.sizing.current.NAND2_X1.down | 139.18 uA against nand2_1's 176.03 uA (-20.93 %); clean 176.03 uA (-0.00 %); the Liberty's figures all within bound, kit medians NAND2_X1.A->Y.cell_fall 13.83 % (clean 4.53 %), NAND2_X1.A->Y.fall_transition 14.72 % (clean 2.31 %), NAND2_X1.B->Y.cell_fall 15.76 % (clean 4.29 %), NAND2_X1.B->Y.fall_transition 19.61 % (clean 2.09 %) | 1 % | yes |
| fault.nand2_pulldown_l_doubled_netlist.devices.NAND2_X1 | XMNB: l = 0.3, declared 0.15 | no mismatch | yes |
| fault.spef_coupling_mirrored.ff_100C_1v95/views.spef.playback | +1.02 % of VDD at line 4 node u_rcv4:A (place 10), 804 ps, line 3 rising; lines +1.02, +0.823, +0.823, +1.02 %; past the bound: line 1, 2, 3, 4; clean copy: -2.44e-05 % of VDD at line 1 node u_rcv1:A (place 10), 101 ps, line 1 rising; lines -2.44e-05, -6.53e-06, -6.53e-06, -2.44e-05 % | 0.1 % of VDD | yes |
| fault.spef_coupling_mirrored.ff_n40C_1v95/views.spef.playback | +0.544 % of VDD at line 4 node u_rcv4:A (place 10), 660 ps, line 3 rising; lines +0.544, +0.448, +0.448, +0.544 %; past the bound: line 1, 2, 3, 4; clean copy: -4.64e-05 % of VDD at line 1 node u_rcv1:A (place 10), 101 ps, line 1 rising; lines -4.64e-05, -3.76e-05, -3.76e-05, -4.64e-05 % | 0.1 % of VDD | yes |
| fault.spef_coupling_mirrored.ss_100C_1v60/views.spef.playback | +3.35 % of VDD at line 4 node u_rcv4:A (place 10), 1512 ps, line 3 rising; lines +3.35, +2.59, +2.59, +3.35 %; past the bound: line 1, 2, 3, 4; clean copy: +1.05e-05 % of VDD at line 1 node bus1:9 (place 9), 103 ps, line 1 rising; lines +1.05e-05, +2.34e-06, +2.34e-06, +1.05e-05 % | 0.1 % of VDD | yes |
| fault.spef_coupling_mirrored.ss_n40C_1v60/views.spef.playback | +1.92 % of VDD at line 4 node u_rcv4:A (place 10), 1128 ps, line 3 rising; lines +1.92, +1.51, +1.51, +1.92 %; past the bound: line 1, 2, 3, 4; clean copy: +8.96e-06 % of VDD at line 1 node bus1:9 (place 9), 101 ps, line 1 rising; lines +8.96e-06, +1.68e-06, +1.68e-06, +8.96e-06 % | 0.1 % of VDD | yes |
| fault.spef_coupling_mirrored.tt_025C_1v80/views.spef.playback | +1.27 % of VDD at line 4 node u_rcv4:A (place 10), 881 ps, line 3 rising; lines +1.27, +1.02, +1.02, +1.27 %; past the bound: line 1, 2, 3, 4; clean copy: +1.85e-05 % of VDD at line 4 node bus4:9 (place 9), 1331 ps, line 4 rising; lines +1.85e-05, -7.74e-06, -7.74e-06, +1.85e-05 % | 0.1 % of VDD | yes |
| fault.spef_coupling_mirrored.tt_100C_1v80/views.spef.playback | +1.68 % of VDD at line 4 node u_rcv4:A (place 10), 997 ps, line 3 rising; lines +1.68, +1.34, +1.34, +1.68 %; past the bound: line 1, 2, 3, 4; clean copy: +2.05e-05 % of VDD at line 4 node bus4:9 (place 9), 1502 ps, line 4 rising; lines +2.05e-05, -8.2e-06, -8.2e-06, +2.05e-05 % | 0.1 % of VDD | yes |
| fault.sweep_t_reversed.INV_X1.cell.fall.crossover.1v40 | none in -40..125 C (falling); direct: +12.5327 ps over -40.0..42.5 C (+0.1519 ps/C), +11.1525 ps over 42.5..125.0 C (+0.1352 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X1.cell.fall.crossover.1v60 | none in -40..125 C (falling); direct: +11.6743 ps over -40.0..42.5 C (+0.1415 ps/C), +11.1999 ps over 42.5..125.0 C (+0.1358 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X1.cell.fall.crossover.1v80 | none in -40..125 C (falling); direct: +10.7761 ps over -40.0..42.5 C (+0.1306 ps/C), +10.8246 ps over 42.5..125.0 C (+0.1312 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X1.cell.fall.crossover.1v95 | none in -40..125 C (falling); direct: +10.2495 ps over -40.0..42.5 C (+0.1242 ps/C), +10.5530 ps over 42.5..125.0 C (+0.1279 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X1.cell.rise.crossover.1v40 | none in -40..125 C (rising); direct: -92.5379 ps over -40.0..42.5 C (-1.1217 ps/C), -55.4621 ps over 42.5..125.0 C (-0.6723 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X1.cell.rise.crossover.1v60 | none in -40..125 C (rising); direct: -42.3711 ps over -40.0..42.5 C (-0.5136 ps/C), -29.4159 ps over 42.5..125.0 C (-0.3566 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X1.cell.rise.crossover.1v80 | none in -40..125 C (rising); direct: -22.9462 ps over -40.0..42.5 C (-0.2781 ps/C), -17.4488 ps over 42.5..125.0 C (-0.2115 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X1.cell.rise.crossover.1v95 | none in -40..125 C (rising); direct: -15.6830 ps over -40.0..42.5 C (-0.1901 ps/C), -12.5210 ps over 42.5..125.0 C (-0.1518 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X1.wire.fall.crossover.1v40 | none in -40..125 C (falling); direct: +1729.4439 ps over -40.0..42.5 C (+20.9630 ps/C), +1766.8859 ps over 42.5..125.0 C (+21.4168 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X1.wire.fall.crossover.1v60 | none in -40..125 C (falling); direct: +1769.4157 ps over -40.0..42.5 C (+21.4475 ps/C), +1868.2351 ps over 42.5..125.0 C (+22.6453 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X1.wire.fall.crossover.1v80 | none in -40..125 C (falling); direct: +1781.8835 ps over -40.0..42.5 C (+21.5986 ps/C), +1898.1206 ps over 42.5..125.0 C (+23.0075 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X1.wire.fall.crossover.1v95 | none in -40..125 C (falling); direct: +1785.2712 ps over -40.0..42.5 C (+21.6397 ps/C), +1904.5043 ps over 42.5..125.0 C (+23.0849 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X1.wire.rise.crossover.1v40 | none in -40..125 C (rising); direct: -4778.6376 ps over -40.0..42.5 C (-57.9229 ps/C), -2091.0279 ps over 42.5..125.0 C (-25.3458 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X1.wire.rise.crossover.1v60 | -36.1 C (min); direct: -98.9746 ps over -40.0..-36.1 C (-25.5529 ps/C), -354.7088 ps over -36.1..-21.1 C (-23.6473 ps/C); model's signs - + | each side's slope of the model's sign, \|move\| > 0.05 ps (opposite signs) | yes |
| fault.sweep_t_reversed.INV_X1.wire.rise.crossover.1v80 | 57.5 C (min); direct: +27.9629 ps over 42.5..57.5 C (+1.8642 ps/C), +45.8872 ps over 57.5..72.5 C (+3.0591 ps/C); model's signs - + | each side's slope of the model's sign, \|move\| > 0.05 ps (opposite signs) | yes |
| fault.sweep_t_reversed.INV_X1.wire.rise.crossover.1v95 | none in -40..125 C (falling); direct: +312.3349 ps over -40.0..42.5 C (+3.7859 ps/C), +674.3442 ps over 42.5..125.0 C (+8.1739 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.cell.fall.crossover.1v40 | none in -40..125 C (falling); direct: +3.0524 ps over -40.0..42.5 C (+0.0370 ps/C), +2.7080 ps over 42.5..125.0 C (+0.0328 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.cell.fall.crossover.1v60 | none in -40..125 C (falling); direct: +2.9076 ps over -40.0..42.5 C (+0.0352 ps/C), +2.8125 ps over 42.5..125.0 C (+0.0341 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.cell.fall.crossover.1v80 | none in -40..125 C (falling); direct: +2.7687 ps over -40.0..42.5 C (+0.0336 ps/C), +2.8084 ps over 42.5..125.0 C (+0.0340 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.cell.fall.crossover.1v95 | none in -40..125 C (falling); direct: +2.8030 ps over -40.0..42.5 C (+0.0340 ps/C), +2.8100 ps over 42.5..125.0 C (+0.0341 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.cell.rise.crossover.1v40 | none in -40..125 C (rising); direct: -28.0286 ps over -40.0..42.5 C (-0.3397 ps/C), -17.6847 ps over 42.5..125.0 C (-0.2144 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.cell.rise.crossover.1v60 | none in -40..125 C (rising); direct: -13.6509 ps over -40.0..42.5 C (-0.1655 ps/C), -9.8880 ps over 42.5..125.0 C (-0.1199 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.cell.rise.crossover.1v80 | none in -40..125 C (rising); direct: -7.8368 ps over -40.0..42.5 C (-0.0950 ps/C), -6.1479 ps over 42.5..125.0 C (-0.0745 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.cell.rise.crossover.1v95 | none in -40..125 C (rising); direct: -5.5343 ps over -40.0..42.5 C (-0.0671 ps/C), -4.5168 ps over 42.5..125.0 C (-0.0547 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.wire.fall.crossover.1v40 | none in -40..125 C (falling); direct: +1574.6733 ps over -40.0..42.5 C (+19.0869 ps/C), +1603.1298 ps over 42.5..125.0 C (+19.4319 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.wire.fall.crossover.1v60 | none in -40..125 C (falling); direct: +1574.6000 ps over -40.0..42.5 C (+19.0861 ps/C), +1604.2768 ps over 42.5..125.0 C (+19.4458 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.wire.fall.crossover.1v80 | none in -40..125 C (falling); direct: +1567.0210 ps over -40.0..42.5 C (+18.9942 ps/C), +1599.2905 ps over 42.5..125.0 C (+19.3853 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.wire.fall.crossover.1v95 | none in -40..125 C (falling); direct: +1562.0987 ps over -40.0..42.5 C (+18.9345 ps/C), +1595.3438 ps over 42.5..125.0 C (+19.3375 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.wire.rise.crossover.1v40 | 82.6 C (min); direct: +143.5990 ps over 67.6..82.6 C (+9.5733 ps/C), +160.5874 ps over 82.6..97.6 C (+10.7058 ps/C); model's signs - + | each side's slope of the model's sign, \|move\| > 0.05 ps (opposite signs) | yes |
| fault.sweep_t_reversed.INV_X4.wire.rise.crossover.1v60 | none in -40..125 C (falling); direct: +848.1242 ps over -40.0..42.5 C (+10.2803 ps/C), +1174.2224 ps over 42.5..125.0 C (+14.2330 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.wire.rise.crossover.1v80 | none in -40..125 C (falling); direct: +1163.1695 ps over -40.0..42.5 C (+14.0990 ps/C), +1312.2956 ps over 42.5..125.0 C (+15.9066 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.wire.rise.crossover.1v95 | none in -40..125 C (falling); direct: +1268.1134 ps over -40.0..42.5 C (+15.3711 ps/C), +1363.3402 ps over 42.5..125.0 C (+16.5253 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.tc_dropped.wire.r_t.nom.n40C | worst 28.4 % at -40 C (line 4: 368.317 ohm vs ngspice 286.914 ohm); by temperature 28.4 % at -40 C, 1.61 % at 25 C, 18.3 % at 100 C, 23.4 % at 125 C; at 25 C alone, the old check's one temperature and 2 % bound: 1.61 % | 0.1 % | yes |
| fault.tc_x1000.wire.r_t.nom.n40C | worst 2.83e+04 % at -40 C (line 4: -81034.8 ohm vs ngspice 286.914 ohm); by temperature 2.83e+04 % at -40 C, 1.61e+03 % at 25 C, 1.83e+04 % at 100 C, 2.33e+04 % at 125 C; at 25 C alone, the old check's one temperature and 2 % bound: 1.61e+03 % | 0.1 % | yes |
| fault.tc_x1_5.wire.r_t.nom.n40C | worst 14.2 % at -40 C (line 4: 246.212 ohm vs ngspice 286.914 ohm); by temperature 14.2 % at -40 C, 0.807 % at 25 C, 9.15 % at 100 C, 11.7 % at 125 C; at 25 C alone, the old check's one temperature and 2 % bound: 0.807 % | 0.1 % | yes |
| fault.writer_pincap_in_ff.pincap.NAND2_X1.A | +99899.94 % (1.80368 vs 0.00180368) [AC: {'B': 0}: 1.1643 fF, {'B': 1}: 1.8037 fF]; clean run: -0.00 % (0.00180368 vs 0.00180368) [AC: {'B': 0}: 1.1643 fF, {'B': 1}: 1.8037 fF]; also failing: pincap.NAND2_X1.B | 10 % | yes |
| fault.wrtp_coupling_sign_flipped.wrtp.single.line1.rise.glitch | +1030.148 mV (full -575.727, WR-TP 454.422); clean run: +1.017 mV (full -575.727, WR-TP -574.710); also failing: wrtp.single.line1.fall.glitch, wrtp.single.line2.fall.delay, wrtp.single.line2.rise.delay, wrtp.single.line2.rise.slew, wrtp.single.line3.rise.glitch, wrtp.single.line4.rise.glitch | \|err\| <= 36.000 mV | yes |
| fd.coupled.met1_2um.n2.positive_real.coupling_1.1 | min eigenvalue -2.075e+04 ohm/m at 1e+12 Hz | >= 0 | yes |
| fd.coupled.met1_2um.n2.z12.mutual.foreign_pole | 0.0684 | 0.02 | yes |
| fd.coupled.met1_2um.n2.z12.mutual.no_self_poles | 0.157 | 0.02 | yes |
| fd.coupled.met1_2um.n3.positive_real.coupling_1.1 | min eigenvalue -2.514e+04 ohm/m at 1e+12 Hz | >= 0 | yes |
| fd.coupled.met1_2um.n3.z12.mutual.foreign_pole | 0.0666 | 0.02 | yes |
| fd.coupled.met1_2um.n3.z12.mutual.no_self_poles | 0.182 | 0.02 | yes |
| fd.coupled.met1_2um.n3.z13.mutual.foreign_pole | 0.0683 | 0.02 | yes |
| fd.coupled.met1_2um.n3.z13.mutual.no_self_poles | 0.0851 | 0.02 | yes |
| fd.coupled.met1_2um.n3.z23.mutual.foreign_pole | 0.0666 | 0.02 | yes |
| fd.coupled.met1_2um.n3.z23.mutual.no_self_poles | 0.182 | 0.02 | yes |
| fd.coupled.met5_2um.n2.positive_real.coupling_1.1 | min eigenvalue -7111 ohm/m at 1e+12 Hz | >= 0 | yes |
| fd.coupled.met5_2um.n2.z12.mutual.foreign_pole | 0.0415 | 0.02 | yes |
| fd.coupled.met5_2um.n2.z12.mutual.no_self_poles | 0.1 | 0.02 | yes |
| fd.coupled.met5_2um.n3.positive_real.coupling_1.1 | min eigenvalue -6708 ohm/m at 1e+12 Hz | >= 0 | yes |
| fd.coupled.met5_2um.n3.z12.mutual.foreign_pole | 0.034 | 0.02 | yes |
| fd.coupled.met5_2um.n3.z12.mutual.no_self_poles | 0.105 | 0.02 | yes |
| fd.coupled.met5_2um.n3.z13.mutual.foreign_pole | 0.0416 | 0.02 | yes |
| fd.coupled.met5_2um.n3.z13.mutual.no_self_poles | 0.0745 | 0.02 | yes |
| fd.coupled.met5_2um.n3.z23.mutual.foreign_pole | 0.034 | 0.02 | yes |
| fd.coupled.met5_2um.n3.z23.mutual.no_self_poles | 0.105 | 0.02 | yes |
| fd.ladder.l_lf.drawn_width | 0.0083 | 0.0001 | yes |
| fd.ladder.l_lf.one_length.n1.met1_2um | 0.0012 | 0.0001 | yes |
| fd.ladder.l_lf.one_length.n1.met1_min | 0.0017 | 0.0001 | yes |
| fd.ladder.l_lf.one_length.n1.met4_2um | 0.0014 | 0.0001 | yes |
| fd.ladder.l_lf.one_length.n1.met5_10um | 0.0012 | 0.0001 | yes |
| fd.ladder.l_lf.one_length.n1.met5_2um | 0.0014 | 0.0001 | yes |
| fd.ladder.l_lf.one_length.n3.met1_2um | 0.0014 | 0.0001 | yes |
| fd.ladder.l_lf.one_length.n3.met1_min | 0.0018 | 0.0001 | yes |
| fd.ladder.l_lf.one_length.n3.met4_2um | 0.0015 | 0.0001 | yes |
| fd.ladder.l_lf.one_length.n3.met5_10um | 0.0014 | 0.0001 | yes |
| fd.ladder.l_lf.one_length.n3.met5_2um | 0.0014 | 0.0001 | yes |
| fd.ladder.mesh.two_back | 0.0019 | 0.001 | yes |
| fd.ladder.met1_2um.rise_100ghz | +30.6 % | +10 % | yes |
| fd.ladder.r_dc.rho_x1.1 | 0.1 | 0.001 | yes |
| fd.ladder.r_hf.met1_2um | 0.169 at delta / t = 0.30 | 0.1 | yes |
| fd.met5_10um.step.line.network.writer_nh | 116.105 %; clean: 0.090 % | 5 % | yes |
| fd.met5_10um.step.line.no_skin | 50.95 % | 5 % | yes |
| fd.rc.c_lf.chained | 0.031 | 0.0001 | yes |
| fd.rc.elements_positive.pole_flipped | C3 = -8.245621922724936e-15 | >= 0 | yes |
| fd.rc.kit.length_um.metres | ngspice refused the deck (the kit's leff < 0): Error: The internal check of parse tree | 0.001 | yes |
| fd.rc.lemma1.pole_flipped | pole 8.68433e+08 is in the right half plane; zero 1.87498e+09 is in the right half plane | RC pattern | yes |
| fd.rc.n_convergence.chained | 0.039 from 16 to 32 instances | 0.001 | yes |
| fd.rc.passive.r_inf_negative | min Re Z -830.6 ohm at 7.49e+08 Hz | Re Z >= 0 | yes |
| fd.rc.r_dc.chained | 1.3e-05 | 1e-06 | yes |
| fd.rc.read_back.section_left_out | 0.389 | 0.01 | yes |
| fd.rc.shunt.kit_dielectric.planted | 1 line(s) | none | yes |
| fd.rc.shunt.sections.debye_pole | 1 section(s), 0 poles off by 1 | 0 | yes |
| fd.step.fft_vs_exact.window_short | 49.92 % | 0.5 % | yes |
| ff_100C_1v95/job.gate.liberty.one_left_out_unlisted | Liberty judged: 53 of 54 figures met, 1 item(s) left out; left out and not on the unmet list: ff_100C_1v95/left_out.sample.INV_X1.A->Y.rise | not met | yes |
| ff_100C_1v95/job.gate.liberty.one_written_listed | Liberty judged: 53 of 54 figures met, 1 item(s) left out; on the unmet list but met now: ff_100C_1v95/left_out.sample.INV_X1.A->Y.fall | not met | yes |
| ff_100C_1v95/job.gate.liberty.one_written_listed.fault.either_list | the patched gate: met (Liberty judged: 53 of 54 figures met, 1 item(s) left out; on the unmet list but met now: ff_100C_1v95/left_out.sample.INV_X1.A->Y.fall) | the figure's test fails on the copy | yes |
| ff_100C_1v95/job.gate.publish.one_left_out_unlisted | exit 10, 0 file(s) published | exit 10, nothing published | yes |
| ff_100C_1v95/job.gate.publish.one_written_listed | exit 10, 0 file(s) published | exit 10, nothing published | yes |
| ff_100C_1v95/job.gate.publish.views_disagree | exit 10, 0 file(s) published | exit 10, nothing published | yes |
| ff_100C_1v95/job.gate.publish.wrtp_not_met | exit 10, 0 file(s) published | exit 10, nothing published | yes |
| ff_100C_1v95/job.gate.views_left_out_unlisted | views left out (the Liberty does not time in2 rise (left out: left_out.sample.INV_X1.A->Y.rise); OpenSTA times in2 fall only, with no message) and not on the unmet list as ff_100C_1v95/left_out.sample.views | not met | yes |
| ff_100C_1v95/noise.glitch_past_margin | 0.8180 V | 0.8172 V | yes |
| ff_100C_1v95/noise.output_past_margin | 0.5593 V | 0.5588 V | yes |
| ff_100C_1v95/path.limits.max.fault.path_driver_inv_x1 | driver load not reported (no max path); u_drv2/Y past its max_capacitance 0.08 (0.162015); u_drv3/Y past its max_capacitance 0.08 (0.162015); u_drv1/Y past its max_capacitance 0.08 (0.094972); u_drv4/Y past its max_capacitance 0.08 (0.094972); no max path from in2 to out is timed (a table it needs is not in the Liberty): its slews and loads are not checked; no min path from in2 to out is timed (a table it needs is not in the Liberty): its slews and loads are not checked | no violator, no extrapolation | yes |
| ff_100C_1v95/path.xtalk.fault.min_spef_for_max | OpenSTA max 146.7 ps with the min SPEF, SPICE max 388.4 ps, -62.24 % | 10 % | yes |
| ff_100C_1v95/path.xtalk.max.limit.fast | -10.01 % of 388.4 ps | 10 % | yes |
| ff_100C_1v95/path.xtalk.max.limit.slow | +10.01 % of 388.4 ps | 10 % | yes |
| ff_100C_1v95/path.xtalk.min.limit.fast | -10.01 % of 143.9 ps | 10 % | yes |
| ff_100C_1v95/path.xtalk.min.limit.slow | +10.01 % of 143.9 ps | 10 % | yes |
| ff_100C_1v95/views.liberty_header.operating_voltage_off | Liberty operating_conditions voltage: written 1.5, corner 1.95 | 1.95 V | yes |
| ff_100C_1v95/views.liberty_header.rc_corner_off | Liberty comment rc_corner: written nom, spec min | rc_corner min | yes |
| ff_100C_1v95/views.liberty_header.reference_liberty_off | Liberty comment reference_liberty: written sky130_fd_sc_hd__tt_025C_1v80.lib, spec sky130_fd_sc_hd__ff_100C_1v95.lib | reference_liberty sky130_fd_sc_hd__ff_100C_1v95.lib | yes |
| ff_100C_1v95/views.liberty_header.section_off | Liberty comment section: written tt, spec ff | section ff | yes |
| ff_100C_1v95/views.liberty_header.temperature_off | Liberty nom_temperature: written 25, expected 100.0; Liberty operating_conditions temperature: written 25, corner 100.0; Liberty comment temperature: written 25, spec 100.0 | temperature 100.0 | yes |
| ff_100C_1v95/views.liberty_header.vdd_off | Liberty nom_voltage: written 2.1, expected 1.95; Liberty operating_conditions voltage: written 2.1, corner 1.95; Liberty comment vdd: written 2.1, spec 1.95 | vdd 1.95 | yes |
| ff_100C_1v95/views.spef.c.other_rc | C of RC corner nom: SPEF bus1 ground C 16.8481 fF, wire model (min) 15.6454 fF | C of RC corner min | yes |
| ff_100C_1v95/views.spef.r.rc_nom | SPEF bus1 R 450.837 ohm, ngspice kit resistor at 100 C, rc min 306.012 ohm (+47.327 %, bound 0.1 %) | 0.1 % | yes |
| ff_100C_1v95/views.spef.r.temperature_-40C | SPEF bus1 R 194.747 ohm, ngspice kit resistor at 100 C, rc min 306.012 ohm (-36.360 %, bound 0.1 %) | 0.1 % | yes |
| ff_100C_1v95/views.spef.r.temperature_plus_1C | SPEF bus1 R 306.817 ohm, ngspice kit resistor at 100 C, rc min 306.012 ohm (+0.263 %, bound 0.1 %) | 0.1 % | yes |
| ff_100C_1v95/views.spef_header.rc_corner_off | SPEF rc_corner nom, spec pairs ff_100C_1v95 with min | rc_corner min | yes |
| ff_100C_1v95/views.spef_header.temperature_off | SPEF temperature 25, corner 100.0 | temperature 100.0 | yes |
| ff_n40C_1v95/job.gate.liberty.one_left_out_unlisted | Liberty judged: 52 of 54 figures met, 2 item(s) left out; left out and not on the unmet list: ff_n40C_1v95/left_out.sample.INV_X1.A->Y.fall | not met | yes |
| ff_n40C_1v95/job.gate.liberty.one_written_listed | Liberty judged: 52 of 54 figures met, 2 item(s) left out; on the unmet list but met now: ff_n40C_1v95/left_out.sample.INV_X4.A->Y.rise | not met | yes |
| ff_n40C_1v95/job.gate.liberty.one_written_listed.fault.either_list | the patched gate: met (Liberty judged: 52 of 54 figures met, 2 item(s) left out; on the unmet list but met now: ff_n40C_1v95/left_out.sample.INV_X4.A->Y.rise) | the figure's test fails on the copy | yes |
| ff_n40C_1v95/job.gate.publish.one_left_out_unlisted | exit 10, 0 file(s) published | exit 10, nothing published | yes |
| ff_n40C_1v95/job.gate.publish.one_written_listed | exit 10, 0 file(s) published | exit 10, nothing published | yes |
| ff_n40C_1v95/job.gate.publish.views_disagree | exit 10, 0 file(s) published | exit 10, nothing published | yes |
| ff_n40C_1v95/job.gate.publish.wrtp_not_met | exit 10, 0 file(s) published | exit 10, nothing published | yes |
| ff_n40C_1v95/job.gate.views_left_out_unlisted | views left out (the Liberty does not time in2 rise and fall (left out: left_out.sample.INV_X1.A->Y.fall, left_out.sample.INV_X1.A->Y.rise); OpenSTA calls rx1, rx3, rx4 unconstrained) and not on the unmet list as ff_n40C_1v95/left_out.sample.views | not met | yes |
| ff_n40C_1v95/noise.glitch_past_margin | 0.9120 V | 0.9111 V | yes |
| ff_n40C_1v95/noise.output_past_margin | 0.6343 V | 0.6336 V | yes |
| ff_n40C_1v95/path.xtalk.max.limit.fast | -10.01 % of 398.8 ps | 10 % | yes |
| ff_n40C_1v95/path.xtalk.max.limit.slow | +10.01 % of 398.8 ps | 10 % | yes |
| ff_n40C_1v95/path.xtalk.min.limit.fast | -10.01 % of 119.6 ps | 10 % | yes |
| ff_n40C_1v95/path.xtalk.min.limit.slow | +10.01 % of 119.6 ps | 10 % | yes |
| ff_n40C_1v95/views.liberty_header.operating_voltage_off | Liberty operating_conditions voltage: written 1.5, corner 1.95 | 1.95 V | yes |
| ff_n40C_1v95/views.liberty_header.rc_corner_off | Liberty comment rc_corner: written nom, spec min | rc_corner min | yes |
| ff_n40C_1v95/views.liberty_header.reference_liberty_off | Liberty comment reference_liberty: written sky130_fd_sc_hd__tt_025C_1v80.lib, spec sky130_fd_sc_hd__ff_n40C_1v95.lib | reference_liberty sky130_fd_sc_hd__ff_n40C_1v95.lib | yes |
| ff_n40C_1v95/views.liberty_header.section_off | Liberty comment section: written tt, spec ff | section ff | yes |
| ff_n40C_1v95/views.liberty_header.temperature_off | Liberty nom_temperature: written 35, expected -40.0; Liberty operating_conditions temperature: written 35, corner -40.0; Liberty comment temperature: written 35, spec -40.0 | temperature -40.0 | yes |
| ff_n40C_1v95/views.liberty_header.vdd_off | Liberty nom_voltage: written 2.1, expected 1.95; Liberty operating_conditions voltage: written 2.1, corner 1.95; Liberty comment vdd: written 2.1, spec 1.95 | vdd 1.95 | yes |
| ff_n40C_1v95/views.spef.c.other_rc | C of RC corner nom: SPEF bus1 ground C 16.8481 fF, wire model (min) 15.6454 fF | C of RC corner min | yes |
| ff_n40C_1v95/views.spef.r.rc_nom | SPEF bus1 R 286.914 ohm, ngspice kit resistor at -40 C, rc min 194.747 ohm (+47.327 %, bound 0.1 %) | 0.1 % | yes |
| ff_n40C_1v95/views.spef.r.temperature_25C | SPEF bus1 R 246.028 ohm, ngspice kit resistor at -40 C, rc min 194.747 ohm (+26.332 %, bound 0.1 %) | 0.1 % | yes |
| ff_n40C_1v95/views.spef.r.temperature_plus_1C | SPEF bus1 R 195.531 ohm, ngspice kit resistor at -40 C, rc min 194.747 ohm (+0.403 %, bound 0.1 %) | 0.1 % | yes |
| ff_n40C_1v95/views.spef_header.rc_corner_off | SPEF rc_corner nom, spec pairs ff_n40C_1v95 with min | rc_corner min | yes |
| ff_n40C_1v95/views.spef_header.temperature_off | SPEF temperature 35, corner -40.0 | temperature -40.0 | yes |
| input.at_temperature_above_max | exit 2: "--at '1.8,125.01': temperature = 125.01: must be from -40 to 125 C, the specification's range" | exit 2, one line matching "--at '1\\.8,125\\.01': temperature = 125\\.01: must be from -40 to 125 C" | yes |
| input.at_temperature_below_min | exit 2: "--at '1.8,-40.01': temperature = -40.01: must be from -40 to 125 C, the specification's range" | exit 2, one line matching "--at '1\\.8,-40\\.01': temperature = -40\\.01: must be from -40 to 125 C" | yes |
| input.at_vdd_above_max | exit 2: "--at '1.9501,25': vdd = 1.9501: must be at most 1.95 V, the kit's highest supply for its 1.8 V devices (its ff_*_1v95 Liberty)" | exit 2, one line matching "--at '1\\.9501,25': vdd = 1\\.9501: must be at most 1\\.95 V" | yes |
| input.bus12_segments_0 | exit 2: '<test folder>/spec.toml: [buses.bus12] segments = 0: must be a whole number >= 1' | exit 2, one line matching 'spec\\.toml: \\[buses\\.bus12\\] segments = 0: must be a whole number >= 1' | yes |
| input.corner_unknown | exit 2: "unknown corner 'warm' (the spec spec.toml names: tt_025C_1v80 (nominal), tt_100C_1v80 (hot-nominal), ss_n40C_1v60 (cold-low-supply), ss_100C_1v60 (hot-low-supply), ff_n40C_1v95 (cold-high-supply), ff_100C_1v95 (hot-high-supply); or 'all')" | exit 2, one line matching "unknown corner 'warm'" | yes |
| input.derate_swapped | exit 2: '<test folder>/spec.toml: [derate]: early 1.05 and late 0.95 must satisfy early <= 1 <= late' | exit 2, one line matching '\\[derate\\]: early 1\\.05 and late 0\\.95 must satisfy early <= 1 <= late' | yes |
| input.jobs_0 | exit 9: "PARTIVOLT_JOBS='0' is not a positive whole number (parallel ngspice runs)" | exit 9, one line matching "PARTIVOLT_JOBS='0' is not a positive whole number" | yes |
| input.jobs_abc | exit 9: "PARTIVOLT_JOBS='abc' is not a positive whole number (parallel ngspice runs)" | exit 9, one line matching "PARTIVOLT_JOBS='abc' is not a positive whole number" | yes |
| input.kit_no_tools | exit 7: 'missing tool: ngspice, magic, klayout, netgen, openroad, sta, yosys not on PATH (partivolt kit needs them)' | exit 7, one line matching 'missing tool: ngspice, magic, klayout, netgen, openroad, sta, yosys not on PATH' | yes |
| input.kit_unknown | exit 3: 'nokit: nokit (no folder $PDK_ROOT/nokit)' | exit 3, one line matching 'nokit: nokit \\(no folder .*\\)' | yes |
| input.length_negative | exit 2: '<test folder>/spec.toml: [bus] length = -5: must be above 0 um' | exit 2, one line matching 'spec\\.toml: \\[bus\\] length = -5: must be above 0 um' | yes |
| input.liberty_unknown | exit 2: "<test folder>/spec.toml: [corners.tt_025C_1v80] reference_liberty = 'sky130_fd_sc_hd__tt_999C.lib': no such Liberty in $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" | exit 2, one line matching "reference_liberty = 'sky130_fd_sc_hd__tt_999C\\.lib': no such Liberty in" | yes |
| input.lines_0 | exit 2: '<test folder>/spec.toml: [bus] lines = 0: must be a whole number >= 2' | exit 2, one line matching 'spec\\.toml: \\[bus\\] lines = 0: must be a whole number >= 2' | yes |
| input.lines_1 | exit 2: '<test folder>/spec.toml: [bus] lines = 1: must be a whole number >= 2' | exit 2, one line matching 'spec\\.toml: \\[bus\\] lines = 1: must be a whole number >= 2' | yes |
| input.option_unknown | exit 9: 'partivolt: unrecognized arguments: --bogus (see partivolt --help)' | exit 9, one line matching 'partivolt: unrecognized arguments: --bogus \\(see partivolt --help\\)' | yes |
| input.out_not_writable | exit 8: 'output folder <test folder>/plain_file/sub is not writable (a file stands in its path): give a writable one with PARTIVOLT_OUT' | exit 8, one line matching 'output folder .*plain_file/sub is not writable \\(a file stands in its path\\): give a writable one with PARTIVOLT_OUT' | yes |
| input.out_read_only_fs | exit 8: 'output folder /proc/partivolt-out is not writable (No such file or directory): give a writable one with PARTIVOLT_OUT' | exit 8, one line matching 'output folder /proc/partivolt-out is not writable' | yes |
| input.rc_corner_unknown | exit 2: "<test folder>/spec.toml: [corners.tt_025C_1v80] rc_corner = 'typ': not one of min, nom, max" | exit 2, one line matching "\\[corners\\.tt_025C_1v80\\] rc_corner = 'typ': not one of min, nom, max" | yes |
| input.runs_not_writable | exit 8: 'run folder <test folder>/plain_file/sub is not writable (a file stands in its path): give a writable one with PARTIVOLT_RUNS' | exit 8, one line matching 'run folder .*plain_file/sub is not writable' | yes |
| input.section_unknown | exit 2: "<test folder>/spec.toml: [corners.tt_025C_1v80] section = 'zz': not a section of sky130A's sky130.lib.spice (it has tt, sf, ff, ss, fs, ll, hh, hl, lh, tt_mm, sf_mm, ff_mm, ss_mm, fs_mm, ll_mm, hh_mm, hl_mm, lh_mm, mc)" | exit 2, one line matching "spec\\.toml: \\[corners\\.tt_025C_1v80\\] section = 'zz': not a section of sky130A's sky130\\.lib\\.spice \\(it has tt, sf, ff, ss, fs" | yes |
| input.segments_0 | exit 2: '<test folder>/spec.toml: [bus] segments = 0: must be a whole number >= 1' | exit 2, one line matching 'spec\\.toml: \\[bus\\] segments = 0: must be a whole number >= 1' | yes |
| input.slews_not_increasing | exit 2: '<test folder>/spec.toml: [characterisation] slews: must be strictly increasing (0.02 then 0.01)' | exit 2, one line matching '\\[characterisation\\] slews: must be strictly increasing \\(0\\.02 then 0\\.01\\)' | yes |
| input.spec_missing | exit 2: 'no spec file at <test folder>/none.toml' | exit 2, one line matching 'no spec file at .*none\\.toml' | yes |
| input.sweep_no_ngspice | exit 7: 'missing tool: ngspice not on PATH (partivolt sweep needs them)' | exit 7, one line matching 'missing tool: ngspice not on PATH' | yes |
| input.sweep_temperature_above_max | exit 2: "<test folder>/spec.toml: [sweep]: temperature to 125.01 C: must be from -40 to 125 C, the specification's range" | exit 2, one line matching 'spec\\.toml: \\[sweep\\]: temperature to 125\\.01 C: must be from -40 to 125 C' | yes |
| input.sweep_temperature_below_min | exit 2: "<test folder>/spec.toml: [sweep]: temperature from -40.01 C: must be from -40 to 125 C, the specification's range" | exit 2, one line matching 'spec\\.toml: \\[sweep\\]: temperature from -40\\.01 C: must be from -40 to 125 C' | yes |
| input.sweep_vdd_above_max | exit 2: "<test folder>/spec.toml: [sweep]: vdd to 1.9501 V: must be at most 1.95 V, the kit's highest supply for its 1.8 V devices (its ff_*_1v95 Liberty)" | exit 2, one line matching 'spec\\.toml: \\[sweep\\]: vdd to 1\\.9501 V: must be at most 1\\.95 V' | yes |
| input.temperature_above_max | exit 2: "<test folder>/spec.toml: [corners.tt_025C_1v80] temperature = 125.01: must be from -40 to 125 C, the specification's range" | exit 2, one line matching "spec\\.toml: \\[corners\\.tt_025C_1v80\\] temperature = 125\\.01: must be from -40 to 125 C, the specification's range" | yes |
| input.temperature_below_min | exit 2: "<test folder>/spec.toml: [corners.tt_025C_1v80] temperature = -40.01: must be from -40 to 125 C, the specification's range" | exit 2, one line matching "spec\\.toml: \\[corners\\.tt_025C_1v80\\] temperature = -40\\.01: must be from -40 to 125 C, the specification's range" | yes |
| input.temperature_missing | exit 2: '<test folder>/spec.toml: [corners.tt_025C_1v80]: missing temperature' | exit 2, one line matching 'spec\\.toml: \\[corners\\.tt_025C_1v80\\]: missing temperature' | yes |
| input.temperature_nan | exit 2: "<test folder>/spec.toml: [corners.tt_025C_1v80] temperature = nan: must be from -40 to 125 C, the specification's range" | exit 2, one line matching 'spec\\.toml: \\[corners\\.tt_025C_1v80\\] temperature = nan: must be from -40 to 125 C' | yes |
| input.temperature_text | exit 2: "<test folder>/spec.toml: [corners.tt_025C_1v80] temperature = 'warm': must be a number in C" | exit 2, one line matching "spec\\.toml: \\[corners\\.tt_025C_1v80\\] temperature = 'warm': must be a number in C" | yes |
| input.toml_syntax | exit 2: '<test folder>/spec.toml: line 88, column 9: TOML syntax error: Invalid value' | exit 2, one line matching 'spec\\.toml: line \\d+, column \\d+: TOML syntax error: Invalid value' | yes |
| input.tools_missing | exit 7: 'missing tool: magic, klayout, netgen, openroad, yosys not on PATH (partivolt run needs them)' | exit 7, one line matching 'missing tool: magic, klayout, netgen, openroad, yosys not on PATH \\(partivolt run needs them\\)' | yes |
| input.vdd_above_max | exit 2: "<test folder>/spec.toml: [corners.tt_025C_1v80] vdd = 1.9501: must be at most 1.95 V, the kit's highest supply for its 1.8 V devices (its ff_*_1v95 Liberty)" | exit 2, one line matching "spec\\.toml: \\[corners\\.tt_025C_1v80\\] vdd = 1\\.9501: must be at most 1\\.95 V, the kit's highest supply for its 1\\.8 V devices" | yes |
| input.vdd_negative | exit 2: '<test folder>/spec.toml: [corners.tt_025C_1v80] vdd = -1.8: must be above 0 V' | exit 2, one line matching 'spec\\.toml: \\[corners\\.tt_025C_1v80\\] vdd = -1\\.8: must be above 0 V' | yes |
| judge.listing.unlisted_and_stale | one of each found | none | yes |
| layout.narrow_gap.klayout_drc | gap 0.135 um: 1 violation(s) {'m1.2': 1} | spacing >= 0.14 um, 0 errors | yes |
| layout.narrow_gap.magic_drc | gap 0.135 um: 2 error(s), (met1.2) reported | spacing >= 0.14 um, 0 errors | yes |
| layout.narrow_width.klayout_drc | width 0.135 um: 1 violation(s) {'m1.1': 1} | width >= 0.14 um, 0 errors | yes |
| layout.narrow_width.magic_drc | width 0.135 um: 1 error(s), (met1.1) reported | width >= 0.14 um, 0 errors | yes |
| layout.narrow_width.signoff | magic_drc: 1 error(s) | sign-off passes | yes |
| layout.open.netgen_lvs | 'Top level cell failed pin matching.', nets 8 (layout) vs 8 (schematic), disconnected node in2 | 'Final result: Circuits match uniquely.' | yes |
| layout.short.netgen_lvs | 'Top level cell failed pin matching.', nets 7 (layout) vs 8 (schematic) | 'Final result: Circuits match uniquely.' | yes |
| layout.short.signoff | netgen_lvs: the layout does not match its schematic | sign-off passes | yes |
| limit.devices.NAND2_X1.XMNA | XMNA: gate/bulk B/VNB, declared A/VNB | no mismatch | yes |
| limit.devices.NAND2_X1.XMNB | XMNB: missing | no mismatch | yes |
| limit.devices.NAND2_X1.XMNC | XMNC: not in the device table | no mismatch | yes |
| limit.devices.NAND2_X1.XMPA | XMPA: model sky130_fd_pr__pfet_01v8_lvt, declared sky130_fd_pr__pfet_01v8 | no mismatch | yes |
| limit.devices.NAND2_X1.ports B A Y | ports B A Y VPWR VGND VPB VNB, declared A B Y VPWR VGND VPB VNB | no mismatch | yes |
| limit.function.high | {'A': 1}: simulated 1.618 V, Liberty says 1 | output > 0.9 VDD for 1, < 0.1 VDD for 0, as the function says | yes |
| limit.function.low | {'A': 0}: simulated 0.182 V, Liberty says 0 | output > 0.9 VDD for 1, < 0.1 VDD for 0, as the function says | yes |
| limit.heldout.INV_X1.A.cell_fall.fast.abs | -21.50 % (-2.00 ps of 9.31 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.cell_fall.fast.rel | -5.01 % (-28.30 ps of 565.38 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.cell_fall.slow.abs | +21.50 % (+2.00 ps of 9.31 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.cell_fall.slow.rel | +5.01 % (+28.30 ps of 565.38 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.cell_rise.fast.abs | -8.93 % (-2.00 ps of 22.43 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.cell_rise.fast.rel | -5.01 % (-47.37 ps of 946.53 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.cell_rise.slow.abs | +8.93 % (+2.00 ps of 22.43 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.cell_rise.slow.rel | +5.01 % (+47.37 ps of 946.53 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.fall_transition.fast.abs | -28.23 % (-2.00 ps of 7.09 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.fall_transition.fast.rel | -5.01 % (-23.01 ps of 459.79 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.fall_transition.slow.abs | +28.23 % (+2.00 ps of 7.09 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.fall_transition.slow.rel | +5.01 % (+23.01 ps of 459.79 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.rise_transition.fast.abs | -11.02 % (-2.00 ps of 18.17 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.rise_transition.fast.rel | -5.00 % (-38.26 ps of 764.35 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.rise_transition.slow.abs | +11.02 % (+2.00 ps of 18.17 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.rise_transition.slow.rel | +5.00 % (+38.26 ps of 764.35 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_fall.fast.abs | -8.67 % (-2.00 ps of 23.08 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_fall.fast.rel | -5.00 % (-32.94 ps of 658.05 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_fall.slow.abs | +8.67 % (+2.00 ps of 23.08 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_fall.slow.rel | +5.00 % (+32.94 ps of 658.05 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_rise.fast.abs | -6.02 % (-2.00 ps of 33.24 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_rise.fast.rel | -5.00 % (-47.94 ps of 957.75 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_rise.slow.abs | +6.02 % (+2.00 ps of 33.24 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_rise.slow.rel | +5.00 % (+47.94 ps of 957.75 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.fall_transition.fast.abs | -15.12 % (-2.00 ps of 13.24 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.fall_transition.fast.rel | -5.00 % (-26.19 ps of 523.28 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.fall_transition.slow.abs | +15.12 % (+2.00 ps of 13.24 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.fall_transition.slow.rel | +5.01 % (+26.19 ps of 523.28 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.rise_transition.fast.abs | -7.33 % (-2.00 ps of 27.30 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.rise_transition.fast.rel | -5.00 % (-38.59 ps of 771.00 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.rise_transition.slow.abs | +7.33 % (+2.00 ps of 27.30 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.rise_transition.slow.rel | +5.00 % (+38.59 ps of 771.00 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.kitref.fast | 25.02 % (signed median -25.02 %, 9 points) | 25 % | yes |
| limit.kitref.slow | 25.02 % (signed median +25.02 %, 9 points) | 25 % | yes |
| limit.lvtref.cell_fall.high | median lvt / svt twin 1.000 (9 points, 1.000 to 1.000) | 0.45 to 1 | yes |
| limit.lvtref.cell_fall.low | median lvt / svt twin 0.450 (9 points, 0.450 to 0.450) | 0.45 to 1 | yes |
| limit.lvtref.cell_rise.high | median lvt / svt twin 0.600 (9 points, 0.600 to 0.600) | 0.3 to 0.6 | yes |
| limit.lvtref.cell_rise.low | median lvt / svt twin 0.300 (9 points, 0.300 to 0.300) | 0.3 to 0.6 | yes |
| limit.lvtref.fall_transition.high | median lvt / svt twin 1.300 (9 points, 1.300 to 1.300) | 0.7 to 1.3 | yes |
| limit.lvtref.fall_transition.low | median lvt / svt twin 0.700 (9 points, 0.700 to 0.700) | 0.7 to 1.3 | yes |
| limit.lvtref.rise_transition.high | median lvt / svt twin 0.850 (9 points, 0.850 to 0.850) | 0.4 to 0.85 | yes |
| limit.lvtref.rise_transition.low | median lvt / svt twin 0.400 (9 points, 0.400 to 0.400) | 0.4 to 0.85 | yes |
| limit.pincap.large | +10.01 % (0.00198422 vs 0.00180368) [AC: no side input: 1.8037 fF] | 10 % | yes |
| limit.pincap.small | -10.01 % (0.00162313 vs 0.00180368) [AC: no side input: 1.8037 fF] | 10 % | yes |
| limit.sense.swing | simulated non_unate (output moves +1.618 to +1.618 V for a rising input), Liberty positive_unate | Liberty timing_sense = simulated direction | yes |
| limit.sizing.BUF_X1.nfet.above | MN1: w = 0.53 um in cells.toml, the rule gives 0.52 um; MN2: w = 0.53 um in cells.toml, the rule gives 0.52 um | = the rule's, each finger rounded to 0.01 um | yes |
| limit.sizing.BUF_X1.nfet.below | MN1: w = 0.51 um in cells.toml, the rule gives 0.52 um; MN2: w = 0.51 um in cells.toml, the rule gives 0.52 um | = the rule's, each finger rounded to 0.01 um | yes |
| limit.sizing.BUF_X1.pfet.above | MP1: w = 0.59 um in cells.toml, the rule gives 0.58 um; MP2: w = 0.59 um in cells.toml, the rule gives 0.58 um | = the rule's, each finger rounded to 0.01 um | yes |
| limit.sizing.BUF_X1.pfet.below | MP1: w = 0.57 um in cells.toml, the rule gives 0.58 um; MP2: w = 0.57 um in cells.toml, the rule gives 0.58 um | = the rule's, each finger rounded to 0.01 um | yes |
| limit.sizing.INV_X1.nfet.above | MN: w = 0.66 um in cells.toml, the rule gives 0.65 um | = the rule's, each finger rounded to 0.01 um | yes |
| limit.sizing.INV_X1.nfet.below | MN: w = 0.64 um in cells.toml, the rule gives 0.65 um | = the rule's, each finger rounded to 0.01 um | yes |
| limit.sizing.INV_X1.pfet.above | MP: w = 0.72 um in cells.toml, the rule gives 0.71 um | = the rule's, each finger rounded to 0.01 um | yes |
| limit.sizing.INV_X1.pfet.below | MP: w = 0.7 um in cells.toml, the rule gives 0.71 um | = the rule's, each finger rounded to 0.01 um | yes |
| limit.sizing.INV_X4.nfet.above | MN: w = 2.61 um in cells.toml, the rule gives 2.6 um | = the rule's, each finger rounded to 0.01 um | yes |
| limit.sizing.INV_X4.nfet.below | MN: w = 2.59 um in cells.toml, the rule gives 2.6 um | = the rule's, each finger rounded to 0.01 um | yes |
| limit.sizing.INV_X4.pfet.above | MP: w = 2.85 um in cells.toml, the rule gives 2.84 um | = the rule's, each finger rounded to 0.01 um | yes |
| limit.sizing.INV_X4.pfet.below | MP: w = 2.83 um in cells.toml, the rule gives 2.84 um | = the rule's, each finger rounded to 0.01 um | yes |
| limit.sizing.NAND2_X1.nfet.above | MNA: w = 0.66 um in cells.toml, the rule gives 0.65 um; MNB: w = 0.66 um in cells.toml, the rule gives 0.65 um | = the rule's, each finger rounded to 0.01 um | yes |
| limit.sizing.NAND2_X1.nfet.below | MNA: w = 0.64 um in cells.toml, the rule gives 0.65 um; MNB: w = 0.64 um in cells.toml, the rule gives 0.65 um | = the rule's, each finger rounded to 0.01 um | yes |
| limit.sizing.NAND2_X1.pfet.above | MPA: w = 0.72 um in cells.toml, the rule gives 0.71 um; MPB: w = 0.72 um in cells.toml, the rule gives 0.71 um | = the rule's, each finger rounded to 0.01 um | yes |
| limit.sizing.NAND2_X1.pfet.below | MPA: w = 0.7 um in cells.toml, the rule gives 0.71 um; MPB: w = 0.7 um in cells.toml, the rule gives 0.71 um | = the rule's, each finger rounded to 0.01 um | yes |
| limit.sizing.NOR2_X1.nfet.above | MNA: w = 0.66 um in cells.toml, the rule gives 0.65 um; MNB: w = 0.66 um in cells.toml, the rule gives 0.65 um | = the rule's, each finger rounded to 0.01 um | yes |
| limit.sizing.NOR2_X1.nfet.below | MNA: w = 0.64 um in cells.toml, the rule gives 0.65 um; MNB: w = 0.64 um in cells.toml, the rule gives 0.65 um | = the rule's, each finger rounded to 0.01 um | yes |
| limit.sizing.NOR2_X1.pfet.above | MPA: w = 0.75 um in cells.toml, the rule gives 0.74 um; MPB: w = 0.75 um in cells.toml, the rule gives 0.74 um | = the rule's, each finger rounded to 0.01 um | yes |
| limit.sizing.NOR2_X1.pfet.below | MPA: w = 0.73 um in cells.toml, the rule gives 0.74 um; MPB: w = 0.73 um in cells.toml, the rule gives 0.74 um | = the rule's, each finger rounded to 0.01 um | yes |
| lint.attribute | cell INV_X1: unknown attribute 'aera' | lint clean | yes |
| lint.direction | cell INV_X1 pin Y: no direction | lint clean | yes |
| lint.duplicate_cell | cell INV_X1: duplicate cell | lint clean | yes |
| lint.function | cell INV_X1 pin Y: function names 'Z', not an input pin of the cell | lint clean | yes |
| lint.function_on_output | cell NAND2_X1 pin Y: function names 'Y', not an input pin of the cell | lint clean | yes |
| lint.group | cell INV_X1: unknown group 'bundle' | lint clean | yes |
| lint.increasing_limit | index_1 0.01, 0.01: ['lu_table_template delay_9x9_80ff index_1: indices not strictly increasing: [0.01, 0.01, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5]'] | strictly increasing | yes |
| lint.index_order | lu_table_template delay_9x9_80ff index_1: indices not strictly increasing: [0.01, 0.04, 0.02, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5] | lint clean | yes |
| lint.index_repeat | lu_table_template delay_9x9_80ff index_1: indices not strictly increasing: [0.01, 0.01, 0.04, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5] | lint clean | yes |
| lint.infinite | cell INV_X1 pin Y timing 0 rise_transition: non-finite value | lint clean | yes |
| lint.negative | cell INV_X1 pin Y timing 0 rise_transition: negative value -0.02147964 | lint clean | yes |
| lint.negative_limit | first value -1e-9: ['cell INV_X1 pin Y timing 0 rise_transition: negative value -1e-09'] | value >= 0 | yes |
| lint.no_related_pin | cell INV_X1 pin Y timing 0: no related_pin | lint clean | yes |
| lint.non-finite | cell INV_X1 pin Y timing 0 rise_transition: non-finite value | lint clean | yes |
| lint.related_pin | cell INV_X1 pin Y timing 0: related_pin 'Q' is not a pin of the cell | lint clean | yes |
| lint.semicolon | line 49: statement does not end with ';': area : 3.7536 | lint clean | yes |
| lint.shape | cell INV_X1 pin Y timing 0 rise_transition: values are 9 rows of [8, 9], indices want 9 x 9 | lint clean | yes |
| lint.syntax | does not parse: Error on line 376, position 9: UnexpectedToken("'(' \| ':'", 'area') | lint clean | yes |
| lint.template | cell INV_X1 pin Y timing 0 cell_rise: template 'delay_99x99' is not defined | lint clean | yes |
| lint.threshold | library: no slew_upper_threshold_pct_fall | lint clean | yes |
| noise.planted_grounded_coupling | 1104.5 mV | 36.0 mV | yes |
| noise.wrtp_glitch_past_bound | 36.04 mV | 36.0 mV | yes |
| path.limit.fast | -10.01 % | 10 % | yes |
| path.limit.slow | +10.01 % | 10 % | yes |
| path.limits.comparator.max.u_drv2.load.high | max path u_drv2 (INV_X4) load 0.320032 pF outside its table 0.002 to 0.32 pF | inside the table | yes |
| path.limits.comparator.max.u_drv2.load.low | max path u_drv2 (INV_X4) load 0.0019998 pF outside its table 0.002 to 0.32 pF | inside the table | yes |
| path.limits.comparator.max.u_drv2.slew.high | max path u_drv2 (INV_X4) input slew 1.50015 ns outside its table 0.01 to 1.5 ns | inside the table | yes |
| path.limits.comparator.max.u_drv2.slew.low | max path u_drv2 (INV_X4) input slew 0.009999 ns outside its table 0.01 to 1.5 ns | inside the table | yes |
| path.limits.comparator.max.u_rcv2.load.high | max path u_rcv2 (INV_X1) load 0.080008 pF outside its table 0.0005 to 0.08 pF | inside the table | yes |
| path.limits.comparator.max.u_rcv2.load.low | max path u_rcv2 (INV_X1) load 0.00049995 pF outside its table 0.0005 to 0.08 pF | inside the table | yes |
| path.limits.comparator.max.u_rcv2.slew.high | max path u_rcv2 (INV_X1) input slew 1.50015 ns outside its table 0.01 to 1.5 ns | inside the table | yes |
| path.limits.comparator.max.u_rcv2.slew.low | max path u_rcv2 (INV_X1) input slew 0.009999 ns outside its table 0.01 to 1.5 ns | inside the table | yes |
| path.limits.comparator.min.u_drv2.load.high | min path u_drv2 (INV_X4) load 0.320032 pF outside its table 0.002 to 0.32 pF | inside the table | yes |
| path.limits.comparator.min.u_drv2.load.low | min path u_drv2 (INV_X4) load 0.0019998 pF outside its table 0.002 to 0.32 pF | inside the table | yes |
| path.limits.comparator.min.u_drv2.slew.high | min path u_drv2 (INV_X4) input slew 1.50015 ns outside its table 0.01 to 1.5 ns | inside the table | yes |
| path.limits.comparator.min.u_drv2.slew.low | min path u_drv2 (INV_X4) input slew 0.009999 ns outside its table 0.01 to 1.5 ns | inside the table | yes |
| path.limits.comparator.min.u_rcv2.load.high | min path u_rcv2 (INV_X1) load 0.080008 pF outside its table 0.0005 to 0.08 pF | inside the table | yes |
| path.limits.comparator.min.u_rcv2.load.low | min path u_rcv2 (INV_X1) load 0.00049995 pF outside its table 0.0005 to 0.08 pF | inside the table | yes |
| path.limits.comparator.min.u_rcv2.slew.high | min path u_rcv2 (INV_X1) input slew 1.50015 ns outside its table 0.01 to 1.5 ns | inside the table | yes |
| path.limits.comparator.min.u_rcv2.slew.low | min path u_rcv2 (INV_X1) input slew 0.009999 ns outside its table 0.01 to 1.5 ns | inside the table | yes |
| path.limits.input.a_path_with_no_pin | refused: lists no cell pin | refused | yes |
| path.limits.input.garbled_violator | refused: cannot read the line | refused | yes |
| path.limits.input.no_check_types_block | refused: no report_check_types block | refused | yes |
| path.limits.input.no_min_path | refused: no max and min path report | refused | yes |
| path.limits.input.unknown_heading | refused: cannot read the line | refused | yes |
| path.spef_missing_bus3 | notated and 1 partially unannotated drivers with <test folder>/cut.spef: | every driver annotated | yes |
| path.views.no_edge_timed | the Liberty does not time in2 rise and fall (left out: none named); OpenSTA calls out unconstrained | every edge timed | yes |
| path.views.one_edge_timed | the Liberty does not time in2 rise (left out: left_out.full.INV_X1.A->Y.rise); OpenSTA times in2 fall only, with no message | every edge timed | yes |
| path.views.unconstrained_endpoint | OpenSTA read_check.tcl in <test folder>/no_buf: exit 0: Warning: There is 1 unconstrained endpoint. | OpenSTA silent | yes |
| search.search_from.below | 0.4995 at the centre: not searched | 0.5 of the allowance | yes |
| sizing.current.fault.INV_X1.pmos_tied_off | pull-up 1.48e-10 A against 0.000134 A | 1 % | yes |
| sizing.current.fault.NAND2_X1.pmos_kit_widths | pull-up +36.81 % | 1 % | yes |
| sizing.current.fault.NAND2_X1.pmos_two_steps | pull-up +2.39 % | 1 % | yes |
| sizing.current.limit.strong | +1.01 % of 133.73 uA | 1 % | yes |
| sizing.current.limit.weak | -1.01 % of 133.73 uA | 1 % | yes |
| ss_100C_1v60/job.gate.liberty.one_left_out_unlisted | Liberty judged: 50 of 54 figures met, 4 item(s) left out; left out and not on the unmet list: ss_100C_1v60/left_out.sample.INV_X4.A->Y.fall | not met | yes |
| ss_100C_1v60/job.gate.liberty.one_written_listed | Liberty judged: 50 of 54 figures met, 4 item(s) left out; on the unmet list but met now: ss_100C_1v60/left_out.sample.INV_X1.A->Y.rise | not met | yes |
| ss_100C_1v60/job.gate.liberty.one_written_listed.fault.either_list | the patched gate: met (Liberty judged: 50 of 54 figures met, 4 item(s) left out; on the unmet list but met now: ss_100C_1v60/left_out.sample.INV_X1.A->Y.rise) | the figure's test fails on the copy | yes |
| ss_100C_1v60/job.gate.publish.one_left_out_unlisted | exit 10, 0 file(s) published | exit 10, nothing published | yes |
| ss_100C_1v60/job.gate.publish.one_written_listed | exit 10, 0 file(s) published | exit 10, nothing published | yes |
| ss_100C_1v60/job.gate.publish.views_disagree | exit 10, 0 file(s) published | exit 10, nothing published | yes |
| ss_100C_1v60/job.gate.publish.wrtp_not_met | exit 10, 0 file(s) published | exit 10, nothing published | yes |
| ss_100C_1v60/job.gate.views_left_out_unlisted | views left out (the Liberty does not time in2 rise (left out: left_out.sample.INV_X4.A->Y.fall, left_out.sample.NAND2_X1.A->Y.fall, left_out.sample.NAND2_X1.B->Y.fall, left_out.sample.BUF_X1.A->X.fall); OpenSTA times in2 fall only, with no message) and not on the unmet list as ss_100C_1v60/left_out.sample.views | not met | yes |
| ss_100C_1v60/noise.glitch_past_margin | 0.6692 V | 0.6685 V | yes |
| ss_100C_1v60/noise.output_past_margin | 0.6266 V | 0.6260 V | yes |
| ss_100C_1v60/path.limits.max.fault.path_driver_inv_x1 | driver u_drv2 (INV_X1) load 0.1845 pF, max_capacitance 0.08 pF; u_rcv2/A past its max_transition 1.5 (2.71729); u_rcv3/A past its max_transition 1.5 (2.71729); u_drv2/Y past its max_transition 1.5 (2.71508); u_drv3/Y past its max_transition 1.5 (2.71508); u_rcv1/A past its max_transition 1.5 (1.59276); u_rcv4/A past its max_transition 1.5 (1.59276); u_drv1/Y past its max_transition 1.5 (1.59146); u_drv4/Y past its max_transition 1.5 (1.59146); u_drv2/Y past its max_capacitance 0.08 (0.184493); u_drv3/Y past its max_capacitance 0.08 (0.184493); u_drv1/Y past its max_capacitance 0.08 (0.107804); u_drv4/Y past its max_capacitance 0.08 (0.107804); max path u_drv2 (INV_X1) load 0.184492 pF outside its table 0.001 to 0.08 pF; max path u_rcv2 (INV_X1) input slew 2.71729 ns outside its table 0.01 to 1.5 ns; min path u_drv2 (INV_X1) load 0.184492 pF outside its table 0.001 to 0.08 pF; min path u_rcv2 (INV_X1) input slew 2.71729 ns outside its table 0.01 to 1.5 ns | no violator, no extrapolation | yes |
| ss_100C_1v60/path.xtalk.fault.min_spef_for_max | OpenSTA max 289.9 ps with the min SPEF, SPICE max 854.6 ps, -66.08 % | 10 % | yes |
| ss_100C_1v60/path.xtalk.max.limit.fast | -10.01 % of 854.6 ps | 10 % | yes |
| ss_100C_1v60/path.xtalk.max.limit.slow | +10.01 % of 854.6 ps | 10 % | yes |
| ss_100C_1v60/path.xtalk.min.limit.fast | -10.01 % of 284.3 ps | 10 % | yes |
| ss_100C_1v60/path.xtalk.min.limit.slow | +10.01 % of 284.3 ps | 10 % | yes |
| ss_100C_1v60/views.liberty_header.operating_voltage_off | Liberty operating_conditions voltage: written 1.5, corner 1.6 | 1.6 V | yes |
| ss_100C_1v60/views.liberty_header.rc_corner_off | Liberty comment rc_corner: written min, spec max | rc_corner max | yes |
| ss_100C_1v60/views.liberty_header.reference_liberty_off | Liberty comment reference_liberty: written sky130_fd_sc_hd__tt_025C_1v80.lib, spec sky130_fd_sc_hd__ss_100C_1v60.lib | reference_liberty sky130_fd_sc_hd__ss_100C_1v60.lib | yes |
| ss_100C_1v60/views.liberty_header.section_off | Liberty comment section: written ff, spec ss | section ss | yes |
| ss_100C_1v60/views.liberty_header.temperature_off | Liberty nom_temperature: written 25, expected 100.0; Liberty operating_conditions temperature: written 25, corner 100.0; Liberty comment temperature: written 25, spec 100.0 | temperature 100.0 | yes |
| ss_100C_1v60/views.liberty_header.vdd_off | Liberty nom_voltage: written 1.75, expected 1.6; Liberty operating_conditions voltage: written 1.75, corner 1.6; Liberty comment vdd: written 1.75, spec 1.6 | vdd 1.6 | yes |
| ss_100C_1v60/views.spef.c.other_rc | C of RC corner nom: SPEF bus1 ground C 16.8481 fF, wire model (max) 17.7097 fF | C of RC corner max | yes |
| ss_100C_1v60/views.spef.r.rc_nom | SPEF bus1 R 450.837 ohm, ngspice kit resistor at 100 C, rc max 690.942 ohm (-34.750 %, bound 0.1 %) | 0.1 % | yes |
| ss_100C_1v60/views.spef.r.temperature_-40C | SPEF bus1 R 439.717 ohm, ngspice kit resistor at 100 C, rc max 690.942 ohm (-36.360 %, bound 0.1 %) | 0.1 % | yes |
| ss_100C_1v60/views.spef.r.temperature_plus_1C | SPEF bus1 R 692.761 ohm, ngspice kit resistor at 100 C, rc max 690.942 ohm (+0.263 %, bound 0.1 %) | 0.1 % | yes |
| ss_100C_1v60/views.spef_header.rc_corner_off | SPEF rc_corner min, spec pairs ss_100C_1v60 with max | rc_corner max | yes |
| ss_100C_1v60/views.spef_header.temperature_off | SPEF temperature 25, corner 100.0 | temperature 100.0 | yes |
| ss_n40C_1v60/job.gate.liberty.one_written_listed | Liberty judged: 54 of 54 figures met, 0 item(s) left out; on the unmet list but met now: ss_n40C_1v60/left_out.sample.INV_X1.A->Y.rise | not met | yes |
| ss_n40C_1v60/job.gate.liberty.one_written_listed.fault.either_list | the patched gate: met (Liberty judged: 54 of 54 figures met, 0 item(s) left out; on the unmet list but met now: ss_n40C_1v60/left_out.sample.INV_X1.A->Y.rise) | the figure's test fails on the copy | yes |
| ss_n40C_1v60/job.gate.publish.one_written_listed | exit 10, 0 file(s) published | exit 10, nothing published | yes |
| ss_n40C_1v60/job.gate.publish.views_disagree | exit 10, 0 file(s) published | exit 10, nothing published | yes |
| ss_n40C_1v60/job.gate.publish.wrtp_not_met | exit 10, 0 file(s) published | exit 10, nothing published | yes |
| ss_n40C_1v60/job.gate.views_signed_off_listed | ss_n40C_1v60/left_out.sample.views is on the unmet list, but the path is timed on every edge now | not met | yes |
| ss_n40C_1v60/noise.glitch_past_margin | 0.7788 V | 0.7781 V | yes |
| ss_n40C_1v60/noise.output_past_margin | 0.6428 V | 0.6421 V | yes |
| ss_n40C_1v60/path.fault.max_for_min | +69.85 % against SPICE min 411.2 ps | 10 % | yes |
| ss_n40C_1v60/path.fault.min_for_max | -42.72 % against SPICE max 691.5 ps | 10 % | yes |
| ss_n40C_1v60/path.limits.max.fault.path_driver_inv_x1 | driver u_drv2 (INV_X1) load 0.1728 pF, max_capacitance 0.077513 pF; u_rcv2/A past its max_transition 1.5 (3.30894); u_rcv3/A past its max_transition 1.5 (3.30894); u_drv2/Y past its max_transition 1.5 (3.30831); u_drv3/Y past its max_transition 1.5 (3.30831); u_rcv1/A past its max_transition 1.5 (1.95697); u_rcv4/A past its max_transition 1.5 (1.95697); u_drv1/Y past its max_transition 1.5 (1.9566); u_drv4/Y past its max_transition 1.5 (1.9566); u_drv2/Y past its max_capacitance 0.077513 (0.172823); u_drv3/Y past its max_capacitance 0.077513 (0.172823); u_drv1/Y past its max_capacitance 0.077513 (0.101918); u_drv4/Y past its max_capacitance 0.077513 (0.101918); max path u_drv2 (INV_X1) load 0.172823 pF outside its table 0.001 to 0.08 pF; max path u_rcv2 (INV_X1) input slew 3.30894 ns outside its table 0.01 to 1.5 ns; min path u_drv2 (INV_X1) load 0.172823 pF outside its table 0.001 to 0.08 pF | no violator, no extrapolation | yes |
| ss_n40C_1v60/path.xtalk.fault.min_spef_for_max | OpenSTA max 349.4 ps with the min SPEF, SPICE max 1053.0 ps, -66.82 % | 10 % | yes |
| ss_n40C_1v60/path.xtalk.max.limit.fast | -10.01 % of 1053.0 ps | 10 % | yes |
| ss_n40C_1v60/path.xtalk.max.limit.slow | +10.01 % of 1053.0 ps | 10 % | yes |
| ss_n40C_1v60/path.xtalk.min.limit.fast | -10.01 % of 261.7 ps | 10 % | yes |
| ss_n40C_1v60/path.xtalk.min.limit.slow | +10.01 % of 261.7 ps | 10 % | yes |
| ss_n40C_1v60/views.liberty_header.operating_voltage_off | Liberty operating_conditions voltage: written 1.5, corner 1.6 | 1.6 V | yes |
| ss_n40C_1v60/views.liberty_header.rc_corner_off | Liberty comment rc_corner: written min, spec max | rc_corner max | yes |
| ss_n40C_1v60/views.liberty_header.reference_liberty_off | Liberty comment reference_liberty: written sky130_fd_sc_hd__tt_025C_1v80.lib, spec sky130_fd_sc_hd__ss_n40C_1v60.lib | reference_liberty sky130_fd_sc_hd__ss_n40C_1v60.lib | yes |
| ss_n40C_1v60/views.liberty_header.section_off | Liberty comment section: written ff, spec ss | section ss | yes |
| ss_n40C_1v60/views.liberty_header.temperature_off | Liberty nom_temperature: written 35, expected -40.0; Liberty operating_conditions temperature: written 35, corner -40.0; Liberty comment temperature: written 35, spec -40.0 | temperature -40.0 | yes |
| ss_n40C_1v60/views.liberty_header.vdd_off | Liberty nom_voltage: written 1.75, expected 1.6; Liberty operating_conditions voltage: written 1.75, corner 1.6; Liberty comment vdd: written 1.75, spec 1.6 | vdd 1.6 | yes |
| ss_n40C_1v60/views.spef.c.other_rc | C of RC corner nom: SPEF bus1 ground C 16.8481 fF, wire model (max) 17.7097 fF | C of RC corner max | yes |
| ss_n40C_1v60/views.spef.r.rc_nom | SPEF bus1 R 286.914 ohm, ngspice kit resistor at -40 C, rc max 439.717 ohm (-34.750 %, bound 0.1 %) | 0.1 % | yes |
| ss_n40C_1v60/views.spef.r.temperature_25C | SPEF bus1 R 555.506 ohm, ngspice kit resistor at -40 C, rc max 439.717 ohm (+26.333 %, bound 0.1 %) | 0.1 % | yes |
| ss_n40C_1v60/views.spef.r.temperature_plus_1C | SPEF bus1 R 441.487 ohm, ngspice kit resistor at -40 C, rc max 439.717 ohm (+0.403 %, bound 0.1 %) | 0.1 % | yes |
| ss_n40C_1v60/views.spef_header.rc_corner_off | SPEF rc_corner min, spec pairs ss_n40C_1v60 with max | rc_corner max | yes |
| ss_n40C_1v60/views.spef_header.temperature_off | SPEF temperature 35, corner -40.0 | temperature -40.0 | yes |
| sweep.INV_X1.cell.fall.heldout.delay.bound.too_fast | -5.01 % (-7.46 ps of 149.14 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.cell.fall.heldout.delay.bound.too_slow | +5.01 % (+7.46 ps of 149.14 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.cell.fall.heldout.slew.bound.too_fast | -5.00 % (-8.30 ps of 165.76 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.cell.fall.heldout.slew.bound.too_slow | +5.00 % (+8.30 ps of 165.76 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.cell.rise.heldout.delay.bound.too_fast | -5.01 % (-13.60 ps of 271.78 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.cell.rise.heldout.delay.bound.too_slow | +5.01 % (+13.60 ps of 271.78 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.cell.rise.heldout.slew.bound.too_fast | -5.00 % (-18.56 ps of 370.88 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.cell.rise.heldout.slew.bound.too_slow | +5.00 % (+18.56 ps of 370.88 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.wire.fall.heldout.delay.bound.too_fast | -5.00 % (-606.73 ps of 12122.50 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.wire.fall.heldout.delay.bound.too_slow | +5.00 % (+606.73 ps of 12122.50 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.wire.fall.heldout.slew.bound.too_fast | -5.00 % (-809.02 ps of 16164.15 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.wire.fall.heldout.slew.bound.too_slow | +5.00 % (+809.02 ps of 16164.15 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.wire.rise.heldout.delay.bound.too_fast | -5.01 % (-1015.25 ps of 20284.69 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.wire.rise.heldout.delay.bound.too_slow | +5.01 % (+1015.25 ps of 20284.69 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.wire.rise.heldout.slew.bound.too_fast | -5.00 % (-1454.92 ps of 29069.28 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.wire.rise.heldout.slew.bound.too_slow | +5.00 % (+1454.92 ps of 29069.28 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.cell.fall.heldout.delay.bound.too_fast | -5.00 % (-2.97 ps of 59.35 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.cell.fall.heldout.delay.bound.too_slow | +5.00 % (+2.97 ps of 59.35 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.cell.fall.heldout.slew.bound.too_fast | -5.01 % (-2.22 ps of 44.35 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.cell.fall.heldout.slew.bound.too_slow | +5.01 % (+2.22 ps of 44.35 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.cell.rise.heldout.delay.bound.too_fast | -5.00 % (-4.62 ps of 92.22 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.cell.rise.heldout.delay.bound.too_slow | +5.00 % (+4.62 ps of 92.22 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.cell.rise.heldout.slew.bound.too_fast | -5.01 % (-5.00 ps of 99.95 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.cell.rise.heldout.slew.bound.too_slow | +5.01 % (+5.00 ps of 99.95 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.wire.fall.heldout.delay.bound.too_fast | -5.01 % (-393.95 ps of 7871.05 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.wire.fall.heldout.delay.bound.too_slow | +5.01 % (+393.95 ps of 7871.05 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.wire.fall.heldout.slew.bound.too_fast | -5.00 % (-575.12 ps of 11490.91 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.wire.fall.heldout.slew.bound.too_slow | +5.00 % (+575.12 ps of 11490.91 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.wire.rise.heldout.delay.bound.too_fast | -5.01 % (-483.45 ps of 9659.40 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.wire.rise.heldout.delay.bound.too_slow | +5.01 % (+483.45 ps of 9659.40 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.wire.rise.heldout.slew.bound.too_fast | -5.00 % (-700.52 ps of 13996.48 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.wire.rise.heldout.slew.bound.too_slow | +5.00 % (+700.52 ps of 13996.48 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.crossover.confirm.min.below_resolution.left | direct: -0.0499 ps over 35.0..50.0 C (-0.0033 ps/C), +0.0501 ps over 50.0..65.0 C (+0.0033 ps/C); model's signs - + | each side's slope of the model's sign, \|move\| > 0.05 ps (opposite signs) | yes |
| sweep.crossover.confirm.min.below_resolution.right | direct: -0.0501 ps over 35.0..50.0 C (-0.0033 ps/C), +0.0499 ps over 50.0..65.0 C (+0.0033 ps/C); model's signs - + | each side's slope of the model's sign, \|move\| > 0.05 ps (opposite signs) | yes |
| sweep.crossover.confirm.min.wrong_sign.left | direct: +0.0501 ps over 35.0..50.0 C (+0.0033 ps/C), +0.0501 ps over 50.0..65.0 C (+0.0033 ps/C); model's signs - + | each side's slope of the model's sign, \|move\| > 0.05 ps (opposite signs) | yes |
| sweep.crossover.confirm.min.wrong_sign.right | direct: -0.0501 ps over 35.0..50.0 C (-0.0033 ps/C), -0.0501 ps over 50.0..65.0 C (-0.0033 ps/C); model's signs - + | each side's slope of the model's sign, \|move\| > 0.05 ps (opposite signs) | yes |
| sweep.crossover.confirm.none.below_resolution.left | direct: -0.0499 ps over -40.0..42.5 C (-0.0006 ps/C), -0.0501 ps over 42.5..125.0 C (-0.0006 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.crossover.confirm.none.below_resolution.right | direct: -0.0501 ps over -40.0..42.5 C (-0.0006 ps/C), -0.0499 ps over 42.5..125.0 C (-0.0006 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.crossover.confirm.none.wrong_sign.left | direct: +0.0501 ps over -40.0..42.5 C (+0.0006 ps/C), -0.0501 ps over 42.5..125.0 C (-0.0006 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.crossover.confirm.none.wrong_sign.right | direct: -0.0501 ps over -40.0..42.5 C (-0.0006 ps/C), +0.0501 ps over 42.5..125.0 C (+0.0006 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.extrapolated.1v39.25C | 1.39 V, 25.0 C: Answer(delay_ns=0.15633322507086514, slew_ns=0.16957841203845067, extrapolated=True) | inside 1.4..1.95 V and -40..125 C | yes |
| sweep.extrapolated.1v67.-41C | 1.6749999999999998 V, -41.0 C: Answer(delay_ns=0.11009335064822957, slew_ns=0.11216633532942914, extrapolated=True) | inside 1.4..1.95 V and -40..125 C | yes |
| sweep.extrapolated.1v67.126C | 1.6749999999999998 V, 126.0 C: Answer(delay_ns=0.13277232763737418, slew_ns=0.14760629259424476, extrapolated=True) | inside 1.4..1.95 V and -40..125 C | yes |
| sweep.extrapolated.1v96.25C | 1.96 V, 25.0 C: Answer(delay_ns=0.1007425121229068, slew_ns=0.10615325675504836, extrapolated=True) | inside 1.4..1.95 V and -40..125 C | yes |
| sweep.measure.bound.high | +0.50050 % | 0.5 % | yes |
| sweep.measure.bound.low | -0.50050 % | 0.5 % | yes |
| sweep.measure.fault.delay_at_40pct | INV_X1-cell delay 20.12 %; INV_X1-wire delay 20.84 %; INV_X4-cell delay 16.22 %; INV_X4-wire delay 22.74 % | 0.5 % | yes |
| sweep.measure.fault.slew_10_90 | INV_X1-cell slew 44.08 %; INV_X1-wire slew 54.63 %; INV_X4-cell slew 45.24 %; INV_X4-wire slew 59.24 % | 0.5 % | yes |
| sweep.measure.fault.swapped_edge | INV_X1-cell slew 287.08 %; INV_X1-wire slew 226.08 %; INV_X4-cell slew 286.29 %; INV_X4-wire delay 83.34 % | 0.5 % | yes |
| sweep.r_t.fault.tc_dropped | 28.37 % at -40 C, 23.36 % at 125 C | 0.1 % | yes |
| sweep.settle.bound.fall | 0.009009 V | 0.005 VDD | yes |
| sweep.settle.bound.rise | 1.790991 V | 0.005 VDD | yes |
| tt_025C_1v80/job.gate.liberty.one_left_out_unlisted | Liberty judged: 148 of 150 figures met, 2 item(s) left out; left out and not on the unmet list: tt_025C_1v80/left_out.full.INV_X4_LVT.A->Y.rise | not met | yes |
| tt_025C_1v80/job.gate.liberty.one_written_listed | Liberty judged: 148 of 150 figures met, 2 item(s) left out; on the unmet list but met now: tt_025C_1v80/left_out.full.INV_X1.A->Y.rise | not met | yes |
| tt_025C_1v80/job.gate.liberty.one_written_listed.fault.either_list | the patched gate: met (Liberty judged: 148 of 150 figures met, 2 item(s) left out; on the unmet list but met now: tt_025C_1v80/left_out.full.INV_X1.A->Y.rise) | the figure's test fails on the copy | yes |
| tt_025C_1v80/job.gate.publish.one_left_out_unlisted | exit 10, 0 file(s) published | exit 10, nothing published | yes |
| tt_025C_1v80/job.gate.publish.one_written_listed | exit 10, 0 file(s) published | exit 10, nothing published | yes |
| tt_025C_1v80/job.gate.publish.views_disagree | exit 10, 0 file(s) published | exit 10, nothing published | yes |
| tt_025C_1v80/job.gate.publish.wrtp_not_met | exit 10, 0 file(s) published | exit 10, nothing published | yes |
| tt_025C_1v80/job.gate.views_signed_off_listed | tt_025C_1v80/left_out.full.views is on the unmet list, but the path is timed on every edge now | not met | yes |
| tt_025C_1v80/noise.glitch_past_margin | 0.8062 V | 0.8054 V | yes |
| tt_025C_1v80/noise.output_past_margin | 0.6421 V | 0.6415 V | yes |
| tt_025C_1v80/path.fault.max_for_min | +38.99 % against SPICE min 257.4 ps | 10 % | yes |
| tt_025C_1v80/path.fault.min_for_max | -27.46 % against SPICE max 353.0 ps | 10 % | yes |
| tt_025C_1v80/path.limits.max.fault.path_driver_inv_x1 | driver u_drv2 (INV_X1) load 0.1588 pF, max_capacitance 0.08 pF; u_rcv2/A past its max_transition 1.5 (1.78193); u_rcv3/A past its max_transition 1.5 (1.78193); u_drv2/Y past its max_transition 1.5 (1.78124); u_drv3/Y past its max_transition 1.5 (1.78124); u_drv2/Y past its max_capacitance 0.08 (0.158818); u_drv3/Y past its max_capacitance 0.08 (0.158818); u_drv1/Y past its max_capacitance 0.08 (0.094302); u_drv4/Y past its max_capacitance 0.08 (0.094302); max path u_drv2 (INV_X1) load 0.158818 pF outside its table 0.0005 to 0.08 pF; max path u_rcv2 (INV_X1) input slew 1.78193 ns outside its table 0.01 to 1.5 ns; min path u_drv2 (INV_X1) load 0.158818 pF outside its table 0.0005 to 0.08 pF | no violator, no extrapolation | yes |
| tt_025C_1v80/path.xtalk.fault.min_spef_for_max | OpenSTA max 203.4 ps with the min SPEF, SPICE max 539.2 ps, -62.27 % | 10 % | yes |
| tt_025C_1v80/path.xtalk.max.limit.fast | -10.01 % of 539.2 ps | 10 % | yes |
| tt_025C_1v80/path.xtalk.max.limit.slow | +10.01 % of 539.2 ps | 10 % | yes |
| tt_025C_1v80/path.xtalk.min.limit.fast | -10.01 % of 170.8 ps | 10 % | yes |
| tt_025C_1v80/path.xtalk.min.limit.slow | +10.01 % of 170.8 ps | 10 % | yes |
| tt_025C_1v80/views.liberty_header.operating_voltage_off | Liberty operating_conditions voltage: written 1.5, corner 1.8 | 1.8 V | yes |
| tt_025C_1v80/views.liberty_header.rc_corner_off | Liberty comment rc_corner: written min, spec nom | rc_corner nom | yes |
| tt_025C_1v80/views.liberty_header.reference_liberty_off | Liberty comment reference_liberty: written sky130_fd_sc_hd__tt_100C_1v80.lib, spec sky130_fd_sc_hd__tt_025C_1v80.lib | reference_liberty sky130_fd_sc_hd__tt_025C_1v80.lib | yes |
| tt_025C_1v80/views.liberty_header.section_off | Liberty comment section: written ss, spec tt | section tt | yes |
| tt_025C_1v80/views.liberty_header.temperature_off | Liberty nom_temperature: written 100, expected 25.0; Liberty operating_conditions temperature: written 100, corner 25.0; Liberty comment temperature: written 100, spec 25.0 | temperature 25.0 | yes |
| tt_025C_1v80/views.liberty_header.vdd_off | Liberty nom_voltage: written 1.95, expected 1.8; Liberty operating_conditions voltage: written 1.95, corner 1.8; Liberty comment vdd: written 1.95, spec 1.8 | vdd 1.8 | yes |
| tt_025C_1v80/views.spef.c.other_rc | C of RC corner max: SPEF bus1 ground C 17.7097 fF, wire model (nom) 16.8481 fF | C of RC corner nom | yes |
| tt_025C_1v80/views.spef.playback.bound.high.line1 | +0.101 % of VDD at line 1 node bus1:4 (place 4), 843 ps, line 2 rising; lines +0.101, -7.74e-06, -7.74e-06, +1.85e-05 %; past the bound: line 1 | 0.1 % of VDD | yes |
| tt_025C_1v80/views.spef.playback.bound.high.line2 | +0.101 % of VDD at line 2 node bus2:4 (place 4), 843 ps, line 2 rising; lines +1.85e-05, +0.101, -7.74e-06, +1.85e-05 %; past the bound: line 2 | 0.1 % of VDD | yes |
| tt_025C_1v80/views.spef.playback.bound.high.line3 | +0.101 % of VDD at line 3 node bus3:4 (place 4), 843 ps, line 2 rising; lines +1.85e-05, -7.74e-06, +0.101, +1.85e-05 %; past the bound: line 3 | 0.1 % of VDD | yes |
| tt_025C_1v80/views.spef.playback.bound.high.line4 | +0.101 % of VDD at line 4 node bus4:4 (place 4), 843 ps, line 2 rising; lines +1.85e-05, -7.74e-06, -7.74e-06, +0.101 %; past the bound: line 4 | 0.1 % of VDD | yes |
| tt_025C_1v80/views.spef.playback.bound.low.line1 | -0.101 % of VDD at line 1 node bus1:4 (place 4), 843 ps, line 2 rising; lines -0.101, -7.74e-06, -7.74e-06, +1.85e-05 %; past the bound: line 1 | 0.1 % of VDD | yes |
| tt_025C_1v80/views.spef.playback.bound.low.line2 | -0.101 % of VDD at line 2 node bus2:4 (place 4), 843 ps, line 2 rising; lines +1.85e-05, -0.101, -7.74e-06, +1.85e-05 %; past the bound: line 2 | 0.1 % of VDD | yes |
| tt_025C_1v80/views.spef.playback.bound.low.line3 | -0.101 % of VDD at line 3 node bus3:4 (place 4), 843 ps, line 2 rising; lines +1.85e-05, -7.74e-06, -0.101, +1.85e-05 %; past the bound: line 3 | 0.1 % of VDD | yes |
| tt_025C_1v80/views.spef.playback.bound.low.line4 | -0.101 % of VDD at line 4 node bus4:4 (place 4), 843 ps, line 2 rising; lines +1.85e-05, -7.74e-06, -7.74e-06, -0.101 %; past the bound: line 4 | 0.1 % of VDD | yes |
| tt_025C_1v80/views.spef.playback.listed_once | the coupling bus2:1 u_drv1:Y is listed in *D_NET bus1 only | a coupling in both its nets | yes |
| tt_025C_1v80/views.spef.playback.misplaced.ground_coupling_swapped_node5 | -0.703 % of VDD at line 2 node bus2:5 (place 5), 101 ps, line 1 rising; lines -0.702, -0.703, -0.106, +0.039 %; past the bound: line 1, 2, 3 | 0.1 % of VDD | yes |
| tt_025C_1v80/views.spef.playback.misplaced.line1_to_line3 | +14.3 % of VDD at line 2 node u_rcv2:A (place 10), 513 ps, line 2 rising; lines -14, +14.3, +12.4, +2.02 %; past the bound: line 1, 2, 3, 4 | 0.1 % of VDD | yes |
| tt_025C_1v80/views.spef.playback.misplaced.mirrored | +1.27 % of VDD at line 4 node u_rcv4:A (place 10), 881 ps, line 3 rising; lines +1.27, +1.02, +1.02, +1.27 %; past the bound: line 1, 2, 3, 4 | 0.1 % of VDD | yes |
| tt_025C_1v80/views.spef.playback.misplaced.node_i_plus_1 | -1.74 % of VDD at line 4 node u_rcv4:A (place 10), 1334 ps, line 4 rising; lines -0.462, +1.67, +1.41, -1.74 %; past the bound: line 1, 2, 3, 4 | 0.1 % of VDD | yes |
| tt_025C_1v80/views.spef.playback.misplaced.res_wrong_nodes_line2 | +2.37 % of VDD at line 2 node bus2:5 (place 5), 511 ps, line 2 rising; lines +0.291, +2.37, +0.261, -0.0799 %; past the bound: line 1, 2, 3 | 0.1 % of VDD | yes |
| tt_025C_1v80/views.spef.playback.scale_misstated | +0.245 % of VDD at line 2 node u_rcv2:A (place 10), 625 ps, line 2 rising; lines +0.151, +0.245, +0.245, +0.151 %; past the bound: line 1, 2, 3, 4 | 0.1 % of VDD | yes |
| tt_025C_1v80/views.spef.r.rc_max | SPEF bus1 R 555.506 ohm, ngspice kit resistor at 25 C, rc nom 362.465 ohm (+53.258 %, bound 0.1 %) | 0.1 % | yes |
| tt_025C_1v80/views.spef.r.temperature_-40C | SPEF bus1 R 286.914 ohm, ngspice kit resistor at 25 C, rc nom 362.465 ohm (-20.844 %, bound 0.1 %) | 0.1 % | yes |
| tt_025C_1v80/views.spef.r.temperature_plus_1C | SPEF bus1 R 363.635 ohm, ngspice kit resistor at 25 C, rc nom 362.465 ohm (+0.323 %, bound 0.1 %) | 0.1 % | yes |
| tt_025C_1v80/views.spef_header.rc_corner_off | SPEF rc_corner min, spec pairs tt_025C_1v80 with nom | rc_corner nom | yes |
| tt_025C_1v80/views.spef_header.temperature_off | SPEF temperature 100, corner 25.0 | temperature 25.0 | yes |
| tt_025C_1v80/wrtp.fixedpoint.rewrite.replay_x-1 | 1092.227 mV | 3 mV | yes |
| tt_025C_1v80/wrtp.fixedpoint.rewrite.replay_x0 | 574.718 mV | 3 mV | yes |
| tt_025C_1v80/wrtp.twolevel.fault.dudt_dropped | 7 sweeps, last change 7.71 mV (stopped: two-level WR-TP of pattern 'single' (split current) did not converge: 7 sweeps (limit 7 sweeps), last change 7.71 mV (tol 1 mV)) | <= 6 sweeps | yes |
| tt_025C_1v80/wrtp.twolevel.fault.sign_flipped | 7 sweeps, last change 262 mV (stopped: two-level WR-TP of pattern 'single' (split current) did not converge: 7 sweeps (limit 7 sweeps), last change 261.7 mV (tol 1 mV)) | <= 6 sweeps | yes |
| tt_100C_1v80/job.gate.liberty.one_written_listed | Liberty judged: 54 of 54 figures met, 0 item(s) left out; on the unmet list but met now: tt_100C_1v80/left_out.sample.INV_X1.A->Y.rise | not met | yes |
| tt_100C_1v80/job.gate.liberty.one_written_listed.fault.either_list | the patched gate: met (Liberty judged: 54 of 54 figures met, 0 item(s) left out; on the unmet list but met now: tt_100C_1v80/left_out.sample.INV_X1.A->Y.rise) | the figure's test fails on the copy | yes |
| tt_100C_1v80/job.gate.publish.one_written_listed | exit 10, 0 file(s) published | exit 10, nothing published | yes |
| tt_100C_1v80/job.gate.publish.views_disagree | exit 10, 0 file(s) published | exit 10, nothing published | yes |
| tt_100C_1v80/job.gate.publish.wrtp_not_met | exit 10, 0 file(s) published | exit 10, nothing published | yes |
| tt_100C_1v80/job.gate.views_signed_off_listed | tt_100C_1v80/left_out.sample.views is on the unmet list, but the path is timed on every edge now | not met | yes |
| tt_100C_1v80/noise.glitch_past_margin | 0.7528 V | 0.7520 V | yes |
| tt_100C_1v80/noise.output_past_margin | 0.6101 V | 0.6095 V | yes |
| tt_100C_1v80/path.fault.max_for_min | +28.78 % against SPICE min 265.6 ps | 10 % | yes |
| tt_100C_1v80/path.fault.min_for_max | -21.58 % against SPICE max 337.7 ps | 10 % | yes |
| tt_100C_1v80/path.limits.max.fault.path_driver_inv_x1 | driver u_drv2 (INV_X1) load 0.1607 pF, max_capacitance 0.08 pF; u_rcv2/A past its max_transition 1.5 (1.68904); u_rcv3/A past its max_transition 1.5 (1.68904); u_drv2/Y past its max_transition 1.5 (1.68787); u_drv3/Y past its max_transition 1.5 (1.68787); u_drv2/Y past its max_capacitance 0.08 (0.160699); u_drv3/Y past its max_capacitance 0.08 (0.160699); u_drv1/Y past its max_capacitance 0.08 (0.095265); u_drv4/Y past its max_capacitance 0.08 (0.095265); max path u_drv2 (INV_X1) load 0.160699 pF outside its table 0.001 to 0.08 pF; max path u_rcv2 (INV_X1) input slew 1.68904 ns outside its table 0.01 to 1.5 ns; min path u_drv2 (INV_X1) load 0.160699 pF outside its table 0.001 to 0.08 pF | no violator, no extrapolation | yes |
| tt_100C_1v80/path.xtalk.fault.min_spef_for_max | OpenSTA max 197.2 ps with the min SPEF, SPICE max 517.7 ps, -61.91 % | 10 % | yes |
| tt_100C_1v80/path.xtalk.max.limit.fast | -10.01 % of 517.7 ps | 10 % | yes |
| tt_100C_1v80/path.xtalk.max.limit.slow | +10.01 % of 517.7 ps | 10 % | yes |
| tt_100C_1v80/path.xtalk.min.limit.fast | -10.01 % of 175.8 ps | 10 % | yes |
| tt_100C_1v80/path.xtalk.min.limit.slow | +10.01 % of 175.8 ps | 10 % | yes |
| tt_100C_1v80/views.liberty_header.operating_voltage_off | Liberty operating_conditions voltage: written 1.5, corner 1.8 | 1.8 V | yes |
| tt_100C_1v80/views.liberty_header.rc_corner_off | Liberty comment rc_corner: written min, spec nom | rc_corner nom | yes |
| tt_100C_1v80/views.liberty_header.reference_liberty_off | Liberty comment reference_liberty: written sky130_fd_sc_hd__tt_025C_1v80.lib, spec sky130_fd_sc_hd__tt_100C_1v80.lib | reference_liberty sky130_fd_sc_hd__tt_100C_1v80.lib | yes |
| tt_100C_1v80/views.liberty_header.section_off | Liberty comment section: written ss, spec tt | section tt | yes |
| tt_100C_1v80/views.liberty_header.temperature_off | Liberty nom_temperature: written 25, expected 100.0; Liberty operating_conditions temperature: written 25, corner 100.0; Liberty comment temperature: written 25, spec 100.0 | temperature 100.0 | yes |
| tt_100C_1v80/views.liberty_header.vdd_off | Liberty nom_voltage: written 1.95, expected 1.8; Liberty operating_conditions voltage: written 1.95, corner 1.8; Liberty comment vdd: written 1.95, spec 1.8 | vdd 1.8 | yes |
| tt_100C_1v80/views.spef.c.other_rc | C of RC corner max: SPEF bus1 ground C 17.7097 fF, wire model (nom) 16.8481 fF | C of RC corner nom | yes |
| tt_100C_1v80/views.spef.r.rc_max | SPEF bus1 R 690.942 ohm, ngspice kit resistor at 100 C, rc nom 450.837 ohm (+53.258 %, bound 0.1 %) | 0.1 % | yes |
| tt_100C_1v80/views.spef.r.temperature_-40C | SPEF bus1 R 286.914 ohm, ngspice kit resistor at 100 C, rc nom 450.837 ohm (-36.360 %, bound 0.1 %) | 0.1 % | yes |
| tt_100C_1v80/views.spef.r.temperature_plus_1C | SPEF bus1 R 452.024 ohm, ngspice kit resistor at 100 C, rc nom 450.837 ohm (+0.263 %, bound 0.1 %) | 0.1 % | yes |
| tt_100C_1v80/views.spef_header.rc_corner_off | SPEF rc_corner min, spec pairs tt_100C_1v80 with nom | rc_corner nom | yes |
| tt_100C_1v80/views.spef_header.temperature_off | SPEF temperature 25, corner 100.0 | temperature 100.0 | yes |
| views.liberty_header.current_unit_off | Liberty current_unit: written 1uA, kit header 1mA | written = kit header / spec | yes |
| views.liberty_header.default_max_transition_off | Liberty default_max_transition: written 1.2, expected 1.5 | written = kit header / spec | yes |
| views.liberty_header.input_threshold_pct_fall_off | Liberty input_threshold_pct_fall: written 40.0, kit header 50.0 | written = kit header / spec | yes |
| views.liberty_header.nom_temperature_off | Liberty nom_temperature: written 26.0, expected 25.0 | written = kit header / spec | yes |
| views.liberty_header.slew_derate_from_library_off | Liberty slew_derate_from_library: written 0.5, expected 1.0 | written = kit header / spec | yes |
| views.liberty_header.slew_lower_threshold_pct_rise_off | Liberty slew_lower_threshold_pct_rise: written 10.0, kit header 20.0 | written = kit header / spec | yes |
| views.liberty_header.time_unit_off | Liberty time_unit: written 1ps, kit header 1ns | written = kit header / spec | yes |
| views.sdc.clock_period_off | SDC clock_period: written 2.002001, spec 2.0 | written = spec | yes |
| views.sdc.early_off | SDC derate_early: written 0.950951, spec 0.95 | written = spec | yes |
| views.sdc.input_transition_off | SDC input_transition: written 0.050051, spec 0.05 | written = spec | yes |
| views.sdc.late_off | SDC derate_late: written 1.051051, spec 1.05 | written = spec | yes |
| views.sdc.max_capacitance_written | SDC max_capacitance: written 0.08, spec: none (each output's Liberty limit) | no set_max_capacitance | yes |
| views.sdc.max_transition_off | SDC max_transition: written 1.501501, spec 1.5 | written = spec | yes |
| views.sdc.output_load_off | SDC output_load: written 0.005006, spec 0.005 | written = spec | yes |
| views.spef.c.bound.high | C x 1.001010: ['SPEF bus1 ground C 16.8652 fF, wire model (nom) 16.8481 fF'] | 0.1 % | yes |
| views.spef.c.bound.low | C x 0.998990: ['SPEF bus1 ground C 16.8311 fF, wire model (nom) 16.8481 fF'] | 0.1 % | yes |
| views.spef.r.bound.high | R x 1.001010: ['SPEF bus1 R 362.831 ohm, ngspice 362.465 ohm (+0.101 %, bound 0.1 %)'] | 0.1 % | yes |
| views.spef.r.bound.low | R x 0.998990: ['SPEF bus1 R 362.099 ohm, ngspice 362.465 ohm (-0.101 %, bound 0.1 %)'] | 0.1 % | yes |
| views.sta.function_unknown_pin | OpenSTA read_check.tcl in read_check-xdlrngvl: exit -11: Warning 1130: badfn.lib line 258, function references unknown port C. | no OpenSTA message, exit 0 | yes |
| views.sta.one_unannotated_driver | OpenSTA: 1 unannotated and 0 partially unannotated drivers with one.spef: | 0 unannotated drivers | yes |
| views.sta.short_table_row | OpenSTA read_check.tcl in read_check-7a4bk0zx: exit 0: Warning 1259: short.lib line 84, cell_rise row has 9 columns but axis has 10. | no OpenSTA message | yes |
| views.yosys.no_area | Yosys: no 'Chip area' in stat -liberty: noarea.lib gives its cells no area (yosys.log) | a known chip area | yes |
| views.yosys.no_buffer | Yosys mapping onto nobuf2.lib (yosys.log): exit 1: ERROR: ABC failed with status B | no ABC library complaint | yes |
| windows.bus.settle_tolerance | 9.045 mV below the rest level: bus_full.sp: pattern 'single', line 4 (quiet line back to its rest level), edge rise: not settled at 1.494e-09 s: far end -9.0 mV from its rail (tolerance 9.0 mV, 0.5 % of VDD): window 1.446e-09 s too | 9.000 mV | yes |
| windows.bus.window_too_short | bus_full.sp: pattern 'opposite', line 3 (switching line), edge rise: not settled at 1.079e-09 s: far end -9.1 mV from its rail (tolerance 9.0 mV, 0.5 % of VDD): window 1.031e-09 s too short | within 0.5 % of VDD at the end of a 1.031 ns window | yes |
| windows.char.window_at_prediction | 0.9 x the predicted 4.295 ns: char_INV_X1_A.sp: Y did not settle (rise) at slew 0.01 ns, load 0.08 pF: 1.5846 V at the end of the window, rail 1.6 V (window too short) | within 0.5 % of VDD of the rail before the next edge | yes |
| windows.heldout.settle_tolerance | 18.090 mV from a rail | 18.0 mV | yes |
| wire.c.bound.high | x 1.10010 | 10 % | yes |
| wire.c.bound.low | x 0.89990 | 10 % | yes |
| wire.c.fieldsolve.coax_b3a.exact.bound.high | 5.165267680256201e-17 | 0.02 | yes |
| wire.c.fieldsolve.coax_b3a.exact.bound.low | 4.962509579515571e-17 | 0.02 | yes |
| wire.c.fieldsolve.coax_b3a.exact.factor_0.5 | x 0.5 | 0.02 | yes |
| wire.c.fieldsolve.coax_b3a.exact.factor_2 | x 2 | 0.02 | yes |
| wire.c.fieldsolve.layered.parallel.bound.high | 1.1023474861423291e-16 | 1e-06 | yes |
| wire.c.fieldsolve.layered.parallel.bound.low | 1.1023452792448709e-16 | 1e-06 | yes |
| wire.c.fieldsolve.layered.parallel.factor_0.5 | x 0.5 | 1e-06 | yes |
| wire.c.fieldsolve.layered.parallel.factor_2 | x 2 | 1e-06 | yes |
| wire.c.fieldsolve.layered.series.bound.high | 1.0009091894430089e-16 | 1e-06 | yes |
| wire.c.fieldsolve.layered.series.bound.low | 1.0009071856248174e-16 | 1e-06 | yes |
| wire.c.fieldsolve.layered.series.factor_0.5 | x 0.5 | 1e-06 | yes |
| wire.c.fieldsolve.layered.series.factor_2 | x 2 | 1e-06 | yes |
| wire.c.fieldsolve.line_w1t1h1.sakurai_tamaru.bound.high | 3.742467297372944e-17 | 0.07 | yes |
| wire.c.fieldsolve.line_w1t1h1.sakurai_tamaru.bound.low | 3.252341074739056e-17 | 0.07 | yes |
| wire.c.fieldsolve.line_w1t1h1.sakurai_tamaru.factor_0.5 | x 0.5 | 0.07 | yes |
| wire.c.fieldsolve.line_w1t1h1.sakurai_tamaru.factor_2 | x 2 | 0.07 | yes |
| wire.c.fieldsolve.met1.convergence.bound | 0.010010000000000286 | 0.01 | yes |
| wire.c.fieldsolve.met1.inner_over_isolated.openrcx_max.bound.high | 0.22736698254751497 | 0.1 | yes |
| wire.c.fieldsolve.met1.inner_over_isolated.openrcx_max.bound.low | 0.1859899532719832 | 0.1 | yes |
| wire.c.fieldsolve.met1.inner_over_isolated.openrcx_max.factor_0.5 | x 0.5 | 0.1 | yes |
| wire.c.fieldsolve.met1.inner_over_isolated.openrcx_max.factor_2 | x 2 | 0.1 | yes |
| wire.c.fieldsolve.met1.inner_over_isolated.openrcx_min.bound.high | 0.2232212579115384 | 0.1 | yes |
| wire.c.fieldsolve.met1.inner_over_isolated.openrcx_min.bound.low | 0.182598681933091 | 0.1 | yes |
| wire.c.fieldsolve.met1.inner_over_isolated.openrcx_min.factor_0.5 | x 0.5 | 0.1 | yes |
| wire.c.fieldsolve.met1.inner_over_isolated.openrcx_min.factor_2 | x 2 | 0.1 | yes |
| wire.c.fieldsolve.met1.inner_over_isolated.openrcx_nom.bound.high | 0.22466489444917373 | 0.1 | yes |
| wire.c.fieldsolve.met1.inner_over_isolated.openrcx_nom.bound.low | 0.18377960050432818 | 0.1 | yes |
| wire.c.fieldsolve.met1.inner_over_isolated.openrcx_nom.factor_0.5 | x 0.5 | 0.1 | yes |
| wire.c.fieldsolve.met1.inner_over_isolated.openrcx_nom.factor_2 | x 2 | 0.1 | yes |
| wire.c.fieldsolve.met1.sign_rules.diagonal_negative | C[1,1] = -2.7e-16 | Maxwell signs | yes |
| wire.c.fieldsolve.met1.sign_rules.off_diagonal_positive | C[0,3] = 1e-30 | Maxwell signs | yes |
| wire.c.fieldsolve.met1.sign_rules.row_sum_negative | C[1,1] = 2.55e-16 | Maxwell signs | yes |
| wire.c.fieldsolve.met1.symmetry.bound | 1.0009998573732865e-09 | 1e-09 | yes |
| wire.c.fieldsolve.strip_w10h.hammerstad_jensen.bound.high | 4.505092488830717e-16 | 0.005 | yes |
| wire.c.fieldsolve.strip_w10h.hammerstad_jensen.bound.low | 4.460221094346913e-16 | 0.005 | yes |
| wire.c.fieldsolve.strip_w10h.hammerstad_jensen.factor_0.5 | x 0.5 | 0.005 | yes |
| wire.c.fieldsolve.strip_w10h.hammerstad_jensen.factor_2 | x 2 | 0.005 | yes |
| wire.c.magic_style_gate | magic_extract: asked for style ngspice(nokit), runs/20261218-000537-tests-5325-ib98tedh/rc-corners/bad-style/b | the .ext header names the style asked for | yes |
| wire.c.max.line1-2.coupling.x0.5 | coupling x 0.5: -32.0 % | 10 % | yes |
| wire.c.max.line1-2.coupling.x2 | coupling x 2: +171.8 % | 10 % | yes |
| wire.c.max.line1.ground.x0.5 | ground x 0.5: -41.7 % | 10 % | yes |
| wire.c.max.line1.ground.x2 | ground x 2: +133.3 % | 10 % | yes |
| wire.c.max.line2-3.coupling.x0.5 | coupling x 0.5: -32.0 % | 10 % | yes |
| wire.c.max.line2-3.coupling.x2 | coupling x 2: +171.8 % | 10 % | yes |
| wire.c.max.line2.ground.x0.5 | ground x 0.5: -51.3 % | 10 % | yes |
| wire.c.max.line2.ground.x2 | ground x 2: +94.7 % | 10 % | yes |
| wire.c.max.line3-4.coupling.x0.5 | coupling x 0.5: -32.0 % | 10 % | yes |
| wire.c.max.line3-4.coupling.x2 | coupling x 2: +171.8 % | 10 % | yes |
| wire.c.max.line3.ground.x0.5 | ground x 0.5: -51.3 % | 10 % | yes |
| wire.c.max.line3.ground.x2 | ground x 2: +94.7 % | 10 % | yes |
| wire.c.max.line4.ground.x0.5 | ground x 0.5: -41.7 % | 10 % | yes |
| wire.c.max.line4.ground.x2 | ground x 2: +133.3 % | 10 % | yes |
| wire.c.min.line1-2.coupling.x0.5 | coupling x 0.5: -38.2 % | 10 % | yes |
| wire.c.min.line1-2.coupling.x2 | coupling x 2: +147.3 % | 10 % | yes |
| wire.c.min.line1.ground.x0.5 | ground x 0.5: -41.9 % | 10 % | yes |
| wire.c.min.line1.ground.x2 | ground x 2: +132.6 % | 10 % | yes |
| wire.c.min.line2-3.coupling.x0.5 | coupling x 0.5: -38.2 % | 10 % | yes |
| wire.c.min.line2-3.coupling.x2 | coupling x 2: +147.3 % | 10 % | yes |
| wire.c.min.line2.ground.x0.5 | ground x 0.5: -52.2 % | 10 % | yes |
| wire.c.min.line2.ground.x2 | ground x 2: +91.2 % | 10 % | yes |
| wire.c.min.line3-4.coupling.x0.5 | coupling x 0.5: -38.2 % | 10 % | yes |
| wire.c.min.line3-4.coupling.x2 | coupling x 2: +147.3 % | 10 % | yes |
| wire.c.min.line3.ground.x0.5 | ground x 0.5: -52.2 % | 10 % | yes |
| wire.c.min.line3.ground.x2 | ground x 2: +91.2 % | 10 % | yes |
| wire.c.min.line4.ground.x0.5 | ground x 0.5: -41.9 % | 10 % | yes |
| wire.c.min.line4.ground.x2 | ground x 2: +132.6 % | 10 % | yes |
| wire.c.nom.line1-2.coupling.x0.5 | coupling x 0.5: -46.5 % | 10 % | yes |
| wire.c.nom.line1-2.coupling.x2 | coupling x 2: +113.9 % | 10 % | yes |
| wire.c.nom.line1.ground.x0.5 | ground x 0.5: -41.8 % | 10 % | yes |
| wire.c.nom.line1.ground.x2 | ground x 2: +132.8 % | 10 % | yes |
| wire.c.nom.line2-3.coupling.x0.5 | coupling x 0.5: -46.5 % | 10 % | yes |
| wire.c.nom.line2-3.coupling.x2 | coupling x 2: +113.9 % | 10 % | yes |
| wire.c.nom.line2.ground.x0.5 | ground x 0.5: -51.9 % | 10 % | yes |
| wire.c.nom.line2.ground.x2 | ground x 2: +92.4 % | 10 % | yes |
| wire.c.nom.line3-4.coupling.x0.5 | coupling x 0.5: -46.5 % | 10 % | yes |
| wire.c.nom.line3-4.coupling.x2 | coupling x 2: +113.9 % | 10 % | yes |
| wire.c.nom.line3.ground.x0.5 | ground x 0.5: -51.9 % | 10 % | yes |
| wire.c.nom.line3.ground.x2 | ground x 2: +92.4 % | 10 % | yes |
| wire.c.nom.line4.ground.x0.5 | ground x 0.5: -41.8 % | 10 % | yes |
| wire.c.nom.line4.ground.x2 | ground x 2: +132.8 % | 10 % | yes |
| wire.c.nom.magic_ground_inner_over_outer | Magic 0.160, OpenRCX 0.339, field solve 0.410 | 10 % | yes |
| wire.c.openrcx.log_gate | [WARNING RCX-0114] Net 4 bus4 does not start from an iterm or a bterm. | no [ERROR]/[WARNING] | yes |
| wire.c.openrcx.threshold_gate | log: coupling threshold 0.1 fF | 0 fF | yes |
| wire.l.bound.high | L x 1.01001 | 1 % | yes |
| wire.l.bound.low | L x 0.98999 | 1 % | yes |
| wire.l.factor_0.5 | L x 0.5 | 1 % | yes |
| wire.l.factor_2 | L x 2 | 1 % | yes |
| wire.r_t.bound.high | R x 1.0010010 | 0.1 % | yes |
| wire.r_t.bound.low | R x 0.9989990 | 0.1 % | yes |
| wire.r_t.tnom_unaccounted | model (tref 30 C) vs ngspice at TNOM 27 C: 1.194 % at -40 C, 0.959 % at 25 C, 0.784 % at 100 C, 0.739 % at 125 C | 0.1 % | yes |
| wire.rc_corner.max.just_past | nominal x 0.999 | >= nominal | yes |
| wire.rc_corner.max.openrcx_max | OpenRCX max totals [0.1578, 0.2178, 0.2178, 0.1578] fF/um, nominal [0.169, 0.2447, 0.2447, 0.169] | >= nominal on every line | yes |
| wire.rc_corner.min.just_past | nominal x 1.001 | <= nominal | yes |
| wire.rc_corner.min.magic_lrlc | Magic ngspice(lrlc) totals [0.1657, 0.2596, 0.2596, 0.1657] fF/um, nominal [0.169, 0.2447, 0.2447, 0.169] | <= nominal on every line | yes |
| wrtp.fixedpoint.current.inductive_x-1 | 50.797 mV | 3 mV | yes |
| wrtp.fixedpoint.current.inductive_x0 | 25.463 mV | 3 mV | yes |
| wrtp.fixedpoint.voltage.inductive_x-1 | 61.027 mV | 3 mV | yes |
| wrtp.fixedpoint.voltage.inductive_x0 | 30.608 mV | 3 mV | yes |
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
| wrtp.opposite.compare.delay_shift | shift 5.220 ps | 4.742 ps | yes |
| wrtp.opposite.compare.glitch_offset | offset -39.60 mV | 36.00 mV | yes |
| wrtp.same_point.x-1.1 | 3.300 mV | 3 mV | yes |
| wrtp.same_point.x1.1 | 3.300 mV | 3 mV | yes |
| wrtp.single.compare.delay_shift | shift 3.535 ps | 3.198 ps | yes |
| wrtp.single.compare.glitch_offset | offset -39.60 mV | 36.00 mV | yes |
| wrtp.stop.growing.4 | 4 growing sweeps | 4 in a row | yes |
| wrtp.stop.runaway.x1.01 | 1.8180 V | 1.8000 V | yes |
| wrtp.twolevel.sweeps.n6.c1.01 | 6 sweeps, last change 1.01 mV | <= 6 sweeps | yes |
| wrtp.twolevel.sweeps.n7.c0.99 | 7 sweeps, last change 0.99 mV | <= 6 sweeps | yes |

</details>

# Six named corners: the bus, its SPEF and the cells' Liberty at every corner

Written by `partivolt report` from the figures record of the last test session (`bash scripts/test.sh`). Ids are `<corner>/<figure>`; the unmet list is `unmet.toml`.

## Summary

| corner | RC | worst held-out (of allowance) | worst kit median | WR-TP sweeps (single / opposite) | path max | path min |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | nom | NAND2_X1_LVT.B->Y.rise_transition: -3.56 % (-1.88 ps of 52.87 ps), 0.71 of the allowance | INV_X4.A->Y.cell_rise: 33.14 % | 6 / 6 | - | - |
| tt_100C_1v80 | nom | NAND2_X1.A->Y.rise_transition: +2.19 % (+2.68 ps of 122.39 ps), 0.44 of the allowance | BUF_X1.A->X.cell_fall: 23.23 % | 6 / 6 | - | - |
| ss_n40C_1v60 | max | INV_X1.A->Y.fall_transition: +2.38 % (+6.57 ps of 276.30 ps), 0.48 of the allowance | BUF_X1.A->X.cell_rise: 34.75 % | 6 / 6 | - | - |
| ss_100C_1v60 | max | NAND2_X1.A->Y.cell_rise: -3.09 % (-4.95 ps of 159.95 ps), 0.62 of the allowance | BUF_X1.A->X.cell_fall: 33.66 % | 6 / 6 | - | - |
| ff_n40C_1v95 | min | INV_X1.A->Y.cell_fall: -4.82 % (-1.47 ps of 30.50 ps), 0.73 of the allowance | NAND2_X1.A->Y.cell_fall: 25.85 % | 6 / 6 | - | - |
| ff_100C_1v95 | min | INV_X1.A->Y.cell_fall: -3.47 % (-4.70 ps of 135.48 ps), 0.69 of the allowance | NAND2_X1.A->Y.cell_fall: 23.26 % | 6 / 6 | - | - |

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
| single | 6 sweeps | -0.098 ps at line2.fall, 0.005 of the bound | -0.196 ps at line2.fall, 0.006 of the bound | +0.080 mV at line1.rise, 0.002 of the bound |
| opposite | 6 sweeps | -0.140 ps at line1.rise, 0.005 of the bound | +0.039 ps at line1.fall, 0.004 of the bound | +0.182 mV at line4.fall, 0.005 of the bound |

### Liberty: held-out points and the kit's tables

| errors (signed, %) | points | median | worst | histogram |
|---|---|---|---|---|
| held-out (every arc and table) | 560 | -0.05 % | -15.45 % | [tt_025C_1v80-heldout.png](corners/tt_025C_1v80-heldout.png) |
| against the kit's tables | 2016 | -6.37 % (median \|error\| 6.76 %) | -1850.00 % | [tt_025C_1v80-kitref.png](corners/tt_025C_1v80-kitref.png) |

| arc | entry | worst held-out (5 % or 2 ps) | median against the kit (25 %) |
|---|---|---|---|
| BUF_X1.A->X | cell_fall | -1.62 % (-1.86 ps of 114.63 ps), 0.32 of the allowance | 22.15 % |
| BUF_X1.A->X | cell_rise | -1.54 % (-1.41 ps of 91.24 ps), 0.31 of the allowance | 14.65 % |
| BUF_X1.A->X | fall_transition | +1.79 % (+0.26 ps of 14.29 ps), 0.13 of the allowance | 7.62 % |
| BUF_X1.A->X | rise_transition | +0.65 % (+0.18 ps of 28.41 ps), 0.09 of the allowance | 12.42 % |
| BUF_X1_LVT.A->X | cell_fall | -0.82 % (-1.30 ps of 157.31 ps), 0.16 of the allowance | - |
| BUF_X1_LVT.A->X | cell_rise | -0.72 % (-1.22 ps of 169.44 ps), 0.14 of the allowance | - |
| BUF_X1_LVT.A->X | fall_transition | +0.33 % (+0.22 ps of 66.18 ps), 0.07 of the allowance | - |
| BUF_X1_LVT.A->X | rise_transition | -0.52 % (-0.20 ps of 38.97 ps), 0.10 of the allowance | - |
| INV_X1.A->Y | cell_fall | -2.79 % (-4.11 ps of 147.73 ps), 0.56 of the allowance | 6.96 % |
| INV_X1.A->Y | cell_rise | -2.53 % (-5.40 ps of 213.31 ps), 0.51 of the allowance | 10.44 % |
| INV_X1.A->Y | fall_transition | -1.93 % (-2.43 ps of 126.01 ps), 0.39 of the allowance | 4.54 % |
| INV_X1.A->Y | rise_transition | -1.93 % (-3.43 ps of 177.42 ps), 0.39 of the allowance | 2.57 % |
| INV_X1_LVT.A->Y | cell_fall | -2.88 % (-1.36 ps of 47.29 ps), 0.58 of the allowance | - |
| INV_X1_LVT.A->Y | cell_rise | -1.73 % (-1.43 ps of 82.58 ps), 0.35 of the allowance | - |
| INV_X1_LVT.A->Y | fall_transition | -1.82 % (-0.87 ps of 47.87 ps), 0.36 of the allowance | - |
| INV_X1_LVT.A->Y | rise_transition | -2.13 % (-1.62 ps of 76.35 ps), 0.43 of the allowance | - |
| INV_X4.A->Y | cell_fall | -2.53 % (-1.43 ps of 56.57 ps), 0.51 of the allowance | 11.07 % |
| INV_X4.A->Y | cell_rise | -2.34 % (-0.95 ps of 40.78 ps), 0.47 of the allowance | 33.14 % (no (unmet list)) |
| INV_X4.A->Y | fall_transition | -1.84 % (-0.80 ps of 43.51 ps), 0.37 of the allowance | 7.17 % |
| INV_X4.A->Y | rise_transition | +1.88 % (+2.28 ps of 121.44 ps), 0.38 of the allowance | 8.25 % |
| INV_X4_LVT.A->Y | cell_fall | -3.39 % (-4.02 ps of 118.61 ps), 0.68 of the allowance | - |
| INV_X4_LVT.A->Y | cell_rise | -2.26 % (-4.31 ps of 190.94 ps), 0.45 of the allowance | - |
| INV_X4_LVT.A->Y | fall_transition | -2.01 % (-2.01 ps of 100.02 ps), 0.40 of the allowance | - |
| INV_X4_LVT.A->Y | rise_transition | -3.03 % (-1.63 ps of 53.66 ps), 0.61 of the allowance | - |
| NAND2_X1.A->Y | cell_fall | -2.09 % (-6.22 ps of 298.36 ps), 0.42 of the allowance | 4.81 % |
| NAND2_X1.A->Y | cell_rise | -2.02 % (-6.71 ps of 331.85 ps), 0.40 of the allowance | 18.00 % |
| NAND2_X1.A->Y | fall_transition | +1.84 % (+1.14 ps of 61.60 ps), 0.37 of the allowance | 2.94 % |
| NAND2_X1.A->Y | rise_transition | +1.85 % (+1.28 ps of 69.18 ps), 0.37 of the allowance | 5.85 % |
| NAND2_X1.B->Y | cell_fall | -1.87 % (-0.83 ps of 44.52 ps), 0.37 of the allowance | 2.95 % |
| NAND2_X1.B->Y | cell_rise | -1.94 % (-6.65 ps of 342.48 ps), 0.39 of the allowance | 16.33 % |
| NAND2_X1.B->Y | fall_transition | +0.94 % (+0.58 ps of 61.18 ps), 0.19 of the allowance | 2.65 % |
| NAND2_X1.B->Y | rise_transition | +1.44 % (+1.07 ps of 74.58 ps), 0.29 of the allowance | 6.09 % |
| NAND2_X1_LVT.A->Y | cell_fall | -2.43 % (-4.50 ps of 185.17 ps), 0.49 of the allowance | - |
| NAND2_X1_LVT.A->Y | cell_rise | -2.23 % (-5.22 ps of 234.06 ps), 0.45 of the allowance | - |
| NAND2_X1_LVT.A->Y | fall_transition | +1.71 % (+4.96 ps of 290.17 ps), 0.34 of the allowance | - |
| NAND2_X1_LVT.A->Y | rise_transition | -2.61 % (-1.26 ps of 48.29 ps), 0.52 of the allowance | - |
| NAND2_X1_LVT.B->Y | cell_fall | -2.32 % (-3.86 ps of 166.20 ps), 0.46 of the allowance | - |
| NAND2_X1_LVT.B->Y | cell_rise | -2.02 % (-4.93 ps of 244.05 ps), 0.40 of the allowance | - |
| NAND2_X1_LVT.B->Y | fall_transition | +1.57 % (+0.48 ps of 30.69 ps), 0.24 of the allowance | - |
| NAND2_X1_LVT.B->Y | rise_transition | -3.56 % (-1.88 ps of 52.87 ps), 0.71 of the allowance | - |
| NOR2_X1.A->Y | cell_fall | -1.88 % (-0.67 ps of 35.63 ps), 0.33 of the allowance | 1.84 % |
| NOR2_X1.A->Y | cell_rise | -0.85 % (-0.53 ps of 62.09 ps), 0.17 of the allowance | 14.42 % |
| NOR2_X1.A->Y | fall_transition | -1.24 % (-0.70 ps of 56.34 ps), 0.25 of the allowance | 1.98 % |
| NOR2_X1.A->Y | rise_transition | +1.30 % (+0.52 ps of 39.76 ps), 0.26 of the allowance | 2.95 % |
| NOR2_X1.B->Y | cell_fall | -1.88 % (-1.28 ps of 67.88 ps), 0.38 of the allowance | 2.65 % |
| NOR2_X1.B->Y | cell_rise | -1.54 % (-0.79 ps of 51.45 ps), 0.31 of the allowance | 12.88 % |
| NOR2_X1.B->Y | fall_transition | -1.31 % (-0.70 ps of 53.37 ps), 0.26 of the allowance | 2.10 % |
| NOR2_X1.B->Y | rise_transition | -3.15 % (-1.56 ps of 49.69 ps), 0.63 of the allowance | 3.31 % |
| NOR2_X1_LVT.A->Y | cell_fall | -2.63 % (-1.29 ps of 48.97 ps), 0.53 of the allowance | - |
| NOR2_X1_LVT.A->Y | cell_rise | -1.02 % (-1.80 ps of 176.55 ps), 0.20 of the allowance | - |
| NOR2_X1_LVT.A->Y | fall_transition | +1.89 % (+3.93 ps of 207.33 ps), 0.38 of the allowance | - |
| NOR2_X1_LVT.A->Y | rise_transition | +0.69 % (+4.50 ps of 657.29 ps), 0.14 of the allowance | - |
| NOR2_X1_LVT.B->Y | cell_fall | -3.13 % (-2.39 ps of 76.55 ps), 0.63 of the allowance | - |
| NOR2_X1_LVT.B->Y | cell_rise | -1.84 % (-3.24 ps of 176.48 ps), 0.37 of the allowance | - |
| NOR2_X1_LVT.B->Y | fall_transition | +2.02 % (+4.01 ps of 198.00 ps), 0.40 of the allowance | - |
| NOR2_X1_LVT.B->Y | rise_transition | -1.83 % (-1.72 ps of 94.08 ps), 0.37 of the allowance | - |

- pin capacitance against AC (10 %): 14 of 14 met
- function by simulation (truth table): 10 of 10 met
- timing sense by simulation: 14 of 14 met
- views against the spec and read by OpenSTA: 5 of 5 met

### Path: OpenSTA against transistor level

| figure | measured | bound | met |
|---|---|---|---|
| path.max.coupling_grounded | OpenSTA 649.9 ps, SPICE 643.4 ps, +1.01 % | 10 % | yes |
| path.min.coupling_grounded | OpenSTA 484.3 ps, SPICE 481.5 ps, +0.59 % | 10 % | yes |
| path.xtalk.max | OpenSTA 1189.9 ps (k_max 2.378), SPICE 1193.5 ps (opposite/in_fall), -0.30 %; calibration 150 um: k_max 2.363, k_min 0.073; 600 um: k_max 2.393, k_min 0.063 | 10 % | yes |
| path.xtalk.min | OpenSTA 214.7 ps (k_min 0.068), SPICE 214.8 ps (same/in_rise), -0.04 %; calibration 150 um: k_max 2.363, k_min 0.073; 600 um: k_max 2.393, k_min 0.063 | 10 % | yes |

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
| single | 6 sweeps | -0.074 ps at line2.fall, 0.004 of the bound | -0.117 ps at line2.fall, 0.004 of the bound | +0.085 mV at line1.rise, 0.002 of the bound |
| opposite | 6 sweeps | -0.207 ps at line3.rise, 0.007 of the bound | -0.094 ps at line3.fall, 0.005 of the bound | +0.087 mV at line4.fall, 0.002 of the bound |

### Liberty: held-out points and the kit's tables

| errors (signed, %) | points | median | worst | histogram |
|---|---|---|---|---|
| held-out (every arc and table) | 160 | +0.00 % | +2.19 % | [tt_100C_1v80-heldout.png](corners/tt_100C_1v80-heldout.png) |
| against the kit's tables | 896 | -5.86 % (median \|error\| 6.61 %) | -64.71 % | [tt_100C_1v80-kitref.png](corners/tt_100C_1v80-kitref.png) |

| arc | entry | worst held-out (5 % or 2 ps) | median against the kit (25 %) |
|---|---|---|---|
| BUF_X1.A->X | cell_fall | -1.15 % (-1.35 ps of 117.49 ps), 0.23 of the allowance | 23.23 % |
| BUF_X1.A->X | cell_rise | -1.41 % (-1.55 ps of 109.67 ps), 0.28 of the allowance | 16.21 % |
| BUF_X1.A->X | fall_transition | -0.73 % (-0.38 ps of 51.64 ps), 0.15 of the allowance | 6.29 % |
| BUF_X1.A->X | rise_transition | -0.64 % (-0.42 ps of 64.88 ps), 0.13 of the allowance | 15.94 % |
| INV_X1.A->Y | cell_fall | -1.98 % (-1.15 ps of 58.00 ps), 0.40 of the allowance | 5.17 % |
| INV_X1.A->Y | cell_rise | -2.08 % (-1.42 ps of 68.15 ps), 0.42 of the allowance | 10.99 % |
| INV_X1.A->Y | fall_transition | -1.52 % (-0.65 ps of 43.11 ps), 0.30 of the allowance | 5.36 % |
| INV_X1.A->Y | rise_transition | -1.73 % (-1.05 ps of 60.63 ps), 0.35 of the allowance | 2.06 % |
| NAND2_X1.A->Y | cell_fall | -1.71 % (-0.74 ps of 43.08 ps), 0.34 of the allowance | 4.41 % |
| NAND2_X1.A->Y | cell_rise | -2.05 % (-0.78 ps of 37.91 ps), 0.39 of the allowance | 18.56 % |
| NAND2_X1.A->Y | fall_transition | +1.95 % (+2.48 ps of 127.13 ps), 0.39 of the allowance | 2.57 % |
| NAND2_X1.A->Y | rise_transition | +2.19 % (+2.68 ps of 122.39 ps), 0.44 of the allowance | 5.21 % |
| NAND2_X1.B->Y | cell_fall | -1.43 % (-0.81 ps of 56.47 ps), 0.29 of the allowance | 3.07 % |
| NAND2_X1.B->Y | cell_rise | -1.76 % (-1.06 ps of 60.11 ps), 0.35 of the allowance | 17.66 % |
| NAND2_X1.B->Y | fall_transition | +1.14 % (+1.43 ps of 125.29 ps), 0.23 of the allowance | 2.43 % |
| NAND2_X1.B->Y | rise_transition | +1.96 % (+2.49 ps of 127.07 ps), 0.39 of the allowance | 4.02 % |

- pin capacitance against AC (10 %): 4 of 4 met
- function by simulation (truth table): 3 of 3 met
- timing sense by simulation: 4 of 4 met
- views against the spec and read by OpenSTA: 5 of 5 met

### Path: OpenSTA against transistor level

| figure | measured | bound | met |
|---|---|---|---|
| path.max.coupling_grounded | OpenSTA 621.2 ps, SPICE 615.8 ps, +0.88 % | 10 % | yes |
| path.min.coupling_grounded | OpenSTA 503.0 ps, SPICE 498.6 ps, +0.88 % | 10 % | yes |
| path.xtalk.max | OpenSTA 1138.7 ps (k_max 2.376), SPICE 1141.3 ps (opposite/in_fall), -0.23 %; calibration 150 um: k_max 2.374, k_min 0.070; 600 um: k_max 2.377, k_min 0.063 | 10 % | yes |
| path.xtalk.min | OpenSTA 223.7 ps (k_min 0.066), SPICE 223.2 ps (same/in_rise), +0.20 %; calibration 150 um: k_max 2.374, k_min 0.070; 600 um: k_max 2.377, k_min 0.063 | 10 % | yes |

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
| single | 6 sweeps | -0.255 ps at line2.fall, 0.007 of the bound | -0.588 ps at line2.fall, 0.010 of the bound | +0.103 mV at line1.rise, 0.003 of the bound |
| opposite | 6 sweeps | +0.489 ps at line2.fall, 0.005 of the bound | +0.182 ps at line1.rise, 0.004 of the bound | +0.086 mV at line4.fall, 0.003 of the bound |

### Liberty: held-out points and the kit's tables

| errors (signed, %) | points | median | worst | histogram |
|---|---|---|---|---|
| held-out (every arc and table) | 160 | +0.00 % | +2.58 % | [ss_n40C_1v60-heldout.png](corners/ss_n40C_1v60-heldout.png) |
| against the kit's tables | 896 | -20.49 % (median \|error\| 20.49 %) | -46.13 % | [ss_n40C_1v60-kitref.png](corners/ss_n40C_1v60-kitref.png) |

| arc | entry | worst held-out (5 % or 2 ps) | median against the kit (25 %) |
|---|---|---|---|
| BUF_X1.A->X | cell_fall | -1.18 % (-2.19 ps of 185.99 ps), 0.24 of the allowance | 28.87 % (no (unmet list)) |
| BUF_X1.A->X | cell_rise | -0.98 % (-1.44 ps of 147.00 ps), 0.20 of the allowance | 34.75 % (no (unmet list)) |
| BUF_X1.A->X | fall_transition | +0.61 % (+0.63 ps of 103.33 ps), 0.12 of the allowance | 17.97 % |
| BUF_X1.A->X | rise_transition | +0.22 % (+0.29 ps of 130.88 ps), 0.04 of the allowance | 33.83 % (no (unmet list)) |
| INV_X1.A->Y | cell_fall | -2.15 % (-2.97 ps of 137.97 ps), 0.43 of the allowance | 16.64 % |
| INV_X1.A->Y | cell_rise | -1.65 % (-4.02 ps of 242.64 ps), 0.33 of the allowance | 17.93 % |
| INV_X1.A->Y | fall_transition | +2.38 % (+6.57 ps of 276.30 ps), 0.48 of the allowance | 6.92 % |
| INV_X1.A->Y | rise_transition | +2.07 % (+7.43 ps of 358.18 ps), 0.41 of the allowance | 15.83 % |
| NAND2_X1.A->Y | cell_fall | -1.53 % (-5.80 ps of 378.43 ps), 0.31 of the allowance | 18.12 % |
| NAND2_X1.A->Y | cell_rise | -0.87 % (-1.80 ps of 207.40 ps), 0.17 of the allowance | 26.94 % (no (unmet list)) |
| NAND2_X1.A->Y | fall_transition | +2.17 % (+1.65 ps of 75.81 ps), 0.43 of the allowance | 16.98 % |
| NAND2_X1.A->Y | rise_transition | +2.18 % (+6.81 ps of 312.37 ps), 0.44 of the allowance | 29.06 % (no (unmet list)) |
| NAND2_X1.B->Y | cell_fall | -0.99 % (-3.61 ps of 365.55 ps), 0.20 of the allowance | 18.48 % |
| NAND2_X1.B->Y | cell_rise | -0.80 % (-1.85 ps of 231.34 ps), 0.16 of the allowance | 26.37 % (no (unmet list)) |
| NAND2_X1.B->Y | fall_transition | +1.51 % (+3.45 ps of 227.87 ps), 0.30 of the allowance | 17.72 % |
| NAND2_X1.B->Y | rise_transition | +2.06 % (+6.57 ps of 318.16 ps), 0.41 of the allowance | 28.42 % (no (unmet list)) |

- pin capacitance against AC (10 %): 4 of 4 met
- function by simulation (truth table): 3 of 3 met
- timing sense by simulation: 4 of 4 met
- views against the spec and read by OpenSTA: 5 of 5 met
- windows settled: 3 of 3 met

### Path: OpenSTA against transistor level

| figure | measured | bound | met |
|---|---|---|---|
| path.max.coupling_grounded | OpenSTA 1312.8 ps, SPICE 1294.5 ps, +1.42 % | 10 % | yes |
| path.min.coupling_grounded | OpenSTA 805.9 ps, SPICE 807.4 ps, -0.19 % | 10 % | yes |
| path.xtalk.max | OpenSTA 2320.2 ps (k_max 2.139), SPICE 2329.2 ps (opposite/in_fall), -0.39 %; calibration 150 um: k_max 2.141, k_min 0.079; 600 um: k_max 2.137, k_min 0.064 | 10 % | yes |
| path.xtalk.min | OpenSTA 316.7 ps (k_min 0.072), SPICE 316.7 ps (same/in_rise), +0.02 %; calibration 150 um: k_max 2.141, k_min 0.079; 600 um: k_max 2.137, k_min 0.064 | 10 % | yes |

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
| single | 6 sweeps | -0.180 ps at line2.fall, 0.007 of the bound | -0.330 ps at line2.fall, 0.007 of the bound | +0.066 mV at line1.fall, 0.002 of the bound |
| opposite | 6 sweeps | -0.438 ps at line3.rise, 0.009 of the bound | -0.337 ps at line3.fall, 0.010 of the bound | +0.101 mV at line4.fall, 0.003 of the bound |

### Liberty: held-out points and the kit's tables

| errors (signed, %) | points | median | worst | histogram |
|---|---|---|---|---|
| held-out (every arc and table) | 160 | -0.02 % | -3.09 % | [ss_100C_1v60-heldout.png](corners/ss_100C_1v60-heldout.png) |
| against the kit's tables | 896 | -24.07 % (median \|error\| 24.07 %) | -59.62 % | [ss_100C_1v60-kitref.png](corners/ss_100C_1v60-kitref.png) |

| arc | entry | worst held-out (5 % or 2 ps) | median against the kit (25 %) |
|---|---|---|---|
| BUF_X1.A->X | cell_fall | -1.34 % (-3.47 ps of 259.93 ps), 0.27 of the allowance | 33.66 % (no (unmet list)) |
| BUF_X1.A->X | cell_rise | -0.87 % (-2.37 ps of 272.79 ps), 0.17 of the allowance | 31.52 % (no (unmet list)) |
| BUF_X1.A->X | fall_transition | +0.82 % (+0.44 ps of 53.98 ps), 0.16 of the allowance | 21.93 % |
| BUF_X1.A->X | rise_transition | +0.17 % (+0.27 ps of 157.42 ps), 0.03 of the allowance | 28.16 % (no (unmet list)) |
| INV_X1.A->Y | cell_fall | -2.52 % (-1.85 ps of 73.55 ps), 0.50 of the allowance | 21.89 % |
| INV_X1.A->Y | cell_rise | -2.67 % (-2.27 ps of 84.74 ps), 0.53 of the allowance | 19.14 % |
| INV_X1.A->Y | fall_transition | +2.14 % (+7.43 ps of 346.72 ps), 0.43 of the allowance | 16.28 % |
| INV_X1.A->Y | rise_transition | +1.85 % (+9.53 ps of 514.62 ps), 0.37 of the allowance | 13.00 % |
| NAND2_X1.A->Y | cell_fall | -2.39 % (-4.23 ps of 176.71 ps), 0.48 of the allowance | 23.57 % |
| NAND2_X1.A->Y | cell_rise | -3.09 % (-4.95 ps of 159.95 ps), 0.62 of the allowance | 29.34 % (no (unmet list)) |
| NAND2_X1.A->Y | fall_transition | -1.63 % (-2.41 ps of 148.02 ps), 0.33 of the allowance | 23.41 % |
| NAND2_X1.A->Y | rise_transition | -2.14 % (-3.56 ps of 166.37 ps), 0.43 of the allowance | 20.99 % |
| NAND2_X1.B->Y | cell_fall | -1.94 % (-3.95 ps of 203.83 ps), 0.39 of the allowance | 24.22 % |
| NAND2_X1.B->Y | cell_rise | -2.67 % (-4.59 ps of 172.18 ps), 0.53 of the allowance | 28.54 % (no (unmet list)) |
| NAND2_X1.B->Y | fall_transition | -0.86 % (-1.05 ps of 121.85 ps), 0.17 of the allowance | 23.37 % |
| NAND2_X1.B->Y | rise_transition | -2.06 % (-3.48 ps of 168.80 ps), 0.41 of the allowance | 22.25 % |

- pin capacitance against AC (10 %): 4 of 4 met
- function by simulation (truth table): 3 of 3 met
- timing sense by simulation: 4 of 4 met
- views against the spec and read by OpenSTA: 5 of 5 met

### Path: OpenSTA against transistor level

| figure | measured | bound | met |
|---|---|---|---|
| path.max.coupling_grounded | OpenSTA 1027.7 ps, SPICE 1016.1 ps, +1.14 % | 10 % | yes |
| path.min.coupling_grounded | OpenSTA 803.4 ps, SPICE 800.0 ps, +0.42 % | 10 % | yes |
| path.xtalk.max | OpenSTA 1871.4 ps (k_max 2.283), SPICE 1882.0 ps (opposite/in_fall), -0.56 %; calibration 150 um: k_max 2.286, k_min 0.076; 600 um: k_max 2.281, k_min 0.058 | 10 % | yes |
| path.xtalk.min | OpenSTA 328.8 ps (k_min 0.067), SPICE 327.2 ps (same/in_rise), +0.49 %; calibration 150 um: k_max 2.286, k_min 0.076; 600 um: k_max 2.281, k_min 0.058 | 10 % | yes |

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
| single | 6 sweeps | -0.049 ps at line2.fall, 0.003 of the bound | +0.063 ps at line2.rise, 0.007 of the bound | +0.197 mV at line1.rise, 0.005 of the bound |
| opposite | 6 sweeps | -0.008 ps at line3.fall, 0.002 of the bound | +0.087 ps at line1.fall, 0.016 of the bound | +0.298 mV at line4.fall, 0.008 of the bound |

### Liberty: held-out points and the kit's tables

| errors (signed, %) | points | median | worst | histogram |
|---|---|---|---|---|
| held-out (every arc and table) | 160 | -0.14 % | -4.82 % | [ff_n40C_1v95-heldout.png](corners/ff_n40C_1v95-heldout.png) |
| against the kit's tables | 896 | +3.43 % (median \|error\| 9.59 %) | +2205.97 % | [ff_n40C_1v95-kitref.png](corners/ff_n40C_1v95-kitref.png) |

| arc | entry | worst held-out (5 % or 2 ps) | median against the kit (25 %) |
|---|---|---|---|
| BUF_X1.A->X | cell_fall | -1.07 % (-0.74 ps of 68.73 ps), 0.21 of the allowance | 15.19 % |
| BUF_X1.A->X | cell_rise | -0.80 % (-0.43 ps of 54.26 ps), 0.16 of the allowance | 9.22 % |
| BUF_X1.A->X | fall_transition | +0.49 % (+1.18 ps of 240.02 ps), 0.10 of the allowance | 2.62 % |
| BUF_X1.A->X | rise_transition | +0.46 % (+0.13 ps of 28.12 ps), 0.07 of the allowance | 2.23 % |
| INV_X1.A->Y | cell_fall | -4.82 % (-1.47 ps of 30.50 ps), 0.73 of the allowance | 14.42 % |
| INV_X1.A->Y | cell_rise | -2.43 % (-2.02 ps of 82.97 ps), 0.49 of the allowance | 8.00 % |
| INV_X1.A->Y | fall_transition | -2.29 % (-1.00 ps of 43.54 ps), 0.46 of the allowance | 3.10 % |
| INV_X1.A->Y | rise_transition | -2.50 % (-1.75 ps of 69.85 ps), 0.50 of the allowance | 16.59 % |
| NAND2_X1.A->Y | cell_fall | -2.73 % (-1.31 ps of 48.25 ps), 0.55 of the allowance | 25.85 % (no (unmet list)) |
| NAND2_X1.A->Y | cell_rise | -2.18 % (-1.50 ps of 68.82 ps), 0.44 of the allowance | 8.03 % |
| NAND2_X1.A->Y | fall_transition | -1.68 % (-0.74 ps of 43.96 ps), 0.34 of the allowance | 8.38 % |
| NAND2_X1.A->Y | rise_transition | -1.89 % (-1.08 ps of 57.14 ps), 0.38 of the allowance | 10.76 % |
| NAND2_X1.B->Y | cell_fall | -2.49 % (-1.23 ps of 49.38 ps), 0.50 of the allowance | 17.82 % |
| NAND2_X1.B->Y | cell_rise | -1.94 % (-1.51 ps of 77.43 ps), 0.39 of the allowance | 7.69 % |
| NAND2_X1.B->Y | fall_transition | -0.85 % (-0.33 ps of 38.08 ps), 0.16 of the allowance | 5.10 % |
| NAND2_X1.B->Y | rise_transition | -1.47 % (-1.00 ps of 68.13 ps), 0.29 of the allowance | 11.18 % |

- pin capacitance against AC (10 %): 4 of 4 met
- function by simulation (truth table): 3 of 3 met
- timing sense by simulation: 4 of 4 met
- views against the spec and read by OpenSTA: 5 of 5 met
- windows settled: 3 of 3 met

### Path: OpenSTA against transistor level

| figure | measured | bound | met |
|---|---|---|---|
| path.max.coupling_grounded | OpenSTA 523.7 ps, SPICE 522.2 ps, +0.30 % | 10 % | yes |
| path.min.coupling_grounded | OpenSTA 344.1 ps, SPICE 343.4 ps, +0.22 % | 10 % | yes |
| path.xtalk.max | OpenSTA 976.1 ps (k_max 2.398), SPICE 977.6 ps (opposite/in_fall), -0.15 %; calibration 150 um: k_max 2.386, k_min 0.058; 600 um: k_max 2.409, k_min 0.058 | 10 % | yes |
| path.xtalk.min | OpenSTA 153.5 ps (k_min 0.058), SPICE 153.3 ps (same/in_rise), +0.14 %; calibration 150 um: k_max 2.386, k_min 0.058; 600 um: k_max 2.409, k_min 0.058 | 10 % | yes |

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
| single | 6 sweeps | -0.041 ps at line2.fall, 0.003 of the bound | -0.119 ps at line2.fall, 0.004 of the bound | +0.084 mV at line1.rise, 0.002 of the bound |
| opposite | 6 sweeps | -0.068 ps at line1.rise, 0.003 of the bound | +0.059 ps at line1.fall, 0.007 of the bound | +0.164 mV at line4.fall, 0.004 of the bound |

### Liberty: held-out points and the kit's tables

| errors (signed, %) | points | median | worst | histogram |
|---|---|---|---|---|
| held-out (every arc and table) | 160 | -0.02 % | -3.47 % | [ff_100C_1v95-heldout.png](corners/ff_100C_1v95-heldout.png) |
| against the kit's tables | 896 | +4.62 % (median \|error\| 8.56 %) | -3619.13 % | [ff_100C_1v95-kitref.png](corners/ff_100C_1v95-kitref.png) |

| arc | entry | worst held-out (5 % or 2 ps) | median against the kit (25 %) |
|---|---|---|---|
| BUF_X1.A->X | cell_fall | -1.08 % (-0.82 ps of 75.35 ps), 0.22 of the allowance | 14.00 % |
| BUF_X1.A->X | cell_rise | -1.66 % (-1.02 ps of 61.47 ps), 0.33 of the allowance | 9.57 % |
| BUF_X1.A->X | fall_transition | +0.52 % (+0.33 ps of 64.32 ps), 0.10 of the allowance | 5.44 % |
| BUF_X1.A->X | rise_transition | +0.71 % (+0.26 ps of 35.77 ps), 0.13 of the allowance | 3.33 % |
| INV_X1.A->Y | cell_fall | -3.47 % (-4.70 ps of 135.48 ps), 0.69 of the allowance | 12.48 % |
| INV_X1.A->Y | cell_rise | -2.76 % (-3.43 ps of 124.36 ps), 0.55 of the allowance | 7.75 % |
| INV_X1.A->Y | fall_transition | +2.39 % (+1.40 ps of 58.43 ps), 0.48 of the allowance | 3.24 % |
| INV_X1.A->Y | rise_transition | -2.16 % (-4.27 ps of 197.44 ps), 0.43 of the allowance | 10.60 % |
| NAND2_X1.A->Y | cell_fall | -1.60 % (-0.82 ps of 51.29 ps), 0.32 of the allowance | 23.26 % |
| NAND2_X1.A->Y | cell_rise | -1.77 % (-0.85 ps of 48.29 ps), 0.35 of the allowance | 10.01 % |
| NAND2_X1.A->Y | fall_transition | -1.39 % (-0.62 ps of 44.83 ps), 0.28 of the allowance | 8.34 % |
| NAND2_X1.A->Y | rise_transition | -2.01 % (-0.98 ps of 49.01 ps), 0.40 of the allowance | 7.82 % |
| NAND2_X1.B->Y | cell_fall | -1.58 % (-4.27 ps of 270.04 ps), 0.32 of the allowance | 17.34 % |
| NAND2_X1.B->Y | cell_rise | -1.74 % (-0.62 ps of 35.76 ps), 0.31 of the allowance | 7.98 % |
| NAND2_X1.B->Y | fall_transition | +0.80 % (+2.50 ps of 311.28 ps), 0.16 of the allowance | 6.36 % |
| NAND2_X1.B->Y | rise_transition | -2.43 % (-0.78 ps of 31.93 ps), 0.39 of the allowance | 8.26 % |

- pin capacitance against AC (10 %): 4 of 4 met
- function by simulation (truth table): 3 of 3 met
- timing sense by simulation: 4 of 4 met
- views against the spec and read by OpenSTA: 5 of 5 met
- windows settled: 3 of 3 met

### Path: OpenSTA against transistor level

| figure | measured | bound | met |
|---|---|---|---|
| path.max.coupling_grounded | OpenSTA 490.4 ps, SPICE 487.2 ps, +0.67 % | 10 % | yes |
| path.min.coupling_grounded | OpenSTA 383.1 ps, SPICE 380.3 ps, +0.74 % | 10 % | yes |
| path.xtalk.max | OpenSTA 916.6 ps (k_max 2.408), SPICE 914.9 ps (opposite/in_fall), +0.19 %; calibration 150 um: k_max 2.420, k_min 0.057; 600 um: k_max 2.396, k_min 0.055 | 10 % | yes |
| path.xtalk.min | OpenSTA 167.5 ps (k_min 0.056), SPICE 167.7 ps (same/in_rise), -0.09 %; calibration 150 um: k_max 2.420, k_min 0.057; 600 um: k_max 2.396, k_min 0.055 | 10 % | yes |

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

Planted in the wire model's resistor (the R(T) the model and the SPEF take), each must fail the R(T) figure:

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
| sweep.INV_X1.cell.fall.crossover.1v40 | none in -40..125 C (rising); direct: +13.1782 ps over -40.0..42.5 C (+0.1597 ps/C), +11.8265 ps over 42.5..125.0 C (+0.1434 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X1.cell.fall.crossover.1v60 | none in -40..125 C (rising); direct: +12.2129 ps over -40.0..42.5 C (+0.1480 ps/C), +11.7570 ps over 42.5..125.0 C (+0.1425 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X1.cell.fall.crossover.1v80 | none in -40..125 C (rising); direct: +11.2361 ps over -40.0..42.5 C (+0.1362 ps/C), +11.3181 ps over 42.5..125.0 C (+0.1372 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X1.cell.fall.crossover.1v95 | none in -40..125 C (rising); direct: +10.6727 ps over -40.0..42.5 C (+0.1294 ps/C), +11.0132 ps over 42.5..125.0 C (+0.1335 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X1.cell.fall.heldout.delay | +0.15 % (+0.23 ps of 152.31 ps) at 1.504 V, 106.2 C, 0.03 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.cell.fall.heldout.slew | +0.18 % (+0.30 ps of 168.83 ps) at 1.504 V, 106.2 C, 0.04 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.cell.fall.wire_share | 0.007 at 100 um (delay 0.1119 ns, 0.1112 ns with the line's R x 1e-4) | < 0.15 | yes |
| sweep.INV_X1.cell.rise.crossover.1v40 | none in -40..125 C (falling); direct: -67.1719 ps over -40.0..42.5 C (-0.8142 ps/C), -40.8621 ps over 42.5..125.0 C (-0.4953 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X1.cell.rise.crossover.1v60 | none in -40..125 C (falling); direct: -30.9304 ps over -40.0..42.5 C (-0.3749 ps/C), -22.0006 ps over 42.5..125.0 C (-0.2667 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X1.cell.rise.crossover.1v80 | none in -40..125 C (falling); direct: -16.9688 ps over -40.0..42.5 C (-0.2057 ps/C), -13.3448 ps over 42.5..125.0 C (-0.1618 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X1.cell.rise.crossover.1v95 | none in -40..125 C (falling); direct: -11.7034 ps over -40.0..42.5 C (-0.1419 ps/C), -9.7077 ps over 42.5..125.0 C (-0.1177 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X1.cell.rise.heldout.delay | +0.21 % (+0.35 ps of 172.73 ps) at 1.891 V, -11.9 C, 0.04 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.cell.rise.heldout.slew | +0.23 % (+0.50 ps of 219.99 ps) at 1.891 V, -11.9 C, 0.05 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.cell.rise.wire_share | 0.005 at 100 um (delay 0.1779 ns, 0.1770 ns with the line's R x 1e-4) | < 0.15 | yes |
| sweep.INV_X1.wire.fall.crossover.1v40 | none in -40..125 C (rising); direct: +1009.1094 ps over -40.0..42.5 C (+12.2316 ps/C), +981.7607 ps over 42.5..125.0 C (+11.9001 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X1.wire.fall.crossover.1v60 | none in -40..125 C (rising); direct: +993.0389 ps over -40.0..42.5 C (+12.0368 ps/C), +1028.7475 ps over 42.5..125.0 C (+12.4697 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X1.wire.fall.crossover.1v80 | none in -40..125 C (rising); direct: +976.3005 ps over -40.0..42.5 C (+11.8339 ps/C), +1043.7023 ps over 42.5..125.0 C (+12.6509 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X1.wire.fall.crossover.1v95 | none in -40..125 C (rising); direct: +969.0075 ps over -40.0..42.5 C (+11.7455 ps/C), +1048.2812 ps over 42.5..125.0 C (+12.7064 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X1.wire.fall.heldout.delay | +0.13 % (+10.14 ps of 7663.60 ps) at 1.504 V, 106.2 C, 0.03 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.wire.fall.heldout.slew | +0.13 % (+13.00 ps of 9955.14 ps) at 1.504 V, 106.2 C, 0.03 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.wire.fall.wire_share | 0.292 at 5000 um (delay 5.5931 ns, 3.9619 ns with the line's R x 1e-4) | > 0.5 | no (unmet list) |
| sweep.INV_X1.wire.rise.crossover.1v40 | none in -40..125 C (falling); direct: -2436.9020 ps over -40.0..42.5 C (-29.5382 ps/C), -1087.8148 ps over 42.5..125.0 C (-13.1856 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X1.wire.rise.crossover.1v60 | none in -40..125 C (falling); direct: -767.1586 ps over -40.0..42.5 C (-9.2989 ps/C), -228.7140 ps over 42.5..125.0 C (-2.7723 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X1.wire.rise.crossover.1v80 | 34.3 C (min); direct: -4.5940 ps over 19.3..34.3 C (-0.3063 ps/C), +4.6923 ps over 34.3..49.3 C (+0.3128 ps/C); model's signs - + | each side's slope of the model's sign, \|move\| > 0.05 ps (opposite signs) | yes |
| sweep.INV_X1.wire.rise.crossover.1v95 | none in -40..125 C (rising); direct: +138.4072 ps over -40.0..42.5 C (+1.6777 ps/C), +317.5501 ps over 42.5..125.0 C (+3.8491 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X1.wire.rise.heldout.delay | +0.18 % (+15.18 ps of 8251.92 ps) at 1.891 V, -11.9 C, 0.04 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.wire.rise.heldout.slew | +0.20 % (+22.96 ps of 11591.48 ps) at 1.891 V, -11.9 C, 0.04 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.wire.rise.wire_share | 0.222 at 5000 um (delay 8.7120 ns, 6.7759 ns with the line's R x 1e-4) | > 0.5 | no (unmet list) |
| sweep.INV_X4.cell.fall.crossover.1v40 | none in -40..125 C (rising); direct: +3.3432 ps over -40.0..42.5 C (+0.0405 ps/C), +2.9971 ps over 42.5..125.0 C (+0.0363 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.cell.fall.crossover.1v60 | none in -40..125 C (rising); direct: +3.1468 ps over -40.0..42.5 C (+0.0381 ps/C), +3.0750 ps over 42.5..125.0 C (+0.0373 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.cell.fall.crossover.1v80 | none in -40..125 C (rising); direct: +2.9887 ps over -40.0..42.5 C (+0.0362 ps/C), +3.0689 ps over 42.5..125.0 C (+0.0372 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.cell.fall.crossover.1v95 | none in -40..125 C (rising); direct: +2.9719 ps over -40.0..42.5 C (+0.0360 ps/C), +3.0682 ps over 42.5..125.0 C (+0.0372 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.cell.fall.heldout.delay | +0.11 % (+0.07 ps of 60.93 ps) at 1.504 V, 106.2 C, 0.02 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.cell.fall.heldout.slew | +0.27 % (+0.12 ps of 45.29 ps) at 1.504 V, 106.2 C, 0.05 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.cell.fall.wire_share | 0.016 at 100 um (delay 0.0470 ns, 0.0462 ns with the line's R x 1e-4) | < 0.15 | yes |
| sweep.INV_X4.cell.rise.crossover.1v40 | none in -40..125 C (falling); direct: -21.2072 ps over -40.0..42.5 C (-0.2571 ps/C), -13.7121 ps over 42.5..125.0 C (-0.1662 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.cell.rise.crossover.1v60 | none in -40..125 C (falling); direct: -10.5785 ps over -40.0..42.5 C (-0.1282 ps/C), -7.8675 ps over 42.5..125.0 C (-0.0954 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.cell.rise.crossover.1v80 | none in -40..125 C (falling); direct: -6.2381 ps over -40.0..42.5 C (-0.0756 ps/C), -5.0182 ps over 42.5..125.0 C (-0.0608 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.cell.rise.crossover.1v95 | none in -40..125 C (falling); direct: -4.4834 ps over -40.0..42.5 C (-0.0543 ps/C), -3.7618 ps over 42.5..125.0 C (-0.0456 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.cell.rise.heldout.delay | +0.16 % (+0.10 ps of 64.05 ps) at 1.891 V, -11.9 C, 0.03 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.cell.rise.heldout.slew | +0.13 % (+0.08 ps of 59.83 ps) at 1.891 V, -11.9 C, 0.03 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.cell.rise.wire_share | 0.014 at 100 um (delay 0.0656 ns, 0.0647 ns with the line's R x 1e-4) | < 0.15 | yes |
| sweep.INV_X4.wire.fall.crossover.1v40 | none in -40..125 C (rising); direct: +818.8710 ps over -40.0..42.5 C (+9.9257 ps/C), +838.2611 ps over 42.5..125.0 C (+10.1607 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.wire.fall.crossover.1v60 | none in -40..125 C (rising); direct: +824.8641 ps over -40.0..42.5 C (+9.9984 ps/C), +843.2376 ps over 42.5..125.0 C (+10.2211 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.wire.fall.crossover.1v80 | none in -40..125 C (rising); direct: +821.5751 ps over -40.0..42.5 C (+9.9585 ps/C), +841.2062 ps over 42.5..125.0 C (+10.1964 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.wire.fall.crossover.1v95 | none in -40..125 C (rising); direct: +818.7253 ps over -40.0..42.5 C (+9.9239 ps/C), +839.2092 ps over 42.5..125.0 C (+10.1722 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.wire.fall.heldout.delay | +0.04 % (+1.82 ps of 4264.43 ps) at 1.504 V, 106.2 C, 0.01 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.wire.fall.heldout.slew | +0.03 % (+1.55 ps of 6125.75 ps) at 1.504 V, 106.2 C, 0.01 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.wire.fall.wire_share | 0.692 at 5000 um (delay 3.2817 ns, 1.0096 ns with the line's R x 1e-4) | > 0.5 | yes |
| sweep.INV_X4.wire.rise.crossover.1v40 | 6.9 C (min); direct: -11.5673 ps over -8.1..6.9 C (-0.7712 ps/C), +10.6283 ps over 6.9..21.9 C (+0.7086 ps/C); model's signs - + | each side's slope of the model's sign, \|move\| > 0.05 ps (opposite signs) | yes |
| sweep.INV_X4.wire.rise.crossover.1v60 | none in -40..125 C (rising); direct: +414.4380 ps over -40.0..42.5 C (+5.0235 ps/C), +593.8621 ps over 42.5..125.0 C (+7.1983 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.wire.rise.crossover.1v80 | none in -40..125 C (rising); direct: +583.7788 ps over -40.0..42.5 C (+7.0761 ps/C), +667.0231 ps over 42.5..125.0 C (+8.0851 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.wire.rise.crossover.1v95 | none in -40..125 C (rising); direct: +640.6672 ps over -40.0..42.5 C (+7.7657 ps/C), +693.7599 ps over 42.5..125.0 C (+8.4092 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.INV_X4.wire.rise.heldout.delay | +0.13 % (+4.54 ps of 3632.51 ps) at 1.891 V, -11.9 C, 0.03 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.wire.rise.heldout.slew | +0.11 % (+5.93 ps of 5166.80 ps) at 1.891 V, -11.9 C, 0.02 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.wire.rise.wire_share | 0.570 at 5000 um (delay 3.9926 ns, 1.7161 ns with the line's R x 1e-4) | > 0.5 | yes |
| sweep.measure.INV_X1-cell.fall.delay | -0.00003 % at 1.4 V, -40 C | 0.5 % | yes |
| sweep.measure.INV_X1-cell.fall.slew | -0.00004 % at 1.95 V, 125 C | 0.5 % | yes |
| sweep.measure.INV_X1-cell.rise.delay | -0.00002 % at 1.95 V, 125 C | 0.5 % | yes |
| sweep.measure.INV_X1-cell.rise.slew | -0.00002 % at 1.95 V, 125 C | 0.5 % | yes |
| sweep.measure.INV_X1-wire.fall.delay | +0.00000 % at 1.95 V, 125 C | 0.5 % | yes |
| sweep.measure.INV_X1-wire.fall.slew | -0.00001 % at 1.4 V, -40 C | 0.5 % | yes |
| sweep.measure.INV_X1-wire.rise.delay | +0.00002 % at 1.4 V, -40 C | 0.5 % | yes |
| sweep.measure.INV_X1-wire.rise.slew | +0.00001 % at 1.95 V, 125 C | 0.5 % | yes |
| sweep.measure.INV_X4-cell.fall.delay | -0.00000 % at 1.4 V, -40 C | 0.5 % | yes |
| sweep.measure.INV_X4-cell.fall.slew | -0.00001 % at 1.95 V, 125 C | 0.5 % | yes |
| sweep.measure.INV_X4-cell.rise.delay | +0.00001 % at 1.4 V, -40 C | 0.5 % | yes |
| sweep.measure.INV_X4-cell.rise.slew | -0.00002 % at 1.4 V, -40 C | 0.5 % | yes |
| sweep.measure.INV_X4-wire.fall.delay | +0.00001 % at 1.4 V, -40 C | 0.5 % | yes |
| sweep.measure.INV_X4-wire.fall.slew | +0.00001 % at 1.4 V, -40 C | 0.5 % | yes |
| sweep.measure.INV_X4-wire.rise.delay | -0.00001 % at 1.95 V, 125 C | 0.5 % | yes |
| sweep.measure.INV_X4-wire.rise.slew | +0.00001 % at 1.4 V, -40 C | 0.5 % | yes |
| sweep.r_t.INV_X1-cell.125C | 160.192949 ohm in the sweep deck, 160.192940 ohm the kit's resistor (5.66e-06 %) | 0.1 % | yes |
| sweep.r_t.INV_X1-cell.n40C | 95.637861 ohm in the sweep deck, 95.637893 ohm the kit's resistor (3.24e-05 %) | 0.1 % | yes |
| sweep.r_t.INV_X1-wire.125C | 8009.650026 ohm in the sweep deck, 8009.647007 ohm the kit's resistor (3.77e-05 %) | 0.1 % | yes |
| sweep.r_t.INV_X1-wire.n40C | 4781.895362 ohm in the sweep deck, 4781.894626 ohm the kit's resistor (1.54e-05 %) | 0.1 % | yes |
| sweep.r_t.INV_X4-cell.125C | 160.192949 ohm in the sweep deck, 160.192940 ohm the kit's resistor (5.66e-06 %) | 0.1 % | yes |
| sweep.r_t.INV_X4-cell.n40C | 95.637861 ohm in the sweep deck, 95.637893 ohm the kit's resistor (3.24e-05 %) | 0.1 % | yes |
| sweep.r_t.INV_X4-wire.125C | 8009.650026 ohm in the sweep deck, 8009.647007 ohm the kit's resistor (3.77e-05 %) | 0.1 % | yes |
| sweep.r_t.INV_X4-wire.n40C | 4781.895362 ohm in the sweep deck, 4781.894626 ohm the kit's resistor (1.54e-05 %) | 0.1 % | yes |
| wire.r_t.tnom27.100C | formula with tref 27 C 454.398292 ohm vs ngspice at TNOM 27 C 454.398292 ohm (4.57e-12 %) | 0.1 % | yes |
| wire.r_t.tnom27.125C | formula with tref 27 C 484.157439 ohm vs ngspice at TNOM 27 C 484.157439 ohm (9.20e-12 %) | 0.1 % | yes |
| wire.r_t.tnom27.25C | formula with tref 27 C 365.975529 ohm vs ngspice at TNOM 27 C 365.975529 ohm (1.03e-11 %) | 0.1 % | yes |
| wire.r_t.tnom27.n40C | formula with tref 27 C 290.379479 ohm vs ngspice at TNOM 27 C 290.379479 ohm (7.86e-12 %) | 0.1 % | yes |
| wrtp.cost.n24.opposite.speedup | full run 37.7 s / two-level 21.2 s = 1.78 (measured by scripts/bench_wrtp.py, reports/wrtp-cost.csv) | > 1 | yes |
| wrtp.cost.n24.single.speedup | full run 34.8 s / two-level 19.9 s = 1.75 (measured by scripts/bench_wrtp.py, reports/wrtp-cost.csv) | > 1 | yes |
| wrtp.cost.n48.opposite.speedup | full run 342.6 s / two-level 34.5 s = 9.92 (measured by scripts/bench_wrtp.py, reports/wrtp-cost.csv) | >= 10 | no (unmet list) |
| wrtp.cost.n48.single.speedup | full run 338.2 s / two-level 35.0 s = 9.67 (measured by scripts/bench_wrtp.py, reports/wrtp-cost.csv) | >= 10 | no (unmet list) |
| wrtp.fixedpoint.current | 0.504 mV | 3 mV | yes |
| wrtp.fixedpoint.voltage | 1.097 mV | 3 mV | yes |

## Cases just past a limit (each must fail its gate)

550 of 550 caught. Planted faults (in the Liberty text, the pipeline or the extraction) are among them (`fault.*`, `wire.r_t.fault.*`, `*.x2`, `*.half`).

<details><summary>every case, with the value that failed it</summary>

| case | value that failed it | bound | caught |
|---|---|---|---|
| bus12.layout.narrow_gap.klayout_drc | 1 violation(s) {'m1.2': 1} | 0 violations | yes |
| bus12.layout.narrow_gap.magic_drc | 2 error(s), (met1.2) reported | 0 errors | yes |
| bus12.layout.narrow_width.klayout_drc | 1 violation(s) {'m1.1': 1} | 0 violations | yes |
| bus12.layout.narrow_width.magic_drc | 1 error(s), (met1.1) reported | 0 errors | yes |
| bus12.layout.open.netgen_lvs | Final result: Top level cell failed pin matching. | 'Final result: Circuits match uniquely.' | yes |
| bus12.layout.short.netgen_lvs | Final result: Top level cell failed pin matching. | 'Final result: Circuits match uniquely.' | yes |
| char.build.negative_transition | cell INV_X1 pin Y timing 0 rise_transition: negative value -0.001 | every transition >= 0 | yes |
| char.measure.window_far_too_short | ngspice failed on char_INV_X1_A.sp: Error: measure  dly_a  trig(TARG) : out of interval; Error: measure  tr_a  trig(TRIG) : out of interval; Error: measure  dly | every .meas found in the window | yes |
| char.settle.tolerance | 9.045 mV from the rail: fake_deck.sp: Y did not settle (fall) at slew 0.1 ns, load 0.01 pF: 0.0090 V at the end of the window, rail 0.0 V (window too short) | 9.000 mV | yes |
| char.settle.window_too_short | char_INV_X1_A.sp: Y did not settle (rise) at slew 0.01 ns, load 0.08 pF: 1.6542 V at the end of the window, rail 1.8 V (window too short) | within 0.5 % of VDD of the rail before the next edge | yes |
| fault.char_rise_fall_swapped.heldout.NAND2_X1.A->Y.cell_rise | -21.64 % (-19.99 ps of 92.40 ps) at (0.4214 ns, 0.00155 pF), 4.33 of the allowance; clean run: -2.02 % (-6.71 ps of 331.85 ps) at (0.5772 ns, 0.02031 pF), 0.40 of the allowance; also failing: heldout.NAND2_X1.A->Y.cell_fall, heldout.NAND2_X1.A->Y.fall_transition, heldout.NAND2_X1.A->Y.rise_transition | 5 % or 2 ps | yes |
| fault.char_wrong_timing_sense.sense.NAND2_X1.A->Y | simulated negative_unate (output moves -1.800 to -1.799 V for a rising input), Liberty positive_unate; clean run: simulated negative_unate (output moves -1.800 to -1.799 V for a rising input), Liberty negative_unate | Liberty timing_sense = simulated direction | yes |
| fault.liberty_text_cell_fall_x2.heldout.NAND2_X1.A->Y.cell_fall | +99.98 % (+250.67 ps of 250.72 ps) at (0.01391 ns, 0.04342 pF), 20.00 of the allowance | 5 % or 2 ps | yes |
| fault.liberty_text_cell_fall_x2.kitref.NAND2_X1.A->Y.cell_fall | 107.05 % (signed median +107.05 %, 72 points) | 25 % | yes |
| fault.liberty_text_pincap_min_for_max.pincap.NAND2_X1.A | -30.74 % (0.00148381 vs 0.00214252) [AC: {'B': 0}: 1.4838 fF, {'B': 1}: 2.1425 fF] | 10 % | yes |
| fault.liberty_text_rise_fall_swapped.heldout.NAND2_X1.B->Y.cell_fall | +47.02 % (+36.72 ps of 78.10 ps) at (0.4214 ns, 0.00155 pF), 9.40 of the allowance | 5 % or 2 ps | yes |
| fault.liberty_text_stack_min_for_max.heldout.NAND2_X1.B->Y.cell_rise | -25.32 % (-14.76 ps of 58.30 ps) at (0.116 ns, 0.0006139 pF), 5.06 of the allowance | 5 % or 2 ps | yes |
| fault.liberty_text_wrong_timing_sense.sense.BUF_X1.A->X | simulated positive_unate (output moves +1.796 to +1.800 V for a rising input), Liberty negative_unate | Liberty timing_sense = simulated direction | yes |
| fault.nand2_pulldown_l_doubled.devices.NAND2_X1 | XMNB: l = 0.3, declared 0.15 | no mismatch | yes |
| fault.nand2_pulldown_l_doubled.heldout.NAND2_X1.A->Y.cell_fall | +24.94 % (+62.52 ps of 250.72 ps) at (0.01391 ns, 0.04342 pF), 4.99 of the allowance | 5 % or 2 ps | yes |
| fault.nand2_pulldown_l_doubled.heldout.NAND2_X1.A->Y.fall_transition | +28.12 % (+19.76 ps of 70.27 ps) at (0.01479 ns, 0.008504 pF), 5.62 of the allowance | 5 % or 2 ps | yes |
| fault.nand2_pulldown_l_doubled.heldout.NAND2_X1.B->Y.cell_fall | +26.90 % (+18.27 ps of 67.93 ps) at (0.01479 ns, 0.008504 pF), 5.38 of the allowance | 5 % or 2 ps | yes |
| fault.nand2_pulldown_l_doubled.heldout.NAND2_X1.B->Y.fall_transition | +28.25 % (+17.28 ps of 61.18 ps) at (0.06666 ns, 0.007148 pF), 5.65 of the allowance | 5 % or 2 ps | yes |
| fault.sweep_t_reversed.INV_X1.cell.fall.crossover.1v40 | none in -40..125 C (falling); direct: +13.1782 ps over -40.0..42.5 C (+0.1597 ps/C), +11.8265 ps over 42.5..125.0 C (+0.1434 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X1.cell.fall.crossover.1v60 | none in -40..125 C (falling); direct: +12.2129 ps over -40.0..42.5 C (+0.1480 ps/C), +11.7570 ps over 42.5..125.0 C (+0.1425 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X1.cell.fall.crossover.1v80 | none in -40..125 C (falling); direct: +11.2361 ps over -40.0..42.5 C (+0.1362 ps/C), +11.3181 ps over 42.5..125.0 C (+0.1372 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X1.cell.fall.crossover.1v95 | none in -40..125 C (falling); direct: +10.6727 ps over -40.0..42.5 C (+0.1294 ps/C), +11.0132 ps over 42.5..125.0 C (+0.1335 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X1.cell.rise.crossover.1v40 | none in -40..125 C (rising); direct: -67.1719 ps over -40.0..42.5 C (-0.8142 ps/C), -40.8621 ps over 42.5..125.0 C (-0.4953 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X1.cell.rise.crossover.1v60 | none in -40..125 C (rising); direct: -30.9304 ps over -40.0..42.5 C (-0.3749 ps/C), -22.0006 ps over 42.5..125.0 C (-0.2667 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X1.cell.rise.crossover.1v80 | none in -40..125 C (rising); direct: -16.9688 ps over -40.0..42.5 C (-0.2057 ps/C), -13.3448 ps over 42.5..125.0 C (-0.1618 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X1.cell.rise.crossover.1v95 | none in -40..125 C (rising); direct: -11.7034 ps over -40.0..42.5 C (-0.1419 ps/C), -9.7077 ps over 42.5..125.0 C (-0.1177 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X1.wire.fall.crossover.1v40 | none in -40..125 C (falling); direct: +1009.1094 ps over -40.0..42.5 C (+12.2316 ps/C), +981.7607 ps over 42.5..125.0 C (+11.9001 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X1.wire.fall.crossover.1v60 | none in -40..125 C (falling); direct: +993.0389 ps over -40.0..42.5 C (+12.0368 ps/C), +1028.7475 ps over 42.5..125.0 C (+12.4697 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X1.wire.fall.crossover.1v80 | none in -40..125 C (falling); direct: +976.3005 ps over -40.0..42.5 C (+11.8339 ps/C), +1043.7023 ps over 42.5..125.0 C (+12.6509 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X1.wire.fall.crossover.1v95 | none in -40..125 C (falling); direct: +969.0075 ps over -40.0..42.5 C (+11.7455 ps/C), +1048.2812 ps over 42.5..125.0 C (+12.7064 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X1.wire.rise.crossover.1v40 | none in -40..125 C (rising); direct: -2436.9020 ps over -40.0..42.5 C (-29.5382 ps/C), -1087.8148 ps over 42.5..125.0 C (-13.1856 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X1.wire.rise.crossover.1v60 | none in -40..125 C (rising); direct: -767.1586 ps over -40.0..42.5 C (-9.2989 ps/C), -228.7140 ps over 42.5..125.0 C (-2.7723 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X1.wire.rise.crossover.1v80 | 50.7 C (min); direct: +5.6130 ps over 35.7..50.7 C (+0.3742 ps/C), +14.7041 ps over 50.7..65.7 C (+0.9803 ps/C); model's signs - + | each side's slope of the model's sign, \|move\| > 0.05 ps (opposite signs) | yes |
| fault.sweep_t_reversed.INV_X1.wire.rise.crossover.1v95 | none in -40..125 C (falling); direct: +138.4072 ps over -40.0..42.5 C (+1.6777 ps/C), +317.5501 ps over 42.5..125.0 C (+3.8491 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.cell.fall.crossover.1v40 | none in -40..125 C (falling); direct: +3.3432 ps over -40.0..42.5 C (+0.0405 ps/C), +2.9971 ps over 42.5..125.0 C (+0.0363 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.cell.fall.crossover.1v60 | none in -40..125 C (falling); direct: +3.1468 ps over -40.0..42.5 C (+0.0381 ps/C), +3.0750 ps over 42.5..125.0 C (+0.0373 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.cell.fall.crossover.1v80 | none in -40..125 C (falling); direct: +2.9887 ps over -40.0..42.5 C (+0.0362 ps/C), +3.0689 ps over 42.5..125.0 C (+0.0372 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.cell.fall.crossover.1v95 | none in -40..125 C (falling); direct: +2.9719 ps over -40.0..42.5 C (+0.0360 ps/C), +3.0682 ps over 42.5..125.0 C (+0.0372 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.cell.rise.crossover.1v40 | none in -40..125 C (rising); direct: -21.2072 ps over -40.0..42.5 C (-0.2571 ps/C), -13.7121 ps over 42.5..125.0 C (-0.1662 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.cell.rise.crossover.1v60 | none in -40..125 C (rising); direct: -10.5785 ps over -40.0..42.5 C (-0.1282 ps/C), -7.8675 ps over 42.5..125.0 C (-0.0954 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.cell.rise.crossover.1v80 | none in -40..125 C (rising); direct: -6.2381 ps over -40.0..42.5 C (-0.0756 ps/C), -5.0182 ps over 42.5..125.0 C (-0.0608 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.cell.rise.crossover.1v95 | none in -40..125 C (rising); direct: -4.4834 ps over -40.0..42.5 C (-0.0543 ps/C), -3.7618 ps over 42.5..125.0 C (-0.0456 ps/C); model's signs + + | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.wire.fall.crossover.1v40 | none in -40..125 C (falling); direct: +818.8710 ps over -40.0..42.5 C (+9.9257 ps/C), +838.2611 ps over 42.5..125.0 C (+10.1607 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.wire.fall.crossover.1v60 | none in -40..125 C (falling); direct: +824.8641 ps over -40.0..42.5 C (+9.9984 ps/C), +843.2376 ps over 42.5..125.0 C (+10.2211 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.wire.fall.crossover.1v80 | none in -40..125 C (falling); direct: +821.5751 ps over -40.0..42.5 C (+9.9585 ps/C), +841.2062 ps over 42.5..125.0 C (+10.1964 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.wire.fall.crossover.1v95 | none in -40..125 C (falling); direct: +818.7253 ps over -40.0..42.5 C (+9.9239 ps/C), +839.2092 ps over 42.5..125.0 C (+10.1722 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.wire.rise.crossover.1v40 | 78.1 C (min); direct: +67.6841 ps over 63.1..78.1 C (+4.5123 ps/C), +77.5120 ps over 78.1..93.1 C (+5.1675 ps/C); model's signs - + | each side's slope of the model's sign, \|move\| > 0.05 ps (opposite signs) | yes |
| fault.sweep_t_reversed.INV_X4.wire.rise.crossover.1v60 | none in -40..125 C (falling); direct: +414.4380 ps over -40.0..42.5 C (+5.0235 ps/C), +593.8621 ps over 42.5..125.0 C (+7.1983 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.wire.rise.crossover.1v80 | none in -40..125 C (falling); direct: +583.7788 ps over -40.0..42.5 C (+7.0761 ps/C), +667.0231 ps over 42.5..125.0 C (+8.0851 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.sweep_t_reversed.INV_X4.wire.rise.crossover.1v95 | none in -40..125 C (falling); direct: +640.6672 ps over -40.0..42.5 C (+7.7657 ps/C), +693.7599 ps over 42.5..125.0 C (+8.4092 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| fault.tc_dropped.wire.r_t.nom.n40C | worst 28.4 % at -40 C (line 4: 368.317 ohm vs ngspice 286.914 ohm); by temperature 28.4 % at -40 C, 1.61 % at 25 C, 18.3 % at 100 C, 23.4 % at 125 C; at 25 C alone, the old check's one temperature and 2 % bound: 1.61 % | 0.1 % | yes |
| fault.tc_x1000.wire.r_t.nom.n40C | worst 2.83e+04 % at -40 C (line 4: -81034.8 ohm vs ngspice 286.914 ohm); by temperature 2.83e+04 % at -40 C, 1.61e+03 % at 25 C, 1.83e+04 % at 100 C, 2.33e+04 % at 125 C; at 25 C alone, the old check's one temperature and 2 % bound: 1.61e+03 % | 0.1 % | yes |
| fault.tc_x1_5.wire.r_t.nom.n40C | worst 14.2 % at -40 C (line 4: 246.212 ohm vs ngspice 286.914 ohm); by temperature 14.2 % at -40 C, 0.807 % at 25 C, 9.15 % at 100 C, 11.7 % at 125 C; at 25 C alone, the old check's one temperature and 2 % bound: 0.807 % | 0.1 % | yes |
| fault.writer_pincap_in_ff.pincap.NAND2_X1.A | +99899.42 % (2.14251 vs 0.00214252) [AC: {'B': 0}: 1.4838 fF, {'B': 1}: 2.1425 fF]; clean run: -0.00 % (0.0021425 vs 0.00214252) [AC: {'B': 0}: 1.4838 fF, {'B': 1}: 2.1425 fF]; also failing: pincap.NAND2_X1.B | 10 % | yes |
| fault.wrtp_coupling_sign_flipped.wrtp.single.line1.rise.glitch | +820.210 mV (full -465.985, WR-TP 354.225); clean run: +0.080 mV (full -465.985, WR-TP -465.905); also failing: wrtp.single.line1.fall.glitch, wrtp.single.line2.fall.delay, wrtp.single.line2.rise.delay, wrtp.single.line2.rise.slew, wrtp.single.line3.rise.glitch, wrtp.single.line4.rise.glitch | \|err\| <= 36.000 mV | yes |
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
| fd.met5_10um.step.line.network.writer_nh | 116.11 % | 5 % | yes |
| fd.met5_10um.step.line.no_skin | 50.95 % | 5 % | yes |
| fd.rc.c_lf.chained | 0.031 | 0.0001 | yes |
| fd.rc.elements_positive.pole_flipped | C3 = -8.245621922724936e-15 | >= 0 | yes |
| fd.rc.kit.length_um.metres | ngspice refused the deck (the kit's leff < 0) | 0.001 | yes |
| fd.rc.lemma1.pole_flipped | pole 8.68433e+08 is in the right half plane; zero 1.87498e+09 is in the right half plane | RC pattern | yes |
| fd.rc.n_convergence.chained | 0.039 from 16 to 32 instances | 0.001 | yes |
| fd.rc.passive.r_inf_negative | min Re Z -830.6 ohm at 7.49e+08 Hz | Re Z >= 0 | yes |
| fd.rc.r_dc.chained | 1.3e-05 | 1e-06 | yes |
| fd.rc.read_back.section_left_out | 0.389 | 0.01 | yes |
| fd.rc.shunt.kit_dielectric.planted | 1 line(s) | none | yes |
| fd.rc.shunt.sections.debye_pole | 1 section(s), 0 poles off by 1 | 0 | yes |
| fd.step.fft_vs_exact.window_short | 49.92 % | 0.5 % | yes |
| ff_100C_1v95/noise.glitch_past_margin | 0.7685 V | 0.7677 V | yes |
| ff_100C_1v95/noise.output_past_margin | 0.5781 V | 0.5775 V | yes |
| ff_100C_1v95/path.fault.max_for_min | +28.96 % against SPICE min 380.3 ps | 10 % | yes |
| ff_100C_1v95/path.fault.min_for_max | -21.37 % against SPICE max 487.2 ps | 10 % | yes |
| ff_100C_1v95/path.xtalk.fault.min_spef_for_max | OpenSTA max 185.4 ps with the min SPEF, SPICE max 914.9 ps, -79.74 % | 10 % | yes |
| ff_100C_1v95/path.xtalk.max.limit.fast | -10.01 % of 914.9 ps | 10 % | yes |
| ff_100C_1v95/path.xtalk.max.limit.slow | +10.01 % of 914.9 ps | 10 % | yes |
| ff_100C_1v95/path.xtalk.min.limit.fast | -10.01 % of 167.7 ps | 10 % | yes |
| ff_100C_1v95/path.xtalk.min.limit.slow | +10.01 % of 167.7 ps | 10 % | yes |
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
| ff_n40C_1v95/noise.glitch_past_margin | 0.8807 V | 0.8798 V | yes |
| ff_n40C_1v95/noise.output_past_margin | 0.6415 V | 0.6409 V | yes |
| ff_n40C_1v95/path.fault.max_for_min | +52.53 % against SPICE min 343.4 ps | 10 % | yes |
| ff_n40C_1v95/path.fault.min_for_max | -34.10 % against SPICE max 522.2 ps | 10 % | yes |
| ff_n40C_1v95/path.xtalk.fault.min_spef_for_max | OpenSTA max 195.0 ps with the min SPEF, SPICE max 977.6 ps, -80.05 % | 10 % | yes |
| ff_n40C_1v95/path.xtalk.max.limit.fast | -10.01 % of 977.6 ps | 10 % | yes |
| ff_n40C_1v95/path.xtalk.max.limit.slow | +10.01 % of 977.6 ps | 10 % | yes |
| ff_n40C_1v95/path.xtalk.min.limit.fast | -10.01 % of 153.3 ps | 10 % | yes |
| ff_n40C_1v95/path.xtalk.min.limit.slow | +10.01 % of 153.3 ps | 10 % | yes |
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
| input.bus12_segments_0 | exit 2: '/tmp/pytest-of-root/pytest-34/test_bad_input_is_refused_befo0/spec.toml: [buses.bus12] segments = 0: must be a whole number >= 1' | exit 2, one line matching 'spec\\.toml: \\[buses\\.bus12\\] segments = 0: must be a whole number >= 1' | yes |
| input.corner_unknown | exit 2: "unknown corner 'warm' (the spec /tmp/ci11/spec.toml names: tt_025C_1v80 (nominal), tt_100C_1v80 (hot-nominal), ss_n40C_1v60 (cold-low-supply), ss_100C_1v60 (hot-low-supply), ff_n40C_1v95 (cold-high-supply), ff_100C_1v95 (hot-high-supply); or 'all')" | exit 2, one line matching "unknown corner 'warm'" | yes |
| input.derate_swapped | exit 2: '/tmp/pytest-of-root/pytest-34/test_bad_input_is_refused_befo2/spec.toml: [derate]: early 1.05 and late 0.95 must satisfy early <= 1 <= late' | exit 2, one line matching '\\[derate\\]: early 1\\.05 and late 0\\.95 must satisfy early <= 1 <= late' | yes |
| input.jobs_0 | exit 9: "PARTIVOLT_JOBS='0' is not a positive whole number (parallel ngspice runs)" | exit 9, one line matching "PARTIVOLT_JOBS='0' is not a positive whole number" | yes |
| input.jobs_abc | exit 9: "PARTIVOLT_JOBS='abc' is not a positive whole number (parallel ngspice runs)" | exit 9, one line matching "PARTIVOLT_JOBS='abc' is not a positive whole number" | yes |
| input.kit_no_tools | exit 7: 'missing tool: ngspice, magic, klayout, netgen, openroad, sta, yosys not on PATH (partivolt kit needs them)' | exit 7, one line matching 'missing tool: ngspice, magic, klayout, netgen, openroad, sta, yosys not on PATH' | yes |
| input.kit_unknown | exit 3: 'nokit: nokit (no folder /opt/pdk/nokit)' | exit 3, one line matching 'nokit: nokit \\(no folder .*\\)' | yes |
| input.length_negative | exit 2: '/tmp/pytest-of-root/pytest-34/test_bad_input_is_refused_befo7/spec.toml: [bus] length = -5: must be above 0 um' | exit 2, one line matching 'spec\\.toml: \\[bus\\] length = -5: must be above 0 um' | yes |
| input.liberty_unknown | exit 2: "/tmp/pytest-of-root/pytest-34/test_bad_input_is_refused_befo8/spec.toml: [corners.tt_025C_1v80] reference_liberty = 'sky130_fd_sc_hd__tt_999C.lib': no such Liberty in /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib" | exit 2, one line matching "reference_liberty = 'sky130_fd_sc_hd__tt_999C\\.lib': no such Liberty in" | yes |
| input.lines_0 | exit 2: '/tmp/pytest-of-root/pytest-34/test_bad_input_is_refused_befo9/spec.toml: [bus] lines = 0: must be a whole number >= 2' | exit 2, one line matching 'spec\\.toml: \\[bus\\] lines = 0: must be a whole number >= 2' | yes |
| input.lines_1 | exit 2: '/tmp/pytest-of-root/pytest-34/test_bad_input_is_refused_befo10/spec.toml: [bus] lines = 1: must be a whole number >= 2' | exit 2, one line matching 'spec\\.toml: \\[bus\\] lines = 1: must be a whole number >= 2' | yes |
| input.option_unknown | exit 9: 'partivolt: unrecognized arguments: --bogus (see partivolt --help)' | exit 9, one line matching 'partivolt: unrecognized arguments: --bogus \\(see partivolt --help\\)' | yes |
| input.out_not_writable | exit 8: 'output folder /tmp/pytest-of-root/pytest-34/test_bad_input_is_refused_befo12/plain_file/sub is not writable (a file stands in its path): give a writable one with PARTIVOLT_OUT' | exit 8, one line matching 'output folder .*plain_file/sub is not writable \\(a file stands in its path\\): give a writable one with PARTIVOLT_OUT' | yes |
| input.out_read_only_fs | exit 8: 'output folder /proc/partivolt-out is not writable (No such file or directory): give a writable one with PARTIVOLT_OUT' | exit 8, one line matching 'output folder /proc/partivolt-out is not writable' | yes |
| input.rc_corner_unknown | exit 2: "/tmp/pytest-of-root/pytest-34/test_bad_input_is_refused_befo14/spec.toml: [corners.tt_025C_1v80] rc_corner = 'typ': not one of min, nom, max" | exit 2, one line matching "\\[corners\\.tt_025C_1v80\\] rc_corner = 'typ': not one of min, nom, max" | yes |
| input.runs_not_writable | exit 8: 'run folder /tmp/pytest-of-root/pytest-34/test_bad_input_is_refused_befo15/plain_file/sub is not writable (a file stands in its path): give a writable one with PARTIVOLT_RUNS' | exit 8, one line matching 'run folder .*plain_file/sub is not writable' | yes |
| input.section_unknown | exit 2: "/tmp/pytest-of-root/pytest-34/test_bad_input_is_refused_befo16/spec.toml: [corners.tt_025C_1v80] section = 'zz': not a section of sky130A's sky130.lib.spice (it has tt, sf, ff, ss, fs, ll, hh, hl, lh, tt_mm, sf_mm, ff_mm, ss_mm, fs_mm, ll_mm, hh_mm, hl_mm, lh_mm, mc)" | exit 2, one line matching "spec\\.toml: \\[corners\\.tt_025C_1v80\\] section = 'zz': not a section of sky130A's sky130\\.lib\\.spice \\(it has tt, sf, ff, ss, fs" | yes |
| input.segments_0 | exit 2: '/tmp/pytest-of-root/pytest-34/test_bad_input_is_refused_befo17/spec.toml: [bus] segments = 0: must be a whole number >= 1' | exit 2, one line matching 'spec\\.toml: \\[bus\\] segments = 0: must be a whole number >= 1' | yes |
| input.slews_not_increasing | exit 2: '/tmp/pytest-of-root/pytest-34/test_bad_input_is_refused_befo18/spec.toml: [characterisation] slews: must be strictly increasing (0.02 then 0.01)' | exit 2, one line matching '\\[characterisation\\] slews: must be strictly increasing \\(0\\.02 then 0\\.01\\)' | yes |
| input.spec_missing | exit 2: 'no spec file at /tmp/pytest-of-root/pytest-34/test_bad_input_is_refused_befo19/none.toml' | exit 2, one line matching 'no spec file at .*none\\.toml' | yes |
| input.sweep_no_ngspice | exit 7: 'missing tool: ngspice not on PATH (partivolt sweep needs them)' | exit 7, one line matching 'missing tool: ngspice not on PATH' | yes |
| input.temperature_missing | exit 2: '/tmp/pytest-of-root/pytest-34/test_bad_input_is_refused_befo21/spec.toml: [corners.tt_025C_1v80]: missing temperature' | exit 2, one line matching 'spec\\.toml: \\[corners\\.tt_025C_1v80\\]: missing temperature' | yes |
| input.temperature_text | exit 2: "/tmp/pytest-of-root/pytest-34/test_bad_input_is_refused_befo22/spec.toml: [corners.tt_025C_1v80] temperature = 'warm': must be a number in C" | exit 2, one line matching "spec\\.toml: \\[corners\\.tt_025C_1v80\\] temperature = 'warm': must be a number in C" | yes |
| input.toml_syntax | exit 2: '/tmp/pytest-of-root/pytest-34/test_bad_input_is_refused_befo23/spec.toml: line 85, column 9: TOML syntax error: Invalid value' | exit 2, one line matching 'spec\\.toml: line \\d+, column \\d+: TOML syntax error: Invalid value' | yes |
| input.tools_missing | exit 7: 'missing tool: magic, klayout, netgen, openroad, yosys not on PATH (partivolt run needs them)' | exit 7, one line matching 'missing tool: magic, klayout, netgen, openroad, yosys not on PATH \\(partivolt run needs them\\)' | yes |
| input.vdd_negative | exit 2: '/tmp/pytest-of-root/pytest-34/test_bad_input_is_refused_befo25/spec.toml: [corners.tt_025C_1v80] vdd = -1.8: must be above 0 V' | exit 2, one line matching 'spec\\.toml: \\[corners\\.tt_025C_1v80\\] vdd = -1\\.8: must be above 0 V' | yes |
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
| limit.heldout.INV_X1.A.cell_fall.fast.abs | -9.44 % (-2.00 ps of 21.22 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.cell_fall.fast.rel | -5.01 % (-26.23 ps of 524.15 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.cell_fall.slow.abs | +9.44 % (+2.00 ps of 21.22 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.cell_fall.slow.rel | +5.00 % (+26.23 ps of 524.15 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.cell_rise.fast.abs | -6.98 % (-2.00 ps of 28.67 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.cell_rise.fast.rel | -5.01 % (-36.70 ps of 733.23 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.cell_rise.slow.abs | +6.98 % (+2.00 ps of 28.67 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.cell_rise.slow.rel | +5.01 % (+36.70 ps of 733.23 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.fall_transition.fast.abs | -15.85 % (-2.00 ps of 12.63 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.fall_transition.fast.rel | -5.01 % (-21.10 ps of 421.48 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.fall_transition.slow.abs | +15.85 % (+2.00 ps of 12.63 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.fall_transition.slow.rel | +5.01 % (+21.10 ps of 421.48 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.rise_transition.fast.abs | -10.12 % (-2.00 ps of 19.78 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.rise_transition.fast.rel | -5.00 % (-29.74 ps of 594.20 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.rise_transition.slow.abs | +10.12 % (+2.00 ps of 19.78 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.INV_X1.A.rise_transition.slow.rel | +5.00 % (+29.74 ps of 594.20 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_fall.fast.abs | -6.57 % (-2.00 ps of 30.45 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_fall.fast.rel | -5.00 % (-18.98 ps of 379.14 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_fall.slow.abs | +6.57 % (+2.00 ps of 30.45 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_fall.slow.rel | +5.00 % (+18.98 ps of 379.14 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_rise.fast.abs | -6.12 % (-2.00 ps of 32.70 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_rise.fast.rel | -5.00 % (-23.94 ps of 478.37 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_rise.slow.abs | +6.12 % (+2.00 ps of 32.70 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.cell_rise.slow.rel | +5.01 % (+23.94 ps of 478.37 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.fall_transition.fast.abs | -9.23 % (-2.00 ps of 21.70 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.fall_transition.fast.rel | -5.00 % (-16.02 ps of 320.00 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.fall_transition.slow.abs | +9.23 % (+2.00 ps of 21.70 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.fall_transition.slow.rel | +5.00 % (+16.02 ps of 320.00 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.rise_transition.fast.abs | -6.75 % (-2.00 ps of 29.66 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.rise_transition.fast.rel | -5.00 % (-19.86 ps of 396.80 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.rise_transition.slow.abs | +6.75 % (+2.00 ps of 29.66 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| limit.heldout.NAND2_X1.B.rise_transition.slow.rel | +5.00 % (+19.86 ps of 396.80 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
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
| limit.pincap.large | +10.01 % (0.00235699 vs 0.00214252) [AC: no side input: 2.1425 fF] | 10 % | yes |
| limit.pincap.small | -10.01 % (0.00192805 vs 0.00214252) [AC: no side input: 2.1425 fF] | 10 % | yes |
| limit.sense.swing | simulated non_unate (output moves +1.618 to +1.618 V for a rising input), Liberty positive_unate | Liberty timing_sense = simulated direction | yes |
| lint.attribute | cell INV_X1: unknown attribute 'aera' | lint clean | yes |
| lint.direction | cell INV_X1 pin Y: no direction | lint clean | yes |
| lint.duplicate_cell | cell INV_X1: duplicate cell | lint clean | yes |
| lint.function | cell INV_X1 pin Y: function names 'Z', not an input pin of the cell | lint clean | yes |
| lint.function_on_output | cell NAND2_X1 pin Y: function names 'Y', not an input pin of the cell | lint clean | yes |
| lint.group | cell INV_X1: unknown group 'bundle' | lint clean | yes |
| lint.increasing_limit | index_1 0.02, 0.02: ['lu_table_template delay_8x7 index_1: indices not strictly increasing: [0.02, 0.02, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5]'] | strictly increasing | yes |
| lint.index_order | lu_table_template delay_8x7 index_1: indices not strictly increasing: [0.02, 0.085, 0.04, 0.175, 0.36, 0.73, 1.05, 1.5] | lint clean | yes |
| lint.index_repeat | lu_table_template delay_8x7 index_1: indices not strictly increasing: [0.02, 0.02, 0.085, 0.175, 0.36, 0.73, 1.05, 1.5] | lint clean | yes |
| lint.infinite | cell INV_X1 pin Y timing 0 rise_transition: non-finite value | lint clean | yes |
| lint.negative | cell INV_X1 pin Y timing 0 rise_transition: negative value -0.0168697 | lint clean | yes |
| lint.negative_limit | first value -1e-9: ['cell INV_X1 pin Y timing 0 rise_transition: negative value -1e-09'] | value >= 0 | yes |
| lint.no_related_pin | cell INV_X1 pin Y timing 0: no related_pin | lint clean | yes |
| lint.non-finite | cell INV_X1 pin Y timing 0 rise_transition: non-finite value | lint clean | yes |
| lint.related_pin | cell INV_X1 pin Y timing 0: related_pin 'Q' is not a pin of the cell | lint clean | yes |
| lint.semicolon | line 43: statement does not end with ';': area : 3.7536 | lint clean | yes |
| lint.shape | cell INV_X1 pin Y timing 0 rise_transition: values are 8 rows of [6, 7], indices want 8 x 7 | lint clean | yes |
| lint.syntax | does not parse: Error on line 270, position 9: UnexpectedToken("'(' \| ':'", 'area') | lint clean | yes |
| lint.template | cell INV_X1 pin Y timing 0 cell_rise: template 'delay_99x99' is not defined | lint clean | yes |
| lint.threshold | library: no slew_upper_threshold_pct_fall | lint clean | yes |
| noise.planted_grounded_coupling | 1011.5 mV | 36.0 mV | yes |
| noise.wrtp_glitch_past_bound | 36.04 mV | 36.0 mV | yes |
| path.limit.fast | -10.01 % | 10 % | yes |
| path.limit.slow | +10.01 % | 10 % | yes |
| path.spef_missing_bus3 | notated and 1 partially unannotated drivers with /tmp/pytest-of-root/pytest-34/test_spef_missing_a_bus_net_is0/cut.spef: | every driver annotated | yes |
| ss_100C_1v60/noise.glitch_past_margin | 0.6394 V | 0.6388 V | yes |
| ss_100C_1v60/noise.output_past_margin | 0.6425 V | 0.6419 V | yes |
| ss_100C_1v60/path.fault.max_for_min | +28.46 % against SPICE min 800.0 ps | 10 % | yes |
| ss_100C_1v60/path.fault.min_for_max | -20.94 % against SPICE max 1016.1 ps | 10 % | yes |
| ss_100C_1v60/path.xtalk.fault.min_spef_for_max | OpenSTA max 358.2 ps with the min SPEF, SPICE max 1882.0 ps, -80.97 % | 10 % | yes |
| ss_100C_1v60/path.xtalk.max.limit.fast | -10.01 % of 1882.0 ps | 10 % | yes |
| ss_100C_1v60/path.xtalk.max.limit.slow | +10.01 % of 1882.0 ps | 10 % | yes |
| ss_100C_1v60/path.xtalk.min.limit.fast | -10.01 % of 327.2 ps | 10 % | yes |
| ss_100C_1v60/path.xtalk.min.limit.slow | +10.01 % of 327.2 ps | 10 % | yes |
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
| ss_n40C_1v60/noise.glitch_past_margin | 0.7662 V | 0.7654 V | yes |
| ss_n40C_1v60/noise.output_past_margin | 0.6456 V | 0.6450 V | yes |
| ss_n40C_1v60/path.fault.max_for_min | +62.61 % against SPICE min 807.4 ps | 10 % | yes |
| ss_n40C_1v60/path.fault.min_for_max | -37.74 % against SPICE max 1294.5 ps | 10 % | yes |
| ss_n40C_1v60/path.xtalk.fault.min_spef_for_max | OpenSTA max 431.1 ps with the min SPEF, SPICE max 2329.2 ps, -81.49 % | 10 % | yes |
| ss_n40C_1v60/path.xtalk.max.limit.fast | -10.01 % of 2329.2 ps | 10 % | yes |
| ss_n40C_1v60/path.xtalk.max.limit.slow | +10.01 % of 2329.2 ps | 10 % | yes |
| ss_n40C_1v60/path.xtalk.min.limit.fast | -10.01 % of 316.7 ps | 10 % | yes |
| ss_n40C_1v60/path.xtalk.min.limit.slow | +10.01 % of 316.7 ps | 10 % | yes |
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
| sweep.INV_X1.cell.fall.heldout.delay.bound.too_fast | -5.00 % (-7.62 ps of 152.31 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.cell.fall.heldout.delay.bound.too_slow | +5.00 % (+7.62 ps of 152.31 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.cell.fall.heldout.slew.bound.too_fast | -5.01 % (-8.45 ps of 168.83 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.cell.fall.heldout.slew.bound.too_slow | +5.01 % (+8.45 ps of 168.83 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.cell.rise.heldout.delay.bound.too_fast | -5.01 % (-10.39 ps of 207.67 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.cell.rise.heldout.delay.bound.too_slow | +5.01 % (+10.39 ps of 207.67 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.cell.rise.heldout.slew.bound.too_fast | -5.00 % (-13.74 ps of 274.55 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.cell.rise.heldout.slew.bound.too_slow | +5.00 % (+13.74 ps of 274.55 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.wire.fall.heldout.delay.bound.too_fast | -5.00 % (-383.56 ps of 7663.60 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.wire.fall.heldout.delay.bound.too_slow | +5.01 % (+383.56 ps of 7663.60 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.wire.fall.heldout.slew.bound.too_fast | -5.00 % (-498.25 ps of 9955.14 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.wire.fall.heldout.slew.bound.too_slow | +5.00 % (+498.25 ps of 9955.14 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.wire.rise.heldout.delay.bound.too_fast | -5.00 % (-526.72 ps of 10523.97 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.wire.rise.heldout.delay.bound.too_slow | +5.00 % (+526.72 ps of 10523.97 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.wire.rise.heldout.slew.bound.too_fast | -5.00 % (-748.42 ps of 14953.47 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X1.wire.rise.heldout.slew.bound.too_slow | +5.00 % (+748.42 ps of 14953.47 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.cell.fall.heldout.delay.bound.too_fast | -5.01 % (-3.05 ps of 60.93 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.cell.fall.heldout.delay.bound.too_slow | +5.01 % (+3.05 ps of 60.93 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.cell.fall.heldout.slew.bound.too_fast | -5.00 % (-2.27 ps of 45.29 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.cell.fall.heldout.slew.bound.too_slow | +5.00 % (+2.27 ps of 45.29 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.cell.rise.heldout.delay.bound.too_fast | -5.00 % (-3.74 ps of 74.63 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.cell.rise.heldout.delay.bound.too_slow | +5.00 % (+3.74 ps of 74.63 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.cell.rise.heldout.slew.bound.too_fast | -5.00 % (-3.74 ps of 74.82 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.cell.rise.heldout.slew.bound.too_slow | +5.00 % (+3.74 ps of 74.82 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.wire.fall.heldout.delay.bound.too_fast | -5.01 % (-213.43 ps of 4264.43 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.wire.fall.heldout.delay.bound.too_slow | +5.01 % (+213.43 ps of 4264.43 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.wire.fall.heldout.slew.bound.too_fast | -5.01 % (-306.59 ps of 6125.75 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.wire.fall.heldout.slew.bound.too_slow | +5.01 % (+306.59 ps of 6125.75 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.wire.rise.heldout.delay.bound.too_fast | -5.01 % (-248.34 ps of 4961.80 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.wire.rise.heldout.delay.bound.too_slow | +5.01 % (+248.34 ps of 4961.80 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.wire.rise.heldout.slew.bound.too_fast | -5.00 % (-357.46 ps of 7142.12 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.INV_X4.wire.rise.heldout.slew.bound.too_slow | +5.00 % (+357.46 ps of 7142.12 ps), 1.00 of the allowance | 5 % or 2 ps | yes |
| sweep.crossover.confirm.min.below_resolution.left | direct: -0.0499 ps over 35.0..50.0 C (-0.0033 ps/C), +0.0501 ps over 50.0..65.0 C (+0.0033 ps/C); model's signs - + | each side's slope of the model's sign, \|move\| > 0.05 ps (opposite signs) | yes |
| sweep.crossover.confirm.min.below_resolution.right | direct: -0.0501 ps over 35.0..50.0 C (-0.0033 ps/C), +0.0499 ps over 50.0..65.0 C (+0.0033 ps/C); model's signs - + | each side's slope of the model's sign, \|move\| > 0.05 ps (opposite signs) | yes |
| sweep.crossover.confirm.min.wrong_sign.left | direct: +0.0501 ps over 35.0..50.0 C (+0.0033 ps/C), +0.0501 ps over 50.0..65.0 C (+0.0033 ps/C); model's signs - + | each side's slope of the model's sign, \|move\| > 0.05 ps (opposite signs) | yes |
| sweep.crossover.confirm.min.wrong_sign.right | direct: -0.0501 ps over 35.0..50.0 C (-0.0033 ps/C), -0.0501 ps over 50.0..65.0 C (-0.0033 ps/C); model's signs - + | each side's slope of the model's sign, \|move\| > 0.05 ps (opposite signs) | yes |
| sweep.crossover.confirm.none.below_resolution.left | direct: -0.0499 ps over -40.0..42.5 C (-0.0006 ps/C), -0.0501 ps over 42.5..125.0 C (-0.0006 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.crossover.confirm.none.below_resolution.right | direct: -0.0501 ps over -40.0..42.5 C (-0.0006 ps/C), -0.0499 ps over 42.5..125.0 C (-0.0006 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.crossover.confirm.none.wrong_sign.left | direct: +0.0501 ps over -40.0..42.5 C (+0.0006 ps/C), -0.0501 ps over 42.5..125.0 C (-0.0006 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.crossover.confirm.none.wrong_sign.right | direct: -0.0501 ps over -40.0..42.5 C (-0.0006 ps/C), +0.0501 ps over 42.5..125.0 C (+0.0006 ps/C); model's signs - - | each side's slope of the model's sign, \|move\| > 0.05 ps (none: one sign) | yes |
| sweep.extrapolated.1v39.25C | 1.39 V, 25.0 C: Answer(delay_ns=0.1592023532941225, slew_ns=0.1726783260600313, extrapolated=True) | inside 1.4..1.95 V and -40..125 C | yes |
| sweep.extrapolated.1v67.-41C | 1.6749999999999998 V, -41.0 C: Answer(delay_ns=0.1119565266271042, slew_ns=0.1141800286595143, extrapolated=True) | inside 1.4..1.95 V and -40..125 C | yes |
| sweep.extrapolated.1v67.126C | 1.6749999999999998 V, 126.0 C: Answer(delay_ns=0.13568173923995808, slew_ns=0.15031500011013377, extrapolated=True) | inside 1.4..1.95 V and -40..125 C | yes |
| sweep.extrapolated.1v96.25C | 1.96 V, 25.0 C: Answer(delay_ns=0.10271493944572692, slew_ns=0.10810555310105663, extrapolated=True) | inside 1.4..1.95 V and -40..125 C | yes |
| sweep.measure.bound.high | +0.50050 % | 0.5 % | yes |
| sweep.measure.bound.low | -0.50050 % | 0.5 % | yes |
| sweep.measure.fault.delay_at_40pct | INV_X1-cell delay 19.75 %; INV_X1-wire delay 21.02 %; INV_X4-cell delay 15.21 %; INV_X4-wire delay 21.90 % | 0.5 % | yes |
| sweep.measure.fault.slew_10_90 | INV_X1-cell slew 43.41 %; INV_X1-wire slew 51.25 %; INV_X4-cell slew 44.87 %; INV_X4-wire slew 59.23 % | 0.5 % | yes |
| sweep.measure.fault.swapped_edge | INV_X1-cell slew 181.84 %; INV_X1-wire slew 158.36 %; INV_X4-cell slew 181.59 %; INV_X4-wire delay 70.29 % | 0.5 % | yes |
| sweep.r_t.fault.tc_dropped | 28.37 % at -40 C, 23.36 % at 125 C | 0.1 % | yes |
| sweep.settle.bound.fall | 0.009009 V | 0.005 VDD | yes |
| sweep.settle.bound.rise | 1.790991 V | 0.005 VDD | yes |
| tt_025C_1v80/noise.glitch_past_margin | 0.7731 V | 0.7723 V | yes |
| tt_025C_1v80/noise.output_past_margin | 0.6547 V | 0.6541 V | yes |
| tt_025C_1v80/path.fault.max_for_min | +35.00 % against SPICE min 481.5 ps | 10 % | yes |
| tt_025C_1v80/path.fault.min_for_max | -24.74 % against SPICE max 643.4 ps | 10 % | yes |
| tt_025C_1v80/path.xtalk.fault.min_spef_for_max | OpenSTA max 250.4 ps with the min SPEF, SPICE max 1193.5 ps, -79.02 % | 10 % | yes |
| tt_025C_1v80/path.xtalk.max.limit.fast | -10.01 % of 1193.5 ps | 10 % | yes |
| tt_025C_1v80/path.xtalk.max.limit.slow | +10.01 % of 1193.5 ps | 10 % | yes |
| tt_025C_1v80/path.xtalk.min.limit.fast | -10.01 % of 214.8 ps | 10 % | yes |
| tt_025C_1v80/path.xtalk.min.limit.slow | +10.01 % of 214.8 ps | 10 % | yes |
| tt_025C_1v80/views.liberty_header.operating_voltage_off | Liberty operating_conditions voltage: written 1.5, corner 1.8 | 1.8 V | yes |
| tt_025C_1v80/views.liberty_header.rc_corner_off | Liberty comment rc_corner: written min, spec nom | rc_corner nom | yes |
| tt_025C_1v80/views.liberty_header.reference_liberty_off | Liberty comment reference_liberty: written sky130_fd_sc_hd__tt_100C_1v80.lib, spec sky130_fd_sc_hd__tt_025C_1v80.lib | reference_liberty sky130_fd_sc_hd__tt_025C_1v80.lib | yes |
| tt_025C_1v80/views.liberty_header.section_off | Liberty comment section: written ss, spec tt | section tt | yes |
| tt_025C_1v80/views.liberty_header.temperature_off | Liberty nom_temperature: written 100, expected 25.0; Liberty operating_conditions temperature: written 100, corner 25.0; Liberty comment temperature: written 100, spec 25.0 | temperature 25.0 | yes |
| tt_025C_1v80/views.liberty_header.vdd_off | Liberty nom_voltage: written 1.95, expected 1.8; Liberty operating_conditions voltage: written 1.95, corner 1.8; Liberty comment vdd: written 1.95, spec 1.8 | vdd 1.8 | yes |
| tt_025C_1v80/views.spef.c.other_rc | C of RC corner max: SPEF bus1 ground C 17.7097 fF, wire model (nom) 16.8481 fF | C of RC corner nom | yes |
| tt_025C_1v80/views.spef.r.rc_max | SPEF bus1 R 555.506 ohm, ngspice kit resistor at 25 C, rc nom 362.465 ohm (+53.258 %, bound 0.1 %) | 0.1 % | yes |
| tt_025C_1v80/views.spef.r.temperature_-40C | SPEF bus1 R 286.914 ohm, ngspice kit resistor at 25 C, rc nom 362.465 ohm (-20.844 %, bound 0.1 %) | 0.1 % | yes |
| tt_025C_1v80/views.spef.r.temperature_plus_1C | SPEF bus1 R 363.635 ohm, ngspice kit resistor at 25 C, rc nom 362.465 ohm (+0.323 %, bound 0.1 %) | 0.1 % | yes |
| tt_025C_1v80/views.spef_header.rc_corner_off | SPEF rc_corner min, spec pairs tt_025C_1v80 with nom | rc_corner nom | yes |
| tt_025C_1v80/views.spef_header.temperature_off | SPEF temperature 100, corner 25.0 | temperature 25.0 | yes |
| tt_025C_1v80/wrtp.fixedpoint.rewrite.replay_x-1 | 863.508 mV | 3 mV | yes |
| tt_025C_1v80/wrtp.fixedpoint.rewrite.replay_x0 | 465.927 mV | 3 mV | yes |
| tt_025C_1v80/wrtp.twolevel.fault.dudt_dropped | 7 sweeps, last change 5.76 mV | <= 6 sweeps | yes |
| tt_025C_1v80/wrtp.twolevel.fault.sign_flipped | 7 sweeps, last change 192 mV | <= 6 sweeps | yes |
| tt_100C_1v80/noise.glitch_past_margin | 0.7088 V | 0.7081 V | yes |
| tt_100C_1v80/noise.output_past_margin | 0.6289 V | 0.6283 V | yes |
| tt_100C_1v80/path.fault.max_for_min | +24.60 % against SPICE min 498.6 ps | 10 % | yes |
| tt_100C_1v80/path.fault.min_for_max | -18.32 % against SPICE max 615.8 ps | 10 % | yes |
| tt_100C_1v80/path.xtalk.fault.min_spef_for_max | OpenSTA max 241.3 ps with the min SPEF, SPICE max 1141.3 ps, -78.86 % | 10 % | yes |
| tt_100C_1v80/path.xtalk.max.limit.fast | -10.01 % of 1141.3 ps | 10 % | yes |
| tt_100C_1v80/path.xtalk.max.limit.slow | +10.01 % of 1141.3 ps | 10 % | yes |
| tt_100C_1v80/path.xtalk.min.limit.fast | -10.01 % of 223.2 ps | 10 % | yes |
| tt_100C_1v80/path.xtalk.min.limit.slow | +10.01 % of 223.2 ps | 10 % | yes |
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
| views.sdc.max_capacitance_off | SDC max_capacitance: written 0.080081, spec 0.08 | written = spec | yes |
| views.sdc.max_transition_off | SDC max_transition: written 1.501501, spec 1.5 | written = spec | yes |
| views.sdc.output_load_off | SDC output_load: written 0.005006, spec 0.005 | written = spec | yes |
| views.spef.c.bound.high | C x 1.001010: ['SPEF bus1 ground C 16.8652 fF, wire model (nom) 16.8481 fF'] | 0.1 % | yes |
| views.spef.c.bound.low | C x 0.998990: ['SPEF bus1 ground C 16.8311 fF, wire model (nom) 16.8481 fF'] | 0.1 % | yes |
| views.spef.r.bound.high | R x 1.001010: ['SPEF bus1 R 362.831 ohm, ngspice 362.465 ohm (+0.101 %, bound 0.1 %)'] | 0.1 % | yes |
| views.spef.r.bound.low | R x 0.998990: ['SPEF bus1 R 362.099 ohm, ngspice 362.465 ohm (-0.101 %, bound 0.1 %)'] | 0.1 % | yes |
| views.sta.function_unknown_pin | OpenSTA read_check.tcl in read_check-zeknk95x: exit -11: Warning 1130: badfn.lib line 252, function references unknown port C. | no OpenSTA message, exit 0 | yes |
| views.sta.one_unannotated_driver | OpenSTA: 1 unannotated and 0 partially unannotated drivers with one.spef: | 0 unannotated drivers | yes |
| views.sta.short_table_row | OpenSTA read_check.tcl in read_check-mv6j_8z3: exit 0: Warning 1259: short.lib line 78, cell_rise row has 7 columns but axis has 8. | no OpenSTA message | yes |
| views.yosys.no_area | Yosys: no 'Chip area' in stat -liberty: noarea.lib gives its cells no area (yosys.log) | a known chip area | yes |
| views.yosys.no_buffer | Yosys mapping onto nobuf2.lib (yosys.log): exit 1: ERROR: ABC failed with status B | no ABC library complaint | yes |
| windows.bus.settle_tolerance | 9.045 mV below the rest level: bus_full.sp: pattern 'single', line 4 (quiet line back to its rest level), edge rise: not settled at 3.658e-09 s: far end -9.0 mV from its rail (tolerance 9.0 mV, 0.5 % of VDD): window 3.61e-09 s too  | 9.000 mV | yes |
| windows.bus.window_too_short | bus_full.sp: pattern 'opposite', line 3 (switching line), edge rise: not settled at 2.739e-09 s: far end -9.1 mV from its rail (tolerance 9.0 mV, 0.5 % of VDD): window 2.692e-09 s too short | within 0.5 % of VDD at the end of a 2.692 ns window | yes |
| windows.char.window_at_prediction | 0.9 x the predicted 2.908 ns: char_INV_X1_A.sp: Y did not settle (rise) at slew 0.01 ns, load 0.08 pF: 1.5850 V at the end of the window, rail 1.6 V (window too short) | within 0.5 % of VDD of the rail before the next edge | yes |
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
| wire.c.magic_style_gate | magic_extract: asked for style ngspice(nokit), /tmp/ci11/runs/20261217-044029-tests-1914-cfs5hemc/rc-corners/bad-style/b | the .ext header names the style asked for | yes |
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
| wrtp.fixedpoint.current.inductive_x-1 | 19.083 mV | 3 mV | yes |
| wrtp.fixedpoint.current.inductive_x0 | 9.625 mV | 3 mV | yes |
| wrtp.fixedpoint.voltage.inductive_x-1 | 22.273 mV | 3 mV | yes |
| wrtp.fixedpoint.voltage.inductive_x0 | 11.289 mV | 3 mV | yes |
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
| wrtp.opposite.compare.delay_shift | shift 22.951 ps | 20.865 ps | yes |
| wrtp.opposite.compare.glitch_offset | offset -39.60 mV | 36.00 mV | yes |
| wrtp.same_point.x-1.1 | 3.300 mV | 3 mV | yes |
| wrtp.same_point.x1.1 | 3.300 mV | 3 mV | yes |
| wrtp.single.compare.delay_shift | shift 10.098 ps | 9.179 ps | yes |
| wrtp.single.compare.glitch_offset | offset -39.60 mV | 36.00 mV | yes |
| wrtp.stop.growing.4 | 4 growing sweeps | 4 in a row | yes |
| wrtp.stop.runaway.x1.01 | 1.8180 V | 1.8000 V | yes |
| wrtp.twolevel.sweeps.n6.c1.01 | 6 sweeps, last change 1.01 mV | <= 6 sweeps | yes |
| wrtp.twolevel.sweeps.n7.c0.99 | 7 sweeps, last change 0.99 mV | <= 6 sweeps | yes |

</details>

## CI

| run | wall time |
|---|---|
| clean clone, 2 cores (taskset -c 0,1), empty HOME: .ci/run (install + tests) | 21 min 05 s (setup 31 s, pytest 1232 s, 1362 tests) |
| main job, 6 cores: partivolt run (default corner: ten cells, two-level WR-TP, crosstalk factors, noise) | 51.6 s |
| main job, 6 cores: partivolt run --corner all | 5 min 44 s (344 s) |
| partivolt fd --geometry all --report, 6 cores (five geometries, the kit's RC line, four coupled cases) | 20 s |

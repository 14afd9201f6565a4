# Supply x temperature: the driver-plus-wire path, section tt

Written by `partivolt sweep --report` from `tt` (wall time of the study 192 s). The path, deck and model are in docs/sweep.md.

## The path and its two lengths

Driver (INV_X1, INV_X4) -> one met1 line of the bus's cross-section (an inner line, its neighbours grounded, 20 pi sections, R(T) of the kit's met1 resistor) -> INV_X1 (its input pin the load). Input: an ideal ramp of 0.05 ns (20-80). Delay: driver input 50 % to far end 50 %; slew: far end 20-80 %; edges named by the far end.

Wire share = 1 - D(line R = 0, same C) / D(line), at 1.8 V, 25 C:

| driver | length | um | edge | delay (ns) | delay, R = 0 (ns) | wire share |
|---|---|---|---|---|---|---|
| INV_X1 | cell | 100 | fall | 0.1119 | 0.1112 | 0.007 |
| INV_X1 | cell | 100 | rise | 0.1779 | 0.1770 | 0.005 |
| INV_X1 | wire | 5000 | fall | 5.5931 | 3.9619 | 0.292 |
| INV_X1 | wire | 5000 | rise | 8.7120 | 6.7759 | 0.222 |
| INV_X4 | cell | 100 | fall | 0.0470 | 0.0462 | 0.016 |
| INV_X4 | cell | 100 | rise | 0.0656 | 0.0647 | 0.014 |
| INV_X4 | wire | 5000 | fall | 3.2817 | 1.0096 | 0.692 |
| INV_X4 | wire | 5000 | rise | 3.9926 | 1.7161 | 0.570 |

## The sweep box

VDD 1.4 to 1.95 V (12 supplies), temperature -40 to 125 C (12 temperatures), 144 points a path and edge; model: bicubic interpolation over (V, T). Answers outside -40..125 C or outside the swept supplies are flagged `extrapolated` (CLI, CSV, API).

## Crossover: the temperature where dDelay/dT changes sign

A supply a row; `min`: the delay falls with temperature below it and rises above it. Each is confirmed by direct runs (one deck a point) on both sides; 'none' gives the slope's sign over -40..125 C.

| VDD (V) | INV_X1 cell 100 um fall | INV_X1 cell 100 um rise | INV_X1 wire 5000 um fall | INV_X1 wire 5000 um rise | INV_X4 cell 100 um fall | INV_X4 cell 100 um rise | INV_X4 wire 5000 um fall | INV_X4 wire 5000 um rise |
|---|---|---|---|---|---|---|---|---|
| 1.40 | none, rising | none, falling | none, rising | none, falling | none, rising | none, falling | none, rising | **6.8 C** min |
| 1.45 | none, rising | none, falling | none, rising | none, falling | none, rising | none, falling | none, rising | **-16.3 C** min |
| 1.50 | none, rising | none, falling | none, rising | none, falling | none, rising | none, falling | none, rising | none, rising |
| 1.55 | none, rising | none, falling | none, rising | none, falling | none, rising | none, falling | none, rising | none, rising |
| 1.60 | none, rising | none, falling | none, rising | none, falling | none, rising | none, falling | none, rising | none, rising |
| 1.65 | none, rising | none, falling | none, rising | **105.1 C** min | none, rising | none, falling | none, rising | none, rising |
| 1.70 | none, rising | none, falling | none, rising | **82.6 C** min | none, rising | none, falling | none, rising | none, rising |
| 1.75 | none, rising | none, falling | none, rising | **59.2 C** min | none, rising | none, falling | none, rising | none, rising |
| 1.80 | none, rising | none, falling | none, rising | **34.1 C** min | none, rising | none, falling | none, rising | none, rising |
| 1.85 | none, rising | none, falling | none, rising | **6.4 C** min | none, rising | none, falling | none, rising | none, rising |
| 1.90 | none, rising | none, falling | none, rising | **-27.0 C** min | none, rising | none, falling | none, rising | none, rising |
| 1.95 | none, rising | none, falling | none, rising | none, rising | none, rising | none, falling | none, rising | none, rising |

96 of 96 confirmed by direct runs.

The cell-dominated paths have none in the box: their delay is the driver's, and a rising far end (the PMOS) gets faster as it warms at every swept supply (temperature inversion), a falling one slower. On the long line the metal's R(T) (tc1 = 3.2e-3 /C: +67 % from -40 to 125 C) adds a rising term that overtakes the devices' inversion above the crossover; with the line's tc set to zero no supply has a crossover (docs/sweep.md, 'Why the wire-dominated crossover differs', has the slopes of each part).

## The temperature-insensitive supply

The supply (on a 1 mV grid of the swept range) at which the delay's spread over -40..125 C is smallest; 'range end' where the minimum lies at an end of the swept supplies.

| driver | length (um) | edge | VDD (V) | spread (ps) |
|---|---|---|---|---|
| INV_X1 | 100 | fall | 1.950 (range end) | 21.69 |
| INV_X1 | 100 | rise | 1.950 (range end) | 21.41 |
| INV_X1 | 5000 | fall | 1.400 (range end) | 1990.87 |
| INV_X1 | 5000 | rise | 1.787 | 142.16 |
| INV_X4 | 100 | fall | 1.895 | 6.02 |
| INV_X4 | 100 | rise | 1.950 (range end) | 8.25 |
| INV_X4 | 5000 | fall | 1.400 (range end) | 1657.13 |
| INV_X4 | 5000 | rise | 1.400 (range end) | 464.80 |

## Interpolation against direct runs at points the sweep never used

12 (V, T) points (seed 20270107, one in each stratum of each axis, off every grid line), each simulated in a deck of its own. Bound: 5 % or 2 ps, the larger.

| driver | length | edge | quantity | worst | of the allowance | met |
|---|---|---|---|---|---|---|
| INV_X1 | cell 100 um | fall | delay_ns | +0.00 % (+0.00 ps of 106.95 ps) at 1.762 V, -30.09 C | 0.001 | yes |
| INV_X1 | cell 100 um | fall | slew_ns | -0.01 % (-0.02 ps of 112.27 ps) at 1.882 V, 23.43 C | 0.003 | yes |
| INV_X1 | cell 100 um | rise | delay_ns | +0.00 % (+0.00 ps of 234.97 ps) at 1.562 V, -5.528 C | 0.000 | yes |
| INV_X1 | cell 100 um | rise | slew_ns | -0.01 % (-0.01 ps of 215.41 ps) at 1.821 V, 89.69 C | 0.001 | yes |
| INV_X1 | wire 5000 um | fall | delay_ns | +0.00 % (+0.07 ps of 7531.04 ps) at 1.433 V, 59.93 C | 0.000 | yes |
| INV_X1 | wire 5000 um | fall | slew_ns | +0.00 % (+0.10 ps of 9553.76 ps) at 1.433 V, 59.93 C | 0.000 | yes |
| INV_X1 | wire 5000 um | rise | delay_ns | -0.00 % (-0.17 ps of 12659.08 ps) at 1.462 V, -17.08 C | 0.000 | yes |
| INV_X1 | wire 5000 um | rise | slew_ns | -0.00 % (-0.27 ps of 17465.55 ps) at 1.462 V, -17.08 C | 0.000 | yes |
| INV_X4 | cell 100 um | fall | delay_ns | -0.01 % (-0.00 ps of 43.92 ps) at 1.935 V, 29.83 C | 0.001 | yes |
| INV_X4 | cell 100 um | fall | slew_ns | +0.07 % (+0.03 ps of 38.76 ps) at 1.526 V, 11.62 C | 0.013 | yes |
| INV_X4 | cell 100 um | rise | delay_ns | -0.00 % (-0.00 ps of 60.58 ps) at 1.821 V, 89.69 C | 0.001 | yes |
| INV_X4 | cell 100 um | rise | slew_ns | +0.04 % (+0.02 ps of 57.55 ps) at 1.935 V, 29.83 C | 0.008 | yes |
| INV_X4 | wire 5000 um | fall | delay_ns | +0.00 % (+0.02 ps of 3857.22 ps) at 1.433 V, 59.93 C | 0.000 | yes |
| INV_X4 | wire 5000 um | fall | slew_ns | -0.00 % (-0.01 ps of 4264.87 ps) at 1.462 V, -17.08 C | 0.000 | yes |
| INV_X4 | wire 5000 um | rise | delay_ns | -0.00 % (-0.04 ps of 4520.40 ps) at 1.462 V, -17.08 C | 0.000 | yes |
| INV_X4 | wire 5000 um | rise | slew_ns | -0.00 % (-0.07 ps of 6139.39 ps) at 1.462 V, -17.08 C | 0.000 | yes |

## Plots

- [INV_X1-cell-fall-delay-map](supply-temperature/INV_X1-cell-fall-delay-map.png)
- [INV_X1-cell-fall-delay-vs-t](supply-temperature/INV_X1-cell-fall-delay-vs-t.png)
- [INV_X1-cell-rise-delay-map](supply-temperature/INV_X1-cell-rise-delay-map.png)
- [INV_X1-cell-rise-delay-vs-t](supply-temperature/INV_X1-cell-rise-delay-vs-t.png)
- [INV_X1-crossover](supply-temperature/INV_X1-crossover.png)
- [INV_X1-wire-fall-delay-map](supply-temperature/INV_X1-wire-fall-delay-map.png)
- [INV_X1-wire-fall-delay-vs-t](supply-temperature/INV_X1-wire-fall-delay-vs-t.png)
- [INV_X1-wire-rise-delay-map](supply-temperature/INV_X1-wire-rise-delay-map.png)
- [INV_X1-wire-rise-delay-vs-t](supply-temperature/INV_X1-wire-rise-delay-vs-t.png)
- [INV_X4-cell-fall-delay-map](supply-temperature/INV_X4-cell-fall-delay-map.png)
- [INV_X4-cell-fall-delay-vs-t](supply-temperature/INV_X4-cell-fall-delay-vs-t.png)
- [INV_X4-cell-rise-delay-map](supply-temperature/INV_X4-cell-rise-delay-map.png)
- [INV_X4-cell-rise-delay-vs-t](supply-temperature/INV_X4-cell-rise-delay-vs-t.png)
- [INV_X4-crossover](supply-temperature/INV_X4-crossover.png)
- [INV_X4-wire-fall-delay-map](supply-temperature/INV_X4-wire-fall-delay-map.png)
- [INV_X4-wire-fall-delay-vs-t](supply-temperature/INV_X4-wire-fall-delay-vs-t.png)
- [INV_X4-wire-rise-delay-map](supply-temperature/INV_X4-wire-rise-delay-map.png)
- [INV_X4-wire-rise-delay-vs-t](supply-temperature/INV_X4-wire-rise-delay-vs-t.png)

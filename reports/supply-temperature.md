# Supply x temperature: the driver-plus-wire path, section tt

Written by `partivolt sweep --report` at commit b7d744b from `20261217-100935-sweep-6884-8hh4mrp_` (wall time of the study 701 s). The path, deck and model are in docs/sweep.md.

## The path and its two lengths

Driver (INV_X1, INV_X4) -> one met1 line of the bus's cross-section (an inner line, its neighbours grounded, 20 pi sections, R(T) of the kit's met1 resistor) -> INV_X1 (its input pin the load). Input: an ideal ramp of 0.05 ns (20-80). Delay: driver input 50 % to far end 50 %; slew: far end 20-80 %; edges named by the far end.

Wire share = 1 - D(line R = 0, same C) / D(line), at 1.8 V, 25 C:

| driver | length | um | edge | delay (ns) | delay, R = 0 (ns) | wire share |
|---|---|---|---|---|---|---|
| INV_X1 | cell | 100 | fall | 0.1098 | 0.1091 | 0.007 |
| INV_X1 | cell | 100 | rise | 0.2319 | 0.2310 | 0.004 |
| INV_X1 | wire | 7000 | fall | 8.9439 | 5.5312 | 0.382 |
| INV_X1 | wire | 7000 | rise | 16.7763 | 12.9602 | 0.227 |
| INV_X4 | cell | 100 | fall | 0.0460 | 0.0452 | 0.016 |
| INV_X4 | cell | 100 | rise | 0.0803 | 0.0794 | 0.011 |
| INV_X4 | wire | 7000 | fall | 6.1066 | 1.4013 | 0.771 |
| INV_X4 | wire | 7000 | rise | 7.7769 | 3.2642 | 0.580 |

## The sweep box

VDD 1.4 to 1.95 V (12 supplies), temperature -40 to 125 C (12 temperatures), 144 points a path and edge; model: bicubic interpolation over (V, T). Answers outside -40..125 C or outside the swept supplies are flagged `extrapolated` (CLI, CSV, API).

## Crossover: the temperature where dDelay/dT changes sign

A supply a row; `min`: the delay falls with temperature below it and rises above it. Each is confirmed by direct runs (one deck a point) on both sides; 'none' gives the slope's sign over -40..125 C.

| VDD (V) | INV_X1 cell 100 um fall | INV_X1 cell 100 um rise | INV_X1 wire 7000 um fall | INV_X1 wire 7000 um rise | INV_X4 cell 100 um fall | INV_X4 cell 100 um rise | INV_X4 wire 7000 um fall | INV_X4 wire 7000 um rise |
|---|---|---|---|---|---|---|---|---|
| 1.40 | none, rising | none, falling | none, rising | none, falling | none, rising | none, falling | none, rising | **2.2 C** min |
| 1.45 | none, rising | none, falling | none, rising | none, falling | none, rising | none, falling | none, rising | **-21.1 C** min |
| 1.50 | none, rising | none, falling | none, rising | none, falling | none, rising | none, falling | none, rising | none, rising |
| 1.55 | none, rising | none, falling | none, rising | none, falling | none, rising | none, falling | none, rising | none, rising |
| 1.60 | none, rising | none, falling | none, rising | **121.1 C** min | none, rising | none, falling | none, rising | none, rising |
| 1.65 | none, rising | none, falling | none, rising | **99.1 C** min | none, rising | none, falling | none, rising | none, rising |
| 1.70 | none, rising | none, falling | none, rising | **76.5 C** min | none, rising | none, falling | none, rising | none, rising |
| 1.75 | none, rising | none, falling | none, rising | **52.8 C** min | none, rising | none, falling | none, rising | none, rising |
| 1.80 | none, rising | none, falling | none, rising | **27.5 C** min | none, rising | none, falling | none, rising | none, rising |
| 1.85 | none, rising | none, falling | none, rising | **-0.4 C** min | none, rising | none, falling | none, rising | none, rising |
| 1.90 | none, rising | none, falling | none, rising | **-33.3 C** min | none, rising | none, falling | none, rising | none, rising |
| 1.95 | none, rising | none, falling | none, rising | none, rising | none, rising | none, falling | none, rising | none, rising |

96 of 96 confirmed by direct runs.

The cell-dominated paths have none in the box: their delay is the driver's, and a rising far end (the PMOS) gets faster as it warms at every swept supply (temperature inversion), a falling one slower. On the long line the metal's R(T) (tc1 = 3.2e-3 /C: +67 % from -40 to 125 C) adds a rising term that overtakes the devices' inversion above the crossover; with the line's tc set to zero no supply has a crossover (docs/sweep.md, 'Why the wire-dominated crossover differs', has the slopes of each part).

## The temperature-insensitive supply

The supply (on a 1 mV grid of the swept range) at which the delay's spread over -40..125 C is smallest; 'range end' where the minimum lies at an end of the swept supplies.

| driver | length (um) | edge | VDD (V) | spread (ps) |
|---|---|---|---|---|
| INV_X1 | 100 | fall | 1.950 (range end) | 20.80 |
| INV_X1 | 100 | rise | 1.950 (range end) | 28.20 |
| INV_X1 | 7000 | fall | 1.400 (range end) | 3496.33 |
| INV_X1 | 7000 | rise | 1.775 | 296.93 |
| INV_X4 | 100 | fall | 1.868 | 5.55 |
| INV_X4 | 100 | rise | 1.950 (range end) | 10.05 |
| INV_X4 | 7000 | fall | 1.950 (range end) | 3157.44 |
| INV_X4 | 7000 | rise | 1.400 (range end) | 962.69 |

## Interpolation against direct runs at points the sweep never used

12 (V, T) points (seed 20270107, one in each stratum of each axis, off every grid line), each simulated in a deck of its own. Bound: 5 % or 2 ps, the larger.

| driver | length | edge | quantity | worst | of the allowance | met |
|---|---|---|---|---|---|---|
| INV_X1 | cell 100 um | fall | delay_ns | +0.00 % (+0.00 ps of 135.58 ps) at 1.637 V, 119.6 C | 0.001 | yes |
| INV_X1 | cell 100 um | fall | slew_ns | -0.02 % (-0.02 ps of 107.46 ps) at 1.762 V, -30.09 C | 0.003 | yes |
| INV_X1 | cell 100 um | rise | delay_ns | +0.00 % (+0.01 ps of 218.79 ps) at 1.882 V, 23.43 C | 0.001 | yes |
| INV_X1 | cell 100 um | rise | slew_ns | +0.00 % (+0.01 ps of 431.84 ps) at 1.433 V, 59.93 C | 0.000 | yes |
| INV_X1 | wire 7000 um | fall | delay_ns | +0.00 % (+0.11 ps of 11665.73 ps) at 1.433 V, 59.93 C | 0.000 | yes |
| INV_X1 | wire 7000 um | fall | slew_ns | +0.00 % (+0.15 ps of 15139.74 ps) at 1.433 V, 59.93 C | 0.000 | yes |
| INV_X1 | wire 7000 um | rise | delay_ns | -0.00 % (-0.30 ps of 24415.41 ps) at 1.462 V, -17.08 C | 0.000 | yes |
| INV_X1 | wire 7000 um | rise | slew_ns | -0.00 % (-0.48 ps of 33757.70 ps) at 1.462 V, -17.08 C | 0.000 | yes |
| INV_X4 | cell 100 um | fall | delay_ns | -0.01 % (-0.00 ps of 47.54 ps) at 1.781 V, 56.2 C | 0.001 | yes |
| INV_X4 | cell 100 um | fall | slew_ns | -0.11 % (-0.03 ps of 30.88 ps) at 1.762 V, -30.09 C | 0.017 | yes |
| INV_X4 | cell 100 um | rise | delay_ns | +0.00 % (+0.00 ps of 74.10 ps) at 1.821 V, 89.69 C | 0.001 | yes |
| INV_X4 | cell 100 um | rise | slew_ns | -0.01 % (-0.01 ps of 78.57 ps) at 1.882 V, 23.43 C | 0.002 | yes |
| INV_X4 | wire 7000 um | fall | delay_ns | +0.00 % (+0.02 ps of 7049.48 ps) at 1.433 V, 59.93 C | 0.000 | yes |
| INV_X4 | wire 7000 um | fall | slew_ns | +0.00 % (+0.02 ps of 10214.49 ps) at 1.433 V, 59.93 C | 0.000 | yes |
| INV_X4 | wire 7000 um | rise | delay_ns | -0.00 % (-0.08 ps of 8734.56 ps) at 1.462 V, -17.08 C | 0.000 | yes |
| INV_X4 | wire 7000 um | rise | slew_ns | -0.00 % (-0.13 ps of 11990.54 ps) at 1.462 V, -17.08 C | 0.000 | yes |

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

# WR-TP of the bus

## Sweep counts

WR-TP from a zero initial guess at tt_025C_1v80, sweeps until no node moves more than 1 mV (the last change in brackets); `scripts/wrtp_forms.py`, forms in `docs/wrtp.md`. Capacitive form 'plain' is Sec. IV's waveform scaling of (6)-(9), 'rewrite' this project's reading of Sec. V-B; split 'voltage' is the paper's inductive source, 'current' (on L^-1) the project's own extension. A divergent run stops when its change grew 4 sweeps in a row or passed the runaway bound (1 x VDD, 1.8 V; `relax.RUNAWAY`), whichever comes first; 'diverges at sweep k' is the first sweep of the final growing run of changes, with its mean factor a sweep. Counts are compared, not passed.

| bus | Jacobi radius C / L / L^-1 | pattern | capacitive form | split current | split voltage |
|---|---|---|---|---|---|
| bus4 | 0.831 / 2.447 / 0.944 | single | plain | 18 (0.95 mV) | diverges at sweep 10, x1.77 a sweep (stopped at sweep 13: 150 mV, grew 4 in a row) |
| bus4 | 0.831 / 2.447 / 0.944 | single | rewrite | 18 (0.95 mV) | diverges at sweep 12, x1.83 a sweep (stopped at sweep 15: 95 mV, grew 4 in a row) |
| bus4 | 0.831 / 2.447 / 0.944 | opposite | plain | 24 (0.76 mV) | diverges at sweep 12, x2.23 a sweep (stopped at sweep 15: 1061 mV, grew 4 in a row) |
| bus4 | 0.831 / 2.447 / 0.944 | opposite | rewrite | 24 (0.77 mV) | diverges at sweep 14, x1.95 a sweep (stopped at sweep 17: 294 mV, grew 4 in a row) |
| bus12 | 0.904 / 7.839 / 0.981 | single | plain | 20 (0.96 mV) | diverges at sweep 6, x3.55 a sweep (stopped at sweep 8: 3282 mV, past the runaway bound) |
| bus12 | 0.904 / 7.839 / 0.981 | single | rewrite | 20 (0.95 mV) | diverges at sweep 7, x6.05 a sweep (stopped at sweep 8: 2364 mV, past the runaway bound) |
| bus12 | 0.904 / 7.839 / 0.981 | opposite | plain | 26 (0.92 mV) | diverges at sweep 7, x4.72 a sweep (stopped at sweep 8: 3791 mV, past the runaway bound) |
| bus12 | 0.904 / 7.839 / 0.981 | opposite | rewrite | 26 (0.93 mV) | diverges at sweep 7, x4.56 a sweep (stopped at sweep 8: 3533 mV, past the runaway bound) |

## Cost against the full run

Written by scripts/bench_wrtp.py (issue 8, item 4). Minimum-pitch met1 bus of N lines, 300 um, 10 sections, built from the committed 4-line case by partivolt.wrtp.synthetic (per-um R and C replicated, outer lines as its outer, inner as its inner; partial L of N bars by the Hoer-Love formula for the N-line cross-section). Corner tt_025C_1v80, victim line N/2. Full run: one ngspice process, mutual inductance between every pair of lines. WR-TP: Jacobi (split 'current') and two-level (red-black lines plus one coarse circuit a sweep, groups of 3 lines, one group up to N = 4), tolerance 1 mV, 4 ngspice processes at once on 4 cores (taskset); each WR-TP run side by side with its own full run in the same script run (the Jacobi and the two-level rows come from two script runs, so each has its own full-run time). Wall times in s.

Target (issue 8): two-level WR-TP, whole relaxation, faster than the full run from N = 24 and at least 10 x faster at N = 48, both patterns.

### Pattern 'single'

| N | update | full run | WR-TP sweeps | WR-TP a sweep (mean) | WR-TP whole | full / WR-TP | Jacobi radius C / G | far-end max diff (mV) | acceptance |
|---|---|---|---|---|---|---|---|---|---|
| 4 | Jacobi | 0.5 | 18 | 0.43 | 7.8 | 0.06 | 0.831 / 0.944 | 1.53 | 10 of 10 figures within bound |
| 12 | Jacobi | 3.7 | 20 | 1.19 | 24.0 | 0.15 | 0.904 / 0.981 | 2.29 | 26 of 26 figures within bound |
| 24 | Jacobi | 41.9 | 20 | 3.51 | 70.3 | 0.60 | 0.916 / 0.990 | 2.27 | 50 of 50 figures within bound |
| 48 | Jacobi | 317.7 | 10 run (limit); ~21 extrapolated* | 3.87 | ~83 extrapolated* | 3.82 | 0.920 / 0.994 | n/a | n/a (not converged) |
| 4 | two-level | 0.5 | 6 | 0.87 | 5.4 | 0.09 | 0.831 / 0.944 | 0.68 | 10 of 10 figures within bound |
| 12 | two-level | 4.1 | 6 | 1.98 | 12.0 | 0.34 | 0.904 / 0.981 | 0.57 | 26 of 26 figures within bound |
| 24 | two-level | 34.8 | 6 | 3.27 | 19.8 | 1.75 | 0.916 / 0.990 | 0.53 | 50 of 50 figures within bound |
| 48 | two-level | 338.2 | 6 | 5.80 | 35.0 | 9.67 | 0.920 / 0.994 | 0.58 | 98 of 98 figures within bound |

### Pattern 'opposite'

| N | update | full run | WR-TP sweeps | WR-TP a sweep (mean) | WR-TP whole | full / WR-TP | Jacobi radius C / G | far-end max diff (mV) | acceptance |
|---|---|---|---|---|---|---|---|---|---|
| 4 | Jacobi | 0.5 | 24 | 0.58 | 14.0 | 0.03 | 0.831 / 0.944 | 1.14 | 14 of 14 figures within bound |
| 12 | Jacobi | 4.3 | 26 | 1.71 | 44.7 | 0.10 | 0.904 / 0.981 | 1.92 | 30 of 30 figures within bound |
| 24 | Jacobi | 38.8 | 26 | 3.39 | 88.4 | 0.44 | 0.916 / 0.990 | 1.97 | 54 of 54 figures within bound |
| 4 | two-level | 0.5 | 6 | 0.97 | 6.0 | 0.08 | 0.831 / 0.944 | 0.69 | 14 of 14 figures within bound |
| 12 | two-level | 4.2 | 6 | 2.08 | 12.7 | 0.33 | 0.904 / 0.981 | 0.89 | 30 of 30 figures within bound |
| 24 | two-level | 37.7 | 6 | 3.49 | 21.2 | 1.78 | 0.916 / 0.990 | 0.83 | 54 of 54 figures within bound |
| 48 | two-level | 342.7 | 6 | 5.73 | 34.5 | 9.92 | 0.920 / 0.994 | 0.94 | 102 of 102 figures within bound |

### Fitted exponents (time ~ N^b, log-log least squares over the N in the table)

| pattern | update | full run | WR-TP a sweep | WR-TP whole | cost ratio full / WR-TP at largest N |
|---|---|---|---|---|---|
| single | Jacobi | 2.65 | 0.95 | 1.01 (largest N extrapolated*) | 3.82 at N = 48 (extrapolated*) |
| single | two-level | 2.63 | 0.76 | 0.75 | 9.67 at N = 48 |
| opposite | Jacobi | 2.42 | 0.99 | 1.03 | 0.44 at N = 24 |
| opposite | two-level | 2.65 | 0.72 | 0.71 | 9.92 at N = 48 |

'single', Jacobi: * the sweep count at N = 48 is extrapolated by a power law fitted to the converged N (4, 12, 24); the whole WR-TP time there is its first sweep plus that count less one times the mean of its later sweeps, as measured.

### Target: two-level faster than the full run from N = 24, at least 10 x faster at N = 48

| pattern | N | full / two-level | bound | met |
|---|---|---|---|---|
| single | 24 | 1.75 | > 1 | met |
| single | 48 | 9.67 | >= 10 | not met |
| opposite | 24 | 1.78 | > 1 | met |
| opposite | 48 | 9.92 | >= 10 | not met |

### Two-level: where a sweep goes (s, mean over the sweeps; coarse steps summed over the run)

| N | pattern | groups | sweep | red | black | coarse | coarse: update + linearise | coarse: deck text | coarse: ngspice (load / solve) | coarse: raw read + resample + correct | driver table (once) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 4 | single | 1 | 0.87 | 0.38 | 0.41 | 0.09 | 0.01 | 0.06 | 0.37 (0.01 / 0.32) | 0.01 | 0.23 |
| 4 | opposite | 1 | 0.97 | 0.41 | 0.46 | 0.11 | 0.01 | 0.06 | 0.44 (0.02 / 0.40) | 0.01 | 0.23 |
| 12 | single | 4 | 1.98 | 0.85 | 0.88 | 0.30 | 0.04 | 0.23 | 1.18 (0.03 / 1.11) | 0.04 | 0.23 |
| 12 | opposite | 4 | 2.08 | 0.85 | 0.92 | 0.37 | 0.04 | 0.25 | 1.52 (0.04 / 1.43) | 0.04 | 0.23 |
| 24 | single | 8 | 3.27 | 1.35 | 1.44 | 0.57 | 0.12 | 0.40 | 2.22 (0.05 / 2.13) | 0.07 | 0.23 |
| 24 | opposite | 8 | 3.49 | 1.39 | 1.47 | 0.75 | 0.13 | 0.48 | 3.03 (0.07 / 2.90) | 0.08 | 0.23 |
| 48 | single | 16 | 5.80 | 2.40 | 2.36 | 1.22 | 0.42 | 0.67 | 4.82 (0.07 / 4.67) | 0.15 | 0.23 |
| 48 | opposite | 16 | 5.73 | 2.25 | 2.33 | 1.36 | 0.40 | 0.66 | 5.53 (0.07 / 5.37) | 0.15 | 0.23 |

True error against the full run after each sweep (max |v - v_full| over lines, nodes and time, mV), and the worst acceptance figure (|error| / bound):

| N | pattern | sweeps | true error after each sweep (mV) | worst figure |
|---|---|---|---|---|
| 4 | single | 6 | 466, 75.2, 12.1, 1.34, 0.717, 0.682 | wrtp.single.line2.fall.slew: -0.197 ps (full 659.598, WR-TP 659.401), |err| <= 32.980 ps (0.01) |
| 4 | opposite | 6 | 554, 79.6, 12, 1.13, 0.733, 0.695 | wrtp.opposite.line4.fall.glitch: +0.181 mV (full -502.112, WR-TP -501.931), |err| <= 36.000 mV (0.01) |
| 12 | single | 6 | 390, 56.2, 6.06, 1.1, 0.798, 0.776 | wrtp.single.line12.fall.glitch: -0.279 mV (full 3.739, WR-TP 3.459), |err| <= 36.000 mV (0.01) |
| 12 | opposite | 6 | 451, 69.4, 11.9, 2.27, 1, 0.964 | wrtp.opposite.line12.fall.glitch: +0.205 mV (full -11.988, WR-TP -11.783), |err| <= 36.000 mV (0.01) |
| 24 | single | 6 | 390, 56.2, 6.2, 1.25, 0.792, 0.72 | wrtp.single.line2.rise.glitch: +1.061 mV (full -0.708, WR-TP 0.353), |err| <= 36.000 mV (0.03) |
| 24 | opposite | 6 | 451, 69.5, 11.8, 2.26, 0.997, 0.945 | wrtp.opposite.line1.fall.glitch: +1.232 mV (full -0.824, WR-TP 0.408), |err| <= 36.000 mV (0.03) |
| 48 | single | 6 | 390, 56.2, 6.2, 1.16, 0.702, 0.657 | wrtp.single.line14.rise.glitch: +1.007 mV (full -0.674, WR-TP 0.333), |err| <= 36.000 mV (0.03) |
| 48 | opposite | 6 | 451, 69.5, 11.8, 2.26, 0.959, 0.938 | wrtp.opposite.line12.fall.glitch: -1.049 mV (full 0.780, WR-TP -0.269), |err| <= 36.000 mV (0.03) |

### Where the time goes (s, summed over the run; ngspice load/solve/rest summed over processes)

| N | pattern | what | wall | setup | deck text (PWL) | ngspice wall | ngspice load | ngspice solve | ngspice rest | raw read | resample | update | processes | load / solve a process |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 4 | single | full run | 0.47 | 0.00 | 0.00 | 0.44 | 0.15 | 0.29 | -0.00 | 0.02 | 0.00 | 0.00 | 1 | 0.149 / 0.292 |
| 4 | single | WR-TP Jacobi | 7.80 | 0.00 | 1.34 | 6.06 | 10.30 | 11.95 | 0.38 | 0.06 | 0.12 | 0.02 | 72 | 0.143 / 0.166 |
| 4 | single | full run | 0.48 | 0.01 | 0.00 | 0.47 | 0.16 | 0.31 | -0.00 | 0.00 | 0.00 | 0.00 | 1 | 0.159 / 0.307 |
| 4 | single | WR-TP two-level | 5.39 | 0.01 | 0.51 | 4.41 | 3.71 | 4.38 | 0.15 | 0.03 | 0.05 | 0.02 | 29 | 0.128 / 0.151 |
| 4 | opposite | full run | 0.47 | 0.00 | 0.00 | 0.46 | 0.15 | 0.30 | -0.00 | 0.00 | 0.00 | 0.00 | 1 | 0.153 / 0.305 |
| 4 | opposite | WR-TP Jacobi | 14.03 | 0.00 | 2.07 | 11.45 | 17.83 | 22.79 | 0.50 | 0.09 | 0.18 | 0.02 | 96 | 0.186 / 0.237 |
| 4 | opposite | full run | 0.48 | 0.00 | 0.00 | 0.46 | 0.15 | 0.31 | -0.00 | 0.00 | 0.00 | 0.00 | 1 | 0.155 / 0.309 |
| 4 | opposite | WR-TP two-level | 5.96 | 0.00 | 0.55 | 4.94 | 3.61 | 5.29 | 0.12 | 0.03 | 0.05 | 0.02 | 29 | 0.124 / 0.183 |
| 12 | single | full run | 3.65 | 0.00 | 0.02 | 3.58 | 0.22 | 3.38 | -0.01 | 0.03 | 0.01 | 0.00 | 1 | 0.217 / 3.377 |
| 12 | single | WR-TP Jacobi | 23.99 | 0.01 | 4.49 | 18.41 | 34.75 | 36.73 | 1.09 | 0.20 | 0.43 | 0.12 | 240 | 0.145 / 0.153 |
| 12 | single | full run | 4.06 | 0.00 | 0.02 | 4.00 | 0.24 | 3.77 | -0.01 | 0.01 | 0.01 | 0.00 | 1 | 0.241 / 3.772 |
| 12 | single | WR-TP two-level | 12.04 | 0.01 | 1.55 | 9.36 | 14.83 | 13.26 | 0.47 | 0.08 | 0.16 | 0.12 | 77 | 0.193 / 0.172 |
| 12 | opposite | full run | 4.30 | 0.00 | 0.02 | 4.25 | 0.23 | 4.03 | -0.01 | 0.01 | 0.01 | 0.00 | 1 | 0.226 / 4.035 |
| 12 | opposite | WR-TP Jacobi | 44.67 | 0.01 | 7.15 | 36.03 | 61.56 | 71.07 | 2.00 | 0.31 | 0.65 | 0.17 | 312 | 0.197 / 0.228 |
| 12 | opposite | full run | 4.17 | 0.00 | 0.02 | 4.12 | 0.23 | 3.90 | -0.01 | 0.01 | 0.01 | 0.00 | 1 | 0.230 / 3.899 |
| 12 | opposite | WR-TP two-level | 12.65 | 0.01 | 1.72 | 9.76 | 13.93 | 14.70 | 0.46 | 0.08 | 0.17 | 0.11 | 77 | 0.181 / 0.191 |
| 24 | single | full run | 41.85 | 0.00 | 0.10 | 41.69 | 0.45 | 41.29 | -0.04 | 0.03 | 0.02 | 0.00 | 1 | 0.451 / 41.287 |
| 24 | single | WR-TP Jacobi | 70.27 | 0.01 | 9.83 | 58.07 | 119.13 | 99.79 | 4.14 | 0.48 | 1.00 | 0.45 | 480 | 0.248 / 0.208 |
| 24 | single | full run | 34.82 | 0.00 | 0.08 | 34.68 | 0.42 | 34.29 | -0.04 | 0.03 | 0.02 | 0.00 | 1 | 0.422 / 34.291 |
| 24 | single | WR-TP two-level | 19.85 | 0.02 | 2.80 | 14.89 | 25.21 | 23.34 | 0.79 | 0.13 | 0.28 | 0.34 | 149 | 0.169 / 0.157 |
| 24 | opposite | full run | 38.82 | 0.00 | 0.08 | 38.70 | 0.42 | 38.31 | -0.04 | 0.03 | 0.01 | 0.00 | 1 | 0.417 / 38.314 |
| 24 | opposite | WR-TP Jacobi | 88.37 | 0.01 | 12.44 | 72.91 | 142.12 | 133.71 | 4.76 | 0.58 | 1.23 | 0.54 | 624 | 0.228 / 0.214 |
| 24 | opposite | full run | 37.69 | 0.00 | 0.08 | 37.55 | 0.40 | 37.18 | -0.03 | 0.03 | 0.02 | 0.00 | 1 | 0.405 / 37.181 |
| 24 | opposite | WR-TP two-level | 21.16 | 0.01 | 3.44 | 15.22 | 23.62 | 25.56 | 0.82 | 0.16 | 0.34 | 0.37 | 149 | 0.159 / 0.172 |
| 48 | single | full run | 317.75 | 0.00 | 0.30 | 317.28 | 0.92 | 316.44 | -0.08 | 0.11 | 0.04 | 0.00 | 1 | 0.924 / 316.437 |
| 48 | single | WR-TP Jacobi | 38.88 | 0.02 | 5.43 | 30.88 | 68.28 | 51.82 | 2.33 | 0.42 | 0.84 | 0.80 | 480 | 0.142 / 0.108 |
| 48 | single | full run | 338.24 | 0.01 | 0.29 | 337.81 | 0.87 | 337.02 | -0.08 | 0.08 | 0.04 | 0.00 | 1 | 0.867 / 337.020 |
| 48 | single | WR-TP two-level | 34.98 | 0.02 | 5.10 | 25.54 | 44.50 | 38.87 | 1.48 | 0.28 | 0.58 | 1.30 | 293 | 0.152 / 0.133 |
| 48 | opposite | full run | 342.65 | 0.00 | 0.42 | 342.11 | 1.03 | 341.16 | -0.08 | 0.08 | 0.04 | 0.00 | 1 | 1.034 / 341.156 |
| 48 | opposite | WR-TP two-level | 34.54 | 0.02 | 5.23 | 25.06 | 40.75 | 39.47 | 1.35 | 0.27 | 0.56 | 1.24 | 293 | 0.139 / 0.135 |

- N = 4, 'single', Jacobi: WR-TP wall 78 % waiting for ngspice, 17 % writing decks (PWL), 5 % the rest (raw read, resample, update, file writes); inside ngspice 46 % netlist load (kit models) and 53 % solve. Full run: 62 % solve, 31 % load.
- N = 4, 'single', two-level: WR-TP wall 82 % waiting for ngspice, 9 % writing decks (PWL), 9 % the rest (raw read, resample, update, file writes); inside ngspice 45 % netlist load (kit models) and 53 % solve. Full run: 64 % solve, 33 % load.
- N = 4, 'opposite', Jacobi: WR-TP wall 82 % waiting for ngspice, 15 % writing decks (PWL), 4 % the rest (raw read, resample, update, file writes); inside ngspice 43 % netlist load (kit models) and 55 % solve. Full run: 65 % solve, 32 % load.
- N = 4, 'opposite', two-level: WR-TP wall 83 % waiting for ngspice, 9 % writing decks (PWL), 8 % the rest (raw read, resample, update, file writes); inside ngspice 40 % netlist load (kit models) and 59 % solve. Full run: 65 % solve, 32 % load.
- N = 12, 'single', Jacobi: WR-TP wall 77 % waiting for ngspice, 19 % writing decks (PWL), 5 % the rest (raw read, resample, update, file writes); inside ngspice 48 % netlist load (kit models) and 51 % solve. Full run: 92 % solve, 6 % load.
- N = 12, 'single', two-level: WR-TP wall 78 % waiting for ngspice, 13 % writing decks (PWL), 9 % the rest (raw read, resample, update, file writes); inside ngspice 52 % netlist load (kit models) and 46 % solve. Full run: 93 % solve, 6 % load.
- N = 12, 'opposite', Jacobi: WR-TP wall 81 % waiting for ngspice, 16 % writing decks (PWL), 3 % the rest (raw read, resample, update, file writes); inside ngspice 46 % netlist load (kit models) and 53 % solve. Full run: 94 % solve, 5 % load.
- N = 12, 'opposite', two-level: WR-TP wall 77 % waiting for ngspice, 14 % writing decks (PWL), 9 % the rest (raw read, resample, update, file writes); inside ngspice 48 % netlist load (kit models) and 51 % solve. Full run: 94 % solve, 6 % load.
- N = 24, 'single', Jacobi: WR-TP wall 83 % waiting for ngspice, 14 % writing decks (PWL), 3 % the rest (raw read, resample, update, file writes); inside ngspice 53 % netlist load (kit models) and 45 % solve. Full run: 99 % solve, 1 % load.
- N = 24, 'single', two-level: WR-TP wall 75 % waiting for ngspice, 14 % writing decks (PWL), 11 % the rest (raw read, resample, update, file writes); inside ngspice 51 % netlist load (kit models) and 47 % solve. Full run: 98 % solve, 1 % load.
- N = 24, 'opposite', Jacobi: WR-TP wall 83 % waiting for ngspice, 14 % writing decks (PWL), 3 % the rest (raw read, resample, update, file writes); inside ngspice 51 % netlist load (kit models) and 48 % solve. Full run: 99 % solve, 1 % load.
- N = 24, 'opposite', two-level: WR-TP wall 72 % waiting for ngspice, 16 % writing decks (PWL), 12 % the rest (raw read, resample, update, file writes); inside ngspice 47 % netlist load (kit models) and 51 % solve. Full run: 99 % solve, 1 % load.
- N = 48, 'single', Jacobi: WR-TP wall 79 % waiting for ngspice, 14 % writing decks (PWL), 7 % the rest (raw read, resample, update, file writes); inside ngspice 56 % netlist load (kit models) and 42 % solve. Full run: 100 % solve, 0 % load.
- N = 48, 'single', two-level: WR-TP wall 73 % waiting for ngspice, 15 % writing decks (PWL), 12 % the rest (raw read, resample, update, file writes); inside ngspice 52 % netlist load (kit models) and 46 % solve. Full run: 100 % solve, 0 % load.
- N = 48, 'opposite', two-level: WR-TP wall 73 % waiting for ngspice, 15 % writing decks (PWL), 12 % the rest (raw read, resample, update, file writes); inside ngspice 50 % netlist load (kit models) and 48 % solve. Full run: 100 % solve, 0 % load.

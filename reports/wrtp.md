# WR-TP of the bus

The sections "Sweep counts" and "Cost against the full run" were made with INV_X1 driving every
line and the cells at the kit's widths (scripts/wrtp_forms.py and scripts/bench_wrtp.py at commit
e4d1510); they were not rerun after the bus's drivers became INV_X4 and the PMOS took the sizing
rule's widths. The sections from "Two-level WR-TP" on are written from the last test session
(`python scripts/wrtp_report.py out/tests/latest/figures.jsonl`).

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

## Two-level WR-TP: sweeps and the true error a sweep

Default corner, split current, tolerance 1 mV. 'change' is the largest move of any node between sweeps; 'true error' the largest |v - v_full| against the fully coupled run after each sweep (`tests/test_wrtp_twolevel.py`; docs/wrtp.md, 'Two-level WR-TP').

| bus | pattern | sweeps, change a sweep (mV), true error a sweep (mV) | bound | met |
|---|---|---|---|---|
| bus12 | opposite | 6 sweeps; change 458, 63.5, 9.65, 1.72, 0.341 mV; true error 451, 69.4, 11.9, 2.27, 1, 0.964 mV | <= 6 sweeps to 1 mV | yes |
| bus12 | single | 6 sweeps; change 406, 59.1, 6.54, 1.13, 0.22 mV; true error 390, 56.2, 6.06, 1.1, 0.799, 0.776 mV | <= 6 sweeps to 1 mV | yes |
| bus4 | opposite | 6 sweeps; change 505, 90, 13, 1.29, 0.199 mV; true error 554, 79.6, 12, 1.13, 0.733, 0.695 mV | <= 6 sweeps to 1 mV | yes |
| bus4 | single | 6 sweeps; change 455, 85.7, 13.2, 1.46, 0.257 mV; true error 466, 75.2, 12.1, 1.34, 0.717, 0.682 mV | <= 6 sweeps to 1 mV | yes |

## The 12-line bus: acceptance per line

The 12-line bus at the default corner, the default (two-level) update against the full run, every line and edge: delay and slew of a switching line (5 % or 2 ps), the glitch of a quiet one (2 % of VDD) (`tests/test_bus12.py`).

**alternating** (48 figures, 48 met; sweeps: 6 sweeps (last change 0.477 mV, true error 1.849 mV))

| line | edge | quantity | WR-TP against full | bound | met |
|---|---|---|---|---|---|
| 1 | fall | delay | +0.005 ps (full 139.918, WR-TP 139.924) | |err| <= 6.996 ps | yes |
| 1 | fall | slew | +0.049 ps (full 173.956, WR-TP 174.004) | |err| <= 8.698 ps | yes |
| 1 | rise | delay | +0.022 ps (full 603.763, WR-TP 603.785) | |err| <= 30.188 ps | yes |
| 1 | rise | slew | +0.084 ps (full 550.113, WR-TP 550.197) | |err| <= 27.506 ps | yes |
| 2 | fall | delay | +0.031 ps (full 1018.264, WR-TP 1018.295) | |err| <= 50.913 ps | yes |
| 2 | fall | slew | -0.068 ps (full 695.720, WR-TP 695.651) | |err| <= 34.786 ps | yes |
| 2 | rise | delay | +0.086 ps (full 253.095, WR-TP 253.181) | |err| <= 12.655 ps | yes |
| 2 | rise | slew | -0.148 ps (full 548.806, WR-TP 548.658) | |err| <= 27.440 ps | yes |
| 3 | fall | delay | -0.001 ps (full 152.395, WR-TP 152.395) | |err| <= 7.620 ps | yes |
| 3 | fall | slew | +0.445 ps (full 283.094, WR-TP 283.539) | |err| <= 14.155 ps | yes |
| 3 | rise | delay | +0.039 ps (full 1030.233, WR-TP 1030.272) | |err| <= 51.512 ps | yes |
| 3 | rise | slew | -0.084 ps (full 733.840, WR-TP 733.755) | |err| <= 36.692 ps | yes |
| 4 | fall | delay | -0.013 ps (full 1004.933, WR-TP 1004.920) | |err| <= 50.247 ps | yes |
| 4 | fall | slew | -0.054 ps (full 722.521, WR-TP 722.467) | |err| <= 36.126 ps | yes |
| 4 | rise | delay | -0.005 ps (full 179.554, WR-TP 179.549) | |err| <= 8.978 ps | yes |
| 4 | rise | slew | +0.128 ps (full 310.698, WR-TP 310.826) | |err| <= 15.535 ps | yes |
| 5 | fall | delay | +0.007 ps (full 158.580, WR-TP 158.587) | |err| <= 7.929 ps | yes |
| 5 | fall | slew | +0.380 ps (full 310.648, WR-TP 311.028) | |err| <= 15.532 ps | yes |
| 5 | rise | delay | +0.096 ps (full 1009.526, WR-TP 1009.622) | |err| <= 50.476 ps | yes |
| 5 | rise | slew | +0.018 ps (full 716.941, WR-TP 716.959) | |err| <= 35.847 ps | yes |
| 6 | fall | delay | -0.041 ps (full 1006.953, WR-TP 1006.912) | |err| <= 50.348 ps | yes |
| 6 | fall | slew | -0.065 ps (full 722.193, WR-TP 722.127) | |err| <= 36.110 ps | yes |
| 6 | rise | delay | -0.007 ps (full 164.458, WR-TP 164.451) | |err| <= 8.223 ps | yes |
| 6 | rise | slew | +0.300 ps (full 292.807, WR-TP 293.107) | |err| <= 14.640 ps | yes |
| 7 | fall | delay | +0.004 ps (full 164.378, WR-TP 164.382) | |err| <= 8.219 ps | yes |
| 7 | fall | slew | +0.278 ps (full 292.740, WR-TP 293.018) | |err| <= 14.637 ps | yes |
| 7 | rise | delay | +0.058 ps (full 1007.160, WR-TP 1007.218) | |err| <= 50.358 ps | yes |
| 7 | rise | slew | -0.114 ps (full 722.192, WR-TP 722.078) | |err| <= 36.110 ps | yes |
| 8 | fall | delay | +0.032 ps (full 1009.321, WR-TP 1009.353) | |err| <= 50.466 ps | yes |
| 8 | fall | slew | -0.067 ps (full 716.939, WR-TP 716.872) | |err| <= 35.847 ps | yes |
| 8 | rise | delay | -0.009 ps (full 158.655, WR-TP 158.646) | |err| <= 7.933 ps | yes |
| 8 | rise | slew | +0.401 ps (full 310.769, WR-TP 311.170) | |err| <= 15.538 ps | yes |
| 9 | fall | delay | +0.009 ps (full 179.471, WR-TP 179.479) | |err| <= 8.974 ps | yes |
| 9 | fall | slew | +0.106 ps (full 310.660, WR-TP 310.765) | |err| <= 15.533 ps | yes |
| 9 | rise | delay | -0.015 ps (full 1005.120, WR-TP 1005.105) | |err| <= 50.256 ps | yes |
| 9 | rise | slew | -0.131 ps (full 722.522, WR-TP 722.392) | |err| <= 36.126 ps | yes |
| 10 | fall | delay | +0.001 ps (full 1030.051, WR-TP 1030.052) | |err| <= 51.503 ps | yes |
| 10 | fall | slew | -0.047 ps (full 733.849, WR-TP 733.801) | |err| <= 36.692 ps | yes |
| 10 | rise | delay | -0.010 ps (full 152.453, WR-TP 152.443) | |err| <= 7.623 ps | yes |
| 10 | rise | slew | +0.469 ps (full 283.248, WR-TP 283.717) | |err| <= 14.162 ps | yes |
| 11 | fall | delay | +0.080 ps (full 253.009, WR-TP 253.089) | |err| <= 12.650 ps | yes |
| 11 | fall | slew | -0.096 ps (full 548.779, WR-TP 548.683) | |err| <= 27.439 ps | yes |
| 11 | rise | delay | +0.055 ps (full 1018.353, WR-TP 1018.408) | |err| <= 50.918 ps | yes |
| 11 | rise | slew | -0.054 ps (full 695.720, WR-TP 695.666) | |err| <= 34.786 ps | yes |
| 12 | fall | delay | -0.006 ps (full 603.690, WR-TP 603.684) | |err| <= 30.185 ps | yes |
| 12 | fall | slew | +0.021 ps (full 550.108, WR-TP 550.130) | |err| <= 27.505 ps | yes |
| 12 | rise | delay | +0.001 ps (full 139.926, WR-TP 139.927) | |err| <= 6.996 ps | yes |
| 12 | rise | slew | +0.068 ps (full 173.954, WR-TP 174.023) | |err| <= 8.698 ps | yes |

Worst of the pattern: line 10 rise slew: +0.469 ps (full 283.248, WR-TP 283.717).

**opposite** (30 figures, 30 met; sweeps: 6 sweeps (last change 0.341 mV, true error 0.964 mV))

| line | edge | quantity | WR-TP against full | bound | met |
|---|---|---|---|---|---|
| 1 | fall | glitch | +0.098 mV (full -25.169, WR-TP -25.071) | |err| <= 36.000 mV | yes |
| 1 | rise | glitch | -0.039 mV (full 6.269, WR-TP 6.230) | |err| <= 36.000 mV | yes |
| 2 | fall | glitch | +0.122 mV (full -49.860, WR-TP -49.738) | |err| <= 36.000 mV | yes |
| 2 | rise | glitch | -0.002 mV (full 12.168, WR-TP 12.167) | |err| <= 36.000 mV | yes |
| 3 | fall | glitch | +0.034 mV (full -122.359, WR-TP -122.325) | |err| <= 36.000 mV | yes |
| 3 | rise | glitch | +0.015 mV (full 29.228, WR-TP 29.243) | |err| <= 36.000 mV | yes |
| 4 | fall | glitch | +0.183 mV (full -397.398, WR-TP -397.215) | |err| <= 36.000 mV | yes |
| 4 | rise | glitch | -0.049 mV (full 166.723, WR-TP 166.674) | |err| <= 36.000 mV | yes |
| 5 | fall | delay | +0.010 ps (full 181.636, WR-TP 181.645) | |err| <= 9.082 ps | yes |
| 5 | fall | slew | -0.011 ps (full 279.330, WR-TP 279.318) | |err| <= 13.966 ps | yes |
| 5 | rise | delay | -0.032 ps (full 729.285, WR-TP 729.254) | |err| <= 36.464 ps | yes |
| 5 | rise | slew | +0.126 ps (full 844.469, WR-TP 844.596) | |err| <= 42.223 ps | yes |
| 6 | fall | delay | +0.122 ps (full 1046.071, WR-TP 1046.193) | |err| <= 52.304 ps | yes |
| 6 | fall | slew | -0.067 ps (full 683.102, WR-TP 683.035) | |err| <= 34.155 ps | yes |
| 6 | rise | delay | +0.084 ps (full 384.025, WR-TP 384.109) | |err| <= 19.201 ps | yes |
| 6 | rise | slew | -0.030 ps (full 498.982, WR-TP 498.952) | |err| <= 24.949 ps | yes |
| 7 | fall | delay | +0.016 ps (full 181.617, WR-TP 181.633) | |err| <= 9.081 ps | yes |
| 7 | fall | slew | -0.029 ps (full 279.269, WR-TP 279.240) | |err| <= 13.963 ps | yes |
| 7 | rise | delay | -0.033 ps (full 729.288, WR-TP 729.255) | |err| <= 36.464 ps | yes |
| 7 | rise | slew | +0.165 ps (full 844.495, WR-TP 844.660) | |err| <= 42.225 ps | yes |
| 8 | fall | glitch | +0.173 mV (full -397.746, WR-TP -397.573) | |err| <= 36.000 mV | yes |
| 8 | rise | glitch | -0.043 mV (full 166.743, WR-TP 166.699) | |err| <= 36.000 mV | yes |
| 9 | fall | glitch | +0.058 mV (full -122.216, WR-TP -122.158) | |err| <= 36.000 mV | yes |
| 9 | rise | glitch | +0.025 mV (full 29.201, WR-TP 29.226) | |err| <= 36.000 mV | yes |
| 10 | fall | glitch | +0.153 mV (full -48.516, WR-TP -48.363) | |err| <= 36.000 mV | yes |
| 10 | rise | glitch | -0.008 mV (full 11.836, WR-TP 11.828) | |err| <= 36.000 mV | yes |
| 11 | fall | glitch | +0.073 mV (full -22.492, WR-TP -22.419) | |err| <= 36.000 mV | yes |
| 11 | rise | glitch | -0.055 mV (full 5.627, WR-TP 5.572) | |err| <= 36.000 mV | yes |
| 12 | fall | glitch | +0.205 mV (full -11.988, WR-TP -11.783) | |err| <= 36.000 mV | yes |
| 12 | rise | glitch | -0.080 mV (full 3.093, WR-TP 3.013) | |err| <= 36.000 mV | yes |

Worst of the pattern: line 12 fall glitch: +0.205 mV (full -11.988, WR-TP -11.783).

**single** (26 figures, 26 met; sweeps: 6 sweeps (last change 0.220 mV, true error 0.776 mV))

| line | edge | quantity | WR-TP against full | bound | met |
|---|---|---|---|---|---|
| 1 | fall | glitch | -0.171 mV (full 7.080, WR-TP 6.910) | |err| <= 36.000 mV | yes |
| 1 | rise | glitch | +0.193 mV (full -11.570, WR-TP -11.378) | |err| <= 36.000 mV | yes |
| 2 | fall | glitch | -0.087 mV (full 12.991, WR-TP 12.904) | |err| <= 36.000 mV | yes |
| 2 | rise | glitch | +0.044 mV (full -21.534, WR-TP -21.491) | |err| <= 36.000 mV | yes |
| 3 | fall | glitch | -0.083 mV (full 26.999, WR-TP 26.916) | |err| <= 36.000 mV | yes |
| 3 | rise | glitch | +0.087 mV (full -46.360, WR-TP -46.273) | |err| <= 36.000 mV | yes |
| 4 | fall | glitch | -0.002 mV (full 64.199, WR-TP 64.198) | |err| <= 36.000 mV | yes |
| 4 | rise | glitch | +0.028 mV (full -115.329, WR-TP -115.301) | |err| <= 36.000 mV | yes |
| 5 | fall | glitch | +0.046 mV (full 210.743, WR-TP 210.789) | |err| <= 36.000 mV | yes |
| 5 | rise | glitch | +0.072 mV (full -389.624, WR-TP -389.552) | |err| <= 36.000 mV | yes |
| 6 | fall | delay | -0.075 ps (full 371.874, WR-TP 371.799) | |err| <= 18.594 ps | yes |
| 6 | fall | slew | -0.147 ps (full 649.064, WR-TP 648.917) | |err| <= 32.453 ps | yes |
| 6 | rise | delay | -0.011 ps (full 193.073, WR-TP 193.061) | |err| <= 9.654 ps | yes |
| 6 | rise | slew | -0.010 ps (full 281.249, WR-TP 281.239) | |err| <= 14.062 ps | yes |
| 7 | fall | glitch | +0.035 mV (full 210.728, WR-TP 210.762) | |err| <= 36.000 mV | yes |
| 7 | rise | glitch | +0.055 mV (full -389.641, WR-TP -389.586) | |err| <= 36.000 mV | yes |
| 8 | fall | glitch | -0.013 mV (full 64.221, WR-TP 64.209) | |err| <= 36.000 mV | yes |
| 8 | rise | glitch | +0.035 mV (full -115.402, WR-TP -115.367) | |err| <= 36.000 mV | yes |
| 9 | fall | glitch | -0.090 mV (full 26.851, WR-TP 26.761) | |err| <= 36.000 mV | yes |
| 9 | rise | glitch | +0.116 mV (full -46.138, WR-TP -46.022) | |err| <= 36.000 mV | yes |
| 10 | fall | glitch | -0.098 mV (full 12.647, WR-TP 12.549) | |err| <= 36.000 mV | yes |
| 10 | rise | glitch | +0.055 mV (full -20.950, WR-TP -20.895) | |err| <= 36.000 mV | yes |
| 11 | fall | glitch | -0.158 mV (full 6.429, WR-TP 6.271) | |err| <= 36.000 mV | yes |
| 11 | rise | glitch | +0.183 mV (full -10.469, WR-TP -10.286) | |err| <= 36.000 mV | yes |
| 12 | fall | glitch | -0.279 mV (full 3.739, WR-TP 3.459) | |err| <= 36.000 mV | yes |
| 12 | rise | glitch | +0.254 mV (full -5.844, WR-TP -5.590) | |err| <= 36.000 mV | yes |

Worst of the pattern: line 12 fall glitch: -0.279 mV (full 3.739, WR-TP 3.459).

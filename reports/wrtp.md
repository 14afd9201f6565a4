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

From the test session `pytest -q -p no:cacheprovider -ra --durations=40 tests` at commit b7d744b. Default corner, split current, tolerance 1 mV. 'change' is the largest move of any node between sweeps; 'true error' the largest |v - v_full| against the fully coupled run after each sweep (`tests/test_wrtp_twolevel.py`; docs/wrtp.md, 'Two-level WR-TP').

| bus | pattern | sweeps, change a sweep (mV), true error a sweep (mV) | bound | met |
|---|---|---|---|---|
| bus12 | opposite | 6 sweeps; change 536, 77.1, 11.7, 1.98, 0.373 mV; true error 520, 79.1, 14.1, 4.96, 3.53, 3.43 mV | <= 6 sweeps to 1 mV | yes |
| bus12 | single | 5 sweeps; change 507, 66.8, 6.6, 0.968 mV; true error 483, 64.2, 7.91, 3.07, 2.44 mV | <= 6 sweeps to 1 mV | yes |
| bus4 | opposite | 6 sweeps; change 748, 148, 20.8, 2.48, 0.497 mV; true error 734, 129, 20.3, 3.42, 3.19, 2.85 mV | <= 6 sweeps to 1 mV | yes |
| bus4 | single | 6 sweeps; change 594, 116, 13.8, 1.29, 0.183 mV; true error 576, 103, 13, 2.18, 2.07, 2.02 mV | <= 6 sweeps to 1 mV | yes |

## The 12-line bus: acceptance per line

The 12-line bus at the default corner, the default (two-level) update against the full run, every line and edge: delay and slew of a switching line (5 % or 2 ps), the glitch of a quiet one (2 % of VDD) (`tests/test_bus12.py`).

**alternating** (48 figures, 48 met; sweeps: 7 sweeps (last change 0.461 mV, true error 10.243 mV))

| line | edge | quantity | WR-TP against full | bound | met |
|---|---|---|---|---|---|
| 1 | fall | delay | +0.190 ps (full 49.682, WR-TP 49.872) | |err| <= 2.484 ps | yes |
| 1 | fall | slew | +0.763 ps (full 46.066, WR-TP 46.829) | |err| <= 2.303 ps | yes |
| 1 | rise | delay | +0.054 ps (full 231.504, WR-TP 231.557) | |err| <= 11.575 ps | yes |
| 1 | rise | slew | +0.050 ps (full 175.369, WR-TP 175.420) | |err| <= 8.768 ps | yes |
| 2 | fall | delay | -0.004 ps (full 369.152, WR-TP 369.148) | |err| <= 18.458 ps | yes |
| 2 | fall | slew | +0.066 ps (full 246.726, WR-TP 246.792) | |err| <= 12.336 ps | yes |
| 2 | rise | delay | +0.310 ps (full 63.053, WR-TP 63.363) | |err| <= 3.153 ps | yes |
| 2 | rise | slew | +0.500 ps (full 118.122, WR-TP 118.622) | |err| <= 5.906 ps | yes |
| 3 | fall | delay | +0.208 ps (full 49.139, WR-TP 49.346) | |err| <= 2.457 ps | yes |
| 3 | fall | slew | +1.198 ps (full 63.378, WR-TP 64.576) | |err| <= 3.169 ps | yes |
| 3 | rise | delay | +0.031 ps (full 375.070, WR-TP 375.101) | |err| <= 18.754 ps | yes |
| 3 | rise | slew | +0.034 ps (full 256.265, WR-TP 256.299) | |err| <= 12.813 ps | yes |
| 4 | fall | delay | -0.005 ps (full 366.072, WR-TP 366.068) | |err| <= 18.304 ps | yes |
| 4 | fall | slew | +0.068 ps (full 254.160, WR-TP 254.229) | |err| <= 12.708 ps | yes |
| 4 | rise | delay | +0.225 ps (full 52.188, WR-TP 52.413) | |err| <= 2.609 ps | yes |
| 4 | rise | slew | +0.885 ps (full 63.634, WR-TP 64.519) | |err| <= 3.182 ps | yes |
| 5 | fall | delay | +0.219 ps (full 49.241, WR-TP 49.460) | |err| <= 2.462 ps | yes |
| 5 | fall | slew | +1.089 ps (full 67.460, WR-TP 68.549) | |err| <= 3.373 ps | yes |
| 5 | rise | delay | +0.003 ps (full 367.141, WR-TP 367.144) | |err| <= 18.357 ps | yes |
| 5 | rise | slew | +0.058 ps (full 253.505, WR-TP 253.562) | |err| <= 12.675 ps | yes |
| 6 | fall | delay | -0.006 ps (full 366.543, WR-TP 366.536) | |err| <= 18.327 ps | yes |
| 6 | fall | slew | +0.066 ps (full 254.056, WR-TP 254.122) | |err| <= 12.703 ps | yes |
| 6 | rise | delay | +0.243 ps (full 49.863, WR-TP 50.106) | |err| <= 2.493 ps | yes |
| 6 | rise | slew | +1.135 ps (full 65.035, WR-TP 66.170) | |err| <= 3.252 ps | yes |
| 7 | fall | delay | +0.242 ps (full 49.856, WR-TP 50.098) | |err| <= 2.493 ps | yes |
| 7 | fall | slew | +1.115 ps (full 65.028, WR-TP 66.143) | |err| <= 3.251 ps | yes |
| 7 | rise | delay | +0.003 ps (full 366.564, WR-TP 366.566) | |err| <= 18.328 ps | yes |
| 7 | rise | slew | +0.054 ps (full 254.056, WR-TP 254.110) | |err| <= 12.703 ps | yes |
| 8 | fall | delay | -0.008 ps (full 367.120, WR-TP 367.113) | |err| <= 18.356 ps | yes |
| 8 | fall | slew | +0.068 ps (full 253.505, WR-TP 253.573) | |err| <= 12.675 ps | yes |
| 8 | rise | delay | +0.225 ps (full 49.242, WR-TP 49.468) | |err| <= 2.462 ps | yes |
| 8 | rise | slew | +1.119 ps (full 67.473, WR-TP 68.591) | |err| <= 3.374 ps | yes |
| 9 | fall | delay | +0.225 ps (full 52.181, WR-TP 52.406) | |err| <= 2.609 ps | yes |
| 9 | fall | slew | +0.873 ps (full 63.633, WR-TP 64.507) | |err| <= 3.182 ps | yes |
| 9 | rise | delay | +0.003 ps (full 366.091, WR-TP 366.094) | |err| <= 18.305 ps | yes |
| 9 | rise | slew | +0.053 ps (full 254.161, WR-TP 254.213) | |err| <= 12.708 ps | yes |
| 10 | fall | delay | +0.024 ps (full 375.051, WR-TP 375.074) | |err| <= 18.753 ps | yes |
| 10 | fall | slew | +0.046 ps (full 256.267, WR-TP 256.312) | |err| <= 12.813 ps | yes |
| 10 | rise | delay | +0.212 ps (full 49.139, WR-TP 49.350) | |err| <= 2.457 ps | yes |
| 10 | rise | slew | +1.211 ps (full 63.387, WR-TP 64.598) | |err| <= 3.169 ps | yes |
| 11 | fall | delay | +0.310 ps (full 63.048, WR-TP 63.358) | |err| <= 3.152 ps | yes |
| 11 | fall | slew | +0.181 ps (full 118.117, WR-TP 118.299) | |err| <= 5.906 ps | yes |
| 11 | rise | delay | -0.002 ps (full 369.161, WR-TP 369.159) | |err| <= 18.458 ps | yes |
| 11 | rise | slew | +0.061 ps (full 246.725, WR-TP 246.786) | |err| <= 12.336 ps | yes |
| 12 | fall | delay | +0.039 ps (full 231.495, WR-TP 231.534) | |err| <= 11.575 ps | yes |
| 12 | fall | slew | -0.004 ps (full 175.370, WR-TP 175.366) | |err| <= 8.769 ps | yes |
| 12 | rise | delay | +0.190 ps (full 49.684, WR-TP 49.874) | |err| <= 2.484 ps | yes |
| 12 | rise | slew | +0.771 ps (full 46.064, WR-TP 46.835) | |err| <= 2.303 ps | yes |

Worst of the pattern: line 10 rise slew: +1.211 ps (full 63.387, WR-TP 64.598).

**opposite** (30 figures, 30 met; sweeps: 6 sweeps (last change 0.373 mV, true error 3.429 mV))

| line | edge | quantity | WR-TP against full | bound | met |
|---|---|---|---|---|---|
| 1 | fall | glitch | +2.379 mV (full -32.916, WR-TP -30.537) | |err| <= 36.000 mV | yes |
| 1 | rise | glitch | -0.038 mV (full -4.299, WR-TP -4.336) | |err| <= 36.000 mV | yes |
| 2 | fall | glitch | +2.538 mV (full -69.867, WR-TP -67.330) | |err| <= 36.000 mV | yes |
| 2 | rise | glitch | +0.099 mV (full 12.212, WR-TP 12.311) | |err| <= 36.000 mV | yes |
| 3 | fall | glitch | +2.188 mV (full -178.203, WR-TP -176.015) | |err| <= 36.000 mV | yes |
| 3 | rise | glitch | -0.039 mV (full 46.109, WR-TP 46.071) | |err| <= 36.000 mV | yes |
| 4 | fall | glitch | +2.490 mV (full -504.381, WR-TP -501.891) | |err| <= 36.000 mV | yes |
| 4 | rise | glitch | -0.083 mV (full 210.783, WR-TP 210.701) | |err| <= 36.000 mV | yes |
| 5 | fall | delay | +0.040 ps (full 59.503, WR-TP 59.543) | |err| <= 2.975 ps | yes |
| 5 | fall | slew | +0.247 ps (full 67.108, WR-TP 67.355) | |err| <= 3.355 ps | yes |
| 5 | rise | delay | +0.021 ps (full 270.751, WR-TP 270.773) | |err| <= 13.538 ps | yes |
| 5 | rise | slew | +0.044 ps (full 248.982, WR-TP 249.027) | |err| <= 12.449 ps | yes |
| 6 | fall | delay | +0.018 ps (full 380.557, WR-TP 380.575) | |err| <= 19.028 ps | yes |
| 6 | fall | slew | +0.024 ps (full 242.530, WR-TP 242.554) | |err| <= 12.127 ps | yes |
| 6 | rise | delay | +0.015 ps (full 94.164, WR-TP 94.179) | |err| <= 4.708 ps | yes |
| 6 | rise | slew | -0.006 ps (full 119.578, WR-TP 119.572) | |err| <= 5.979 ps | yes |
| 7 | fall | delay | +0.041 ps (full 59.506, WR-TP 59.547) | |err| <= 2.975 ps | yes |
| 7 | fall | slew | +0.242 ps (full 67.074, WR-TP 67.316) | |err| <= 3.354 ps | yes |
| 7 | rise | delay | +0.021 ps (full 270.752, WR-TP 270.773) | |err| <= 13.538 ps | yes |
| 7 | rise | slew | +0.044 ps (full 248.986, WR-TP 249.030) | |err| <= 12.449 ps | yes |
| 8 | fall | glitch | +2.500 mV (full -504.662, WR-TP -502.162) | |err| <= 36.000 mV | yes |
| 8 | rise | glitch | -0.084 mV (full 210.775, WR-TP 210.692) | |err| <= 36.000 mV | yes |
| 9 | fall | glitch | +2.330 mV (full -178.097, WR-TP -175.767) | |err| <= 36.000 mV | yes |
| 9 | rise | glitch | -0.046 mV (full 46.192, WR-TP 46.146) | |err| <= 36.000 mV | yes |
| 10 | fall | glitch | +2.670 mV (full -68.494, WR-TP -65.824) | |err| <= 36.000 mV | yes |
| 10 | rise | glitch | +0.087 mV (full 12.163, WR-TP 12.249) | |err| <= 36.000 mV | yes |
| 11 | fall | glitch | +2.578 mV (full -29.467, WR-TP -26.889) | |err| <= 36.000 mV | yes |
| 11 | rise | glitch | -0.050 mV (full -3.536, WR-TP -3.586) | |err| <= 36.000 mV | yes |
| 12 | fall | glitch | +27.724 mV (full -13.970, WR-TP 13.754) | |err| <= 36.000 mV | yes |
| 12 | rise | glitch | -3.865 mV (full 2.029, WR-TP -1.836) | |err| <= 36.000 mV | yes |

Worst of the pattern: line 12 fall glitch: +27.724 mV (full -13.970, WR-TP 13.754).

**single** (26 figures, 26 met; sweeps: 5 sweeps (last change 0.968 mV, true error 2.445 mV))

| line | edge | quantity | WR-TP against full | bound | met |
|---|---|---|---|---|---|
| 1 | fall | glitch | -0.808 mV (full 6.093, WR-TP 5.285) | |err| <= 36.000 mV | yes |
| 1 | rise | glitch | +24.314 mV (full -12.261, WR-TP 12.052) | |err| <= 36.000 mV | yes |
| 2 | fall | glitch | -1.132 mV (full 12.290, WR-TP 11.157) | |err| <= 36.000 mV | yes |
| 2 | rise | glitch | +1.920 mV (full -26.011, WR-TP -24.091) | |err| <= 36.000 mV | yes |
| 3 | fall | glitch | -1.325 mV (full 27.495, WR-TP 26.169) | |err| <= 36.000 mV | yes |
| 3 | rise | glitch | +1.864 mV (full -60.963, WR-TP -59.099) | |err| <= 36.000 mV | yes |
| 4 | fall | glitch | -0.584 mV (full 68.448, WR-TP 67.863) | |err| <= 36.000 mV | yes |
| 4 | rise | glitch | +1.233 mV (full -160.494, WR-TP -159.261) | |err| <= 36.000 mV | yes |
| 5 | fall | glitch | +0.001 mV (full 229.805, WR-TP 229.805) | |err| <= 36.000 mV | yes |
| 5 | rise | glitch | +0.951 mV (full -482.973, WR-TP -482.022) | |err| <= 36.000 mV | yes |
| 6 | fall | delay | +0.001 ps (full 149.074, WR-TP 149.075) | |err| <= 7.454 ps | yes |
| 6 | fall | slew | -0.006 ps (full 234.710, WR-TP 234.704) | |err| <= 11.735 ps | yes |
| 6 | rise | delay | +0.046 ps (full 66.420, WR-TP 66.466) | |err| <= 3.321 ps | yes |
| 6 | rise | slew | +0.109 ps (full 71.037, WR-TP 71.146) | |err| <= 3.552 ps | yes |
| 7 | fall | glitch | -0.001 mV (full 229.796, WR-TP 229.795) | |err| <= 36.000 mV | yes |
| 7 | rise | glitch | +0.897 mV (full -483.049, WR-TP -482.153) | |err| <= 36.000 mV | yes |
| 8 | fall | glitch | -0.587 mV (full 68.485, WR-TP 67.898) | |err| <= 36.000 mV | yes |
| 8 | rise | glitch | +1.257 mV (full -160.576, WR-TP -159.319) | |err| <= 36.000 mV | yes |
| 9 | fall | glitch | -1.352 mV (full 27.435, WR-TP 26.082) | |err| <= 36.000 mV | yes |
| 9 | rise | glitch | +1.926 mV (full -60.847, WR-TP -58.921) | |err| <= 36.000 mV | yes |
| 10 | fall | glitch | -1.206 mV (full 12.095, WR-TP 10.889) | |err| <= 36.000 mV | yes |
| 10 | rise | glitch | +2.053 mV (full -25.595, WR-TP -23.542) | |err| <= 36.000 mV | yes |
| 11 | fall | glitch | -0.926 mV (full 5.600, WR-TP 4.674) | |err| <= 36.000 mV | yes |
| 11 | rise | glitch | +21.406 mV (full -11.132, WR-TP 10.274) | |err| <= 36.000 mV | yes |
| 12 | fall | glitch | -0.781 mV (full 2.946, WR-TP 2.165) | |err| <= 36.000 mV | yes |
| 12 | rise | glitch | +0.382 mV (full 5.559, WR-TP 5.940) | |err| <= 36.000 mV | yes |

Worst of the pattern: line 1 rise glitch: +24.314 mV (full -12.261, WR-TP 12.052).

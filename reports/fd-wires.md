# Frequency-dependent wires: skin-effect ladder, Foster networks, Lemma 1, step response

Written by `partivolt fd --geometry all --report` (docs/fd-ladder.md, docs/fd-fit.md, docs/fd-step.md, docs/fd-rc.md). Every number is the project's own: the ladder's R(f), L(f) from the kit's sheet resistance and metal thickness, fits, ngspice runs.

## R(f), L(f) of each geometry (a signal between two returns of its layer at minimum spacing)

| geometry | R dc / 1 / 10 / 100 GHz (ohm/mm) | L dc / 1 / 10 / 100 GHz (nH/mm) | R + 10 % at | mesh (filaments, refinements, last move) | C (pF/mm) |
|---|---|---|---|---|---|
| met1_min | 1842 / 1842 / 1842 / 1842 | 0.2727 / 0.2727 / 0.2727 / 0.2727 | not below 1 THz | 300, 2, 0.052 % | 0.2145 |
| met1_2um | 94.85 / 94.85 / 95.33 / 123.9 | 0.3253 / 0.3253 / 0.3246 / 0.2928 | 48.2 GHz | 600, 2, 0.086 % | 0.3268 |
| met4_2um | 34.94 / 34.95 / 35.89 / 66.51 | 0.3019 / 0.3018 / 0.299 / 0.2412 | 20.2 GHz | 840, 2, 0.091 % | 0.3223 |
| met5_2um | 21.6 / 21.6 / 22.31 / 42.87 | 0.4186 / 0.4186 / 0.4162 / 0.374 | 18.2 GHz | 1080, 2, 0.097 % | 0.1476 |
| met5_10um | 4.162 / 4.255 / 6.795 / 18.88 | 0.3658 / 0.3628 / 0.3083 / 0.2572 | 2.3 GHz | 1728, 2, 0.092 % | 0.2302 |

- met1_min: no skin effect worth modelling: R rises +0.022 % by 100 GHz and +2.08 % by 1 THz; the model with no skin effect is within 0.12 % of the table's step response.
- met1_2um: R reaches +10 % at 48.2 GHz (+30.6 % by 100 GHz); 3 Foster section(s); without skin effect the line's far end is 10.3 % off (bound 5 %).
- met4_2um: R reaches +10 % at 20.2 GHz (+90.4 % by 100 GHz); 3 Foster section(s); without skin effect the line's far end is 28.9 % off (bound 5 %).
- met5_2um: R reaches +10 % at 18.2 GHz (+98.5 % by 100 GHz); 3 Foster section(s); without skin effect the line's far end is 24.6 % off (bound 5 %).
- met5_10um: R reaches +10 % at 2.3 GHz (+353.6 % by 100 GHz); 5 Foster section(s); without skin effect the line's far end is 51.0 % off (bound 5 %).

## Foster networks: pole count against fit error (bound 1 %), Lemma 1, passivity

| geometry | fit error by pole count | sections | poles (rad/s) | zeros (rad/s) | Lemma 1 | elements | passive (min Re Z, ohm/m) |
|---|---|---|---|---|---|---|---|
| met1_min | 0: 2.03 %, 1: 2.03 %, 2: 0.00 % | 1 | -3.35e+13 | -6.56e+12, -3.93e+13 | passes | all >= 0 | yes (1.842e+06) |
| met1_2um | 0: 73.59 %, 1: 73.59 %, 2: 18.33 %, 3: 1.27 %, 4: 0.33 % | 3 | -5.97e+11, -1.71e+12, -7.91e+12 | -2.54e+11, -7.44e+11, -2.24e+12, -1.05e+13 | passes | all >= 0 | yes (9.485e+04) |
| met4_2um | 0: 83.82 %, 1: 83.82 %, 2: 29.50 %, 3: 4.52 %, 4: 0.58 % | 3 | -3.01e+11, -1.07e+12, -5.34e+12 | -1.03e+11, -3.9e+11, -1.43e+12, -6.66e+12 | passes | all >= 0 | yes (3.494e+04) |
| met5_2um | 0: 83.08 %, 1: 83.08 %, 2: 26.78 %, 3: 3.97 %, 4: 0.56 % | 3 | -2.82e+11, -9.32e+11, -5.15e+12 | -5.03e+10, -3.15e+11, -1.04e+12, -5.48e+12 | passes | all >= 0 | yes (2.16e+04) |
| met5_10um | 0: 93.26 %, 1: 62.40 %, 2: 22.79 %, 3: 22.76 %, 4: 6.20 %, 5: 1.21 %, 6: 0.42 % | 5 | -2.61e+10, -7.67e+10, -3.09e+11, -1.1e+12, -5.67e+12 | -1.03e+10, -3.17e+10, -9.07e+10, -3.38e+11, -1.18e+12, -5.91e+12 | passes | all >= 0 | yes (4162) |

## Step response, far end, within 5 % of the final value

The table's response is the FFT of the tabulated Z(f) (extrapolated past 1 THz by R ~ sqrt f); the network's and the no-skin-effect model's (R_dc + s L_dc) are ngspice transients of the same circuit, source edge and sections. 'FFT vs exact': the FFT way on the network's own rational Z against lsim.

| geometry | circuit | length (mm) | Rs (ohm) | load (fF) | network vs table | no skin effect vs table | FFT vs exact |
|---|---|---|---|---|---|---|---|
| met1_min | lumped | 0.0193 | 17.8 | 4.14 | 0.112 % | 0.12 % (passes) | 0.1099 % |
| met1_min | line | 0.0193 | 17.8 | 10 | 0.041 % | 0.04 % (passes) | - |
| met1_2um | lumped | 0.265 | 12.6 | 86.7 | 0.032 % | 2.46 % (passes) | 0.0223 % |
| met1_2um | line | 0.265 | 12.6 | 10 | 0.043 % | 10.31 % (fails) | - |
| met4_2um | lumped | 0.664 | 11.6 | 214 | 0.060 % | 2.58 % (passes) | 0.0268 % |
| met4_2um | line | 0.664 | 11.6 | 10 | 0.124 % | 28.87 % (fails) | - |
| met5_2um | lumped | 2.2 | 23.7 | 325 | 0.029 % | 0.55 % (passes) | 0.0083 % |
| met5_2um | line | 2.2 | 23.7 | 10 | 0.256 % | 24.62 % (fails) | - |
| met5_10um | lumped | 7.69 | 16 | 1.77e+03 | 0.022 % | 1.80 % (passes) | 0.0152 % |
| met5_10um | line | 7.69 | 16 | 10 | 0.090 % | 50.95 % (fails) | - |

## The line's own shunt admittance

The kit describes its interconnect by capacitances alone: no permittivity, loss tangent or dispersion (partivolt.fd.rc.dielectric_mentions reads its tech LEFs, Magic tech file and OpenRCX rules). The project's field solve takes one homogeneous oxide (eps_r 3.9, partivolt.wire.fieldsolve), so the line's shunt admittance is j w C with a constant C, and fit_shunt returns it with no pole.

| geometry | C (pF/mm) | fit_shunt sections | fitted C / C - 1 |
|---|---|---|---|
| met1_min | 0.2145 | 0 | 4.4e-16 |
| met1_2um | 0.3268 | 0 | 6.7e-16 |
| met4_2um | 0.3223 | 0 | 4.4e-16 |
| met5_2um | 0.1476 | 0 | 4.4e-16 |
| met5_10um | 0.2302 | 0 | 6.7e-16 |

## Times

| geometry | ladder (s) | fit (s) | step responses (s) |
|---|---|---|---|
| met1_min | 0.03 | 0.18 | 0.52 |
| met1_2um | 0.06 | 0.26 | 0.16 |
| met4_2um | 0.11 | 0.31 | 0.25 |
| met5_2um | 0.20 | 0.50 | 0.48 |
| met5_10um | 0.42 | 0.48 | 1.65 |

## An RC network of the kit: the xhigh poly resistor with its own capacitance

    kit sky130_fd_pr__res_xhigh_po w = 0.69 um, l = 1000 um at 25 C: R = 3.15457e+06 ohm, C = 6.73438e-14 F, f_rc = 7.492e+05 Hz
    band 749.2 .. 7.492e+07 Hz, 51 points; N = 256 (moves on doubling: 32: 0.037, 64: 0.0092, 128: 0.0023, 256: 0.00058)
    fit_rc poles -> max |dZ|/|Z|: 0: 0.782, 1: 0.203, 2: 0.02, 3: 0.000675
    chosen: 3 sections, C0 = 6.734270820123231e-14, Rinf = 78032.9 ohm, error 0.000675
    poles (Hz, magnitude): 0, 7.427e+06, 3.294e+07, 1.382e+08
    zeros (Hz, magnitude): 1.849e+06, 1.71e+07, 6.279e+07, 5.16e+08
    Lemma 1 ok; elements positive ok; passive True (min Re Z 8.306e+04 ohm at 7.492e+08 Hz)
    r_dc: 3.8e-12
    c_lf: 1.33e-07
    um: 4.12e-07
    read_back: 0.000675
    verdicts: n_convergence ok, fit ok, lemma1 ok, elements_positive ok, passive ok, r_dc ok, c_lf ok, um ok, read_back ok

## Coupled lines: self impedances and mutuals on their poles (Lemma 2)

    met5_2um, 2 signals: 2304 filaments, band 0 Hz and 1e+03 .. 1e+11 Hz (82 points)
      Z11: 3 sections (poles 4.331e+09, 3.454e+10, 1.21e+11 Hz), error 0.00181, Lemma 1 ok
      Z22: 3 sections (poles 4.331e+09, 3.454e+10, 1.21e+11 Hz), error 0.00181, Lemma 1 ok
      Z12: on 3 self poles, max |dZ|/|Zij| 0.00327 (at 1e+11 Hz), /sqrt(|Zii||Zjj|) 0.00136, R part 0.015, L part 0.00467
      positive-real on 100 .. 1e+12 Hz: True (min eigenvalue 1.44e+04 ohm/m at 100 Hz)
      verdicts: self_fits ok, lemma1 ok, mutuals ok, positive_real ok

    met5_2um, 3 signals: 2880 filaments, band 0 Hz and 1e+03 .. 1e+11 Hz (82 points)
      Z11: 3 sections (poles 3.82e+09, 3.461e+10, 1.21e+11 Hz), error 0.00178, Lemma 1 ok
      Z22: 2 sections (poles 3.005e+10, 1.176e+11 Hz), error 0.00184, Lemma 1 ok
      Z33: 3 sections (poles 3.82e+09, 3.461e+10, 1.21e+11 Hz), error 0.00178, Lemma 1 ok
      Z12: on 5 self poles, max |dZ|/|Zij| 0.000638 (at 1e+11 Hz), /sqrt(|Zii||Zjj|) 0.000301, R part 0.00311, L part 0.000523
      Z13: on 3 self poles, max |dZ|/|Zij| 0.00104 (at 1e+11 Hz), /sqrt(|Zii||Zjj|) 0.00029, R part 0.00473, L part 0.00274
      Z23: on 5 self poles, max |dZ|/|Zij| 0.000638 (at 1e+11 Hz), /sqrt(|Zii||Zjj|) 0.000301, R part 0.00311, L part 0.000523
      positive-real on 100 .. 1e+12 Hz: True (min eigenvalue 1.44e+04 ohm/m at 275 Hz)
      verdicts: self_fits ok, lemma1 ok, mutuals ok, positive_real ok

    met1_2um, 2 signals: 480 filaments, band 0 Hz and 1e+03 .. 1e+11 Hz (82 points)
      Z11: 2 sections (poles 2.305e+10, 1.41e+11 Hz), error 0.00328, Lemma 1 ok
      Z22: 2 sections (poles 2.305e+10, 1.41e+11 Hz), error 0.00328, Lemma 1 ok
      Z12: on 2 self poles, max |dZ|/|Zij| 0.00914 (at 1e+11 Hz), /sqrt(|Zii||Zjj|) 0.00389, R part 0.0195, L part 0.0168
      positive-real on 100 .. 1e+12 Hz: True (min eigenvalue 6.324e+04 ohm/m at 100 Hz)
      verdicts: self_fits ok, lemma1 ok, mutuals ok, positive_real ok

    met1_2um, 3 signals: 600 filaments, band 0 Hz and 1e+03 .. 1e+11 Hz (82 points)
      Z11: 2 sections (poles 1.885e+10, 1.398e+11 Hz), error 0.00356, Lemma 1 ok
      Z22: 1 sections (poles 1.117e+11 Hz), error 0.00748, Lemma 1 ok
      Z33: 2 sections (poles 1.885e+10, 1.398e+11 Hz), error 0.00356, Lemma 1 ok
      Z12: on 3 self poles, max |dZ|/|Zij| 0.00351 (at 1e+11 Hz), /sqrt(|Zii||Zjj|) 0.00171, R part 0.00364, L part 0.0037
      Z13: on 2 self poles, max |dZ|/|Zij| 0.00445 (at 1e+11 Hz), /sqrt(|Zii||Zjj|) 0.00122, R part 0.00239, L part 0.0203
      Z23: on 3 self poles, max |dZ|/|Zij| 0.00351 (at 1e+11 Hz), /sqrt(|Zii||Zjj|) 0.00171, R part 0.00364, L part 0.0037
      positive-real on 100 .. 1e+12 Hz: True (min eigenvalue 6.323e+04 ohm/m at 2.21e+03 Hz)
      verdicts: self_fits ok, lemma1 ok, mutuals ok, positive_real ok


## Plots

![met1_min fit](fd-wires/met1_min-fit.png)
![met1_min step](fd-wires/met1_min-step.png)
![met1_2um fit](fd-wires/met1_2um-fit.png)
![met1_2um step](fd-wires/met1_2um-step.png)
![met4_2um fit](fd-wires/met4_2um-fit.png)
![met4_2um step](fd-wires/met4_2um-step.png)
![met5_2um fit](fd-wires/met5_2um-fit.png)
![met5_2um step](fd-wires/met5_2um-step.png)
![met5_10um fit](fd-wires/met5_10um-fit.png)
![met5_10um step](fd-wires/met5_10um-step.png)

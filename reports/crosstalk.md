# Crosstalk-aware timing of the bus path, and the noise verdict

Written by `scripts/crosstalk_report.py` from the figures record of a whole test session (`pytest -ra --durations=25` at commit a85ab60; `tests/test_xtalk.py`, `tests/test_noise.py`); the method is in docs/crosstalk.md.

## OpenSTA with the factored SPEFs against SPICE, every corner

SPICE max / min: the largest / smallest path delay over the neighbours' states (quiet held high, quiet held low, switching the same way, switching opposite; all inputs arriving together) and both edges. OpenSTA reads the max SPEF with `read_spef -max` and the min SPEF with `-min`, their coupling caps scaled by the factors found on the 150 and 600 um calibration buses. Bound 10 %. These hold for aligned inputs, the one arrival the SDC admits; offset aggressors: the section after the window study. A corner whose Liberty does not time the path on every edge is not signed off: its views are left out and listed (`left_out.<grid>.views`), and that row's measured value stands here.

| corner | analysis | OpenSTA against SPICE (factors) | met |
|---|---|---|---|
| tt_025C_1v80 | max | OpenSTA 539.5 ps (k_max 2.235), SPICE 539.2 ps (opposite/in_fall), +0.05 %; calibration 150 um: k_max 2.171, k_min 0.077; 600 um: k_max 2.300, k_min 0.069 | yes |
| tt_025C_1v80 | min | OpenSTA 171.1 ps (k_min 0.073), SPICE 170.8 ps (same/in_rise), +0.17 %; calibration 150 um: k_max 2.171, k_min 0.077; 600 um: k_max 2.300, k_min 0.069 | yes |
| tt_100C_1v80 | max | OpenSTA 518.2 ps (k_max 2.262), SPICE 517.7 ps (opposite/in_fall), +0.11 %; calibration 150 um: k_max 2.218, k_min 0.088; 600 um: k_max 2.307, k_min 0.072 | yes |
| tt_100C_1v80 | min | OpenSTA 176.1 ps (k_min 0.080), SPICE 175.8 ps (same/in_rise), +0.16 %; calibration 150 um: k_max 2.218, k_min 0.088; 600 um: k_max 2.307, k_min 0.072 | yes |
| ss_n40C_1v60 | max | OpenSTA 1056.4 ps (k_max 2.049), SPICE 1053.0 ps (opposite/in_fall), +0.33 %; calibration 150 um: k_max 1.993, k_min 0.079; 600 um: k_max 2.105, k_min 0.069 | yes |
| ss_n40C_1v60 | min | OpenSTA 263.5 ps (k_min 0.074), SPICE 261.7 ps (same/in_rise), +0.70 %; calibration 150 um: k_max 1.993, k_min 0.079; 600 um: k_max 2.105, k_min 0.069 | yes |
| ss_100C_1v60 | max and min | not signed off: OpenSTA min 285.8 ps on in_fall only; SPICE min over every edge 257.2 ps (same/in_rise), +11.12 % | NO (views left out, listed) |
| ff_n40C_1v95 | max and min | not signed off: the Liberty does not time in2 rise and fall (left out: left_out.sample.INV_X1.A->Y.fall, left_out.sample.INV_X1.A->Y.rise); OpenSTA calls rx1, rx3, rx4 unconstrained; SPICE over every edge: max 398.8 ps (opposite/in_fall), min 119.6 ps (same/in_rise); OpenSTA times no path | NO (views left out, listed) |
| ff_100C_1v95 | max and min | not signed off: OpenSTA min 144.1 ps on in_fall only; SPICE min over every edge 130.8 ps (same/in_rise), +10.21 % | NO (views left out, listed) |

## The aligned cases (path delay a case and input edge)

| corner | case | delay |
|---|---|---|
| tt_025C_1v80 | opposite/in_fall | 539.2 ps |
| tt_025C_1v80 | opposite/in_rise | 302.8 ps |
| tt_025C_1v80 | quiet_high/in_fall | 322.4 ps |
| tt_025C_1v80 | quiet_high/in_rise | 227.8 ps |
| tt_025C_1v80 | quiet_low/in_fall | 342.3 ps |
| tt_025C_1v80 | quiet_low/in_rise | 247.6 ps |
| tt_025C_1v80 | same/in_fall | 199.1 ps |
| tt_025C_1v80 | same/in_rise | 170.8 ps |
| tt_100C_1v80 | opposite/in_fall | 517.7 ps |
| tt_100C_1v80 | opposite/in_rise | 332.4 ps |
| tt_100C_1v80 | quiet_high/in_fall | 307.8 ps |
| tt_100C_1v80 | quiet_high/in_rise | 235.2 ps |
| tt_100C_1v80 | quiet_low/in_fall | 324.8 ps |
| tt_100C_1v80 | quiet_low/in_rise | 252.7 ps |
| tt_100C_1v80 | same/in_fall | 192.1 ps |
| tt_100C_1v80 | same/in_rise | 175.8 ps |
| ss_n40C_1v60 | opposite/in_fall | 1053.0 ps |
| ss_n40C_1v60 | opposite/in_rise | 442.8 ps |
| ss_n40C_1v60 | quiet_high/in_fall | 642.8 ps |
| ss_n40C_1v60 | quiet_high/in_rise | 362.5 ps |
| ss_n40C_1v60 | quiet_low/in_fall | 678.0 ps |
| ss_n40C_1v60 | quiet_low/in_rise | 403.1 ps |
| ss_n40C_1v60 | same/in_fall | 341.5 ps |
| ss_n40C_1v60 | same/in_rise | 261.7 ps |
| ss_100C_1v60 | opposite/in_fall | 854.6 ps |
| ss_100C_1v60 | opposite/in_rise | 517.7 ps |
| ss_100C_1v60 | quiet_high/in_fall | 503.4 ps |
| ss_100C_1v60 | quiet_high/in_rise | 362.1 ps |
| ss_100C_1v60 | quiet_low/in_fall | 529.2 ps |
| ss_100C_1v60 | quiet_low/in_rise | 392.5 ps |
| ss_100C_1v60 | same/in_fall | 284.3 ps |
| ss_100C_1v60 | same/in_rise | 257.2 ps |
| ff_n40C_1v95 | opposite/in_fall | 398.8 ps |
| ff_n40C_1v95 | opposite/in_rise | 202.7 ps |
| ff_n40C_1v95 | quiet_high/in_fall | 235.5 ps |
| ff_n40C_1v95 | quiet_high/in_rise | 158.5 ps |
| ff_n40C_1v95 | quiet_low/in_fall | 254.1 ps |
| ff_n40C_1v95 | quiet_low/in_rise | 175.0 ps |
| ff_n40C_1v95 | same/in_fall | 148.1 ps |
| ff_n40C_1v95 | same/in_rise | 119.6 ps |
| ff_100C_1v95 | opposite/in_fall | 388.4 ps |
| ff_100C_1v95 | opposite/in_rise | 250.6 ps |
| ff_100C_1v95 | quiet_high/in_fall | 226.3 ps |
| ff_100C_1v95 | quiet_high/in_rise | 174.6 ps |
| ff_100C_1v95 | quiet_low/in_fall | 240.9 ps |
| ff_100C_1v95 | quiet_low/in_rise | 188.5 ps |
| ff_100C_1v95 | same/in_fall | 143.9 ps |
| ff_100C_1v95 | same/in_rise | 130.8 ps |

## The window study (aggressor edges offset from the victim's)

| corner | case, offset | delays (a false pulse marks an unbounded delay) |
|---|---|---|
| tt_025C_1v80 | opposite.+0ps | in_rise 302.8 ps, in_fall 539.2 ps |
| tt_025C_1v80 | opposite.+100ps | in_rise 241.0 ps, in_fall 581.8 ps |
| tt_025C_1v80 | opposite.+150ps | in_rise 246.3 ps, in_fall 599.2 ps |
| tt_025C_1v80 | opposite.+200ps | in_rise 247.6 ps, in_fall 316.6 ps FALSE PULSE |
| tt_025C_1v80 | opposite.+50ps | in_rise 259.2 ps, in_fall 565.9 ps |
| tt_025C_1v80 | opposite.-100ps | in_rise 289.6 ps, in_fall 418.8 ps |
| tt_025C_1v80 | opposite.-150ps | in_rise 274.5 ps, in_fall 378.3 ps |
| tt_025C_1v80 | opposite.-200ps | in_rise 262.7 ps, in_fall 358.3 ps |
| tt_025C_1v80 | opposite.-50ps | in_rise 305.5 ps, in_fall 482.3 ps |
| tt_025C_1v80 | same.+0ps | in_rise 170.8 ps, in_fall 199.1 ps |
| tt_025C_1v80 | same.+100ps | in_rise 220.9 ps, in_fall 268.8 ps |
| tt_025C_1v80 | same.+150ps | in_rise 227.9 ps, in_fall 306.7 ps |
| tt_025C_1v80 | same.+200ps | in_rise 227.8 ps, in_fall 336.2 ps |
| tt_025C_1v80 | same.+50ps | in_rise 196.6 ps, in_fall 230.7 ps |
| tt_025C_1v80 | same.-100ps | in_rise 127.7 ps, in_fall 184.4 ps |
| tt_025C_1v80 | same.-150ps | in_rise 144.4 ps, in_fall 217.7 ps |
| tt_025C_1v80 | same.-200ps | in_rise 196.2 ps, in_fall 250.9 ps |
| tt_025C_1v80 | same.-50ps | in_rise 144.4 ps, in_fall 176.4 ps |
| tt_100C_1v80 | opposite.+0ps | in_rise 332.4 ps, in_fall 517.7 ps |
| tt_100C_1v80 | opposite.+100ps | in_rise 248.7 ps, in_fall 553.6 ps |
| tt_100C_1v80 | opposite.+150ps | in_rise 251.4 ps, in_fall 572.5 ps |
| tt_100C_1v80 | opposite.+200ps | in_rise 252.8 ps, in_fall 303.0 ps FALSE PULSE |
| tt_100C_1v80 | opposite.+50ps | in_rise 302.5 ps, in_fall 538.0 ps |
| tt_100C_1v80 | opposite.-100ps | in_rise 305.5 ps, in_fall 409.8 ps |
| tt_100C_1v80 | opposite.-150ps | in_rise 287.8 ps, in_fall 370.8 ps |
| tt_100C_1v80 | opposite.-200ps | in_rise 274.3 ps, in_fall 348.7 ps |
| tt_100C_1v80 | opposite.-50ps | in_rise 325.6 ps, in_fall 466.5 ps |
| tt_100C_1v80 | same.+0ps | in_rise 175.8 ps, in_fall 192.1 ps |
| tt_100C_1v80 | same.+100ps | in_rise 228.4 ps, in_fall 260.5 ps |
| tt_100C_1v80 | same.+150ps | in_rise 235.5 ps, in_fall 297.1 ps |
| tt_100C_1v80 | same.+200ps | in_rise 235.2 ps, in_fall 322.5 ps |
| tt_100C_1v80 | same.+50ps | in_rise 202.9 ps, in_fall 223.3 ps |
| tt_100C_1v80 | same.-100ps | in_rise 126.8 ps, in_fall 177.2 ps |
| tt_100C_1v80 | same.-150ps | in_rise 148.0 ps, in_fall 209.9 ps |
| tt_100C_1v80 | same.-200ps | in_rise 199.4 ps, in_fall 240.6 ps |
| tt_100C_1v80 | same.-50ps | in_rise 148.4 ps, in_fall 169.8 ps |
| ss_n40C_1v60 | opposite.+0ps | in_rise 442.8 ps, in_fall 1053.0 ps |
| ss_n40C_1v60 | opposite.+100ps | in_rise 405.2 ps, in_fall 1121.2 ps |
| ss_n40C_1v60 | opposite.+150ps | in_rise 395.6 ps, in_fall 1144.3 ps |
| ss_n40C_1v60 | opposite.+200ps | in_rise 393.2 ps, in_fall 1160.7 ps |
| ss_n40C_1v60 | opposite.+50ps | in_rise 416.2 ps, in_fall 1089.8 ps |
| ss_n40C_1v60 | opposite.-100ps | in_rise 456.5 ps, in_fall 897.3 ps |
| ss_n40C_1v60 | opposite.-150ps | in_rise 444.9 ps, in_fall 806.3 ps |
| ss_n40C_1v60 | opposite.-200ps | in_rise 432.5 ps, in_fall 748.3 ps |
| ss_n40C_1v60 | opposite.-50ps | in_rise 459.3 ps, in_fall 994.1 ps |
| ss_n40C_1v60 | same.+0ps | in_rise 261.7 ps, in_fall 341.5 ps |
| ss_n40C_1v60 | same.+100ps | in_rise 310.4 ps, in_fall 409.9 ps |
| ss_n40C_1v60 | same.+150ps | in_rise 341.0 ps, in_fall 450.8 ps |
| ss_n40C_1v60 | same.+200ps | in_rise 360.3 ps, in_fall 492.5 ps |
| ss_n40C_1v60 | same.+50ps | in_rise 282.2 ps, in_fall 371.8 ps |
| ss_n40C_1v60 | same.-100ps | in_rise 229.5 ps, in_fall 308.8 ps |
| ss_n40C_1v60 | same.-150ps | in_rise 231.9 ps, in_fall 327.8 ps |
| ss_n40C_1v60 | same.-200ps | in_rise 243.8 ps, in_fall 362.3 ps |
| ss_n40C_1v60 | same.-50ps | in_rise 243.3 ps, in_fall 313.3 ps |
| ss_100C_1v60 | opposite.+0ps | in_rise 517.7 ps, in_fall 854.6 ps |
| ss_100C_1v60 | opposite.+100ps | in_rise 455.1 ps, in_fall 894.2 ps |
| ss_100C_1v60 | opposite.+150ps | in_rise 398.7 ps, in_fall 908.3 ps |
| ss_100C_1v60 | opposite.+200ps | in_rise 385.8 ps, in_fall 924.2 ps |
| ss_100C_1v60 | opposite.+50ps | in_rise 505.0 ps, in_fall 879.6 ps |
| ss_100C_1v60 | opposite.-100ps | in_rise 497.5 ps, in_fall 737.9 ps |
| ss_100C_1v60 | opposite.-150ps | in_rise 475.4 ps, in_fall 673.1 ps |
| ss_100C_1v60 | opposite.-200ps | in_rise 455.5 ps, in_fall 625.9 ps |
| ss_100C_1v60 | opposite.-50ps | in_rise 516.1 ps, in_fall 805.7 ps |
| ss_100C_1v60 | same.+0ps | in_rise 257.2 ps, in_fall 284.3 ps |
| ss_100C_1v60 | same.+100ps | in_rise 314.5 ps, in_fall 352.2 ps |
| ss_100C_1v60 | same.+150ps | in_rise 344.8 ps, in_fall 392.6 ps |
| ss_100C_1v60 | same.+200ps | in_rise 362.2 ps, in_fall 433.6 ps |
| ss_100C_1v60 | same.+50ps | in_rise 283.7 ps, in_fall 314.8 ps |
| ss_100C_1v60 | same.-100ps | in_rise 210.9 ps, in_fall 254.7 ps |
| ss_100C_1v60 | same.-150ps | in_rise 198.6 ps, in_fall 275.3 ps |
| ss_100C_1v60 | same.-200ps | in_rise 193.6 ps, in_fall 310.2 ps |
| ss_100C_1v60 | same.-50ps | in_rise 232.1 ps, in_fall 259.2 ps |
| ff_n40C_1v95 | opposite.+0ps | in_rise 202.7 ps, in_fall 398.8 ps |
| ff_n40C_1v95 | opposite.+100ps | in_rise 173.0 ps, in_fall 450.4 ps |
| ff_n40C_1v95 | opposite.+150ps | in_rise 175.0 ps, in_fall 230.0 ps FALSE PULSE |
| ff_n40C_1v95 | opposite.+200ps | in_rise 174.9 ps, in_fall 235.5 ps FALSE PULSE |
| ff_n40C_1v95 | opposite.+50ps | in_rise 168.9 ps, in_fall 431.8 ps |
| ff_n40C_1v95 | opposite.-100ps | in_rise 193.5 ps, in_fall 284.6 ps |
| ff_n40C_1v95 | opposite.-150ps | in_rise 183.2 ps, in_fall 262.7 ps |
| ff_n40C_1v95 | opposite.-200ps | in_rise 175.8 ps, in_fall 256.4 ps |
| ff_n40C_1v95 | opposite.-50ps | in_rise 206.4 ps, in_fall 337.6 ps |
| ff_n40C_1v95 | same.+0ps | in_rise 119.6 ps, in_fall 148.1 ps |
| ff_n40C_1v95 | same.+100ps | in_rise 158.2 ps, in_fall 218.2 ps |
| ff_n40C_1v95 | same.+150ps | in_rise 158.5 ps, in_fall 248.7 ps |
| ff_n40C_1v95 | same.+200ps | in_rise 158.5 ps, in_fall 254.3 ps |
| ff_n40C_1v95 | same.+50ps | in_rise 145.0 ps, in_fall 180.7 ps |
| ff_n40C_1v95 | same.-100ps | in_rise 68.6 ps, in_fall 144.6 ps |
| ff_n40C_1v95 | same.-150ps | in_rise 133.7 ps, in_fall 177.8 ps |
| ff_n40C_1v95 | same.-200ps | in_rise 148.8 ps, in_fall 202.2 ps |
| ff_n40C_1v95 | same.-50ps | in_rise 91.0 ps, in_fall 126.5 ps |
| ff_100C_1v95 | opposite.+0ps | in_rise 250.6 ps, in_fall 388.4 ps |
| ff_100C_1v95 | opposite.+100ps | in_rise 186.3 ps, in_fall 428.5 ps |
| ff_100C_1v95 | opposite.+150ps | in_rise 188.6 ps, in_fall 222.7 ps FALSE PULSE |
| ff_100C_1v95 | opposite.+200ps | in_rise 188.5 ps, in_fall 226.3 ps FALSE PULSE |
| ff_100C_1v95 | opposite.+50ps | in_rise 209.3 ps, in_fall 411.0 ps |
| ff_100C_1v95 | opposite.-100ps | in_rise 220.7 ps, in_fall 288.3 ps |
| ff_100C_1v95 | opposite.-150ps | in_rise 206.7 ps, in_fall 261.9 ps |
| ff_100C_1v95 | opposite.-200ps | in_rise 196.9 ps, in_fall 249.8 ps |
| ff_100C_1v95 | opposite.-50ps | in_rise 239.3 ps, in_fall 335.8 ps |
| ff_100C_1v95 | same.+0ps | in_rise 130.8 ps, in_fall 143.9 ps |
| ff_100C_1v95 | same.+100ps | in_rise 174.6 ps, in_fall 211.4 ps |
| ff_100C_1v95 | same.+150ps | in_rise 174.6 ps, in_fall 238.3 ps |
| ff_100C_1v95 | same.+200ps | in_rise 174.6 ps, in_fall 241.0 ps |
| ff_100C_1v95 | same.+50ps | in_rise 158.1 ps, in_fall 175.4 ps |
| ff_100C_1v95 | same.-100ps | in_rise 79.1 ps, in_fall 139.4 ps |
| ff_100C_1v95 | same.-150ps | in_rise 142.9 ps, in_fall 171.4 ps |
| ff_100C_1v95 | same.-200ps | in_rise 159.3 ps, in_fall 193.5 ps |
| ff_100C_1v95 | same.-50ps | in_rise 101.3 ps, in_fall 122.4 ps |

## Outside the claim: OpenSTA's max and min against offset aggressors (issue 31)

The window study's slowest and fastest bounded delay, and case c-xtalk-1's rows, against OpenSTA's max and min (derates divided out). Not met where OpenSTA's max lies below the path or its min above it, or outside 10 %, or a run made a false pulse: OpenSTA has no timing windows and the SDC admits one arrival (unmet.toml).

| corner | figure | measured | met |
|---|---|---|---|
| tt_025C_1v80 | xtalk_offset.in_fall.against.+0ps | SPICE 539.22 ps (opposite/in_fall, aggressors +0 ps), OpenSTA max 539.5 ps (+0.0 %; 566.5 ps with the derate, +5.1 %) | yes |
| tt_025C_1v80 | xtalk_offset.in_fall.against.+190ps | SPICE 615.82 ps (opposite/in_fall, aggressors +190 ps), OpenSTA max 539.5 ps (-12.4 %; 566.5 ps with the derate, -8.0 %) | NO |
| tt_025C_1v80 | xtalk_offset.in_rise.with.-100ps | SPICE 127.66 ps (same/in_rise, aggressors -100 ps), OpenSTA min 171.1 ps (+34.0 %; 162.6 ps with the derate, +27.3 %); OpenSTA min with k = 0 (no coupling cap) 163.2 ps | NO |
| tt_025C_1v80 | xtalk_window.max | SPICE 599.2 ps (opposite/in_fall +150 ps), OpenSTA max 539.5 ps, -10.0 %; false pulse at opposite/in_fall +200 ps | NO |
| tt_025C_1v80 | xtalk_window.min | SPICE 127.7 ps (same/in_rise -100 ps), OpenSTA min 171.1 ps, +34.0 %; false pulse at opposite/in_fall +200 ps | NO |
| tt_100C_1v80 | xtalk_window.max | SPICE 572.5 ps (opposite/in_fall +150 ps), OpenSTA max 518.2 ps, -9.5 %; false pulse at opposite/in_fall +200 ps | NO |
| tt_100C_1v80 | xtalk_window.min | SPICE 126.8 ps (same/in_rise -100 ps), OpenSTA min 176.1 ps, +38.9 %; false pulse at opposite/in_fall +200 ps | NO |
| ss_n40C_1v60 | xtalk_window.max | SPICE 1160.7 ps (opposite/in_fall +200 ps), OpenSTA max 1056.4 ps, -9.0 %; no false pulse | NO |
| ss_n40C_1v60 | xtalk_window.min | SPICE 229.5 ps (same/in_rise -100 ps), OpenSTA min 263.5 ps, +14.8 %; no false pulse | NO |
| ss_100C_1v60 | xtalk_window.max | SPICE 924.2 ps (opposite/in_fall +200 ps), OpenSTA max 856.1 ps, -7.4 %; no false pulse | NO |
| ss_100C_1v60 | xtalk_window.min | SPICE 254.7 ps (same/in_fall -100 ps), OpenSTA min 285.8 ps, +12.2 %; no false pulse | NO |
| ff_n40C_1v95 | xtalk_window.max | SPICE 450.4 ps (opposite/in_fall +100 ps); OpenSTA times no path (the corner's views are left out) | NO |
| ff_n40C_1v95 | xtalk_window.min | SPICE 68.6 ps (same/in_rise -100 ps); OpenSTA times no path (the corner's views are left out) | NO |
| ff_100C_1v95 | xtalk_offset.in_rise.with.-100ps | SPICE 79.07 ps (same/in_rise, aggressors -100 ps); OpenSTA times no path on in_rise: a stage's table is left out of the Liberty (unmet list) | NO |
| ff_100C_1v95 | xtalk_window.max | SPICE 428.5 ps (opposite/in_fall +100 ps), OpenSTA max 387.2 ps, -9.6 %; false pulse at opposite/in_fall +150 ps, opposite/in_fall +200 ps | NO |
| ff_100C_1v95 | xtalk_window.min | SPICE 122.4 ps (same/in_fall -50 ps), OpenSTA min 144.1 ps, +17.7 %; false pulse at opposite/in_fall +150 ps, opposite/in_fall +200 ps | NO |

## Noise: the glitch at each quiet line's receiver against its margins

The receiver (INV_X1) margins from its DC transfer curve at the unity-gain points; the verdict is a result of the design under test (the spec's [bus] driver, 300 um), not a gate.

| corner | margins | verdict | WR-TP against full (glitch) |
|---|---|---|---|
| tt_025C_1v80 | NML 0.6415 V, NMH 0.8054 V (VIL 0.7102, VIH 0.9437, VOL 0.0688, VOH 1.7492) | fails: line 2 same held high, line 3 same held high; worst line 2 same held high: glitch 1.110 V, output 0.254 V | 3.07 mV (bound 36.0 mV) |
| tt_100C_1v80 | NML 0.6095 V, NMH 0.7520 V (VIL 0.7065, VIH 0.9810, VOL 0.0970, VOH 1.7331) | fails: line 2 same held high, line 3 same held high; worst line 2 same held high: glitch 1.032 V, output 0.254 V | not run at this corner |
| ss_n40C_1v60 | NML 0.6421 V, NMH 0.7781 V (VIL 0.6635, VIH 0.8001, VOL 0.0213, VOH 1.5782) | fails: line 2 same held high, line 3 same held high; worst line 2 same held high: glitch 1.138 V, output 0.166 V | not run at this corner |
| ss_100C_1v60 | NML 0.6260 V, NMH 0.6685 V (VIL 0.6854, VIH 0.8788, VOL 0.0594, VOH 1.5473) | fails: line 2 same held high, line 3 same held high; worst line 2 same held high: glitch 0.968 V, output 0.249 V | not run at this corner |
| ff_n40C_1v95 | NML 0.6336 V, NMH 0.9111 V (VIL 0.7122, VIH 0.9925, VOL 0.0786, VOH 1.9036) | fails: line 2 same held high, line 3 same held high; worst line 2 same held high: glitch 1.269 V, output 0.371 V | 7.23 mV (bound 39.0 mV) |
| ff_100C_1v95 | NML 0.5588 V, NMH 0.8172 V (VIL 0.6928, VIH 1.0571, VOL 0.1340, VOH 1.8743) | fails: line 2 same held high, line 3 same held high; worst line 2 same held high: glitch 1.121 V, output 0.324 V | not run at this corner |

### Where it starts to pass (quiet lines held by INV_X1 or INV_X4, bus length)

| corner | driver, length | verdict |
|---|---|---|
| tt_025C_1v80 | INV_X1.150um | fails: line 1 one held high, line 1 one held high, line 2 same held high (propagates), line 2 same held low, line 3 same held high (propagates), line 3 same held low, line 4 one held high, line 4 one held high; worst glitch 1.393 V |
| tt_025C_1v80 | INV_X1.300um | fails: line 1 one held high, line 1 one held high, line 2 same held high (propagates), line 2 same held low, line 3 same held high (propagates), line 3 same held low, line 4 one held high, line 4 one held high; worst glitch 1.455 V |
| tt_025C_1v80 | INV_X1.600um | fails: line 1 one held high, line 1 one held high, line 2 same held high (propagates), line 2 same held low, line 3 same held high (propagates), line 3 same held low, line 4 one held high, line 4 one held high; worst glitch 1.474 V |
| tt_025C_1v80 | INV_X4.150um | fails: line 2 same held high, line 3 same held high; worst glitch 0.995 V |
| tt_025C_1v80 | INV_X4.300um | fails: line 2 same held high, line 3 same held high; worst glitch 1.110 V |
| tt_025C_1v80 | INV_X4.600um | fails: line 2 same held high (propagates), line 3 same held high (propagates); worst glitch 1.161 V |

## Cases just past each limit, and the planted faults

| figure | value | bound | caught |
|---|---|---|---|
| noise.planted_grounded_coupling | 1104.5 mV | 36.0 mV | yes |
| noise.wrtp_glitch_past_bound | 36.04 mV | 36.0 mV | yes |
| tt_025C_1v80/noise.glitch_past_margin | 0.8062 V | 0.8054 V | yes |
| tt_025C_1v80/noise.output_past_margin | 0.6421 V | 0.6415 V | yes |
| tt_025C_1v80/path.xtalk.fault.min_spef_for_max | OpenSTA max 203.4 ps with the min SPEF, SPICE max 539.2 ps, -62.27 % | 10 % | yes |
| tt_025C_1v80/path.xtalk.max.limit.fast | -10.01 % of 539.2 ps | 10 % | yes |
| tt_025C_1v80/path.xtalk.max.limit.slow | +10.01 % of 539.2 ps | 10 % | yes |
| tt_025C_1v80/path.xtalk.min.limit.fast | -10.01 % of 170.8 ps | 10 % | yes |
| tt_025C_1v80/path.xtalk.min.limit.slow | +10.01 % of 170.8 ps | 10 % | yes |
| tt_100C_1v80/noise.glitch_past_margin | 0.7528 V | 0.7520 V | yes |
| tt_100C_1v80/noise.output_past_margin | 0.6101 V | 0.6095 V | yes |
| tt_100C_1v80/path.xtalk.fault.min_spef_for_max | OpenSTA max 197.2 ps with the min SPEF, SPICE max 517.7 ps, -61.91 % | 10 % | yes |
| tt_100C_1v80/path.xtalk.max.limit.fast | -10.01 % of 517.7 ps | 10 % | yes |
| tt_100C_1v80/path.xtalk.max.limit.slow | +10.01 % of 517.7 ps | 10 % | yes |
| tt_100C_1v80/path.xtalk.min.limit.fast | -10.01 % of 175.8 ps | 10 % | yes |
| tt_100C_1v80/path.xtalk.min.limit.slow | +10.01 % of 175.8 ps | 10 % | yes |
| ss_n40C_1v60/noise.glitch_past_margin | 0.7788 V | 0.7781 V | yes |
| ss_n40C_1v60/noise.output_past_margin | 0.6428 V | 0.6421 V | yes |
| ss_n40C_1v60/path.xtalk.fault.min_spef_for_max | OpenSTA max 349.4 ps with the min SPEF, SPICE max 1053.0 ps, -66.82 % | 10 % | yes |
| ss_n40C_1v60/path.xtalk.max.limit.fast | -10.01 % of 1053.0 ps | 10 % | yes |
| ss_n40C_1v60/path.xtalk.max.limit.slow | +10.01 % of 1053.0 ps | 10 % | yes |
| ss_n40C_1v60/path.xtalk.min.limit.fast | -10.01 % of 261.7 ps | 10 % | yes |
| ss_n40C_1v60/path.xtalk.min.limit.slow | +10.01 % of 261.7 ps | 10 % | yes |
| ss_100C_1v60/noise.glitch_past_margin | 0.6692 V | 0.6685 V | yes |
| ss_100C_1v60/noise.output_past_margin | 0.6266 V | 0.6260 V | yes |
| ss_100C_1v60/path.xtalk.fault.min_spef_for_max | OpenSTA max 289.9 ps with the min SPEF, SPICE max 854.6 ps, -66.08 % | 10 % | yes |
| ss_100C_1v60/path.xtalk.max.limit.fast | -10.01 % of 854.6 ps | 10 % | yes |
| ss_100C_1v60/path.xtalk.max.limit.slow | +10.01 % of 854.6 ps | 10 % | yes |
| ss_100C_1v60/path.xtalk.min.limit.fast | -10.01 % of 284.3 ps | 10 % | yes |
| ss_100C_1v60/path.xtalk.min.limit.slow | +10.01 % of 284.3 ps | 10 % | yes |
| ff_n40C_1v95/noise.glitch_past_margin | 0.9120 V | 0.9111 V | yes |
| ff_n40C_1v95/noise.output_past_margin | 0.6343 V | 0.6336 V | yes |
| ff_n40C_1v95/path.xtalk.max.limit.fast | -10.01 % of 398.8 ps | 10 % | yes |
| ff_n40C_1v95/path.xtalk.max.limit.slow | +10.01 % of 398.8 ps | 10 % | yes |
| ff_n40C_1v95/path.xtalk.min.limit.fast | -10.01 % of 119.6 ps | 10 % | yes |
| ff_n40C_1v95/path.xtalk.min.limit.slow | +10.01 % of 119.6 ps | 10 % | yes |
| ff_100C_1v95/noise.glitch_past_margin | 0.8180 V | 0.8172 V | yes |
| ff_100C_1v95/noise.output_past_margin | 0.5593 V | 0.5588 V | yes |
| ff_100C_1v95/path.xtalk.fault.min_spef_for_max | OpenSTA max 146.7 ps with the min SPEF, SPICE max 388.4 ps, -62.24 % | 10 % | yes |
| ff_100C_1v95/path.xtalk.max.limit.fast | -10.01 % of 388.4 ps | 10 % | yes |
| ff_100C_1v95/path.xtalk.max.limit.slow | +10.01 % of 388.4 ps | 10 % | yes |
| ff_100C_1v95/path.xtalk.min.limit.fast | -10.01 % of 143.9 ps | 10 % | yes |
| ff_100C_1v95/path.xtalk.min.limit.slow | +10.01 % of 143.9 ps | 10 % | yes |

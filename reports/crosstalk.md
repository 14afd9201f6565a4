# Crosstalk-aware timing of the bus path, and the noise verdict

Written by `scripts/crosstalk_report.py` from the figures record of a whole test session (`tests/test_xtalk.py`, `tests/test_noise.py`); the method is in docs/crosstalk.md.

## OpenSTA with the factored SPEFs against SPICE, every corner

SPICE max / min: the largest / smallest path delay over the neighbours' states (quiet held high, quiet held low, switching the same way, switching opposite; all inputs arriving together) and both edges. OpenSTA reads the max SPEF with `read_spef -max` and the min SPEF with `-min`, their coupling caps scaled by the factors found on the 150 and 600 um calibration buses. Bound 10 %.

| corner | analysis | OpenSTA against SPICE (factors) | met |
|---|---|---|---|
| tt_025C_1v80 | max | OpenSTA 1189.9 ps (k_max 2.378), SPICE 1193.5 ps (opposite/in_fall), -0.30 %; calibration 150 um: k_max 2.363, k_min 0.073; 600 um: k_max 2.393, k_min 0.063 | yes |
| tt_025C_1v80 | min | OpenSTA 214.7 ps (k_min 0.068), SPICE 214.8 ps (same/in_rise), -0.04 %; calibration 150 um: k_max 2.363, k_min 0.073; 600 um: k_max 2.393, k_min 0.063 | yes |
| tt_100C_1v80 | max | OpenSTA 1138.7 ps (k_max 2.376), SPICE 1141.3 ps (opposite/in_fall), -0.23 %; calibration 150 um: k_max 2.374, k_min 0.070; 600 um: k_max 2.377, k_min 0.063 | yes |
| tt_100C_1v80 | min | OpenSTA 223.7 ps (k_min 0.066), SPICE 223.2 ps (same/in_rise), +0.20 %; calibration 150 um: k_max 2.374, k_min 0.070; 600 um: k_max 2.377, k_min 0.063 | yes |
| ss_n40C_1v60 | max | OpenSTA 2320.2 ps (k_max 2.139), SPICE 2329.2 ps (opposite/in_fall), -0.39 %; calibration 150 um: k_max 2.141, k_min 0.079; 600 um: k_max 2.137, k_min 0.064 | yes |
| ss_n40C_1v60 | min | OpenSTA 316.7 ps (k_min 0.072), SPICE 316.7 ps (same/in_rise), +0.02 %; calibration 150 um: k_max 2.141, k_min 0.079; 600 um: k_max 2.137, k_min 0.064 | yes |
| ss_100C_1v60 | max | OpenSTA 1871.4 ps (k_max 2.283), SPICE 1882.0 ps (opposite/in_fall), -0.56 %; calibration 150 um: k_max 2.286, k_min 0.076; 600 um: k_max 2.281, k_min 0.058 | yes |
| ss_100C_1v60 | min | OpenSTA 328.8 ps (k_min 0.067), SPICE 327.2 ps (same/in_rise), +0.49 %; calibration 150 um: k_max 2.286, k_min 0.076; 600 um: k_max 2.281, k_min 0.058 | yes |
| ff_n40C_1v95 | max | OpenSTA 976.1 ps (k_max 2.398), SPICE 977.6 ps (opposite/in_fall), -0.15 %; calibration 150 um: k_max 2.386, k_min 0.058; 600 um: k_max 2.409, k_min 0.058 | yes |
| ff_n40C_1v95 | min | OpenSTA 153.5 ps (k_min 0.058), SPICE 153.3 ps (same/in_rise), +0.14 %; calibration 150 um: k_max 2.386, k_min 0.058; 600 um: k_max 2.409, k_min 0.058 | yes |
| ff_100C_1v95 | max | OpenSTA 916.6 ps (k_max 2.408), SPICE 914.9 ps (opposite/in_fall), +0.19 %; calibration 150 um: k_max 2.420, k_min 0.057; 600 um: k_max 2.396, k_min 0.055 | yes |
| ff_100C_1v95 | min | OpenSTA 167.5 ps (k_min 0.056), SPICE 167.7 ps (same/in_rise), -0.09 %; calibration 150 um: k_max 2.420, k_min 0.057; 600 um: k_max 2.396, k_min 0.055 | yes |

## The aligned cases (path delay a case and input edge)

| corner | case | delay |
|---|---|---|
| tt_025C_1v80 | opposite/in_fall | 1193.5 ps |
| tt_025C_1v80 | opposite/in_rise | 744.5 ps |
| tt_025C_1v80 | quiet_high/in_fall | 559.6 ps |
| tt_025C_1v80 | quiet_high/in_rise | 384.1 ps |
| tt_025C_1v80 | quiet_low/in_fall | 605.5 ps |
| tt_025C_1v80 | quiet_low/in_rise | 441.8 ps |
| tt_025C_1v80 | same/in_fall | 244.9 ps |
| tt_025C_1v80 | same/in_rise | 214.8 ps |
| tt_100C_1v80 | opposite/in_fall | 1141.3 ps |
| tt_100C_1v80 | opposite/in_rise | 825.1 ps |
| tt_100C_1v80 | quiet_high/in_fall | 532.9 ps |
| tt_100C_1v80 | quiet_high/in_rise | 401.3 ps |
| tt_100C_1v80 | quiet_low/in_fall | 568.9 ps |
| tt_100C_1v80 | quiet_low/in_rise | 450.1 ps |
| tt_100C_1v80 | same/in_fall | 236.6 ps |
| tt_100C_1v80 | same/in_rise | 223.2 ps |
| ss_n40C_1v60 | opposite/in_fall | 2329.2 ps |
| ss_n40C_1v60 | opposite/in_rise | 1091.6 ps |
| ss_n40C_1v60 | quiet_high/in_fall | 1167.2 ps |
| ss_n40C_1v60 | quiet_high/in_rise | 628.4 ps |
| ss_n40C_1v60 | quiet_low/in_fall | 1248.3 ps |
| ss_n40C_1v60 | quiet_low/in_rise | 759.4 ps |
| ss_n40C_1v60 | same/in_fall | 413.4 ps |
| ss_n40C_1v60 | same/in_rise | 316.7 ps |
| ss_100C_1v60 | opposite/in_fall | 1882.0 ps |
| ss_100C_1v60 | opposite/in_rise | 1339.2 ps |
| ss_100C_1v60 | quiet_high/in_fall | 889.3 ps |
| ss_100C_1v60 | quiet_high/in_rise | 640.3 ps |
| ss_100C_1v60 | quiet_low/in_fall | 940.2 ps |
| ss_100C_1v60 | quiet_low/in_rise | 723.1 ps |
| ss_100C_1v60 | same/in_fall | 349.7 ps |
| ss_100C_1v60 | same/in_rise | 327.2 ps |
| ff_n40C_1v95 | opposite/in_fall | 977.6 ps |
| ff_n40C_1v95 | opposite/in_rise | 470.5 ps |
| ff_n40C_1v95 | quiet_high/in_fall | 448.3 ps |
| ff_n40C_1v95 | quiet_high/in_rise | 264.3 ps |
| ff_n40C_1v95 | quiet_low/in_fall | 497.5 ps |
| ff_n40C_1v95 | quiet_low/in_rise | 317.3 ps |
| ff_n40C_1v95 | same/in_fall | 191.4 ps |
| ff_n40C_1v95 | same/in_rise | 153.3 ps |
| ff_100C_1v95 | opposite/in_fall | 914.9 ps |
| ff_100C_1v95 | opposite/in_rise | 619.2 ps |
| ff_100C_1v95 | quiet_high/in_fall | 414.7 ps |
| ff_100C_1v95 | quiet_high/in_rise | 300.0 ps |
| ff_100C_1v95 | quiet_low/in_fall | 449.1 ps |
| ff_100C_1v95 | quiet_low/in_rise | 341.7 ps |
| ff_100C_1v95 | same/in_fall | 182.6 ps |
| ff_100C_1v95 | same/in_rise | 167.7 ps |

## The window study (aggressor edges offset from the victim's)

| corner | case, offset | delays (a false pulse marks an unbounded delay) |
|---|---|---|
| tt_025C_1v80 | opposite.+0ps | in_rise 744.5 ps, in_fall 1193.5 ps |
| tt_025C_1v80 | opposite.+100ps | in_rise 737.5 ps, in_fall 1247.3 ps |
| tt_025C_1v80 | opposite.+150ps | in_rise 730.7 ps, in_fall 1263.7 ps |
| tt_025C_1v80 | opposite.+200ps | in_rise 708.0 ps, in_fall 1278.9 ps |
| tt_025C_1v80 | opposite.+50ps | in_rise 741.4 ps, in_fall 1225.0 ps |
| tt_025C_1v80 | opposite.-100ps | in_rise 725.8 ps, in_fall 1094.4 ps |
| tt_025C_1v80 | opposite.-150ps | in_rise 699.9 ps, in_fall 1029.5 ps |
| tt_025C_1v80 | opposite.-200ps | in_rise 671.2 ps, in_fall 956.9 ps |
| tt_025C_1v80 | opposite.-50ps | in_rise 742.5 ps, in_fall 1148.7 ps |
| tt_025C_1v80 | same.+0ps | in_rise 214.8 ps, in_fall 244.9 ps |
| tt_025C_1v80 | same.+100ps | in_rise 279.2 ps, in_fall 312.2 ps |
| tt_025C_1v80 | same.+150ps | in_rise 314.9 ps, in_fall 351.7 ps |
| tt_025C_1v80 | same.+200ps | in_rise 349.2 ps, in_fall 392.5 ps |
| tt_025C_1v80 | same.+50ps | in_rise 245.3 ps, in_fall 275.8 ps |
| tt_025C_1v80 | same.-100ps | in_rise 161.8 ps, in_fall 203.1 ps |
| tt_025C_1v80 | same.-150ps | in_rise 137.6 ps, in_fall 200.1 ps |
| tt_025C_1v80 | same.-200ps | in_rise 105.9 ps, in_fall 205.7 ps |
| tt_025C_1v80 | same.-50ps | in_rise 186.4 ps, in_fall 218.0 ps |
| tt_100C_1v80 | opposite.+0ps | in_rise 825.1 ps, in_fall 1141.3 ps |
| tt_100C_1v80 | opposite.+100ps | in_rise 832.7 ps, in_fall 1182.3 ps |
| tt_100C_1v80 | opposite.+150ps | in_rise 834.9 ps, in_fall 1196.7 ps |
| tt_100C_1v80 | opposite.+200ps | in_rise 835.7 ps, in_fall 1211.3 ps |
| tt_100C_1v80 | opposite.+50ps | in_rise 829.5 ps, in_fall 1166.4 ps |
| tt_100C_1v80 | opposite.-100ps | in_rise 791.3 ps, in_fall 1047.4 ps |
| tt_100C_1v80 | opposite.-150ps | in_rise 758.6 ps, in_fall 993.1 ps |
| tt_100C_1v80 | opposite.-200ps | in_rise 724.7 ps, in_fall 933.6 ps |
| tt_100C_1v80 | opposite.-50ps | in_rise 816.0 ps, in_fall 1098.5 ps |
| tt_100C_1v80 | same.+0ps | in_rise 223.2 ps, in_fall 236.6 ps |
| tt_100C_1v80 | same.+100ps | in_rise 288.4 ps, in_fall 303.2 ps |
| tt_100C_1v80 | same.+150ps | in_rise 324.6 ps, in_fall 342.4 ps |
| tt_100C_1v80 | same.+200ps | in_rise 360.1 ps, in_fall 382.8 ps |
| tt_100C_1v80 | same.+50ps | in_rise 254.2 ps, in_fall 267.4 ps |
| tt_100C_1v80 | same.-100ps | in_rise 170.4 ps, in_fall 194.4 ps |
| tt_100C_1v80 | same.-150ps | in_rise 146.8 ps, in_fall 189.5 ps |
| tt_100C_1v80 | same.-200ps | in_rise 117.2 ps, in_fall 193.4 ps |
| tt_100C_1v80 | same.-50ps | in_rise 194.8 ps, in_fall 210.1 ps |
| ss_n40C_1v60 | opposite.+0ps | in_rise 1091.6 ps, in_fall 2329.2 ps |
| ss_n40C_1v60 | opposite.+100ps | in_rise 1068.0 ps, in_fall 2401.3 ps |
| ss_n40C_1v60 | opposite.+150ps | in_rise 1057.5 ps, in_fall 2431.6 ps |
| ss_n40C_1v60 | opposite.+200ps | in_rise 1042.7 ps, in_fall 2459.0 ps |
| ss_n40C_1v60 | opposite.+50ps | in_rise 1079.2 ps, in_fall 2367.3 ps |
| ss_n40C_1v60 | opposite.-100ps | in_rise 1100.0 ps, in_fall 2229.3 ps |
| ss_n40C_1v60 | opposite.-150ps | in_rise 1088.6 ps, in_fall 2157.5 ps |
| ss_n40C_1v60 | opposite.-200ps | in_rise 1070.7 ps, in_fall 2071.4 ps |
| ss_n40C_1v60 | opposite.-50ps | in_rise 1100.1 ps, in_fall 2285.9 ps |
| ss_n40C_1v60 | same.+0ps | in_rise 316.7 ps, in_fall 413.4 ps |
| ss_n40C_1v60 | same.+100ps | in_rise 377.6 ps, in_fall 478.7 ps |
| ss_n40C_1v60 | same.+150ps | in_rise 412.8 ps, in_fall 517.9 ps |
| ss_n40C_1v60 | same.+200ps | in_rise 450.1 ps, in_fall 558.4 ps |
| ss_n40C_1v60 | same.+50ps | in_rise 345.7 ps, in_fall 443.6 ps |
| ss_n40C_1v60 | same.-100ps | in_rise 265.4 ps, in_fall 363.1 ps |
| ss_n40C_1v60 | same.-150ps | in_rise 246.7 ps, in_fall 355.2 ps |
| ss_n40C_1v60 | same.-200ps | in_rise 229.1 ps, in_fall 355.1 ps |
| ss_n40C_1v60 | same.-50ps | in_rise 288.8 ps, in_fall 383.2 ps |
| ss_100C_1v60 | opposite.+0ps | in_rise 1339.2 ps, in_fall 1882.0 ps |
| ss_100C_1v60 | opposite.+100ps | in_rise 1349.4 ps, in_fall 1929.9 ps |
| ss_100C_1v60 | opposite.+150ps | in_rise 1353.4 ps, in_fall 1944.7 ps |
| ss_100C_1v60 | opposite.+200ps | in_rise 1357.3 ps, in_fall 1958.4 ps |
| ss_100C_1v60 | opposite.+50ps | in_rise 1344.7 ps, in_fall 1910.7 ps |
| ss_100C_1v60 | opposite.-100ps | in_rise 1314.4 ps, in_fall 1793.1 ps |
| ss_100C_1v60 | opposite.-150ps | in_rise 1284.7 ps, in_fall 1739.2 ps |
| ss_100C_1v60 | opposite.-200ps | in_rise 1249.3 ps, in_fall 1680.8 ps |
| ss_100C_1v60 | opposite.-50ps | in_rise 1332.4 ps, in_fall 1842.6 ps |
| ss_100C_1v60 | same.+0ps | in_rise 327.2 ps, in_fall 349.7 ps |
| ss_100C_1v60 | same.+100ps | in_rise 391.3 ps, in_fall 414.6 ps |
| ss_100C_1v60 | same.+150ps | in_rise 427.5 ps, in_fall 452.7 ps |
| ss_100C_1v60 | same.+200ps | in_rise 465.5 ps, in_fall 492.5 ps |
| ss_100C_1v60 | same.+50ps | in_rise 357.9 ps, in_fall 380.1 ps |
| ss_100C_1v60 | same.-100ps | in_rise 272.6 ps, in_fall 300.3 ps |
| ss_100C_1v60 | same.-150ps | in_rise 251.2 ps, in_fall 288.7 ps |
| ss_100C_1v60 | same.-200ps | in_rise 230.3 ps, in_fall 284.0 ps |
| ss_100C_1v60 | same.-50ps | in_rise 297.8 ps, in_fall 321.0 ps |
| ff_n40C_1v95 | opposite.+0ps | in_rise 470.5 ps, in_fall 977.6 ps |
| ff_n40C_1v95 | opposite.+100ps | in_rise 418.3 ps, in_fall 1050.5 ps |
| ff_n40C_1v95 | opposite.+150ps | in_rise 325.5 ps, in_fall 1077.0 ps |
| ff_n40C_1v95 | opposite.+200ps | in_rise 307.8 ps, in_fall 1098.4 ps |
| ff_n40C_1v95 | opposite.+50ps | in_rise 449.9 ps, in_fall 1019.0 ps |
| ff_n40C_1v95 | opposite.-100ps | in_rise 467.0 ps, in_fall 865.5 ps |
| ff_n40C_1v95 | opposite.-150ps | in_rise 448.6 ps, in_fall 785.6 ps |
| ff_n40C_1v95 | opposite.-200ps | in_rise 428.6 ps, in_fall 706.1 ps |
| ff_n40C_1v95 | opposite.-50ps | in_rise 477.6 ps, in_fall 927.2 ps |
| ff_n40C_1v95 | same.+0ps | in_rise 153.3 ps, in_fall 191.4 ps |
| ff_n40C_1v95 | same.+100ps | in_rise 217.8 ps, in_fall 263.0 ps |
| ff_n40C_1v95 | same.+150ps | in_rise 248.3 ps, in_fall 304.0 ps |
| ff_n40C_1v95 | same.+200ps | in_rise 263.5 ps, in_fall 345.6 ps |
| ff_n40C_1v95 | same.+50ps | in_rise 184.4 ps, in_fall 224.1 ps |
| ff_n40C_1v95 | same.-100ps | in_rise 93.9 ps, in_fall 156.3 ps |
| ff_n40C_1v95 | same.-150ps | in_rise 53.4 ps, in_fall 159.0 ps |
| ff_n40C_1v95 | same.-200ps | in_rise 3.8 ps, in_fall 169.4 ps |
| ff_n40C_1v95 | same.-50ps | in_rise 124.2 ps, in_fall 165.9 ps |
| ff_100C_1v95 | opposite.+0ps | in_rise 619.2 ps, in_fall 914.9 ps |
| ff_100C_1v95 | opposite.+100ps | in_rise 625.8 ps, in_fall 972.0 ps |
| ff_100C_1v95 | opposite.+150ps | in_rise 626.3 ps, in_fall 987.1 ps |
| ff_100C_1v95 | opposite.+200ps | in_rise 620.9 ps, in_fall 1002.0 ps |
| ff_100C_1v95 | opposite.+50ps | in_rise 623.5 ps, in_fall 951.2 ps |
| ff_100C_1v95 | opposite.-100ps | in_rise 581.2 ps, in_fall 815.4 ps |
| ff_100C_1v95 | opposite.-150ps | in_rise 550.7 ps, in_fall 760.2 ps |
| ff_100C_1v95 | opposite.-200ps | in_rise 521.2 ps, in_fall 699.7 ps |
| ff_100C_1v95 | opposite.-50ps | in_rise 607.2 ps, in_fall 866.7 ps |
| ff_100C_1v95 | same.+0ps | in_rise 167.7 ps, in_fall 182.6 ps |
| ff_100C_1v95 | same.+100ps | in_rise 234.2 ps, in_fall 252.7 ps |
| ff_100C_1v95 | same.+150ps | in_rise 268.7 ps, in_fall 293.0 ps |
| ff_100C_1v95 | same.+200ps | in_rise 294.7 ps, in_fall 333.8 ps |
| ff_100C_1v95 | same.+50ps | in_rise 199.5 ps, in_fall 214.9 ps |
| ff_100C_1v95 | same.-100ps | in_rise 111.6 ps, in_fall 144.5 ps |
| ff_100C_1v95 | same.-150ps | in_rise 77.6 ps, in_fall 143.8 ps |
| ff_100C_1v95 | same.-200ps | in_rise 31.0 ps, in_fall 153.0 ps |
| ff_100C_1v95 | same.-50ps | in_rise 139.1 ps, in_fall 157.3 ps |

## Noise: the glitch at each quiet line's receiver against its margins

The receiver (INV_X1) margins from its DC transfer curve at the unity-gain points; the verdict is a result of the design under test (INV_X1 drivers, 300 um), not a gate.

| corner | margins | verdict | WR-TP against full (glitch) |
|---|---|---|---|
| tt_025C_1v80 | NML 0.6541 V, NMH 0.7723 V (VIL 0.7288, VIH 0.9756, VOL 0.0747, VOH 1.7479) | fails: line 2 same held high, line 3 same held high; worst line 2 same held high: glitch 1.012 V, output 0.567 V | 0.19 mV (bound 36.0 mV) |
| tt_100C_1v80 | NML 0.6283 V, NMH 0.7081 V (VIL 0.7334, VIH 1.0216, VOL 0.1051, VOH 1.7298) | fails: line 2 same held high, line 3 same held high; worst line 2 same held high: glitch 0.913 V, output 0.384 V | not run at this corner |
| ss_n40C_1v60 | NML 0.6450 V, NMH 0.7654 V (VIL 0.6670, VIH 0.8138, VOL 0.0220, VOH 1.5792) | fails: line 2 same held high, line 3 same held high; worst line 2 same held high: glitch 1.055 V, output 0.432 V | not run at this corner |
| ss_100C_1v60 | NML 0.6419 V, NMH 0.6388 V (VIL 0.7056, VIH 0.9078, VOL 0.0637, VOH 1.5465) | fails: line 2 same held high, line 3 same held high; worst line 2 same held high: glitch 0.837 V, output 0.405 V | not run at this corner |
| ff_n40C_1v95 | NML 0.6409 V, NMH 0.8798 V (VIL 0.7277, VIH 1.0228, VOL 0.0868, VOH 1.9026) | fails: line 2 same held high (propagates), line 3 same held high (propagates); worst line 2 same held high: glitch 1.245 V, output 1.146 V | 0.55 mV (bound 39.0 mV) |
| ff_100C_1v95 | NML 0.5775 V, NMH 0.7677 V (VIL 0.7236, VIH 1.1015, VOL 0.1460, VOH 1.8692) | fails: line 2 same held high (propagates), line 3 same held high (propagates); worst line 3 same held high: glitch 1.044 V, output 0.653 V | not run at this corner |

### Where it starts to pass (quiet lines held by INV_X1 or INV_X4, bus length)

| corner | driver, length | verdict |
|---|---|---|
| tt_025C_1v80 | INV_X1.150um | fails: line 2 same held high, line 3 same held high; worst glitch 0.940 V |
| tt_025C_1v80 | INV_X1.300um | fails: line 2 same held high, line 3 same held high; worst glitch 1.012 V |
| tt_025C_1v80 | INV_X1.600um | fails: line 2 same held high (propagates), line 3 same held high (propagates); worst glitch 1.053 V |
| tt_025C_1v80 | INV_X4.150um | pass; worst glitch 0.299 V |
| tt_025C_1v80 | INV_X4.300um | pass; worst glitch 0.341 V |
| tt_025C_1v80 | INV_X4.600um | pass; worst glitch 0.396 V |

## Cases just past each limit, and the planted faults

| figure | value | bound | caught |
|---|---|---|---|
| noise.planted_grounded_coupling | 1011.5 mV | 36.0 mV | yes |
| noise.wrtp_glitch_past_bound | 36.04 mV | 36.0 mV | yes |
| tt_025C_1v80/noise.glitch_past_margin | 0.7731 V | 0.7723 V | yes |
| tt_025C_1v80/noise.output_past_margin | 0.6547 V | 0.6541 V | yes |
| tt_025C_1v80/path.xtalk.fault.min_spef_for_max | OpenSTA max 250.4 ps with the min SPEF, SPICE max 1193.5 ps, -79.02 % | 10 % | yes |
| tt_025C_1v80/path.xtalk.max.limit.fast | -10.01 % of 1193.5 ps | 10 % | yes |
| tt_025C_1v80/path.xtalk.max.limit.slow | +10.01 % of 1193.5 ps | 10 % | yes |
| tt_025C_1v80/path.xtalk.min.limit.fast | -10.01 % of 214.8 ps | 10 % | yes |
| tt_025C_1v80/path.xtalk.min.limit.slow | +10.01 % of 214.8 ps | 10 % | yes |
| tt_100C_1v80/noise.glitch_past_margin | 0.7088 V | 0.7081 V | yes |
| tt_100C_1v80/noise.output_past_margin | 0.6289 V | 0.6283 V | yes |
| tt_100C_1v80/path.xtalk.fault.min_spef_for_max | OpenSTA max 241.3 ps with the min SPEF, SPICE max 1141.3 ps, -78.86 % | 10 % | yes |
| tt_100C_1v80/path.xtalk.max.limit.fast | -10.01 % of 1141.3 ps | 10 % | yes |
| tt_100C_1v80/path.xtalk.max.limit.slow | +10.01 % of 1141.3 ps | 10 % | yes |
| tt_100C_1v80/path.xtalk.min.limit.fast | -10.01 % of 223.2 ps | 10 % | yes |
| tt_100C_1v80/path.xtalk.min.limit.slow | +10.01 % of 223.2 ps | 10 % | yes |
| ss_n40C_1v60/noise.glitch_past_margin | 0.7662 V | 0.7654 V | yes |
| ss_n40C_1v60/noise.output_past_margin | 0.6456 V | 0.6450 V | yes |
| ss_n40C_1v60/path.xtalk.fault.min_spef_for_max | OpenSTA max 431.1 ps with the min SPEF, SPICE max 2329.2 ps, -81.49 % | 10 % | yes |
| ss_n40C_1v60/path.xtalk.max.limit.fast | -10.01 % of 2329.2 ps | 10 % | yes |
| ss_n40C_1v60/path.xtalk.max.limit.slow | +10.01 % of 2329.2 ps | 10 % | yes |
| ss_n40C_1v60/path.xtalk.min.limit.fast | -10.01 % of 316.7 ps | 10 % | yes |
| ss_n40C_1v60/path.xtalk.min.limit.slow | +10.01 % of 316.7 ps | 10 % | yes |
| ss_100C_1v60/noise.glitch_past_margin | 0.6394 V | 0.6388 V | yes |
| ss_100C_1v60/noise.output_past_margin | 0.6425 V | 0.6419 V | yes |
| ss_100C_1v60/path.xtalk.fault.min_spef_for_max | OpenSTA max 358.2 ps with the min SPEF, SPICE max 1882.0 ps, -80.97 % | 10 % | yes |
| ss_100C_1v60/path.xtalk.max.limit.fast | -10.01 % of 1882.0 ps | 10 % | yes |
| ss_100C_1v60/path.xtalk.max.limit.slow | +10.01 % of 1882.0 ps | 10 % | yes |
| ss_100C_1v60/path.xtalk.min.limit.fast | -10.01 % of 327.2 ps | 10 % | yes |
| ss_100C_1v60/path.xtalk.min.limit.slow | +10.01 % of 327.2 ps | 10 % | yes |
| ff_n40C_1v95/noise.glitch_past_margin | 0.8807 V | 0.8798 V | yes |
| ff_n40C_1v95/noise.output_past_margin | 0.6415 V | 0.6409 V | yes |
| ff_n40C_1v95/path.xtalk.fault.min_spef_for_max | OpenSTA max 195.0 ps with the min SPEF, SPICE max 977.6 ps, -80.05 % | 10 % | yes |
| ff_n40C_1v95/path.xtalk.max.limit.fast | -10.01 % of 977.6 ps | 10 % | yes |
| ff_n40C_1v95/path.xtalk.max.limit.slow | +10.01 % of 977.6 ps | 10 % | yes |
| ff_n40C_1v95/path.xtalk.min.limit.fast | -10.01 % of 153.3 ps | 10 % | yes |
| ff_n40C_1v95/path.xtalk.min.limit.slow | +10.01 % of 153.3 ps | 10 % | yes |
| ff_100C_1v95/noise.glitch_past_margin | 0.7685 V | 0.7677 V | yes |
| ff_100C_1v95/noise.output_past_margin | 0.5781 V | 0.5775 V | yes |
| ff_100C_1v95/path.xtalk.fault.min_spef_for_max | OpenSTA max 185.4 ps with the min SPEF, SPICE max 914.9 ps, -79.74 % | 10 % | yes |
| ff_100C_1v95/path.xtalk.max.limit.fast | -10.01 % of 914.9 ps | 10 % | yes |
| ff_100C_1v95/path.xtalk.max.limit.slow | +10.01 % of 914.9 ps | 10 % | yes |
| ff_100C_1v95/path.xtalk.min.limit.fast | -10.01 % of 167.7 ps | 10 % | yes |
| ff_100C_1v95/path.xtalk.min.limit.slow | +10.01 % of 167.7 ps | 10 % | yes |

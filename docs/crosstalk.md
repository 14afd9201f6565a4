# Crosstalk-aware timing of the bus path (issue 9, items 1-3)

Code: `src/partivolt/validate/xtalk.py`; decks `decks/xtalk_path.sp`, `xtalk_run.sp`,
`xtalk_aggressor.sp`; tests `tests/test_xtalk.py`.

## The path's driver, and the path inside its tables

Every line of the path is driven by the spec's `[bus] driver` and received by INV_X1. The driver is
chosen from the load it sees: under the max SPEF (coupling caps times k_max, 2.0 to 2.3) a line of
300 um loads its driver with 0.158 to 0.185 pF (the victim, an inner line, at the six corners),
past INV_X1's load axis and max_capacitance (0.08 pF) and inside INV_X4's (0.32 pF, 0.318 at
ss_n40C_1v60 where its transition limits it; docs/characterisation.md, a load axis per drive). With
INV_X1 driving (tried once outside the tests at tt with a coupling factor of 2), OpenSTA timed the
path on INV_X1's table extrapolated to 1.8 times its last load, its output slew 1.16 ns, and printed
no message; report_check_types lists all four drivers past max_capacitance. So the driver is INV_X4.

`partivolt.validate.path.limits` proves it at every corner, with each SPEF apart (the factored max
and min of the crosstalk check): OpenSTA `report_check_types -max_capacitance -max_slew -violators`
on the published views must list no pin (`checks/tcl/path_limits.tcl`), and every cell on the worst
max and min path must see an input slew inside its tables' index_1 and a load inside index_2 (the
timer extrapolates past them silently). Figures `path.limits.max` and `path.limits.min`; a path
accuracy figure (`path.xtalk.max`, `.min`) computed on a table past its range counts as not met,
and the main job names any violator on its verdict line as the design's violation. The check found
a second extrapolation: at the ff corners the path's NAND2_X1 and BUF_X1 inputs see 0.015 to
0.018 ns, below the sample grid's first slew (then 0.02 ns): the sample now keeps every slew of the
full grid. The planted bug `tests/faults/path_driver_inv_x1.patch` (INV_X1 as the driver again,
applied to a copy of the code) is caught by `path.limits.max` at every corner.

The same driver drives every line of the bus in the WR-TP study and the noise check
(`partivolt.wrtp.patterns.bus_cells`): the bus is one design. The supply x temperature sweep keeps
its own drivers (spec `[sweep] drivers`: INV_X1 and INV_X4 on one line). Loads and limits at every
corner, from the test session at commit b7d744b:

| corner | driver load, max SPEF (pF) | min SPEF (pF) | INV_X4 max_capacitance (pF) | violators, cells past a table |
|---|---|---|---|---|
| tt_025C_1v80 | 0.1588 | 0.01246 | 0.32 | none |
| tt_100C_1v80 | 0.1607 | 0.01295 | 0.32 | none |
| ss_n40C_1v60 | 0.1728 | 0.01367 | 0.318373 | none |
| ss_100C_1v60 | 0.1845 | 0.0156 | 0.32 | none |
| ff_n40C_1v95 | 0.1575 | 0.01047 | 0.32 | none |
| ff_100C_1v95 | 0.162 | 0.01129 | 0.32 | none |

## The reference

The path of `validate/path.py` (in -> INV_X4 -> bus line 2 -> INV_X1 -> NAND2_X1 -> BUF_X1 -> out)
simulated at transistor level on the fully coupled RLC bus (4 lines of met1, 300 um, 10 pi
sections, mutual inductance), with every line but the victim in one of four cases:

| case | aggressor input | the aggressor line |
|---|---|---|
| quiet_high | held low | held high by its driver |
| quiet_low | held high | held low |
| same | switches with the victim's input | switches the same way as the victim line |
| opposite | switches against it | switches the opposite way |

All inputs arrive at the same time, as the SDC implies (one input delay for every input). One
ngspice process runs every case of a corner: the aggressor PWL is written in the parameters
`alo`, `ahi`, `toff` and the `.control` block sets them (`alterparam`, `reset`) before each
transient and writes each run to its own raw file. SPICE max / min is the largest / smallest
in -> out delay over the four cases and both victim edges; the case and edge that set it are kept
(`Reference.max_at`, `min_at`). At every corner max is `opposite/in_fall` and min `same/in_rise`.
The grounded-coupling run (`path.simulate(..., grounded_coupling=True)`) stays a diagnostic in
`tests/test_path.py`, not the gate.

## The window study

The `same` and `opposite` cases with the aggressors' edges offset from the victim's by 9 offsets
in +-200 ps (`WINDOW_COUNT`, `WINDOW_SPAN`; a count, not a search). The first input edge and each
window are moved 200 ps later so that every offset settles (the settle proof is taken before the
run's earliest falling edge and at the end). **False pulse detection:** after each victim edge the
path output's crossings of VDD/2 are counted up to the next edge (to the end for the second); more
than one crossing is a false pulse, and that run's delay is not bounded (`CaseDelay.false_pulse`,
`bounded`). A false pulse in an aligned case is an error naming the deck (no bounded SPICE max).
Measured with all three other lines as aggressors (INV_X4 drivers): no false pulse in an aligned case;
in the window, the `opposite` case's rising-output edge (in_fall) pulses with the aggressors 200 ps
late at tt_025C_1v80 and tt_100C_1v80 and 150 and 200 ps late at ff_n40C_1v95 and ff_100C_1v95, none
at the ss corners (`xtalk_window.*` below).
With INV_X1 drivers (commit e4d1510) the `same` case's delay grew monotonically with the offset at
tt_025C_1v80 (in_rise 106 ps at -200 ps to 349 ps at +200 ps). With INV_X4 drivers it is smallest at
-100 ps at tt_025C_1v80 (128 ps, against 196 ps at -200 ps) and still grows over the whole span at
ss_100C_1v60: where the help peaks depends on the corner's edges, so the test checks only that a late
helping aggressor helps less than an aligned one. Per-offset delays of every corner:
reports/crosstalk.md.

## The factors

OpenSTA has no crosstalk analysis; it takes every SPEF coupling cap as a cap to ground (and the
installed `read_spef -coupling_reduction_factor k` acts as k = 1 for every k > 0). So every
coupling cap is scaled in the file: `views/spef.write(..., coupling_scale=k)`, with the factor
in the header comment (`// coupling caps scaled by k = ... for the max analysis ...`). Two SPEFs
are written, read with `read_spef -max` and `read_spef -min` (`checks/tcl/path_delays.tcl`,
`sta.path_delays(..., spef_min=...)`).

k is solved per corner and per analysis on **calibration buses that are not the checked path**:
the same p.u.l. model (`WireModel` with `length` 150 um and 600 um, same 10 sections), the same
drivers, receivers and path. For each: SPICE max / min of the calibration path (aligned cases), then
k such that OpenSTA's arrival (derates divided out) equals it, by **bisection by count**: 12 halvings
of [-1, 5] on OpenSTA runs (OpenSTA's arrival is monotone in k), a resolution of 1.5e-3. The
checked 300 um path uses the mean of the two (300 um is the geometric mean of 150 and 600 um).

Measured (k_max, k_min; 150 um / 600 um):

| corner | k_max 150 / 600 | k_min 150 / 600 | k_max used | k_min used |
|---|---|---|---|---|
| tt_025C_1v80 | 2.171 / 2.300 | 0.077 / 0.069 | 2.235 | 0.073 |
| tt_100C_1v80 | 2.218 / 2.307 | 0.088 / 0.072 | 2.262 | 0.080 |
| ss_n40C_1v60 | 1.993 / 2.105 | 0.079 / 0.069 | 2.049 | 0.074 |
| ss_100C_1v60 | 2.150 / 2.235 | 0.114 / 0.079 | 2.193 | 0.096 |
| ff_n40C_1v95 | 2.112 / 2.332 | 0.048 / 0.051 | 2.222 | 0.050 |
| ff_100C_1v95 | 2.223 / 2.351 | 0.063 / 0.058 | 2.287 | 0.061 |

(INV_X4 drivers, the sized cells; the test session `pytest -q -p no:cacheprovider -ra --durations=40
tests` at commit b7d744b. With INV_X1 drivers k_max was 2.14 to 2.42 and moved by at most 1.3 %
between the two lengths; with INV_X4 it moves by 4 to 10 %.)

## What the factor depends on (its limits)

- **Neighbour state and alignment.** k_max comes from opposite switching at the same arrival,
  k_min from same-way switching at the same arrival. With the aggressors offset the path leaves
  OpenSTA's range at every corner: a design whose inputs do not arrive together is not bounded by
  these factors (next section).
- **Edge.** One factor serves both edges of an analysis; it is fitted to the edge that sets SPICE
  max (min). The other edge is not checked against its own SPICE value.
- **Driver.** k exceeds 2 for max because the aggressors' edges are as fast as the victim's (every
  line has the same driver, INV_X4) and the crosstalk lands in the driver's delay; a stronger victim
  driver or weaker aggressors change it. k_min 0.05 to 0.10 (not 0): same-way switching helps more
  than removing the coupling.
- **Length.** Between 150 and 600 um k_max moves by 4 to 10 % and k_min by up to 31 % of itself
  (0.114 to 0.079 at ss_100C_1v60); the checked length lies between the calibration lengths, so the
  factor is interpolated, not extrapolated.
- **Bus.** The factors are for this 4-line met1 bus with INV_X4 drivers and INV_X1 receivers;
  another bus, pitch, layer or cell needs its own calibration.

## What holds, and for which offsets (issue 31)

**What holds.** OpenSTA's max and min with the factored SPEFs are within 0.7 % of SPICE's max and
min of the path **for aligned inputs**: every input's edge at the same time. That is the one arrival
the SDC admits (`set_input_delay 0 -clock vclk [all_inputs]`, spec `[sdc]`: one virtual clock, one
input delay, no min/max pair), so for the design as constrained the gate `path.xtalk.max` / `.min`
is the claim. **What does not.** OpenSTA has no timing windows, and the factors are solved on aligned
inputs: with the aggressors' edges at another time the transistor-level path is slower than
OpenSTA's max or faster than its min. Figures from `pytest tests/test_xtalk.py -k "c_xtalk_1 or
window_study_against or opensta_within_spice"` at commit 725f435 (OpenSTA with the derates divided
out, as the gate; each on the unmet list):

| corner | aligned: SPICE max / min, OpenSTA max / min (ps) | window: slowest (offset) / OpenSTA max | window: fastest (offset) / OpenSTA min | false pulse (opposite/in_fall) |
|---|---|---|---|---|
| tt_025C_1v80 | 539.2 / 170.8, 539.5 / 171.1 | 599.2 (+150 ps), -10.0 % | 127.7 (same/in_rise -100 ps), +34.0 % | +200 ps |
| tt_100C_1v80 | 517.7 / 175.8, 518.2 / 176.1 | 572.5 (+150 ps), -9.5 % | 126.8 (-100 ps), +38.9 % | +200 ps |
| ss_n40C_1v60 | 1053.0 / 261.7, 1056.4 / 263.5 | 1160.7 (+200 ps), -9.0 % | 229.5 (-100 ps), +14.8 % | none |
| ss_100C_1v60 | 854.6 / 257.2, 856.1 / 258.2 | 924.2 (+200 ps), -7.4 % | 193.6 (-200 ps), +33.4 % | none |
| ff_n40C_1v95 | 398.8 / 119.6, 396.9 / 119.6 | 450.4 (+100 ps), -11.9 % | 68.6 (-100 ps), +74.3 % | +150, +200 ps |
| ff_100C_1v95 | 388.4 / 130.8, 387.2 / 130.7 | 428.5 (+100 ps), -9.6 % | 79.1 (-100 ps), +65.2 % | +150, +200 ps |

The slowest offset is always `opposite/in_fall` (the aggressors rising after in2 falls) and the
fastest `same/in_rise` (rising before in2 rises). The window's grid is 50 ps and its span 200 ps: at
the ss corners the slowest delay is at the span's end and still growing, and between grid points it
can be larger (case c-xtalk-1's +190 ps below); a false pulse is a delay no timer bounds. Figures
`<corner>/xtalk_window.max` and `.min` (`test_window_study_against_opensta`): met only where OpenSTA's
max is not below (min not above) every bounded offset, within 10 %, and no run pulsed.

**Since the judge (issues 29, 30) and the sign-off (issue 37).** Every Liberty is judged as it is
written and an output edge that misses is left out (docs/validation.md); OpenSTA then times no path
through it. A corner whose library does not time the bus path on every edge of the victim input is
not signed off (`validate.path.not_signed_off`): its views are left out of what the main job
publishes and it stands on the unmet list as `<corner>/left_out.<grid>.views`. Where every edge is
timed, the gate compares OpenSTA's max and min over the design with SPICE's slowest and fastest
aligned path over every edge (`xtalk.reference(edges=path.EDGES)`). In the main job at 18bf541
(`partivolt run --corner all`, exit 0; the same figures at 31ca632) the full-grid libraries time every edge at tt_025C_1v80, tt_100C_1v80,
ss_n40C_1v60 and ff_100C_1v95, and the gate held within -0.32 to +0.70 % there (max 539.5 / 539.2 ps
at tt, min 263.5 / 261.7 ps at ss_n40C_1v60); ss_100C_1v60 (BUF_X1's both edges left out) and
ff_n40C_1v95 (INV_X1's both edges left out) time no edge and are not signed off. In CI's sample
libraries ss_100C_1v60 and ff_100C_1v95 time in2 falling only and ff_n40C_1v95 no edge: those three
corners are not signed off in CI, and what OpenSTA gives there against SPICE over every edge is the
views row's measured value (`test_opensta_within_spice_with_crosstalk`). Before the sign-off, the
session at 69fa3e6 compared those three corners on in2 falling alone; at ff_n40C_1v95 OpenSTA's min,
148.3 ps, was within 0.13 % of that edge's 148.1 ps but 24 % above the fastest path on the other edge,
119.6 ps, with no message. The window figures and the case's rows still compare the edges each
library times (they are outside the claim, on the unmet list either way).

**Case c-xtalk-1** (`../shared/cases/c-xtalk-1/case.toml`, rows read by
`test_case_c_xtalk_1_offset_aggressors`, one crosstalk deck a corner with the rows' offsets,
`xtalk.offset_delays`). Our deck reproduces each row's transistor-level delay (the case's own
independent decks) and OpenSTA's figure (with the SDC's derates) within 1 %:

| corner | victim in2, aggressors, offset | SPICE (case) | OpenSTA, derates out / in | figure |
|---|---|---|---|---|
| tt_025C_1v80 | falls, rise against it, 0 ps | 539.22 (539.20) ps | max 539.5 (+0.0 %) / 566.5 (+5.1 %) | met (10 %) |
| tt_025C_1v80 | falls, rise against it, +190 ps | 615.82 (615.80) ps | max 539.5 (-12.4 %) / 566.5 (-8.0 %) | unmet |
| tt_025C_1v80 | rises, rise with it, -100 ps | 127.66 (127.64) ps | min 171.1 (+34.0 %) / 162.6 (+27.3 %) | unmet |
| ff_100C_1v95 | rises, rise with it, -100 ps | 79.07 (79.06) ps | min 130.7 (+65.2 %) / 124.1 (+57.0 %) | unmet |

**Why no factor mends it.** One max (min) must meet the aligned gate and bound every offset. At tt
the +190 ps path is 14.2 % above SPICE's aligned max (615.8 against 539.2 ps): a k_max raised to
reach it puts OpenSTA outside the gate's 10 % for the aligned inputs the SDC does admit. For the min
no factor that is a capacitance reaches the offset path at all: OpenSTA's min with every coupling cap
removed (k = 0) is 163.2 ps at tt and 124.3 ps at ff_100C_1v95, still above 127.7 and 79.1 ps; only a
negative factor would, and it too would put the aligned min (170.8 ps) 25 % off. A design whose
inputs arrive at different times needs a timer with timing windows, or SDC input delays that the
calibration takes in; neither is built, and the misses above stand on the unmet list.

## Noise

*(issue 9, item 4: `partivolt.validate.noise`, decks `noise_vtc.sp`, `noise_bus.sp`, `noise_ends.sp`;
tests/test_noise.py)*

**Margins.** The receiver (INV_X1) is simulated at the corner as a DC transfer curve, input swept 0 to VDD
in 1 mV steps, output unloaded. The margins are taken at the two unity-gain points (dVout/dVin = -1):
VIL and VOH at the lower one, VIH and VOL at the upper one; NML = VIL - VOL, NMH = VOH - VIH.

**Cases.** On the 4-line bus, the lines of one parity are quiet and the lines of the other parity switch,
either all the same way (`same`) or alternately (`opposite`). A quiet line is held high (its input low)
or held low (its input high). That gives 8 fully coupled runs a configuration. Each run holds both
aggressor edges, so every quiet line sees its neighbours switching against it in one window and with it
in the other. Each quiet line's row is labelled by what its neighbours do: `same` (the worst case, both
against it on one edge), `opposite` (one rises while the other falls), or `one` (an edge line with one
neighbour). Aggressors are driven by the bus's driver (spec `[bus] driver`, INV_X4). The quiet lines are
held by the bus's driver, or in the study below by each of INV_X1 and INV_X4. The window is the
longer of the bus's and the one the quiet lines' holder needs (`patterns.stimulus(holders=)`).
The window and step are the bus's (partivolt.wrtp.patterns), and every run first passes the settle proof.

**Figures.** For each quiet line there are three figures:
- the glitch: the largest excursion of the receiver input (far end) from rest toward the other rail;
- the overshoot: the excursion beyond its own rail;
- the output excursion: the largest excursion of the receiver output toward the other rail.

A line held high is judged against NMH for the glitch and NML for the output. A line held low is judged
against NML for the glitch and NMH for the output. A line **passes** when glitch <= margin. A glitch
**propagates** when the output excursion > margin. The glitch is measured from the rail, not from VOH, so
comparing it with NMH is slightly stricter than "stays above VIH". The overshoot is reported but not
judged (it does not flip the receiver).

**WR-TP.** Two-level WR-TP (line decks with the bus's drivers, with `twolevel.relax(stimulus=)` carrying the quiet-low
inputs) repeats every run of the design under test. Its glitch and overshoot must agree with the full
run's within 2 % of VDD (acceptance.GLITCH_VDD). A full run netlisted with the coupling caps grounded is
a planted fault, and this figure catches it.

**Results** (INV_X4 drivers, 300 um, committed bus case per corner): reports/crosstalk.md, from the
test session `pytest -q -p no:cacheprovider -ra --durations=40 tests` at commit b7d744b. The bus fails
at every corner: the inner lines (2, 3) held high with both neighbours falling (`same`) see 0.97 to
1.27 V against NMH of 0.67 to 0.91 V; the glitch does not propagate (receiver output 0.17 to 0.37 V).
WR-TP agrees with the full run within 3.1 mV (tt_025C_1v80) and 7.2 mV (ff_n40C_1v95), bound 36 and
39 mV.

Where the design starts to pass (tt_025C_1v80): nowhere in the study. With INV_X1 holding the quiet
lines against INV_X4 aggressors every line fails at 150, 300 and 600 um and the inner lines' glitch
propagates (1.39 to 1.47 V); with INV_X4 holding them the inner lines fail at every length (1.00 V at
150 um, 1.16 V at 600 um, propagating at 600 um). With INV_X1 drivers throughout (commit e4d1510)
INV_X4 holders had passed at every length: the stronger aggressors of the INV_X4 bus make its noise
worse as they make its timing table-true. Nearly all of an inner line's capacitance is coupling, so
length changes the glitch little.

Limits: the aggressors switch at the same time (the SDC alignment), and no window of skews is searched
for the glitch. Only the receiver's own static margins are used, not a dynamic (pulse-width) noise
immunity curve. The 4-line bus is symmetric, so lines 1/4 and 2/3 give the same figures, which is a
check of the runs. CI runs WR-TP at tt_025C_1v80 and ff_n40C_1v95, and the driver/length study at
tt_025C_1v80 only.

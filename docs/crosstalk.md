# Crosstalk-aware timing of the bus path (issue 9, items 1-3)

Code: `src/partivolt/validate/xtalk.py`; decks `decks/xtalk_path.sp`, `xtalk_run.sp`,
`xtalk_aggressor.sp`; tests `tests/test_xtalk.py`.

## The path's driver, and the path inside its tables

Every line of the path is driven by the spec's `[bus] driver` and received by INV_X1. The driver is
chosen from the load it sees: under the max SPEF (coupling caps times k_max, about 2.4) a line of
300 um loads its driver with about 0.14 pF (inner lines; 0.09 pF outer), past INV_X1's load axis
and max_capacitance (0.08 pF) and inside INV_X4's (0.32 pF; docs/characterisation.md, a load axis
per drive). With INV_X1 driving, OpenSTA timed the path on INV_X1's table extrapolated to 1.8 times
its last load, and its output slew passed 1.1 ns, with no message. So the driver is INV_X4.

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

The WR-TP study, the noise check and the supply x temperature sweep keep INV_X1 drivers
(`partivolt.wrtp.patterns.DRIVER`): they are studies of the line, and the weaker holder is the
noise check's worst case.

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
Measured with all three other lines as aggressors: no false pulse in +-200 ps at any corner.
At tt_025C_1v80 the `same` case's delay grows monotonically with the offset (in_rise 106 ps at
-200 ps to 349 ps at +200 ps; the test checks this), the `opposite` case's in_fall grows from
957 ps to 1279 ps, larger than aligned (1193 ps): the aligned max is not the window's max.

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
| tt_025C_1v80 | 2.363 / 2.393 | 0.073 / 0.063 | 2.378 | 0.068 |
| tt_100C_1v80 | 2.374 / 2.377 | 0.070 / 0.063 | 2.376 | 0.066 |
| ss_n40C_1v60 | 2.141 / 2.137 | 0.079 / 0.064 | 2.139 | 0.072 |
| ss_100C_1v60 | 2.286 / 2.281 | 0.076 / 0.058 | 2.283 | 0.067 |
| ff_n40C_1v95 | 2.386 / 2.409 | 0.058 / 0.058 | 2.398 | 0.058 |
| ff_100C_1v95 | 2.420 / 2.396 | 0.057 / 0.055 | 2.408 | 0.056 |

## What the factor depends on (its limits)

- **Neighbour state and alignment.** k_max comes from opposite switching at the same arrival,
  k_min from same-way switching at the same arrival. The window study shows offsets that make the
  delay larger than aligned (opposite, late aggressor): a design whose inputs do not arrive
  together is not bounded by these factors.
- **Edge.** One factor serves both edges of an analysis; it is fitted to the edge that sets SPICE
  max (min). The other edge is not checked against its own SPICE value.
- **Driver.** k exceeds 2 for max because the aggressors' INV_X1 edges are as fast as the victim's
  and the crosstalk lands in the driver's delay; a stronger victim driver or weaker aggressors
  change it. k_min near 0.06 (not 0): same-way switching helps more than removing the coupling.
- **Length.** Between 150 and 600 um k_max moves by at most 1.3 % and k_min by up to 25 % of
  itself (0.079 to 0.064 at ss_n40C_1v60); the checked length lies between the calibration
  lengths, so the factor is interpolated, not extrapolated.
- **Bus.** The factors are for this 4-line met1 bus with INV_X1 drivers and receivers; another
  bus, pitch, layer or cell needs its own calibration.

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
neighbour). Aggressors are driven by INV_X1 cells. The quiet lines are held by the driver under study.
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

**WR-TP.** Two-level WR-TP (INV_X1 line decks, with `twolevel.relax(stimulus=)` carrying the quiet-low
inputs) repeats every run of the design under test. Its glitch and overshoot must agree with the full
run's within 2 % of VDD (acceptance.GLITCH_VDD). A full run netlisted with the coupling caps grounded is
a planted fault, and this figure catches it.

**Results** (INV_X1 drivers, 300 um, committed bus case per corner):

| corner | NML / NMH (V) | worst glitch (V), line/case | output (V) | verdict | WR-TP worst err (mV) / bound |
|---|---|---|---|---|---|
| tt_025C_1v80 | 0.6541 / 0.7723 (VIL 0.7288, VIH 0.9756, VOL 0.0747, VOH 1.7479) | 1.012 vs 0.772, line 2 same held high | 0.567 | fails: line 2 same held high, line 3 same held high | 0.19 / 36.0 (8 runs) |
| tt_100C_1v80 | 0.6283 / 0.7081 (VIL 0.7334, VIH 1.0216, VOL 0.1051, VOH 1.7298) | 0.913 vs 0.708, line 2 same held high | 0.384 | fails: line 2 same held high, line 3 same held high | 0.14 / 36.0 (8 runs) |
| ss_100C_1v60 | 0.6419 / 0.6388 (VIL 0.7056, VIH 0.9078, VOL 0.0637, VOH 1.5465) | 0.837 vs 0.639, line 2 same held high | 0.405 | fails: line 2 same held high, line 3 same held high | 0.10 / 32.0 (8 runs) |
| ss_n40C_1v60 | 0.6450 / 0.7654 (VIL 0.6670, VIH 0.8138, VOL 0.0220, VOH 1.5792) | 1.055 vs 0.765, line 2 same held high | 0.432 | fails: line 2 same held high, line 3 same held high | 0.22 / 32.0 (8 runs) |
| ff_100C_1v95 | 0.5775 / 0.7677 (VIL 0.7236, VIH 1.1015, VOL 0.1460, VOH 1.8692) | 1.044 vs 0.768, line 3 same held high | 0.653 | fails: line 2 same held high (propagates), line 3 same held high (propagates) | 0.24 / 39.0 (8 runs) |
| ff_n40C_1v95 | 0.6409 / 0.8798 (VIL 0.7277, VIH 1.0228, VOL 0.0868, VOH 1.9026) | 1.245 vs 0.880, line 2 same held high | 1.146 | fails: line 2 same held high (propagates), line 3 same held high (propagates) | 0.55 / 39.0 (8 runs) |

Where the design starts to pass: with INV_X1 drivers holding the quiet lines, the bus fails at 150, 300
and 600 um at every corner. The failing rows are always the inner lines (2, 3) held high with both
neighbours falling (`same`). The glitch propagates through the receiver at 600 um at every corner, and
also at 300 um at both ff corners. With INV_X4 drivers holding the quiet lines, the bus passes at all three
lengths at every corner, with the worst glitch 0.24 to 0.49 V against NMH of 0.64 to 0.88 V. So the
driver size, not the length, decides the verdict here. Shortening the bus to 150 um lowers the INV_X1
glitch by only 5 to 8 %, because nearly all of an inner line's capacitance is coupling, whatever its
length.

Limits: the aggressors switch at the same time (the SDC alignment), and no window of skews is searched
for the glitch. Only the receiver's own static margins are used, not a dynamic (pulse-width) noise
immunity curve. The 4-line bus is symmetric, so lines 1/4 and 2/3 give the same figures, which is a
check of the runs. CI runs WR-TP at tt_025C_1v80 and ff_n40C_1v95, and the driver/length study at
tt_025C_1v80 only.

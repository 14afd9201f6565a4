# Windows and steps that fit the corner

Every deck's edge window, run length and time step follow from the circuit at the corner, measured
in ngspice at that corner; none is a fixed 2 ns. Each measure then proves that its output settled
inside its window, and fails naming the deck when it did not. Code: `src/partivolt/char/drive.py`
(deck `decks/drive.sp`), `wrtp/patterns.py` and `wrtp/accuracy.py` (bus full run and WR-TP),
`char/nldm.py` (characterisation), `validate/heldout.py` (held-out), `validate/path.py` (path);
tests `tests/test_windows.py`.

## The cells' drive at the corner (`char/drive.py`, `decks/drive.sp`)

One deck a corner puts every arc of the three cells side by side, each into its own load, steps
each input up and down (10 ps ramp) and measures, at 2 fF and 40 fF, each output edge's settling
time t_s (input at 50 % to the output within 0.5 % of VDD of its rail) and its 20-80 time t_r, and
the input charge of the rising edge. For a lumped load driven by a current that depends on the
output voltage only, C dV/dt = -I(V) gives

    t_s(C) = t0 + C * integral dV / I(V)                       exactly linear in C

so the two loads give t0 and the settling resistance r_settle = slope / ln(1/0.005): the R of a plain
RC that settles as fast. Likewise t_r(C) = tr0 + k C. One run costs 1.7 s (40 transients in one
process, 1 ps largest step) and is cached a corner a process. Measured (INV_X1, falling / rising
output):

| corner | r_settle (kohm) | t0 (ps) | tr0 (ps) | k (kohm) | C_in (fF) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2.08 / 4.58 | 19 / 41 | 4.4 / 8.6 | 4.22 / 8.17 | 2.14 |
| tt_100C_1v80 | 2.44 / 4.44 | 23 / 41 | 5.0 / 8.5 | 4.76 / 7.70 | 2.20 |
| ss_n40C_1v60 | 2.43 / 6.72 | 23 / 61 | 5.7 / 13.8 | 5.23 / 13.0 | 1.96 |
| ss_100C_1v60 | 3.30 / 5.88 | 32 / 57 | 7.3 / 12.2 | 6.51 / 10.4 | 2.10 |
| ff_n40C_1v95 | 1.42 / 3.97 | 13 / 33 | 2.8 / 6.9 | 2.98 / 7.37 | 2.18 |
| ff_100C_1v95 | 1.93 / 3.74 | 17 / 32 | 3.6 / 6.8 | 3.74 / 6.57 | 2.28 |

The pull-up (rising output) is the slow edge at every corner; at 1.8 V it is slightly faster hot
than at 25 C (temperature inversion), at ss it is slowest cold.

## Bus full run and WR-TP (`wrtp/patterns.py`, `wrtp/accuracy.py`)

    window = 1.1 (ramp + t0 + ln(1/0.005) tau_max)
    tau_max = 1 / min eig of  G v = lambda C v,   C = Maxwell C x length + C_in I,
              G = diag(1 / (r_settle + R_line / 2))

The bus linearised: each line a node holding all its capacitance behind its driver's settling
resistance (INV_X1, the slower edge) plus half the line's resistance (a lone line then has its
far-end Elmore time constant). Every pattern's step response is a sum of these modes and moves a
node by at most VDD, so ln(1/tol) tau_max bounds the settling of every line in every pattern: one
window for the bus at the corner. A per-pattern estimate (each line with Miller factor 2 for an
opposite neighbour and 1 for a quiet one) was tried first and came out 17 % short on 'single' at
every corner: a quiet neighbour held only by its driver turns the victim's tail into the slow
differential mode, with the neighbour's coupling counted twice. The input ramp (the SDC's 50 ps
between thresholds, 83 ps 0-100) and t0 come before it.

The same window follows both input edges; the run is 50 ps + 2 windows. The common grid and the
largest step are the fastest edge at the corner, the input ramp's 20-80 time or the receiver's
output into the SDC load (tr0 + k x 5 fF, INV_X1's falling output), over 12 steps.

Measured against the last time any far end or receiver output was more than 0.5 % of VDD from its
final rail after the first edge (full runs with three times the window, the committed per-corner bus
cases `tests/cases/bus4_met1_<corner>.toml`):

| corner | window (ns) | last settled, 'opposite' (ns) | window / last | 'single' (ns) | window / last | step (ps) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 3.610 | 2.691 | 1.34 | 1.923 | 1.88 | 2.12 |
| tt_100C_1v80 | 3.543 | 2.703 | 1.31 | 1.991 | 1.78 | 2.40 |
| ss_n40C_1v60 | 6.119 | 4.477 | 1.37 | 2.978 | 2.05 | 2.65 |
| ss_100C_1v60 | 5.512 | 4.205 | 1.31 | 3.080 | 1.79 | 3.32 |
| ff_n40C_1v95 | 3.087 | 2.263 | 1.36 | 1.547 | 2.00 | 1.48 |
| ff_100C_1v95 | 2.957 | 2.233 | 1.32 | 1.629 | 1.82 | 1.85 |

Without the margin 1.1 the bound is 1.19 to 1.24 times the last settling of 'opposite', the slower
pattern; 'single' settles well inside it (one window serves both). The worst far end or receiver at
the end of a window is 0.44 to 1.09 mV from its rail against 8.0 to 9.8 mV allowed (the windows
tests at ss_n40C_1v60, ff_n40C_1v95 and ff_100C_1v95).

Fastest corner: ff_100C_1v95 settles first (shortest window) and has the faster worst-case edge
(victim far-end delay with its input falling 237 ps against 279 ps at ff_n40C_1v95, 'single', same
wire model); ff_n40C_1v95 has the fastest single edge (108 ps against 136 ps, input rising) and so
the smallest step. Both are tested.

**Settle proof** (`accuracy.settle_proof`, run by `measure_line` before every delay, slew or glitch):
one grid step before the next input edge, and at the end of the run, line k's far end must be within
0.5 % of VDD of the rail its input calls for (a quiet line: its rest level, VDD) and its receiver's
output within 0.5 % of the other rail. A line starting an edge 0.5 % from its rail shifts that edge's
50 % crossing by about 0.7 % of its delay. Else: `SimulationError: <deck>: pattern 'opposite', line 3
(switching line), edge rise: not settled at ...: far end -9.1 mV from its rail (tolerance 9.0 mV ...)`.
WR-TP's line decks share the full run's stimulus and grid (its relaxation sources are PWL on it), so
the same proof runs on each line deck's waveforms.

Cost at nominal (2 ngspice processes, both patterns, full run + WR-TP to 1 mV): 60.3 s with the
fixed 2 ns window (22 and 28 sweeps; at 2 ns the 'opposite' lines were still 2.5 % of VDD off
their rails), 75.6 s with the corner's window (3.61 ns, 18 and 24 sweeps: the longer quiet tail
needs fewer sweeps to 1 mV).

## Characterisation (`char/nldm.py`, `decks/char_arc.sp`)

    half window = both ramps + 1.25 (t0 + r_settle ln(1/0.005) load)      the arc's slower edge
    largest step = 0.45 tr0 + 0.024 k load                              fastest edge of any cell

A slow input only delays the settling: once the ramp ends the output finishes from a state nearer
its rail than a step's. The step fractions make the rule 2.0 ps + 0.10 ps a fF at tt_025C_1v80, the
rule validated there against a 0.2 ps step; at ff_n40C_1v95 it is 1.3 ps + 0.07 ps a fF. Over every
point of the 8 x 8 grid, all four arcs, the worst output at the end of a half window is 0.08 to
0.13 % of VDD from its rail at the six corners (tolerance 0.5 %; NAND2_X1 B rising at the fastest
input and smallest load, or BUF_X1 rising into 80 fF). ngspice time at nominal: 9.6 s with the old
0.3 ns + 40 kohm x load window, 9.5 s with this one. The drive's prediction is exact enough to test
against: INV_X1 at ss_n40C_1v60 with a 10 ps input into 80 fF fails the settle check with 0.9 x the
predicted settling time (2.91 ns) and passes with 1.1 x.

## Held-out validation (`validate/heldout.py`, `decks/val_arc.sp`)

    window after each edge = ramp + 1.25 (t0 + r_settle ln(1/0.01) load)
    largest step = min(ramp / 60, (tr0 + k load) / 20)       the arc's faster edge

vo0, vo1, vo2 (the output before each edge and at the end) must be within 1 % of VDD of a rail.

## Path (`validate/path.py`, `decks/path_tran.sp`)

The bus's stimulus with a tail for the stages after the victim's receiver: NAND2_X1's settling into
BUF_X1's input and BUF_X1's into the SDC load. The receiver, NAND2_X1 and path outputs must be within
0.5 % of VDD of a rail before the falling input edge and at the end.

## Step check (bus)

Full runs of both patterns with the step above and with one 4 x finer: no far-end delay, slew or
glitch of any line moved by more than 0.0009 (tt_025C_1v80, step 2.12 ps) and 0.0027
(ff_n40C_1v95, step 1.48 ps) of its WR-TP bound (5 % or 2 ps; 2 % of VDD).

# WR-TP of the bus

Waveform relaxation with transverse partitioning: each line of the bus simulated alone, the other
lines acting through relaxation sources built from their previous-sweep waveforms, against one
fully coupled ngspice run of the same bus. The algorithm follows
"Waveform Relaxation Techniques for Simulation of Coupled Interconnects With Frequency-Dependent Parameters" (Nakhla, Ruehli, Nakhla, Achar, IEEE Trans. Adv. Packag. 30(2), 2007): Sec. III (the transverse
split of the telegrapher's equations and the iteration), Sec. IV-A (waveform scaling of branch
waveforms in place of convolution), Sec. V-A (sources from tabulated previous-iteration
waveforms, interpolated) and V-B (the diagonally dominant rewrite, read here from what survives of
its text: see "The Sec. V-B rewrite"). The equations below are derived here from the telegrapher's
equations for the lumped bus actually simulated. The inductive split 'current' (on L^-1) is the
project's own extension, not the paper's.

Code: `src/partivolt/wrtp/` (`full.full_run`, `relax.relax`, `accuracy.compare`, `netlist`,
`patterns`, `waveforms`, `fixedpoint`, `plots`); decks `src/partivolt/decks/bus_full.sp`,
`wrtp_line.sp`, `wrtp_section.sp`, `wrtp_node.sp`; tests `tests/test_wrtp.py`.

```python
from partivolt import wrtp
full = wrtp.full_run(kit, spec, corner, model, "single", workdir)        # -> Waveforms
rel = wrtp.relax(kit, spec, corner, model, "single", workdir,
                 tol=1e-3, max_iter=100, split="current", cap_form="plain")  # -> Relaxation
table = wrtp.compare(full, rel, corner, header)                           # -> pandas DataFrame
table, rel, full = wrtp.run_pattern(kit, spec, corner, model, "single", workdir)  # all + plots
```

## The lumped bus (both runs)

N lines, S = `spec.bus.segments` pi sections of dx = length / S (docs/wire-model.md). Line i has
nodes n = 0 (driver output) .. S (far end, receiver input); I_i,s is the current of section s
(from node s-1 to node s); w_n = 1/2 for n = 0, S and 1 otherwise. With p.u.l. R (diagonal),
L (partial inductance) and C (Maxwell: C_ii = ground + all couplings, C_ij = -coupling):

    (1)  v_i,s-1 - v_i,s = R_i dx I_i,s + dx sum_j L_ij dI_j,s/dt                    s = 1..S
    (2)  I_i,n - I_i,n+1 = dx w_n sum_j C_ij dv_j,n/dt                               n = 0..S

with I_i,0 the driver's output current and I_i,S+1 the receiver's input current. This is the
lumped form of the telegrapher's equations (Sec. III, eq. (5) with Z = R + sL, Y = sC). The full
run (`bus_full.sp`) realises (1) with R, L_ii dx and K_ij = L_ij / sqrt(L_ii L_jj), (2) with the
ground and coupling capacitors.

## The transverse split (Sec. III) and waveform scaling (Sec. IV-A)

Keep each line's own terms (j = i) and take the others (j != i) from sweep r; sweep r + 1 then
solves N independent single-line circuits.

**Capacitive coupling.** (2) becomes

    I_i,n - I_i,n+1 = C_ii dx w_n dv_i,n/dt + J_i,n,   J_i,n^(r) = dx w_n sum_{j!=i} C_ij dv_j,n^(r)/dt

In line j's own circuit the node capacitor C_jj dx w_n carries iC_j,n = C_jj dx w_n dv_j,n/dt, so
the derivative is never formed (Sec. IV-A):

    (3)  J_i,n^(r) = sum_{j!=i} (C_ij / C_jj) iC_j,n^(r)

iC is read as the current of the 0 V source `VS<j>_<n>` in series with the capacitor. `IJ<i>_<n>`
draws J from the node to ground. Sign: C_ij < 0, so a neighbour charging up (iC_j > 0) gives
J < 0, a current injected into line i: the coupling capacitor's current.

**Inductive coupling, split 'voltage' (the paper's form).** (1) becomes

    v_i,s-1 - v_i,s = R_i dx I_i,s + L_ii dx dI_i,s/dt + E_i,s,   E_i,s^(r) = dx sum_{j!=i} L_ij dI_j,s^(r)/dt

and with line j's own inductor voltage vL_j,s = L_jj dx dI_j,s/dt = v(b_j,s) - v(c_j,s):

    (4v) E_i,s^(r) = sum_{j!=i} (L_ij / L_jj) vL_j,s^(r)

`VE<i>_<s>` from c to node s: v(c) - v(l_s) = E (in series after the inductor, same direction as
I). R_ij = 0 here; a mutual resistance would add sum (R_ij / R_jj) vR_j,s the same way.

**Inductive coupling, split 'current' (the default; the project's own extension, not in the paper).** Multiply (1) by G = L^-1: with
u_j,s = v_j,s-1 - v_j,s - R_j dx I_j,s (the voltage across line j's inductive part),
dI_i,s/dt = (1/dx) sum_j G_ij u_j,s. Keep j = i as an inductor dx / G_ii carrying iL_i,s, with
(dx / G_ii) diL_i,s/dt = u_i,s, and put the rest in a current source across it, I_i,s = iL_i,s +
IL_i,s:

    (4c) IL_i,s^(r) = sum_{j!=i} (G_ij / G_jj) iL_j,s^(r)

iL is the current of `VL<j>_<s>` (0 V, in series with the inductor); `IL<i>_<s>` runs from a to c
(across the sense source and the inductor), in the direction of I. At the fixed point
I = G D^-1 iL (D = diag G), so iL = D L I and u_i = (dx / G_ii) d(G_ii (L I)_i)/dt = dx (L dI/dt)_i:
(1) exactly. It is the same waveform scaling, on the inverse inductance matrix; no convolution,
no derivative of a waveform.

A line's section in `wrtp_section.sp`, nodes l_s-1 -R- a -VL- b -L- c -VE- l_s, IL from a to c;
its inductor is L_ii dx (voltage split) or dx / G_ii (current split); the source the split does
not use is 0.

## Discrete form (Sec. V-A)

- Common grid t_m = m h, h = 2 ps, m = 0..M, t_M = 4.05 ns (`patterns.Stimulus`): the victim's
  input rises from 50 ps and falls from 2.05 ns (edge windows of 2 ns, in which every line of both
  patterns settles; the measurement checks each far-end crossing lies inside its window).
- Each ngspice run (trapezoidal rule, largest step h) is read from its raw file with spicelib and
  every saved trace is linearly interpolated onto the grid: x^(r)[m].
- Sweep r + 1's sources are the PWL waveforms through (t_m, y[m]) with y from (3), (4v) or (4c)
  evaluated sample by sample:

      J_i,n[m] = sum_{j!=i} (C_ij/C_jj) iC_j,n^(r)[m]
      E_i,s[m] = sum_{j!=i} (L_ij/L_jj) (v_b - v_c)_j,s^(r)[m]       (voltage split; IL = 0)
      IL_i,s[m] = sum_{j!=i} (G_ij/G_jj) iL_j,s^(r)[m]               (current split; E = 0)

  then thinned: a sample is dropped when the straight line between its kept neighbours stays
  within 10 uV (E) or 10 nA (J, IL) of every dropped sample (`netlist.thin`; far below the 1 mV
  tolerance; it cuts ngspice's time per run about 3x).
- Sweep 1 has all sources 0 (zero initial guess). Lines run in parallel processes
  (`sim.ngspice.run_many`, one thread an ngspice run), each in its own folder `line<k>`, reused.
- Convergence: stop at the first sweep r with max over lines, nodes and grid points of
  |v^(r) - v^(r-1)| below **tol = 1 mV**. Limit **100 sweeps**; also stop when the change grew 4
  sweeps in a row, or when it passes VDD (`relax.RUNAWAY`: no converging run of these buses has moved
  a node by more than 0.71 VDD between sweeps; a diverging voltage split at N = 12 reaches 2.4 to 3.8 V
  by sweep 8, and its next sweep on such sources runs for minutes). Either raises `ConvergenceError` naming the pattern, the sweep count and the
  last change. Each sweep's change is printed; the history is plotted into the run folder
  (`history.png`), the far ends full vs WR-TP into `far_ends.png` (`run_pattern`).

## Convergence and why the default split is 'current' (the project's own extension)

A Jacobi sweep of circuits coupled through derivative terms (M x' = ...) acts, on the fast part of
the waveforms where those terms dominate, as the algebraic Jacobi iteration with matrix
D^-1 (M - D) (M the coupling matrix, D its diagonal): it can contract only if that matrix's
spectral radius is below 1. For this bus (`relax.jacobi_radius`):

| matrix | spectral radius of D^-1 (M - D) |
|---|---|
| C (Maxwell) | 0.831 (N = 12: 0.904) |
| L (partial) | **2.447** (N = 12: **7.839**) |
| G = L^-1 | 0.944 (N = 12: 0.981) |

(today's bus cases `tests/cases/bus4_met1_tt_025C_1v80.toml`, `bus12_...`; the counts below were
measured on an earlier extraction of the 4-line bus whose C radius was 0.876.)

The partial inductances of parallel 300 um bars are strongly coupled (K = 0.86 to 0.73 to every
other line), so L is far from diagonally dominant. In the voltage split, wherever a section's
inductor dominates its resistance (above R / (2 pi L) = 36.2 ohm / (2 pi 45.7 pH) = 126 GHz, a band
the trapezoidal rule keeps on a 2 ps grid), vL_j follows -E_j and each sweep multiplies that
band by the L ratios: a factor ~2.4. Measured (pattern single): the change falls like the
capacitive part down to 24 mV at sweep 9, then 29, 72, 165, 375 mV at sweeps 10-13 and ngspice
fails by sweep 17. G is strictly diagonally dominant (row sums of |G_ij| / G_ii 0.90 and 0.97), and
the current split, this project's own extension for that reason (the partial-L Jacobi radius 2.4 at
N = 4, 7.8 at N = 12), converges: **18 sweeps** (single) and **24 sweeps** (opposite) to 1 mV on
today's 4-line case (22 and 28 on the earlier extraction the rest of this paragraph was measured on). Single also takes 22 sweeps with the mutual inductance left out
of both runs: it moves the nodes of this resistive bus by at most 1.2 mV (full run with and
without K), and the capacitive coupling sets the pace. The voltage split is kept (`split="voltage"`) and its divergence is a test.

Neither split is safe for an underdamped bus: with the inductance scaled 10x (sections' Q near 3)
the capacitive sweep alone diverges (measured). That is a limit of the plain update, for a later
issue.

## The Sec. V-B rewrite (`cap_form="rewrite"`): this project's reading

The seed's text of Sec. V-B lost the bodies of (24)-(28). What survives: the p.u.l. admittance Y is
strictly diagonally dominant, and "it follows from (2)" that something holds ((24), (25)); (6) and
(7) are rewritten as (26), with (27); the shunt admittance Y_ii of Fig. 5 "is replaced by" a lost
expression and the relaxation current source "is modified to" (28); (26)-(28) are "mathematically
equivalent" to (6)-(9) and "guarantee the diagonal dominance of the subcircuit equations in (26)".
The series impedance and its source are not mentioned: the rewrite is of the capacitive coupling
only, and either inductive split goes with it. **Everything from here to the end of the section is
this project's reading**, derived for the lumped bus above (Y = sC, no G).

Strict diagonal dominance of the Maxwell C is C_ii - sum_{j!=i} |C_ij| = Cg_i > 0: I read (24)-(25)
as this split of each diagonal term into the line's ground capacitance and its couplings,
C_ii = Cg_i + sum_{j!=i} Cc_ij with Cc_ij = -C_ij >= 0. With it, (2) is

    I_i,n - I_i,n+1 = dx w_n [ Cg_i dv_i,n/dt + sum_{j!=i} Cc_ij d(v_i,n - v_j,n)/dt ]

and relaxing only the neighbours' voltages gives the rewritten line equation

    (5r) I_i,n - I_i,n+1 = dx w_n [ Cg_i dv_i,n/dt + Cc_i d(v_i,n - U_i,n^(r))/dt ],
         Cc_i = sum_{j!=i} Cc_ij,   U_i,n^(r) = sum_{j!=i} (Cc_ij / Cc_i) v_j,n^(r)

Y_ii of Fig. 5 (here C_ii dx w_n) is replaced by the ground part Cg_i dx w_n, positive because C is
strictly dominant (where I read the dominance to be used), and the relaxation current source by the
current of the coupling capacitance Cc_i dx w_n between the node and the neighbours' replayed,
coupling-weighted voltage U. At the fixed point (v^(r) = v) (5r) is (2): the same fixed point as (3).
Every element of the line's subcircuit is then a passive two-terminal element to ground or to a
fixed source, so its nodal matrix is diagonally dominant whatever the relaxation waveforms: my
reading of "guarantee the diagonal dominance of the subcircuit equations". It is again waveform
scaling (Sec. IV), of the neighbours' node voltages instead of their capacitor currents: no
derivative is formed outside ngspice, which forms it in the capacitor.

Deck (`wrtp_node_rewrite.sp`): node n of line k has C<k>_<n> = Cg_k dx w_n to ground (sensed by
VS<k>_<n>) and CC<k>_<n> = Cc_k dx w_n to node r<k>_<n>, held by the PWL voltage source VR<k>_<n> at
U_k,n^(r) (thinned within 10 uV, as E). Sweep 1 holds U at 0 V: the line sees C_kk to a fixed node,
as in the plain form. The update (`relax.update_sources(..., cap_form="rewrite")`,
`relax.replay_weights`) is U = W v with W_ij = Cc_ij / Cc_i.

What it means here: in exact arithmetic Cg_i dv_i + Cc_i d(v_i - U_i) = C_ii dv_i + sum_{j!=i} C_ij
dv_j^(r), the very Jacobi iteration of (3), with the same radius (0.831 at N = 4, 0.904 at N = 12);
so on this bus, with a constant C, a difference in sweep counts can only come from the
discretisation (voltages instead of currents on the 2 ps grid). The convergence gain the paper
reports would then come from its frequency-dependent fits, which this bus does not have. Two other
readings were weighed and not implemented: (a) the source Sum_{j!=i} Cc_ij d(v_j - v_i)^(r)/dt drawn
as a current from the previous sweep, with the shunt Cg_i: equivalent at the fixed point, but its
Jacobi matrix Cg^-1 (C - Cg) has radius 18.5 (N = 4) and 23.2 (N = 12) on a bus whose inner lines
are 92 % coupling: it diverges; (b) the diagonal raised by sum |C_ij| and the source lowered by the
same times dv_i^(r)/dt: radius 0.909 / 0.950, slower than plain. No shift of the diagonal can help on
this bus: with nearest-neighbour coupling the Jacobi spectrum is symmetric about 0 (+-0.831,
+-0.370 at N = 4), so a shift that shrinks one end grows the other. The measured counts of every
form are in `reports/wrtp.md`, "Sweep counts" (`scripts/wrtp_forms.py`): with the split 'current'
the two forms take the same number of sweeps, 18 / 24 at N = 4 and 20 / 26 at N = 12 (single /
opposite); with the split 'voltage' both diverge, at N = 4 from sweep 10 to 14 (x1.8 to x2.2 a
sweep), at N = 12 from sweep 6 or 7 (x3.6 to x6.0 a sweep, stopped at sweep 8 past the runaway bound
of 1 x VDD).

Test (`tests/test_wrtp_forms.py`, default corner, 4-line bus, pattern single, split current): both
forms converge and meet the acceptance below against the full run; their results differ by at most
3 mV (`wrtp.rewrite.single.same_point`, each side of the bound through its comparator); one
'rewrite' sweep fed with the full run's node voltages gives the full run back within 3 mV
(`wrtp.fixedpoint.rewrite`) and with U flipped or dropped it does not.

## Checks

- **Acceptance** (`accuracy.compare`, `accuracy.figures`, figure ids
  `wrtp.<pattern>.line<k>.<edge>.<delay|slew|glitch>`, edge = the victim's input edge, rise or
  fall): at every far end, both patterns, delay (driver input's 50 % to far end's 50 %) and slew
  (far end 20-80 %) of switching lines within 5 % or 2 ps, the larger; glitch peak of quiet lines
  (largest excursion from the t = 0 level within the edge's window) within 2 % of VDD. Thresholds
  from the kit Liberty header. Each bound tested just inside and just past on both sides, and the
  whole chain on the full run against a copy with the victim's far end shifted by 0.9 and 1.1
  times the delay bound, or a quiet far end offset by 0.9 and 1.1 times the glitch bound.
- **Fixed point** (`fixedpoint.fixed_point_sources`, `one_sweep`): one sweep fed with the full run's own branch
  waveforms (section currents, inductor voltages and ground-cap currents of `bus_full.sp`, turned
  into vL, iL, iC by L, G and C scalings) must give back the full run's node voltages. With the
  inductance 10x (mutual L then moves the nodes 10 mV): 0.63 mV (current) and 1.72 mV (voltage)
  against a 3 mV bound; with the inductive sources the test hands over flipped 19.0 / 23.1 mV, dropped 9.6 / 11.6 mV
  (both must fail). This catches a sign or scaling error that the acceptance cannot see on this
  bus.
- `max_iter=2` raises ConvergenceError; the voltage split raises it after its change grows.

## Results at tt_025C_1v80 (split current, cap_form plain, bus case tests/cases/bus4_met1_tt_025C_1v80.toml)

Measured on today's 4-line case (the one `tests/test_wrtp.py` runs; the counts in the convergence
section above that say "earlier extraction" are from a case whose C radius was 0.876).

| pattern | line | edge | quantity | full | WR-TP | error | bound |
|---|---|---|---|---|---|---|---|
| single | 1 | rise / fall | glitch (mV) | -465.98 / 238.49 | -465.88 / 238.19 | +0.11 / -0.29 | 36 |
| single | 2 | rise | delay / slew (ps) | 183.58 / 276.96 | 183.22 / 277.23 | -0.36 / +0.27 | 9.18 / 13.85 |
| single | 2 | fall | delay / slew (ps) | 368.31 / 659.60 | 368.48 / 659.58 | +0.17 / -0.02 | 18.42 / 32.98 |
| single | 3 | rise / fall | glitch (mV) | -396.56 / 208.65 | -396.56 / 208.23 | -0.01 / -0.41 | 36 |
| single | 4 | rise / fall | glitch (mV) | -143.79 / 78.44 | -144.80 / 79.06 | -1.01 / +0.62 | 36 |
| opposite | 1 | rise | delay / slew (ps) | 595.65 / 710.12 | 595.56 / 710.31 | -0.09 / +0.19 | 29.78 / 35.51 |
| opposite | 1 | fall | delay / slew (ps) | 141.59 / 175.41 | 141.62 / 175.14 | +0.03 / -0.27 | 7.08 / 8.77 |
| opposite | 2 | rise | delay / slew (ps) | 417.29 / 532.18 | 417.34 / 532.21 | +0.05 / +0.03 | 20.86 / 26.61 |
| opposite | 2 | fall | delay / slew (ps) | 1037.47 / 679.09 | 1037.46 / 679.07 | -0.01 / -0.02 | 51.87 / 33.95 |
| opposite | 3 | rise | delay / slew (ps) | 724.21 / 889.60 | 724.20 / 889.82 | -0.01 / +0.21 | 36.21 / 44.48 |
| opposite | 3 | fall | delay / slew (ps) | 159.21 / 268.16 | 159.19 / 268.56 | -0.02 / +0.40 | 7.96 / 13.41 |
| opposite | 4 | rise / fall | glitch (mV) | 168.33 / -502.11 | 168.13 / -502.50 | -0.20 / -0.39 | 36 |

Sweeps: 18 (single), 24 (opposite), last changes 0.95 and 0.76 mV; every figure (10 single, 14
opposite) within its bound, the worst -1.01 mV of 36 mV (single, line 4 rise glitch). The counts of
every form, 4 and 12 lines, are in `reports/wrtp.md`, "Sweep counts".

## The 12-line bus

The spec's `[buses.bus12]` (12 lines of met1, 300 um, 10 sections, victim line 6: the middle,
5 lines below and 6 above; line 7 is its mirror image) goes through the 4-line bus's chain at the
default corner: `Spec.with_bus("bus12")` gives a spec whose `[bus]` is that table, so drawing,
sign-off, the wire model, the case files (`tests/cases/bus12_met1_tt_025C_1v80.toml` and `.sp`,
`bus12_met1_lvs.spice`), the patterns and WR-TP run unchanged (tests/test_bus12.py). The layout
faults (the patches `tests/faults/bus_*.patch` to the drawing script, each applied to a copy of the
code) are drawn at the middle line, lines / 2 rounded down, which is the victim line. The pattern `alternating` switches every line: those at odd
distance from the victim opposite to it, those at even distance with it.

Measured at tt_025C_1v80 (split current, tolerance 1 mV):

| | |
|---|---|
| C (fF/um) | ground 0.05616 outer, 0.01905 inner (OpenRCX); coupling 0.11282 each neighbour (Magic) |
| L (pH/um) | self 1.5217, neighbour 1.3161, line 1 to 12 0.8563 (filament-GMD check 0.007 %) |
| R | 1.20822 ohm/um, 362.47 ohm a line (kit resistor in ngspice: equal within 1e-13) |
| Jacobi radius | C 0.904, G = L^-1 0.981, L 7.84 |
| window, step | 4.048 ns (4-line bus: 3.610 ns), 2.122 ps |
| settling | worst residual 0.42 / 0.65 / 0.59 mV (single / opposite / alternating), bound 9 mV |
| sweeps | 20 (single), 26 (opposite), 38 (alternating) |
| worst figure | 0.05 / 0.03 / 0.13 of its bound (single: line 8 glitch -1.88 mV of 36 mV; alternating: line 8 rise slew +2.05 ps of 15.5 ps) |

Every line and edge meets the acceptance (delay and slew within 5 % or 2 ps, glitch within 2 % of
VDD). The ground C of every line misses its field-solve check (+16 to +52 %, unmet.toml): OpenRCX's
rules see one neighbour a side, the field solve shields lines further from the edge more; the
ground is 3 % of an inner line's C.

## Two-level WR-TP

`twolevel.relax(kit, spec, corner, model, pattern, workdir, tol=1e-3, max_iter=30, split="current",
groups=None, full=None)` (`src/partivolt/wrtp/twolevel.py`; decks `wrtp_coarse.sp`,
`wrtp_coarse_node.sp`, `_section`, `_driver`, `_coupling`, `wrtp_coarse_driver_table.sp`; tests
`tests/test_wrtp_twolevel.py`) returns a `Relaxation` (`TwoLevelRelaxation`, with `groups`,
`true_error` and `corrected_error`), so `compare` takes it. It is the default update of
`run_pattern` (`update="two-level"`; `update="jacobi"` runs `relax.relax`, the paper's plain sweep):
the main job and the corner tests use it, and at every one of the six corners both patterns converge
within the 6-sweep target (`acceptance.TWO_LEVEL_SWEEPS`) with every acceptance figure met.
The line decks and their sources are the plain form's above ((3) and (4c) or (4v)), unchanged; what
changes is the order of the line runs and a correction of the state between sweeps. Issue 8, item 3
gives the recipe (from a scratch study); the equations below are this project's derivation of it.

**Red-black sweep.** A sweep runs the odd lines (red) in parallel with sources from the current
state, then the even lines (black) with the red lines' new waveforms in the state. Each line keeps
the capacitive source exactly as its deck held it, J^seen_i,n: the thinned PWL of (3) evaluated back
on the grid (`as_seen`, the same `netlist.thin` and tolerance).

**Residual.** After both phases the line equations hold with J^seen in place of the coupling the
state now calls for. The capacitive residual of line i is

    (6)  r_i,n(t) = sum_{j!=i} (C_ij / C_jj) iC_j,n(t) - J^seen_i,n(t)

a current line i's node n should have drawn and did not. With nearest-neighbour coupling the black
lines saw their red neighbours' final waveforms, so r is nearly all on the red lines (the change
of the black neighbours during the black phase).

**Coarse error equation.** Let e_i = v_i^exact - v_i. Linearising the drivers about the state, e
obeys the bus's own equations (1)-(2) with the residual drawn at each node and the drivers'
output conductance in place of the drivers. Restrict e to one waveform a group g of adjacent lines,
e_i = u_g for i in g, and add the node equations (2) of the group's lines: the couplings inside the
group cancel (sum_{i,j in g} C_ij = sum_{i in g} Cg_i + sum_{i in g, j not in g} Cc_ij), so

    (7)  sum_{i in g} I_i,n - I_i,n+1 = dx w_n [ Cg_g du_g,n/dt + sum_{h!=g} Cc_gh d(u_g,n - u_h,n)/dt ]
                                      + R_g,n(t),
         Cg_g = sum_{i in g} Cg_i,   Cc_gh = sum_{i in g, j in h} Cc_ij,   R_g,n = sum_{i in g} r_i,n

and the series equations (1) of the group's lines in parallel give a section resistance
(sum_{i in g} 1 / (R_i dx))^-1 (R dx / group size). The inductance is left out: with the
common-mode inductance the coarse chain rings near 450 GHz and the sources stop thinning (scratch
study). At node 0 the drivers are linearised along their own trajectories: the current
g_g(t) u_g,0 to ground, g_g(t) = sum_{i in g} g_d(vin_i(t), v_i,0(t)), g_d = -dI_out/dV_out of the
driver read from a DC table simulated once a corner (`wrtp_coarse_driver_table.sp`, output voltage
0.5 V beyond either rail in 20 mV steps, input in 50 mV steps); the drivers' output capacitance
(AC at VDD / 2, the mean of the input at either rail) and the receivers' input capacitance
(`char.drive`) are constants at nodes 0 and S. A 1 Gohm leak at each driver node keeps the
operating point non-singular. The residuals start at 0, so the operating point is u = 0.

**Correction.** Every line of group g is moved by the solution:

    (8)  v_i,n += u_g,n,     iC_i,n += C_ii dx w_n du_g,n/dt          i in g

The next sweep's sources are built from iC (3), so correcting v alone changes nothing (measured:
with du/dt dropped the count is the red-black sweep's). du/dt is taken from the circuit: a copy of
u (a unity VCVS) drives a reference capacitor CREF through a 0 V source, whose current is
CREF du/dt. The inductive branches (iL, vL) are not corrected. At the fixed point r = 0, u = 0 and
the result is the plain form's.

**Groups.** One group up to 4 lines, else groups of 3 adjacent lines (N = 12: 4 groups); the study
found groups of 2, 4 or 6 at N = 12 took 7 to 9 sweeps. With one group the correction is the
common mode, the slowest mode of the Jacobi iteration on this bus.

**Convergence** is the change between sweeps of the lines' simulated node voltages (before the
correction), as for `relax.relax`, and the waveforms returned are the last sweep's line runs; the
true error max |v - v_full| (lines, nodes, grid) is kept after each sweep when a full run is passed.

Measured at tt_025C_1v80 (split current, tolerance 1 mV; `tests/test_wrtp_twolevel.py`):

| bus | pattern | sweeps (Jacobi) | change per sweep, mV (sweeps 2..) | true error per sweep, mV (sweeps 1..) |
|---|---|---|---|---|
| 4 lines, 1 group | single | **6** (18) | 455, 85.7, 13.2, 1.46, 0.257 | 466, 75.2, 12.1, 1.34, 0.717, 0.682 |
| 4 lines, 1 group | opposite | **6** (24) | 505, 90.0, 13.0, 1.29, 0.199 | 554, 79.6, 12.0, 1.13, 0.733, 0.695 |
| 12 lines, 4 groups | single | **6** (20) | 406, 59.1, 6.54, 1.13, 0.220 | 390, 56.2, 6.06, 1.10, 0.799, 0.776 |
| 12 lines, 4 groups | opposite | **6** (26) | 458, 63.5, 9.65, 1.72, 0.341 | 451, 69.4, 11.9, 2.27, 1.00, 0.964 |

Every acceptance figure is met in all four; the worst, as a fraction of its bound: 0.006 (4 lines,
single: line 2 fall slew -0.20 ps of 33.0 ps), 0.005 (4, opposite: line 4 fall glitch +0.18 mV of
36 mV), 0.008 (12, single: line 12 fall glitch -0.28 mV), 0.006 (12, opposite: line 12 fall glitch
+0.21 mV). The true
error ends at 0.68 to 0.96 mV, at the discretisation floor (about 0.6 mV) where Jacobi stopped at a
1 mV change leaves 1 to 3 mV. Pattern alternating on the 12-line bus (not in the tests): 6 sweeps (Jacobi 38), true error
1220, 320, 36.2, 3.91, 1.91, 1.85 mV, worst figure 0.033 of its bound (line 10 rise slew +0.47 ps).
Planted faults (4 lines, single; in the tests each a patch, tests/faults/wrtp_twolevel_*.patch, on a copy of the code): du/dt dropped, 10 sweeps (the
red-black sweep alone); the correction's sign flipped, diverges (growth 1.12 a sweep from sweep
8). A sweep costs two phases of N/2 line runs and one coarse run (5 to 13 s a whole relaxation
here on 3 ngspice processes, against 3 to 6 s for the full run of these short buses).

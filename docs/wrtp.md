# WR-TP of the bus

Waveform relaxation with transverse partitioning: each line of the bus simulated alone, the other
lines acting through relaxation sources built from their previous-sweep waveforms, against one
fully coupled ngspice run of the same bus. The algorithm follows the paper in `../shared/seeds`
(Nakhla, Ruehli, Nakhla, Achar, IEEE Trans. Adv. Packag. 30(2), 2007): Sec. III (the transverse
split of the telegrapher's equations and the iteration), Sec. IV-A (waveform scaling of branch
waveforms in place of convolution), Sec. V-A (sources from tabulated previous-iteration
waveforms, interpolated) and V-B (convergence and diagonal dominance). The equations below are
derived here from the telegrapher's equations for the lumped bus actually simulated.

Code: `src/partivolt/wrtp/` (`full.full_run`, `relax.relax`, `accuracy.compare`, `netlist`,
`patterns`, `waveforms`, `fixedpoint`, `plots`); decks `src/partivolt/decks/bus_full.sp`,
`wrtp_line.sp`, `wrtp_section.sp`, `wrtp_node.sp`; tests `tests/test_wrtp.py`.

```python
from partivolt import wrtp
full = wrtp.full_run(kit, spec, corner, model, "single", workdir)        # -> Waveforms
rel = wrtp.relax(kit, spec, corner, model, "single", workdir,
                 tol=1e-3, max_iter=100, split="current")                 # -> Relaxation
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

**Inductive coupling, split 'current' (the default).** Multiply (1) by G = L^-1: with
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
  sweeps in a row. Either raises `ConvergenceError` naming the pattern, the sweep count and the
  last change. Each sweep's change is printed; the history is plotted into the run folder
  (`history.png`), the far ends full vs WR-TP into `far_ends.png` (`run_pattern`).

## Convergence (Sec. V-B) and why the default split is 'current'

A Jacobi sweep of circuits coupled through derivative terms (M x' = ...) acts, on the fast part of
the waveforms where those terms dominate, as the algebraic Jacobi iteration with matrix
D^-1 (M - D) (M the coupling matrix, D its diagonal): it can contract only if that matrix's
spectral radius is below 1. For this bus (`relax.jacobi_radius`):

| matrix | spectral radius of D^-1 (M - D) |
|---|---|
| C (Maxwell) | 0.876 |
| L (partial) | **2.447** |
| G = L^-1 | 0.944 |

The partial inductances of parallel 300 um bars are strongly coupled (K = 0.86 to 0.73 to every
other line), so L is far from diagonally dominant. In the voltage split, wherever a section's
inductor dominates its resistance (above R / (2 pi L) = 36.2 ohm / (2 pi 45.7 pH) = 126 GHz, a band
the trapezoidal rule keeps on a 2 ps grid), vL_j follows -E_j and each sweep multiplies that
band by the L ratios: a factor ~2.4. Measured (pattern single): the change falls like the
capacitive part down to 24 mV at sweep 9, then 29, 72, 165, 375 mV at sweeps 10-13 and ngspice
fails by sweep 17. G is strictly diagonally dominant (row sums of |G_ij| / G_ii 0.90 and 0.97), as
Sec. V-B asks of the admittance, and the current split converges: **22 sweeps** (single) and
**28 sweeps** (opposite) to 1 mV. Single also takes 22 sweeps with the mutual inductance left out
of both runs: it moves the nodes of this resistive bus by at most 1.2 mV (full run with and
without K), and the capacitive coupling sets the pace. The voltage split is kept (`split="voltage"`) and its divergence is a test.

Neither split is safe for an underdamped bus: with the inductance scaled 10x (sections' Q near 3)
the capacitive sweep alone diverges (measured). That is a limit of the plain update, for a later
issue.

## Checks

- **Acceptance** (`accuracy.compare`, `accuracy.figures`, figure ids
  `wrtp.<pattern>.line<k>.<edge>.<delay|slew|glitch>`, edge = the victim's input edge, rise or
  fall): at every far end, both patterns, delay (driver input's 50 % to far end's 50 %) and slew
  (far end 20-80 %) of switching lines within 5 % or 2 ps, the larger; glitch peak of quiet lines
  (largest excursion from the t = 0 level within the edge's window) within 2 % of VDD. Thresholds
  from the kit Liberty header. Each bound tested just inside and just past on both sides, and the
  whole chain on the full run against a copy with the victim's far end shifted by 0.9 and 1.1
  times the delay bound, or a quiet far end offset by 0.9 and 1.1 times the glitch bound.
- **Fixed point** (`fixedpoint.one_sweep`): one sweep fed with the full run's own branch
  waveforms (section currents, inductor voltages and ground-cap currents of `bus_full.sp`, turned
  into vL, iL, iC by L, G and C scalings) must give back the full run's node voltages. With the
  inductance 10x (mutual L then moves the nodes 10 mV): 0.63 mV (current) and 1.72 mV (voltage)
  against a 3 mV bound; with the inductive sources flipped 19.0 / 23.1 mV, dropped 9.6 / 11.6 mV
  (both must fail). This catches a sign or scaling error that the acceptance cannot see on this
  bus.
- `max_iter=2` raises ConvergenceError; the voltage split raises it after its change grows.

## Results at tt_025C_1v80 (split current, bus case tests/cases/bus4_met1_tt_025C_1v80.toml)

| pattern | line | edge | quantity | full | WR-TP | error | bound |
|---|---|---|---|---|---|---|---|
| single | 1 | rise / fall | glitch (mV) | -500.66 / 251.16 | -500.11 / 250.76 | +0.55 / -0.39 | 36 |
| single | 2 | rise | delay / slew (ps) | 164.22 / 261.66 | 163.83 / 262.27 | -0.39 / +0.61 | 8.21 / 13.08 |
| single | 2 | fall | delay / slew (ps) | 343.51 / 635.14 | 343.53 / 635.52 | +0.01 / +0.38 | 17.18 / 31.76 |
| single | 3 | rise / fall | glitch (mV) | -424.86 / 216.03 | -424.50 / 215.50 | +0.37 / -0.53 | 36 |
| single | 4 | rise / fall | glitch (mV) | -171.29 / 94.91 | -172.55 / 95.75 | -1.27 / +0.84 | 36 |
| opposite | 1 | rise | delay / slew (ps) | 579.18 / 685.15 | 579.19 / 685.55 | +0.01 / +0.40 | 28.96 / 34.26 |
| opposite | 1 | fall | delay / slew (ps) | 120.04 / 154.76 | 120.08 / 154.44 | +0.04 / -0.32 | 6.00 / 7.74 |
| opposite | 2 | rise | delay / slew (ps) | 405.06 / 520.27 | 405.17 / 520.13 | +0.11 / -0.14 | 20.25 / 26.01 |
| opposite | 2 | fall | delay / slew (ps) | 992.61 / 651.86 | 992.63 / 651.74 | +0.02 / -0.11 | 49.63 / 32.59 |
| opposite | 3 | rise | delay / slew (ps) | 701.31 / 862.73 | 701.20 / 862.92 | -0.10 / +0.19 | 35.07 / 43.14 |
| opposite | 3 | fall | delay / slew (ps) | 125.42 / 236.79 | 125.42 / 237.93 | -0.00 / +1.13 | 6.27 / 11.84 |
| opposite | 4 | rise / fall | glitch (mV) | 175.56 / -544.26 | 175.32 / -544.98 | -0.23 / -0.71 | 36 |

Sweeps: 22 (single), 28 (opposite), last changes 0.86 and 0.97 mV.

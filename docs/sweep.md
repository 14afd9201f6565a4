# Supply x temperature sweep of a driver-plus-wire path

How a path's delay and slew move over supply and temperature (issue 7). Code: `src/partivolt/sweep/`
(`path.py` the path and its line, `run.py` the sweep and direct runs); decks
`src/partivolt/decks/sweep_path.sp` (the sweep), `sweep_point.sp` (one point), `sweep_net.sp` (the
netlist part both include) and `sweep_section.sp` (one pi section); spec `[sweep]`; command
`partivolt sweep`; tests `tests/test_sweep_run.py`. All numbers below are from this project's
ngspice runs at tt unless stated.

```python
from partivolt.sweep import path, run
paths = path.paths(spec, "tt")                       # INV_X1-cell, INV_X1-wire, INV_X4-cell, INV_X4-wire
vdds, temps = spec.sweep_grid()                      # 1.40 .. 1.95 V x -40 .. 125 C (sample=True: CI's)
table = run.sweep(kit, spec, paths, vdds, temps, workdir)            # pandas DataFrame, run.COLUMNS
ref = run.direct(kit, spec, paths[0], [(1.63, 17.0)], workdir, box=(vdds, temps))  # one process a point
```

## The path

    in (ideal ramp) -> driver -> near ==[ met1 line, 20 pi sections ]== far -> INV_X1 (receiver)

- **Driver**: the project's own INV_X1 or INV_X4 (the committed netlists `tests/cases/INV_X1.sp`,
  `INV_X4.sp`, i.e. the characterised cells). Any one-input cell of `cells.toml` is taken
  (`--driver`); a cell with more inputs is refused.
- **Input**: an ideal ramp of the spec's input transition, 0.05 ns in Liberty's sense: 20-80 by the
  kit header's thresholds and `slew_derate_from_library` (1.0), so the ramp lasts 0.05 / 0.6 =
  83.3 ps 0-100 %, as `partivolt.char.nldm` makes its ramps. It rises at 50 ps and falls one window
  later: one transient gives both far-end edges.
- **Line**: one met1 line of the bus's cross-section, the inner line 2 of the committed default-
  corner bus case (`tests/cases/bus4_met1_tt_025C_1v80.toml`, RC corner nom), its quiet neighbours
  **grounded**: C = ground C + both coupling Cs = 0.0190 + 2 x 0.1128 = 0.2447 fF/um. Grounded
  rather than the full bus because the sweep asks how the path's delay moves with V and T;
  switching neighbours would add crosstalk (another issue's subject), and the STA model of the
  path sees grounded coupling. R: the kit's `sky130_fd_pr__res_generic_m1`
  (`wire.resistance.kit_resistor`, RC corner nom): rsh 0.124 ohm/sq over W - 2 dw = 0.14 - 2 x 0.0195
  um, 1.2277 ohm/um at tref = 30 C, with tc1 = 3.179e-3 /C and tc2 = 3.094e-7 /C^2 (1.2082 ohm/um at
  25 C, as the bus case). L is left out (below).
- **Receiver**: INV_X1 at the far end; its input pin is the load, its output is left unloaded.
- **Delay**: driver input 50 % to far end 50 %; **slew**: far end 20-80 % (the header's thresholds),
  written as Liberty writes a transition (the threshold time over the slew derate). **Edges** are
  named by the far end's edge: with an inverter the rising input gives `fall`, the falling `rise`.
- **Process section**: tt by default; `--section ss|ff` (the spec's `sections`). Devices at the
  sweep temperature through the kit's models; the line's R through its tc1 / tc2 (next section).

### The two lengths, by measurement

Wire share = 1 - D(line R = 0, same C) / D(line), at tt, 1.8 V, 25 C (the R = 0 line is the same deck
with R x 1e-4: a zero-ohm ladder makes ngspice's matrix singular). Scanned at 25 to 15000 um with the
cells' widths of the sizing rule (docs/cells.md), by `.venv/bin/python scripts/sweep_lengths.py` at
commit 0852418 plus the bus driver change:

| length (um) | INV_X1 rise | INV_X1 fall | INV_X4 rise | INV_X4 fall |
|---|---|---|---|---|
| 25 | 0.001 | 0.001 | 0.002 | 0.003 |
| 50 | 0.002 | 0.003 | 0.005 | 0.007 |
| **100** | **0.004** | **0.007** | **0.011** | **0.016** |
| 200 | 0.008 | 0.014 | 0.025 | 0.040 |
| 500 | 0.019 | 0.036 | 0.067 | 0.115 |
| 1000 | 0.038 | 0.071 | 0.134 | 0.226 |
| 4000 | 0.141 | 0.243 | 0.420 | 0.631 |
| 5000 | 0.171 | 0.292 | 0.484 | 0.692 |
| 6000 | 0.200 | 0.338 | 0.537 | 0.737 |
| **7000** | **0.227** | **0.382** | **0.580** | **0.771** |
| 8000 | 0.254 | 0.422 | 0.617 | 0.797 |
| 10000 | 0.302 | 0.493 | 0.675 | 0.834 |
| 15000 | 0.406 | 0.619 | 0.765 | 0.887 |

- **Cell-dominated: 100 um** (spec `lengths.cell`): share 0.004 / 0.007 (INV_X1 rise / fall) and 0.011 /
  0.016 (INV_X4), far below 0.15 for both drivers. Delays at 1.8 V, 25 C: INV_X1 232 / 110 ps, INV_X4
  80 / 46 ps.
- **Wire-dominated: 7000 um** (spec `lengths.wire`): share 0.580 / 0.771 with **INV_X4**, above 0.5 on both
  edges. With the kit's widths (before the sizing rule) 5000 um gave 0.570 / 0.692; the narrower PMOS
  (0.71 of the kit's width in INV_X4) leaves 5000 um at 0.484 on the rise and 6000 um at 0.537, too
  near. **It holds for INV_X4 only**: INV_X1's pull-up keeps its rise share at 0.227 at 7000 um and
  0.406 at 15 mm; INV_X1 at 7000 um is a mixed path (a fifth to two fifths wire).
  Delays at 1.8 V, 25 C: INV_X1 16.78 / 8.94 ns, INV_X4 7.78 / 6.11 ns.

**The figures below this point were measured before the sizing rule**, with the cells at the kit's
widths and the wire-dominated length at 5000 um (commit e4d1510); they were not rerun. The study at
7000 um with the sized cells is reports/supply-temperature.md (`partivolt sweep --report`), and CI
judges the sample afresh at every run.

### Sections of the line: 20

Doubling the sections from 20 to 40 moves no delay by more than 0.030 % and no slew by more than
0.033 % (INV_X4 at 5000 um, 1.95 V; INV_X1 at 5000 um 0.019 %; the 100 um paths 0.001 %), over the
3 x 3 corners and middle of the box (1.40 / 1.80 / 1.95 V x -40 / 25 / 125 C), every path; 20 against
80 sections: 0.041 % at most. The spec's `segments = 20`.

### Inductance left out: measured

One run a path at 1.8 V, 25 C with the case's self L (1.5217 pH/um) in series in every section:
at the wire-dominated length the delay moves by 0.008 % at most (INV_X4, fall) and the slew by 0.040
%; the largest change anywhere is INV_X4 at 100 um, slew -0.27 % (delay -0.05 %). All far below 1 %.

## The sweep deck: many points a process

`sweep_path.sp`: one ngspice process a path runs every point of the box: the outer `.control` loop
over temperatures, the inner over supplies; a point is `alterparam vdd` + `reset` (the supplies and
the input ramp are `{vdd}`), then `option temp = T`, then `tran` and the `meas` lines of both far-end
edges, labelled by `pt_t` / `pt_v` prints. Paths run in parallel (one process each, `PARTIVOLT_JOBS`).

**Temperature inside one process (measured for this deck).**

- The order matters: `reset` drops an `option temp` set before it. With the temperature set in the
  outer loop and `alterparam` + `reset` in the inner, every transient ran at 27 C (ngspice's log:
  `Doing analysis at TEMP = 27.000000` for every point). The deck sets the temperature after `reset`.
- So every run is gated: ngspice logs `Doing analysis at TEMP = .. and TNOM = ..` for each transient;
  `run.check_temperatures` requires one line a point, at the point's temperature and at TNOM = 30 C,
  in loop order, or the run is a SimulationError naming the deck (a test plants the wrong order and
  sees it refused).
- Set after `reset`, the loop equals separate processes: the same deck and `meas` lines run one point a
  process with `.temp T` (no `option temp`) gave every printed digit (7 significant) of every delay
  and slew equal, at 3 supplies x 5 temperatures (1.40 / 1.65 / 1.95 V x -40 / -10 / 25 / 80 / 125 C)
  on all four paths (120 rows, 240 values); CI repeats it on the sample for INV_X1 at 100 um.
- `.options tnom = 30` (for the line) does not move the devices: with the line's tc set to 0, the
  deck at TNOM 30 and at ngspice's default 27 gave every printed digit of every delay and slew equal
  at -40 .. 125 C (the kit's FET cards carry their own `tnom = 30`).

Cost: a point is one transient of both edges; the 100 um paths take 0.03 s a point, INV_X4 at
5000 um 0.5 s, INV_X1 at 5000 um 1.0 s (its window is 97 ns). **The full sweep at tt, 4 paths x 144
points, took 2 min 21 s wall on 3 processes** (`partivolt sweep`: INV_X1-wire alone 139 s, INV_X4-wire
69 s, the 100 um paths 4 to 5 s, plus the four drive runs for the windows, in parallel); ss 2 min
36 s, ff 2 min 11 s. CI's sample (4 supplies x 5
temperatures, 4 paths) takes about 20 s on 2 processes; tests/test_sweep_run.py as a whole 46 s.

## Windows, step and the settle check

One stimulus a path and box (`run.timing`), shared by the sweep and the direct decks:

    half window = ramp + 1.25 (t0 + ln(1 / SETTLE_TOL) tau)
    tau = R_d (C_line + C_in) + R_line (C_line / 2 + C_in)        (far end's Elmore time constant)

R_d and t0 are the driver's settling resistance and intrinsic settling time (its slower edge) and C_in
the receiver's pin, measured by `partivolt.char.drive` at the box's lowest supply, coldest and
hottest (the weakest drive); R_line at the hottest temperature. The step takes the drive at the
highest supply, coldest and hottest: four `drive.sp` runs a box, in parallel, each with the path's
driver and receiver only (`drive.write_deck(..., cells=)`): with every cell of the set, the deck's
fixed 4 ns half window is too short for NOR2_X1's rising output into 40 fF at ss, 1.40 V, -40 C,
and the measure fails.
Against the last time the far end was more than SETTLE_TOL (0.5 %) of VDD from its rail (direct runs
at 1.40 V x -40 / 50 / 125 C and 1.95 V x -40 / 125 C, each edge):

| path | window (ns) | last settling / estimate | last settling / window |
|---|---|---|---|
| INV_X1 100 um | 1.587 | 0.26 .. 1.03 | 0.78 at most (1.40 V, -40 C, rise) |
| INV_X4 100 um | 0.518 | 0.38 .. 1.15 | 0.77 at most (1.40 V, -40 C, rise) |
| INV_X1 5000 um | 97.1 | 0.27 .. 0.79 | 0.63 at most |
| INV_X4 5000 um | 48.9 | 0.38 .. 0.76 | 0.61 at most |

The lumped-load drive fit is up to 15 % short for the short lines' slow rise at 1.40 V, -40 C (hence
1.25); Elmore's tau overstates a distributed line's tail, so the long lines have room. Largest step:
the fastest edge of the box (the input's 20-80 time, 50 ps, or the driver's output edge into the
line's whole C at the highest supply) over 12: 4.17 ps (2.13 ps for INV_X4 at 100 um). A step 4 x
finer moved no delay by more than 0.027 % and no slew by more than 0.19 % (INV_X4 at 100 um, 1.95 V,
-40 C: 0.04 ps of a 21 ps slew).

**Settle check** (every point, both decks): the far end 1 ps before the next edge and before the end
must lie within SETTLE_TOL x VDD of its rail (`run.check_settled`), else a SimulationError naming the
deck and the point. A window whose settling part is 0.75 of the estimate (instead of 1.25) is refused
(test); the comparator is tested just inside and just past SETTLE_TOL on both edges. The full sweeps
at tt, ss and ff passed it at every point.

## The direct deck and the 0.5 % check

`sweep_point.sp` is one point alone in its own process: `.temp T` and `.param vdd = V`, the same
netlist part, stimulus, windows and step; it measures nothing. `run.direct` reads its raw file and
measures delay and slew with `partivolt.measure` (`delay`, `slew`, the header's `Thresholds`): a route
apart from the sweep deck's `meas` lines. It is the reference for G's held-out points and crossover
confirmation (one process a point, in parallel).

**Check** (figures `sweep.measure.<path>.<edge>.<delay|slew>`, bound `acceptance.SWEEP_MEASURE_REL` =
0.5 %, comparator `run.measure_within`): the sweep's delay and slew against the direct deck's at grid
points. Measured on all four paths at 1.40 V / -40 C and 1.95 V / 125 C (CI, the sample's corners)
and at 1.80 V / 50 C: worst 4e-7 relative (the sweep's 7 printed digits). Planted in the sweep (each a
patch, tests/faults/sweep_*.patch, applied to a copy of the code and run there with its direct deck)
and caught on every path at 1.40 V, -40 C (tests; the worst error of the quantities named):

- **swapped edge** (`sweep_swapped_edge`: the sweep's reader takes each edge's measures for the
  other's, `run._edge_values`): slew off by 287.08 % (INV_X1-cell), 226.08 % (INV_X1-wire) and
  286.29 % (INV_X4-cell), delay by 83.34 % (INV_X4-wire);
- **wrong threshold** in the sweep deck's writer (`run._levels`): the slew taken 10-90 % instead of the
  header's 20-80 % (`sweep_slew_10_90`): slew off by 44.08 to 59.24 %; the far end's delay threshold
  at 40 % instead of 50 % (`sweep_delay_at_40pct`): delay off by 16.22 to 22.74 %.

These values are from `PARTIVOLT_JOBS=2 .venv/bin/python -m pytest tests/test_sweep_run.py
tests/test_fd_step.py tests/test_wrtp_twolevel.py tests/test_wrtp.py -k "planted or refused or fixed_point"`
at a31e0ae (every selected test passed).

## The line's R(T) in the sweep deck

The decks write each section's R at tref with `tc1` / `tc2` on the element and `.options tnom = 30`
(the kit's tref; docs/metal-r.md has why: ngspice ignores the card's `tref` and would take 27 C). The
sweep deck carries a second copy of the line (`XPROBE`) held at 1 V; its current gives the line's R at
every point, from the same subcircuit, at the same TNOM, at the point's temperature. Check (figures
`sweep.r_t.<path>.<n40C|125C>`, bound `acceptance.RT_REL` 0.1 %, comparator `rcheck.within`): against
ngspice's run of the kit's own `sky130_fd_pr__res_generic_m1` of the same W and L in the kit's tt
section at TNOM = the card's tref (`wire.rcheck.ngspice_r_t`):

| length | T (C) | sweep deck (ohm) | kit's resistor (ohm) | relative error |
|---|---|---|---|---|
| 100 um | -40 | 95.63786 | 95.63789 | 3.2e-7 |
| 100 um | 125 | 160.19295 | 160.19294 | 5.7e-8 |
| 5000 um | -40 | 4781.8954 | 4781.8946 | 1.5e-7 |
| 5000 um | 125 | 8009.6500 | 8009.6470 | 3.8e-7 |

(+67.5 % from -40 to 125 C.) The agreement is to the sweep's 7 printed digits. Planted (the patch
`sweep_line_tc_dropped`: the section template's R without tc1 / tc2, on a copy of the code): the line
is 28.37 % off at -40 C and 23.36 % at 125 C, caught.

## The spec and the command

`[sweep]` in spec.toml: drivers, receiver, default section and the allowed sections, the bus case
and line, the supply and temperature ranges as `{from, to, step}`, input transition, segments,
held-out count and seed, the two lengths (`[sweep.lengths]`), and CI's sample (`[sweep.sample]`:
supplies and temperatures that are points of the full grid, and its held-out count).
`spec.load` refuses, in one line: a range empty or inverted, a step not positive or not dividing its
range, a supply range ending above 1.95 V or a temperature range reaching past -40..125 C (the bounds
of every corner too: README, "Refused before any work"), a driver or receiver that is not a cell, a
default section not among the sections, a sample point off the grid, an unknown or missing field.

`partivolt sweep [--section tt|ss|ff] [--driver CELL ...] [--at V,T ...] [--sample] [--report]` checks
every input before it simulates (unknown section, a driver that is not a one-input cell, a malformed
`--at` or one past the corners' bounds, 1.95 V and -40..125 C, the spec's ranges), then runs the whole study (`partivolt.sweep.job.study`), printing a line a
step (a line a path as each finishes) and writing into `out/<spec>/sweep/<section>/<run id>/` (`<section>-sample/`
with `--sample`):

| file | what |
|---|---|
| `sweep.csv` | the table: `driver, length_um, section, vdd, temperature, edge, delay_ns, slew_ns, extrapolated` |
| `wire_share.csv` | each path's wire share at the nominal supply and temperature (`run.wire_shares`: the path and its R x 1e-4 twin at that point) |
| `heldout_direct.csv`, `heldout.csv` | the held-out points' direct runs, and the worst error a path, edge and quantity against 5 % or 2 ps |
| `crossovers.csv`, `flattest.csv` | the crossover a supply, path and edge with its confirmation; the temperature-insensitive supply |
| `plots/*.png` | delay against temperature (a curve a supply, crossovers marked), delay over the box, the crossover locus |
| `at.csv` | with `--at`: the model's answer at each point, `extrapolated` True outside the swept supplies or -40..125 C (also printed) |
| `study.json` | the box, the lengths, the model, the wall time |

`--report` writes `reports/supply-temperature.md` from that folder (`partivolt.sweep.report`) and
copies its plots to `reports/supply-temperature/`. The full tt study (4 paths x 144 points, 48
held-out direct runs, every crossover confirmed) takes about 4 minutes on 6 cores; CI runs the
command on its sample with one driver (`tests/test_sweep_job.py`).

## The (V, T) model

Code: `src/partivolt/sweep/model.py`; tests `tests/test_sweep_model.py`.

```python
from partivolt.sweep import model, crossover, plots
m = model.fit(table)                                   # one section's sweep table (run.COLUMNS)
a = m.at("INV_X4", 5000.0, "rise", 1.63, 17.0)         # Answer(delay_ns, slew_ns, extrapolated)
m.answer_table([(1.63, 17.0), (1.8, 126.0)])           # the table's columns, `extrapolated` a row
```

One surface a (driver, length, edge, quantity) over the grid of swept supplies and temperatures.
`fit` takes swept points only (no extrapolated rows), one section, and a full grid a path and edge:
a missing or repeated point is an error naming it.

**Interpolant: a bicubic interpolating spline** (scipy `RectBivariateSpline`, s = 0, not-a-knot; an
axis of fewer than 4 points takes the highest degree it allows). Chosen by measurement against direct
runs (`run.direct`, one deck a point) at points the sweep never used, fitted on the full tt box (12 x
12) and on CI's sample grid (4 supplies x 5 temperatures, a sub-grid of the same table); worst error
over every path, edge and quantity, as a fraction of the allowance (5 % or 2 ps):

| interpolant | full box, 60 points | full box, the spec's 12 | sample grid, 60 points | through the swept points |
|---|---|---|---|---|
| **bicubic spline** | **0.015** (0.081 %) | **0.013** | **0.093** (0.47 %) | yes |
| bilinear | 0.054 (0.27 %) | 0.042 | 0.733 (3.7 %) | yes |
| polynomial, degree 3 in V and in T (least squares) | 0.061 (0.31 %) | 0.057 | 0.103 | no |
| polynomial, degree 4 | 0.019 (0.095 %) | 0.012 | 0.103 | no |

At the 5000 um length the spline's errors are 0.001 to 0.003 %, bilinear's 0.05 to 0.26 %; the
spline's largest are the 100 um paths' slews (0.08 % of 39 ps, INV_X4 fall). These are the
interpolant's own: at grid points the two measure routes (the sweep's `meas`, the direct deck's
waveforms) agree to 5e-7 relative. The spline also has a continuous dD/dT, which the crossover is a
root of: bilinear interpolation puts every crossover on a grid line (at tt, INV_X4 5000 um rise at
1.45 V: 110 C bilinear, 114.5 C spline; a direct scan gives the spline's value within 0.001 C, below).

**Outside the box** the model still answers, by linear extension from the nearest point of the box:
D(p) = D(p_b) + grad D(p_b) . (p - p_b), p_b the point clamped into the box, the spline's one-sided
derivatives at its edge. Every such answer is flagged `extrapolated` (the API's `Answer`, the answer
table's column, the CLI's `--at` lines): outside the swept supplies, outside the swept temperatures,
or outside -40..125 C, the ends not flagged (the CLI's `--at` refuses a point past -40..125 C or
above 1.95 V before any work; the API still answers there). Tested on the API: -41 C, 126 C and 10 mV
beyond either swept supply flagged; -40 C, 125 C and the supplies' ends not; the extension's step from 125 C to 126 C
and from 126 C to 127 C both equal the spline's slope at 125 C.

## The held-out check

`model.held_out_points(vdds, temps, count, seed)`: a Latin hypercube over the box, fixed seed (spec
`[sweep] seed`): each axis is cut into `count` equal bands along its off-grid part (every grid step
less 0.2 of it at each end, `MIN_GRID_DISTANCE`, laid end to end), one point a band, the bands of V and
T paired by a seeded permutation. So every point lies at least 0.2 of a step from every grid line and
the points spread over the whole box. Each point is run directly (`run.direct`, one deck a point,
the sweep's windows and step) for every path; `model.heldout_verdicts` gives the worst error a
(driver, length, edge, quantity) through `validate.bounds.worst_timing` (5 % or 2 ps, the larger).
Figures `sweep.<driver>.<cell|wire>.<edge>.heldout.<delay|slew>`; a model answer moved to the
allowance x (1 + 1e-3) off the direct value at one point fails the same comparator, x (1 - 1e-3)
passes, on both sides (`...heldout.<q>.bound.too_slow|too_fast`).

**Full tt sweep, the spec's 12 points** (seed 20270107; from (1.433 V, 59.9 C) to (1.935 V, 29.8 C),
-30.1 to 119.6 C):

| path | edge | delay: worst error | slew: worst error |
|---|---|---|---|
| INV_X1, 100 um | fall | +0.0026 % (+0.003 ps of 106.9 ps) | -0.015 % (-0.017 ps of 112.3 ps) |
| INV_X1, 100 um | rise | +0.0017 % (+0.004 ps of 235.0 ps) | -0.0051 % (-0.011 ps of 215.4 ps) |
| INV_X1, 5000 um | fall | +0.0010 % (+0.075 ps of 7531 ps) | +0.0011 % (+0.10 ps of 9554 ps) |
| INV_X1, 5000 um | rise | -0.0013 % (-0.17 ps of 12659 ps) | -0.0015 % (-0.27 ps of 17466 ps) |
| INV_X4, 100 um | fall | -0.0068 % (-0.003 ps of 43.9 ps) | +0.068 % (+0.026 ps of 38.8 ps) |
| INV_X4, 100 um | rise | -0.0046 % (-0.003 ps of 60.6 ps) | +0.042 % (+0.024 ps of 57.5 ps) |
| INV_X4, 5000 um | fall | +0.0004 % (+0.017 ps of 3857 ps) | -0.0002 % (-0.010 ps of 4265 ps) |
| INV_X4, 5000 um | rise | -0.0008 % (-0.037 ps of 4520 ps) | -0.0011 % (-0.067 ps of 6139 ps) |

The worst of all: 0.013 of the allowance (INV_X4 100 um fall slew). **CI's sample** (4 x 5 grid,
4 points): worst +0.27 % (+0.12 ps of 45.3 ps, INV_X4 100 um fall slew at 1.504 V, 106.2 C), 0.05 of
the allowance; every delay within 0.21 %.

## The crossover

`crossover.find(model, driver, length, edge, vdd)`: dD/dT from the spline's own derivative on a
0.5 C grid over -40..125 C; each sign change refined to the root of dD/dT (brentq). A change - to +
is a minimum (`min`: below it the delay falls as the temperature rises, the devices' temperature
inversion; above it the delay rises); + to - a maximum (`max`). One sign throughout: "none in
-40..125 C" with that sign (rising or falling). `find_all(model)` does every path and edge at each
swept supply; `summary` prints the table; `flattest` the temperature-insensitive supply.

**Confirmation by direct runs** (`confirm_all(crossovers, simulate)`, `simulate` wrapping
`run.direct`): at T_x - 15 C, T_x, T_x + 15 C (`CONFIRM_STEP_C`, one grid step; kept inside -40..125
C), and for "none" at -40, 42.5 and 125 C. The slope on each side must have the model's sign there
(opposite signs about a crossover, one sign for none), and the delay must move by more than 0.05 ps
(`RESOLUTION_PS`) across each side, or that side is no sign. Why 0.05 ps: direct runs scanned 1 C
apart over 16 to 20 C (four paths and supplies) leave at most 3e-3 ps of any delay off a quartic in T:
0.05 ps is 17 times that. The smallest move a confirmation met at tt: 2.2 ps (INV_X1 5000 um rise,
1.90 V, left of -27.0 C); at ff 0.13 ps (INV_X4 5000 um rise, 1.45 V: the crossover at -38.2 C leaves
1.8 C to the range's end). Figures `sweep.<driver>.<cell|wire>.<edge>.crossover.<1v40 ..>`; the
comparator's limits are tested with moves of 0.05 ps x (1 -/+ 1e-3) and of the wrong sign, each side.

**Accuracy of the model's crossover** against fine direct scans (1 C apart, the minimum of a cubic
fitted to them): INV_X1 5000 um rise at 1.80 V, 34.1374 C model, 34.1372 C direct; INV_X4 5000 um
rise at 1.40 V, 6.8085 C model, 6.8076 C direct. Along the scans the model is within 0.0015 ps of
every direct delay.

**Planted fault: the temperature axis reversed** in the model's input (the table's T -> -40 + 125 -
T before fitting): the model mirrors every slope, and the direct runs contradict every one of its
answers: at tt **0 of 96** confirmations hold (full sweep), on CI's sample 0 of 32 (tested, each
supply, path and edge: `fault.sweep_t_reversed.*`); at ff 0 of 96. At ss 1 of 96 holds, and must: INV_X4
5000 um rise at 1.40 V has its crossover at 41.7 C, 0.8 C from the range's middle (42.5 C), so the
reversed model puts it at 43.3 C and the delay there is nearly its own mirror image (both within the
probes' 15 C); no sign test can see a reversal about a point the curve is symmetric about. The other
three ss supplies of that path and edge contradict it.

### Crossovers at tt (full sweep, every one confirmed by direct runs)

| path | edge | crossover a supply |
|---|---|---|
| INV_X1, 100 um (cell) | rise | none at 1.40..1.95 V (delay falls with T) |
| INV_X1, 100 um (cell) | fall | none at 1.40..1.95 V (rises) |
| INV_X4, 100 um (cell) | rise | none at 1.40..1.95 V (falls) |
| INV_X4, 100 um (cell) | fall | none at 1.40..1.95 V (rises) |
| INV_X1, 5000 um | rise | none (falls) at 1.40..1.60 V; 1.65 V 105.1 C; 1.70 V 82.6 C; 1.75 V 59.2 C; 1.80 V 34.1 C; 1.85 V 6.4 C; 1.90 V -27.0 C; none (rises) at 1.95 V |
| INV_X1, 5000 um | fall | none at 1.40..1.95 V (rises) |
| INV_X4, 5000 um (wire) | rise | 1.40 V 6.8 C; 1.45 V -16.3 C; none (rises) at 1.50..1.95 V |
| INV_X4, 5000 um (wire) | fall | none at 1.40..1.95 V (rises) |

Every crossover is a minimum: cold, the delay falls as it warms (the devices' inversion); past T_x
the metal's rising R wins. At ff the same picture, shifted: INV_X1 5000 um rise from 110.4 C at
1.60 V to -20.1 C at 1.95 V, INV_X4 5000 um rise -17.2 C at 1.40 V and -38.2 C at 1.45 V; the 100 um
paths and the falling edges none. At ss (slower devices, a larger inversion term) the crossovers move
to higher supplies and temperatures: INV_X1 5000 um rise 105.1 C at 1.75 V to 13.4 C at 1.90 V, INV_X4
5000 um rise 41.7 C at 1.40 V to -32.8 C at 1.55 V; every one confirmed (96 of 96 at ss and ff).

**Temperature-insensitive supply** (the supply of the swept range, on a 1 mV grid of the model,
minimising max_T D - min_T D over -40..125 C), tt: INV_X1 5000 um rise **1.787 V** (142 ps of
8.7 ns), INV_X4 100 um fall **1.895 V** (6.0 ps of 44 ps); every other path and edge at an end of
the range (the flattest supply lies outside it): INV_X1 and INV_X4 100 um rise 1.95 V (21.4 and 8.2
ps), INV_X1 100 um fall 1.95 V (21.7 ps), the 5000 um falls and INV_X4 5000 um rise 1.40 V (1991,
1657 and 465 ps). `flattest` says which are at the range's end.

### Why the wire-dominated crossover differs: the metal's tc against the devices'

At the 100 um length the delay is the driver's: a rising far end (the PMOS pulling up) gets faster
as it warms at every supply of the box (the falling threshold voltage outweighs the falling
mobility at these overdrives: temperature inversion), a falling one (NMOS) slower. So the cell-
dominated path has no crossover in the box: its rise edge would cross over above 1.95 V.

At 5000 um the line's R adds a term that grows with R(T): the kit's tc1 = 3.179e-3 /C and tc2 =
3.094e-7 /C^2 raise R by 67.5 % from -40 to 125 C (+0.32 %/C). Measured by rerunning the 5000 um
sweep decks with the line's tc1 = tc2 = 0 (R held at its 30 C value, the devices unchanged):
**without the metal's tc no supply has a crossover** (rise falls with T, fall rises, everywhere), so
each crossover at 5000 um is the metal's tc against the devices' inversion. The slopes at 25 C:

| path, edge, supply | dD/dT with the metal's tc | R held (devices only) | the metal's part |
|---|---|---|---|
| INV_X4 5000 um rise, 1.40 V | +1.64 ps/C | -5.89 ps/C | +7.53 ps/C |
| INV_X4 5000 um rise, 1.80 V | +7.48 ps/C | -0.92 ps/C | +8.39 ps/C |
| INV_X1 5000 um rise, 1.40 V | -23.4 ps/C | -29.6 ps/C | +6.18 ps/C |
| INV_X1 5000 um rise, 1.80 V | -0.38 ps/C | -6.98 ps/C | +6.60 ps/C |
| INV_X4 5000 um fall, 1.80 V | +10.0 ps/C | +1.29 ps/C | +8.75 ps/C |
| INV_X1 5000 um fall, 1.80 V | +12.1 ps/C | +6.08 ps/C | +6.04 ps/C |

(100 um, for scale: INV_X4 rise -0.108 %/C and INV_X1 rise -0.108 %/C at 1.80 V.) The metal's part
is +6 to +9 ps/C at every supply; the devices' part of a rising edge is negative and shrinks as the
supply rises (more overdrive, less inversion). The crossover sits where the two cancel: with INV_X4
(a strong pull-up, its devices' part small beside the line's) already at 1.40 to 1.45 V; with INV_X1
(its weak pull-up's devices' part 5 to 8 times INV_X4's in ps/C) only at 1.65 to 1.90 V, where the
higher supply has shrunk it. As the supply rises the devices' part shrinks, so the crossover moves
to colder temperatures: the locus in the plots.

## Plots

`plots.write_all(model, crossovers, folder, table, names)`, small PNGs (80 dpi, 480 x 320):
`<driver>-<cell|wire>-<edge>-delay-vs-t.png` (delay against T, one curve a swept supply, the swept
points as dots, each crossover marked x), `<driver>-<cell|wire>-<edge>-delay-map.png` (delay over the
(V, T) box as a colour map, the crossover's locus and the flattest supply), `<driver>-crossover.png`
(crossover temperature against the supply, each length and edge; lengths and edges without one are
named in the legend with the slope's sign: where the wire-dominated length's crossover differs from
the cell-dominated one).

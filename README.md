# Partivolt

Partivolt tells a sign-off engineer how a coupled on-chip bus on sky130 and its drivers behave,
at six named corners of supply, temperature and process (docs/corners.md).
It draws and signs off a met1 bus (Magic, KLayout, Netgen), extracts its per-unit-length R, L and C
(Magic and OpenRCX at the corner's RC corner, metal R(T) from the kit's resistor model),
simulates the coupled bus in ngspice both fully coupled and by **waveform relaxation with transverse
partitioning** (WR-TP: one single-line subcircuit a line, coupling as PWL sources computed from the
neighbours' previous-iteration waveforms by waveform scaling), characterises its own cells (INV_X1,
INV_X4, NAND2_X1, NOR2_X1, BUF_X1 from `sky130_fd_pr` nfet_01v8 / pfet_01v8, each sized so that its
saturation currents equal the kit cell's of the same drive, and each again in lvt; docs/cells.md)
into Liberty per named corner, each cell on a load axis of its drive, writes the bus's SPEF,
a Verilog path and its SDC, and checks the views with OpenSTA and Yosys against independent simulations,
the path inside its tables and limits (OpenSTA `report_check_types`). OpenSTA grounds the SPEF's
coupling caps, so none of its figures sees where a coupling cap sits: the SPEF's RC network is played
back in ngspice against the full run's bus, node by node, at every corner and on every SPEF the main
job publishes (docs/validation.md, "The SPEF played back"). Every Liberty it writes (the main
job's at each corner, the committed samples, the tests') is judged where it is written, at points the fit
never saw (every grid cell's centre, seeded points, and a search for each table's largest error inside
the grid cells that err most) and against the kit's tables; a table that misses is left out of the
written library and stands on the unmet list by name (docs/validation.md, "Every Liberty written is
judged where it is written"). A corner whose library then does not time the bus path on every edge is
not signed off: the main job does not publish its views, and the corner stands on the unmet list
(`left_out.<grid>.views`). The kit's own cells, characterised
the same way, give the floor under every comparison with the kit's tables (`kitfloor`, docs/validation.md).

Every number comes from the project's own ngspice runs; the kit's Liberty is read at run time only as
the independent reference and for its header (thresholds, slew derate, units).

## Two commands (a fresh machine with the kit in `$PDK_ROOT/sky130A`)

Install everything and run the main job on the default case (the 4-line met1 bus at `tt_025C_1v80`:
prints the per-line timing table, the crosstalk push-out, each step's wall time and a verdict line,
and publishes the views, plots and CSV to `out/<spec>/bus4_met1_300um/tt_025C_1v80/latest/`):

    bash scripts/main.sh

The same at another corner, by kit name or engineer's name, or at every corner (each into its own
case folder); `--sample` characterises CI's sample of the cells instead of the full grid:

    bash scripts/main.sh --corner cold-low-supply
    bash scripts/main.sh --corner all

The supply x temperature study of a driver-plus-wire path (issue 7: sweep, interpolation with
extrapolated answers flagged, crossovers confirmed by direct runs; docs/sweep.md), after the install:

    .venv/bin/partivolt sweep --report                 # tt; --section ss|ff, --at 1.63,17 ...

Frequency-dependent wires (issue 11: the skin-effect ladder's R(f), L(f) from the kit's sheet
resistance and thickness, vector fitting into RL Foster networks, Lemma 1 and passivity, the step
response of the network in ngspice against the table's; docs/fd-*.md), after the install:

    .venv/bin/partivolt fd --geometry met5_10um        # or met4:3.5 (LAYER:WIDTH um), or all
    .venv/bin/partivolt fd --geometry all --report     # + the kit's RC network, coupled lines: reports/fd-wires.md

Install everything and run the tests (what CI runs; prints the unmet list first):

    bash scripts/test.sh

Both install what they use (Debian packages for a missing tool, after `apt-get update`; a venv in
`.venv` with numpy, scipy, pandas, matplotlib, pytest, liberty-parser and spicelib, all served by PyPI),
say what they install as they go, and work with an empty `HOME`. A missing kit answers
`nokit: <what is missing>` and exits non-zero.

## Runs, outputs and refusals (docs/runs.md)

- **A folder a run.** Every run (a `partivolt run` or `sweep`, a test session) works in its own
  `runs/<start time>-<job>-<pid>-<random>/` and stages its outputs there. Only when it ends well are
  they copied to `out/<spec>-<digest>/<bus>/<corner>/<run id>/`, and `latest` beside them moves to it
  (an atomic rename). Two runs at once never share a file; a run that fails or is interrupted
  publishes nothing and earlier results stay as they were; a 12-line bus (`bus12_met1_300um`), an
  edited spec (another digest) or a `--sample` run (`<corner>-sample`) never replaces another's
  results. `PARTIVOLT_RUNS` and `PARTIVOLT_OUT` move the two roots. Nothing is deleted: clear `runs/`
  when no run is alive.
- **Refused before any work.** The options, `PARTIVOLT_JOBS`, the spec (TOML syntax with its line,
  every field's type and range), the kit and the names the spec gives it, every tool the job runs
  (all missing ones named at once) and the run and output folders are checked before the first step.
  A refusal is one line naming the file and field, with the exit code of its kind:

| code | kind | example |
|---|---|---|
| 0 | done | |
| 1 | any other error | |
| 2 | the spec: file, TOML syntax, a field's type or range, a name the kit lacks; a `--at` point past the bounds | `spec.toml: [bus] segments = 0: must be a whole number >= 1`; `spec.toml: [corners.tt_025C_1v80] vdd = 5.0: must be at most 1.95 V, the kit's highest supply for its 1.8 V devices (its ff_*_1v95 Liberty)` |
| 3 | the kit is missing | `nokit: nokit (no folder $PDK_ROOT/nokit)` |
| 4 | ngspice failed or a measure did not come out (names the deck) | `ngspice failed on .../drive.sp: ...` |
| 5 | WR-TP did not converge within its sweep limit | |
| 6 | an EDA tool (Magic, KLayout, Netgen, OpenRCX, OpenSTA, Yosys) failed or warned | |
| 7 | tools the job runs are not on PATH | `missing tool: magic, netgen not on PATH (partivolt run needs them)` |
| 8 | a run or output folder cannot be written | `output folder /x/out is not writable (Read-only file system): give a writable one with PARTIVOLT_OUT` |
| 9 | a bad option or environment value | `PARTIVOLT_JOBS='abc' is not a positive whole number (parallel ngspice runs)` |
| 10 | a figure of the run is outside its bound and not on the unmet list, or the run and the unmet list disagree (an item left out and not listed, a listed item written, a corner's views left out and not listed, a listed corner signed off): nothing published (`job.conclude`; tests/test_job.py runs it on CI's judged libraries) | |
| 130 | interrupted (Ctrl-C; 143 for SIGTERM): every child stopped, nothing published | `interrupted (SIGINT): stopped 2 ngspice; nothing published; the partial run folder is runs/...` |

  A supply or temperature is held to bounds that are rules, not measurements (`spec.SUPPLY_MAX`,
  `spec.TEMPERATURE_RANGE`), at every corner, at both ends of the `[sweep]` ranges and at each
  `partivolt sweep --at` point: a supply above 0 and at most 1.95 V, and a temperature from -40 to
  125 C, the ends taken. 1.95 V comes from the kit: our cells are built of its 1.8 V devices only
  (`nfet_01v8`, `pfet_01v8` and their lvt twins), and the highest supply at which the kit
  characterises its cells of those devices is 1.95 V (`nom_voltage` of its `ff_n40C_1v95` and
  `ff_100C_1v95` Liberty; `tests/test_runs.py` pins the bound to those headers). The kit's model cards
  state no maximum operating supply for these devices (their safe-operating limits, `*__vds_max` and
  the like in `parameters/invariant.spice`, are given for the 20 V devices and the varactors only), so
  none is read from them. -40 to 125 C is the
  specification's range (the range its sweep covers); the kit's Liberty covers -40 to 100 C only, so
  100 to 125 C rests on the model cards' temperature terms. No lower supply bound is set beyond zero:
  a supply too low for a measure (0.6 V) is simulated and ends with exit 4
  (`tests/test_runs.py::test_a_failed_run_leaves_earlier_results`).

  An error after the run has begun (codes 4 to 6, 10) adds a second line naming the partial run
  folder. `tests/test_runs.py` tries every bad input of issues 10 and 33 (and the case
  `../shared/cases/c-specrange-1/`) and asserts the line, the code, that no run folder was made and
  that the earlier results did not change.
- **What a run prints.** Progress with counts (corner k of n, WR-TP sweep k of at most N,
  characterisation arcs done of all), the per-line table (each line's own far-end edge and role, the
  patterns defined, thresholds from the kit's Liberty header, times in ps and glitches in mV, `agree`
  = WR-TP within its bound of the full run), the victim's crosstalk push-out and the path's push-out
  and pull-in, OpenSTA's max and min against SPICE, the noise check, every file written, each step's
  wall time, and last one verdict line a corner: the figures met, the unmet list's rows for the
  corner, the design's noise verdict.

## What is where

| path | what |
|---|---|
| `spec.toml` | the six named corners (kit name and alias, kit section, VDD, temperature, RC corner and why, kit Liberty), SDC values, derates, limits, bus, grid and the CI sample grid |
| `cells.toml` | the cell set: each cell's function, arcs, footprint, reference and device table (every transistor's model, terminals, W, L, fingers, junctions), declared once |
| `src/partivolt/acceptance.py` | every acceptance bound, once (a test pins each to the specification's value) |
| `unmet.toml` | the one list of figures not yet met and of what is left out of the written libraries (`left_out.*`); CI prints it. A row with `checked_by` is one of the main job's full-grid libraries at a corner where CI builds only the sample: `partivolt run` checks it (it publishes nothing while its library and the list disagree) |
| `tests/cases/` | our inputs: cell netlists (one a file, checked against cells.toml device by device), the bus case of each corner (`bus4_met1_<corner>.toml` and its deck), the LVS schematic |
| `src/partivolt/kit` | kit discovery, corner sections written out, the reference Liberty's header |
| `src/partivolt/layout` | Magic Tcl to draw, DRC and extract; KLayout DRC; Netgen LVS |
| `src/partivolt/wire` | p.u.l. R (kit resistor per RC corner, R(T)), L (partial inductance), C (Magic coupling, OpenRCX ground, a 2-D field solve as check) and their checks |
| `src/partivolt/wrtp` | full coupled run and WR-TP relaxation (two-level by default; the paper's plain update and its Sec. V-B rewrite) |
| `src/partivolt/char` | NLDM characterisation of the cells (a load axis per drive: `nldm.cell_grid`); the sizing rule (`sizing.py`, `python -m partivolt.char.sizing`) |
| `src/partivolt/fd` | frequency-dependent wires: skin-effect ladder, vector fitting, RL / RC Foster networks, Lemma 1 and 2, passivity, step responses (`partivolt fd`) |
| `src/partivolt/sweep` | the supply x temperature study: path, sweep and direct decks, (V, T) model, crossovers, plots, report |
| `src/partivolt/views` | Liberty, SPEF, Verilog, SDC writers and the Liberty lint |
| `src/partivolt/checks` | OpenSTA Tcl and Yosys scripts, and the thin Python that runs them |
| `src/partivolt/validate` | the judge every written Liberty goes through (`judge.py`: what misses is left out and listed), held-out points (every grid cell's centre and seeded points; `search.py`: the largest error inside the grid cells that err most there), function and timing sense by simulation, kit reference and the kit's floor (`kitfloor.py`: the kit's cells through our characteriser; `layout/cellext.py` extracts their layouts), saturation currents (`satcurrent.py`), the path's limits (`path.limits`), the SPEF's RC network played back against the full run's bus (`spefread.py`, `spef_playback.py`) |
| `tests/faults/`, `tests/patched.py` | planted bugs in the code as patch files: each says in its first lines that it is a deliberate test bug, where it would arise and the figure that catches it; the test applies it with `git apply` to a copy of the code and runs the pipeline there in a fresh process, references included. The specification's list: WR-TP coupling sign (`wrtp_coupling_sign_flipped`), metal tc x 1000 (`tc_x1000`, beside `tc_x1_5`, `tc_dropped`), NAND2 pull-down L doubled (`nand2_pulldown_l_doubled`, netlist and table; `_netlist`, the netlist alone), rise/fall swapped (`char_rise_fall_swapped`), wrong timing sense (`char_wrong_timing_sense`), pin capacitance in fF under pF (`writer_pincap_in_ff`); besides them the sweep's (`sweep_*`), the two-level WR-TP correction's (`wrtp_twolevel_*`), the Foster writer's (`fd_writer_nh`), the main job's publish gate (`job_gate_either_list`: the Liberty verdict met when either of the judge's lists is empty, job.gate.liberty.one_written_listed), the SPEF writer's coupling mirrored along the lines (`spef_coupling_mirrored`, views.spef.playback at every corner), INV_X1 driving the bus again (`path_driver_inv_x1`), the bus layout's faults, each drawn by a patched `layout/bus.tcl` at the middle line, the victim, and judged by the gates on what the copy drew (`bus_narrow_width`, `bus_narrow_gap`: one manufacturing-grid step under met1's minimum width or spacing, Magic DRC and KLayout DRC; `bus_short`, `bus_open`: Netgen LVS's "Final result" line; tests/test_layout.py, tests/test_bus12.py), and the RC line's (`fd_rc_chained`: the line written as a chain of kit instances, fd.rc.n_convergence, fd.rc.r_dc and fd.rc.c_lf; `fd_rc_length_in_metres`: the kit reference's lengths in metres, which ngspice refuses, so fd.rc.kit.length_um gets no value and the test takes the refusal as the catch; docs/fd-rc.md). docs/validation.md names each catching figure of the specification's list. Not yet patches: three tests still replace a value or function in the test process: `tests/test_acceptance.py` (a widened bound, which its checks must catch), `tests/test_char.py` (a characteriser returning a model with a negative transition, which the build's lint must refuse) and `tests/test_wrtp_forms.py` (the runaway bound lowered to 0.1 VDD, which the relaxation must stop on); `patched.FAULTS` is the one fixed list of patches CI runs; `tests/liberty_faults.py` edits a finished Liberty for the comparators' own cases |
| `tests/test_words.py` | issue 34: every git-tracked text file scanned for work given to someone instead of the command or test that did it, the specification called by another name, and absolute paths of this machine (its tmp, work, root, home and opt folders; the kit's folder is written `$PDK_ROOT`); CI fails on a hit |
| `tests/test_job.py` | issue 39: the main job's publish gate (`job.liberty_verdict`, `job.views_verdict`, `job.conclude`) on CI's real judged library at every corner, each disagreement with the unmet list alone and a figure of another kind not met: exit 10, nothing published; in step: published (or, views left out and listed, not) |
| `tests/test_search.py` | issue 38: the search for each table's largest error (`validate.search`) on tables with a known hump: found past the allowance above and below, a peak under it reached, the larger of two humps in either order, the search's start on both sides of its threshold |
| `src/partivolt/decks` | SPICE deck templates (`*.sp`) and the one function that renders them |
| `docs/` | the equations implemented (WR-TP, wire model) and what each check compares |
| `src/partivolt/job.py` | the main job at one corner or every corner: steps, timing table, verdict |
| `src/partivolt/workdirs.py`, `procs.py` | run folders, staging and publishing of outputs; every child process (stopped together on Ctrl-C) |
| `reports/corners.md` | every figure at every corner, with error histograms (`reports/corners/*.png`), written by `partivolt report` |
| `reports/cells.md` | the cell set: device tables, per cell and arc the worst held-out error, the kit median or the lvt reference, and each planted fault with the figure that caught it (`partivolt report`) |
| `reports/supply-temperature.md` | the supply x temperature study at tt: lengths and wire shares, crossovers, the temperature-insensitive supply, held-out errors, plots (`partivolt sweep --report`) |
| `reports/wrtp.md` | WR-TP: sweep counts of every update form at 4 and 12 lines, two-level sweeps and true errors, the 12-line bus line by line, cost against the full run (`reports/wrtp-cost.csv`) |
| `reports/crosstalk.md` | OpenSTA with the factored min/max SPEFs against SPICE at every corner, the aggressor cases and window study, the noise verdict (`scripts/crosstalk_report.py`) |
| `reports/fd-wires.md` | issue 11: per geometry R and L at DC to 100 GHz, pole counts against fit error, poles and zeros with Lemma 1, passivity, step-response errors beside the no-skin model's, the kit's RC network, coupled lines (`partivolt fd --geometry all --report`) |
| `reports/runs.md` | issue 10: every bad input with its line and exit code, two runs at once, Ctrl-C, what a run prints |
| `reports/spine.md` | the spine's numbers (issue 2, one corner) |
| `samples/` | one small Liberty sample a corner (the CI sample grid); a test compares each with a fresh characterisation |

## Notes for a sign-off engineer

- **WR-TP update.** The paper's series-voltage form of the inductive coupling (Sec. IV-A) diverges on
  this bus: the partial inductances of parallel 300 um bars are so strongly coupled (K 0.73 to 0.86)
  that the Jacobi matrix of L has spectral radius 2.4. The default (`split="current"`) applies the same
  waveform scaling to L^-1, whose Jacobi radius is 0.94: the project's own extension, not the paper's
  (its Sec. V-B rewrite changes the shunt admittance and the current source, `cap_form="rewrite"`); the
  paper's form is kept (`split="voltage"`) and a test shows it diverging. The default sweep is
  two-level (red-black line runs and one coarse circuit a sweep that corrects each group of lines):
  5 to 6 sweeps at 4 and 12 lines, 7 on the 12-line bus's alternating pattern and on the 4-line bus's
  opposite pattern at ff_n40C_1v95 (both on the unmet list), where the paper's plain Jacobi sweep took
  18 to 26 with INV_X1 drivers (`run_pattern(..., update="jacobi")` keeps it). Derivation:
  `docs/wrtp.md`; counts and cost: `reports/wrtp.md`.
- **Crosstalk in OpenSTA: aligned inputs only.** OpenSTA grounds the SPEF's coupling caps (and the
  installed one ignores `read_spef -coupling_reduction_factor`). On this bus 92 % of an inner line's
  capacitance is coupling. With every input arriving at once, the one arrival the SDC admits (every
  input has `set_input_delay 0` on the one virtual clock `vclk`), the path at transistor level ranges
  from the neighbours switching with the victim (the min) to against it (the max), 170.8 to 539.2 ps at
  tt (INV_X4 drivers). Partivolt writes two SPEFs with every coupling cap scaled by a factor found on
  calibration buses of other lengths (150 and 600 um), read with `read_spef -max` / `-min`: for those
  aligned inputs OpenSTA's max and min over the design agree with SPICE's slowest and fastest path over
  every edge of the victim input within 0.7 % at every corner whose library times the path on every
  edge (the gate `path.xtalk.max` / `.min`; the main job at 18bf541: -0.32 to +0.70 % at tt,
  tt_100C_1v80, ss_n40C_1v60 and ff_100C_1v95). A corner whose library leaves a path edge untimed is
  not signed off and its views are not published ("The kit's floor" below; docs/crosstalk.md). They are **not bounds when the aggressors switch at another time**:
  OpenSTA has no timing windows and the factors are solved on aligned inputs. At tt, aggressors rising
  190 ps after in2 falls make the path 615.8 ps, 12.4 % above OpenSTA's max (8.0 % above it with the
  1.05 late derate); aggressors rising 100 ps before in2 rises make it 127.7 ps, OpenSTA's min 34 %
  above (27 % with the 0.95 early derate), and 65 % above at ff_100C_1v95 (79.1 ps against 130.7,
  measured at 725f435 before the judge; CI's sample library there now leaves INV_X1's rising output
  out and times no path on that edge).
  Over the window study (offsets of +-200 ps in 50 ps steps) OpenSTA's max lies 7.4 to 11.9 % below
  the slowest offset and its min 15 to 74 % above the fastest, at every corner, and at four corners an
  opposing aggressor 150 to 200 ps late makes a false pulse at `out` (an unbounded delay). No factor
  mends it: the max would have to sit 14.2 % above the aligned max, outside the gate's 10 %, and
  OpenSTA's min with no coupling cap at all (163.2 ps at tt) is still above 127.7 ps. These figures
  stand on the unmet list (`xtalk_offset.*`, `xtalk_window.*`; case `c-xtalk-1` of the shared cases)
  from `pytest tests/test_xtalk.py -k "c_xtalk_1 or window_study_against or opensta_within_spice"` at
  commit 725f435 (docs/crosstalk.md; reports/crosstalk.md, from the test session at commit b7d744b;
  `partivolt run` prints the victim's delays, the crosstalk deltas and both analyses' errors).
- **The SPEF.** Each bus line is an RC pi ladder of the spec's sections with its coupling caps between
  the same nodes of the two lines, R at the corner's temperature, no L. OpenSTA grounds the coupling
  caps and the SPEF's C check sums them per line and pair, so neither sees where a cap sits; what does
  is the playback (`validate.spef_playback`): the SPEF read from its text alone into R and C elements,
  simulated beside the full run's bus without its inductance (the SPEF carries none), each line rising
  alone in turn through 100 ohm, every SPEF node's waveform against the full run's node at the same
  place within 0.1 % of VDD (the C and R checks' own 1e-3). The SPEF as written is at most 4.6e-5 % of
  VDD off at the six corners; its coupling mirrored along the lines (the planted
  `spef_coupling_mirrored`), which the C check passes, 0.54 to 3.35 %. The bus's L, which the SPEF
  leaves out, moves the nodes by 0.53 to 1.25 % of VDD against the full run with it: a timer reading
  the SPEF sees none of that (docs/validation.md, "The SPEF played back", names the run of each figure).
- **Which capacitance.** The wire model takes each line's ground C from OpenRCX (the kit's rules of the RC
  corner) and the coupling from Magic (the tech file's style for the RC corner): Magic's inner ground C is
  2.6 x below OpenRCX's, and the project's own 2-D field solve sides with OpenRCX (docs/wire-model.md,
  docs/field-solve.md). The sign-off RC corners are defined by what the analysis sees: max has the larger
  total C and R on every line, min the smaller; neither tool's own corner names are monotone at minimum
  pitch. Where the two extractions disagree by more than 10 % (min and max coupling, outer-line ground) the
  figure is on the unmet list.
- **Cell sizes.** Our standard-Vt cells use `pfet_01v8` where the kit's use `pfet_01v8_hvt`. Each is
  sized so that its pull-up and pull-down saturation currents at tt_025C_1v80 equal those of the kit
  cell of the same drive, from our own DC runs (`partivolt.char.sizing`): every PMOS comes out 0.71 to
  0.74 of the kit's width (INV_X1 0.71 um, NOR2_X1 0.74, BUF_X1 0.58), every NMOS at the kit's; a
  second deck on the committed netlists confirms the currents within 1 % (docs/cells.md).
- **The kit's floor.** The kit's own cells (its shipped netlists, and its layouts extracted by Magic),
  characterised by our characteriser and judged by the same kit-median comparator, miss the kit's
  tables by up to 27 % at tt (inv_1's layout, cell_rise), past 25 % at ss_100C_1v60 (falling outputs
  fast) and at the ff corners (rising outputs slow, up to 39 %): the kit's tables disagree with the
  kit's models (35 floor figures past 25 %, docs/validation.md). Each of our kit-median
  figures is printed with that floor beside it. The bound stays 25 %: where one of our tables misses
  it, that output edge of the arc (its delay and transition tables) is left out of the written library
  and listed on unmet.toml as `left_out.*` with its median (at ss_100C_1v60 the falling outputs of
  INV_X4, NAND2_X1 and BUF_X1, at the ff corners INV_X1's rising output, among others). OpenSTA then
  times no path through that edge, and a design through it is not timed on that edge: OpenSTA either
  calls endpoints unconstrained (a warning, which fails the read gate) or times the other edge only,
  with no message, and its max or min over the design is then not the path's (at ff_n40C_1v95 with
  INV_X1's rising output left out, OpenSTA's min was 148.3 ps, 24 % above the fastest path at
  transistor level, 119.6 ps, on the untimed edge). So a corner whose library does not time the bus
  path on every edge is not signed off: the main job leaves its views out of what it publishes (its
  outputs stay in the run folder) and the corner stands on the unmet list as `<corner>/left_out.<grid>.views`
  with the reason. In the main job's full-grid libraries (`partivolt run --corner all` at 18bf541:
  exit 0, tt_025C_1v80, tt_100C_1v80, ss_n40C_1v60 and ff_100C_1v95 published) that is ss_100C_1v60 (BUF_X1's both edges,
  and falling outputs of INV_X1, INV_X4, NAND2_X1 left out: the path is timed on no edge; OpenSTA
  would call out, rx1, rx3 and rx4 unconstrained) and ff_n40C_1v95 (INV_X1's rising output by kit
  median, its falling output by the held-out search: no edge timed). In CI's sample libraries it is
  ss_100C_1v60 and ff_100C_1v95 (in2 falling timed only) and ff_n40C_1v95 (no edge). At those
  corners no path delay is signed off: the path is not timed there on every edge, or on any.
- **The path's driver.** A 300 um line under the max SPEF loads its driver with about 0.14 to 0.17 pF,
  past INV_X1's load axis and max_capacitance (0.08 pF, where OpenSTA silently extrapolated): every line
  is driven by INV_X4, whose load axis runs to 0.32 pF (a load axis per drive). The path check runs
  OpenSTA `report_check_types -max_capacitance -max_slew -violators` with each SPEF and compares every
  path cell's slew and load with its table's range, at every corner (docs/crosstalk.md); a violator is
  the design's violation on the verdict line, and a path figure on an extrapolated table is not met.
- Numbers: `reports/corners.md` (written by `partivolt report` from the last test session), with a
  histogram of the held-out errors and of the errors against the kit's tables at every corner.

# Validation of the written Liberty

What each gate on the Liberty compares, its bound, and why it catches each planted fault.
Code: `partivolt.checks.sta`, `partivolt.checks.yosys`, `partivolt.validate`; decks:
`src/partivolt/decks/val_*.sp`; tests: `tests/test_sta_yosys.py`, `tests/test_validation.py`.

Validation never reuses the characteriser's deck, measurements or pin-capacitance method: it
has its own decks, measures each threshold crossing on its own (`meas ... when`) and forms delay
and transition in Python, finds capacitance by AC small signal instead of a transient charge,
and evaluates `function` with liberty-parser's boolean parser instead of the writer's.
Simulations run once a session (`validate.simulate_references`) and do not depend on the
Liberty's values, so every edit of the finished Liberty (`tests/liberty_faults.py`) is judged
against the same references (`validate.figures(lib, refs, ...)`); a fault planted in the code runs
the pipeline in a copy of the code, its references simulated there (below).

## Read gates

| gate | compares | fails on |
|---|---|---|
| OpenSTA read (`sta.read_check`) | `read_liberty` of every Liberty; with a design: `read_verilog`, `link_design`, `read_spef`, `read_sdc`, `check_setup -verbose`, `report_parasitic_annotation` | any `Warning`/`Error` line (an unconstrained endpoint too), any non-zero exit (a `function` naming an unknown pin warns, then segfaults: exit 139), a script that did not finish, any unannotated or partially unannotated driver |
| Yosys map (`yosys.map_check`) | `read_liberty -lib`, `synth`, `abc -liberty`, `stat -liberty` of `tests/cases/small_design.v`, a fresh short TMPDIR a run | a Yosys `Warning`/`ERROR`, an ABC line with warning/error/cannot/not available/failed (except the one ABC note every combinational network gets: "The network is combinational"), a non-zero exit, a mapped cell not in the Liberty, no `Chip area` line (a library with no area is accepted silently) |

The writer's lint (`views.liberty_lint`) runs before OpenSTA, because OpenSTA accepts some
malformed Liberty silently (TOOLS.md).

Planted cases: a `function` naming pin C in NAND2_X1 (OpenSTA: warning 1130, then exit 139), a
table row one value short (warning 1259), a one-inverter design whose SPEF lacks the input net
(1 unannotated driver; with both nets: 0 and 0), a library with no `area` (no `Chip area`),
a library without BUF_X1 (ABC: "Error: Current library is not available.").
`sta.path_delays` is checked against `sta.arc_timing`: the max and min path delay through one
inverter are the larger and smaller of its two arcs at the SDC's slew and load.

## Value gates

| figure id | compares | bound | why this bound |
|---|---|---|---|
| `heldout.<cell>.<pin>-><out>.<entry>` | OpenSTA's delay (`cell_rise`, `cell_fall`) and output transition (`rise_transition`, `fall_transition`) from `report_dcalc` on a one-instance netlist, against ngspice (`val_arc.sp`) at the centre of every grid cell and 10 seeded points a cell (`heldout.judged_points`), and at the points a search visits inside the grid cells that err most there (`validate.search`, below) | worst point within 5 % or 2 ps, the larger | the specification's; 2 ps covers the smallest values, where 5 % is under a picosecond |
| `sense.<cell>.<pin>-><out>` | the Liberty's `timing_sense` against the simulated output change when the input rises (from the same transients) | equal; a swing of at least 90 % VDD in the same direction at every point, else `non_unate` | a direction is right or wrong |
| `function.<cell>.<out>` | DC operating point at every input combination (`val_dc.sp`) against the Liberty `function` evaluated in Python | every row: output > 0.9 VDD for 1, < 0.1 VDD for 0 | a row between the levels is not a logic value |
| `pincap.<cell>.<pin>` | every capacitance attribute of the pin (`capacitance`, `rise_capacitance`, `fall_capacitance`) against the AC value of the largest side state | within 10 % | the specification's; the two methods agree to 0.1 to 0.9 % |
| `kitref.<cell>.<pin>-><out>.<entry>` | a standard-Vt cell's table values against the kit cell cells.toml names (`inv_1`, `inv_4`, `nand2_1`, `nor2_1`, `buf_1`; bilinear, at our points inside the kit's range) | median \|error\| within 25 % | the specification's (plain netlists); the kit's own cells miss it at some corners (the floor, below): such a table of ours is left out, the bound stays |
| `lvtref.<cell>.<pin>-><out>.<entry>` | an lvt cell's table (OpenSTA at its held-out points) against its standard-Vt twin simulated there (the same devices with standard-Vt models; the kit has no lvt cells) | median lvt / twin inside its entry type's range (`acceptance.LVT_TWIN_RATIO`) | the measured speed-up's direction and range (docs/cells.md); each range leaves out a table x 2 or / 2 |
| `devices.<cell>` | the committed netlist the characteriser reads against the cell's device table (cells.toml), device by device as LVS compares properties | no mismatch | a netlist is the declared one or it is not |

Every reference simulation (held-out, truth table, pin capacitance, twin) runs a netlist written
from the device table into its run folder (`char.cells.reference_netlist`), never the committed
netlist the characteriser reads: a fault in that netlist shows as a figure past its bound.

## Every Liberty written is judged where it is written

`partivolt.validate.judge.judged_library` is how every Liberty is written: by the main job
(`partivolt run`, at each corner, full grid or `--sample`), by `python -m partivolt.char` (the
committed samples) and by the tests (conftest `judged`). It characterises the cells, writes a draft
with every table into the run folder (never published), simulates the references of the table
above at points the fit never saw, judges every figure of the draft, and writes the library again
without what misses:

- an output edge of an arc (its delay and its transition table together: a delay without its
  transition cannot be propagated) whose `heldout`, `kitref` or `lvtref` figure misses:
  `left_out.<grid>.<cell>.<pin>-><out>.<rise|fall>`;
- a whole cell whose `function`, `sense` or `pincap` figure misses: `left_out.<grid>.<cell>`. A cell
  whose every edge is left out stays, with its pins, function and area and no timing group, so that
  the designs that use it still read in OpenSTA and map in Yosys (which needs an inverter, a buffer
  and a NAND); OpenSTA times no path through it.

`<grid>` is `full` (the spec's grid) or `sample` (`[characterisation.sample]`): a cell's tables
differ between them. Each item left out stands on the unmet list (unmet.toml) by that id at its
corner, with the figures that missed; the gates themselves never stand there. The tests fail when
a table is left out and not listed, or listed and written (`tests/test_judge.py`,
`tests/test_validation.py`); the main job publishes nothing then (exit 10: `job.liberty_verdict`,
and its gate `job.conclude`, run on CI's real judged libraries by `tests/test_job.py`, each
disagreement alone). Its verdict line counts the figures met and names what was left out.

OpenSTA reads a library with an edge left out with no message and times no path through that edge.
A corner whose library does not time the bus path on every edge of the victim input
(`validate.path.not_signed_off`) is not signed off: OpenSTA either calls endpoints unconstrained
(a warning, which fails the read gate whatever explains it) or times the path on the other edge only
with no message, and its max or min over the design is then not the path's (at ff_n40C_1v95, with
INV_X1's rising output left out, OpenSTA's min was 148.3 ps while the fastest path at transistor
level, on the untimed edge, is 119.6 ps). Such a corner's views are left out of what the main job
publishes (its outputs stay in the run folder) and the corner stands on the unmet list as
`<corner>/left_out.<grid>.views` with the reason; the job publishes nothing (exit 10) when that row
and the library disagree (`job.views_verdict`). Where every edge is timed, OpenSTA's max and min
over the design are compared with SPICE's slowest and fastest aligned path over every edge.

Rows of the main job's full grid at the corners where CI builds only the sample carry
`checked_by` (the main job checks them; CI's stale-row check leaves them to it), except those of
the cells the cases `c-heldout-1`, `c-heldout-2` and `c-kitmed-1` name, which CI builds on the full
grid there; the two `left_out.full.views` rows (ss_100C_1v60, ff_n40C_1v95) are the main job's too.

### Held-out points

The points a cell is judged at (`heldout.judged_points`), none of them a table index:

- the centre of every cell of the grid: the geometric mean of neighbouring indices in both axes;
  72 a cell on the full grid, 64 on the sample's. It finds the grid cells that err; it is not where
  a grid cell errs most (below);
- `held_out_points`: drawn log-uniformly inside the Liberty's own table range, seeded by the
  spec's `characterisation.seed`, the corner and the cell name (crc32), rejecting a point whose
  slew or load lies within 5 % of any index: every point is interpolated by OpenSTA in both
  directions.

OpenSTA interpolates a table linearly in its index values, so a table's error between four indices
is largest where the cell's own curve departs most from that plane. For a curve that bends one way
across the grid cell that is near the linear middle of each interval, not the geometric centre
(case c-heldout-2 of the shared cases: NAND2_X1_LVT A->Y rise_transition at ff_100C_1v95 errs 0.97
of the allowance at the geometric centre (0.0583 ns, 0.000707 pF) and 1.13 at the linear middle
(0.0625 ns, 0.00075 pF)); where the curve has a hump between indices it is off both (NOR2_X1_LVT B->Y
rise_transition there: 0.73 at the centre, 0.80 at the linear middle, 1.27 at 0.65 of the slew
interval). So the heldout figure of each table is also taken where a search finds its largest error
(`validate.search`), table by table:

1. a grid cell is searched for a table when one of its judged points errs there by at least half
   the allowance (`SEARCH_FROM` 0.5);
2. five points of the grid cell at linear fractions (1/4 and 3/4 of each interval, and its linear
   middle) are simulated;
3. from the best of them, a compass search of 4 rounds (`ROUNDS`): the four points one step away
   along each axis (first step 1/8 of the interval), moving to the best or halving the step, while
   the best lies from 0.6 (`CONTINUE_FROM`) to 1.0 of the allowance. An output edge whose delay or
   transition table is past 1.0 anywhere (a judged point or a visited one) has missed: it is left
   out, both tables together, and neither is searched further.

The search's values of the table come from the draft's bilinear interpolation (`libread.Table.at`,
OpenSTA's rule); the figure itself is OpenSTA's `report_dcalc` at every point judged and visited,
against `val_arc.sp` at the same points (one ngspice process an arc a round). On the three tables of
c-heldout-2 the search reached 1.13 (at the case's own point), 1.06 (at (0.147 ns, 0.00078 pF); the
case's 1.27 lies 0.003 ns and 0.0001 pF away) and 1.03 (INV_X1 A->Y cell_fall at ff_n40C_1v95, at
(1.387 ns, 0.0115 pF); the case's 1.05 at (1.343 ns, 0.0125 pF)): each table left out
(`partivolt run --corner all` at 31ca632; `tests/test_judge.py` runs the case in CI on fresh
full-grid libraries of those cells). The same run's search visited 711 to 3140 points a corner on
the full grid (10 cells, 14 arcs) besides the 82 judged points a cell, and left out 8 output edges
more than the judged points alone: INV_X4_LVT's rising output at tt_025C_1v80, tt_100C_1v80 and
ss_100C_1v60 (1.01 to 1.04 of the allowance), NOR2_X1_LVT B's rising output at tt_025C_1v80 and
tt_100C_1v80 (1.02 and 1.07), and the three tables of c-heldout-2 (INV_X1's falling output at
ff_n40C_1v95 on the sample grid too, `python -m partivolt.char all --sample` at the same commit);
NOR2_X1_LVT B's rising output at ss_n40C_1v60, out already by its lvt twin, now misses its held-out
figure as well (1.09).

What the search does not see, stated as a limit of the judge: a grid cell whose judged points all
err by less than half the allowance while its largest error passes the allowance (of the three
tables of c-heldout-2, the case's own scan puts the largest error at 1.12 to 1.74 times the error at
the grid cell's centre; no wider survey of that ratio was run),
and a peak narrower than the last step (1/64 of the interval) away from the points visited. On a
table that misses, or whose edge's other table misses, the figure is the largest error found, not
necessarily the largest there is.

The grid (spec.toml `[characterisation]`) was chosen after seeded points of an earlier seed
(20261216) failed, so those points were no fresh test of it. The seed is now 20261217, drawn after
the grid was fixed; neither those points nor the cell centres were used for any choice of the
grid, and the grid is not to be changed on them: what misses is left out and listed.
`val_arc.sp` runs all points of an arc in one ngspice process (`.control` loop, `alterparam` +
`reset`): an ideal ramp whose 20-80 % time is the Liberty slew (times `slew_derate_from_library`,
thresholds from the kit's header), a capacitor load, the side inputs at their non-controlling
value. Its largest step is 1/60 of the ramp and 1/20 of (20 ps + 5 kohm x load); a step four times
smaller moves no value by more than 0.023 of its allowance.

### Pin capacitance, second method

The characteriser integrates the input current over a transient. `val_pincap.sp` instead biases
the pin at 181 DC levels from 0 to VDD (the output and the internal node follow at their
operating point) and runs a 1 kHz AC analysis at each: C(V) = -Im(I)/(2 pi f) for a 1 V AC
source, Miller feedback through the cell's DC gain included. The mean of C(V) over the swing
(trapezoid rule) is the large-signal capacitance of a full transition. It is computed at every
state of the other inputs; the Liberty's value is compared with the largest (the sensitised
state, where the output swings). NAND2_X1 A: 2.14 fF with B = 1, 1.48 fF with B = 0.

## Planted faults

### In the pipeline (issue 6), as patches on a copy of the code

Each fault of the specification's list is a patch file in `tests/faults/` whose first lines say it
is a deliberate test bug, where it would arise and which figure must catch it. The test applies it
with `git apply` to a copy of the code (`tests/patched.py`: `src/`, `spec.toml`, `cells.toml`,
`tests/cases/`; never to the work tree) and runs the pipeline there in a fresh process, its
references included: the held-out, pin capacitance and truth-table simulations are run in the copy,
from the copy's own cell table, netlists and code. The named figure must fail while the same figure passes in
the clean run; a run that stops on an error (a PartivoltError, a failed ngspice or tool run) fails
the test, since the fault must be caught by a figure, not by a crash. (d) to (f) characterise
NAND2_X1 alone at the default corner (`patched.liberty_figures`: `build_library`, then
`simulate_references` and `validate.figures`) and every figure away from the fault must equal the
clean run's, value for value. Tests: `tests/test_planted.py`, `tests/test_cells.py`,
`tests/test_metal_r.py`.

| fault | patch (where it arises) | caught by |
|---|---|---|
| (a) one neighbour's coupling sign flipped | `wrtp_coupling_sign_flipped.patch`: line 2's term in line 1's WR-TP sources (`wrtp.relax.coupling_ratios`, entry (1, 2)) | `wrtp.single.line1.rise.glitch`: the quiet line's glitch changes polarity (+1030 mV against 36 mV) |
| (b) metal tc x 1000 | `tc_x1000.patch`: the kit's tc1 and tc2 as `wire.resistance.kit_resistor` returns them; beside it `tc_x1_5.patch` and `tc_dropped.patch` (`WireResistor.r_per_um` without its temperature terms) | `wire.r_t.nom.n40C` (x 1000: 2.83e4 %; x 1.5: 14.2 %; dropped: 28.4 %; against 0.1 %) |
| (c) one NAND2 pull-down L doubled | `nand2_pulldown_l_doubled.patch`: XMNB at L = 0.3 um in `tests/cases/NAND2_X1.sp` and in its `cells.toml` row, as one edit of the cell | `sizing.current.NAND2_X1.down`: 139.18 uA against nand2_1's 176.03 uA (-20.93 %, bound 1 %). The device check agrees with the edited table, and the held-out references simulate a netlist written from that table: every Liberty figure of the copy passes (kit medians up to 19.61 %, fall_transition of B->Y, against 25 %) |
| (c) the same, in the netlist alone | `nand2_pulldown_l_doubled_netlist.patch`: XMNB at L = 0.3 um in the netlist, the table left at 0.15 um | `devices.NAND2_X1` ("XMNB: l = 0.3, declared 0.15"); the library build refuses before any simulation |
| (d) rise and fall swapped | `char_rise_fall_swapped.patch`: `char.nldm.read_arc` names the tables by the input edge, so every negative_unate arc (NAND2_X1 A->Y and B->Y) has rise and fall swapped | `heldout.NAND2_X1.A->Y.cell_rise` (-42.00 %, 8.40 of the allowance); every held-out entry of both arcs fails |
| (e) a wrong timing sense | `char_wrong_timing_sense.patch`: `char.nldm.characterise` labels each arc with the other sense, its decks and measures unchanged | `sense.NAND2_X1.A->Y` (Liberty positive_unate, simulated negative_unate); the held-out figures cannot see it (they equal the clean run's) |
| (f) pin capacitance in fF under the pF unit | `writer_pincap_in_ff.patch`: `views.liberty._pin_lines` writes `capacitance` x 1e3 | `pincap.NAND2_X1.A` (+99899.94 %); the header comparison passes |

The values are from `PARTIVOLT_JOBS=2 .venv/bin/python -m pytest tests/test_planted.py
tests/test_metal_r.py tests/test_cells.py` at a31e0ae (every test passed).

### Edits of the finished Liberty (they test the comparators)

Each is a text transform of the real Liberty (`tests/liberty_faults.py`), so it parses, lints and reads
in OpenSTA: it must be caught by a value past its bound, on that arc. Ids `fault.liberty_text_*`.

| fault | transform | caught by | why it is caught |
|---|---|---|---|
| a table scaled by 2 | `scale_table(NAND2_X1, A, cell_fall, 2)` | `heldout.NAND2_X1.A->Y.cell_fall` (+100 %), `kitref.NAND2_X1.A->Y.cell_fall` (median +107 %) | 100 % error is 20 times the allowance; the median against the kit moves by the same factor |
| rise and fall swapped | `swap_rise_fall(NAND2_X1, B)` | `heldout.NAND2_X1.B->Y.*` (worst: fall_transition +41 %) | NAND2's pull-up (two parallel PMOS) and pull-down (two series NMOS) differ by far more than 5 % |
| a wrong timing_sense | `set_timing_sense(BUF_X1, A, negative_unate)` | `sense.BUF_X1.A->X` | the simulated output rises by 1.80 V when A rises. The held-out figures cannot see it (OpenSTA pairs the other input edge with the same table, and both input edges have the same slew): the sense figure is the gate for it |
| the min reported for the max (pin) | `set_pin_capacitance(NAND2_X1, A, C x min/max)`: A's capacitance as measured with B = 0 | `pincap.NAND2_X1.A` (-31 %) | with B = 0 the output cannot swing and the Miller charge is missing; the gate compares with the largest side state |
| the min reported for the max (tables) | `min_over_pins(NAND2_X1, [A, B])`: the faster of A and B written for both | `heldout.NAND2_X1.B->Y.*` (worst: cell_rise -25 %) | B (next to ground) is up to 25 % slower than A for a rising output at small loads |

## Each limit on both sides

Every bound above is a constant of `partivolt.acceptance` (`TIMING_REL`, `TIMING_ABS_PS`,
`PIN_CAP_REL`, `KIT_MEDIAN_REL`, `LOGIC_MARGIN_VDD`); `tests/test_acceptance.py` compares each
with the specification's value, so widening one fails CI.

`tests/test_validation.py` moves a value to the bound times (1 - 1e-3), which must pass, and
times (1 + 1e-3), which must fail, too fast and too slow, each through the gate's own comparator
(`bounds.worst_timing`, `validate.pin_cap_verdict`, `bounds.median_relative`, `logic.check_function`,
`logic.check_sense`): held-out delay and transition of INV_X1 and NAND2_X1 B at their largest
|simulated value| (the 5 % regime; the test asserts it lies above 40 ps, where 5 % is the larger:
320 to 733 ps at tt_025C_1v80) and smallest (the 2 ps regime; asserted below 40 ps: 12.6 to 32.7 ps),
pin capacitance (+/- 10 %), the kit median (+/- 25 %), the logic levels (0.9 and 0.1 VDD) and
the sense swing (0.9 VDD). Each just-past case goes through `unmet.check_past_limit` and appears
in the report with the value that failed it.

## The SPEF played back

OpenSTA grounds the SPEF's coupling caps, and the SPEF's C check (`views.speccheck.spef_capacitance_mismatches`)
sums them per line and per pair: neither can see where a coupling cap sits, nor which nodes an R joins.
A SPEF whose every coupling cap joins line k's node i to its neighbour's node S - i (the mirror image along
the line) passes both. The SPEF's RC network is therefore played back in ngspice against the full run's
bus, node by node (`partivolt.validate.spef_playback`, deck `decks/spef_playback.sp`; figure
`<corner>/views.spef.playback`, `tests/test_spef_playback.py`).

**What it compares.** The SPEF is read from its text alone (`validate.spefread`, sharing nothing with the
writer): the header's `*T_UNIT`, `*C_UNIT`, `*R_UNIT`, `*L_UNIT`, `*NAME_MAP`, `*PORTS`, and each
`*D_NET` with its `*CONN` pins, `*CAP` entries (two fields to ground, three a coupling) and `*RES`
entries. Each bus net becomes R and C elements between the nodes the SPEF names; a coupling is one
capacitor between its two nodes, listed, as IEEE 1481 has it, in both its nets' `*CAP` with the same
value. Beside it in the same deck is the full run's bus (`wrtp.netlist.bus_body` of the wire model at
the corner, with the same section count; its own netlist, not built from the SPEF). Both are driven alike:
an ideal ramp of the SDC input transition (50 ps, 0 to 100 %) through 100 ohm into each line's driver
pin, the SDC output load (5 fF) on each receiver pin, each line rising alone in turn while the others
are held low (a quiet victim under one aggressor, and each line switching with its neighbours quiet).
The network is linear, so these N edges fix its response to every pattern of edges. The figure of
line k is the largest |v_SPEF - v_full| over its SPEF nodes (driver pin, `bus<k>:<i>`, receiver pin)
and over the whole run, as a fraction of VDD, against the full run's node at the same place on the
same line; a node's place is read from its name (the `*CONN` driver pin is node 0, the receiver pin
node S, `bus<k>:<i>` node i). The 100 ohm source is stronger than the wire (a line's own R is 195 to
690 ohm at the corners): a quiet line is held at its driver pin and free at its far end, so a cap moved
along the line moves the node waveforms (the mirrored coupling at tt_025C_1v80: 1.27 % of VDD at
100 ohm, 0.79 % at 300 ohm, the latter tried once outside the tests, `playback(..., r_source=300)` at
commit 93f09c0).

**The full run's bus without its inductance.** The SPEF carries R and C only (its header says so; STA
does not use L). Against the full run with its L and mutual inductance, the SPEF as written is 0.53 to
1.25 % of VDD away at the six corners, and its mirrored coupling 1.63 to 3.59 %: the bus's L moves
the nodes by as much as a misplaced cap, and under the specification's 2 % of VDD (WR-TP's glitch bound
against the full run) the mirror would pass at tt_025C_1v80, ff_n40C_1v95 and ff_100C_1v95 (tried once
outside the tests, `spef_playback.playback(..., inductance=True)` at commit 93f09c0). The playback
therefore takes the full run's bus as its RC network (`bus_body(model, inductance=False)`: each section
its R, no L, no mutual), what the SPEF claims to be.

**Bound.** `acceptance.SPEF_PLAYBACK_VDD`, 0.1 % of VDD: the SPEF's C and R checks' own bound
(`SPEF_C_REL`, `RT_REL`, both 1e-3) taken of VDD. The SPEF and the full run's RC network are the same
numbers apart from the SPEF's 6-digit rounding, as the C check's bound says; a SPEF whose every C, or
every R, is 1e-3 x (1 - 1e-2) off, which those checks pass, moves a node by at most 0.027 % (C) and
0.025 % (R) of VDD (`views.spef.playback.{c,r}_{high,low}.inside` at every corner), so the playback
refuses no SPEF for values those checks accept. What it refuses is placement.

| corner | as written | mirrored coupling (planted) |
|---|---|---|
| tt_025C_1v80 | 1.85e-05 % | 1.27 % |
| tt_100C_1v80 | 2.05e-05 % | 1.68 % |
| ss_n40C_1v60 | 8.96e-06 % | 1.92 % |
| ss_100C_1v60 | 1.05e-05 % | 3.35 % |
| ff_n40C_1v95 | 4.64e-05 % | 0.544 % |
| ff_100C_1v95 | 2.44e-05 % | 1.02 % |

(largest |dv| of VDD over every line and node; bound 0.1 %). At tt_025C_1v80 the other misplacements,
made in the written SPEF's text with every line's ground C, every pair's total coupling and every R
kept (`test_misplaced_coupling_and_r_are_caught`): the coupling to the neighbour's node i+1, 1.74 %;
line 1's coupling to line 3 instead of line 2, 14.3 %; ground and coupling C swapped at node 5 of
line 1, 0.703 %; line 2's R joining nodes 3-5 and 5-4, 2.37 %. The writer's own i+1 fault lists pairs
that the other net does not and is refused before any simulation ("listed in *D_NET bus1 only"). A
SPEF whose header states coupling x 1.313 over caps of x 1.3 is 0.245 % off. Values from
`PARTIVOLT_JOBS=2 .venv/bin/python -m pytest tests/test_spef_playback.py` at commit 93f09c0 (every test
passed).

**Gate cases.** The comparator (`spef_playback.judge`) with one node of one line moved by the bound
x (1 - 1e-2) and x (1 + 1e-2), above and below the full run's: just inside passes, just past fails on
that line alone, for each of the four lines. A SPEF the playback cannot read fails in one line
(`SpefReadError`), and the main job counts it as not met: a bus net with no `*RES`, an unparsed line,
a node not on its net, a node with no place on the line, a node not joined to the driver by `*RES`,
no `*C_UNIT` before the first net, a value triplet, a missing bus net, a coupling whose two listings
disagree, a missing file.

**Where it runs.** At every corner the suite runs (above), and in the main job on every SPEF a corner
publishes (the SPEF of the views and the crosstalk max and min SPEFs, each against the full run's bus
with its coupling x the factor its header states): a SPEF past the bound is not met and nothing is
published.

**What it cannot see.** The bus's inductance (not in the SPEF). The wire model itself: the reference is
the same model the SPEF is written from (the model's C and R are checked against extraction and the
kit's resistor elsewhere). A SPEF node is compared only where the SPEF has one: a SPEF with fewer nodes
than the full run's sections is compared at those it has. Nets other than the bus lines (the
cell-to-cell nets, 0 ohm, no C) are read but not played. A misplacement that moves no node by more than
0.1 % of VDD passes (none of the cases above comes within 5 x of it). The place of a node is read from
the project's names (`bus<k>:<i>`); a SPEF numbering its inner nodes otherwise is refused, not
compared.

## The kit's floor

Our kit-median figures (`kitref.*`) compare our tables with the kit's. Part of every such figure is
not ours: the kit's own cells, simulated here with the kit's own models, do not reproduce the kit's
own tables. The floor measures that part, arc by arc and entry by entry, at every corner
(`partivolt.validate.kitfloor`, `partivolt.layout.cellext`; tests: `tests/test_kitfloor.py`).

What is compared. Each kit cell a standard-Vt cell of ours names in cells.toml (`inv_1`, `inv_4`,
`nand2_1`, `nor2_1`, `buf_1`), from two netlists:

- its shipped netlist: the subcircuit cut from the kit's SPICE library (`libs.ref/sky130_fd_sc_hd/spice`),
  no parasitics;
- its layout (`libs.ref/sky130_fd_sc_hd/mag/<cell>.mag`) extracted by Magic in batch
  (`layout/cellext.tcl`: `load`, `extract all`, `ext2spice lvs`, then `ext2spice cthresh 0`, which
  `lvs` resets, `ext2spice -o`): its transistors with junctions and its parasitic capacitors
  (inv_1: 15, 0.01 to 0.34 fF). Magic exits 0 whatever happens: a missing .mag is refused before
  Magic runs, and the netlist must hold the subcircuit (with ports), a transistor and a capacitor,
  else the run fails naming what is missing. Its ports must be our counterpart's pins and supplies,
  and its transistors (model and total width) those of the shipped netlist.

How. Each netlist runs through our own characteriser: `char_arc.sp` written by
`nldm.write_arc_deck` and read by `nldm.read_arc`, the kit cell instantiated in its own port order,
with the arcs, side inputs and function of our cell that names it, on exactly that cell's grid at
the corner (`nldm.cell_grid`: the full grid at the default corner, the spec's sample elsewhere, as
CI builds ours; loads times its drive), one deck an arc with the whole grid in its `.control` loop,
all decks of a corner in one parallel batch. The kit cell has no entry in the drive measurement: its
windows are our counterpart's window rule times `KIT_WINDOW` = 1.5. The kit's cells have the hvt
PMOS and, from their layouts, wiring capacitance: with the counterpart's window (measured while our
cells still had the kit's widths) their rising outputs ended 0.5 to 0.8 % of VDD from the rail at
the ss corners (past the settle tolerance); at 1.5 x the worst point of every arc ends 0.05 % of VDD
away at ss_n40C_1v60, and the settle check proves every window.
The floor's tables are then judged against the kit's own tables by the comparator our cells face
(`kitref.compare_arc`: our points inside the kit's range, bilinear in the kit's table, median
|error|, bound 25 %).

| figure id (at a corner: `<corner>/<id>`) | compares | bound |
|---|---|---|
| `kitfloor.<kit cell>.<pin>-><out>.<entry>` | the shipped netlist's tables against the kit's | median \|error\| 25 % |
| `kitfloor.<kit cell>_layout.<pin>-><out>.<entry>` | the extracted layout's tables against the kit's | median \|error\| 25 % |
| `kitfloor_heldout.<kit cell>[_layout].<pin>-><out>.<entry>` | the floor's tables (OpenSTA `report_dcalc` on a one-cell Liberty written by `views/liberty.py` in the run folder) against the same netlist in `val_arc.sp` at 10 held-out points (`heldout.held_out_points` inside the floor's table, the spec's seed, keyed by the kit cell's name) | worst 5 % or 2 ps (`bounds.worst_timing`) |

`<kit cell>` is the kit's name without `sky130_fd_sc_hd__`; entries `cell_rise`, `cell_fall`,
`rise_transition`, `fall_transition`. A `kitfloor` figure past 25 % is the kit's own table against
the kit's own cell: a find in the kit's Liberty, which we cannot touch, so it stands on `unmet.toml`
with its measured value. The held-out check is the floor's own and stands nowhere but in the tests.
Wherever a kit-median figure of ours is checked (`tests/test_validation.py`), the floor of the same
arc and entry is printed beside it in its measured text (`...; kit floor inv_1: 19.69 % (signed
+19.69 %), layout 26.57 % (signed +26.57 %)`), and reports/corners.md and reports/cells.md show it
beside each kit median.

Planted and limit cases (`tests/test_kitfloor.py`): the .mag removed (refused, naming it); a layout
with nothing drawn (Magic writes no netlist: the run fails naming it); a layout without its
transistor layers (a netlist of wiring and capacitors: fails, "no transistor"); an extracted netlist
without its capacitors or its `.subckt` (fails naming each); another cell's layout under inv_1's name
(ports and transistors refused); one floor table (nand2_1 B cell_fall) times 2 in a copy of its
Liberty (exactly that arc's held-out figure fails). The comparators' limits on both sides are the
ones `tests/test_validation.py` already exercises (`bounds.worst_timing`, `bounds.median_relative`).

### The floor at every corner

Each cell: median |error| of the shipped netlist's table / of the extracted layout's table, in %,
with the signed median in brackets (simulation / the kit's table - 1: + means the kit's cell,
simulated here, is slower than its table); `*` past 25 % (on `unmet.toml`). Written by
`.venv/bin/python scripts/floor_table.py out/tests/latest/figures.jsonl` from the test session
`pytest -q -p no:cacheprovider -ra --durations=40 tests` at commit b7d744b (grids of 9 slews x 10
loads at the default corner, 9 x 9 elsewhere, loads times the drive).

#### tt_025C_1v80 (90 points a table)

| kit cell, arc | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| inv_1 A->Y | 19.1 (+19.1) / 26.6* (+26.6) | 13.9 (-13.9) / 3.7 (-3.7) | 9.7 (+4.3) / 14.9 (+14.9) | 7.2 (-7.2) / 3.5 (+1.5) |
| inv_4 A->Y | 3.6 (-0.5) / 2.6 (+2.6) | 7.3 (-7.0) / 5.3 (+1.5) | 4.2 (-4.2) / 1.6 (+0.8) | 9.1 (-9.1) / 3.4 (-2.3) |
| nand2_1 A->Y | 10.4 (+10.2) / 18.3 (+18.3) | 5.6 (-4.5) / 6.5 (+6.3) | 7.3 (+1.6) / 11.8 (+11.8) | 3.9 (-1.2) / 7.7 (+7.7) |
| nand2_1 B->Y | 10.0 (+9.9) / 18.2 (+18.2) | 6.7 (-6.7) / 4.4 (+4.2) | 7.0 (+2.0) / 13.6 (+13.6) | 4.0 (-2.1) / 6.5 (+6.5) |
| nor2_1 A->Y | 11.0 (+10.2) / 19.0 (+19.0) | 9.7 (-9.7) / 1.6 (-0.5) | 9.4 (+5.6) / 23.6 (+23.6) | 6.3 (-6.3) / 1.6 (+0.4) |
| nor2_1 B->Y | 12.2 (+11.7) / 22.7 (+22.7) | 9.7 (-9.7) / 1.8 (+0.1) | 10.8 (+4.8) / 21.5 (+21.5) | 5.2 (-5.2) / 2.5 (+2.0) |
| buf_1 A->X | 13.8 (-13.2) / 10.9 (+10.9) | 7.2 (-7.2) / 11.7 (+11.7) | 11.4 (+1.8) / 15.8 (+15.8) | 14.6 (-14.6) / 2.1 (+2.1) |

#### tt_100C_1v80 (81 points a table)

| kit cell, arc | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| inv_1 A->Y | 19.7 (+19.7) / 25.1* (+25.1) | 13.5 (-13.5) / 4.8 (-4.8) | 8.3 (+5.2) / 12.7 (+12.7) | 7.7 (-7.7) / 2.8 (-0.1) |
| inv_4 A->Y | 3.1 (-1.7) / 3.0 (+2.8) | 6.8 (-6.8) / 4.1 (+0.4) | 4.8 (-4.8) / 1.7 (-0.8) | 8.1 (-8.1) / 3.3 (-3.3) |
| nand2_1 A->Y | 11.5 (+11.3) / 17.4 (+17.4) | 5.2 (-5.0) / 4.9 (+4.7) | 5.7 (+2.7) / 11.3 (+11.3) | 3.6 (-1.8) / 6.1 (+6.1) |
| nand2_1 B->Y | 10.7 (+10.7) / 17.4 (+17.4) | 7.3 (-7.3) / 3.6 (+3.1) | 5.5 (+3.1) / 11.3 (+11.3) | 3.6 (-2.7) / 5.2 (+5.2) |
| nor2_1 A->Y | 11.5 (+10.9) / 18.5 (+18.5) | 9.4 (-9.4) / 1.8 (-1.3) | 7.7 (+6.2) / 20.6 (+20.6) | 5.7 (-5.7) / 1.2 (-0.4) |
| nor2_1 B->Y | 12.0 (+11.7) / 21.0 (+21.0) | 9.2 (-9.2) / 1.6 (-0.5) | 8.5 (+6.4) / 18.9 (+18.9) | 5.3 (-5.3) / 1.7 (+1.1) |
| buf_1 A->X | 13.2 (-13.2) / 8.1 (+8.1) | 11.1 (-11.1) / 7.7 (+7.7) | 7.3 (-1.5) / 9.4 (+9.4) | 12.7 (-12.7) / 1.2 (+1.2) |

#### ss_n40C_1v60 (81 points a table)

| kit cell, arc | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| inv_1 A->Y | 13.0 (+12.8) / 19.8 (+19.8) | 21.2 (-21.2) / 13.8 (-13.8) | 11.7 (+0.9) / 22.3 (+22.3) | 14.7 (-14.7) / 7.8 (-7.8) |
| inv_4 A->Y | 9.8 (-9.8) / 7.3 (-6.9) | 18.9 (-18.9) / 15.7 (-15.7) | 15.6 (-15.6) / 11.6 (-11.6) | 14.2 (-14.2) / 10.7 (-10.7) |
| nand2_1 A->Y | 4.2 (+2.0) / 5.8 (+5.8) | 21.3 (-21.3) / 15.2 (-15.2) | 8.5 (-8.5) / 4.5 (+4.1) | 18.6 (-18.6) / 11.8 (-11.8) |
| nand2_1 B->Y | 4.1 (+1.7) / 6.7 (+6.7) | 22.5 (-22.5) / 15.7 (-15.7) | 7.0 (-7.0) / 5.8 (+5.8) | 18.9 (-18.9) / 11.7 (-11.7) |
| nor2_1 A->Y | 4.7 (+0.9) / 7.2 (+7.2) | 20.6 (-20.6) / 13.6 (-13.6) | 7.1 (-4.3) / 9.6 (+9.6) | 14.7 (-14.7) / 8.1 (-8.1) |
| nor2_1 B->Y | 5.9 (+3.5) / 9.8 (+9.8) | 20.3 (-20.3) / 12.5 (-12.5) | 7.9 (-5.5) / 9.5 (+9.5) | 12.5 (-12.5) / 7.1 (-7.1) |
| buf_1 A->X | 21.9 (-21.9) / 5.4 (-5.4) | 19.9 (-19.9) / 4.9 (-4.0) | 9.3 (-9.3) / 0.9 (+0.8) | 25.2* (-25.2) / 13.7 (-13.7) |

#### ss_100C_1v60 (81 points a table)

| kit cell, arc | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| inv_1 A->Y | 14.2 (+14.0) / 18.0 (+18.0) | 27.6* (-27.6) / 20.8 (-20.8) | 8.1 (-1.7) / 12.0 (+12.0) | 21.8 (-21.8) / 16.5 (-16.5) |
| inv_4 A->Y | 9.6 (-9.6) / 8.6 (-6.5) | 23.0 (-23.0) / 19.5 (-19.5) | 14.1 (-14.1) / 11.4 (-11.4) | 19.7 (-19.7) / 16.8 (-16.8) |
| nand2_1 A->Y | 5.4 (+1.1) / 4.2 (+4.2) | 26.9* (-26.9) / 20.8 (-20.8) | 7.4 (-7.4) / 3.2 (+2.7) | 24.0 (-24.0) / 17.9 (-17.9) |
| nand2_1 B->Y | 5.0 (+1.4) / 5.3 (+5.3) | 28.8* (-28.8) / 21.4 (-21.4) | 6.4 (-6.4) / 3.9 (+3.7) | 24.4 (-24.4) / 18.3 (-18.3) |
| nor2_1 A->Y | 5.2 (+0.4) / 6.3 (+6.3) | 25.5* (-25.5) / 19.0 (-19.0) | 5.7 (-4.8) / 7.0 (+7.0) | 21.1 (-21.1) / 15.3 (-15.3) |
| nor2_1 B->Y | 5.9 (+2.6) / 7.5 (+7.5) | 25.7* (-25.7) / 18.2 (-18.2) | 5.5 (-4.9) / 6.7 (+6.7) | 18.9 (-18.9) / 13.9 (-13.9) |
| buf_1 A->X | 25.6* (-25.6) / 7.6 (-7.6) | 21.4 (-21.4) / 6.5 (-6.0) | 8.9 (-8.9) / 1.6 (+1.4) | 27.3* (-27.3) / 17.0 (-17.0) |

#### ff_n40C_1v95 (81 points a table)

| kit cell, arc | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| inv_1 A->Y | 23.4 (+23.4) / 29.9* (+29.9) | 10.6 (+1.2) / 14.9 (+6.7) | 21.7 (+21.7) / 29.2* (+29.2) | 4.6 (-4.6) / 2.2 (+1.1) |
| inv_4 A->Y | 7.1 (+4.4) / 9.7 (+9.7) | 15.0 (-4.1) / 21.7 (+1.0) | 9.5 (+9.5) / 14.8 (+14.8) | 7.5 (-7.5) / 2.8 (-2.8) |
| nand2_1 A->Y | 14.8 (+14.8) / 22.9 (+22.9) | 18.9 (+13.5) / 30.3* (+19.2) | 17.9 (+17.9) / 25.9* (+25.9) | 5.6 (+4.3) / 11.5 (+11.5) |
| nand2_1 B->Y | 15.3 (+15.3) / 22.3 (+22.3) | 13.1 (+10.4) / 19.6 (+14.0) | 18.9 (+18.9) / 28.8* (+28.8) | 4.2 (+1.4) / 6.6 (+6.6) |
| nor2_1 A->Y | 18.4 (+18.4) / 28.1* (+28.1) | 14.4 (+1.6) / 20.6 (+7.6) | 22.0 (+22.0) / 39.4* (+39.4) | 4.3 (-4.3) / 2.0 (+1.9) |
| nor2_1 B->Y | 18.1 (+18.1) / 27.3* (+27.3) | 14.8 (+1.0) / 23.6 (+6.9) | 21.5 (+21.5) / 36.8* (+36.8) | 3.9 (-3.9) / 2.2 (+2.1) |
| buf_1 A->X | 21.3 (+13.4) / 35.2* (+31.1) | 3.9 (-3.9) / 13.8 (+13.8) | 16.0 (+16.0) / 29.3* (+29.3) | 6.5 (-6.5) / 7.8 (+7.8) |

#### ff_100C_1v95 (81 points a table)

| kit cell, arc | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| inv_1 A->Y | 29.9* (+29.9) / 38.7* (+38.7) | 7.7 (-2.8) / 9.6 (+9.3) | 23.5 (+23.5) / 32.6* (+32.6) | 6.5 (-6.5) / 1.4 (-0.5) |
| inv_4 A->Y | 11.8 (+9.1) / 15.5 (+15.5) | 14.8 (-1.6) / 18.3 (+3.7) | 10.6 (+10.6) / 15.2 (+15.2) | 7.7 (-7.7) / 3.6 (-3.6) |
| nand2_1 A->Y | 21.7 (+21.7) / 31.2* (+31.2) | 14.7 (+14.5) / 25.2* (+22.5) | 20.7 (+20.7) / 29.6* (+29.6) | 5.6 (+2.7) / 11.1 (+11.1) |
| nand2_1 B->Y | 21.6 (+21.6) / 31.2* (+31.2) | 12.4 (+11.8) / 19.2 (+16.5) | 21.6 (+21.6) / 30.0* (+30.0) | 5.9 (+0.8) / 9.4 (+9.4) |
| nor2_1 A->Y | 21.4 (+21.4) / 34.5* (+34.5) | 10.6 (+2.3) / 16.6 (+9.8) | 21.7 (+21.7) / 36.1* (+36.1) | 5.9 (-5.9) / 1.7 (-0.3) |
| nor2_1 B->Y | 19.7 (+19.7) / 30.2* (+30.2) | 10.7 (+0.9) / 19.6 (+7.8) | 21.1 (+21.1) / 34.9* (+34.9) | 4.8 (-4.8) / 1.2 (+0.9) |
| buf_1 A->X | 15.0 (+14.9) / 36.0* (+35.9) | 3.7 (-3.7) / 14.4 (+14.4) | 15.8 (+15.8) / 30.1* (+30.1) | 5.0 (-2.6) / 10.5 (+10.5) |


What it says. The floor is not small and not one-signed: at tt the shipped inv_1 netlist runs
19 % slower than its cell_rise table and its layout 27 %; at ss_100C_1v60 the shipped netlists'
falling outputs (cell_fall, fall_transition) are 19 to 29 % faster than their tables (the extracted
layouts 14 to 21 %); at the ff corners the rising outputs (cell_rise, rise_transition) are slower
than their tables, inv_4's by 9 to 16 %, the others' by 15 to 39 % (35 figures past 25 % over the
six corners, 26 of them from the extracted layouts). In every one of the 168 (corner, arc, entry)
pairs the extracted layout's signed median lies above the shipped netlist's (its parasitic
capacitors, and junction areas the shipped netlist does not state), by 2.7 to 24.1 points. A kit
median of ours near one of these is as close to the kit's tables as the kit's own cells come.

The floor's held-out check, worst figure a corner (the same session):

| corner | worst floor held-out (of the allowance) | figures past it |
|---|---|---|
| tt_025C_1v80 | nor2_1.B->Y.cell_fall: -6.62 % (-1.69 ps of 25.53 ps) at (0.5372 ns, 0.0008783 pF), 0.85 of the allowance | none |
| tt_100C_1v80 | inv_1.A->Y.cell_fall: -3.53 % (-5.12 ps of 145.20 ps) at (0.2776 ns, 0.01455 pF), 0.71 of the allowance | none |
| ss_n40C_1v60 | nor2_1.B->Y.fall_transition: +2.58 % (+3.82 ps of 148.13 ps) at (0.2219 ns, 0.02639 pF), 0.52 of the allowance | none |
| ss_100C_1v60 | inv_4.A->Y.cell_fall: -3.23 % (-2.68 ps of 82.95 ps) at (0.527 ns, 0.004568 pF), 0.65 of the allowance | none |
| ff_n40C_1v95 | inv_4_layout.A->Y.cell_fall: -5.66 % (-1.65 ps of 29.18 ps) at (0.4651 ns, 0.01478 pF), 0.83 of the allowance | none |
| ff_100C_1v95 | nor2_1_layout.B->Y.cell_fall: -5.47 % (-1.53 ps of 27.93 ps) at (0.482 ns, 0.002446 pF), 0.76 of the allowance | none |

Before the loads 0.003 and 0.0065 pF a unit of drive were added to the spec's grid, inv_4's
cell_fall, both netlists, missed this check at tt_025C_1v80, ff_n40C_1v95 and ff_100C_1v95 (1.00 to
1.26 of the allowance, 2.0 to 2.5 ps at 22 to 36 ps): the table's bilinear interpolation between the
X4 loads 0.008 and 0.018 pF, not the simulation (`char_arc.sp` at the held-out point gave 21.90 ps
where `val_arc.sp` gave 21.92 ps, the grid's four corners 19.7 ps). Those points chose the added
loads (docs/characterisation.md), so at those three corners this check is no longer a fresh one.

Cost: `tests/test_kitfloor.py` alone, all six corners, took 10 min 2 s wall on 2 cores (`taskset -c
0,1 .venv/bin/python -m pytest -q tests/test_kitfloor.py -p no:cacheprovider` at commit 0852418 with
the floor on top, on the grid before the two added loads; the machine shared with other jobs, load 2
to 4), most of it 14 characterisation decks and 14 held-out decks a corner; in the session above the
floor's setup took 41 to 78 s a corner on 6 cores; Magic extracts the five layouts in about 2 s
once a session. In the whole suite the floor is built once a corner and shared with `tests/test_validation.py`, and the drive
measurement with every other test.

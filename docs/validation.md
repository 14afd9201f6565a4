# Validation of the written Liberty

What each gate on the Liberty compares, its bound, and why it catches each planted fault.
Code: `partivolt.checks.sta`, `partivolt.checks.yosys`, `partivolt.validate`; decks:
`src/partivolt/decks/val_*.sp`; tests: `tests/test_sta_yosys.py`, `tests/test_validation.py`.

Validation never reuses the characteriser's deck, measurements or pin-capacitance method: it
has its own decks, measures each threshold crossing on its own (`meas ... when`) and forms delay
and transition in Python, finds capacitance by AC small signal instead of a transient charge,
and evaluates `function` with liberty-parser's boolean parser instead of the writer's.
Simulations run once a session (`validate.simulate_references`) and do not depend on the
Liberty's values, so every planted fault is judged against the same references
(`validate.figures(lib, refs, ...)`).

## Read gates

| gate | compares | fails on |
|---|---|---|
| OpenSTA read (`sta.read_check`) | `read_liberty` of every Liberty; with a design: `read_verilog`, `link_design`, `read_spef`, `read_sdc`, `check_setup -verbose`, `report_parasitic_annotation` | any `Warning`/`Error` line, any non-zero exit (a `function` naming an unknown pin warns, then segfaults: exit 139), a script that did not finish, any unannotated or partially unannotated driver |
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
| `heldout.<cell>.<pin>-><out>.<entry>` | OpenSTA's delay (`cell_rise`, `cell_fall`) and output transition (`rise_transition`, `fall_transition`) from `report_dcalc` on a one-instance netlist, against ngspice (`val_arc.sp`) at 10 held-out points a cell | worst point within 5 % or 2 ps, the larger | the brief's; 2 ps covers the smallest values, where 5 % is under a picosecond |
| `sense.<cell>.<pin>-><out>` | the Liberty's `timing_sense` against the simulated output change when the input rises (from the same transients) | equal; a swing of at least 90 % VDD in the same direction at every point, else `non_unate` | a direction is right or wrong |
| `function.<cell>.<out>` | DC operating point at every input combination (`val_dc.sp`) against the Liberty `function` evaluated in Python | every row: output > 0.9 VDD for 1, < 0.1 VDD for 0 | a row between the levels is not a logic value |
| `pincap.<cell>.<pin>` | every capacitance attribute of the pin (`capacitance`, `rise_capacitance`, `fall_capacitance`) against the AC value of the largest side state | within 10 % | the brief's; the two methods agree to 0.1 to 0.9 % |
| `kitref.<cell>.<pin>-><out>.<entry>` | a standard-Vt cell's table values against the kit cell cells.toml names (`inv_1`, `inv_4`, `nand2_1`, `nor2_1`, `buf_1`; bilinear, at our points inside the kit's range) | median \|error\| within 25 % | TOOLS.md: the kit's own netlists reach 9 to 14 % median against its tables |
| `lvtref.<cell>.<pin>-><out>.<entry>` | an lvt cell's table (OpenSTA at its held-out points) against its standard-Vt twin simulated there (the same devices with standard-Vt models; the kit has no lvt cells) | median lvt / twin inside its entry type's range (`acceptance.LVT_TWIN_RATIO`) | the measured speed-up's direction and range (docs/cells.md); each range leaves out a table x 2 or / 2 |
| `devices.<cell>` | the committed netlist the characteriser reads against the cell's device table (cells.toml), device by device as LVS compares properties | no mismatch | a netlist is the declared one or it is not |

Every reference simulation (held-out, truth table, pin capacitance, twin) runs a netlist written
from the device table into its run folder (`char.cells.reference_netlist`), never the committed
netlist the characteriser reads: a fault in that netlist shows as a figure past its bound.

### Held-out points

`held_out_points` draws log-uniformly inside the Liberty's own table range, seeded by the
spec's `characterisation.seed` and the cell name (crc32), and rejects a point whose slew or load
lies within 5 % of any index: every point is interpolated by OpenSTA in both directions.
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

### In the pipeline (issue 6)

Each is planted where the bug would live (pytest's monkeypatch of that one function, or a faulted
copy of the netlist), the real pipeline runs on from there to its end with no error, and a named
figure fails while the same figure passes in the clean run (`tests/test_planted.py`,
`tests/test_cells.py`, `tests/test_metal_r.py`; reports/cells.md has the values):

| fault | planted in | caught by |
|---|---|---|
| (a) one neighbour's coupling term with its sign flipped | the WR-TP update (`wrtp.relax.coupling_ratios`) | `wrtp.single.line1.rise.glitch`: the quiet line's glitch changes polarity (+820 mV against 36 mV) |
| (b) metal tc x 1000 | the wire model's resistor (`wire.model.kit_resistor`) | `wire.r_t.nom.n40C` (2.8e4 % against 0.1 %) |
| (c) one NAND2 pull-down L doubled | the committed netlist the characteriser reads (XMNB l 0.15 -> 0.3) | `devices.NAND2_X1`, and past that gate `heldout.NAND2_X1.{A,B}->Y.{cell_fall,fall_transition}` (up to 5.65 of the allowance); the kit median stays under 25 % |
| (d) rise and fall swapped | the characteriser's reading of the NAND2 A arc (`char.nldm.read_arc`) | `heldout.NAND2_X1.A->Y.*` (cell_rise 4.33 of the allowance) |
| (e) pin capacitance in fF under the pF unit | the Liberty writer | `pincap.NAND2_X1.A` (+99899 %); the header comparison alone passes |
| (f) a wrong timing sense | the characteriser's TimingArc of NAND2 A | `sense.NAND2_X1.A->Y` |

### Edits of the finished Liberty (they test the comparators)

Each is a text transform of the real Liberty (`validate.faults`), so it parses, lints and reads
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
with the brief's value, so widening one fails CI.

`tests/test_validation.py` moves a value to the bound times (1 - 1e-3), which must pass, and
times (1 + 1e-3), which must fail, too fast and too slow, each through the gate's own comparator
(`bounds.worst_timing`, `validate.pin_cap_verdict`, `bounds.median_relative`, `logic.check_function`,
`logic.check_sense`): held-out delay and transition of INV_X1 and NAND2_X1 B at their largest
|simulated value| (the 5 % regime; the test asserts it lies above 40 ps, where 5 % is the larger:
320 to 733 ps at tt_025C_1v80) and smallest (the 2 ps regime; asserted below 40 ps: 12.6 to 32.7 ps),
pin capacitance (+/- 10 %), the kit median (+/- 25 %), the logic levels (0.9 and 0.1 VDD) and
the sense swing (0.9 VDD). Each just-past case goes through `unmet.check_past_limit` and appears
in the report with the value that failed it.

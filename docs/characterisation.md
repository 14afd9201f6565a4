# Characterisation and the Liberty

How Partivolt turns its own cells into a Liberty library at a named corner, every number from
its own ngspice runs. Code: `src/partivolt/char/`, deck `src/partivolt/decks/char_arc.sp`,
writer `src/partivolt/views/liberty.py`, lint `src/partivolt/views/liberty_lint.py`.

```python
from partivolt.char import build_library, characterise
path = build_library(kit, spec, corner)            # <run folder>/<corner>/partivolt_<corner>.lib, linted
model = characterise(kit, spec, corner, workdir)   # LibraryModel (plain dataclasses)
```
`python -m partivolt.char [corner] [--sample]` builds it from the command line; `--sample`
also refreshes the committed `samples/partivolt_<corner>.lib` (a test fails if it is stale).

## Cells

Ten cells, each declared once in `cells.toml` (function, arcs with their side inputs, footprint,
reference and device table) and committed as one SPICE subcircuit a file in `tests/cases/`, pins
named as the kit's hd cells name theirs: INV_X1, INV_X4, NAND2_X1, NOR2_X1, BUF_X1 from
`nfet_01v8` / `pfet_01v8`, and the same five in lvt (`*_LVT`). docs/cells.md gives the sizes and
why, the junctions, the device check against the table, and each cell's references.

- Arcs and side inputs (`partivolt.char.cells`): one arc an input, the other inputs at the value
  that lets it through (NAND2: the other input at 1; NOR2: at 0). The description checks that the
  side values sensitise the arc under the function. The timing sense is derived from the function
  alone (`partivolt.char.logic.timing_sense`, over every value of the other inputs); a simulation
  check of it lives elsewhere (`sense.*` figures).
- The library build checks every committed netlist against its device table before it simulates
  anything, and refuses one that disagrees (`build_library`).

## One deck an arc

`char_arc.sp` is rendered once an arc (14 decks for the ten cells), each in its own
run folder with the kit's process section written out as `models.spice`
(`Kit.write_section`; never `.lib` of the combined file), `.temp` = the corner's temperature,
supplies at the corner's VDD. One ngspice process runs the whole grid of the spec
(`[characterisation]` slews in ns, loads in pF): two `foreach` loops `alterparam` the ramps,
the load and the window, `reset`, rerun `tran` and `meas`. Each point has a rising and a
falling input edge, so one deck gives all four tables of its arc (cell_rise, cell_fall,
rise_transition, fall_transition) and both input capacitances. The decks run in parallel
(`run_many`, `PARTIVOLT_JOBS`), one thread each.

- Drive: an ideal ramp (the kit's header has `driver_model : ramp`). A Liberty slew s
  (index_1) is a time of s x `slew_derate_from_library` between the header's slew thresholds,
  so the 0-100 % ramp lasts s x derate / (upper - lower): s / 0.6 with the kit's 20/80 and 1.0.
  A measured output time between thresholds t is written as t / derate.
- Thresholds: `Thresholds.from_header(kit.liberty_header(corner.reference_liberty))`:
  delays input 50 % to output 50 %, transitions 20-80 %, as the kit's header says.
- Values are read from the `meas` lines of the log (full precision), 8 a point, in loop order.
  A failed `meas` (ngspice prints `failed`) is a `SimulationError` naming the deck; so is a
  count that does not match the grid. No default is ever put in.

### Window and settling

Each half window is both ramps plus 1.25 times the arc's settling time predicted from the cell's
drive measured at the corner (`char/drive.py`; the rule and its margins are in docs/windows.md,
so that a slow corner gets the window it needs). At every point `vend_a`/`vend_b`,
the output 1 ps before the next edge and before the end, must be within 0.5 % of VDD of its rail,
else `SimulationError: <deck>: Y did not settle ... (window too short)`. Measured over the full
grid at all six corners, the worst output is 0.08 to 0.13 % of VDD from its rail. Tests:
the settle gate at 0.995 and 1.005 of its tolerance, a real window too short to settle, and a
window so short that a `meas` fails.

### Time step

Largest step 2 ps + 0.1 ps a fF of load. It has to follow the output edge, which stays fast at
small loads even under a slow input: a step a fraction of the input ramp (5 %) gave errors up
to 100 ps (270 %) in BUF_X1's transitions at slow inputs. Against a reference with a 0.2 ps step
and reltol 1e-4 (63 s on 4 cores), every table of the three cells agrees within 0.15 ps
(1.5 % of the smallest transition, 6.6 ps), at a third of the cost of a fixed 1 ps step.

### Pin capacitance

`q_a`, `q_b` integrate the input source's current from one steady state to the next, so the
charge the pin takes over a full input swing, including the gate-drain (Miller) charge as the
output swings the other way: C = Q / VDD. By charge conservation this does not depend on slew
or load; across the 36 points it spreads by 1 to 2 % (numerical integration of a current with
fast edges, over windows of different lengths), and the median is written. Rising input gives
`rise_capacitance`, falling `fall_capacitance`, `capacitance` the larger.

## The Liberty

`partivolt.views.liberty.write(model, header, corner, spec, path)`: model in, text out, no
maths. Library `partivolt_<corner>`; `technology (cmos)`, `delay_model : table_lookup`; units,
the eight `*_threshold_pct_*` and `slew_derate_from_library` as the kit's header has them;
`nom_process` the header's, `nom_temperature`/`nom_voltage` and
`operating_conditions (<corner>)` (+ `default_operating_conditions`) the corner's;
`default_max_transition` = spec `limits.max_transition`; one `lu_table_template` a grid
(`input_net_transition` x `total_output_net_capacitance`), named by its shape and last load
(`delay_9x10_80ff`, `delay_9x10_320ff`). Cells: `area`, `pg_pin`s VPWR
(primary_power), VGND (primary_ground), VPB (nwell), VNB (pwell) with their `voltage_map`s
(OpenSTA 3.1.0 and Yosys 0.69 `read_liberty`/`abc -liberty` read them with no warning); inputs
with capacitance, rise/fall_capacitance and `max_transition` (spec); outputs with `function`,
`max_capacitance` and one `timing ()` an input: related_pin, timing_sense,
`timing_type : combinational`, the four tables in ns over ns x pF.

### A load axis per drive

Every cell shares the slew axis; its load axis is the spec's (`characterisation.loads`, 0.0005 to
0.08 pF) times its drive (`drive` in cells.toml: the N of `_XN`; `partivolt.char.nldm.cell_grid`).
A drive-N cell is built to drive N times an X1's load, so its table reaches N times as far:
INV_X4 and INV_X4_LVT run from 0.002 to 0.32 pF. The kit's own axes grow with drive the same way
(inv_4's last load is 3.1 x inv_1's). An output's `max_capacitance` is the last load of its axis
(spec `limits.max_capacitance` times the drive) or less, where any of its output transitions at an
input slew up to `max_transition` would pass `max_transition` (`nldm.max_capacitance`: the load
found linearly between the table's columns, as a timer interpolates). The SDC sets no design-wide
`set_max_capacitance`: one value would hold the X4 driver to an X1's limit.

### Lint

`partivolt.views.liberty_lint.lint(path) -> list[str]` (empty = clean) runs before any tool,
because OpenSTA accepts most of these silently or crashes on them:
every statement ends with `;` (text check); attributes and groups only from the writer's
vocabulary, by group; parses with liberty-parser; no negative or non-finite value in a delay or
transition table; table shapes match their indices; indices strictly increasing (templates and
tables); no duplicate cell or pin; every pin has a direction; every name in a `function` is an
input pin of the cell; every timing has a `related_pin` that is a pin of the cell; the eight
thresholds present. `build_library` raises `ToolError` listing the problems. Each rule has a
planted fault in `tests/test_liberty_lint.py`; negative values and increasing indices are
also checked just inside and just past the limit.

## Numbers at tt_025C_1v80

Build time of the library (3 cells, 4 decks of 36 points): 7.9 s wall with 2 parallel
ngspice processes; `tests/test_char.py` 11 s, `tests/test_liberty_lint.py` 1.3 s.

Input capacitance (fF):

| cell | pin | rise | fall |
|---|---|---|---|
| INV_X1 | A | 2.142 | 2.144 |
| NAND2_X1 | A | 2.142 | 2.144 |
| NAND2_X1 | B | 2.108 | 2.089 |
| BUF_X1 | A | 1.701 | 1.703 |

Tables at the middle point (slew 0.1 ns, load 0.006 pF), ps, and delays at the slowest point
(1.5 ns, 0.08 pF):

| cell | arc | sense | cell_rise | cell_fall | rise_tr | fall_tr | cell_rise @slowest | cell_fall @slowest |
|---|---|---|---|---|---|---|---|---|
| INV_X1 | A | negative_unate | 83.1 | 61.3 | 65.6 | 42.8 | 1040 | 748 |
| NAND2_X1 | A | negative_unate | 84.1 | 79.4 | 66.3 | 59.4 | 1040 | 952 |
| NAND2_X1 | B | negative_unate | 90.9 | 79.2 | 70.3 | 56.2 | 1049 | 871 |
| BUF_X1 | A | positive_unate | 102.2 | 104.3 | 70.4 | 41.1 | 687 | 588 |

## Grid and interpolation error

The tables are exact to 0.55 ps at their own points (against the validation deck `val_arc.sp`,
all 36 INV_X1 points: cell_rise 0.55 ps, cell_fall 0.36 ps, transitions 0.21 ps). Between points,
OpenSTA interpolates bilinearly, and delay is concave in slew at slow inputs. Interpolation error
alone, from a 22 x 22 characterisation of the same cells (a cubic spline through it taken as the
truth, 4000 random points a table over the whole range), as a multiple of "5 % or 2 ps":

| grid (slews x loads) | worst, all arcs | where |
|---|---|---|
| spec.toml 6 x 6 | 1.83 (9.2 %, 3.7 ps) | INV_X1 cell_fall, 1.02 ns, 0.98 fF |
| geometric 6 x 6 | 1.63 | INV_X1 cell_fall |
| geometric 7 x 7 | 1.18 | INV_X1 cell_fall |
| 7 slews x 6 loads | 1.15 | INV_X1 cell_fall |
| 8 x 8: slews 0.01 0.02 0.04 0.085 0.175 0.36 0.73 1.5, loads 0.0005 0.001 0.002 0.0045 0.009 0.019 0.039 0.08 | 0.94 (4.7 %, 3.9 ps) | INV_X1 cell_fall, 1.1 ns, 2.8 fF |

The 8 x 8 grid builds in 11 s on 2 cores (6 x 6: 8 s) for the three cells of that time.

With the lvt cells (issue 6), 8 x 8 was not enough: NOR2_X1_LVT's B->Y cell_fall, pulled up by a
weak lvt PMOS stack, crosses zero between the slews 0.73 and 1.5 ns at small loads (+4 ps at 0.73 ns,
-53 ps at 1.5 ns, 1 fF) and a held-out point at 1.01 ns, 2.9 fF came out 3.1 ps off (1.55 of the
allowance). One slew more at the slow end, 1.05 ns (the geometric mean of the two), gives 9 x 8;
the worst held-out figure of all ten cells is then 0.71 of the allowance. All ten cells build in
35 s on 3 cores.

With a load axis per drive and the sized PMOS, INV_X4_LVT's cell_fall left a held-out
point at (0.536 ns, 0.0127 pF) 1.27 of the allowance off, and the kit's own inv_4 characterised on
our X4 axis one at (1.33 ns, 0.0093 pF) 1.11 off: both bilinear between the X4 loads 0.008 and
0.018 pF. Two loads more a unit of drive, 0.003 and 0.0065 pF (splitting 0.002-0.0045 and
0.0045-0.009), give 9 x 10. They were chosen after those points failed, so those points no longer
test this grid afresh; a rule that places indices where a table bends, with held-out points drawn
anew, is still to be built.

# Named corners

Every result of Partivolt exists at six named corners. `spec.toml` names each by its kit name (the
key, as the kit's Liberty files are named) and by the name an engineer says (`alias`); `--corner`
takes either, before or after the subcommand, or `all`.

| name | kit name | section | VDD | T (C) | RC corner | reference Liberty |
|---|---|---|---|---|---|---|
| nominal | tt_025C_1v80 | tt | 1.80 | 25 | nom | sky130_fd_sc_hd__tt_025C_1v80.lib |
| hot-nominal | tt_100C_1v80 | tt | 1.80 | 100 | nom | sky130_fd_sc_hd__tt_100C_1v80.lib |
| cold-low-supply | ss_n40C_1v60 | ss | 1.60 | -40 | max | sky130_fd_sc_hd__ss_n40C_1v60.lib |
| hot-low-supply | ss_100C_1v60 | ss | 1.60 | 100 | max | sky130_fd_sc_hd__ss_100C_1v60.lib |
| cold-high-supply | ff_n40C_1v95 | ff | 1.95 | -40 | min | sky130_fd_sc_hd__ff_n40C_1v95.lib |
| hot-high-supply | ff_100C_1v95 | ff | 1.95 | 100 | min | sky130_fd_sc_hd__ff_100C_1v95.lib |

```
partivolt kit --corner all                 # each corner, its section and the kit Liberty header
bash scripts/main.sh --corner cold-low-supply
bash scripts/main.sh --corner all          # every corner in turn, each into out/<spec>/<bus>/<corner>/latest/
```

## Why each RC corner

The RC corner of a corner is the extraction that the analysis run there must see (the spec says
why in each corner's `rc_reason`):

- **max** goes with the slow devices (ss at 1.60 V, -40 C and 100 C): the setup (max) analysis,
  where the wire must be as slow as the kit allows. At -40 C the temperature inversion makes the
  low-supply devices slowest; at 100 C the metal's own tc makes R largest (R(T), docs/metal-r.md).
- **min** goes with the fast devices (ff at 1.95 V): the hold (min) analysis, where nothing may be
  slower than the kit allows.
- **nom** goes with typical devices at 25 C and 100 C: the reference, and a hot typical view in
  which only R(T) moves the wire.

What min, nom and max *are* for this bus (which extraction styles and rules, and why neither tool's
own corner names can be used as they are) is in docs/wire-model.md: max has the larger total C and
R on every line, min the smaller, tested line by line (`wire.rc_corner.<rc>.line<k>.*`).

## What follows the corner

| what | from the corner |
|---|---|
| devices | the kit's `.lib` section written out (`Kit.write_section`), `.temp` the corner's T, supplies its VDD |
| metal R | the resistor parameters of its RC corner (`parameters_res_{low,nom,high}.spice`), R(T) with tc1/tc2 at its T (docs/metal-r.md) |
| metal C | Magic coupling in the RC corner's style, OpenRCX ground with its rules (docs/wire-model.md) |
| windows, run lengths, steps | the circuit at the corner: the cells' drive measured at the corner and the wire's RC (docs/windows.md) |
| Liberty header | units, thresholds and slew derate of the corner's kit Liberty; `nom_*` and `operating_conditions` the corner's; the library `comment` names every corner field |
| kit reference | the tables of the corner's kit Liberty (`kitref.*`) |
| SPEF | named `bus_path_<corner>_<rc>.spef`, header `corner`/`rc_corner`/`temperature`; its R checked against ngspice's kit resistor at the corner, its C summed per line and pair against the RC corner's wire model, and where each C and R sits by playing its RC network back in ngspice against the full run's bus node by node (docs/validation.md, "The SPEF played back") |
| outputs | `out/<spec>/<bus>/<corner>/<run id>/` (Liberty, Verilog, SDC, SPEFs, per-line CSV, plots; `latest` beside it); the run folder `runs/<run id>/<corner>/` (docs/runs.md) |

## What CI runs at each corner

Every gate of the default corner runs at every corner: layout sign-off (once) and extraction per
RC corner, the wire model and its checks, the full coupled run and WR-TP of both patterns with the
same acceptance, the cells' Liberty and its lint, OpenSTA reading every Liberty and SPEF with no
message, Yosys mapping with every Liberty, held-out points (10 a cell, seeded by the spec's seed,
the corner and the cell), pin capacitance by AC, function and timing sense by simulation, the kit
median against that corner's kit tables, the path check, and the SPEF played back against the full
run's bus node by node. The test ids carry the corner
(`test_figure[ss_n40C_1v60-heldout...]`), and so do the figure ids (`ss_n40C_1v60/heldout...`).

CI characterises the full 9 x 10 grid (all ten cells) at the default corner and the spec's sample at
the other five (`[characterisation.sample]`: the path's cells INV_X4, INV_X1, NAND2_X1 and BUF_X1 on
the contiguous 9 x 9 box 0.01-1.5 ns x 0.001-0.08 pF a unit of drive (INV_X4's loads four times
those) of the full grid; a coarser grid would fail its own held-out gate, and the ff corners' path
slews reach 0.015 ns: the spec says why). The main
job builds the full grid at every corner. Every library is judged as it is written and leaves out
what misses (docs/validation.md, "Every Liberty written is judged where it is written"); at the corners
where CI builds the sample, it also builds on the full grid the cells the cases `c-heldout-1`,
`c-heldout-2` and `c-kitmed-1` name there (`tests/test_judge.py`), and the main job checks the rest of its full-grid
libraries against the unmet list's `checked_by` rows. `samples/partivolt_<corner>.lib` holds each
corner's sample as the judge wrote it; a test compares it with the fresh characterisation of its points
and the same tables left out (`python -m partivolt.char all --sample` refreshes them).

Comparator and writer tests that no corner changes (planted faults in the Liberty text, limits on
both sides, OpenSTA and Yosys gate cases) run at the default corner only.

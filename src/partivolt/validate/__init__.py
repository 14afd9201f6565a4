"""Every Liberty entry type against an independent simulation, and against the kit's own cells.

Two steps, so that several Liberty files of one cell set are judged against one set of simulations:

- `simulate_references(kit, spec, corner, lib)`: everything that does not depend on the Liberty's
  values: DC truth tables, held-out transients (points drawn inside the Liberty's table range),
  and pin capacitance by AC small signal at every side state. ngspice only, in parallel.
- `figures(lib, refs, kit, corner)`: reads a Liberty (the real one or a faulted copy), asks
  OpenSTA for its delay and transition at the held-out points, and returns one Verdict a figure
  (an output edge the Liberty leaves out, partivolt.validate.judge, has none):

  heldout.<cell>.<pin>-><out>.<entry>   worst error, 5 % or 2 ps          (bounds.worst_timing)
                                        (at every grid cell's centre and the seeded points:
                                        heldout.judged_points; none is a table index; and at
                                        the points validate.search visits in the grid cells
                                        that err most, when refs.searched holds them)
  kitref.<cell>.<pin>-><out>.<entry>    median |error| vs the kit, 25 %   (bounds.median_relative)
                                        (standard-Vt cells: the kit cell cells.toml names; the
                                        kit's own floor under it: partivolt.validate.kitfloor)
  lvtref.<cell>.<pin>-><out>.<entry>    median lvt / standard-Vt twin in its range (lvtref)
                                        (lvt cells: the kit has none)
  pincap.<cell>.<pin>                   Liberty capacitance vs AC, 10 %   (bounds.relative)
  function.<cell>.<out>                 truth table rows that disagree, 0
  sense.<cell>.<pin>-><out>             timing_sense vs simulated direction

docs/validation.md says what each compares and which faults it catches.
"""
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..char.cells import CELLS
from ..errors import PartivoltError
from ..sim.ngspice import workers
from ..workdirs import run_dir
from . import bounds, heldout, kitref, logic, lvtref, pincap
from .libread import read_liberty


@dataclass
class References:
    """Simulated facts of the cells, independent of any Liberty's values."""
    points: dict      # cell -> [(slew ns, load pF)]
    truth: dict       # cell -> [({pin: 0/1}, V)]
    arcs: dict        # (cell, pin) -> heldout.simulate_arc result
    pincap: dict      # (cell, pin) -> {side state as tuple of (pin, value): pF}
    twin: dict        # (lvt cell, pin) -> heldout.simulate_arc result of its standard-Vt twin
    searched: dict = field(default_factory=dict)   # (cell, pin) -> (points, result): validate.search

    def heldout_points(self, cell, pin):
        """(points, simulated result) the heldout figure of an arc is taken over: the judged points
        and the search's."""
        found = self.searched.get((cell, pin))
        if found is None:
            return self.points[cell], self.arcs[(cell, pin)]
        return self.points[cell] + found[0], heldout.joined(self.arcs[(cell, pin)], found[1])


def arc_id(cell_name, pin):
    return f"{cell_name}.{pin}->{CELLS[cell_name].output}"


def _table_indices(cell):
    """The (index_1, index_2) all of a Liberty cell's tables share."""
    tables = [t for a in cell.arcs for t in a.tables.values()]
    if not tables:
        raise PartivoltError(f"{cell.name}: no NLDM table")
    i1, i2 = tables[0].index_1, tables[0].index_2
    for t in tables[1:]:
        if not (np.array_equal(t.index_1, i1) and np.array_equal(t.index_2, i2)):
            raise PartivoltError(f"{cell.name}: tables on different indices; held-out points need one grid")
    return i1, i2


def _side_states(spec_cell, pin):
    """Every combination of the other inputs, as dicts."""
    others = [p for p in spec_cell.inputs if p != pin]
    return [dict(zip(others, (k >> np.arange(len(others))[::-1]) & 1)) for k in range(2 ** len(others))]


def judged_cells(lib_cells, lib, cells=None):
    """The names of our cells to judge in a Liberty: `cells`, or every one of ours it holds (a sampled
    corner's Liberty holds the sample's cells). A named cell it lacks, or a cell of its not ours, is an error."""
    unknown = sorted(set(lib_cells) - set(CELLS))
    if unknown:
        raise PartivoltError(f"{lib} has cells that are not ours: {', '.join(unknown)}")
    names = list(cells) if cells is not None else [n for n in CELLS if n in lib_cells]
    missing = [n for n in names if n not in lib_cells]
    if missing or not names:
        raise PartivoltError(f"{lib} has no cell {', '.join(missing or ['of ours'])}")
    return names


def simulate_references(kit, spec, corner, lib, workdir=None, jobs=None, cells=None):
    """Run every validation simulation once (parallel ngspice processes, one folder each).

    Parameters
    ----------
    lib : path
        The written Liberty: only its table indices are read (held-out points lie inside them).
    cells : names, optional
        The cells to simulate (default every one of ours the Liberty holds).
    """
    header = kit.liberty_header(corner.reference_liberty)
    root = Path(workdir) if workdir else Path(tempfile.mkdtemp(prefix="refs-", dir=run_dir("validate", corner.name)))
    lib_cells = read_liberty(lib)
    names = judged_cells(lib_cells, lib, cells)
    ch = spec.characterisation
    points = {}
    for name in names:
        i1, i2 = _table_indices(lib_cells[name])
        points[name] = heldout.judged_points(i1, i2, int(ch["held_out_points"]), int(ch["seed"]), name,
                                             corner.name)

    with ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        truth = dict(zip(names, pool.map(lambda n: logic.truth_table(kit, corner, n, root / "dc" / n), names)))
        tasks = {}
        for name in names:
            c = CELLS[name]
            for arc in c.arcs:
                positive = _simulated_positive(truth[name], arc.related_pin, arc.side, corner.vdd)
                tasks[("arc", name, arc.related_pin)] = pool.submit(
                    heldout.simulate_arc, kit, corner, header, name, arc.related_pin, dict(arc.side),
                    positive, points[name], root / "arc" / f"{name}_{arc.related_pin}")
                if c.svt_twin:
                    tasks[("twin", name, arc.related_pin)] = pool.submit(
                        heldout.simulate_arc, kit, corner, header, name, arc.related_pin, dict(arc.side),
                        positive, points[name], root / "twin" / f"{name}_{arc.related_pin}", True)
            for pin in c.inputs:
                for k, side in enumerate(_side_states(c, pin)):
                    side = {p: int(v) for p, v in side.items()}
                    tasks[("cap", name, pin, tuple(side.items()))] = pool.submit(
                        pincap.pin_capacitance, kit, corner, name, pin, side, root / "cap" / f"{name}_{pin}_{k}")
        results = {key: f.result() for key, f in tasks.items()}
    arcs = {(k[1], k[2]): v for k, v in results.items() if k[0] == "arc"}
    twin = {(k[1], k[2]): v for k, v in results.items() if k[0] == "twin"}
    caps = {}
    for k, v in results.items():
        if k[0] == "cap":
            caps.setdefault((k[1], k[2]), {})[k[3]] = v["capacitance"]
    return References(points=points, truth=truth, arcs=arcs, pincap=caps, twin=twin)


def _simulated_positive(table, pin, side, vdd):
    """True if the simulated output rises with `pin` (the other inputs at `side`)."""
    def level(v):
        for inputs, vout in table:
            if inputs == {**side, pin: v}:
                return logic.logic_level(vout, vdd)
        raise PartivoltError(f"truth table has no row {side} {pin}={v}")
    lo, hi = level(0), level(1)
    if lo is None or hi is None or lo == hi:
        raise PartivoltError(f"the simulated output does not follow {pin} with {side}: {lo} -> {hi}")
    return hi > lo


def figures(lib, refs, kit, corner, workdir=None, kit_cells=None, cells=None):
    """Every validation figure of one Liberty, {figure id: bounds.Verdict}.

    Parameters
    ----------
    lib : path
        The Liberty to judge (the written one, or a faulted copy).
    refs : References
        From simulate_references.
    kit_cells : dict, optional
        kitref.kit_cells(kit, corner), to read the kit's cells once for many Liberty files.
    cells : names, optional
        The cells to judge (default every one of ours the Liberty holds); refs must cover them.
    """
    lib_cells = read_liberty(lib)
    names = judged_cells(lib_cells, lib, cells)
    kit_cells = kit_cells or kitref.kit_cells(kit, corner)
    root = Path(workdir) if workdir else Path(tempfile.mkdtemp(prefix="figs-", dir=run_dir("validate", corner.name)))
    out = {}
    for name in names:
        c = CELLS[name]
        mine = lib_cells[name]
        out[f"function.{name}.{c.output}"] = logic.check_function(mine.pins[c.output].function,
                                                                  refs.truth[name], corner.vdd)
        for arc in c.arcs:
            aid = arc_id(name, arc.related_pin)
            if not any(a.related_pin == arc.related_pin and a.out_pin == c.output for a in mine.arcs):
                continue        # both edges left out by the judge: no timing group, no figure
            lib_arc = mine.arc(arc.related_pin, c.output)
            sim = refs.arcs[(name, arc.related_pin)]
            pts, every = refs.heldout_points(name, arc.related_pin)
            st_every = heldout.sta_arc(lib, name, arc.related_pin, c.output, dict(arc.side), pts,
                                       workdir=root / f"sta_{name}_{arc.related_pin}")
            for entry, v in heldout.compare(st_every, every, pts).items():
                out[f"heldout.{aid}.{entry}"] = v
            st = heldout.first(st_every, len(refs.points[name]))      # the judged points alone
            out[f"sense.{aid}"] = logic.check_sense(lib_arc.timing_sense, sim["dv_for_rising_input"], corner.vdd)
            if c.kit_cell:
                for entry, v in kitref.compare_arc(lib_arc, kit_cells[name].arc(arc.related_pin, c.output)).items():
                    out[f"kitref.{aid}.{entry}"] = v
            else:
                for entry, v in lvtref.compare(st, refs.twin[(name, arc.related_pin)]).items():
                    out[f"lvtref.{aid}.{entry}"] = v
        for pin in c.inputs:
            out[f"pincap.{name}.{pin}"] = pin_cap_verdict(mine.pins[pin], refs.pincap[(name, pin)])
    return out


def pin_cap_verdict(lib_pin, by_side_state):
    """Every capacitance attribute of a Liberty pin against the largest simulated side state.

    The pin's load on its driver is largest when the cell is sensitised (the output swings and
    Miller feedback adds); the Liberty's one value must cover that case.
    """
    ref = max(by_side_state.values())
    attrs = {a: getattr(lib_pin, a) for a in ("capacitance", "rise_capacitance", "fall_capacitance")
             if getattr(lib_pin, a) is not None}
    if "capacitance" not in attrs:
        return bounds.Verdict(False, f"pin {lib_pin.name} has no capacitance", f"{100 * bounds.CAP_REL:g} %", np.inf)
    worst = max((bounds.relative(v, ref, bounds.CAP_REL) for v in attrs.values()), key=lambda v: v.value)
    states = ", ".join(f"{dict(k) or 'no side input'}: {1e3 * v:.4f} fF" for k, v in by_side_state.items())
    return bounds.Verdict(worst.ok, f"{worst.measured} [AC: {states}]", worst.bound, worst.value)

"""Every Liberty the project writes is judged where it is written; what misses is left out of it.

`judged_library` characterises the cells and writes a draft with every table (kept in the run
folder, never published), simulates the references with decks of their own at points the fit never
saw (validate.simulate_references: heldout.judged_points, the centre of every grid cell and the
spec's seeded points; validate.search: the largest error inside the grid cells that err most there,
table by table), judges every figure of the draft (validate.figures) and writes the library
again without what misses:

- an output edge of an arc, its delay and its transition table together, whose heldout, kitref or
  lvtref figure misses its bound:                    left_out.<grid>.<cell>.<pin>-><out>.<rise|fall>
- a whole cell whose function, sense or pin capacitance figure misses:
                                                     left_out.<grid>.<cell>
A cell whose every edge is left out stays, with its pins, function and area but no timing group:
the designs that instantiate it still read and map (Yosys), and OpenSTA times no path through it.

<grid> is `full` (the spec's grid) or `sample` (CI's sample grid, spec [characterisation.sample]):
one cell's tables differ between the two. Each item left out stands on the unmet list by that id at
its corner with the figures that missed (`check_listed`); the main job publishes nothing while one
is not listed or a listed one is met (partivolt.job), and the tests assert the same.
"""
import copy
from dataclasses import dataclass, field
from pathlib import Path

from .. import unmet
from ..char.cells import CELLS
from ..char.library import characterise_cells, library_path, write_library
from ..errors import PartivoltError
from . import figures as judge_figures, simulate_references
from .search import search

EDGE_OF_ENTRY = {"cell_rise": "rise", "rise_transition": "rise", "cell_fall": "fall", "fall_transition": "fall"}
ENTRIES_OF_EDGE = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
TABLE_GATES = ("heldout", "kitref", "lvtref")     # a miss leaves the edge out
CELL_GATES = ("function", "sense", "pincap")      # a miss leaves the cell out
PREFIX = "left_out"


def grid_name(sample):
    return "sample" if sample else "full"


def edge_id(grid, cell, pin, edge):
    return f"{PREFIX}.{grid}.{cell}.{pin}->{CELLS[cell].output}.{edge}"


def cell_id(grid, cell):
    return f"{PREFIX}.{grid}.{cell}"


@dataclass
class Judged:
    """A written Liberty and how it was judged."""
    path: Path            # the library written: what misses is not in it
    draft: Path           # every table characterised (run folder only)
    grid: str             # 'full' or 'sample'
    cells: list           # the cells characterised
    refs: object          # validate.References
    figures: dict         # figure id -> bounds.Verdict, of the draft (every table)
    left_out: dict = field(default_factory=dict)   # left_out id -> the figures that missed

    def written(self, fid):
        """False if the table or cell a figure id judges was left out of the written library."""
        gate, cell, *rest = fid.split(".")
        if cell_id(self.grid, cell) in self.left_out:
            return False
        if gate in TABLE_GATES:
            pin = rest[0].split("->")[0]
            return edge_id(self.grid, cell, pin, EDGE_OF_ENTRY[rest[1]]) not in self.left_out
        return True

    def reason(self, fid):
        """The left_out id (and its missed figures) that keeps a figure's table out."""
        gate, cell, *rest = fid.split(".")
        cid = cell_id(self.grid, cell)
        if cid in self.left_out:
            return cid, self.left_out[cid]
        eid = edge_id(self.grid, cell, rest[0].split("->")[0], EDGE_OF_ENTRY[rest[1]])
        return eid, self.left_out[eid]


def decide(figures, grid, names):
    """{left_out id: text of the figures that missed} from a draft's figures."""
    missed = {fid: v for fid, v in figures.items() if not v.ok}
    out = {}
    for name in names:
        mine = {fid: v for fid, v in missed.items() if fid.split(".")[1] == name}
        cell_misses = [f"{fid} {v.measured} (bound {v.bound})" for fid, v in mine.items()
                       if fid.split(".")[0] in CELL_GATES]
        if cell_misses:
            out[cell_id(grid, name)] = "; ".join(cell_misses)
            continue
        edges = {}
        for fid, v in mine.items():
            gate, _, arc, entry = fid.split(".")
            if gate not in TABLE_GATES:
                raise PartivoltError(f"{fid}: a figure the judge does not know")
            key = edge_id(grid, name, arc.split("->")[0], EDGE_OF_ENTRY[entry])
            edges.setdefault(key, []).append(f"{fid} {v.measured} (bound {v.bound})")
        out.update({k: "; ".join(v) for k, v in edges.items()})
    return out


def strip(model, left_out, grid):
    """A copy of the LibraryModel without the cells and output edges `left_out` names."""
    model = copy.deepcopy(model)
    model.cells = [c for c in model.cells if cell_id(grid, c.name) not in left_out]
    for c in model.cells:
        for pin in c.pins:
            for arc in pin.timing:
                for edge, entries in ENTRIES_OF_EDGE.items():
                    if edge_id(grid, c.name, arc.related_pin, edge) in left_out:
                        for e in entries:
                            arc.tables.pop(e)
            pin.timing = [arc for arc in pin.timing if arc.tables]     # both edges out: no timing group
    if not model.cells:
        raise PartivoltError(f"{model.name}: every cell is left out; no library to write")
    return model


def judged_library(kit, spec, corner, workdir=None, out=None, sample=False, progress=None, cells=None,
                   kit_cells=None, say=None):
    """Characterise, judge and write the corner's Liberty; returns a Judged.

    workdir: the run folder of this build (characterisation, references, figures, the draft);
    out: the Liberty to write (default partivolt.char.library_path); sample, progress, cells: as
    partivolt.char.build_library takes them; kit_cells: validate.kitref.kit_cells, read once;
    say(text): told as each step after the characterisation starts.
    """
    say = say or (lambda text: None)
    out = Path(out) if out else library_path(corner)
    root = Path(workdir) if workdir else out.parent / f"judge_{out.stem}"
    grid = grid_name(sample)
    model = characterise_cells(kit, spec, corner, root / "char", sample, progress, cells)
    names = [c.name for c in model.cells]
    draft = write_library(model, kit, spec, corner, root / f"{out.stem}_every_table.lib")
    say(f"judge: reference simulations of {len(names)} cells (truth tables, pin capacitance, every grid "
        f"cell's centre and {spec.characterisation['held_out_points']} seeded points an arc)")
    refs = simulate_references(kit, spec, corner, draft, workdir=root / "refs", cells=names)
    say("judge: search of the grid cells that err most at those points, in each table (validate.search)")
    refs.searched = search(kit, corner, draft, refs, root / "search")
    say("judge: OpenSTA on the draft at those points, the kit's tables, every figure")
    figs = judge_figures(draft, refs, kit, corner, workdir=root / "figs", kit_cells=kit_cells, cells=names)
    left = decide(figs, grid, names)
    path = write_library(strip(model, left, grid), kit, spec, corner, out)
    return Judged(path=path, draft=draft, grid=grid, cells=names, refs=refs, figures=figs, left_out=left)


def listed(corner, grid, cells, rows=None):
    """The unmet list's left_out rows (`rows`, default unmet.load()) of a corner for a library of
    `grid` holding `cells`."""
    head = f"{corner.name}/{PREFIX}.{grid}."
    rows = unmet.load() if rows is None else rows
    return {fid: r for fid, r in rows.items() if fid.startswith(head) and fid[len(head):].split(".")[0] in cells}


def check_listed(judged, corner, rows=None):
    """(left out but not on the unmet list, on the list but written now): both must be empty.
    rows: the unmet list's rows (default unmet.load())."""
    rows = listed(corner, judged.grid, judged.cells, rows)
    ids = {unmet.at(corner, k) for k in judged.left_out}
    return sorted(ids - set(rows)), sorted(set(rows) - ids)


def summary(judged):
    """One line: what the figures judged and what was left out."""
    n = len(judged.figures)
    bad = sum(not v.ok for v in judged.figures.values())
    pts = {len(p) for p in judged.refs.points.values()}
    found = sum(len(p) for p, _ in judged.refs.searched.values())
    text = (f"{n - bad} of {n} figures met on the {judged.grid} grid (held-out: "
            f"{'/'.join(str(p) for p in sorted(pts))} points a cell, every grid cell's centre and the "
            f"seeded points, and {found} points the search visited in the grid cells that err most; "
            f"kit median; lvt twin; function, sense, pin capacitance)")
    if judged.left_out:
        text += "; left out of the written library: " + "; ".join(
            f"{k} ({v})" for k, v in judged.left_out.items())
    return text

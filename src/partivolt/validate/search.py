"""Where each table errs most between its indices: a search inside the grid cells that err most.

OpenSTA interpolates a table linearly in its index values. Between four indices the table's error
against the cell is largest where the cell's own curve departs most from that interpolation, which
may lie anywhere inside the grid cell: at the linear middle of an interval for a smooth curve, off
it where the curve has a hump between indices. The judged points (heldout.judged_points: every grid
cell's geometric centre and the seeded points) find the grid cells that err; this search finds the
largest error inside each of them, per table (delay and transition of each output edge):

1. every grid cell in which a judged point errs by at least SEARCH_FROM of the allowance in some
   table is searched for that table;
2. START: five points of the grid cell at linear fractions (1/4 and 3/4 of each interval, and its
   linear middle), simulated for every searched cell of the arc in one deck;
3. ROUNDS rounds of a compass search from the best point so far of each (grid cell, table) whose
   best lies from CONTINUE_FROM of the allowance up to the allowance: the four points one step away
   along each axis; the search moves to the best of them, or halves its step when none is better.
   An output edge whose delay or transition table is past its allowance somewhere (at a judged point
   or one the search visited) has missed already: it is left out, delay and transition together, so
   neither of its tables is searched further.

Every point of every round is simulated with the held-out deck (val_arc.sp, heldout.simulate_arc),
one ngspice process an arc a round; the table's value is the draft's bilinear interpolation, the
same as OpenSTA's (libread.Table.at); the figure itself is taken from OpenSTA at every point
(validate.figures). What the search cannot see: a grid cell whose judged points all err by less
than SEARCH_FROM of the allowance while its peak passes the allowance, and a peak narrower than the
search's last step (1/8 / 2^(ROUNDS-1) of the interval) away from the points it visits.
"""
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from ..char.cells import CELLS
from ..sim.ngspice import workers
from . import heldout
from .bounds import timing_allowance
from .libread import read_liberty

SEARCH_FROM = 0.5       # a judged point erring by this fraction of the allowance gets its grid cell searched
CONTINUE_FROM = 0.6     # a (grid cell, table) whose best is below this after START is not searched on
START = ((0.25, 0.25), (0.25, 0.75), (0.75, 0.25), (0.75, 0.75), (0.5, 0.5))    # (u slew, v load)
FIRST_STEP = 0.125      # of the interval, in each axis
ROUNDS = 4
EDGE_MARGIN = 0.02      # search points stay this fraction of the interval inside the grid cell
ENTRIES = {"cell_rise": ("rise", "delay"), "cell_fall": ("fall", "delay"),
           "rise_transition": ("rise", "slew"), "fall_transition": ("fall", "slew")}


def grid_cell(x, y, point):
    """(i, j): the grid cell [x_i, x_i+1] x [y_j, y_j+1] holding (slew, load)."""
    i = min(max(int(np.searchsorted(x, point[0])) - 1, 0), len(x) - 2)
    j = min(max(int(np.searchsorted(y, point[1])) - 1, 0), len(y) - 2)
    return i, j


def at(x, y, key, u, v):
    """(slew ns, load pF) at linear fractions (u, v) of grid cell `key`."""
    i, j = key
    return float(x[i] + u * (x[i + 1] - x[i])), float(y[j] + v * (y[j + 1] - y[j]))


def ratios(tables, points, sim):
    """{entry: |table - simulation| / allowance at each point} for the entries `tables` holds."""
    out = {}
    for entry, table in tables.items():
        edge, kind = ENTRIES[entry]
        ref = np.asarray(sim[edge][kind], float)
        model = np.array([table.at(s, c) for s, c in points])
        out[entry] = np.abs(model - ref) / timing_allowance(ref)
    return out


class ArcSearch:
    """The search of one arc: `simulate(points, round name)` runs the held-out deck at the points."""

    def __init__(self, tables, points, sim, simulate):
        self.tables = tables
        t = next(iter(tables.values()))
        self.x, self.y = t.index_1, t.index_2
        self.simulate = simulate
        self.points, self.sims = [], []          # every search point and its deck's results
        start = ratios(tables, points, sim)
        self.missed = {ENTRIES[e][0] for e, r in start.items() if r.max() > 1.0}   # output edges out already
        self.targets = {}                        # grid cell -> entries to search there
        for n, p in enumerate(points):
            for entry, r in start.items():
                if r[n] >= SEARCH_FROM and ENTRIES[entry][0] not in self.missed:
                    self.targets.setdefault(grid_cell(self.x, self.y, p), set()).add(entry)
        self.best = {}                           # (grid cell, entry) -> [ratio, u, v, step]

    def _run(self, visits, name):
        """Simulate the (grid cell, u, v) visits; keep each (grid cell, entry)'s best."""
        visits = list(dict.fromkeys(visits))
        if len(visits) == 1:
            visits *= 2             # val_arc.sp loops over a vector: at least two entries
        pts = [at(self.x, self.y, key, u, v) for key, u, v in visits]
        sim = self.simulate(pts, name)
        self.points += pts
        self.sims.append(sim)
        r = ratios(self.tables, pts, sim)
        improved = set()
        for n, (key, u, v) in enumerate(visits):
            for entry in self.targets[key]:
                b = self.best.get((key, entry))
                if b is None or r[entry][n] > b[0]:
                    self.best[(key, entry)] = [float(r[entry][n]), u, v, b[3] if b else FIRST_STEP]
                    improved.add((key, entry))
        return improved

    def run(self):
        if not self.targets:
            return self
        self._run([(key, u, v) for key in self.targets for u, v in START], "start")
        for k in range(ROUNDS):
            self.missed |= {ENTRIES[e][0] for (_, e), b in self.best.items() if b[0] > 1.0}
            live = {pair: b for pair, b in self.best.items()
                    if CONTINUE_FROM <= b[0] <= 1.0 and ENTRIES[pair[1]][0] not in self.missed}
            if not live:
                break
            visits = []
            for (key, _), (_, u, v, step) in live.items():
                for du, dv in ((step, 0), (-step, 0), (0, step), (0, -step)):
                    visits.append((key, float(np.clip(u + du, EDGE_MARGIN, 1 - EDGE_MARGIN)),
                                   float(np.clip(v + dv, EDGE_MARGIN, 1 - EDGE_MARGIN))))
            improved = self._run(visits, f"round{k + 1}")
            for pair in live:
                if pair not in improved:
                    self.best[pair][3] /= 2
        return self

    def result(self):
        """(points, simulate_arc-like result over all of them), or None if nothing was searched."""
        if not self.points:
            return None
        out = {}
        for edge in ("rise", "fall"):
            out[edge] = {k: np.concatenate([s[edge][k] for s in self.sims]) for k in ("delay", "slew")}
            out[edge]["in_edge"] = self.sims[0][edge]["in_edge"]
        out["dv_for_rising_input"] = np.concatenate([s["dv_for_rising_input"] for s in self.sims])
        return self.points, out


def search(kit, corner, draft, refs, folder, jobs=None):
    """{(cell, pin): (points, simulated result)} of the search in every arc of the draft Liberty that
    `refs` (validate.References) simulated; arcs in parallel, the rounds of one arc in turn."""
    from . import _simulated_positive
    header = kit.liberty_header(corner.reference_liberty)
    lib = read_liberty(draft)

    def one(name, arc):
        c = CELLS[name]
        tables = lib[name].arc(arc.related_pin, c.output).tables
        side = dict(arc.side)
        positive = _simulated_positive(refs.truth[name], arc.related_pin, side, corner.vdd)

        def simulate(points, label):
            return heldout.simulate_arc(kit, corner, header, name, arc.related_pin, side, positive, points,
                                        folder / f"{name}_{arc.related_pin}" / label)
        return ArcSearch(tables, refs.points[name], refs.arcs[(name, arc.related_pin)], simulate).run().result()

    arcs = [(name, arc) for name in refs.points for arc in CELLS[name].arcs]
    with ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        found = list(pool.map(lambda a: one(*a), arcs))
    return {(name, arc.related_pin): r for (name, arc), r in zip(arcs, found) if r is not None}

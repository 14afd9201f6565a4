"""The cells' drive at a corner, measured in ngspice: what every deck's windows and steps follow.

One deck (decks/drive.sp) puts every arc of every cell side by side, each into its own load
capacitor, and steps each input up and down (a 10 ps ramp). At two loads c1 < c2 it measures, for
each output edge, the settling time t_s (input at 50 % of VDD to the output within DRIVE_TOL of VDD
of its final rail) and the slew-threshold time t_r. For a lumped load C driven by a current
I(V) that depends on the output voltage alone,

    t_s(C) = t0 + C * integral_{tol VDD}^{VDD} dV / I(V)         (C dV/dt = -I(V))

is exactly linear in C, and so, nearly, is t_r(C) = tr0 + k C. The two loads give, per edge,

    t0        intrinsic settling time (self-loading, input ramp)                 s
    r_settle  = slope / ln(1 / DRIVE_TOL): the resistance of a plain RC that      ohm
              settles as fast; a line's time constants use it (wrtp.patterns)
    tr0, k    the output edge at a load: t_r(C) = tr0 + k C (the fastest edge    s, s/F
              sets time steps)

and the input capacitance of each arc, q / VDD over the rising input edge (F). Everything is
taken at the corner's section, VDD and temperature; one measurement a corner a process (cached).
docs/windows.md states how each deck uses these numbers.
"""
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import decks
from ..errors import SimulationError
from ..measure import SETTLE_TOL as DRIVE_TOL, Thresholds  # "settled": this close (of VDD) to the final rail
from ..sim.ngspice import run
from ..workdirs import run_dir
from . import cells as cell_lib

DRIVE_LOADS = (2e-15, 40e-15)   # F, the two loads of the linear fit
DRIVE_RAMP = 10e-12       # s, 0-100 % input ramp: a near step
DRIVE_START = 50e-12      # s, first input edge (after the operating point)
# A fixed bound, 2.6 x the slowest settling measured (NOR2_X1_LVT A rising into 40 fF at
# ss_100C_1v60, 4.68 ns, with the PMOS widths of the sizing rule, docs/cells.md; 4 ns, set for
# the kit's widths, left NOR2_X1's rise unsettled at ss_n40C_1v60): a weaker cell fails its
# measure, naming the deck.
DRIVE_HALF_WINDOW = 12e-9  # s
DRIVE_STEP = 1e-12        # s, largest step (the fastest edge, 2 fF at ff, lasts about 10 ps)
MEASURES = ("ts_a", "ts_b", "tr_a", "tr_b", "q_a")


@dataclass(frozen=True)
class EdgeDrive:
    """One output edge of one arc: t_s(C) = t0 + r_settle ln(1/tol) C; t_r(C) = tr0 + tr_per_f C."""
    t0: float          # s
    r_settle: float    # ohm
    tr0: float         # s
    tr_per_f: float    # s/F

    def settle(self, c, tol=DRIVE_TOL):
        """s from the input's 50 % to the output within `tol` of VDD of its rail, into a lumped c (F)."""
        return self.t0 + self.r_settle * np.log(1.0 / tol) * c

    def transition(self, c):
        """s, the output's slew-threshold time into a lumped c (F)."""
        return self.tr0 + self.tr_per_f * c


@dataclass(frozen=True)
class Drive:
    """Measured drive of every arc at one corner."""
    corner: str
    deck: Path
    edges: dict        # (cell, related pin) -> {'rise': EdgeDrive, 'fall': EdgeDrive} (output edge)
    c_in: dict         # (cell, related pin) -> F, input capacitance

    def arc(self, cell, pin="A"):
        return self.edges[(cell, pin)]

    def slowest(self, cell, pin="A"):
        """EdgeDrive with the larger t0 and r_settle of the arc's two edges (a bound on both)."""
        a, b = self.edges[(cell, pin)].values()
        return EdgeDrive(t0=max(a.t0, b.t0), r_settle=max(a.r_settle, b.r_settle),
                         tr0=min(a.tr0, b.tr0), tr_per_f=min(a.tr_per_f, b.tr_per_f))

    def fastest_transition(self, c, cells=None):
        """s, the fastest output edge of any arc (of `cells`, default all) into a lumped c (F)."""
        return min(e.transition(c) for (name, _), pair in self.edges.items()
                   if cells is None or name in cells for e in pair.values())


_CACHE = {}
_LOCK = threading.Lock()


def measure(kit, corner, workdir=None):
    """The Drive of every cell at `corner` (measured once a process; callers in threads share it).

    workdir: run folder (default <run folder>/<corner>/drive).

    Raises
    ------
    SimulationError naming the deck if a measure fails (a cell too weak for the window) or a
    settling time does not grow with the load.
    """
    key = (str(kit.root), corner)
    with _LOCK:
        if key not in _CACHE:
            _CACHE[key] = _measure(kit, corner, Path(workdir) if workdir else run_dir(corner.name, "drive"))
        return _CACHE[key]


def _arcs(cells=None):
    """Every arc of every cell, or of the named `cells` only."""
    return [(c, a) for c in cell_lib.CELLS.values() if cells is None or c.name in cells for a in c.arcs]


def _out_edges(cell, arc):
    """(output edge when the input rises, when it falls)."""
    return ("rise", "fall") if cell.timing_sense(arc.related_pin) == "positive_unate" else ("fall", "rise")


def write_deck(kit, corner, folder, cells=None):
    """Render drive.sp into `folder` (with the kit's section written out); returns the deck path.
    `cells`: these cells only (default all)."""
    folder.mkdir(parents=True, exist_ok=True)
    models = kit.write_section(corner.section, folder / "models.spice")
    th = Thresholds.from_header(kit.liberty_header(corner.reference_liberty))
    vdd = corner.vdd
    t2 = DRIVE_START + DRIVE_RAMP + DRIVE_HALF_WINDOW
    instances, measures = [], []
    for i, (c, a) in enumerate(_arcs(cells), start=1):
        nets = {a.related_pin: f"in{i}", c.output: f"out{i}"}
        nets.update({p: ("VPWR" if v else "VGND") for p, v in a.side.items()})
        instances.append(decks.render(
            "drive_arc.sp", i=i, cell=c.name, related_pin=a.related_pin, output=c.output,
            side_text=", ".join(f"{p}={v}" for p, v in sorted(a.side.items())) or "none",
            t_start=DRIVE_START, t_start_end=DRIVE_START + DRIVE_RAMP, t_second=t2,
            t_second_end=t2 + DRIVE_RAMP, ports=" ".join(nets.get(p, p) for p in c.ports)))
        edge_a, edge_b = _out_edges(c, a)
        values = {}
        for tag, edge in (("a", edge_a), ("b", edge_b)):
            rising = edge == "rise"
            lo, hi = ((th.slew_lower_rise, th.slew_upper_rise) if rising
                      else (th.slew_upper_fall, th.slew_lower_fall))
            values.update({f"edge_{tag}": edge, f"tr_{tag}_from": lo * vdd, f"tr_{tag}_to": hi * vdd,
                           f"settle_{tag}": (1 - DRIVE_TOL if rising else DRIVE_TOL) * vdd})
        measures.append(decks.render("drive_meas.sp", i=i, vmid=0.5 * vdd, t_second=t2,
                                     q_from=DRIVE_START - 1e-12, q_to=t2 - 1e-12, **values))
    includes = sorted({f'.include "{c.file.resolve()}"' for c, _ in _arcs(cells)})
    deck = folder / "drive.sp"
    deck.write_text(decks.render(
        "drive.sp", corner=corner.name, section=corner.section, vdd=float(vdd),
        temperature=float(corner.temperature), models=models.resolve(), cell_includes="\n".join(includes),
        t_start=DRIVE_START, t_second=t2, ramp=DRIVE_RAMP, half_window=DRIVE_HALF_WINDOW,
        loads=" ".join(f"{c:.9g}" for c in DRIVE_LOADS), tmax=DRIVE_STEP,
        tstop=t2 + DRIVE_RAMP + DRIVE_HALF_WINDOW, settle_pct=100 * DRIVE_TOL,
        instances="\n".join(instances), measures="".join(measures)))
    return deck


def read_run(r, corner, cells=None):
    """Drive from a finished run of drive.sp (its log's measures, in loop order); `cells` as written."""
    arcs = _arcs(cells)
    names = [f"{m}{i}" for i in range(1, len(arcs) + 1) for m in MEASURES]
    got = {}
    for name, value in r.measures():
        got.setdefault(name, []).append(value)
    missing = [n for n in names if len(got.get(n, [])) != len(DRIVE_LOADS)]
    if missing:
        raise SimulationError(f"{r.deck}: measures {', '.join(missing[:4])} not found once a load "
                              f"({len(DRIVE_LOADS)} loads)")
    c1, c2 = DRIVE_LOADS
    edges, c_in = {}, {}
    for i, (c, a) in enumerate(arcs, start=1):
        pair = {}
        for tag, edge in zip(("a", "b"), _out_edges(c, a)):
            (s1, s2), (r1, r2) = got[f"ts_{tag}{i}"], got[f"tr_{tag}{i}"]
            slope = (s2 - s1) / (c2 - c1)
            if not slope > 0:
                raise SimulationError(f"{r.deck}: {c.name} {a.related_pin} {edge}: settling time "
                                      f"{s1:.4g} s at {c1:g} F, {s2:.4g} s at {c2:g} F does not grow with the load")
            pair[edge] = EdgeDrive(t0=s1 - slope * c1, r_settle=slope / np.log(1.0 / DRIVE_TOL),
                                   tr0=r1 - (r2 - r1) / (c2 - c1) * c1, tr_per_f=(r2 - r1) / (c2 - c1))
        edges[(c.name, a.related_pin)] = pair
        c_in[(c.name, a.related_pin)] = max(abs(q) for q in got[f"q_a{i}"]) / corner.vdd
    return Drive(corner=corner.name, deck=r.deck, edges=edges, c_in=c_in)


def _measure(kit, corner, folder):
    return read_run(run(write_deck(kit, corner, folder)), corner)

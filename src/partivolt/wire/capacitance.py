"""The kit's own RC rules (OpenRCX, libs.tech/openlane/rules.openrcx.<kit>.<rc>.<flavour>) as the
independent check of the extracted bus capacitance.

The rules file holds, per routing layer (`Metal <n>`, numbered as the tech LEF's routing layers:
li1 = 1, met1 = 2) and context (`OVER 0` = over the substrate with nothing under), tables of rows
`dist cc fringe res`: for a wire edge whose nearest same-layer neighbour is `dist` um away, the
coupling capacitance to that neighbour (cc) and the capacitance to ground of that side (fringe),
both in pF/um. A row with cc = 0 (the largest dist) is an edge with no neighbour. A wire's
ground capacitance is the sum of its two sides' fringe; its coupling is cc to each neighbour.
"""
import re
from dataclasses import dataclass

import numpy as np

from ..errors import NoKit
from .geometry import routing_index

PF_TO_FF = 1e3


@dataclass(frozen=True)
class DistTable:
    metal: int
    context: str          # e.g. 'OVER 0'
    width: float          # um, the pattern's wire width
    rows: np.ndarray      # (n, 4): dist um, cc pF/um, fringe pF/um, res

    def at(self, dist):
        """(cc, fringe) in fF/um at edge spacing `dist` um, linear between rows (no extrapolation)."""
        d = self.rows[:, 0]
        coupled = self.rows[self.rows[:, 1] > 0]
        if not coupled[0, 0] <= dist <= coupled[-1, 0]:
            raise ValueError(f"Metal {self.metal} {self.context}: spacing {dist} um is outside the "
                             f"table's coupled rows {coupled[0, 0]} .. {coupled[-1, 0]} um")
        cc = np.interp(dist, coupled[:, 0], coupled[:, 1])
        fr = np.interp(dist, coupled[:, 0], coupled[:, 2])
        return cc * PF_TO_FF, fr * PF_TO_FF

    def isolated_fringe(self):
        """fF/um of a side with no neighbour: the cc = 0 row at the table's largest dist."""
        free = self.rows[self.rows[:, 1] == 0]
        if not len(free):
            raise NoKit(f"Metal {self.metal} {self.context}: no row without coupling")
        return free[np.argmax(free[:, 0]), 2] * PF_TO_FF

    def rows_used(self, dist):
        """The table rows an interpolation at `dist` reads (for the docs and the report)."""
        d = self.rows[:, 0]
        lo = self.rows[d <= dist][-1:]
        hi = self.rows[d >= dist][:1]
        return np.unique(np.vstack([lo, hi]), axis=0)


def read_rules(path):
    """{(metal, context): DistTable} of every DIST table in an OpenRCX rules file."""
    tables, head, rows, width = {}, None, None, None
    for line in open(path):
        s = line.strip()
        m = re.fullmatch(r"Metal\s+(\d+)\s+((?:OVER|UNDER|DIAGUNDER|RESOVER)\s+\d+(?:\s+UNDER\s+\d+)?)", s)
        if m:
            head = (int(m.group(1)), " ".join(m.group(2).split()))
            continue
        m = re.fullmatch(r"DIST\s+count\s+\d+\s+width\s+(\S+)", s)
        if m and head:
            width, rows = float(m.group(1)), []
            continue
        if s == "END DIST" and rows is not None:
            tables[head] = DistTable(head[0], head[1], width, np.array(rows, float).reshape(-1, 4))
            head, rows = None, None
            continue
        if rows is not None and s:
            rows.append([float(v) for v in s.split()])
    return tables


def rules_table(kit, rc_corner, layer="met1", context="OVER 0", flavour="calibre"):
    path = kit.openrcx_rules(rc_corner, flavour)
    metal = routing_index(kit, rc_corner, layer)
    tables = read_rules(path)
    if (metal, context) not in tables:
        raise NoKit(f"{path}: no 'Metal {metal} {context}' table ({layer})")
    return tables[(metal, context)]


@dataclass(frozen=True)
class RulesCaps:
    """What the rules give for an N-line bus at one spacing (fF/um)."""
    total: np.ndarray       # (N,) each line's total: both sides' fringe plus coupling
    coupling: float         # to each nearest neighbour
    ground: np.ndarray      # (N,)


def bus_caps(table, lines, spacing):
    """Per-line capacitance of `lines` parallel wires at edge spacing `spacing` (um) by the rules."""
    cc, fr = table.at(spacing)
    fr_free = table.isolated_fringe()
    ground = np.array([(fr if i > 0 else fr_free) + (fr if i < lines - 1 else fr_free)
                       for i in range(lines)])
    neighbours = np.array([(i > 0) + (i < lines - 1) for i in range(lines)])
    return RulesCaps(total=ground + cc * neighbours, coupling=cc, ground=ground)


@dataclass(frozen=True)
class CapCheck:
    """Extracted against the rules: each line's total and each neighbour pair's coupling."""
    total_ratio: np.ndarray      # (N,) extracted / rules
    coupling_ratio: np.ndarray   # (N-1,) adjacent pairs, extracted / rules
    bound: float                 # relative

    @property
    def worst(self):
        r = np.concatenate([self.total_ratio, self.coupling_ratio])
        return float(np.max(np.abs(r - 1.0)))

    @property
    def ok(self):
        return self.worst <= self.bound


def check_caps(ground, coupling, rules, bound):
    """Compare extracted ground (N,) and coupling (N, N) caps (fF/um) with the rules' values."""
    ground = np.asarray(ground, float)
    coupling = np.array(coupling, float)
    np.fill_diagonal(coupling, 0.0)
    total = ground + coupling.sum(axis=1)
    adjacent = np.array([coupling[i, i + 1] for i in range(len(ground) - 1)])
    return CapCheck(total_ratio=total / rules.total, coupling_ratio=adjacent / rules.coupling,
                    bound=bound)

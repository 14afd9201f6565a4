"""The bus capacitance of each RC corner: which extraction gives which component, its checks, and
the kit's OpenRCX rules tables.

Adopted (docs/wire-model.md, "C"): a line's ground C from OpenRCX's extraction of the RC corner
(its rules shield a side's fringe as a 2-D field solve does; Magic's sidewall model leaves an
inner line 2.6 x too little), the coupling from Magic's extraction in the style chosen for the RC
corner (MAGIC_STYLE). Checks, each component on its own, none sharing what it checks:

    coupling (k, j):  Magic / OpenRCX of the same RC corner - 1              within EXTRACTED_C_REL
    ground k:         (g_k / g_iso) / (g_k / g_iso)_field - 1                within EXTRACTED_C_REL

where g_iso is the isolated line's ground C of the same source (OpenRCX: both sides' no-neighbour
fringe of the rules; field solve: one line alone): the field solve has no permittivity from the
kit, and the ratio does not depend on a homogeneous one.

The rules files (libs.tech/openlane/rules.openrcx.<kit>.<rc>.<flavour>):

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

from ..acceptance import EXTRACTED_C_REL
from ..acceptance import EXTRACTED_C_REL as C_BOUND  # noqa: F401  the old name, read by tests/test_fieldsolve.py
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


# The Magic extraction style whose coupling each RC corner takes (chosen by measurement,
# docs/wire-model.md): the tech file's high-C variant for max; for min the nominal style, because
# its low-C variants (hrlc, lrlc) give every line MORE total C than nominal at minimum pitch.
MAGIC_STYLE = {"min": "ngspice()", "nom": "ngspice()", "max": "ngspice(hrhc)"}


@dataclass(frozen=True)
class RcCaps:
    """The two extractions of one RC corner and the capacitance the wire model adopts from them.

    magic, openrcx : partivolt.layout.signoff.BusCap (fF/um)
    ground : (N,) fF/um, OpenRCX's; coupling : (N, N) fF/um, Magic's
    """
    rc_corner: str
    magic: object
    openrcx: object

    def __post_init__(self):
        if abs(self.magic.length - self.openrcx.length) > 1e-6 * self.magic.length:
            raise ValueError(f"RC corner {self.rc_corner}: Magic extracted {self.magic.length} um, "
                             f"OpenRCX {self.openrcx.length} um")

    @property
    def ground(self):
        return np.asarray(self.openrcx.ground, float)

    @property
    def coupling(self):
        return np.asarray(self.magic.coupling, float)

    @property
    def length(self):
        return self.magic.length

    @property
    def source(self):
        return f"ground from {self.openrcx.source}, coupling from {self.magic.source}"


def totals(ground, coupling):
    """(N,) each line's total C: its ground plus every coupling (the Maxwell diagonal)."""
    cc = np.array(coupling, float)
    np.fill_diagonal(cc, 0.0)
    return np.asarray(ground, float) + cc.sum(axis=1)


@dataclass(frozen=True)
class Component:
    """One component of the bus C against its reference: fid, value, reference (same units)."""
    fid: str
    value: float
    reference: float
    what: str

    @property
    def error(self):
        """Relative error; a value against a zero reference (or the reverse) is infinitely off."""
        if self.reference == 0:
            return 0.0 if self.value == 0 else np.inf
        return abs(self.value / self.reference - 1.0)

    def ok(self, bound=EXTRACTED_C_REL):
        return self.error <= bound


def coupling_components(rc, coupling, reference):
    """Each pair's coupling (fF/um) against the reference extraction's, `wire.c.<rc>.line<k>-<j>.coupling`.

    Every pair that either side couples is a component (a coupling one side misses is infinitely off).
    """
    n = len(coupling)
    return [Component(f"wire.c.{rc}.line{i + 1}-{j + 1}.coupling", float(coupling[i][j]), float(reference[i][j]),
                      "coupling fF/um")
            for i in range(n) for j in range(i + 1, n) if coupling[i][j] or reference[i][j]]


def ground_components(rc, ground, isolated, field_ground, field_isolated):
    """Each line's ground C relative to an isolated line's, against the field solve's same ratio:
    `wire.c.<rc>.line<k>.ground`."""
    return [Component(f"wire.c.{rc}.line{k + 1}.ground", float(ground[k] / isolated),
                      float(field_ground[k] / field_isolated), "ground / isolated line's ground")
            for k in range(len(ground))]


def isolated_ground(kit, rc_corner, layer="met1", flavour="calibre"):
    """fF/um to ground of a line alone by the rules: both sides' no-neighbour fringe (what OpenRCX
    extracts for a wire with no neighbour)."""
    return 2.0 * rules_table(kit, rc_corner, layer, flavour=flavour).isolated_fringe()


def worse_than_nominal(rc_corner, value, nominal):
    """The sign-off RC corner comparator: max must be >= nominal, min <= nominal (nom: equal)."""
    value, nominal = np.asarray(value, float), np.asarray(nominal, float)
    if rc_corner == "max":
        return value >= nominal
    if rc_corner == "min":
        return value <= nominal
    if rc_corner == "nom":
        return value == nominal
    raise ValueError(f"RC corner '{rc_corner}' is not one of min, nom, max")

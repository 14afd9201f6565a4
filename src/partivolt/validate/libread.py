"""Read the Liberty facts validation checks: pins, functions, capacitances, arcs and NLDM tables.

Independent of the writer: this reads the written text back with liberty-parser. Kit
Liberty files are large (12 MB); `read_cells` cuts the named cell groups out of the text
and parses only those.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from ..errors import PartivoltError

ENTRIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass
class Table:
    """An NLDM table: rows index_1 (input_net_transition, ns), columns index_2 (load, pF)."""
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray

    def at(self, slew, load):
        """Bilinear interpolation inside the table (ns); a point outside is an error."""
        x, y = self.index_1, self.index_2
        if not (x[0] <= slew <= x[-1] and y[0] <= load <= y[-1]):
            raise PartivoltError(f"point ({slew}, {load}) outside the table "
                                 f"[{x[0]}, {x[-1]}] x [{y[0]}, {y[-1]}]")
        i = min(max(np.searchsorted(x, slew) - 1, 0), len(x) - 2)
        j = min(max(np.searchsorted(y, load) - 1, 0), len(y) - 2)
        u = (slew - x[i]) / (x[i + 1] - x[i])
        v = (load - y[j]) / (y[j + 1] - y[j])
        z = self.values
        return float((1 - u) * (1 - v) * z[i, j] + u * (1 - v) * z[i + 1, j]
                     + (1 - u) * v * z[i, j + 1] + u * v * z[i + 1, j + 1])


@dataclass
class Arc:
    related_pin: str
    out_pin: str
    timing_sense: str
    tables: dict = field(default_factory=dict)   # entry name -> Table


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_capacitance: float | None = None


@dataclass
class Cell:
    name: str
    area: float | None
    pins: dict
    arcs: list

    def arc(self, related_pin, out_pin):
        for a in self.arcs:
            if a.related_pin == related_pin and a.out_pin == out_pin:
                return a
        raise PartivoltError(f"{self.name}: no timing arc {related_pin} -> {out_pin}")


def _s(v):
    """An attribute value or group argument as a plain string."""
    v = getattr(v, "value", v)
    return None if v is None else str(v).strip().strip('"')


def _f(v):
    return None if v is None else float(_s(v))


def _table(group):
    i1 = group.get_array("index_1").ravel()
    i2 = group.get_array("index_2").ravel()
    values = group.get_array("values")
    if values.shape != (len(i1), len(i2)):
        raise PartivoltError(f"table {group.group_name}: values {values.shape} for indices "
                             f"{len(i1)} x {len(i2)}")
    return Table(i1, i2, values)


def _cell(group):
    pins, arcs = {}, []
    for p in group.get_groups("pin"):
        name = _s(p.args[0])
        pins[name] = Pin(name, _s(p.get("direction")), _s(p.get("function")), _f(p.get("capacitance")),
                         _f(p.get("rise_capacitance")), _f(p.get("fall_capacitance")),
                         _f(p.get("max_capacitance")))
        for t in p.get_groups("timing"):
            tables = {e: _table(t.get_group(e)) for e in ENTRIES if t.get_groups(e)}
            arcs.append(Arc(_s(t.get("related_pin")), name, _s(t.get("timing_sense")), tables))
    return Cell(_s(group.args[0]), _f(group.get("area")), pins, arcs)


def read_liberty(path):
    """Every cell of a Liberty file, {name: Cell}."""
    lib = parse_liberty(Path(path).read_text())
    return {c.name: c for c in (_cell(g) for g in lib.get_groups("cell"))}


def cut_cell(text, name):
    """The text of one `cell (name) { ... }` group of a Liberty file's text."""
    m = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{", text, re.M)
    if not m:
        raise PartivoltError(f"no cell {name} in the Liberty text")
    i, depth = m.end(), 1
    while depth:
        if i >= len(text):
            raise PartivoltError(f"cell {name}: unbalanced braces")
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
    return text[m.start():i]


def read_cells(path, names):
    """Only the named cells of a (large) Liberty file, {name: Cell}."""
    text = Path(path).read_text()
    body = "\n".join(cut_cell(text, n) for n in names)
    lib = parse_liberty("library (cut) {\n" + body + "\n}\n")
    return {c.name: c for c in (_cell(g) for g in lib.get_groups("cell"))}

"""The project's own cells: what characterisation and the Liberty writer need to know of each.

Each cell is a SPICE subcircuit in tests/cases/<name>.sp (the same files serve as test decks);
its port order is read from that file's .subckt line.

Area: the cell's width in placement sites of the kit's hd row times the site, as a cell of this
size would be placed. The kit's tech LEF (libs.ref/sky130_fd_sc_hd/techlef) defines the site
`unithd` as 0.46 x 2.72 um; the kit's own inv_1, nand2_1 and buf_1 layouts, with the same
transistor widths as ours, are 3 sites wide (SIZE 1.380 BY 2.720 in its LEF), so each of ours
is given 3 sites: 3 x 0.46 x 2.72 = 3.7536 um^2.
"""
import re
from dataclasses import dataclass, field

from .. import REPO_DIR
from ..errors import PartivoltError
from . import logic

CELL_DIR = REPO_DIR / "tests" / "cases"
SITE_WIDTH = 0.46   # um, unithd of the kit's hd tech LEF
SITE_HEIGHT = 2.72  # um
SUPPLY_PINS = ("VPWR", "VGND", "VPB", "VNB")
# Liberty pg_pin (pg_type, voltage_name) of each supply pin, as the kit's hd cells declare them.
PG_PINS = {"VPWR": ("primary_power", "VPWR"), "VGND": ("primary_ground", "VGND"),
           "VPB": ("nwell", "VPB"), "VNB": ("pwell", "VNB")}


@dataclass(frozen=True)
class ArcSpec:
    """An input -> output arc and the values of the other inputs that let it through (sensitise it)."""
    related_pin: str
    side: dict = field(default_factory=dict)


@dataclass(frozen=True)
class CellSpec:
    name: str
    inputs: tuple
    output: str
    function: str          # Liberty syntax
    sites: int             # unithd sites the cell takes in an hd row
    arcs: tuple            # ArcSpec a sensitisable input

    @property
    def file(self):
        return CELL_DIR / f"{self.name}.sp"

    @property
    def area(self):
        """um^2"""
        return round(self.sites * SITE_WIDTH * SITE_HEIGHT, 6)

    @property
    def ports(self):
        """Port order of the subcircuit, from its .subckt line."""
        m = re.search(rf"^\.subckt\s+{self.name}\s+(.*)$", self.file.read_text(), re.M | re.I)
        if not m:
            raise PartivoltError(f"{self.file}: no .subckt {self.name}")
        return tuple(m.group(1).split())

    def timing_sense(self, pin):
        """positive_unate / negative_unate / non_unate, from the function alone."""
        return logic.timing_sense(self.function, pin, self.inputs)

    def check(self):
        """The description agrees with itself and with the subcircuit file; returns self."""
        ports = set(self.ports)
        want = set(self.inputs) | {self.output} | set(SUPPLY_PINS)
        if ports != want:
            raise PartivoltError(f"{self.file}: ports {sorted(ports)} are not {sorted(want)}")
        if set(logic.names(self.function)) != set(self.inputs):
            raise PartivoltError(f"{self.name}: function {self.function} does not read exactly {self.inputs}")
        for arc in self.arcs:
            if set(arc.side) != set(self.inputs) - {arc.related_pin}:
                raise PartivoltError(f"{self.name}: arc {arc.related_pin} must set exactly the other inputs")
            if not logic.sensitises(self.function, arc.related_pin, arc.side):
                raise PartivoltError(f"{self.name}: side inputs {arc.side} block arc {arc.related_pin}")
        return self


CELLS = {c.name: c.check() for c in (
    CellSpec("INV_X1", ("A",), "Y", "!A", 3, (ArcSpec("A"),)),
    CellSpec("NAND2_X1", ("A", "B"), "Y", "!(A&B)", 3,
             (ArcSpec("A", {"B": 1}), ArcSpec("B", {"A": 1}))),
    CellSpec("BUF_X1", ("A",), "X", "A", 3, (ArcSpec("A"),)),
)}


def cell(name):
    """One cell's description; an unknown name is an error listing the known ones."""
    if name not in CELLS:
        raise PartivoltError(f"unknown cell '{name}' (known: {', '.join(CELLS)})")
    return CELLS[name]

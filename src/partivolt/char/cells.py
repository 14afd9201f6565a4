"""The project's own cells: what characterisation, validation and the Liberty writer need of each.

Every cell is declared once, in cells.toml at the top of the repository: function, arcs, footprint,
reference, and its device table (model, terminals, w, l, nf, junctions of every transistor).
Two netlists come from that one declaration, for two different readers:

- the committed netlist tests/cases/<name>.sp, which the characteriser simulates; check_netlist
  compares it with the table device by device, as LVS compares properties (a wrong L fails);
- reference_netlist(), written from the table into a validation run folder: the held-out, truth-table
  and pin-capacitance decks simulate that, so a fault in the committed netlist shows as a figure
  outside its bound rather than hiding in both sides of the comparison.

Area: the cell's width in placement sites of the kit's hd row times the site. The kit's tech LEF
(libs.ref/sky130_fd_sc_hd/techlef) defines the site `unithd` as 0.46 x 2.72 um; cells.toml gives
each cell's sites and why.
"""
import re
import tomllib
from dataclasses import dataclass, field

from .. import REPO_DIR
from ..errors import PartivoltError, SpecError
from . import logic

CELLS_FILE = REPO_DIR / "cells.toml"
CELL_DIR = REPO_DIR / "tests" / "cases"
SITE_WIDTH = 0.46   # um, unithd of the kit's hd tech LEF
SITE_HEIGHT = 2.72  # um
SUPPLY_PINS = ("VPWR", "VGND", "VPB", "VNB")
# Liberty pg_pin (pg_type, voltage_name) of each supply pin, as the kit's hd cells declare them.
PG_PINS = {"VPWR": ("primary_power", "VPWR"), "VGND": ("primary_ground", "VGND"),
           "VPB": ("nwell", "VPB"), "VNB": ("pwell", "VNB")}
MODEL_PREFIX = "sky130_fd_pr__"
# the standard-Vt model of each lvt one: an lvt cell's twin, its independent reference
SVT_OF = {"nfet_01v8_lvt": "nfet_01v8", "pfet_01v8_lvt": "pfet_01v8"}
MODELS = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
# Device properties compared by check_netlist: geometry exactly as written (6 significant digits).
PROPERTY_RTOL = 1e-6


@dataclass(frozen=True)
class Device:
    """One transistor of a cell's device table (um, um^2)."""
    name: str
    model: str          # without the sky130_fd_pr__ prefix
    drain: str
    gate: str
    source: str
    bulk: str
    w: float            # total over the fingers
    l: float
    nf: int
    ad: float
    as_: float
    pd: float
    ps: float

    def line(self, model=None):
        """The instance line of a netlist (model: another model name, for a twin)."""
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.bulk} "
                f"{MODEL_PREFIX}{model or self.model} w={self.w:g} l={self.l:g} nf={self.nf:d} "
                f"ad={self.ad:g} as={self.as_:g} pd={self.pd:g} ps={self.ps:g}")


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
    drive: int = 1         # drive strength (the N of _XN): its load axis is N x the spec's (nldm.cell_grid)
    devices: tuple = ()    # Device, the cell's device table
    kit_cell: str | None = None   # the kit cell whose tables are the reference (standard Vt)
    svt_twin: bool = False        # reference: the same devices with standard-Vt models (lvt cells)

    @property
    def file(self):
        """The committed netlist the characteriser simulates."""
        return CELL_DIR / f"{self.name}.sp"

    @property
    def area(self):
        """um^2"""
        return round(self.sites * SITE_WIDTH * SITE_HEIGHT, 6)

    @property
    def ports(self):
        """Port order of the subcircuit: inputs, output, supplies (the committed files agree: check_netlist)."""
        return (*self.inputs, self.output, *SUPPLY_PINS)

    @property
    def is_lvt(self):
        return any(d.model.endswith("_lvt") for d in self.devices)

    def timing_sense(self, pin):
        """positive_unate / negative_unate / non_unate, from the function alone."""
        return logic.timing_sense(self.function, pin, self.inputs)

    def check(self):
        """The description agrees with itself; returns self."""
        if set(logic.names(self.function)) != set(self.inputs):
            raise SpecError(f"{CELLS_FILE}: {self.name}: function {self.function} does not read exactly {self.inputs}")
        for arc in self.arcs:
            if set(arc.side) != set(self.inputs) - {arc.related_pin}:
                raise SpecError(f"{CELLS_FILE}: {self.name}: arc {arc.related_pin} must set exactly the other inputs")
            if not logic.sensitises(self.function, arc.related_pin, arc.side):
                raise SpecError(f"{CELLS_FILE}: {self.name}: side inputs {arc.side} block arc {arc.related_pin}")
        if not self.devices:
            raise SpecError(f"{CELLS_FILE}: {self.name}: no devices")
        if not (isinstance(self.drive, int) and self.drive >= 1):
            raise SpecError(f"{CELLS_FILE}: {self.name}: drive must be a whole number >= 1")
        for d in self.devices:
            if d.model not in MODELS:
                raise SpecError(f"{CELLS_FILE}: {self.name} {d.name}: model {d.model} is not one of {MODELS}")
        if (self.kit_cell is None) == (not self.svt_twin):
            raise SpecError(f"{CELLS_FILE}: {self.name}: reference must be a kit cell or the svt twin, one of them")
        if self.svt_twin != self.is_lvt:
            raise SpecError(f"{CELLS_FILE}: {self.name}: the svt-twin reference is for lvt cells, a kit cell for the others")
        return self


def _device(cell_name, row):
    if len(row) != 13:
        raise SpecError(f"{CELLS_FILE}: {cell_name}: a device row has 13 columns, got {row}")
    name, model, d, g, s, b, w, l, nf, ad, as_, pd, ps = row
    if not (isinstance(nf, int) and nf >= 1) or min(w, l, ad, as_, pd, ps) <= 0:
        raise SpecError(f"{CELLS_FILE}: {cell_name} {name}: sizes must be positive and nf a whole number")
    return Device(name, model, d, g, s, b, float(w), float(l), nf, float(ad), float(as_), float(pd), float(ps))


def load(path=CELLS_FILE):
    """{name: CellSpec} of the cell set, checked; a malformed file is a SpecError."""
    try:
        raw = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise SpecError(f"{path}: {e}") from None
    out = {}
    for name, t in raw.items():
        try:
            ref = t["reference"]
            out[name] = CellSpec(
                name, tuple(t["inputs"]), t["output"], t["function"], int(t["sites"]),
                tuple(ArcSpec(a["pin"], dict(a.get("side", {}))) for a in t["arcs"]),
                t["drive"], tuple(_device(name, r) for r in t["devices"]),
                kit_cell=ref.get("kit"), svt_twin=bool(ref.get("svt_twin", False))).check()
        except (KeyError, TypeError, ValueError) as e:
            raise SpecError(f"{path}: cell {name}: {type(e).__name__} {e}") from None
    return out


CELLS = load()


def cell(name):
    """One cell's description; an unknown name is an error listing the known ones."""
    if name not in CELLS:
        raise PartivoltError(f"unknown cell '{name}' (known: {', '.join(CELLS)})")
    return CELLS[name]


def reference_netlist(c, svt_twin=False):
    """The cell's subcircuit written from its device table (svt_twin: lvt models swapped for standard Vt)."""
    lines = [f"* {c.name} written from cells.toml" + (" as its standard-Vt twin" if svt_twin else ""),
             f".subckt {c.name} {' '.join(c.ports)}"]
    lines += [d.line(SVT_OF.get(d.model, d.model) if svt_twin else None) for d in c.devices]
    lines.append(f".ends {c.name}")
    return "\n".join(lines) + "\n"


_INSTANCE = re.compile(r"^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$", re.I)


def read_netlist(path, name):
    """(ports, {device name: (drain, gate, source, bulk, model, {property: value})}) of subckt `name`."""
    text = path.read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", text, re.M | re.I | re.S)
    if not m:
        raise PartivoltError(f"{path}: no .subckt {name} ... .ends")
    devices = {}
    for line in m.group(2).splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        d = _INSTANCE.match(line)
        if not d:
            raise PartivoltError(f"{path}: {name}: not a device instance: {line}")
        dev, dr, g, s, b, model, props = d.groups()
        values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", props))
        try:
            values = {k.lower(): float(v) for k, v in values.items()}
        except ValueError:
            raise PartivoltError(f"{path}: {name} X{dev}: a property is not a number: {props}") from None
        devices[dev] = (dr, g, s, b, model, values)
    return tuple(m.group(1).split()), devices


def check_netlist(c, path=None):
    """Mismatches of a netlist (default the committed one) against the cell's device table, as LVS
    reports them: ports, missing or extra devices, and per device its model, terminals (drain and
    source interchangeable, with their junctions) and w, l, nf, ad, as, pd, ps. [] when they agree."""
    path = path or c.file
    ports, found = read_netlist(path, c.name)
    problems = []
    if ports != c.ports:
        problems.append(f"ports {' '.join(ports)}, declared {' '.join(c.ports)}")
    declared = {d.name: d for d in c.devices}
    problems += [f"X{n}: not in the device table" for n in sorted(set(found) - set(declared))]
    problems += [f"X{n}: missing" for n in sorted(set(declared) - set(found))]
    for n in sorted(set(found) & set(declared)):
        d, (dr, g, s, b, model, props) = declared[n], found[n]
        want = {"w": d.w, "l": d.l, "nf": d.nf, "ad": d.ad, "as": d.as_, "pd": d.pd, "ps": d.ps}
        if (dr, s) == (d.source, d.drain) and (dr, s) != (d.drain, d.source):
            want.update({"ad": d.as_, "as": d.ad, "pd": d.ps, "ps": d.pd})   # drain and source swapped
        elif (dr, s) != (d.drain, d.source):
            problems.append(f"X{n}: drain/source {dr}/{s}, declared {d.drain}/{d.source}")
        if (g, b) != (d.gate, d.bulk):
            problems.append(f"X{n}: gate/bulk {g}/{b}, declared {d.gate}/{d.bulk}")
        if model != MODEL_PREFIX + d.model:
            problems.append(f"X{n}: model {model}, declared {MODEL_PREFIX + d.model}")
        for k, v in want.items():
            got = props.get(k, 1.0 if k == "nf" else None)   # nf defaults to 1 in the kit's models
            if got is None or abs(got - v) > PROPERTY_RTOL * abs(v):
                problems.append(f"X{n}: {k} = {got}, declared {v:g}")
    return problems

"""The spec file: named corners, SDC values, derates, limits, bus and grid settings.

A corner is named two ways: by its kit name (the table key, e.g. `ss_n40C_1v60`, as the kit's
Liberty files are named) and by the name an engineer says (its alias, e.g. `cold-low-supply`).
`Spec.corner` and `Spec.select` take either; `select('all')` gives every corner in spec order.
"""
import dataclasses
import tomllib
from dataclasses import dataclass

from . import REPO_DIR
from .errors import SpecError

DEFAULT_SPEC = REPO_DIR / "spec.toml"
RC_CORNERS = ("min", "nom", "max")
ALL = "all"
CORNER_FIELDS = ("alias", "section", "vdd", "temperature", "rc_corner", "rc_reason", "reference_liberty")


@dataclass(frozen=True)
class Corner:
    name: str                # kit name, e.g. tt_025C_1v80
    section: str             # .lib section of the kit's combined library
    vdd: float               # V
    temperature: float       # C
    rc_corner: str           # min / nom / max
    reference_liberty: str   # the kit's Liberty of this corner (header and reference tables)
    alias: str = ""          # the engineer's name, e.g. nominal
    rc_reason: str = ""      # why this RC corner goes with these devices

    @property
    def label(self):
        """'tt_025C_1v80 (nominal)'"""
        return f"{self.name} ({self.alias})" if self.alias else self.name


@dataclass(frozen=True)
class Spec:
    path: object
    kit: str
    default_corner: str
    corners: dict
    sdc: dict
    derate: dict
    limits: dict
    bus: dict
    characterisation: dict
    sweep: dict = None       # [sweep], checked by _check_sweep (partivolt.sweep)
    buses: dict = None       # {name: table like [bus]}: [buses.<name>], further buses (with_bus)

    def corner(self, name=None):
        """The corner named by kit name or alias, or the default one; an unknown name is an
        error listing the known ones."""
        name = name or self.default_corner
        if name in self.corners:
            return self.corners[name]
        for c in self.corners.values():
            if c.alias == name:
                return c
        known = ", ".join(c.label for c in self.corners.values())
        raise SpecError(f"unknown corner '{name}' (the spec {self.path} names: {known}; or '{ALL}')")

    def select(self, name=None):
        """[Corner]: the one named (kit name or alias), or every corner for 'all'."""
        if name == ALL:
            return list(self.corners.values())
        return [self.corner(name)]

    def with_bus(self, name):
        """This spec with [buses.<name>] as its [bus]: every step of the bus chain (layout, wire
        model, case files, patterns, WR-TP) reads spec.bus, so a second bus goes through it unchanged."""
        buses = self.buses or {}
        if name not in buses:
            raise SpecError(f"unknown bus '{name}' (the spec {self.path} names: {', '.join(buses) or 'none'})")
        return dataclasses.replace(self, bus=buses[name])

    @property
    def sample(self):
        """The sampled characterisation (cells, slews, loads) CI builds at non-default corners."""
        return self.characterisation["sample"]

    def sweep_grid(self, sample=False):
        """(supplies V, temperatures C) of the (V, T) sweep: the full box from the ranges of [sweep], or
        the lists of [sweep.sample] (CI's sample, points of the full box)."""
        if sample:
            s = self.sweep["sample"]
            return [float(v) for v in s["vdd"]], [float(t) for t in s["temperature"]]
        return sweep_range(self.sweep["vdd"]), sweep_range(self.sweep["temperature"])


def _check_fields(where, table, fields):
    """A spec table holds every one of `fields` and nothing else (one SpecError line)."""
    missing = [k for k in fields if k not in table]
    if missing:
        raise SpecError(f"{where}: missing {', '.join(missing)}")
    unknown = sorted(set(table) - set(fields))
    if unknown:
        raise SpecError(f"{where}: unknown field {', '.join(unknown)}")


def _corner(path, name, c):
    where = f"{path}: [corners.{name}]"
    _check_fields(where, c, CORNER_FIELDS)
    if c["rc_corner"] not in RC_CORNERS:
        raise SpecError(f"{where}: rc_corner '{c['rc_corner']}' is not one of {', '.join(RC_CORNERS)}")
    try:
        vdd, temperature = float(c["vdd"]), float(c["temperature"])
    except (TypeError, ValueError):
        raise SpecError(f"{where}: vdd and temperature must be numbers") from None
    if not vdd > 0:
        raise SpecError(f"{where}: vdd {vdd} V is not positive")
    return Corner(name=name, alias=str(c["alias"]), section=str(c["section"]), vdd=vdd,
                  temperature=temperature, rc_corner=c["rc_corner"], rc_reason=str(c["rc_reason"]),
                  reference_liberty=str(c["reference_liberty"]))


def load(path=None, kit=None):
    """Read and check the spec. `kit` overrides the kit named in the file."""
    path = path or DEFAULT_SPEC
    from pathlib import Path
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"no spec file at {path}")
    try:
        with open(path, "rb") as f:
            raw = tomllib.load(f)
    except tomllib.TOMLDecodeError as e:
        raise SpecError(f"{path}: {e}") from None
    try:
        corners = {name: _corner(path, name, c) for name, c in raw["corners"].items()}
        names = [c.alias for c in corners.values()] + list(corners)
        dup = sorted({n for n in names if names.count(n) > 1 or n == ALL})
        if dup:
            raise SpecError(f"{path}: corner name(s) used twice or reserved: {', '.join(dup)}")
        spec = Spec(path=path, kit=kit or raw["kit"], default_corner=raw["default_corner"],
                    corners=corners, sdc=raw["sdc"], derate=raw["derate"], limits=raw["limits"],
                    bus=raw["bus"], characterisation=raw["characterisation"], sweep=raw["sweep"],
                    buses=raw.get("buses", {}))
        _check_bus(f"{path}: [bus]", spec.bus)
        for name, bus in spec.buses.items():
            _check_bus(f"{path}: [buses.{name}]", bus)
        _check_sample(path, spec.characterisation)
        _check_sweep(path, spec.sweep)
    except KeyError as e:
        raise SpecError(f"{path}: missing key {e}") from None
    spec.corner()  # the default corner must exist
    return spec


BUS_FIELDS = ("lines", "layer", "length", "segments", "victim")


def _check_bus(where, bus):
    """A bus table: its fields, whole numbers of lines and sections, the victim one of its lines."""
    _check_fields(where, bus, BUS_FIELDS)
    for key in ("lines", "segments", "victim"):
        if not (isinstance(bus[key], int) and bus[key] >= 1):
            raise SpecError(f"{where}: {key} must be a whole number >= 1")
    if not 1 <= bus["victim"] <= bus["lines"]:
        raise SpecError(f"{where}: victim line {bus['victim']} is not one of 1..{bus['lines']}")
    if not (isinstance(bus["length"], (int, float)) and bus["length"] > 0):
        raise SpecError(f"{where}: length must be a positive length in um")


def _check_sample(path, ch):
    """The sample grid is a sub-grid of the full one (so the full Liberty holds every sample point)."""
    s = ch["sample"]
    for axis in ("slews", "loads"):
        off = [v for v in s[axis] if v not in ch[axis]]
        if off:
            raise SpecError(f"{path}: [characterisation.sample] {axis} {off} are not points of the full grid")


SWEEP_FIELDS = ("drivers", "receiver", "section", "sections", "bus_case", "line", "vdd", "temperature",
                "input_transition", "segments", "held_out_points", "seed", "lengths", "sample")
SWEEP_SAMPLE_FIELDS = ("vdd", "temperature", "held_out_points")
LENGTH_NAMES = ("cell", "wire")
_DIGITS = 9       # grid values are rounded to this many decimals (no 1.4500000000000002)


def sweep_range(r):
    """[from, from + step, ..., to] of a {from, to, step} table (checked by _check_sweep)."""
    n = round((r["to"] - r["from"]) / r["step"])
    return [round(r["from"] + i * r["step"], _DIGITS) for i in range(n + 1)]


def _check_range(where, name, r):
    if not isinstance(r, dict) or set(r) != {"from", "to", "step"}:
        raise SpecError(f"{where}: {name} must be a table {{from, to, step}}")
    try:
        lo, hi, step = (float(r[k]) for k in ("from", "to", "step"))
    except (TypeError, ValueError):
        raise SpecError(f"{where}: {name} from, to and step must be numbers") from None
    if not hi > lo:
        raise SpecError(f"{where}: {name} range {lo:g} .. {hi:g} is empty or inverted")
    if not step > 0:
        raise SpecError(f"{where}: {name} step {step:g} is not positive")
    n = (hi - lo) / step
    if abs(n - round(n)) > 1e-6:
        raise SpecError(f"{where}: {name} step {step:g} does not divide {lo:g} .. {hi:g}")
    r.update({"from": lo, "to": hi, "step": step})


def _check_sweep(path, sw):
    """The [sweep] table: known fields, ranges not empty nor inverted, cells that exist, a sample on
    the full grid. Each fault is one SpecError line."""
    from .char.cells import CELLS
    where = f"{path}: [sweep]"
    _check_fields(where, sw, SWEEP_FIELDS)
    for name in ("vdd", "temperature"):
        _check_range(where, name, sw[name])
    if not sw["vdd"]["from"] > 0:
        raise SpecError(f"{where}: vdd from {sw['vdd']['from']:g} V is not positive")
    if not sw["drivers"]:
        raise SpecError(f"{where}: no drivers")
    for role, name in [("driver", d) for d in sw["drivers"]] + [("receiver", sw["receiver"])]:
        if name not in CELLS:
            raise SpecError(f"{where}: {role} '{name}' is not a cell (cells: {', '.join(CELLS)})")
    if sw["section"] not in sw["sections"]:
        raise SpecError(f"{where}: section '{sw['section']}' is not one of sections {sw['sections']}")
    if sorted(sw["lengths"]) != sorted(LENGTH_NAMES) or not all(
            isinstance(v, (int, float)) and v > 0 for v in sw["lengths"].values()):
        raise SpecError(f"{where}.lengths: give {' and '.join(LENGTH_NAMES)}, each a positive length in um")
    for key in ("segments", "line", "held_out_points"):
        if not (isinstance(sw[key], int) and sw[key] >= 1):
            raise SpecError(f"{where}: {key} must be a whole number >= 1")
    if not (isinstance(sw["input_transition"], (int, float)) and sw["input_transition"] > 0):
        raise SpecError(f"{where}: input_transition must be a positive time in ns")
    s = sw["sample"]
    if sorted(s) != sorted(SWEEP_SAMPLE_FIELDS):
        raise SpecError(f"{where}.sample: give exactly {', '.join(SWEEP_SAMPLE_FIELDS)}")
    for name in ("vdd", "temperature"):
        full = sweep_range(sw[name])
        if not s[name] or any(not isinstance(v, (int, float)) for v in s[name]):
            raise SpecError(f"{where}.sample: {name} must be a list of numbers")
        off = [v for v in s[name] if not any(abs(v - g) < 1e-9 for g in full)]
        if off:
            raise SpecError(f"{where}.sample: {name} {off} are not points of the full grid")
        if sorted(s[name]) != list(s[name]) or len(set(s[name])) != len(s[name]):
            raise SpecError(f"{where}.sample: {name} must be increasing")
    if not (isinstance(s["held_out_points"], int) and s["held_out_points"] >= 1):
        raise SpecError(f"{where}.sample: held_out_points must be a whole number >= 1")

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


def _check_fields(where, table, fields, optional=()):
    """A spec table holds every one of `fields`, maybe some of `optional`, and nothing else."""
    if not isinstance(table, dict):
        raise SpecError(f"{where}: must be a table")
    missing = [k for k in fields if k not in table]
    if missing:
        raise SpecError(f"{where}: missing {', '.join(missing)}")
    unknown = sorted(set(table) - set(fields) - set(optional))
    if unknown:
        raise SpecError(f"{where}: unknown field {', '.join(unknown)}")


def _is_number(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool)


def _number(where, table, key, above=None, at_least=None, unit=""):
    """table[key] as a float: a number, > above, >= at_least (one SpecError line naming the field)."""
    v = table[key]
    shown = f"{where} {key} = {v!r}"
    if not _is_number(v):
        raise SpecError(f"{shown}: must be a number{f' in {unit}' if unit else ''}")
    if above is not None and not v > above:
        raise SpecError(f"{shown}: must be above {above:g}{f' {unit}' if unit else ''}")
    if at_least is not None and not v >= at_least:
        raise SpecError(f"{shown}: must be at least {at_least:g}{f' {unit}' if unit else ''}")
    return float(v)


def _whole(where, table, key, at_least):
    v = table[key]
    if not (isinstance(v, int) and not isinstance(v, bool) and v >= at_least):
        raise SpecError(f"{where} {key} = {v!r}: must be a whole number >= {at_least}")
    return v


def _grid(where, table, key, unit):
    """A characterisation axis: a list of positive numbers, strictly increasing."""
    v = table[key]
    if not (isinstance(v, list) and v and all(_is_number(x) for x in v)):
        raise SpecError(f"{where} {key}: must be a list of numbers in {unit}")
    if not v[0] > 0:
        raise SpecError(f"{where} {key}: {v[0]!r} is not positive")
    bad = [f"{a!r} then {b!r}" for a, b in zip(v, v[1:]) if not b > a]
    if bad:
        raise SpecError(f"{where} {key}: must be strictly increasing ({bad[0]})")


# The supplies and temperatures the project takes (every corner, the [sweep] ranges, `sweep --at`).
# Rules, not measurements: a value past them is refused before any work (README, "Refused before
# any work"). SUPPLY_MAX: our cells are built of the kit's 1.8 V devices only (nfet_01v8, pfet_01v8
# and their lvt twins, char.cells.MODELS); the kit characterises its sky130_fd_sc_hd cells of those
# devices at supplies up to 1.95 V (the ff corners' Liberty, nom_voltage 1.95, ff_n40C_1v95 and
# ff_100C_1v95) and its model cards state no higher operating supply (tests/test_runs.py pins this
# to the kit's Liberty headers). TEMPERATURE_RANGE: the specification's sweep, -40 to 125 C (the
# kit's Liberty covers -40 to 100 C; 100 to 125 C rests on the model cards' temperature terms).
# No lower supply bound beyond zero: a low supply is simulated and fails at its measure (exit 4).
SUPPLY_MAX = 1.95                   # V
TEMPERATURE_RANGE = (-40.0, 125.0)  # C
SUPPLY_WHY = "the kit's highest supply for its 1.8 V devices (its ff_*_1v95 Liberty)"
TEMPERATURE_WHY = "the specification's range"


def _supply(where, table, key):
    """A supply in V: a number above 0 and at most SUPPLY_MAX."""
    v = _number(where, table, key, above=0, unit="V")
    if not v <= SUPPLY_MAX:
        raise SpecError(f"{where} {key} = {table[key]!r}: must be at most {SUPPLY_MAX:g} V, {SUPPLY_WHY}")
    return v


def _temperature(where, table, key):
    """A temperature in C inside TEMPERATURE_RANGE, its ends included."""
    v = _number(where, table, key, unit="C")
    lo, hi = TEMPERATURE_RANGE
    if not lo <= v <= hi:
        raise SpecError(f"{where} {key} = {table[key]!r}: must be from {lo:g} to {hi:g} C, {TEMPERATURE_WHY}")
    return v


def check_point(text, vdd, temperature):
    """A (V, T) point given outside the spec (`partivolt sweep --at`): the same bounds as a corner's."""
    point = {"vdd": vdd, "temperature": temperature}
    return _supply(text, point, "vdd"), _temperature(text, point, "temperature")


def _corner(path, name, c):
    where = f"{path}: [corners.{name}]"
    _check_fields(where, c, CORNER_FIELDS)
    if c["rc_corner"] not in RC_CORNERS:
        raise SpecError(f"{where} rc_corner = {c['rc_corner']!r}: not one of {', '.join(RC_CORNERS)}")
    for key in ("alias", "section", "rc_reason", "reference_liberty"):
        if not isinstance(c[key], str) or (key != "rc_reason" and not c[key]):
            raise SpecError(f"{where} {key} = {c[key]!r}: must be a name (a string)")
    vdd = _supply(where, c, "vdd")
    temperature = _temperature(where, c, "temperature")
    return Corner(name=name, alias=c["alias"], section=c["section"], vdd=vdd,
                  temperature=temperature, rc_corner=c["rc_corner"], rc_reason=c["rc_reason"],
                  reference_liberty=c["reference_liberty"])


TOP_FIELDS = ("kit", "default_corner", "corners", "sdc", "derate", "limits", "bus", "characterisation", "sweep")
SDC_FIELDS = ("clock", "clock_period", "input_delay", "output_delay", "input_transition", "output_load")
CHAR_FIELDS = ("slews", "loads", "held_out_points", "seed", "sample")
SAMPLE_FIELDS = ("cells", "slews", "loads")


def _toml(path):
    """The spec's TOML; a syntax error is one line naming the file, line and column."""
    import re
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except tomllib.TOMLDecodeError as e:
        m = re.search(r"\(at line (\d+), column (\d+)\)", str(e))
        where = f"line {m.group(1)}, column {m.group(2)}" if m else "?"
        msg = re.sub(r"\s*\(at line \d+, column \d+\)", "", str(e)) or "invalid"
        raise SpecError(f"{path}: {where}: TOML syntax error: {msg}") from None
    except UnicodeDecodeError:
        raise SpecError(f"{path}: not a text file (UTF-8)") from None


def load(path=None, kit=None):
    """Read and check the spec: every table's fields, each field's type and range. `kit` overrides
    the kit named in the file. Names the kit must have (sections, Liberty files) are checked by
    check_kit, once the kit is found."""
    from pathlib import Path
    path = Path(path or DEFAULT_SPEC)
    if not path.is_file():
        raise SpecError(f"no spec file at {path}")
    raw = _toml(path)
    _check_fields(f"{path}:", raw, TOP_FIELDS, optional=("buses",))
    for key in ("kit", "default_corner"):
        if not (isinstance(raw[key], str) and raw[key]):
            raise SpecError(f"{path}: {key} = {raw[key]!r}: must be a name (a string)")
    if not isinstance(raw["corners"], dict) or not raw["corners"]:
        raise SpecError(f"{path}: [corners]: give at least one corner")
    corners = {name: _corner(path, name, c) for name, c in raw["corners"].items()}
    names = [c.alias for c in corners.values()] + list(corners)
    dup = sorted({n for n in names if names.count(n) > 1 or n == ALL})
    if dup:
        raise SpecError(f"{path}: corner name(s) used twice or reserved: {', '.join(dup)}")
    _check_sdc(path, raw["sdc"], raw["derate"], raw["limits"])
    spec = Spec(path=path, kit=kit or raw["kit"], default_corner=raw["default_corner"],
                corners=corners, sdc=raw["sdc"], derate=raw["derate"], limits=raw["limits"],
                bus=raw["bus"], characterisation=raw["characterisation"], sweep=raw["sweep"],
                buses=raw.get("buses", {}))
    _check_bus(f"{path}: [bus]", spec.bus)
    if not isinstance(spec.buses, dict):
        raise SpecError(f"{path}: [buses]: must be a table of bus tables")
    for name, bus in spec.buses.items():
        _check_bus(f"{path}: [buses.{name}]", bus)
    _check_characterisation(path, spec.characterisation)
    from .views.path import PathDesign
    for where, bus in [("[bus]", spec.bus)] + [(f"[buses.{n}]", b) for n, b in spec.buses.items()]:
        missing = [c for c in PathDesign(2, 1, bus["driver"]).cells if c not in spec.sample["cells"]]
        if missing:
            raise SpecError(f"{path}: [characterisation.sample] cells: {', '.join(missing)} missing; the path of "
                            f"{where} reads them at every corner")
    try:
        _check_sweep(path, spec.sweep)
    except KeyError as e:
        raise SpecError(f"{path}: [sweep]: missing key {e}") from None
    try:
        spec.corner()
    except SpecError:
        raise SpecError(f"{path}: default_corner = {spec.default_corner!r}: not a corner of [corners] "
                        f"({', '.join(corners)})") from None
    return spec


def check_kit(spec, kit):
    """The names the spec gives that the kit must have: every corner's section in the kit's combined
    library and its reference Liberty, the sweep's sections. One SpecError line naming the field."""
    sections = kit.sections()
    for c in spec.corners.values():
        where = f"{spec.path}: [corners.{c.name}]"
        if c.section not in sections:
            raise SpecError(f"{where} section = {c.section!r}: not a section of {kit.name}'s "
                            f"{kit.combined_lib.name} (it has {', '.join(sections)})")
        if not (kit.root / "libs.ref/sky130_fd_sc_hd/lib" / c.reference_liberty).is_file():
            raise SpecError(f"{where} reference_liberty = {c.reference_liberty!r}: no such Liberty in "
                            f"{kit.root / 'libs.ref/sky130_fd_sc_hd/lib'}")
    for s in spec.sweep["sections"]:
        if s not in sections:
            raise SpecError(f"{spec.path}: [sweep] sections: {s!r} is not a section of {kit.name}'s "
                            f"{kit.combined_lib.name} (it has {', '.join(sections)})")


def _check_sdc(path, sdc, derate, limits):
    where = f"{path}: [sdc]"
    _check_fields(where, sdc, SDC_FIELDS)
    if not (isinstance(sdc["clock"], str) and sdc["clock"].isidentifier()):
        raise SpecError(f"{where} clock = {sdc['clock']!r}: must be a name (letters, digits, _)")
    _number(where, sdc, "clock_period", above=0, unit="ns")
    for key in ("input_delay", "output_delay"):
        _number(where, sdc, key, unit="ns")
    _number(where, sdc, "input_transition", above=0, unit="ns")
    _number(where, sdc, "output_load", at_least=0, unit="pF")
    where = f"{path}: [derate]"
    _check_fields(where, derate, ("early", "late"))
    early = _number(where, derate, "early", above=0)
    late = _number(where, derate, "late", above=0)
    if not early <= 1 <= late:
        raise SpecError(f"{where}: early {early:g} and late {late:g} must satisfy early <= 1 <= late")
    where = f"{path}: [limits]"
    _check_fields(where, limits, ("max_transition", "max_capacitance"))
    _number(where, limits, "max_transition", above=0, unit="ns")
    _number(where, limits, "max_capacitance", above=0, unit="pF")


BUS_FIELDS = ("lines", "layer", "length", "segments", "victim", "driver")


def _check_bus(where, bus):
    """A bus table: its fields, at least two lines (a bus couples), whole sections, a positive
    length, a metal layer, the victim one of its lines, a driver that is one of our inverters."""
    from .char.cells import CELLS
    from .layout.rules import LAYERS
    _check_fields(where, bus, BUS_FIELDS)
    _whole(where, bus, "lines", 2)
    _whole(where, bus, "segments", 1)
    _whole(where, bus, "victim", 1)
    if not 1 <= bus["victim"] <= bus["lines"]:
        raise SpecError(f"{where} victim = {bus['victim']}: not one of the lines 1..{bus['lines']}")
    _number(where, bus, "length", above=0, unit="um")
    if bus["layer"] not in LAYERS:
        raise SpecError(f"{where} layer = {bus['layer']!r}: not one of {', '.join(LAYERS)}")
    inverters = [n for n, c in CELLS.items() if c.function == "!A"]
    if bus["driver"] not in inverters:
        raise SpecError(f"{where} driver = {bus['driver']!r}: not one of our inverters ({', '.join(inverters)})")


def _check_characterisation(path, ch):
    """The grids (positive, strictly increasing), the held-out count and seed, and a sample that is
    a sub-grid of the full one (so the full Liberty holds every sample point) of known cells."""
    from .char.cells import CELLS
    where = f"{path}: [characterisation]"
    _check_fields(where, ch, CHAR_FIELDS)
    _grid(where, ch, "slews", "ns")
    _grid(where, ch, "loads", "pF")
    _whole(where, ch, "held_out_points", 1)
    _whole(where, ch, "seed", 0)
    s = ch["sample"]
    where = f"{path}: [characterisation.sample]"
    _check_fields(where, s, SAMPLE_FIELDS)
    _grid(where, s, "slews", "ns")
    _grid(where, s, "loads", "pF")
    unknown = [c for c in s["cells"] if c not in CELLS] if isinstance(s["cells"], list) else [s["cells"]]
    if unknown or not s["cells"]:
        raise SpecError(f"{where} cells: {unknown or 'none'} not cells of cells.toml ({', '.join(CELLS)})")
    for axis in ("slews", "loads"):
        off = [v for v in s[axis] if v not in ch[axis]]
        if off:
            raise SpecError(f"{where} {axis} {off} are not points of the full grid")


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
    if not sw["vdd"]["to"] <= SUPPLY_MAX:
        raise SpecError(f"{where}: vdd to {sw['vdd']['to']:g} V: must be at most {SUPPLY_MAX:g} V, {SUPPLY_WHY}")
    lo, hi = TEMPERATURE_RANGE
    for end in ("from", "to"):
        t = sw["temperature"][end]
        if not lo <= t <= hi:
            raise SpecError(f"{where}: temperature {end} {t:g} C: must be from {lo:g} to {hi:g} C, {TEMPERATURE_WHY}")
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

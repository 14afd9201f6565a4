"""The spec file: named corners, SDC values, derates, limits, bus and grid settings.

A corner is named two ways: by its kit name (the table key, e.g. `ss_n40C_1v60`, as the kit's
Liberty files are named) and by the name an engineer says (its alias, e.g. `cold-low-supply`).
`Spec.corner` and `Spec.select` take either; `select('all')` gives every corner in spec order.
"""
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

    @property
    def sample(self):
        """The sampled characterisation (cells, slews, loads) CI builds at non-default corners."""
        return self.characterisation["sample"]


def _corner(path, name, c):
    where = f"{path}: [corners.{name}]"
    missing = [k for k in CORNER_FIELDS if k not in c]
    if missing:
        raise SpecError(f"{where}: missing {', '.join(missing)}")
    unknown = sorted(set(c) - set(CORNER_FIELDS))
    if unknown:
        raise SpecError(f"{where}: unknown field {', '.join(unknown)}")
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
                    bus=raw["bus"], characterisation=raw["characterisation"])
        _check_sample(path, spec.characterisation)
    except KeyError as e:
        raise SpecError(f"{path}: missing key {e}") from None
    spec.corner()  # the default corner must exist
    return spec


def _check_sample(path, ch):
    """The sample grid is a sub-grid of the full one (so the full Liberty holds every sample point)."""
    s = ch["sample"]
    for axis in ("slews", "loads"):
        off = [v for v in s[axis] if v not in ch[axis]]
        if off:
            raise SpecError(f"{path}: [characterisation.sample] {axis} {off} are not points of the full grid")

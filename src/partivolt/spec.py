"""The spec file: named corners, SDC values, derates, limits, bus and grid settings."""
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import REPO_DIR
from .errors import SpecError

DEFAULT_SPEC = REPO_DIR / "spec.toml"
RC_CORNERS = ("min", "nom", "max")


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temperature: float
    rc_corner: str
    reference_liberty: str


@dataclass(frozen=True)
class Spec:
    path: Path
    kit: str
    default_corner: str
    corners: dict
    sdc: dict
    derate: dict
    limits: dict
    bus: dict
    characterisation: dict

    def corner(self, name=None):
        """The named corner, or the default one; an unknown name is an error listing the known ones."""
        name = name or self.default_corner
        if name not in self.corners:
            known = ", ".join(sorted(self.corners))
            raise SpecError(f"unknown corner '{name}' (the spec {self.path} names: {known})")
        return self.corners[name]


def load(path=None, kit=None):
    """Read and check the spec. `kit` overrides the kit named in the file."""
    path = Path(path or DEFAULT_SPEC)
    if not path.is_file():
        raise SpecError(f"no spec file at {path}")
    with open(path, "rb") as f:
        raw = tomllib.load(f)
    try:
        corners = {}
        for name, c in raw["corners"].items():
            if c["rc_corner"] not in RC_CORNERS:
                raise SpecError(f"corner {name}: rc_corner '{c['rc_corner']}' is not one of {RC_CORNERS}")
            corners[name] = Corner(name=name, section=c["section"], vdd=float(c["vdd"]),
                                   temperature=float(c["temperature"]), rc_corner=c["rc_corner"],
                                   reference_liberty=c["reference_liberty"])
        spec = Spec(path=path, kit=kit or raw["kit"], default_corner=raw["default_corner"],
                    corners=corners, sdc=raw["sdc"], derate=raw["derate"], limits=raw["limits"],
                    bus=raw["bus"], characterisation=raw["characterisation"])
    except KeyError as e:
        raise SpecError(f"{path}: missing key {e}") from None
    spec.corner()  # the default corner must exist
    return spec

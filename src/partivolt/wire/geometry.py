"""Cross-section of a bus wire from the kit: width and spacing (Magic tech file, through
partivolt.layout.rules) and metal thickness (the standard-cell technology LEF of the RC corner).
"""
import re
from dataclasses import dataclass

from ..errors import NoKit

TECHLEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__{rc}.tlef"


@dataclass(frozen=True)
class CrossSection:
    width: float        # um, drawn
    spacing: float      # um, edge to edge
    thickness: float    # um

    @property
    def pitch(self):
        return self.width + self.spacing


def techlef(kit, rc_corner):
    return kit.path(TECHLEF.format(rc=rc_corner))


def _layers(kit, rc_corner):
    """[(name, {'TYPE': ..., 'THICKNESS': ...})] of the LEF's LAYER blocks, in order."""
    text = techlef(kit, rc_corner).read_text()
    out = []
    for m in re.finditer(r"^\s*LAYER\s+(\S+)\s*$(.*?)^\s*END\s+\1\b", text, re.M | re.S):
        attrs = {}
        for key in ("TYPE", "THICKNESS"):
            a = re.search(rf"^\s*{key}\s+(\S+)\s*;", m.group(2), re.M)
            if a:
                attrs[key] = a.group(1)
        out.append((m.group(1), attrs))
    return out


def thickness(kit, rc_corner, layer="met1"):
    """Metal thickness (um) from the LEF's THICKNESS of the layer."""
    for name, attrs in _layers(kit, rc_corner):
        if name == layer and "THICKNESS" in attrs:
            return float(attrs["THICKNESS"])
    raise NoKit(f"{kit.name}: no THICKNESS for {layer} in {techlef(kit, rc_corner)}")


def routing_index(kit, rc_corner, layer="met1"):
    """1-based position of `layer` among the LEF's routing layers (li1 = 1, met1 = 2 in sky130):
    the numbering of the OpenRCX rules' `Metal <n>` tables."""
    routing = [name for name, attrs in _layers(kit, rc_corner) if attrs.get("TYPE") == "ROUTING"]
    if layer not in routing:
        raise NoKit(f"{kit.name}: {layer} is not a routing layer of {techlef(kit, rc_corner)}")
    return routing.index(layer) + 1


def cross_section(kit, rc_corner, layer="met1"):
    """Minimum width and spacing (Magic tech drc rules) and thickness (tech LEF) of `layer`."""
    from ..layout.rules import metal_rules
    width, spacing = metal_rules(kit, layer)
    return CrossSection(width=width, spacing=spacing, thickness=thickness(kit, rc_corner, layer))

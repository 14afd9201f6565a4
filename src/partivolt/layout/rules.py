"""Design rules read from the kit's Magic tech file (never typed in).

Magic's tech file states DRC distances in units of lambda / `scalefactor` (drc section),
and the size of lambda in its cifoutput section (`scalefactor 10 nanometers`: 10 nm).
Rules are found by the rule name in their message, as the kit's DRC manual names them:
``(met1.1)`` is met1's minimum width, ``(met1.2)`` its minimum spacing.
"""
import re
from functools import lru_cache

from ..errors import NoKit

LAYERS = ("met1", "met2", "met3", "met4", "met5")


def metal_rules(kit, layer="met1"):
    """Minimum width and spacing of a metal layer.

    Parameters
    ----------
    kit : partivolt.kit.Kit
    layer : str
        'met1' .. 'met5'.

    Returns
    -------
    (min_width_um, min_spacing_um) : tuple of float, um
    """
    if layer not in LAYERS:
        raise ValueError(f"layer '{layer}' is not one of {', '.join(LAYERS)}")
    rules = _drc_rules(str(kit.magic_tech))
    um = _drc_unit_um(str(kit.magic_tech))
    width = _find(rules, "width", f"({layer}.1)", kit)
    spacing = _find(rules, "spacing", f"({layer}.2)", kit)
    return round(width * um, 6), round(spacing * um, 6)


def _find(rules, kind, tag, kit):
    for words in rules:
        if words[0] == kind and tag in " ".join(words):
            # width <types> <d> "msg" ; spacing <types1> <types2> <d> <adjacency> "msg"
            return float(words[2] if kind == "width" else words[3])
    raise NoKit(f"{kit.name}: no '{kind}' rule {tag} in the drc section of {kit.magic_tech}")


@lru_cache
def _sections(tech_path):
    """{section name: [logical lines]} with continuations joined and comments dropped."""
    text = open(tech_path).read().replace("\\\n", " ")
    sections, name = {}, None
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        if name is None:
            name = s.split()[0]
            sections.setdefault(name, [])
        elif s == "end":
            name = None
        else:
            sections[name].append(s)
    return sections


def _drc_rules(tech_path):
    return [line.split() for line in _sections(tech_path).get("drc", [])]


def _drc_unit_um(tech_path):
    """Size in um of one unit of the drc section's distances."""
    secs = _sections(tech_path)
    drc_scale = 1.0
    for line in secs.get("drc", []):
        m = re.fullmatch(r"scalefactor\s+(\d+)", line)
        if m:
            drc_scale = float(m.group(1))
            break
    # lambda: the GDS output style's scalefactor (nanometers, or centimicrons without the keyword)
    lam_um, in_gds = None, False
    for line in secs.get("cifoutput", []):
        if line.startswith("style"):
            in_gds = line.split()[1] == "gdsii"
        m = re.fullmatch(r"scalefactor\s+(\d+)\s*(nanometers)?", line)
        if in_gds and m:
            lam_um = float(m.group(1)) * (1e-3 if m.group(2) else 1e-2)
            break
    if lam_um is None:
        raise NoKit(f"no 'style gdsii' scalefactor in the cifoutput section of {tech_path}")
    return lam_um / drc_scale


def manufacturing_grid(kit):
    """The kit's drawing grid in um: `gridlimit` (nm) of the tech file's GDS output style."""
    in_gds = False
    for line in _sections(str(kit.magic_tech)).get("cifoutput", []):
        if line.startswith("style"):
            in_gds = line.split()[1] == "gdsii"
        m = re.fullmatch(r"gridlimit\s+(\d+)", line)
        if in_gds and m:
            return float(m.group(1)) * 1e-3
    raise NoKit(f"{kit.name}: no gridlimit in the gdsii style of {kit.magic_tech}")


def marker_device(kit, marker):
    """The SPICE device Magic's extraction makes of a resistor marker type, e.g.
    'rmetal1' -> 'sky130_fd_pr__res_generic_m1' (the tech file's extract section)."""
    for line in _sections(str(kit.magic_tech)).get("extract", []):
        words = line.split()
        if words[:2] == ["device", "resistor"] and len(words) > 3 and words[3] == marker:
            return words[2]
    raise NoKit(f"{kit.name}: no resistor device on '{marker}' in the extract section of {kit.magic_tech}")

"""A second extraction of the drawn bus by OpenROAD's OpenRCX, with the kit's rules of an RC corner.

The bus (partivolt.layout.bus.Layout: lines, width, spacing, length as drawn) is written as a DEF
(templates/bus*.def: each line a ROUTED met1 path at its centre line with extension 0 and a pin
at each end), read with the kit's technology LEF of the RC corner, extracted with
`extract_parasitics -ext_model_file rules.openrcx.<kit>.<rc>.calibre -coupling_threshold 0`
(templates/rcx.tcl) and written as SPEF. From that SPEF (IEEE 1481):

    ground C of line k   = sum of the 2-field *CAP entries of its D_NET (OpenRCX puts half at
                           each end node)
    coupling C of (k, j) = sum of the 3-field *CAP entries of D_NET k whose other node is on j

both divided by the length: fF/um. OpenRCX's R (its rules' own table, 39 % above the kit's sheet
resistance at nom) is not used: the wire model takes R from the kit (partivolt.wire.resistance).

OpenROAD exits 0 after errors: a run counts only if its log has no [ERROR] and no [WARNING]
(none is known to be harmless here), it logged a coupling threshold of 0 (no coupling grounded)
and the SPEF is consistent (each D_NET's total is the sum of its caps, couplings symmetric).
"""
import re
from pathlib import Path

import numpy as np

from ..decks import render
from ..errors import ToolError
from ..layout import tools
from ..layout.signoff import BusCap
from .geometry import techlef

TEMPLATES = Path(__file__).resolve().parent / "templates"
COUPLING_THRESHOLD = 0.0     # fF: keep every coupling (OpenRCX grounds those below 0.1 fF by default)
FLAVOUR = "calibre"          # the only rules flavour that gives sane coupling (TOOLS.md)
_C_UNITS = {"FF": 1.0, "PF": 1e3}          # SPEF *C_UNIT -> fF
_NUM = r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?"


def _dbu(kit, rc_corner):
    """Database units per um of the technology LEF (DATABASE MICRONS)."""
    m = re.search(r"DATABASE\s+MICRONS\s+(\d+)", techlef(kit, rc_corner).read_text())
    if not m:
        raise ToolError(f"openrcx: no DATABASE MICRONS in {techlef(kit, rc_corner)}")
    return int(m.group(1))


def write_def(layout, path, dbu):
    """Write the bus `layout` as a DEF (lines at their drawn centre lines); returns the path."""
    def units(x):
        return int(round(x * dbu))

    pitch = layout.width + layout.spacing
    centres = [k * pitch + layout.width / 2 for k in range(layout.lines)]
    pins, nets = [], []
    for k, y in enumerate(centres, start=1):
        for pin, direction, x in ((f"in{k}", "INPUT", 0.0), (f"out{k}", "OUTPUT", layout.length)):
            pins.append(render(TEMPLATES / "bus_pin.def", pin=pin, net=f"bus{k}", direction=direction,
                               layer=layout.layer, half=units(layout.width / 2), x=units(x), y=units(y)))
        nets.append(render(TEMPLATES / "bus_net.def", net=f"bus{k}", pin_in=f"in{k}", pin_out=f"out{k}",
                           layer=layout.layer, y=units(y), x1=units(layout.length)))
    margin = 1.0
    text = render(TEMPLATES / "bus.def", design=layout.plain_cell, dbu=dbu,
                  die_x0=units(-margin), die_y0=units(-margin), die_x1=units(layout.length + margin),
                  die_y1=units(layout.lines * pitch + margin), pin_count=len(pins),
                  pins="".join(pins).rstrip("\n"), net_count=len(nets), nets="".join(nets).rstrip("\n"))
    path = Path(path)
    path.write_text(text)
    return path


def extract(kit, layout, rc_corner, workdir):
    """OpenRCX's ground (N,) and coupling (N, N) capacitance of the bus in fF/um at `rc_corner`.

    Parameters
    ----------
    kit : partivolt.kit.Kit
    layout : partivolt.layout.bus.Layout, the drawn bus (its lines, width, spacing, length, layer)
    rc_corner : 'min', 'nom' or 'max': the technology LEF and the rules file of that corner
    workdir : run folder (created)

    Returns
    -------
    partivolt.layout.signoff.BusCap (source names the rules file)

    Raises
    ------
    ToolError naming the log or the SPEF if the run failed, warned or wrote an inconsistent SPEF.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    bus_def = write_def(layout, workdir / f"{layout.plain_cell}.def", _dbu(kit, rc_corner))
    spef, rules = run_def(kit, bus_def, rc_corner, workdir)
    ground, coupling = read_spef(spef.read_text(), layout.lines, spef)
    return BusCap(ground=ground / layout.length, coupling=coupling / layout.length, length=layout.length,
                  source=f"OpenRCX {rules.name}")


def run_def(kit, bus_def, rc_corner, workdir):
    """Run OpenRCX on a DEF (in `workdir`, beside it) at `rc_corner`; returns (SPEF path, rules path).

    Raises ToolError if OpenROAD exits non-zero, writes no SPEF, or its log fails check_log.
    """
    bus_def = Path(bus_def)
    rules = kit.openrcx_rules(rc_corner, FLAVOUR)
    spef_name = f"{bus_def.stem}_{rc_corner}.spef"
    params = {"lef": techlef(kit, rc_corner), "def": bus_def.name, "rules": rules, "spef": spef_name,
              "coupling_threshold": f"{COUPLING_THRESHOLD:g}"}
    (workdir / "params.tcl").write_text("".join(f"set {k} {{{v}}}\n" for k, v in params.items()))
    argv = ["openroad", "-no_init", "-exit", TEMPLATES / "rcx.tcl"]
    (spef,) = tools.run("openrcx", argv, workdir, [spef_name], kit)
    log = workdir / "openrcx.log"
    check_log(log.read_text(errors="replace"), log)
    return spef, rules


def check_log(text, where):
    """Fail on any [ERROR] or [WARNING] line, and unless the logged coupling threshold is 0."""
    bad = [line for line in text.splitlines() if re.search(r"\[(ERROR|WARNING)\b", line)]
    if bad:
        raise ToolError(f"openrcx: {len(bad)} error/warning line(s) in {where}:\n" + "\n".join(bad[:10]))
    m = re.search(rf"Coupling threshhold is ({_NUM}) fF", text)
    if not m:
        raise ToolError(f"openrcx: no coupling threshold reported in {where} (did extraction run?)")
    if float(m.group(1)) != COUPLING_THRESHOLD:
        raise ToolError(f"openrcx: coupling threshold {m.group(1)} fF in {where}: couplings below it "
                        f"were grounded (want {COUPLING_THRESHOLD:g})")


def read_spef(text, lines, where="SPEF"):
    """(ground (N,), coupling (N, N)) in fF of the bus nets bus1..busN of an OpenRCX SPEF.

    Nodes are the ports in<k>/out<k> or internal nodes <net>:<n> (the net possibly a *NAME_MAP
    index). Every D_NET's stated total must equal the sum of its caps, and coupling (k, j) as
    listed under net k must equal (j, k) under net j.
    """
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    if not unit or unit.group(2).upper() not in _C_UNITS:
        raise ToolError(f"openrcx: unknown *C_UNIT in {where}")
    scale = float(unit.group(1)) * _C_UNITS[unit.group(2).upper()]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text.split("*PORTS")[0], re.M))

    def line_of(node):
        net = names.get(node.split(":")[0], node.split(":")[0]) if ":" in node else None
        m = re.fullmatch(r"bus(\d+)", net) if net else re.fullmatch(r"(?:in|out)(\d+)", node)
        if not m or not 1 <= int(m.group(1)) <= lines:
            raise ToolError(f"openrcx: node '{node}' in {where} is on no bus line")
        return int(m.group(1)) - 1

    ground, coupling, seen = np.zeros(lines), np.zeros((lines, lines)), set()
    for block in re.findall(r"^\*D_NET .*?^\*END", text, re.M | re.S):
        head = block.splitlines()[0].split()
        k = line_of(f"{names.get(head[1], head[1])}:0")
        seen.add(k)
        caps = block.split("*CAP")[1].split("*RES")[0] if "*CAP" in block else ""
        total = 0.0
        for entry in caps.strip().splitlines():
            f = entry.split()
            if len(f) == 3:
                ground[k] += float(f[2]) * scale
            elif len(f) == 4:
                a, b = line_of(f[1]), line_of(f[2])
                other = b if a == k else a
                if k not in (a, b) or other == k:
                    raise ToolError(f"openrcx: coupling '{entry}' under net bus{k + 1} in {where}")
                coupling[k, other] += float(f[3]) * scale
            else:
                raise ToolError(f"openrcx: unreadable *CAP entry '{entry}' in {where}")
            total += float(f[-1]) * scale
        if not np.isclose(total, float(head[2]) * scale, rtol=1e-4):
            raise ToolError(f"openrcx: D_NET bus{k + 1} total {head[2]} is not the sum of its caps in {where}")
    if seen != set(range(lines)):
        raise ToolError(f"openrcx: {where} has D_NETs for lines {sorted(i + 1 for i in seen)}, not 1..{lines}")
    if not np.allclose(coupling, coupling.T, rtol=1e-6):
        raise ToolError(f"openrcx: couplings in {where} are not symmetric: {coupling}")
    return ground, coupling

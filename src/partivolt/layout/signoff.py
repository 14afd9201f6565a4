"""Sign-off gates of a bus layout, each read from the tool's own output (they all exit 0
on failure): Magic DRC, KLayout DRC with the kit's deck, LVS (Netgen) against the bus schematic,
and the capacitance extractions of each RC corner asked for: Magic in the kit's extraction style
chosen for that corner and OpenRCX with the kit's rules of that corner (docs/wire-model.md).
"""
import re
import shutil
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..decks import render
from ..errors import ToolError
from . import tools
from .bus import draw
from .rules import marker_device

MATCH_LINE = "Final result: Circuits match uniquely."
DEFAULT_STYLE = "ngspice()"     # the Magic tech file's nominal extraction style
_UNIT = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "": 1e15}   # SPICE suffix -> fF


@dataclass(frozen=True)
class BusCap:
    """Extracted bus capacitance per unit length.

    ground : (N,) fF/um, each line to ground (substrate)
    coupling : (N, N) fF/um, symmetric, zero diagonal: between lines i and j
    length : um, the length the totals were divided by
    source : the tool and its style or rules, e.g. 'Magic ngspice(hrhc)'
    """
    ground: np.ndarray
    coupling: np.ndarray
    length: float
    source: str = ""


def magic_drc(kit, layout, workdir):
    """Magic's DRC error count of the layout (the cell with its markers)."""
    workdir = _fresh(workdir, layout.mag)
    count_file, _ = tools.magic("magic_drc", kit, "drc.tcl", workdir,
                                ["drc_count.txt", "drc_why.txt"], {"drc_cell": layout.cell})
    text = count_file.read_text().strip()
    if not re.fullmatch(r"\d+", text):
        raise ToolError(f"magic_drc: no count in {count_file}: '{text}'")
    return int(text)


def klayout_drc(kit, layout, workdir):
    """Violations counted in the KLayout report of the kit's DRC deck, metal rules on."""
    workdir = Path(workdir)
    report = workdir / f"{layout.cell}.lyrdb"
    argv = ["klayout", "-b", "-r", kit.klayout_drc, "-rd", f"input={layout.gds}",
            "-rd", f"report={report}", "-rd", "beol=true", "-rd", "thr=1"]
    tools.run("klayout_drc", argv, workdir, [report.name], kit)
    # without beol=true the deck skips every metal rule and reports a clean layout
    if "BEOL section" not in (workdir / "klayout_drc.log").read_text(errors="replace"):
        raise ToolError(f"klayout_drc: the metal (BEOL) rules did not run (log {workdir / 'klayout_drc.log'})")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as e:
        raise ToolError(f"klayout_drc: unreadable report {report}: {e}") from None
    return sum(1 for _ in root.iter("item"))


def klayout_categories(report):
    """{rule name: count} of the items in a KLayout report (to say which rule caught what)."""
    counts = {}
    for item in ET.parse(report).getroot().iter("item"):
        name = item.findtext("category", "").strip("'")
        counts[name] = counts.get(name, 0) + 1
    return counts


def magic_styles(kit):
    """The extraction styles the Magic tech file declares: ['ngspice()', 'ngspice(orig)', ...]."""
    m = re.search(r"^\s*style\s+(\S+)\s+variants\s+(\S+)", _extract_section(kit), re.M)
    if not m:
        raise ToolError(f"no 'style ... variants' in the extract section of {kit.magic_tech}")
    return [f"{m.group(1)}({v})" for v in re.findall(r"\(([^)]*)\)", m.group(2))]


def _extract_section(kit):
    text = kit.magic_tech.read_text()
    m = re.search(r"^extract\s*$(.*?)^end\s*$", text, re.M | re.S)
    if not m:
        raise ToolError(f"no extract section in {kit.magic_tech}")
    return m.group(1)


def ext_style(ext):
    """The extraction style a Magic .ext file was written in (its header line 'style ...')."""
    for line in Path(ext).read_text(errors="replace").splitlines()[:20]:
        if line.startswith("style "):
            return line.split(None, 1)[1].strip()
    raise ToolError(f"magic_extract: no style line in the header of {ext}")


def extract(kit, layout, workdir, style=DEFAULT_STYLE):
    """Ground and coupling capacitance per um of each line, from the plain metal (no markers).

    Parameters
    ----------
    style : a Magic extraction style of the kit's tech file, e.g. 'ngspice(hrhc)'. Magic falls
        back to its current style, silently, for a name it does not know, and `extract style`
        returns nothing in batch: the style that ran is read from the .ext header and must be
        the one asked for.

    Magic's coupling is its tech file's sidewall table, not a field solver: a line couples
    only to its nearest neighbour on each side.
    """
    workdir = _fresh(workdir, layout.plain_mag)
    (netlist, ext) = tools.magic("magic_extract", kit, "extract.tcl", workdir,
                                 [f"{layout.plain_cell}.spice", f"{layout.plain_cell}.ext"],
                                 {"ext_cell": layout.plain_cell, "ext_caps": 1, "ext_style": style})
    ran = ext_style(ext)
    if ran != style:
        raise ToolError(f"magic_extract: asked for style {style}, {ext} was extracted in {ran} "
                        f"(styles of the tech file: {', '.join(magic_styles(kit))})")
    ground = np.zeros(layout.lines)
    coupling = np.zeros((layout.lines, layout.lines))
    found = 0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise ToolError(f"magic_extract: unreadable capacitor in {netlist}: '{line}'")
        found += 1
        value = _farad_suffix_to_ff(words[3], netlist)
        ia, ib = _line_of(words[1], layout, netlist), _line_of(words[2], layout, netlist)
        if ib is None and ia is not None:
            ground[ia] += value
        elif ia is None and ib is not None:
            ground[ib] += value
        elif ia is not None and ib is not None and ia != ib:
            coupling[ia, ib] += value
            coupling[ib, ia] += value
    if found == 0:
        raise ToolError(f"magic_extract: no capacitor in {netlist} (cthresh not applied?)")
    return BusCap(ground=ground / layout.length, coupling=coupling / layout.length, length=layout.length,
                  source=f"Magic {ran}")


def _farad_suffix_to_ff(text, netlist):
    """A SPICE capacitance ('16.9f', '1.2e-15', '3a') in fF."""
    m = re.fullmatch(r"([0-9.]+(?:[eE][+-]?\d+)?)([afpn]?)", text)
    if not m:
        raise ToolError(f"magic_extract: unreadable capacitance '{text}' in {netlist}")
    return float(m.group(1)) * _UNIT[m.group(2)]


def _line_of(node, layout, netlist):
    """0-based line of an extracted node named in<k>/out<k>; None for the substrate."""
    if node == "VSUBS":
        return None
    m = re.fullmatch(r"(?:in|out)(\d+)", node)
    if not m or not 1 <= int(m.group(1)) <= layout.lines:
        raise ToolError(f"magic_extract: node '{node}' in {netlist} is on no bus line")
    return int(m.group(1)) - 1


def write_schematic(kit, layout, dest):
    """The bus schematic for LVS (bus_lvs.spice filled in): one marker resistor a wire."""
    marker = f"rmetal{layout.layer[-1]}"
    device = marker_device(kit, marker)
    n = layout.lines
    ports = " ".join([f"in{k}" for k in range(1, n + 1)] + [f"out{k}" for k in range(1, n + 1)])
    devices = "\n".join(f"R{k} in{k} out{k} {device} w={layout.width:g} l={layout.marker_length:g}"
                        for k in range(1, n + 1))
    dest = Path(dest)
    dest.write_text(render(tools.HERE / "bus_lvs.spice", cell=layout.cell, lines=n, layer=layout.layer,
                           device=device, marker=marker, width=f"{layout.width:g}",
                           marker_length=f"{layout.marker_length:g}", ports=ports, devices=devices))
    return dest


def lvs(kit, layout, workdir, reference=None):
    """Netgen LVS of the layout against the bus schematic.

    reference : path of a schematic whose subcircuit is named as the layout's cell; by default
        one is written from bus_lvs.spice for the layout's lines.
    Returns (matched, report_path): matched only on 'Final result: Circuits match uniquely.'
    """
    workdir = _fresh(workdir, layout.mag)
    (ext,) = tools.magic("magic_extract", kit, "extract.tcl", workdir, [f"{layout.cell}.spice"],
                         {"ext_cell": layout.cell, "ext_caps": 0, "ext_style": DEFAULT_STYLE})
    if reference is None:
        reference = write_schematic(kit, layout, workdir / f"{layout.cell}_ref.spice")
    reference = Path(reference).resolve()
    if not reference.is_file():
        raise ToolError(f"netgen_lvs: no schematic {reference}")
    report = workdir / "lvs_report.out"
    argv = ["netgen", "-batch", "lvs", f"{ext} {layout.cell}", f"{reference} {layout.cell}",
            kit.netgen_setup, report]
    tools.run("netgen_lvs", argv, workdir, [report.name], kit)
    text = report.read_text(errors="replace")
    return any(line.strip() == MATCH_LINE for line in text.splitlines()), report


def signoff(kit, spec, workdir, rc_corners=("nom",)):
    """Draw the spec's bus (its lines, length, layer) and run all gates on it (see check)."""
    workdir = Path(workdir)
    bus = spec.bus
    layout = draw(kit, workdir / "draw", lines=bus["lines"], length=float(bus["length"]),
                  layer=bus["layer"])
    return check(kit, layout, workdir, rc_corners)


def extract_rc(kit, layout, rc_corner, workdir):
    """The bus capacitance of one RC corner: Magic in the style chosen for it and OpenRCX with its
    rules, each in its own folder <workdir>/<rc>/{magic,openrcx} (partivolt.wire.capacitance.RcCaps)."""
    from ..wire.capacitance import MAGIC_STYLE, RcCaps
    from ..wire.openrcx import extract as openrcx_extract
    if rc_corner not in MAGIC_STYLE:
        raise ValueError(f"RC corner '{rc_corner}' is not one of {', '.join(MAGIC_STYLE)}")
    workdir = Path(workdir) / rc_corner
    return RcCaps(rc_corner=rc_corner,
                  magic=extract(kit, layout, workdir / "magic", MAGIC_STYLE[rc_corner]),
                  openrcx=openrcx_extract(kit, layout, rc_corner, workdir / "openrcx"))


def check(kit, layout, workdir, rc_corners=("nom",)):
    """Run the gates on a layout, two tools at a time, each in its own folder under workdir:
    Magic DRC, KLayout DRC and LVS once, the extractions once per RC corner.

    Returns {'layout', 'magic_drc', 'klayout_drc', 'lvs_report', 'caps': {rc: RcCaps}, 'cap': the
    RcCaps of the first RC corner}; raises ToolError naming the gate and the tool's report if any
    gate fails.
    """
    workdir = Path(workdir)
    rc_corners = [rc_corners] if isinstance(rc_corners, str) else list(rc_corners)
    gates = {"magic_drc": magic_drc, "klayout_drc": klayout_drc, "lvs": lvs}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(f, kit, layout, workdir / name) for name, f in gates.items()}
        futures.update({rc: pool.submit(extract_rc, kit, layout, rc, workdir / "extract")
                        for rc in rc_corners})
        results = {name: fut.result() for name, fut in futures.items()}
    if results["magic_drc"] != 0:
        why = workdir / "magic_drc" / "drc_why.txt"
        raise ToolError(f"magic_drc: {results['magic_drc']} error(s) (report {why}):\n{tools.tail(why)}")
    if results["klayout_drc"] != 0:
        report = workdir / "klayout_drc" / f"{layout.cell}.lyrdb"
        raise ToolError(f"klayout_drc: {results['klayout_drc']} violation(s) (report {report}): "
                        f"{klayout_categories(report)}")
    matched, report = results["lvs"]
    if not matched:
        raise ToolError(f"netgen_lvs: the layout does not match its schematic (report {report}):\n"
                        + tools.tail(report))
    caps = {rc: results[rc] for rc in rc_corners}
    for rc, cap in caps.items():
        if not (np.all(cap.ground > 0) and np.all(np.diag(cap.coupling, 1) > 0)):
            raise ToolError(f"extract: a line without ground or neighbour capacitance at RC corner {rc} "
                            f"({workdir / 'extract'}): {cap}")
    return {"layout": layout, "magic_drc": results["magic_drc"], "klayout_drc": results["klayout_drc"],
            "lvs_report": report, "caps": caps, "cap": caps[rc_corners[0]]}


def _fresh(workdir, mag):
    """The run folder with a copy of the cell to work on (each tool run on its own files)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if not Path(mag).is_file():
        raise ToolError(f"no layout {mag} to check")
    shutil.copy(mag, workdir / Path(mag).name)
    return workdir

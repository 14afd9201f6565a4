"""The kit's floor: the kit's own cells, simulated here, against the kit's own tables.

Each kit cell that one of our standard-Vt cells names as its reference (cells.toml) is characterised
by our own characteriser (char_arc.sp through partivolt.char.nldm) from two netlists:

- plain: its shipped netlist, the subcircuit cut from the kit's SPICE library (no parasitics);
- layout: its layout extracted by Magic with its parasitic capacitors (partivolt.layout.cellext).

Each is instantiated in its own port order; the arcs, side inputs and function, the grid at the
corner (nldm.cell_grid, sampled as CI samples our counterpart) and the windows (KIT_WINDOW x our
counterpart's window rule) are those of our cell that names it. Its tables are then judged against
the kit's tables by the comparator our own cells face (kitref.compare_arc): what that figure shows is
the kit's own disagreement with its own cells, the floor under every kit-median figure of ours.

    kitfloor.<kit cell>[_layout].<pin>-><out>.<entry>          median |error| vs the kit, 25 %
    kitfloor_heldout.<kit cell>[_layout].<pin>-><out>.<entry>  floor Liberty (OpenSTA) vs val_arc.sp at
                                                               held-out points, 5 % or 2 ps

(<kit cell> without the library prefix, e.g. inv_1). The held-out check simulates the same netlist
in the validation deck (partivolt.validate.heldout), not the characteriser's, at points drawn inside
the floor's table, and reads the floor's tables through OpenSTA from a one-cell Liberty written by
the project's writer (views/liberty.py) in the run folder. Nothing here is written to the repository.
"""
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..char import drive, nldm
from ..char.cells import CELLS, PG_PINS, SUPPLY_PINS
from ..char.model import Cell, LibraryModel, Pin, Table, TimingArc
from ..errors import PartivoltError, SimulationError, SpecError, ToolError
from ..layout import cellext
from ..measure import Thresholds
from ..sim.ngspice import run_many, workers
from ..views import liberty, liberty_lint
from . import heldout, kitref, logic
from .libread import ENTRIES, read_cells, read_liberty

PREFIX = "sky130_fd_sc_hd__"
VARIANTS = ("plain", "layout")
FAMILY = "kitfloor"
HELDOUT_FAMILY = "kitfloor_heldout"
# The kit's cells have the hvt PMOS (pfet_01v8_hvt) where ours have pfet_01v8, and their layouts add
# wiring capacitance: with our counterpart's window (measured while our cells had the kit's widths)
# the kit's rising outputs ended 0.5 to 0.8 % of VDD from the rail at ss (ss_n40C_1v60,
# ss_100C_1v60: past SETTLE_TOL); with 1.5 x it the worst over every point of every arc ends 0.05 %
# of VDD away at ss_n40C_1v60 (plain netlists). The settle check still proves every window.
KIT_WINDOW = 1.5
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
           "f": 1e-15, "a": 1e-18, "": 1.0}


def counterparts():
    """{kit cell: our CellSpec that names it as its reference}, in cells.toml order."""
    out = {}
    for c in CELLS.values():
        if c.kit_cell:
            if c.kit_cell in out:
                raise SpecError(f"cells.toml: {out[c.kit_cell].name} and {c.name} both name {c.kit_cell}")
            out[c.kit_cell] = c
    return out


def label(kit_cell, variant):
    """The figure id's name of one netlist: 'inv_1' (plain) or 'inv_1_layout'."""
    if variant not in VARIANTS:
        raise PartivoltError(f"netlist variant '{variant}' is not one of {', '.join(VARIANTS)}")
    return kit_cell.removeprefix(PREFIX) + ("_layout" if variant == "layout" else "")


@dataclass(frozen=True)
class KitNetlist:
    """One kit cell as a subcircuit to simulate, with what our counterpart cell says of it (the names
    nldm.write_arc_deck and read_arc read: name, file, ports, output, timing_sense)."""
    name: str          # the kit's subcircuit name
    variant: str       # plain / layout
    file: Path
    ports: tuple       # its own port order (pin names)
    ours: object       # our CellSpec that names it: function, arcs, side inputs, grid, window

    @property
    def label(self):
        return label(self.name, self.variant)

    @property
    def output(self):
        return self.ours.output

    @property
    def arcs(self):
        return self.ours.arcs

    def timing_sense(self, pin):
        return self.ours.timing_sense(pin)


def subckt(text, name):
    """(ports, whole text from .subckt to .ends) of subcircuit `name` in a SPICE text."""
    m = re.search(rf"^\.subckt\s+{re.escape(name)}[ \t]+([^\n]*)\n.*?^\.ends[^\n]*$", text, re.M | re.S | re.I)
    if not m or not m.group(1).split():
        raise PartivoltError(f"no .subckt {name} with ports ... .ends")
    return tuple(m.group(1).split()), m.group(0)


def plain_netlist(kit, name, dest):
    """The kit's shipped netlist of cell `name`, cut from its SPICE library into `dest`; its ports."""
    source = kit.sc_hd_spice()
    try:
        ports, text = subckt(source.read_text(), name)
    except PartivoltError as e:
        raise PartivoltError(f"{source}: {e}") from None
    dest = Path(dest)
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text(f"* {name}: the kit's shipped netlist, cut from its SPICE library\n{text}\n")
    return dest, ports


def _number(text):
    """A SPICE number with its scale suffix ('650000u', '1e+06u', '0.65') as a float."""
    m = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa]?)\w*", text.strip().lower())
    if not m:
        raise PartivoltError(f"not a SPICE number: '{text}'")
    return float(m.group(1)) * _SUFFIX[m.group(2)]


def transistors(path, name):
    """{model: total w (um)} of the transistors of subcircuit `name` in a netlist file."""
    _, text = subckt(Path(path).read_text(errors="replace"), name)
    out = {}
    for line in text.splitlines()[1:]:
        m = re.match(r"^X\S*\s+(?:\S+\s+){4}(sky130_fd_pr__\w+)\s+(.*)$", line.strip(), re.I)
        if m:
            w = re.search(r"\bw\s*=\s*(\S+)", m.group(2), re.I)
            if not w:
                raise PartivoltError(f"{path}: {name}: a transistor without w: {line.strip()}")
            out[m.group(1)] = out.get(m.group(1), 0.0) + _number(w.group(1))
    return out


def netlists(kit, folder, cells=None, mags=None):
    """Both netlists of each kit cell (default every counterpart's), written into `folder`; a list of
    KitNetlist, plain before layout a cell. Corner-independent: extract once, characterise at any corner.

    mags: {kit cell: .mag path} in place of the kit's layouts (default cellext.mag_path).
    Raises PartivoltError if a netlist's ports are not our counterpart's pins and supplies, or if the
    layout's transistors (model and total width) are not the shipped netlist's; ToolError from Magic.
    """
    folder = Path(folder)
    pairs = counterparts()
    names = list(cells or pairs)
    unknown = [n for n in names if n not in pairs]
    if unknown:
        raise PartivoltError(f"no cell of ours names {', '.join(unknown)} (known: {', '.join(pairs)})")
    out = []
    for name in names:
        ours = pairs[name]
        short = name.removeprefix(PREFIX)
        plain, ports = plain_netlist(kit, name, folder / "plain" / f"{short}.sp")
        layout = cellext.extract(kit, name, folder / "layout" / short, mag=(mags or {}).get(name))
        layout_ports, _ = subckt(layout.read_text(errors="replace"), name)
        want = {*ours.inputs, ours.output, *SUPPLY_PINS}
        for variant, p in (("plain", ports), ("layout", layout_ports)):
            if set(p) != want or len(p) != len(want):
                raise PartivoltError(f"{name} ({variant}): ports {' '.join(p)}, {ours.name} has pins and supplies "
                                     f"{' '.join(sorted(want))}")
        shipped, extracted = transistors(plain, name), transistors(layout, name)
        if set(shipped) != set(extracted) or any(abs(extracted[k] - w) > 1e-6 * w for k, w in shipped.items()):
            raise PartivoltError(f"{name}: the extracted layout's transistors {extracted} (model: total w, um) "
                                 f"are not the shipped netlist's {shipped} ({layout})")
        out += [KitNetlist(name, "plain", plain, ports, ours), KitNetlist(name, "layout", layout, layout_ports, ours)]
    return out


@dataclass
class Floor:
    """The floor at one corner: what figures() judges, independent of any Liberty's values."""
    corner: str
    netlists: dict     # label -> KitNetlist
    grids: dict        # label -> (slews ns, loads pF)
    tables: dict       # (label, pin) -> {entry: ns array}, the characterised tables
    liberty: dict      # label -> Path, its one-cell Liberty (views/liberty.py) in the run folder
    points: dict       # kit cell -> [(slew ns, load pF)], the held-out points
    sims: dict         # (label, pin) -> heldout.read_run result at the points (val_arc.sp)


def window(drv, n, arc):
    """(settle_base s, settle_r ohm) of a kit netlist's arc: KIT_WINDOW x our counterpart's rule."""
    base, r = nldm.window_rule(drv, n.ours, arc)
    return KIT_WINDOW * base, KIT_WINDOW * r


def build(kit, spec, corner, nets, workdir, jobs=None):
    """Characterise every kit netlist of `nets` (netlists()) at `corner`, write one Liberty each, and
    simulate the held-out points in val_arc.sp: one batch of ngspice runs (sim.ngspice.run_many), one
    deck an arc for the characteriser (the whole grid in its .control loop) and one for the points.

    The grid is our counterpart's at the corner: the full one at the spec's default corner, the
    spec's sample elsewhere (as CI builds ours), loads scaled by its drive.
    """
    workdir = Path(workdir)
    header = kit.liberty_header(corner.reference_liberty)
    th = Thresholds.from_header(header)
    derate = header.slew_derate
    sample = corner.name != spec.default_corner
    drv = drive.measure(kit, corner)
    ch = spec.characterisation
    by_label = {n.label: n for n in nets}
    grids, points, decks, jobs_list = {}, {}, [], []
    for n in nets:
        grids[n.label] = nldm.cell_grid(spec, n.ours, sample)
        slews, loads = grids[n.label]
        if n.name not in points:
            points[n.name] = heldout.held_out_points(slews, loads, int(ch["held_out_points"]), int(ch["seed"]),
                                                     n.name, corner.name)
        for arc in n.arcs:
            base, r = window(drv, n, arc)
            decks.append(nldm.write_arc_deck(kit, corner, n, arc, slews, loads, th, derate,
                                             workdir / "char" / f"{n.label}_{arc.related_pin}",
                                             settle_base=base, settle_r=r))
            jobs_list.append(("char", n, arc))
            positive = n.timing_sense(arc.related_pin) == "positive_unate"
            decks.append(heldout.write_deck(kit, corner, header, n.name, arc.related_pin, dict(arc.side), positive,
                                            points[n.name], workdir / "heldout" / f"{n.label}_{arc.related_pin}",
                                            netlist=(n.file, n.ports, n.output), window_of=n.ours.name,
                                            window_scale=KIT_WINDOW))
            jobs_list.append(("heldout", n, arc))
    runs = run_many(decks, jobs=jobs)
    tables, caps, sims = {}, {}, {}
    for (kind, n, arc), r in zip(jobs_list, runs):
        key = (n.label, arc.related_pin)
        if kind == "char":
            tables[key], c_rise, c_fall = nldm.read_arc(r, n, arc, *grids[n.label], corner.vdd, derate)
            caps[key] = (float(np.median(c_rise)), float(np.median(c_fall)))
        else:
            positive = n.timing_sense(arc.related_pin) == "positive_unate"
            sims[key] = heldout.read_run(r, len(points[n.name]), positive, derate, corner.vdd)
            sense = logic.check_sense(n.timing_sense(arc.related_pin), sims[key]["dv_for_rising_input"], corner.vdd)
            if not sense.ok:
                raise SimulationError(f"{r.deck}: {n.name} does not follow {n.ours.name}'s function: {sense.measured}")
    libs = {lab: write_liberty(n, grids[lab], tables, caps, header, corner, spec, workdir / "lib")
            for lab, n in by_label.items()}
    return Floor(corner=corner.name, netlists=by_label, grids=grids, tables=tables, liberty=libs,
                 points=points, sims=sims)


def write_liberty(n, grid, tables, caps, header, corner, spec, folder):
    """The floor tables of one kit netlist as a one-cell Liberty (views/liberty.py), linted; its path."""
    slews, loads = grid
    pins = []
    for p in n.ours.inputs:
        rise, fall = caps[(n.label, p)]
        pins.append(Pin(p, "input", capacitance=max(rise, fall), rise_capacitance=rise, fall_capacitance=fall))
    arcs = [TimingArc(a.related_pin, n.timing_sense(a.related_pin),
                      {k: Table(slews.copy(), loads.copy(), v) for k, v in tables[(n.label, a.related_pin)].items()})
            for a in n.arcs]
    pins.append(Pin(n.output, "output", function=n.ours.function, timing=arcs))
    model = LibraryModel(f"kitfloor_{n.label}_{corner.name}", [Cell(n.name, n.ours.area, pins, pg_pins=dict(PG_PINS))])
    path = liberty.write(model, header, corner, spec, Path(folder) / f"kitfloor_{n.label}.lib")
    problems = liberty_lint.lint(path)
    if problems:
        raise ToolError(f"liberty lint: {path}: {len(problems)} problem(s):\n  " + "\n  ".join(problems))
    return path


def kit_tables(kit, corner, names):
    """The kit's own Liberty cells (libread.Cell) of the named kit cells at the corner."""
    return read_cells(kit.sc_hd_liberty(corner.reference_liberty), list(dict.fromkeys(names)))


def arc_id(n, pin):
    return f"{n.label}.{pin}->{n.output}"


def figure_ids(cells=None):
    """Every floor figure id (no corner prefix) of the kit cells (default every counterpart's)."""
    pairs = counterparts()
    ids = []
    for name in cells or pairs:
        for variant in VARIANTS:
            for arc in pairs[name].arcs:
                aid = f"{label(name, variant)}.{arc.related_pin}->{pairs[name].output}"
                ids += [f"{family}.{aid}.{e}" for family in (FAMILY, HELDOUT_FAMILY) for e in ENTRIES]
    return ids


def figures(floor, kit_cells, workdir, liberty=None, jobs=None):
    """Every floor figure, {figure id: bounds.Verdict}.

    kit_cells: kit_tables() at the floor's corner. liberty: {label: path} to judge in place of the
    floor's own Liberty of that netlist (a faulted copy); the held-out simulations stay the floor's.
    """
    workdir = Path(workdir)
    libs = {**floor.liberty, **(liberty or {})}
    out, tasks = {}, {}
    with ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        for lab, n in floor.netlists.items():
            cell = read_liberty(libs[lab]).get(n.name)
            if cell is None:
                raise PartivoltError(f"{libs[lab]} has no cell {n.name}")
            for arc in n.arcs:
                aid = arc_id(n, arc.related_pin)
                ref = kit_cells[n.name].arc(arc.related_pin, n.output)
                for entry, v in kitref.compare_arc(cell.arc(arc.related_pin, n.output), ref).items():
                    out[f"{FAMILY}.{aid}.{entry}"] = v
                tasks[aid] = (pool.submit(heldout.sta_arc, libs[lab], n.name, arc.related_pin, n.output,
                                          dict(arc.side), floor.points[n.name], workdir / f"sta_{lab}_{arc.related_pin}"),
                              floor.sims[(lab, arc.related_pin)], floor.points[n.name])
        for aid, (fut, sim, pts) in tasks.items():
            for entry, v in heldout.compare(fut.result(), sim, pts).items():
                out[f"{HELDOUT_FAMILY}.{aid}.{entry}"] = v
    return out


def beside(floor_figures, our_cell, pin, entry):
    """The floor of the arc and entry of ours, as text to print beside our kit-median figure:
    'kit floor inv_1: 19.50 % (signed +19.50 %), layout 21.00 % (signed +21.00 %)'."""
    c = CELLS[our_cell]
    if not c.kit_cell:
        raise PartivoltError(f"{our_cell} names no kit cell: it has no kit floor")
    parts = []
    for variant in VARIANTS:
        fid = f"{FAMILY}.{label(c.kit_cell, variant)}.{pin}->{c.output}.{entry}"
        if fid not in floor_figures:
            raise PartivoltError(f"the floor has no figure {fid}")
        v = floor_figures[fid]
        signed = float(np.median(v.errors))
        parts.append(f"{100 * v.value:.2f} % (signed {signed:+.2f} %)")
    return f"kit floor {label(c.kit_cell, 'plain')}: {parts[0]}, layout {parts[1]}"

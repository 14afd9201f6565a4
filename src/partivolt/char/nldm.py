"""NLDM characterisation: every arc of every cell over the spec's (slew, load) grid, in ngspice.

One deck (decks/char_arc.sp) an arc: one ngspice process runs the whole grid in a .control loop,
each point with a rising and a falling input edge, so one deck gives all four tables of the arc
and both pin capacitances of its input. Decks run in parallel, one run folder each.

Thresholds and slew derate come from the kit's Liberty header; a Liberty slew s (index_1, and
every *_transition value) is a time between the slew thresholds of s * slew_derate_from_library,
so an ideal ramp of Liberty slew s lasts s * derate / (upper - lower) from 0 to 100%, and a
measured output time between thresholds t is written as t / derate.
"""
from pathlib import Path

import numpy as np

from .. import decks
from ..errors import PartivoltError, SimulationError, SpecError
from ..measure import SETTLE_TOL, Thresholds  # SETTLE_TOL: settled, of VDD (one bound)
from ..sim.ngspice import run_many
from ..workdirs import run_dir
from . import cells as cell_lib
from . import drive
from .model import Cell, LibraryModel, Pin, Table, TimingArc

# Per point, in loop order, as char_arc.sp prints them.
MEASURES = ("dly_a", "tr_a", "dly_b", "tr_b", "vend_a", "vend_b", "q_a", "q_b")

T_START = 50e-12      # s, first edge: after the operating point, before anything moves
T_GUARD = 1e-12       # s, settled values are read this long before the next edge / the end
# Windows and steps follow the cell's drive at the corner (partivolt.char.drive: settling time
# t_s(C) = t0 + r_settle ln(1/tol) C and output edge t_r(C) = tr0 + k C, measured in ngspice):
#   half window = both ramps + SETTLE_MARGIN (t0 + r_settle ln(1/SETTLE_TOL) load), the slower edge
# of the arc. A slow input only delays the start of the settling: once the ramp ends, the output
# finishes from a state nearer its rail than a step's. The settle check (SETTLE_TOL) proves it at
# every point, so a window too short is an error, not a guess.
# With this margin the worst output over every point of the three cells ends 0.08 to 0.13 % of VDD
# from its rail at the six corners (docs/windows.md).
SETTLE_MARGIN = 1.25
# Largest time step: STEP_BASE_FRACTION of the fastest cell output edge's unloaded part plus
# STEP_LOAD_FRACTION of its load-dependent part, the fastest arc of any cell at the corner. At
# tt_025C_1v80 this is 2.0 ps + 0.10 ps a fF, the rule validated there: it must follow the OUTPUT
# edge, which stays fast at small loads even under a slow input (a step a fraction of the input ramp
# gave 100 ps errors in BUF_X1's transitions); against a 0.2 ps step with reltol 1e-4, every table
# of the three cells agreed within 0.15 ps (1.5% of the smallest transition).
STEP_BASE_FRACTION = 0.45
STEP_LOAD_FRACTION = 0.024


def window_rule(drv, cell, arc):
    """(settle_base s, settle_r ohm): the half window's settling part is settle_base + settle_r x load
    for an arc, from the Drive `drv` at the corner."""
    e = drv.slowest(cell.name, arc.related_pin)
    return SETTLE_MARGIN * e.t0, SETTLE_MARGIN * e.r_settle * np.log(1.0 / SETTLE_TOL)


def step_rule(drv):
    """(step_base s, step_per_load s/F): the largest step is step_base + step_per_load x load, from
    the Drive `drv` at the corner."""
    edges = [e for pair in drv.edges.values() for e in pair.values()]
    return (STEP_BASE_FRACTION * min(e.tr0 for e in edges),
            STEP_LOAD_FRACTION * min(e.tr_per_f for e in edges))


def ramp_per_slew(th, derate, rising):
    """0-100% ramp duration per unit of Liberty slew (dimensionless), from the header."""
    lo, hi = (th.slew_lower_rise, th.slew_upper_rise) if rising else (th.slew_lower_fall, th.slew_upper_fall)
    return derate / (hi - lo)


def _side_sources(arc, vdd):
    return "\n".join(f"VSIDE_{p} {p} 0 {vdd * v:.9g}" for p, v in sorted(arc.side.items()))


def _edges(sense):
    """(output edge when the input rises, output edge when it falls)."""
    if sense == "positive_unate":
        return "rise", "fall"
    if sense == "negative_unate":
        return "fall", "rise"
    raise PartivoltError(f"cannot characterise a {sense} arc with one side-input setting")


def write_arc_deck(kit, corner, cell, arc, slews, loads, th, derate, folder,
                   settle_base=None, settle_r=None):
    """Write models.spice and the arc's deck into `folder`; return the deck path.

    slews in ns (Liberty, 20-80 by the header), loads in pF; settle_base (s) and settle_r (ohm) set
    the window's settling part, settle_base + settle_r x load (default: window_rule at the corner).
    """
    drv = drive.measure(kit, corner)
    if settle_base is None or settle_r is None:
        # only a cell of ours has a drive entry: another subcircuit (a kit cell) passes both
        rule = window_rule(drv, cell, arc)
        settle_base = rule[0] if settle_base is None else settle_base
        settle_r = rule[1] if settle_r is None else settle_r
    step_base, step_per_load = step_rule(drv)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = kit.write_section(corner.section, folder / "models.spice")
    sense = cell.timing_sense(arc.related_pin)
    out_a, out_b = _edges(sense)
    vdd = corner.vdd

    def tr_levels(edge):
        if edge == "rise":
            return th.slew_lower_rise * vdd, th.slew_upper_rise * vdd
        return th.slew_upper_fall * vdd, th.slew_lower_fall * vdd

    tr_a, tr_b = tr_levels(out_a), tr_levels(out_b)
    text = decks.render(
        "char_arc.sp",
        cell=cell.name, related_pin=arc.related_pin, output=cell.output, timing_sense=sense,
        side_text=", ".join(f"{p}={v}" for p, v in sorted(arc.side.items())) or "none",
        corner=corner.name, section=corner.section, vdd=float(vdd), temperature=float(corner.temperature),
        models=models.resolve(), cell_file=cell.file.resolve(),
        side_sources=_side_sources(arc, vdd), ports=" ".join(cell.ports),
        slews=" ".join(f"{s * 1e-9:.9g}" for s in slews),
        loads=" ".join(f"{c * 1e-12:.9g}" for c in loads),
        ramp_per_slew_rise=ramp_per_slew(th, derate, True),
        ramp_per_slew_fall=ramp_per_slew(th, derate, False),
        settle_base=float(settle_base), settle_r=float(settle_r),
        t_start=T_START, t_guard=T_GUARD, step_base=float(step_base), step_per_load=float(step_per_load),
        out_a=out_a, out_b=out_b,
        vin_rise=th.input_rise * vdd, vin_fall=th.input_fall * vdd,
        vout_a=(th.output_rise if out_a == "rise" else th.output_fall) * vdd,
        vout_b=(th.output_rise if out_b == "rise" else th.output_fall) * vdd,
        tr_a_from=tr_a[0], tr_a_to=tr_a[1], tr_b_from=tr_b[0], tr_b_to=tr_b[1],
    )
    deck = folder / f"char_{cell.name}_{arc.related_pin}.sp"
    deck.write_text(text)
    return deck


def read_arc(run, cell, arc, slews, loads, vdd, derate):
    """Tables (ns) and pin capacitances (pF) of one arc from its run's log.

    Raises SimulationError naming the deck if a measure is missing or an output did not settle.
    """
    got = run.measures()
    n = len(slews) * len(loads)
    names = [name for name, _ in got if name in MEASURES]
    if names != list(MEASURES) * n:
        raise SimulationError(f"{run.deck}: expected {len(MEASURES)} measures at each of {n} points, "
                              f"found {len(names)}")
    vals = np.array([v for name, v in got if name in MEASURES]).reshape(len(slews), len(loads), len(MEASURES))
    m = {name: vals[:, :, k] for k, name in enumerate(MEASURES)}
    out_a, out_b = _edges(cell.timing_sense(arc.related_pin))
    rail = {"rise": vdd, "fall": 0.0}
    for edge, key in ((out_a, "vend_a"), (out_b, "vend_b")):
        off = np.abs(m[key] - rail[edge])
        if np.any(off > SETTLE_TOL * vdd):
            i, j = np.unravel_index(np.argmax(off), off.shape)
            raise SimulationError(
                f"{run.deck}: {cell.output} did not settle ({edge}) at slew {slews[i]} ns, load {loads[j]} pF: "
                f"{m[key][i, j]:.4f} V at the end of the window, rail {rail[edge]} V (window too short)")
    tables = {
        f"cell_{out_a}": m["dly_a"] * 1e9, f"{out_a}_transition": m["tr_a"] * 1e9 / derate,
        f"cell_{out_b}": m["dly_b"] * 1e9, f"{out_b}_transition": m["tr_b"] * 1e9 / derate,
    }
    # Charge into the pin (the source current is negative when it feeds the pin), steady state to
    # steady state, over the swing: pF.
    c_rise = -m["q_a"] / vdd * 1e12
    c_fall = m["q_b"] / vdd * 1e12
    return tables, c_rise, c_fall


def cell_grid(spec, cell, sample=False):
    """(slews ns, loads pF) of one cell's tables: the spec's grid (spec.sample when sampled), its load
    axis scaled by the cell's drive. A drive-N cell is built for N times an X1's load (the kit's own
    axes grow with drive the same way: inv_4's reaches 3.1 x inv_1's largest load), so its table must
    reach N times as far, and its max_capacitance limit with it (cap_limit)."""
    grid = spec.sample if sample else spec.characterisation
    slews = np.array(grid["slews"], dtype=float)
    loads = np.array(grid["loads"], dtype=float)
    if slews.ndim != 1 or loads.ndim != 1 or np.any(np.diff(slews) <= 0) or np.any(np.diff(loads) <= 0) \
            or slews[0] <= 0 or loads[0] <= 0:
        raise SpecError(f"{spec.path}: characterisation slews and loads must be positive and increasing")
    return slews, loads * cell.drive


def cap_limit(spec, cell):
    """pF, the most an output of `cell` may drive before max_transition is looked at: the spec's limit
    for a unit of drive times the cell's drive (the last load of its axis)."""
    return float(spec.limits["max_capacitance"]) * cell.drive


def characterise(kit, spec, corner, workdir=None, cells=None, sample=False, progress=None):
    """Characterise cells (names; default all) at a corner; returns a LibraryModel.

    workdir: folder for the run folders (one an arc); default <run folder>/<corner>/char.
    sample: each cell on the spec's sampled grid (spec.sample) instead of the full one; either way
        its loads scaled by its drive (cell_grid).
    progress(done, total): called as each arc's run ends.
    """
    header = kit.liberty_header(corner.reference_liberty)
    th = Thresholds.from_header(header)
    derate = header.slew_derate
    workdir = Path(workdir) if workdir else run_dir(corner.name, "char")
    chosen = [cell_lib.cell(n) for n in (cells or list(cell_lib.CELLS))]
    grids = {c.name: cell_grid(spec, c, sample) for c in chosen}

    jobs = [(c, a) for c in chosen for a in c.arcs]
    deck_files = [write_arc_deck(kit, corner, c, a, *grids[c.name], th, derate, workdir / f"{c.name}_{a.related_pin}")
                  for c, a in jobs]
    runs = run_many(deck_files, progress=progress)
    results = {(c.name, a.related_pin): read_arc(r, c, a, *grids[c.name], corner.vdd, derate)
               for (c, a), r in zip(jobs, runs)}

    lib_cells = []
    for c in chosen:
        slews, loads = grids[c.name]
        pins = []
        for p in c.inputs:
            _, c_rise, c_fall = results[(c.name, p)]
            rise, fall = _pin_cap(c_rise), _pin_cap(c_fall)
            pins.append(Pin(p, "input", capacitance=max(rise, fall), rise_capacitance=rise,
                            fall_capacitance=fall, max_transition=float(spec.limits["max_transition"])))
        arcs = [TimingArc(a.related_pin, c.timing_sense(a.related_pin),
                          {k: Table(slews.copy(), loads.copy(), v) for k, v in results[(c.name, a.related_pin)][0].items()})
                for a in c.arcs]
        pins.append(Pin(c.output, "output", function=c.function, timing=arcs,
                        max_capacitance=max_capacitance(arcs, cap_limit(spec, c),
                                                        float(spec.limits["max_transition"]))))
        lib_cells.append(Cell(c.name, c.area, pins, pg_pins=dict(cell_lib.PG_PINS)))
    return LibraryModel(f"partivolt_{corner.name}", lib_cells)


def max_capacitance(arcs, limit, max_transition):
    """An output's max_capacitance (pF): the spec's limit, or less where the output transition of any
    arc, at any input slew of the table up to max_transition, would pass max_transition (the load
    found linearly between the table's columns, as a timer interpolates). A load the pin may drive
    must not give a transition the library itself forbids."""
    cap = limit
    for arc in arcs:
        for name in ("rise_transition", "fall_transition"):
            t = arc.tables[name]
            for row in t.values[t.index_1 <= max_transition]:
                over = np.nonzero(row > max_transition)[0]
                if over.size and over[0] > 0:
                    j = over[0]
                    cap = min(cap, float(np.interp(max_transition, row[j - 1:j + 1], t.index_2[j - 1:j + 1])))
                elif over.size:
                    raise PartivoltError(f"{name} passes max_transition {max_transition} ns at the smallest load")
    return round(cap, 6)


def _pin_cap(grid_values):
    """One pin capacitance from the grid of steady-to-steady charges (pF): their median."""
    return float(np.median(grid_values))


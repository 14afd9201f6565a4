"""The bus path: OpenSTA's max and min delay (Liberty + SPEF + SDC) against the same path
simulated at transistor level on the fully coupled RLC bus (decks/path_tran.sp).

OpenSTA's arrivals carry the SDC's timing derates (late on max, early on min); the model's own
accuracy is what is compared, so each is divided by its derate before the comparison.

Stimulus: the bus's (partivolt.wrtp.patterns: ramps from the SDC, window and step from the circuit
at the corner) with a tail for the stages after the victim's receiver, NAND2_X1 into BUF_X1's input
and BUF_X1 into the SDC load, each its measured settling time (partivolt.char.drive). The settle
proof (`settle_proof`): the receiver, NAND2_X1 and path outputs are within SETTLE_TOL of VDD of a
rail before the falling input edge and at the end, else a SimulationError names the deck.
"""
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import REPO_DIR
from ..acceptance import PATH_REL
from ..checks import sta
from ..decks import render
from ..errors import SimulationError, ToolError
from ..measure import MeasureFailed, Thresholds, delay, glitch_peak
from ..char import drive
from ..sim.ngspice import read_raw, run
from ..views import spef
from ..views.path import PathDesign, write_sdc, write_verilog
from ..wrtp import netlist
from ..wrtp.accuracy import SETTLE_TOL
from ..wrtp.patterns import pattern, stimulus



def design(spec, lines):
    """The path's PathDesign on a bus of `lines` lines: the spec's victim and driver."""
    return PathDesign(lines=lines, victim=int(spec.bus["victim"]), driver=spec.bus["driver"])


def copy_cells(spec, folder):
    """The path's cell netlists (tests/cases/<cell>.sp) into a deck's folder; returns their
    .include lines."""
    cells = dict.fromkeys(design(spec, 2).cells)
    for c in cells:
        shutil.copyfile(REPO_DIR / "tests" / "cases" / f"{c}.sp", Path(folder) / f"{c}.sp")
    return "\n".join(f'.include "{c}.sp"' for c in cells)


EDGES = ("in_rise", "in_fall")      # the victim input's edges, each a path through every stage


def stages(d):
    """The path's stages from in<victim> to out: (cell, input pin), in order (views.path.PathDesign)."""
    return list(zip(d.cells, ("A", "A", "A", "A")))


def endpoint_chains(d):
    """{output port: [chain of (cell, input pin) from one input port]}: every path of the design."""
    out = {f"rx{k}": [[(d.driver, "A"), (d.cells[1], "A")]] for k in range(1, d.lines + 1) if k != d.victim}
    out["out"] = [stages(d), [("NAND2_X1", "B"), ("BUF_X1", "A")]]
    return out


def _timed(cells, chain, lib):
    """The input edges ('in_rise', 'in_fall') a chain of stages is timed for: every stage's arc has the
    delay and transition table of the output edge that input edge makes there."""
    from ..char.cells import CELLS
    out = []
    for e in EDGES:
        edge, timed = e.split("_")[1], True
        for cell, pin in chain:
            if cell not in cells:
                timed = False
                break
            arcs = [a for a in cells[cell].arcs if a.related_pin == pin and a.out_pin == CELLS[cell].output]
            if not arcs:                     # the judge left both edges out: no timing group
                timed = False
                break
            if arcs[0].timing_sense not in ("positive_unate", "negative_unate"):
                raise ToolError(f"{lib}: {cell} {pin} is {arcs[0].timing_sense}: the path needs a unate arc")
            edge = edge if arcs[0].timing_sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[edge]
            if not {f"cell_{edge}", f"{edge}_transition"} <= set(arcs[0].tables):
                timed = False
                break
        if timed:
            out.append(e)
    return out


def timed_edges(lib, d):
    """The victim input's edges (EDGES) that the Liberty times from in<victim> to out: every stage's
    arc has the delay and transition table of the output edge that input edge makes. An edge whose
    table the judge left out (partivolt.validate.judge) is not timed: OpenSTA finds no path for it,
    and nothing of it is compared."""
    from .libread import read_liberty
    return _timed(read_liberty(lib), stages(d), lib)


def untimed_edges(lib, d):
    """The victim input's edges (EDGES) the Liberty does not time from in<victim> to out."""
    timed = timed_edges(lib, d)
    return [e for e in EDGES if e not in timed]


def not_signed_off(lib, d, left_out):
    """Why the path of design `d` cannot be signed off with the Liberty, or '' when it times every edge.

    The path is signed off only when the Liberty times it on every edge of the victim input (EDGES):
    OpenSTA's max and min over the design must then agree with the slowest and fastest path at
    transistor level over every edge. `left_out`: the judge's {left_out id: figures} of the Liberty
    (partivolt.validate.judge), to name the tables that make an edge untimed."""
    untimed = untimed_edges(lib, d)
    if not untimed:
        return ""
    cells = set(d.cells)
    tables = [k for k in left_out if k.split(".")[2] in cells]
    ends = untimed_endpoints(lib, d)
    return (f"the Liberty does not time in{d.victim} {' and '.join(e[3:] for e in untimed)} "
            f"(left out: {', '.join(tables) or 'none named'}); OpenSTA "
            + (f"calls {', '.join(ends)} unconstrained" if ends else f"times in{d.victim} "
               f"{' and '.join(e[3:] for e in EDGES if e not in untimed)} only, with no message"))


def untimed_endpoints(lib, d):
    """The design's output ports that no path reaches with a table for every stage: OpenSTA calls them
    unconstrained endpoints (check_setup -verbose warns, and sta.read_check fails on it)."""
    from .libread import read_liberty
    cells = read_liberty(lib)
    return sorted(port for port, chains in endpoint_chains(d).items()
                  if not any(_timed(cells, chain, lib) for chain in chains))


def on_edges(delays, edges):
    """max and min (ns) of a {edge: delay} over `edges`."""
    if not edges:
        raise ToolError("no edge of the path to compare (the Liberty times neither)")
    return max(delays[e] for e in edges), min(delays[e] for e in edges)


def line_ends(spec, model, ramp, load):
    """The driver and receiver of every line (decks/path_line_ends.sp): ramp(k) its input PWL,
    load(k) its extra far-end load line."""
    d = design(spec, model.lines)
    return "".join(render("path_line_ends.sp", k=k, segments=model.segments, ramp=ramp(k), load=load(k),
                          driver=d.driver, receiver=d.cells[1]) for k in range(1, model.lines + 1))


@dataclass
class PathViews:
    verilog: Path
    sdc: Path
    spef: Path
    design: PathDesign


def write_views(spec, corner, model, library_name, out):
    """Verilog, SDC and SPEF of the bus path into folder `out`."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    d = design(spec, model.lines)
    tag = f"{corner.name}_{corner.rc_corner}"
    return PathViews(verilog=write_verilog(d, library_name, out / f"{d.top}.v"),
                     sdc=write_sdc(spec, corner, out / f"{d.top}.sdc"),
                     spef=spef.write(d, model, corner, spec, out / f"{d.top}_{tag}.spef"),
                     design=d)


def sta_delays(lib, views, spec, workdir=None):
    """OpenSTA's max and min in->out arrival (ns), as reported and with the derates divided out."""
    victim = views.design.victim
    r = sta.path_delays([lib], views.verilog, views.design.top, views.spef, views.sdc, workdir=workdir,
                        from_port=f"in{victim}", to_port="out")
    return {"max": r["max"], "min": r["min"],
            "max_underated": r["max"] / float(spec.derate["late"]),
            "min_underated": r["min"] / float(spec.derate["early"])}


def path_deck(kit, spec, corner, model, folder, grounded_coupling=False):
    """Write the transistor-level path deck and its includes into `folder`; returns (deck, stimulus).

    grounded_coupling: the coupling caps go to ground instead of to the quiet neighbours, which is
    what OpenSTA assumes; the neighbours, held only by their drivers, really dip under the victim.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    p = pattern(spec, "single")
    c_load = float(spec.sdc["output_load"]) * 1e-12
    stim = stimulus(kit, spec, corner, model, tail=path_tail(kit, corner, c_load))
    kit.write_section(corner.section, folder / netlist.KIT_SECTION)
    includes = copy_cells(spec, folder)
    ends = line_ends(spec, model, lambda k: stim.input_pwl(p.signs[k - 1]),
                     lambda k: "" if k == p.victim else f"CLOAD{k} rx{k} 0 {c_load:.9g}")
    body = netlist.bus_body(model, grounded_coupling=grounded_coupling)
    deck = folder / "path_tran.sp"
    deck.write_text(render("path_tran.sp", victim=p.victim, lines=model.lines, length=model.length,
                           driver=spec.bus["driver"], cell_includes=includes,
                           segments=model.segments, corner=corner.name, section=corner.section,
                           vdd=corner.vdd, temperature=corner.temperature,
                           kit_section=netlist.KIT_SECTION, ends=ends, c_load=c_load,
                           tstep=stim.step, tstop=stim.tstop, tmax=stim.step, window=stim.window,
                           settle_pct=100 * SETTLE_TOL, neighbour_saves=" ".join(neighbour_nodes(model, p.victim)), **body))
    return deck, stim


def path_tail(kit, corner, c_load):
    """s, settling of the stages after the victim's receiver: NAND2_X1 (A) into BUF_X1's input, and
    BUF_X1 into the SDC load c_load (F), each the slower of its edges (partivolt.char.drive)."""
    d = drive.measure(kit, corner)
    return (d.slowest("NAND2_X1", "A").settle(d.c_in[("BUF_X1", "A")], SETTLE_TOL)
            + d.slowest("BUF_X1", "A").settle(c_load, SETTLE_TOL))


def settle_proof(deck, w, nodes, stim, vdd, tol=SETTLE_TOL):
    """Raise SimulationError naming the deck unless every node is within `tol` of VDD of a rail one
    grid step before the falling input edge and at the end of the run."""
    t = w["time"]
    for when in (stim.t_fall - stim.step, stim.tstop):
        for n in nodes:
            v = float(np.interp(when, t, w[n]))
            off = min(abs(v), abs(v - vdd))
            if off > tol * vdd:
                raise SimulationError(f"{deck}: {n} did not settle: {v:.4f} V at {when:.4g} s, "
                                      f"{1e3 * off:.1f} mV from a rail (tolerance {1e3 * tol * vdd:.1f} mV): "
                                      f"window {stim.window:.4g} s too short")


def neighbour_nodes(model, victim):
    """Middle and far-end nodes of every line but the victim: where a quiet neighbour dips."""
    mid = model.segments // 2
    return [f"v(l{k}_{i})" for k in range(1, model.lines + 1) if k != victim for i in (mid, model.segments)]


def simulate(kit, spec, corner, model, workdir, grounded_coupling=False, edges=EDGES):
    """Transistor-level delay (ns) of in->out for the input rising and falling; max and min over
    `edges` (timed_edges: those the Liberty times)."""
    deck, stim = path_deck(kit, spec, corner, model, workdir, grounded_coupling)
    r = run(deck, raw="path_tran.raw")
    w = read_raw(r.raw)
    victim = int(spec.bus["victim"])
    t, vin, vout = w["time"], w[f"v(in{victim})"], w["v(out)"]
    th = Thresholds.from_header(kit.liberty_header(corner.reference_liberty))
    vdd = corner.vdd
    settle_proof(deck, w, (f"v(rx{victim})", "v(n_nand)", "v(out)"), stim, vdd)
    # the path is inverting or not: read it off the settled output before each edge
    inverting = vout[t < stim.t_rise].mean() > vdd / 2
    out = {}
    try:
        out["in_rise"] = delay(t, vin, vout, vdd, True, not inverting, th, after=0.0) * 1e9
        out["in_fall"] = delay(t, vin, vout, vdd, False, inverting, th, after=stim.t_fall - 1e-12) * 1e9
    except MeasureFailed as e:
        raise SimulationError(f"{deck}: path delay not measured: {e}") from None
    out["max"], out["min"] = on_edges(out, edges)
    out["inverting"] = bool(inverting)
    # how far the quiet neighbours move while the victim switches (V, largest excursion from rest)
    out["neighbour_excursion"] = max(abs(glitch_peak(w[n], w[n][0])) for n in neighbour_nodes(model, victim))
    return out


def relative_error(model_value, reference):
    return model_value / reference - 1.0


def within(model_value, reference, bound=PATH_REL):
    """The path comparator: OpenSTA within `bound` (relative) of transistor level."""
    return abs(relative_error(model_value, reference)) <= bound


def limits(lib, views, spef_file, workdir=None):
    """The path inside its library under one SPEF: no pin of the design past its Liberty
    max_capacitance or max_transition (OpenSTA report_check_types), and every cell on the worst max
    and min path from the victim's input to `out` with its input slew inside its tables' index_1 and
    its output load inside index_2 (past them a timer extrapolates, with no message).

    Returns
    -------
    bounds.Verdict
        value: the count of violators and pins outside their tables; measured names each.
    """
    from .bounds import Verdict
    from .libread import read_liberty
    r = sta.path_limits([lib], views.verilog, views.design.top, spef_file, views.sdc,
                        f"in{views.design.victim}", "out", workdir=workdir)
    cells = read_liberty(lib)
    problems = [f"{pin} past its {kind} {limit:g} ({actual:g})" for pin, kind, limit, actual in r["violators"]]
    problems += outside_tables(r["pins"], cells, where=spef_file)
    problems += [f"no {kind} path from in{views.design.victim} to out is timed (a table it needs is not in "
                 f"the Liberty): its slews and loads are not checked" for kind, rows in r["pins"].items() if not rows]
    # the driver's load against its limit, as the max analysis sees it
    row = next((row for row in r["pins"]["max"] if row[4] is not None), None)
    driver = ("driver load not reported (no max path)" if row is None else
              f"driver {row[0]} ({row[2]}) load {row[4]:.4g} pF, max_capacitance "
              f"{cells[row[2]].pins[row[1]].max_capacitance:g} pF")
    measured = f"{driver}; " + ("; ".join(problems) if problems else
                                "no violator of max_capacitance or max_transition; every path cell inside its tables")
    return Verdict(not problems, measured, "no violator, no extrapolation", float(len(problems)))


def outside_tables(pins, cells, where=""):
    """Each cell on a path whose input slew lies outside its arc's index_1 or whose load lies outside
    index_2 (the ends are inside). pins: {kind: [(instance, pin, cell, slew ns, cap pF or None)]}
    (sta.path_limits); cells: {name: libread.Cell}. Returns one text a problem."""
    problems = []
    for kind, rows in pins.items():
        stages = {}
        for inst, pin, cell, slew, cap in rows:
            stages.setdefault((inst, cell), {})["out" if cap is not None else "in"] = (pin, slew, cap)
        for (inst, cell), io in stages.items():
            if set(io) != {"in", "out"}:
                raise ToolError(f"{where}: the {kind} path report has {inst} ({cell}) without its "
                                f"{'output' if 'in' in io else 'input'} pin")
            if cell not in cells:
                raise ToolError(f"{where}: the {kind} path has {inst} of cell {cell}, which the Liberty lacks")
            (pin_in, slew, _), (pin_out, _, cap) = io["in"], io["out"]
            table = next(iter(cells[cell].arc(pin_in, pin_out).tables.values()))
            for what, v, axis, unit in (("input slew", slew, table.index_1, "ns"),
                                        ("load", cap, table.index_2, "pF")):
                if not axis[0] <= v <= axis[-1]:
                    problems.append(f"{kind} path {inst} ({cell}) {what} {v:g} {unit} outside its table "
                                    f"{axis[0]:g} to {axis[-1]:g} {unit}")
    return problems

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
from ..errors import SimulationError
from ..measure import MeasureFailed, Thresholds, delay, glitch_peak
from ..char import drive
from ..sim.ngspice import read_raw, run
from ..views import spef
from ..views.path import PathDesign, write_sdc, write_verilog
from ..wrtp import netlist
from ..wrtp.accuracy import SETTLE_TOL
from ..wrtp.patterns import pattern, stimulus

CELLS = ("INV_X1", "NAND2_X1", "BUF_X1")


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
    d = PathDesign(lines=model.lines, victim=int(spec.bus["victim"]))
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
    what OpenSTA assumes; the neighbours, held only by INV_X1 drivers, really dip under the victim.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    p = pattern(spec, "single")
    c_load = float(spec.sdc["output_load"]) * 1e-12
    stim = stimulus(kit, spec, corner, model, tail=path_tail(kit, corner, c_load))
    kit.write_section(corner.section, folder / netlist.KIT_SECTION)
    for c in CELLS:
        shutil.copyfile(REPO_DIR / "tests" / "cases" / f"{c}.sp", folder / f"{c}.sp")
    ends = []
    for k in range(1, model.lines + 1):
        load = "" if k == p.victim else f"CLOAD{k} rx{k} 0 {c_load:.9g}"
        ends.append(render("path_line_ends.sp", k=k, segments=model.segments,
                           ramp=stim.input_pwl(p.signs[k - 1]), load=load))
    body = netlist.bus_body(model, grounded_coupling=grounded_coupling)
    deck = folder / "path_tran.sp"
    deck.write_text(render("path_tran.sp", victim=p.victim, lines=model.lines, length=model.length,
                           segments=model.segments, corner=corner.name, section=corner.section,
                           vdd=corner.vdd, temperature=corner.temperature,
                           kit_section=netlist.KIT_SECTION, ends="".join(ends), c_load=c_load,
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


def simulate(kit, spec, corner, model, workdir, grounded_coupling=False):
    """Transistor-level delay (ns) of in->out for the input rising and falling; max and min."""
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
    out["max"] = max(out["in_rise"], out["in_fall"])
    out["min"] = min(out["in_rise"], out["in_fall"])
    out["inverting"] = bool(inverting)
    # how far the quiet neighbours move while the victim switches (V, largest excursion from rest)
    out["neighbour_excursion"] = max(abs(glitch_peak(w[n], w[n][0])) for n in neighbour_nodes(model, victim))
    return out


def relative_error(model_value, reference):
    return model_value / reference - 1.0


def within(model_value, reference, bound=PATH_REL):
    """The path comparator: OpenSTA within `bound` (relative) of transistor level."""
    return abs(relative_error(model_value, reference)) <= bound

"""Crosstalk-aware timing of the bus path: the SPICE reference under aggressors, the window study,
and the coupling factors that make a grounded-coupling timer (OpenSTA) bound it (docs/crosstalk.md).

Reference (decks/xtalk_path.sp): the path of partivolt.validate.path at transistor level on the
fully coupled bus, every line but the victim in one of CASES, aligned as the SDC implies (every
input arrives at the same time). SPICE max / min = the largest / smallest in -> out delay over the
cases and both output edges; the case and edge that set each are kept.

Window study: the 'same' and 'opposite' cases with the aggressors' edges offset from the victim's
by WINDOW_COUNT offsets evenly in +-WINDOW_SPAN. A run whose path output crosses its 50 % level
more than once after a victim edge made a false pulse: there the delay is not bounded (a noise
failure), and the study marks it. offset_delays runs any (case, offset) list in the same deck
(case c-xtalk-1, issue 31); window_extreme and false_pulses sum a window up.

Factors: OpenSTA takes each coupling cap as a cap to ground. On calibration buses (the same p.u.l.
model at CALIBRATION_LENGTHS, not the checked path's length) the factor k scaling every coupling
cap in the SPEF is solved, for the max and the min analysis apart, so that OpenSTA's arrival equals
SPICE max (min): bisection by count (FACTOR_STEPS OpenSTA runs) in FACTOR_BRACKET, OpenSTA's
arrival being monotone in k. The checked path's factor is the mean of the calibration buses'
(its length, 300 um, is the geometric mean of 150 and 600 um).

The factors hold for aligned inputs, the one arrival the SDC admits; OpenSTA has no timing
windows, and with the aggressors offset the path leaves its max and min (docs/crosstalk.md).
"""
from dataclasses import dataclass, field, replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from ..checks import sta
from ..decks import render
from ..errors import SimulationError, ToolError
from ..measure import MeasureFailed, Thresholds, delay
from ..sim.ngspice import read_raw, run
from ..views import spef
from ..wrtp import netlist
from ..wrtp.accuracy import SETTLE_TOL
from ..wrtp.patterns import pattern, stimulus
from .path import EDGES, copy_cells, design, line_ends, path_tail, settle_proof, timed_edges, write_views

# aggressor input levels (before/after the victim's edges, between them), as fractions of VDD
CASES = {"quiet_high": (0.0, 0.0), "quiet_low": (1.0, 1.0), "same": (0.0, 1.0), "opposite": (1.0, 0.0)}
WINDOW_CASES = ("same", "opposite")
WINDOW_COUNT = 9            # offsets of the window study ...
WINDOW_SPAN = 200e-12       # s, ... evenly in +- this
CALIBRATION_LENGTHS = (150.0, 600.0)    # um
FACTOR_BRACKET = (-1.0, 5.0)
FACTOR_STEPS = 12           # bisection steps: a bracket of 6 to 1.5e-3


@dataclass
class CaseDelay:
    case: str
    offset: float               # s, aggressor edges after the victim's
    in_rise: float              # ns
    in_fall: float              # ns
    false_pulse: dict = field(default_factory=dict)     # edge -> True when the output crossed twice

    @property
    def bounded(self):
        return not any(self.false_pulse.values())


@dataclass
class Reference:
    cases: dict                 # case -> CaseDelay (aligned)
    window: list                # [CaseDelay] of the window study
    max: float                  # ns
    min: float
    max_at: str                 # 'case/edge' that set it
    min_at: str


def offsets(count=WINDOW_COUNT, span=WINDOW_SPAN):
    return [float(x) for x in np.linspace(-span, span, count)]


def _runs(window):
    runs = [(c, 0.0) for c in CASES]
    if window:
        runs += [(c, o) for c in WINDOW_CASES for o in offsets()]
    return runs


def deck(kit, spec, corner, model, folder, window=True, runs=None):
    """Write decks/xtalk_path.sp and its includes into `folder`; returns (deck, stim, runs, raws).
    `runs`: [(case, offset s)] to run instead of the aligned cases (and the window study's)."""
    runs = _runs(window) if runs is None else list(runs)
    bad = [c for c, _ in runs if c not in CASES]
    if bad or not runs:
        raise ValueError(f"crosstalk runs: unknown case(s) {', '.join(bad) or '(none given)'}; known: {', '.join(CASES)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    p = pattern(spec, "single")
    c_load = float(spec.sdc["output_load"]) * 1e-12
    stim = stimulus(kit, spec, corner, model, tail=path_tail(kit, corner, c_load))
    # room for the furthest aggressor edge: the first edge later, each window longer by as much
    # (the window study's span when it runs)
    room = max(abs(off) for _, off in runs)
    stim = replace(stim, t_rise=stim.t_rise + room, window=stim.window + room)
    kit.write_section(corner.section, folder / netlist.KIT_SECTION)
    includes = copy_cells(spec, folder)
    aggressor = render("xtalk_aggressor.sp", t_rise=stim.t_rise, t_rise_end=stim.t_rise + stim.ramp,
                       t_fall=stim.t_fall, t_fall_end=stim.t_fall + stim.ramp, tstop=stim.tstop).strip()
    ends = line_ends(spec, model, lambda k: stim.input_pwl(1) if k == p.victim else aggressor,
                     lambda k: "" if k == p.victim else f"CLOAD{k} rx{k} 0 {c_load:.9g}")
    v = p.victim
    saves = f"v(in{v}) v(out) v(rx{v}) v(n_nand)"
    raws, text = [], []
    for i, (case, off) in enumerate(runs):
        lo, hi = CASES[case]
        raws.append(folder / f"xtalk_{i}.raw")
        text.append(render("xtalk_run.sp", index=i, label=f"{case} offset {off:.4g} s", alo=lo * corner.vdd,
                           ahi=hi * corner.vdd, toff=off, tstep=stim.step, tstop=stim.tstop, tmax=stim.step,
                           raw=raws[-1].name, saves=saves))
    path = folder / "xtalk_path.sp"
    path.write_text(render("xtalk_path.sp", victim=v, lines=model.lines, length=model.length,
                           segments=model.segments, corner=corner.name, section=corner.section,
                           vdd=corner.vdd, temperature=corner.temperature, kit_section=netlist.KIT_SECTION,
                           driver=spec.bus["driver"], cell_includes=includes, ends=ends, c_load=c_load, tstep=stim.step, window=stim.window,
                           saves=saves, runs="".join(text), **netlist.bus_body(model)))
    return path, stim, runs, raws


def crossings(t, v, level, after, before):
    """How many times v crosses `level` in (after, before]."""
    m = (t > after) & (t <= before)
    s = np.sign(v[m] - level)
    s = s[s != 0]
    return int(np.count_nonzero(np.diff(s)))


def measure(path, w, stim, vdd, th, victim, case, off):
    """CaseDelay of one run: delays of both victim edges, false pulses flagged."""
    t, vin, vout = w["time"], w[f"v(in{victim})"], w["v(out)"]
    # settled before the earliest falling edge of the run (an early aggressor's) and at the end
    proof = SimpleNamespace(t_fall=stim.t_fall + min(off, 0.0), step=stim.step, tstop=stim.tstop,
                            window=stim.window)
    try:
        settle_proof(path, w, (f"v(rx{victim})", "v(n_nand)", "v(out)"), proof, vdd)
    except SimulationError as e:
        raise SimulationError(f"{case} offset {off:.4g} s: {e}") from None
    inverting = vout[t < stim.t_rise].mean() > vdd / 2
    try:
        rise = delay(t, vin, vout, vdd, True, not inverting, th, after=0.0) * 1e9
        fall = delay(t, vin, vout, vdd, False, inverting, th, after=stim.t_fall - 1e-12) * 1e9
    except MeasureFailed as e:
        raise SimulationError(f"{path}: {case} offset {off:.4g} s: path delay not measured: {e}") from None
    pulse = {"in_rise": crossings(t, vout, vdd / 2, 0.0, stim.t_fall) > 1,
             "in_fall": crossings(t, vout, vdd / 2, stim.t_fall, stim.tstop) > 1}
    return CaseDelay(case, off, rise, fall, pulse)


def simulate(kit, spec, corner, model, workdir, window=True, runs=None):
    """[CaseDelay] of every run of one deck (deck(): the aligned cases and the window study, or `runs`)."""
    path, stim, runs, raws = deck(kit, spec, corner, model, workdir, window, runs)
    run(path)
    th = Thresholds.from_header(kit.liberty_header(corner.reference_liberty))
    victim = int(spec.bus["victim"])
    got = []
    for (case, off), raw in zip(runs, raws):
        if not raw.is_file():
            raise SimulationError(f"{path}: run {case} offset {off:.4g} s wrote no {raw.name}")
        got.append(measure(path, read_raw(raw), stim, corner.vdd, th, victim, case, off))
    return got


def offset_delays(kit, spec, corner, model, workdir, runs):
    """[CaseDelay] of the path with the aggressors of each (case, offset s) of `runs`, in one deck."""
    return simulate(kit, spec, corner, model, workdir, runs=runs)


def reference(kit, spec, corner, model, workdir, window=True, edges=EDGES):
    """The crosstalk Reference of the path on `model` (the aligned cases; the window study too);
    its max and min over the victim input's `edges` (validate.path.timed_edges: those the Liberty
    times)."""
    if not edges:
        raise ToolError(f"{corner.name}: no edge of the path to compare (the Liberty times neither)")
    got = simulate(kit, spec, corner, model, workdir, window)
    aligned = {d.case: d for d in got[:len(CASES)]}
    delays = [(getattr(d, e), f"{d.case}/{e}") for d in aligned.values() for e in edges]
    unbounded = [f"{d.case}/{e}" for d in aligned.values() for e, bad in d.false_pulse.items() if bad]
    if unbounded:
        raise SimulationError(f"{Path(workdir) / 'xtalk_path.sp'}: false pulse at the path output in the aligned case(s) "
                              f"{', '.join(unbounded)}: no bounded delay")
    hi, lo = max(delays), min(delays)
    return Reference(cases=aligned, window=got[len(CASES):], max=hi[0], min=lo[0], max_at=hi[1], min_at=lo[1])


def _label(d, edge):
    return f"{d.case}/{edge} {d.offset * 1e12:+.0f} ps"


def window_extreme(runs, kind, edges=EDGES):
    """(ns, 'case/edge offset') of the largest ('max') or least ('min') delay over `runs` and `edges`
    (the victim input's edges the Liberty times), a false pulse's edge left out (its delay is not
    bounded: false_pulses names it)."""
    if kind not in ("max", "min"):
        raise ValueError(f"window_extreme: kind {kind!r}, not max or min")
    edges = [(getattr(d, e), _label(d, e)) for d in runs for e in edges if not d.false_pulse.get(e)]
    return (max if kind == "max" else min)(edges)


def false_pulses(runs):
    """['case/edge offset'] of every run and edge whose path output crossed its 50 % level more than once."""
    return [_label(d, e) for d in runs for e in EDGES if d.false_pulse.get(e)]


def bisect(f, target, lo=FACTOR_BRACKET[0], hi=FACTOR_BRACKET[1], steps=FACTOR_STEPS):
    """k in [lo, hi] with f(k) = target for f increasing, by `steps` halvings; ValueError outside."""
    f_lo, f_hi = f(lo), f(hi)
    if not f_lo <= target <= f_hi:
        raise ValueError(f"target {target:.6g} outside [{f_lo:.6g}, {f_hi:.6g}] over k in [{lo}, {hi}]")
    for _ in range(steps):
        mid = 0.5 * (lo + hi)
        if f(mid) < target:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


class Timer:
    """OpenSTA on one path's views with its SPEF's coupling caps scaled by k (one run a k)."""

    def __init__(self, lib, spec, corner, model, folder):
        self.lib, self.spec, self.corner, self.model = lib, spec, corner, model
        self.folder = Path(folder)
        self.views = write_views(spec, corner, model, Path(lib).stem, self.folder)
        self.runs = 0

    def spef(self, k, name, note=""):
        return spef.write(self.views.design, self.model, self.corner, self.spec, self.folder / name,
                          coupling_scale=k, scale_note=note)

    def arrivals(self, spef_max, spef_min=None):
        """OpenSTA's max and min in->out arrival (ns), derates divided out."""
        self.runs += 1
        v = self.views
        r = sta.path_delays([self.lib], v.verilog, v.design.top, spef_max, v.sdc,
                            workdir=self.folder / f"sta_{self.runs}", from_port=f"in{v.design.victim}",
                            to_port="out", spef_min=spef_min)
        return {"max": r["max"] / float(self.spec.derate["late"]),
                "min": r["min"] / float(self.spec.derate["early"])}

    def at(self, k, kind):
        return self.arrivals(self.spef(k, f"k_{self.runs}.spef"))[kind]


def calibration_model(model, length):
    """The same p.u.l. bus at another length (same sections)."""
    return replace(model, length=float(length))


def factors(kit, lib, spec, corner, model, workdir, lengths=CALIBRATION_LENGTHS):
    """{'max': k, 'min': k, 'calibration': {length: {'max': k, 'min': k, 'spice': Reference}}}: each
    k matches OpenSTA to SPICE over the edges the Liberty times (validate.path.timed_edges)."""
    workdir = Path(workdir)
    edges = timed_edges(lib, design(spec, model.lines))
    cal = {}
    for length in lengths:
        m = calibration_model(model, length)
        ref = reference(kit, spec, corner, m, workdir / f"spice_{length:g}", window=False, edges=edges)
        timer = Timer(lib, spec, corner, m, workdir / f"sta_{length:g}")
        ks = {}
        for kind in ("max", "min"):
            target = getattr(ref, kind)
            try:
                ks[kind] = bisect(lambda k: timer.at(k, kind), target)
            except ValueError as e:
                raise ToolError(f"{corner.name}: no coupling factor for {kind} on the {length:g} um bus: {e}") from None
        cal[length] = {**ks, "spice": ref}
    return {"max": float(np.mean([c["max"] for c in cal.values()])),
            "min": float(np.mean([c["min"] for c in cal.values()])), "calibration": cal}


def checked_spefs(lib, spec, corner, model, k, workdir):
    """The checked path's Timer and its two SPEFs (max, min), coupling scaled by k['max'], k['min']."""
    timer = Timer(lib, spec, corner, model, workdir)
    lens = ", ".join(f"{x:g}" for x in CALIBRATION_LENGTHS)
    out = {}
    for kind in ("max", "min"):
        out[kind] = timer.spef(k[kind], f"{timer.views.design.top}_{kind}.spef",
                               f"for the {kind} analysis (mean of calibration buses of {lens} um)")
    return timer, out

"""Cost of WR-TP against the fully coupled run on minimum-pitch met1 buses of N lines (issue 8, item 4).

A benchmark, not a test. For each N and pattern ('single', 'opposite') at the spec's default corner,
in one process and one after the other: the fully coupled run (mutual inductance between every pair
of lines, partivolt.wrtp.full_run) and WR-TP, every sweep timed, with the update chosen by --update:
'jacobi' (the default, partivolt.wrtp.relax) or 'twolevel' (partivolt.wrtp.twolevel.relax: red and black
phases of the lines and one coarse circuit a sweep; each sweep's three stages are timed apart, and the
true error against the full run after each sweep is kept). Each JSON names its update. The N-line model replicates the committed 4-line case (partivolt.wrtp.synthetic).

Where the time goes is measured by wrapping, not rewriting, the library's steps:
  deck text  netlist.full_deck / line_deck (for WR-TP mostly the relaxation sources' PWL: thinning
             and printing);
  ngspice    sim.ngspice.run, per process; its own `.options acct` statistics (appended to each deck
             by the wrapper; they only print) split it into netlist load (the kit models, the cell,
             the deck: "Netlist loading/parsing/expansion time"), solve ("Total analysis time") and
             the rest (process start, raw writing); WR-TP runs `jobs` processes at once, so the sum
             over processes is CPU time and the sweep's ngspice wall time is measured apart;
  raw read   sim.ngspice.read_raw; resampling waveforms.read_line; update relax.update_sources;
  setup      run folders with the kit section (netlist.prepare_folder) and the stimulus (full.setup);
  two-level  the coarse stage adds: update (the residual's sources), linearise (the drivers' conductance
             from the cached table), deck text (coarse PWL), one ngspice process, raw read, resample,
             correct. The driver table (one ngspice run a corner, cached a process) is simulated before
             any timed run, as the driver's measurement is; its time is kept in the JSON.

    taskset -c 2-7 env PARTIVOLT_JOBS=4 python scripts/bench_wrtp.py --lines 4 12 24 --out DIR
    taskset -c 4-7 env PARTIVOLT_JOBS=4 python scripts/bench_wrtp.py --update twolevel --lines 4 12 --out DIR
    python scripts/bench_wrtp.py --table DIR/*.json --report reports/wrtp.md

Each (N, pattern) writes DIR/bench_N<N>_<pattern>.json (DIR/bench_N<N>_<pattern>_twolevel.json); --table fits the exponents (log-log least
squares against N) and writes the section "Cost against the full run" of the report. With
--max-sweeps a WR-TP run that stops at the limit is kept as such (its sweeps timed, not converged):
the table then gives its time a sweep and a sweep count extrapolated from the converged N.
"""
import argparse
import importlib
import json
import os
import re
import sys
import tempfile
import time
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from partivolt import spec as spec_mod, wrtp
from partivolt.errors import ConvergenceError, SimulationError
from partivolt.char import drive
from partivolt.kit import Kit
from partivolt.sim import ngspice
from partivolt.wire import case
from partivolt.wrtp import full as full_mod, netlist
from partivolt.wrtp.patterns import Pattern
from partivolt.wrtp.synthetic import min_pitch_bus

relax_mod = importlib.import_module("partivolt.wrtp.relax")   # the package's `relax` is the function
from partivolt.wrtp import twolevel
UPDATES = ("jacobi", "twolevel")
UPDATE_NAME = {"jacobi": "Jacobi", "twolevel": "two-level"}
STAGES = ("red", "black", "coarse")

SECTION = "## Cost against the full run"
ACCT = {"load": re.compile(r"^(Netlist loading time|Subckt and Param expansion time|Netlist parsing time)"
                           r"\s*=\s*([-+\d.eE]+)", re.M),
        "solve": re.compile(r"^Total analysis time \(seconds\)\s*=\s*([-+\d.eE]+)", re.M)}


class Clock:
    """Wall times of the wrapped steps, tagged with the current phase ('full' or 'wrtp') and sweep."""

    def __init__(self):
        self.phase, self.sweep, self.stage, self.events = None, 0, None, []

    def add(self, step, t0, t1, **extra):
        self.events.append(dict(phase=self.phase, sweep=self.sweep, stage=self.stage, step=step, t0=t0, t1=t1,
                                **extra))

    def wrap(self, module, name, step, before=None):
        orig = getattr(module, name)

        def timed(*args, **kwargs):
            if before:
                before(*args, **kwargs)
            t0 = time.perf_counter()
            out = orig(*args, **kwargs)
            self.add(step, t0, time.perf_counter())
            return out
        setattr(module, name, timed)


CLOCK = Clock()


def _with_acct(text):
    """A deck's text with `.options acct` before its `.end` (statistics only; the circuit is the same)."""
    head, end = text.rsplit("\n.end", 1)
    return head + "\n.options acct\n.end" + end


def _timed_run(orig):
    def run(deck, raw=None):
        t0 = time.perf_counter()
        r = orig(deck, raw=raw)
        t1 = time.perf_counter()
        load = sum(float(m.group(2)) for m in ACCT["load"].finditer(r.log))
        solve = [float(m.group(1)) for m in ACCT["solve"].finditer(r.log)]
        if len(solve) != 1:     # a deck not of this benchmark (the driver's measurement)
            CLOCK.add("ngspice other", t0, t1)
            return r
        CLOCK.add("ngspice process", t0, t1, load=load, solve=solve[0])
        return r
    return run


def install_wrappers():
    """Wrap the library's steps where relax.py and full.py look them up."""
    for mod, name in ((netlist, "line_deck"), (netlist, "full_deck")):
        orig = getattr(mod, name)
        setattr(mod, name, (lambda f: lambda *a, **k: _with_acct(f(*a, **k)))(orig))

    def set_sweep(spec, corner, model, pattern, stim, k, sweep, *a, **kw):
        CLOCK.sweep = sweep
    CLOCK.wrap(netlist, "line_deck", "deck text", before=set_sweep)
    CLOCK.wrap(netlist, "full_deck", "deck text")
    CLOCK.wrap(netlist, "prepare_folder", "setup")
    timed_run = _timed_run(ngspice.run)
    ngspice.run = timed_run          # run_many looks it up in its own module
    full_mod.run = timed_run
    CLOCK.wrap(relax_mod, "run_many", "ngspice wall")
    CLOCK.wrap(full_mod, "read_raw", "raw read")
    CLOCK.wrap(relax_mod, "read_raw", "raw read")
    CLOCK.wrap(full_mod, "read_line", "resample")
    CLOCK.wrap(relax_mod, "read_line", "resample")
    CLOCK.wrap(relax_mod, "update_sources", "update")
    CLOCK.wrap(full_mod, "setup", "setup")
    CLOCK.wrap(relax_mod, "setup", "setup")
    install_twolevel_wrappers(timed_run)


def next_stage(*args, **kwargs):
    """twolevel.relax calls update_sources once at the start of each stage: red, black, coarse."""
    CLOCK.stage = STAGES[(STAGES.index(CLOCK.stage) + 1) % 3] if CLOCK.stage in STAGES else "red"
    if CLOCK.stage == "red":
        CLOCK.sweep += 1


def install_twolevel_wrappers(timed_run):
    """The same steps where twolevel.py looks them up (it imports them by name), plus the coarse stage's."""
    orig_deck = twolevel.coarse_deck
    twolevel.coarse_deck = lambda *a, **k: _with_acct(orig_deck(*a, **k))
    twolevel.run = timed_run
    CLOCK.wrap(twolevel, "update_sources", "update", before=next_stage)
    CLOCK.wrap(twolevel, "run_many", "ngspice wall")
    CLOCK.wrap(twolevel, "read_raw", "raw read")
    CLOCK.wrap(twolevel, "read_line", "resample")
    CLOCK.wrap(twolevel, "resample", "resample")
    CLOCK.wrap(twolevel, "setup", "setup")
    CLOCK.wrap(twolevel, "coarse_deck", "deck text")
    CLOCK.wrap(twolevel, "correct", "correct")
    CLOCK.wrap(twolevel.DriverTable, "conductance", "linearise")


@contextmanager
def phase(name):
    CLOCK.phase, CLOCK.sweep, CLOCK.stage = name, 0, None
    t0 = time.perf_counter()
    box = {}
    yield box
    box["wall"] = time.perf_counter() - t0
    CLOCK.phase = None


def breakdown(events, wall):
    """{step: s} of one phase: sums of the wrapped steps' wall times and, over the ngspice processes,
    their load, solve and rest (CPU-like sums when processes ran in parallel)."""
    out = {}
    for e in events:
        out[e["step"]] = out.get(e["step"], 0.0) + e["t1"] - e["t0"]
        if e["step"] == "ngspice process" and e.get("stage") == "coarse":    # alone: its wall is its own
            out["ngspice wall"] = out.get("ngspice wall", 0.0) + e["t1"] - e["t0"]
        if e["step"] == "ngspice process":
            out["processes"] = out.get("processes", 0) + 1
            for key in ("load", "solve"):
                out[f"ngspice {key}"] = out.get(f"ngspice {key}", 0.0) + e[key]
    if "ngspice process" in out:
        out["ngspice rest"] = out["ngspice process"] - out["ngspice load"] - out["ngspice solve"]
    out["wall"] = wall
    return out


def sweep_walls(events, wall_end):
    """s of each WR-TP sweep: from its first deck to the next sweep's first deck (or the end)."""
    starts = {}
    for e in events:
        if e["sweep"] >= 1 and e["step"] == "deck text":
            starts.setdefault(e["sweep"], e["t0"])
    keys = sorted(starts)
    ends = [starts[k] for k in keys[1:]] + [wall_end]
    return [b - starts[k] for k, b in zip(keys, ends)]


def stage_walls(events):
    """Two-level: [{stage: s}] a sweep, each stage from its first step's start to its last step's end,
    and {stage: {step: s}} summed over the sweeps."""
    per, steps = {}, {}
    for e in events:
        if e["sweep"] < 1 or e["stage"] not in STAGES:
            continue
        a, b = per.setdefault(e["sweep"], {}).get(e["stage"], (e["t0"], e["t1"]))
        per[e["sweep"]][e["stage"]] = (min(a, e["t0"]), max(b, e["t1"]))
        d = steps.setdefault(e["stage"], {})
        d[e["step"]] = d.get(e["step"], 0.0) + e["t1"] - e["t0"]
        if e["step"] == "ngspice process":
            for key in ("load", "solve"):
                d[f"ngspice {key}"] = d.get(f"ngspice {key}", 0.0) + e[key]
    return [{st: b - a for st, (a, b) in per[k].items()} for k in sorted(per)], steps


def twolevel_sweep_walls(events, wall_end):
    """s of each two-level sweep: from its red stage's first step to the next sweep's (or the end)."""
    starts = {}
    for e in events:
        if e["sweep"] >= 1 and e["stage"] in STAGES:
            starts[e["sweep"]] = min(starts.get(e["sweep"], e["t0"]), e["t0"])
    keys = sorted(starts)
    ends = [starts[k] for k in keys[1:]] + [wall_end]
    return [b - starts[k] for k, b in zip(keys, ends)]


def _runs_root():
    """PARTIVOLT_RUNS, or bench_wrtp_runs in the system's temporary folder."""
    return Path(os.environ.get("PARTIVOLT_RUNS") or Path(tempfile.gettempdir()) / "bench_wrtp_runs")


def bench(kit, spec, corner, case_model, n, pattern_name, out, max_sweeps, update="jacobi", table_s=None):
    model = min_pitch_bus(kit, corner, case_model, n)
    victim = n // 2
    signs = [1 if k == victim else -1 if pattern_name == "opposite" and abs(k - victim) == 1 else 0
             for k in range(1, n + 1)]
    p = Pattern(name=pattern_name, signs=tuple(signs), victim=victim)
    runs = _runs_root() / "bench_wrtp" / f"N{n}" / pattern_name
    runs = runs / update if update != "jacobi" else runs
    res = dict(lines=n, pattern=pattern_name, update=update, victim=victim, corner=corner.name,
               jobs=ngspice.workers(), split=relax_mod.SPLIT, tol_v=relax_mod.TOL, max_sweeps=max_sweeps,
               c_jacobi_radius=relax_mod.jacobi_radius(model.c),
               g_jacobi_radius=relax_mod.jacobi_radius(relax_mod.split_matrix(model, relax_mod.SPLIT)))
    n0 = len(CLOCK.events)
    with phase("full") as fb:
        full = wrtp.full_run(kit, spec, corner, model, p, runs / "full")
    res["full"] = breakdown(CLOCK.events[n0:], fb["wall"])
    n0 = len(CLOCK.events)
    relaxed, stopped = None, None
    with phase("wrtp") as wb:
        try:
            if update == "twolevel":
                relaxed = twolevel.relax(kit, spec, corner, model, p, runs / "wrtp", max_iter=max_sweeps,
                                         full=full)
            else:
                relaxed = relax_mod.relax(kit, spec, corner, model, p, runs / "wrtp", max_iter=max_sweeps)
        except ConvergenceError as e:
            stopped = str(e)
            res["true_error_mv"] = [1e3 * x for x in getattr(e, "true_error", [])]
    events = CLOCK.events[n0:]
    t_end = events[-1]["t1"] if events else 0.0
    res["wrtp"] = breakdown(events, wb["wall"])
    if update == "twolevel":
        res["wrtp"]["sweep_walls"] = twolevel_sweep_walls(events, t_end)
        res["wrtp"]["stage_walls"], res["wrtp"]["stage_steps"] = stage_walls(events)
        res["groups"] = [list(g) for g in twolevel.default_groups(n)]
        res["driver_table_s"] = table_s
    else:
        res["wrtp"]["sweep_walls"] = sweep_walls(events, t_end)
    res["wrtp"]["sweeps"] = len(res["wrtp"]["sweep_walls"])
    res["wrtp"]["converged"] = relaxed is not None
    res["wrtp"]["stopped"] = stopped
    res["window_s"], res["step_s"] = full.stimulus.window, full.stimulus.step
    if relaxed is not None:
        res["wrtp"]["last_change_mv"] = 1e3 * float(relaxed.history[-1])
        if update == "twolevel":
            res["true_error_mv"] = [1e3 * float(x) for x in relaxed.true_error]
        res["far_end_max_diff_mv"] = 1e3 * float(np.max(np.abs(relaxed.waveforms.far - full.far)))
        try:
            table = wrtp.compare(full, relaxed, corner, kit.liberty_header(corner.reference_liberty))
            figs = wrtp.figures(table)
            res["acceptance"] = f"{sum(ok for _, ok, _, _ in figs)} of {len(figs)} figures within bound"
            res["worst_figures"] = [list(map(str, f)) for f in sorted(figs, key=_closeness, reverse=True)[:3]]
        except SimulationError as e:
            res["acceptance"] = f"not measured: {e}"
    path = Path(out) / f"bench_N{n}_{pattern_name}{'' if update == 'jacobi' else '_' + update}.json"
    path.write_text(json.dumps(res, indent=1))
    print(f"N={n} {pattern_name} {update}: full {res['full']['wall']:.2f} s, WR-TP {res['wrtp']['wall']:.2f} s in "
          f"{res['wrtp']['sweeps']} sweeps{'' if relaxed else ' (stopped: ' + stopped + ')'} -> {path}", flush=True)
    return res


def _closeness(fig):
    """|error| / bound of a figures() row (its measured and bound texts start with the numbers)."""
    return abs(float(fig[2].split()[0])) / float(fig[3].split()[2])


# --- the table -----------------------------------------------------------------------------------

def exponent(ns, ys):
    """(b, a) of the least-squares line log y = a + b log N."""
    b, a = np.polyfit(np.log(ns), np.log(ys), 1)
    return float(b), float(a)


def _update(r):
    return r.get("update", "jacobi")     # the first JSONs (Jacobi) predate the field


def _whole(r, est):
    """(whole WR-TP s or None, its text, sweeps text): measured when converged, else extrapolated."""
    w = r["wrtp"]
    if w["converged"]:
        return w["wall"], f"{w['wall']:.1f}", f"{w['sweeps']}"
    s_est = est.get(r["lines"])
    if not s_est:
        return None, "n/a", f"{w['sweeps']} run (limit), not converged"
    # the first sweep (zero sources) is the cheap one: the others at their measured mean
    whole = w["sweep_walls"][0] + float(np.mean(w["sweep_walls"][1:])) * (s_est - 1)
    return whole, f"~{whole:.0f} extrapolated*", f"{w['sweeps']} run (limit); ~{s_est:.0f} extrapolated*"


def table_text(results):
    rows, notes = [], []
    pats = sorted({r["pattern"] for r in results}, key=["single", "opposite"].index)
    ups = [u for u in UPDATES if any(_update(r) == u for r in results)]
    jac = next((r for r in results if _update(r) == "jacobi"), results[0])
    lines = [SECTION, "",
             "Written by scripts/bench_wrtp.py (issue 8, item 4). Minimum-pitch met1 bus of N lines, 300 um, 10 "
             "sections, built from the committed 4-line case by partivolt.wrtp.synthetic (per-um R and C "
             "replicated, outer lines as its outer, inner as its inner; partial L of N bars by the Hoer-Love "
             "formula for the N-line cross-section). Corner " + results[0]["corner"] + ", victim line N/2. "
             "Full run: one ngspice process, mutual inductance between every pair of lines. WR-TP: Jacobi "
             f"(split '{jac['split']}') and two-level (red-black lines plus one coarse circuit a sweep, groups of "
             f"{twolevel.GROUP_SIZE} lines, one group up to N = {twolevel.ONE_GROUP_UPTO}), tolerance "
             f"{1e3 * jac['tol_v']:g} mV, {jac['jobs']} ngspice processes at once on 4 cores (taskset); each WR-TP "
             "run side by side with its own full run in the same script run (the Jacobi and the two-level rows "
             "come from two script runs, so each has its own full-run time). Wall times in s.", "",
             "Target (issue 8): two-level WR-TP, whole relaxation, faster than the full run from N = 24 and at "
             "least 10 x faster at N = 48, both patterns.", ""]
    for pat in pats:
        lines += [f"### Pattern '{pat}'", "",
                  "| N | update | full run | WR-TP sweeps | WR-TP a sweep (mean) | WR-TP whole | full / WR-TP | "
                  "Jacobi radius C / G | far-end max diff (mV) | acceptance |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for up in ups:
            rs = sorted((r for r in results if r["pattern"] == pat and _update(r) == up), key=lambda r: r["lines"])
            conv = [r for r in rs if r["wrtp"]["converged"]]
            est = {}
            if any(not r["wrtp"]["converged"] for r in rs) and len(conv) >= 2:
                b, a = exponent([r["lines"] for r in conv], [r["wrtp"]["sweeps"] for r in conv])
                est = {r["lines"]: float(np.exp(a) * r["lines"] ** b) for r in rs if not r["wrtp"]["converged"]}
            for r in rs:
                whole, whole_txt, sweeps = _whole(r, est)
                per = float(np.mean(r["wrtp"]["sweep_walls"]))
                f = r["full"]["wall"]
                rows.append((pat, up, r["lines"], f, per, whole, r["wrtp"]["converged"]))
                diff = f"{r['far_end_max_diff_mv']:.2f}" if "far_end_max_diff_mv" in r else "n/a"
                lines.append(f"| {r['lines']} | {UPDATE_NAME[up]} | {f:.1f} | {sweeps} | {per:.2f} | {whole_txt} | "
                             f"{f'{f / whole:.2f}' if whole else 'n/a'} | {r['c_jacobi_radius']:.3f} / "
                             f"{r['g_jacobi_radius']:.3f} | {diff} | {r.get('acceptance', 'n/a (not converged)')} |")
            if est:
                notes.append(f"'{pat}', {UPDATE_NAME[up]}: * the sweep count at N = {', '.join(map(str, est))} is "
                             "extrapolated by a power law fitted to the converged N "
                             f"({', '.join(str(r['lines']) for r in conv)}); the whole WR-TP time there is its first "
                             "sweep plus that count less one times the mean of its later sweeps, as measured.")
        lines.append("")
    lines += ["### Fitted exponents (time ~ N^b, log-log least squares over the N in the table)", "",
              "| pattern | update | full run | WR-TP a sweep | WR-TP whole | cost ratio full / WR-TP at largest N |",
              "|---|---|---|---|---|---|"]
    for pat in pats:
        for up in ups:
            rs = [x for x in rows if x[0] == pat and x[1] == up]
            if len(rs) < 2:
                continue
            ns = [x[2] for x in rs]
            bf, bs = exponent(ns, [x[3] for x in rs])[0], exponent(ns, [x[4] for x in rs])[0]
            ws = [x for x in rs if x[5]]
            bw = exponent([x[2] for x in ws], [x[5] for x in ws])[0] if len(ws) >= 2 else float("nan")
            last = max(rs, key=lambda x: x[2])
            extra = last[5] and not last[6]
            ratio = f"{last[3] / last[5]:.2f} at N = {last[2]}" + (" (extrapolated*)" if extra else "") \
                if last[5] else "n/a"
            lines.append(f"| {pat} | {UPDATE_NAME[up]} | {bf:.2f} | {bs:.2f} | {bw:.2f}"
                         f"{' (largest N extrapolated*)' if extra else ''} | {ratio} |")
    lines += [""] + notes + ([""] if notes else [])
    lines += target_lines(rows, pats)
    lines += twolevel_lines([r for r in results if _update(r) == "twolevel"], pats)
    lines += ["### Where the time goes (s, summed over the run; ngspice load/solve/rest summed over processes)", "",
              "| N | pattern | what | wall | setup | deck text (PWL) | ngspice wall | ngspice load | "
              "ngspice solve | ngspice rest | raw read | resample | update | processes | load / solve a process |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    order = sorted(results, key=lambda r: (r["lines"], pats.index(r["pattern"]), ups.index(_update(r))))
    for r in order:
        for what in ("full", "wrtp"):
            b = r[what]
            ng_wall = b.get("ngspice wall", b.get("ngspice process", 0.0))
            procs = b.get("processes") or (1 if what == "full" else r["lines"] * b["sweeps"])
            name = "full run" if what == "full" else f"WR-TP {UPDATE_NAME[_update(r)]}"

            def g(k):
                return f"{b.get(k, 0.0):.2f}"
            lines.append(f"| {r['lines']} | {r['pattern']} | {name} | "
                         f"{b['wall']:.2f} | {g('setup')} | {g('deck text')} | {ng_wall:.2f} | {g('ngspice load')} | "
                         f"{g('ngspice solve')} | {g('ngspice rest')} | {g('raw read')} | {g('resample')} | "
                         f"{g('update')} | {procs} | {b.get('ngspice load', 0) / procs:.3f} / "
                         f"{b.get('ngspice solve', 0) / procs:.3f} |")
    lines.append("")
    for r in order:
        b, f = r["wrtp"], r["full"]
        other = b["wall"] - b.get("ngspice wall", 0.0) - b.get("deck text", 0.0)
        lines.append(f"- N = {r['lines']}, '{r['pattern']}', {UPDATE_NAME[_update(r)]}: WR-TP wall "
                     f"{100 * b.get('ngspice wall', 0) / b['wall']:.0f} % waiting for ngspice, "
                     f"{100 * b.get('deck text', 0) / b['wall']:.0f} % writing decks (PWL), "
                     f"{100 * other / b['wall']:.0f} % the rest (raw read, resample, update, file writes); inside "
                     f"ngspice {100 * b['ngspice load'] / b['ngspice process']:.0f} % netlist load (kit models) and "
                     f"{100 * b['ngspice solve'] / b['ngspice process']:.0f} % solve. Full run: "
                     f"{100 * f['ngspice solve'] / f['wall']:.0f} % solve, {100 * f['ngspice load'] / f['wall']:.0f} % load.")
    lines.append("")
    return "\n".join(lines)


def target_lines(rows, pats):
    """The issue's target for the two-level rows, met or not, with the measured ratio."""
    out = ["### Target: two-level faster than the full run from N = 24, at least 10 x faster at N = 48", "",
           "| pattern | N | full / two-level | bound | met |", "|---|---|---|---|---|"]
    for pat in pats:
        for x in sorted((x for x in rows if x[0] == pat and x[1] == "twolevel" and x[2] >= 24), key=lambda x: x[2]):
            bound = 10.0 if x[2] >= 48 else 1.0
            if not x[5]:
                out.append(f"| {pat} | {x[2]} | n/a (not converged) | > {bound:g} | not measured |")
                continue
            ratio = x[3] / x[5]
            out.append(f"| {pat} | {x[2]} | {ratio:.2f}{'' if x[6] else ' (extrapolated*)'} | "
                       f"{'>=' if bound > 1 else '>'} {bound:g} | {'met' if ratio >= bound and x[6] else 'not met'} |")
    return out + [""]


def twolevel_lines(results, pats):
    """Two-level: a sweep's stages and the coarse stage's steps, and the true error after each sweep."""
    if not results:
        return []
    out = ["### Two-level: where a sweep goes (s, mean over the sweeps; coarse steps summed over the run)", "",
           "| N | pattern | groups | sweep | red | black | coarse | coarse: update + linearise | coarse: deck text | "
           "coarse: ngspice (load / solve) | coarse: raw read + resample + correct | driver table (once) |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    rs = sorted(results, key=lambda r: (r["lines"], pats.index(r["pattern"])))
    for r in rs:
        w = r["wrtp"]
        sw = w["stage_walls"]
        mean = {st: float(np.mean([x[st] for x in sw if st in x])) if any(st in x for x in sw) else 0.0
                for st in STAGES}
        c = w["stage_steps"].get("coarse", {})
        out.append(f"| {r['lines']} | {r['pattern']} | {len(r['groups'])} | {np.mean(w['sweep_walls']):.2f} | "
                   f"{mean['red']:.2f} | {mean['black']:.2f} | {mean['coarse']:.2f} | "
                   f"{c.get('update', 0) + c.get('linearise', 0):.2f} | {c.get('deck text', 0):.2f} | "
                   f"{c.get('ngspice process', 0):.2f} ({c.get('ngspice load', 0):.2f} / {c.get('ngspice solve', 0):.2f}) | "
                   f"{c.get('raw read', 0) + c.get('resample', 0) + c.get('correct', 0):.2f} | "
                   f"{r['driver_table_s']:.2f} |")
    out += ["", "True error against the full run after each sweep (max |v - v_full| over lines, nodes and time, mV), "
            "and the worst acceptance figure (|error| / bound):", "",
            "| N | pattern | sweeps | true error after each sweep (mV) | worst figure |", "|---|---|---|---|---|"]
    for r in rs:
        err = ", ".join(f"{x:.3g}" for x in r.get("true_error_mv", []))
        worst = r.get("worst_figures")
        wtxt = f"{worst[0][0]}: {worst[0][2]}, {worst[0][3]} ({_closeness(worst[0]):.2f})" if worst else "n/a"
        out.append(f"| {r['lines']} | {r['pattern']} | {r['wrtp']['sweeps']} | {err} | {wtxt} |")
    return out + [""]


def write_section(report, text):
    """Replace (or append) this section of the report, leaving every other section as it is."""
    path = Path(report)
    old = path.read_text() if path.is_file() else "# WR-TP\n"
    start = old.find(SECTION)
    if start < 0:
        new = old.rstrip("\n") + "\n\n" + text
    else:
        nxt = re.search(r"^## ", old[start + len(SECTION):], re.M)
        end = start + len(SECTION) + nxt.start() if nxt else len(old)
        new = old[:start] + text + ("\n" + old[end:] if nxt else "")
    path.write_text(new.rstrip("\n") + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--lines", type=int, nargs="*", default=[])
    ap.add_argument("--patterns", nargs="*", default=["single", "opposite"])
    ap.add_argument("--out", default="bench_wrtp_out", help="folder of the per-run JSON files")
    ap.add_argument("--update", choices=UPDATES, default="jacobi", help="WR-TP's update (default jacobi)")
    ap.add_argument("--max-sweeps", type=int, default=None,
                    help="WR-TP sweep limit (default the update's own: relax.MAX_SWEEPS, twolevel.MAX_SWEEPS)")
    ap.add_argument("--table", nargs="*", help="JSON files to tabulate")
    ap.add_argument("--report", default=None, help="write the section into this report (else print it)")
    args = ap.parse_args(argv)
    if args.lines:
        install_wrappers()
        spec = spec_mod.load()
        kit, corner = Kit(spec.kit), spec.corner()
        case_model = case.read(case.case_paths(corner)[0])[0]
        drive.measure(kit, corner)      # cached for the process: not part of any timed run
        Path(args.out).mkdir(parents=True, exist_ok=True)
        table_s = None
        if args.update == "twolevel":   # the same: the driver table is simulated once a process
            t0 = time.perf_counter()
            twolevel.driver_table(kit, corner, _runs_root() / "bench_wrtp" / "driver_table", spec.bus["driver"])
            table_s = time.perf_counter() - t0
        limit = args.max_sweeps or (twolevel.MAX_SWEEPS if args.update == "twolevel" else relax_mod.MAX_SWEEPS)
        for n in args.lines:
            for pat in args.patterns:
                bench(kit, spec, corner, case_model, n, pat, args.out, limit, args.update, table_s)
    if args.table:
        runs = [json.loads(Path(f).read_text()) for f in args.table]
        text = table_text(runs)
        if args.report:
            write_section(args.report, text)
            write_csv(runs, Path(args.report).with_name("wrtp-cost.csv"))
        else:
            print(text)


def write_csv(runs, path):
    """The measured walls a run (N, pattern, update), small: the file tests/test_wrtp_cost.py records
    the cost figures from (the benchmark is not run in CI)."""
    rows = ["lines,pattern,update,full_s,wrtp_s,sweeps,converged"]
    for r in sorted(runs, key=lambda r: (r.get("update", "jacobi"), r["pattern"], r["lines"])):
        w = r["wrtp"]
        rows.append(f"{r['lines']},{r['pattern']},{r.get('update', 'jacobi')},{r['full']['wall']:.2f},"
                    f"{w['wall']:.2f},{w['sweeps']},{bool(w.get('converged', True))}")
    path.write_text("\n".join(rows) + "\n")
    print(f"wrote {path}")


if __name__ == "__main__":
    sys.exit(main())

"""The main job (`partivolt run`): at one corner or at every corner, the bus from layout to views.

Per run: the bus is drawn once and signed off once (Magic and KLayout DRC, Netgen LVS), and
extracted once per RC corner the corners ask for (Magic in that corner's style, OpenRCX with its
rules). Then per corner: the wire model at the corner's RC corner and temperature, the full coupled
run and WR-TP of both patterns, the cells' Liberty (header from that corner's kit Liberty), the
path's Verilog, SDC and SPEF read by OpenSTA, Yosys's mapping, and OpenSTA's path delay against the
path at transistor level.

Everything is written in the run's own folder (partivolt.workdirs): the views, plots and CSV of a
corner are staged there and published to out/<spec>/<bus>/<corner>/<run id>/ (latest pointing at
it) only when every corner has ended well. Each corner ends with one verdict line.
"""
import contextlib
import shutil
import time

from . import unmet
from .char.cells import CELLS
from .errors import PartivoltError
from .workdirs import bus_tag, case_name, publish, run_dir, stage_dir

SMALL_DESIGN = "small_design.v"


class FigureNotMet(PartivoltError):
    """A figure of the run is outside its bound and not on the unmet list: nothing is published."""
    exit_code = 10


class Steps:
    """Each step's wall time, for the closing summary."""

    def __init__(self):
        self.rows = []

    @contextlib.contextmanager
    def step(self, name, text):
        """A step called `name` in the summary; `text` says what it does as it starts."""
        print(f"== {text}", flush=True)
        start = time.monotonic()
        yield
        self.rows.append((name, time.monotonic() - start))

    def summary(self):
        width = max(len(t) for t, _ in self.rows)
        return ["wall time of each step:"] + [f"  {t:<{width}}  {s:7.1f} s" for t, s in self.rows] + \
               [f"  {'total':<{width}}  {sum(s for _, s in self.rows):7.1f} s"]


def corner_case(spec, corner, sample=False):
    """The case folder of a corner's outputs (partivolt.workdirs.case_name)."""
    return case_name(spec, bus_tag(spec.bus), corner.name + ("-sample" if sample else ""))


def run(kit, spec, corners, sample=False):
    """Run the main job at each corner in turn; returns {corner name: published folder}. sample:
    characterise the spec's sample (cells and sub-grid) instead of the full grid."""
    from .layout.signoff import signoff
    steps = Steps()
    rcs = list(dict.fromkeys(c.rc_corner for c in corners))
    b = spec.bus
    with steps.step("layout, sign-off, extraction",
                    f"bus layout and sign-off: draw, Magic DRC, KLayout DRC, Netgen LVS; extraction at RC "
                    f"corner(s) {', '.join(rcs)} ({b['lines']} lines of {b['layer']}, {b['length']:g} um)"):
        signed = signoff(kit, spec, run_dir("layout"), rc_corners=rcs)
    layout = f"Magic DRC {signed['magic_drc']}, KLayout DRC {signed['klayout_drc']}, LVS match"
    print(f"   {layout}", flush=True)
    verdicts = []
    for k, corner in enumerate(corners, start=1):
        print(f"== corner {k} of {len(corners)}: {corner.label}, section {corner.section}, {corner.vdd:g} V, "
              f"{corner.temperature:g} C, RC corner {corner.rc_corner}", flush=True)
        v = run_corner(kit, spec, corner, signed["caps"][corner.rc_corner], steps, sample=sample)
        v["met"].insert(0, f"layout ({layout})")
        verdicts.append((corner, v))
    print("\n".join(steps.summary()))
    return conclude(spec, verdicts, sample)


def conclude(spec, verdicts, sample=False):
    """The publish gate. verdicts: [(corner, run_corner's verdict)]. A figure not met (and not on the
    unmet list) anywhere: FigureNotMet (exit 10), nothing published. Else each corner whose views are
    signed off is published, a corner whose views are left out (and listed) is not. Returns {corner
    name: published folder}."""
    failed = [f"{corner.name}: {x}" for corner, v in verdicts for x in v["not_met"]]
    if failed:
        for corner, v in verdicts:
            print(verdict_line(corner, v))
        raise FigureNotMet(f"not met and not on the unmet list: {'; '.join(failed)}; nothing published "
                           f"(the outputs stay in {run_dir()})")
    published = {}
    for corner, v in verdicts:
        if v["left_out"]:
            print(f"not published: {corner.name}, its views are left out ({v['left_out']}); its outputs stay "
                  f"in {run_dir()}")
            continue
        published[corner.name] = folder = publish(corner_case(spec, corner, sample))
        for f in v["files"]:
            print(f"wrote {folder / f}")
    for corner, v in verdicts:
        print(verdict_line(corner, v))
    return published


def verdict_line(corner, v):
    """One line: the figures met, the unmet list's rows for the corner, the design's verdicts (noise, and
    the path's limits: a violator of max_capacitance or max_transition is the design's violation)."""
    rows = v["unmet"]
    listed = (f"{len(rows)} row(s) of the unmet list (unmet.toml) apply: "
              + "; ".join(f"{fid} measured {r['measured']}, bound {r['bound']}" for fid, r in rows.items())
              if rows else "no row of the unmet list applies")
    bad = f" NOT MET: {'; '.join(v['not_met'])}." if v["not_met"] else ""
    out = f" VIEWS LEFT OUT, not published: {v['left_out']}." if v["left_out"] else ""
    return (f"verdict {corner.name}: met: {'; '.join(v['met'])}.{bad}{out} Unmet: {listed}. "
            f"Design: {v['design']}.")


def unmet_rows(corner, cells, grid="full"):
    """The unmet list's rows that a run at this corner touches: the corner's own figures (the 4-line
    bus's; bus12's are another bus) of the cells it characterised, and the extracted C at its RC corner."""
    def touched(fid):
        if fid.startswith(f"wire.c.{corner.rc_corner}."):
            return True
        head, _, rest = fid.partition("/")
        if head != corner.name or rest.startswith("bus12."):
            return False
        parts = rest.split(".")
        if parts[0] == "left_out":          # left_out.<grid>.<cell>... or .views: this grid's, these cells'
            return parts[1] == grid and (parts[2] in cells or parts[2] == VIEWS)
        return not (len(parts) > 1 and parts[1] in CELLS and parts[1] not in cells)
    return {fid: r for fid, r in unmet.load().items() if touched(fid)}


VIEWS = "views"         # left_out.<grid>.views: a corner whose views are left out of what is published


def views_id(grid):
    return f"left_out.{grid}.{VIEWS}"


def liberty_verdict(judged, corner, rows=None):
    """(met, text) of the corner's judged Liberty (validate.judge.Judged) against the unmet list
    (`rows`, default unmet.load()): met only when nothing left out is unlisted and nothing listed is
    written."""
    from .validate import judge
    unlisted, written = judge.check_listed(judged, corner, rows)
    n_bad = sum(not v.ok for v in judged.figures.values())
    text = (f"Liberty judged: {len(judged.figures) - n_bad} of {len(judged.figures)} figures met, "
            f"{len(judged.left_out)} item(s) left out"
            + (f"; left out and not on the unmet list: {', '.join(unlisted)}" if unlisted else "")
            + (f"; on the unmet list but met now: {', '.join(written)}" if written else ""))
    return not unlisted and not written, text


def views_verdict(corner, grid, why, rows=None):
    """(met, text) of the corner's sign-off against the unmet list (`rows`, default unmet.load()).
    why: validate.path.not_signed_off, '' when the Liberty times the path on every edge. A corner
    whose path is not timed on every edge has its views left out of what is published and must
    stand on the list as <corner>/left_out.<grid>.views; a listed corner whose path is timed now is
    a stale row. Either disagreement is not met."""
    rows = unmet.load() if rows is None else rows
    fid = unmet.at(corner, views_id(grid))
    if why and fid not in rows:
        return False, f"views left out ({why}) and not on the unmet list as {fid}"
    if not why and fid in rows:
        return False, f"{fid} is on the unmet list, but the path is timed on every edge now"
    return True, (f"views left out and listed as {fid}" if why else "path timed on every edge")


def _stage_file(out, src, name):
    dest = out / name
    shutil.copyfile(src, dest)
    return dest


EDGE_OF_INPUT = {"in_rise": "falling", "in_fall": "rising"}   # the victim line's own edge (an inverting driver)


def crosstalk(kit, spec, corner, model, lib, out, runs, signed_off=True):
    """The victim's path under its neighbours (partivolt.validate.xtalk): its delay with quiet,
    helping and harming neighbours and the crosstalk push-out and pull-in, a line an edge of the
    victim line, at transistor level over every edge of the victim input. Where the Liberty times
    every edge (signed_off): the coupling factors from the calibration buses, the two SPEFs, the
    path's limits and tables under each, and OpenSTA's max and min over the design against SPICE's
    slowest and fastest path over every edge, with their errors. Returns (SPEFs written, figures
    met, figures not met, the design's verdicts: noise and limits)."""
    from .validate import noise, path, xtalk
    ref = xtalk.reference(kit, spec, corner, model, runs / "xtalk", window=False, edges=path.EDGES)
    victim = int(spec.bus["victim"])
    c = ref.cases
    for e, line_edge in EDGE_OF_INPUT.items():
        q_hi, q_lo, help_, harm = (1e3 * getattr(c[k], e) for k in ("quiet_high", "quiet_low", "same", "opposite"))
        print(f"   path, victim line {victim} {line_edge}: delay {q_hi:.1f} ps with its neighbours quiet high, "
              f"{q_lo:.1f} ps quiet low; switching against it {harm:.1f} ps (push-out {harm - q_hi:+.1f} / "
              f"{harm - q_lo:+.1f} ps), with it {help_:.1f} ps (pull-in {help_ - q_hi:+.1f} / {help_ - q_lo:+.1f} ps)")
    m = noise.margins(kit, corner, runs / "noise_vtc")
    if not signed_off:
        print(f"   SPICE over every edge: slowest {1e3 * ref.max:.1f} ps ({ref.max_at}), fastest {1e3 * ref.min:.1f} ps "
              f"({ref.min_at}); OpenSTA is not compared: the Liberty does not time every edge", flush=True)
        return [], [], [], _noise(kit, spec, corner, model, m, runs, [], "the path is not signed off (views left out)")
    k = xtalk.factors(kit, lib, spec, corner, model, runs / "xtalk_calibration")
    timer, spefs = xtalk.checked_spefs(lib, spec, corner, model, k, runs / "xtalk_checked")
    got = timer.arrivals(spefs["max"], spefs["min"])
    written, met, not_met, violations = [], [], [], []
    for kind in ("max", "min"):
        lim = path.limits(lib, timer.views, spefs[kind], runs / f"limits_{kind}")
        print(f"   path limits with the {kind} SPEF (OpenSTA report_check_types -max_capacitance -max_slew "
              f"-violators; the path's cells' slews and loads against their tables, driver "
              f"{timer.views.design.driver}): {lim.measured}")
        (met if lim.ok else not_met).append(f"path inside its tables and limits with the {kind} SPEF"
                                            + ("" if lim.ok else f": {lim.measured}"))
        violations += [] if lim.ok else [f"{kind} SPEF: {lim.measured}"]
        written.append(_stage_file(out, spefs[kind], spefs[kind].name))
        spice, (case, e) = getattr(ref, kind), getattr(ref, f"{kind}_at").split("/")
        at = f"{case.replace('_', ' ')} neighbours, line {victim} {EDGE_OF_INPUT[e]}"
        err = path.relative_error(got[kind], spice)
        ok = path.within(got[kind], spice) and lim.ok     # a figure on an extrapolated table is not met
        print(f"   OpenSTA {kind} analysis (SPEF coupling x {k[kind]:.3f}, from the "
              f"{' and '.join(f'{x:g}' for x in xtalk.CALIBRATION_LENGTHS)} um buses): {1e3 * got[kind]:.1f} ps; "
              f"SPICE {kind} over every edge {1e3 * spice:.1f} ps ({at}); error {100 * err:+.2f} % "
              f"({'within' if path.within(got[kind], spice) else 'OUTSIDE'} {100 * path.PATH_REL:g} %"
              f"{'' if lim.ok else '; on a table past its range: not met'})")
        (met if ok else not_met).append(f"OpenSTA path {kind} {100 * err:+.2f} % of SPICE over every edge (bound "
                                        f"{100 * path.PATH_REL:g} %{'' if lim.ok else ', past its tables'})")
    return written, met, not_met, _noise(kit, spec, corner, model, m, runs, violations, "")


def _noise(kit, spec, corner, model, m, runs, violations, path_note):
    """The noise check's verdict text, with the path's limits (and what of the path is timed)."""
    from .validate import noise
    rows = [g for v in noise.study(kit, spec, corner, model, m, runs / "noise")[0].values() for g in v]
    worst = max(rows, key=lambda g: g.glitch - g.margin_in)
    verdict = noise.verdict(rows)
    print(f"   noise (receiver {noise.RECEIVER}: NML {1e3 * m.nml:.0f} mV, NMH {1e3 * m.nmh:.0f} mV): "
          f"{verdict}; worst glitch {1e3 * worst.glitch:.0f} mV on line {worst.line} held {worst.level} "
          f"({worst.case} neighbours), receiver output moves {1e3 * worst.out:.0f} mV")
    noise_text = (f"{verdict.split(':')[0]} (worst glitch {1e3 * worst.glitch:.0f} mV on line {worst.line} "
                  f"held {worst.level}, margin {1e3 * worst.margin_in:.0f} mV)")
    design = f"noise {noise_text}; limits " + ("; ".join(violations) if violations else "no violation")
    return design + (f"; {path_note}" if path_note else "")


def run_corner(kit, spec, corner, rc_caps, steps, sample=False):
    """Everything at one corner, its outputs staged for publishing. Returns its verdict:
    {'files': [names], 'met': [...], 'not_met': [...], 'unmet': {id: row}, 'design': text,
    'left_out': why its views are left out of what is published, '' when they are signed off}."""
    from . import REPO_DIR, wrtp
    from .checks import sta, yosys
    from .validate import judge, path
    from .validate.judge import judged_library
    from .wire.model import build

    out = stage_dir(corner_case(spec, corner, sample))
    runs = run_dir(corner.name)
    model = build(kit, spec, corner, rc_caps)
    print(f"   R {model.r[0]:.4g} ohm/um at {corner.temperature:g} C (RC {corner.rc_corner}); C ground "
          f"{', '.join(f'{c:.4g}' for c in rc_caps.ground)} fF/um ({rc_caps.openrcx.source}), coupling "
          f"{rc_caps.coupling[0, 1]:.4g} fF/um ({rc_caps.magic.source})", flush=True)
    per_line, patterns, files = _wrtp(kit, spec, corner, model, out, runs, steps)
    met, not_met = [], []
    n_ok = int(per_line["ok"].sum())
    (met if n_ok == len(per_line) else not_met).append(f"WR-TP against the full run {n_ok} of {len(per_line)} "
                                                       f"figures within bound")

    names = list(spec.sample["cells"]) if sample else list(CELLS)
    lib_name = f"partivolt_{corner.name}.lib"
    with steps.step(f"{corner.name}: characterisation and judgement",
                    f"{corner.name}: characterise {len(names)} cells ({', '.join(names)}) on the "
                    f"{'sample' if sample else 'full'} grid, judge every table at points the fit never saw "
                    f"and against the kit's, and write the Liberty without what misses"):
        judged = judged_library(kit, spec, corner, workdir=runs / "char", out=out / lib_name, sample=sample,
                                progress=_progress("characterise", "arcs"),
                                say=lambda text: print(f"   {text}", flush=True))
        lib = judged.path
    files.append(lib_name)
    print(f"   Liberty: {judge.summary(judged)}", flush=True)
    ok, text = liberty_verdict(judged, corner)
    (met if ok else not_met).append(text)
    with steps.step(f"{corner.name}: views, OpenSTA, Yosys",
                    f"{corner.name}: views of the bus path: Verilog, SDC, SPEF; OpenSTA and Yosys read them"):
        views = path.write_views(spec, corner, model, lib.stem, out)
        why = path.not_signed_off(lib, views.design, judged.left_out)
        if why:
            # the design would not be timed on every edge: only the Liberty is read
            sta.read_check([lib], workdir=runs / "sta_read")
        else:
            sta.read_check([lib], views.verilog, views.design.top, views.spef, views.sdc, workdir=runs / "sta_read")
        mapped = yosys.map_check(lib, REPO_DIR / "tests" / "cases" / SMALL_DESIGN, runs / "yosys")
    files += [views.verilog.name, views.sdc.name, views.spef.name]
    counts = ", ".join(f"{n} {name}" for name, n in sorted(mapped["cells"].items()))
    read = "the Liberty alone" if why else "the Liberty, Verilog, SPEF and SDC"
    print(f"   OpenSTA read {read}: no warning, no error{'' if why else ', every driver annotated'}; "
          f"Yosys: {mapped['area']} um^2 mapped ({counts})")
    met.append(f"OpenSTA read {read} with no message; Yosys mapped with the Liberty")
    if why:
        print(f"   the path is not signed off at this corner: {why}; its views are left out of what is "
              f"published", flush=True)
    ok, text = views_verdict(corner, judged.grid, why)
    (met if ok else not_met).append(text)
    with steps.step(f"{corner.name}: crosstalk and noise",
                    f"{corner.name}: path with crosstalk: OpenSTA (factored max / min SPEFs) against "
                    f"transistor level over every edge, and the noise check"):
        spefs, m2, n2, design = crosstalk(kit, spec, corner, model, lib, out, runs, signed_off=not why)
    files += [f.name for f in spefs]
    # every SPEF the corner writes, played back against the full run's bus node by node (issue 40)
    from .validate import spef_playback
    m3, n3 = spef_playback.job_verdicts(spec, corner, model, [out / f for f in files if f.endswith(".spef")],
                                        runs / "spef_playback")
    print("".join(f"   {x}\n" for x in m3 + n3), end="", flush=True)
    return {"files": files, "met": met + m2 + m3, "not_met": not_met + n2 + n3,
            "unmet": unmet_rows(corner, names, judged.grid), "design": design, "left_out": why}


def _progress(what, unit):
    def show(done, total):
        if done == total or done % max(1, total // 10) == 0:
            print(f"   {what}: {done} of {total} {unit} done", flush=True)
    return show


def _wrtp(kit, spec, corner, model, out, runs, steps):
    """Full run and WR-TP of every pattern; prints the timing table; returns (per-line table,
    patterns, staged file names)."""
    import pandas as pd
    from . import wrtp
    from .measure import Thresholds
    from .wrtp import printout
    from .wrtp.accuracy import long_table

    tables, sweeps, files = [], {}, []
    patterns = [wrtp.pattern(spec, name) for name in wrtp.PATTERNS]
    for k, p in enumerate(patterns, start=1):
        with steps.step(f"{corner.name}: full run and WR-TP '{p.name}'",
                        f"{corner.name}: full coupled run and WR-TP, pattern {k} of {len(patterns)} '{p.name}'"):
            plot = f"far_ends_{p.name}.png"
            table, relaxed, _ = wrtp.run_pattern(kit, spec, corner, model, p.name, runs / "wrtp" / p.name,
                                                 plot=out / plot)
        files.append(plot)
        history = runs / "wrtp" / p.name / "wrtp" / "history.png"
        if history.is_file():
            files.append(_stage_file(out, history, f"wrtp_convergence_{p.name}.png").name)
        sweeps[p.name] = relaxed.iterations
        tables.append(long_table(table))
    per_line = pd.concat(tables, ignore_index=True)
    th = Thresholds.from_header(kit.liberty_header(corner.reference_liberty))
    print(f"== {corner.name}: far end of every line, full coupled run against WR-TP "
          f"({', '.join(f'{k} {v} sweeps' for k, v in sweeps.items())})")
    print(f"   patterns (every line driven by {spec.bus['driver']} and received by INV_X1):")
    for line in printout.definitions(patterns):
        print(f"     {line}")
    print(f"   delay: driver input at {100 * th.input_rise:g} % of VDD to far end at {100 * th.output_rise:g} %; "
          f"slew: far end {100 * th.slew_lower_rise:g} % to {100 * th.slew_upper_rise:g} % "
          f"(thresholds of {corner.reference_liberty}); glitch: a quiet far end's largest excursion from its "
          f"level. Times in ps, glitch in mV; agree: WR-TP within its bound of the full run.")
    shown = printout.timing_table(per_line, patterns)
    print(shown.to_string(index=False, float_format=lambda x: f"{x:.2f}"))
    for edge, quiet, harm, push in printout.pushout(per_line, int(spec.bus["victim"])):
        print(f"   crosstalk, victim line {spec.bus['victim']} far end {edge}: {quiet:.2f} ps with its neighbours "
              f"quiet, {harm:.2f} ps with both switching against it: push-out {push:+.2f} ps")
    shown.to_csv(out / "wrtp_per_line.csv", index=False)
    files.append("wrtp_per_line.csv")
    return per_line, patterns, files

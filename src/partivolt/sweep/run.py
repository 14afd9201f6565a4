"""The (V, T) sweep of a path in ngspice, and direct runs at single points (docs/sweep.md).

`sweep`: one ngspice process a path (decks/sweep_path.sp), every temperature and supply of the box
in a `.control` loop (a point: `alterparam vdd` + `reset`, then `option temp`, `tran` and `meas` of
both far-end edges; `reset` drops an `option temp` set before it), paths in parallel, one run folder
each; every transient's temperature is checked in the log (`check_temperatures`). `direct`: one deck a point (decks/sweep_point.sp),
a process each, `.temp` and `.param vdd`; delay and slew measured on the raw waveforms with
partivolt.measure: the independent reference for held-out points, crossover confirmation and the
sweep deck's own measurement.

Both decks include the same netlist part (decks/sweep_net.sp, written into the run folder) and use
the same stimulus, windows and step (`timing`): ideal input ramps of the spec's input transition in
Liberty's sense; each half window = ramp + WINDOW_MARGIN x (t0 + ln(1/SETTLE_TOL) tau), t0 and tau
of the slowest corner of the box; every point proves it settled (`check_settled`).

Table: one row a (driver, length, section, vdd, temperature, edge), COLUMNS; delay and slew in ns,
slew as Liberty writes it (the slew-threshold time over slew_derate_from_library); edges named by
the far end's edge.
"""
import re
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path as FilePath

import numpy as np
import pandas as pd

from .. import decks
from ..acceptance import SWEEP_MEASURE_REL
from ..char import cells as cell_lib
from ..char import drive as drive_mod
from ..errors import SimulationError
from ..measure import SETTLE_TOL, MeasureFailed, Thresholds
from ..measure import delay as measure_delay
from ..measure import slew as measure_slew
from ..sim.ngspice import read_raw, run, run_many, workers
from ..spec import Corner
from ..workdirs import run_dir
from .path import elmore, line as path_line, node_caps

COLUMNS = ("driver", "length_um", "section", "vdd", "temperature", "edge", "delay_ns", "slew_ns",
           "extrapolated")
T_START = 50e-12        # s, the input's first edge (after the operating point)
T_GUARD = 1e-12         # s, the settled value is read this long before the next edge / the end
# The half window's settling part is this times the linear estimate t0 + ln(1/SETTLE_TOL) tau (slowest
# corner of the box). Measured at tt over the box's corners and middle, the far end's last settling of
# each path's worst point comes at 1.03 and 1.15 of the estimate for the 100 um paths (the lumped
# drive fit at 1.40 V, -40 C) and at 0.79 and 0.76 for the 5000 um ones (Elmore overstates a
# distributed line's tail; measured with the cells at the kit's widths, before the sizing rule and the
# 7000 um wire length); docs/sweep.md.
# The settle check proves every point.
WINDOW_MARGIN = 1.25
# Largest step: the fastest edge of the box (the input ramp's slew-threshold time or the driver's
# output edge into the line's whole C, fastest corner) over this many steps. Against a step 4 x
# finer no delay moved by more than 0.027 % and no slew by more than 0.19 % (INV_X4 at 100 um,
# 1.95 V, -40 C: 0.04 ps of 21 ps); docs/sweep.md.
STEPS_PER_EDGE = 12
PROBE_VOLTS = 1.0       # V across the probe copy of the line (its R at each temperature)
NET_FILE = "path.net"
MODELS_FILE = "models.spice"
SWEEP_MEASURES = ("pt_t", "pt_v", "dly_{a}", "slew_{a}", "dly_{b}", "slew_{b}", "vend_a", "vend_b", "i_line")
_TEMP_LINE = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)\s+and\s+TNOM\s*=\s*(\S+)")


@dataclass(frozen=True)
class Timing:
    """Stimulus, windows and step of a path over a (V, T) box (s)."""
    t1: float
    ramp_r: float         # 0-100 % of the rising input
    ramp_f: float
    window: float         # from each input edge's start to the next edge / the end
    tmax: float           # largest step
    t0: float             # the driver's intrinsic settling time, slowest corner
    tau: float            # far end's Elmore time constant, slowest corner

    @property
    def t2(self):
        return self.t1 + self.window

    @property
    def tstop(self):
        return self.t2 + self.window


@dataclass
class SweepRun:
    """One path's sweep: its table rows and its line's R (ohm) at each temperature, from the deck."""
    path: object
    deck: FilePath
    table: pd.DataFrame
    line_ohm: dict        # {temperature C: ohm}
    seconds: float


def header(kit, spec, section):
    """The kit Liberty header the thresholds come from: a spec corner of this section, or the default."""
    corner = next((c for c in spec.corners.values() if c.section == section), spec.corner())
    return kit.liberty_header(corner.reference_liberty)


def thresholds(kit, spec, section):
    """(Thresholds, slew derate) of the kit header (one thresholds object for every measurement)."""
    h = header(kit, spec, section)
    return Thresholds.from_header(h), h.slew_derate


def far_edges(cell):
    """(far end's edge when the input rises, when it falls): the line and receiver input follow the
    driver's output."""
    sense = cell.timing_sense(cell.inputs[0])
    return ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")


def ramps(spec, th, derate):
    """(rising, falling) 0-100 % ramp times (s) of the spec's input transition, Liberty sense."""
    s = float(spec.sweep["input_transition"]) * 1e-9 * derate
    return s / (th.slew_upper_rise - th.slew_lower_rise), s / (th.slew_upper_fall - th.slew_lower_fall)


def _drive_corner(spec, section, vdd, temperature):
    base = next((c for c in spec.corners.values() if c.section == section), spec.corner())
    tag = f"{'n' if temperature < 0 else ''}{abs(temperature):g}C_{vdd:g}V".replace(".", "v")
    return Corner(name=f"sweep_{section}_{tag}", section=section, vdd=float(vdd),
                  temperature=float(temperature), rc_corner="nom", reference_liberty=base.reference_liberty)


def drive_corners(spec, section, vdds, temperatures):
    """The corners whose drive sets a box's windows (lowest supply, coldest and hottest) and step
    (highest supply, coldest and hottest)."""
    return [_drive_corner(spec, section, v, t) for v in (min(vdds), max(vdds))
            for t in (min(temperatures), max(temperatures))]


_DRIVES = {}
_DRIVES_LOCK = threading.Lock()


def drive_cells(path):
    """The cells whose drive a path's windows follow: its driver and receiver."""
    return tuple(sorted({path.driver, path.receiver}))


def drives(kit, jobs):
    """{(Corner, cells): partivolt.char.drive.Drive} of [(Corner, cells)], each measured once a process
    (decks/drive.sp with these cells only, run folder <run folder>/<corner>/drive-<cells>), the missing ones in
    parallel."""
    key = lambda job: (str(kit.root), job[0], job[1])
    with _DRIVES_LOCK:
        todo = [j for j in dict.fromkeys(jobs) if key(j) not in _DRIVES]
        if todo:
            decks_ = [drive_mod.write_deck(kit, c, run_dir(c.name, "drive-" + "-".join(cells)), cells=cells)
                      for c, cells in todo]
            for (c, cells), r in zip(todo, run_many(decks_)):
                _DRIVES[key((c, cells))] = drive_mod.read_run(r, c, cells=cells)
        return {j: _DRIVES[key(j)] for j in jobs}


def timing(kit, spec, path, vdds, temperatures):
    """Timing of `path` over the box, from the drive (partivolt.char.drive) at drive_corners."""
    th, derate = thresholds(kit, spec, path.section)
    ramp_r, ramp_f = ramps(spec, th, derate)
    ln = path_line(kit, spec, path.section)
    jobs = [(c, drive_cells(path)) for c in drive_corners(spec, path.section, vdds, temperatures)]
    measured = drives(kit, jobs)
    slow, fast = [measured[j] for j in jobs[:2]], [measured[j] for j in jobs[2:]]
    c_in = max(d.c_in[(path.receiver, cell_lib.cell(path.receiver).inputs[0])] for d in slow + fast)
    pin = cell_lib.cell(path.driver).inputs[0]
    edge = [d.slowest(path.driver, pin) for d in slow]
    t0 = max(e.t0 for e in edge)
    tau = max(elmore(path, ln, e.r_settle, c_in, max(temperatures)) for e in edge)
    window = max(ramp_r, ramp_f) + WINDOW_MARGIN * (t0 + np.log(1.0 / SETTLE_TOL) * tau)
    c_total = ln.c_f_per_um * path.length_um + c_in
    fastest = min([min(ramp_r * (th.slew_upper_rise - th.slew_lower_rise),
                       ramp_f * (th.slew_upper_fall - th.slew_lower_fall))]
                  + [d.fastest_transition(c_total, cells=[path.driver]) for d in fast])
    return Timing(t1=T_START, ramp_r=ramp_r, ramp_f=ramp_f, window=float(window),
                  tmax=float(fastest / STEPS_PER_EDGE), t0=float(t0), tau=float(tau))


def write_net(kit, spec, path, folder):
    """models.spice (the kit's section written out) and the path's netlist part into `folder`."""
    folder = FilePath(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = kit.write_section(path.section, folder / MODELS_FILE)
    ln = path_line(kit, spec, path.section)
    n = path.segments
    caps = node_caps(ln, path.length_um, n)
    r = ln.r0_ohm_per_um * path.length_um / n * path.r_scale
    nodes = ["near"] + [f"n{i}" for i in range(1, n)] + ["far"]
    sections = "".join(decks.render("sweep_section.sp", i=i, a=nodes[i - 1], b=nodes[i], r=float(r),
                                    tc1=float(ln.tc1), tc2=float(ln.tc2), c=float(caps[i]))
                       for i in range(1, n + 1))
    drv, rcv = cell_lib.cell(path.driver), cell_lib.cell(path.receiver)
    files = sorted({str(drv.file.resolve()), str(rcv.file.resolve())})
    (folder / NET_FILE).write_text(decks.render(
        "sweep_net.sp", name=path.name, driver=drv.name, receiver=rcv.name, length=path.length_um,
        segments=n, r_section=float(r), tref=float(ln.tref), tc1=float(ln.tc1), tc2=float(ln.tc2),
        c_per_um=float(ln.c_f_per_um), line_sources=ln.sources,
        cell_includes="\n".join(f'.include "{f}"' for f in files),
        c_near=f"C0 near 0 {float(caps[0]):.9g}", sections=sections.rstrip("\n"),
        driver_ports=_ports(drv, "in", "near"), receiver_ports=_ports(rcv, "far", "rx")))
    return models, folder / NET_FILE, ln


def _ports(cell, inp, out):
    nets = {cell.inputs[0]: inp, cell.output: out, "VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
    return " ".join(nets[p] for p in cell.ports)


def _levels(th, edge_a, edge_b):
    """Trip points (fractions of VDD) of the sweep deck's measures: edge a follows the rising input."""
    def out(edge):
        return th.output_rise if edge == "rise" else th.output_fall

    def slew(edge):   # trig, targ in the order the edge crosses them
        return ((th.slew_lower_rise, th.slew_upper_rise) if edge == "rise"
                else (th.slew_upper_fall, th.slew_lower_fall))
    (a0, a1), (b0, b1) = slew(edge_a), slew(edge_b)
    return dict(in_a=th.input_rise, in_b=th.input_fall, out_a=out(edge_a), out_b=out(edge_b),
                slew_a0=a0, slew_a1=a1, slew_b0=b0, slew_b1=b1)


def write_sweep_deck(kit, spec, path, vdds, temperatures, folder, tm=None):
    """The sweep deck of `path` over vdds x temperatures in `folder`; returns (deck, Timing, tnom)."""
    tm = tm or timing(kit, spec, path, vdds, temperatures)
    models, net, ln = write_net(kit, spec, path, folder)
    th, _ = thresholds(kit, spec, path.section)
    edge_a, edge_b = far_edges(cell_lib.cell(path.driver))
    deck = FilePath(folder) / "sweep_path.sp"
    deck.write_text(decks.render(
        "sweep_path.sp", name=path.name, driver=path.driver, receiver=path.receiver, length=path.length_um,
        section=path.section, vdds=" ".join(f"{v:g}" for v in vdds),
        temperatures=" ".join(f"{t:g}" for t in temperatures), tnom=float(ln.tref),
        t1=tm.t1, t2=tm.t2, ramp_r=tm.ramp_r, ramp_f=tm.ramp_f, window=tm.window, tmax=tm.tmax,
        tstop=tm.tstop, input_transition=float(spec.sweep["input_transition"]),
        window_margin=WINDOW_MARGIN, steps_per_edge=STEPS_PER_EDGE, t_guard=T_GUARD,
        edge_a=edge_a, edge_b=edge_b, vdd0=float(vdds[0]), models=models.name, net=net.name,
        probe_volts=PROBE_VOLTS, t_end_a=tm.t2 - T_GUARD, t_end_b=tm.tstop - T_GUARD,
        **_levels(th, edge_a, edge_b)))
    return deck, tm, float(ln.tref)


def check_temperatures(deck, log, temperatures, tnom, per_temperature):
    """Every analysis ran at an asked temperature and TNOM, `per_temperature` times each, in order:
    else a SimulationError naming the deck."""
    used = [(float(t), float(n)) for t, n in _TEMP_LINE.findall(log)]
    want = [(float(t), float(tnom)) for t in temperatures for _ in range(per_temperature)]
    if len(used) != len(want) or any(abs(u[0] - w[0]) > 1e-6 or abs(u[1] - w[1]) > 1e-6
                                     for u, w in zip(used, want)):
        raise SimulationError(f"{deck}: ngspice ran {len(used)} analyses at TEMP/TNOM "
                              f"{sorted(set(used))[:6]}, asked {len(want)} at {sorted(set(want))[:6]}")


def check_settled(deck, where, edge, v_end, vdd):
    """The far end within SETTLE_TOL of VDD of the rail its edge goes to, else a SimulationError."""
    rail = vdd if edge == "rise" else 0.0
    if abs(v_end - rail) > SETTLE_TOL * vdd:
        raise SimulationError(f"{deck}: far end did not settle ({edge}) at {where}: {v_end:.5f} V at the end "
                              f"of the window, rail {rail:g} V (window too short)")


def read_sweep(path, deck, log, measures, vdds, temperatures, tnom, derate):
    """(table, {T: line ohm}) of a finished sweep run: checks the temperatures it ran at, that every
    measure came once a point, in loop order, labelled with its point, and that every point settled."""
    check_temperatures(deck, log, temperatures, tnom, len(vdds))
    edge_a, edge_b = far_edges(cell_lib.cell(path.driver))
    names = [m.format(a=edge_a, b=edge_b) for m in SWEEP_MEASURES]
    got = [(n, v) for n, v in measures if n in names]
    n = len(vdds) * len(temperatures)
    if [g[0] for g in got] != names * n:
        raise SimulationError(f"{deck}: expected {len(names)} measures at each of {n} points in loop order, "
                              f"found {len(got)}")
    vals = np.array([v for _, v in got]).reshape(n, len(names))
    rows, ohm = [], {}
    for k, (t, v) in enumerate((t, v) for t in temperatures for v in vdds):
        m = dict(zip(names, vals[k]))
        if abs(m["pt_t"] - t) > 1e-9 or abs(m["pt_v"] - v) > 1e-9:
            raise SimulationError(f"{deck}: point {k} printed ({m['pt_v']} V, {m['pt_t']} C), expected ({v} V, {t} C)")
        where = f"{v:g} V, {t:g} C"
        check_settled(deck, where, edge_a, m["vend_a"], v)
        check_settled(deck, where, edge_b, m["vend_b"], v)
        for edge in (edge_a, edge_b):
            d, s = _edge_values(m, edge)
            rows.append(_row(path, v, t, edge, d, s / derate))
        ohm.setdefault(float(t), PROBE_VOLTS / abs(m["i_line"]))
    return pd.DataFrame(rows, columns=COLUMNS), ohm


def _edge_values(m, edge):
    """(delay s, slew-threshold time s) of the far end's `edge` among one point's measures."""
    return m[f"dly_{edge}"], m[f"slew_{edge}"]


def _row(path, vdd, temperature, edge, delay_s, slew_s):
    return (path.driver, float(path.length_um), path.section, float(vdd), float(temperature), edge,
            float(delay_s) * 1e9, float(slew_s) * 1e9, False)


def sweep_path(kit, spec, path, vdds, temperatures, folder):
    """SweepRun of one path (one ngspice process)."""
    start = time.monotonic()
    vdds, temperatures = [float(v) for v in vdds], [float(t) for t in temperatures]
    deck, _, tnom = write_sweep_deck(kit, spec, path, vdds, temperatures, folder)
    r = run(deck)
    _, derate = thresholds(kit, spec, path.section)
    table, ohm = read_sweep(path, deck, r.log, r.measures(), vdds, temperatures, tnom, derate)
    return SweepRun(path=path, deck=deck, table=table, line_ohm=ohm, seconds=time.monotonic() - start)


def sweep_runs(kit, spec, paths, vdds, temperatures, workdir, progress=None, jobs=None):
    """[SweepRun] of every path (in the order given), paths in parallel; progress(SweepRun) as each ends."""
    workdir = FilePath(workdir)
    paths = list(paths)
    # the drive measurements the windows follow, in parallel, before the paths share them
    drives(kit, [(c, drive_cells(p)) for p in paths for c in drive_corners(spec, p.section, vdds, temperatures)])
    out = {}
    with ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        futures = {pool.submit(sweep_path, kit, spec, p, vdds, temperatures, workdir / p.section / p.name): p
                   for p in paths}
        for f in as_completed(futures):
            res = f.result()
            out[futures[f]] = res
            if progress:
                progress(res)
    return [out[p] for p in paths]


def wire_shares(kit, spec, paths, workdir, vdd, temperature):
    """The wire's share of each path's delay at one (vdd, temperature): 1 - D(line R = 0) / D(line),
    a row a path and edge (driver, length_name, length_um, edge, delay_ns, delay_no_r_ns, share). The
    R = 0 line is the path's twin with R x R_FREE_SCALE, swept at the one point in the same runs."""
    from dataclasses import replace
    from .path import R_FREE_SCALE, wire_share
    twins = [replace(p, r_scale=R_FREE_SCALE) for p in paths]
    runs = sweep_runs(kit, spec, list(paths) + twins, [vdd], [temperature], workdir)
    rows = []
    for p, with_r, no_r in zip(paths, runs[:len(paths)], runs[len(paths):]):
        for a, b in zip(with_r.table.itertuples(), no_r.table.itertuples()):
            rows.append({"driver": p.driver, "length_name": p.length_name, "length_um": p.length_um,
                         "edge": a.edge, "delay_ns": a.delay_ns, "delay_no_r_ns": b.delay_ns,
                         "share": float(wire_share(a.delay_ns, b.delay_ns))})
    return pd.DataFrame(rows)


def sweep(kit, spec, paths, vdds, temperatures, workdir, progress=None):
    """The table (COLUMNS) of every path over vdds x temperatures: one ngspice process a path."""
    runs = sweep_runs(kit, spec, paths, vdds, temperatures, workdir, progress)
    return pd.concat([r.table for r in runs], ignore_index=True)


# --- direct runs: one point a process --------------------------------------------------------------

def write_point_deck(kit, spec, path, vdd, temperature, folder, tm):
    """The direct deck of `path` at (vdd, temperature) with the Timing `tm` of the box."""
    models, net, ln = write_net(kit, spec, path, folder)
    deck = FilePath(folder) / "sweep_point.sp"
    deck.write_text(decks.render(
        "sweep_point.sp", name=path.name, driver=path.driver, receiver=path.receiver, length=path.length_um,
        section=path.section, vdd=float(vdd), temperature=float(temperature), net=net.name,
        models=models.name, t1=tm.t1, t2=tm.t2, ramp_r=tm.ramp_r, ramp_f=tm.ramp_f, tstop=tm.tstop,
        tmax=tm.tmax, tnom=float(ln.tref)))
    return deck, float(ln.tref)


def read_point(path, deck, raw_file, log, vdd, temperature, tnom, th, derate, tm):
    """Rows of both edges of a direct run: delay and slew on the raw waveforms (partivolt.measure),
    after the temperature and settle checks."""
    check_temperatures(deck, log, [temperature], tnom, 1)
    w = read_raw(raw_file, ["v(in)", "v(far)"])
    t, vin, vfar = w["time"], w["v(in)"], w["v(far)"]
    edge_a, edge_b = far_edges(cell_lib.cell(path.driver))
    where = f"{vdd:g} V, {temperature:g} C"
    rows = []
    for edge, in_rising, start, end in ((edge_a, True, 0.0, tm.t2), (edge_b, False, tm.t2, tm.tstop)):
        check_settled(deck, where, edge, float(np.interp(end - T_GUARD, t, vfar)), vdd)
        rising = edge == "rise"
        try:
            d = measure_delay(t, vin, vfar, vdd, in_rising, rising, th, after=start)
            s = measure_slew(t, vfar, vdd, rising, th, after=start)
        except MeasureFailed as e:
            raise SimulationError(f"{deck}: {edge} edge at {where}: {e}") from None
        rows.append(_row(path, vdd, temperature, edge, d, s / derate))
    return rows


def _direct_point(kit, spec, path, vdd, temperature, folder, tm, th, derate):
    deck, tnom = write_point_deck(kit, spec, path, vdd, temperature, folder, tm)
    r = run(deck, raw="point.raw")
    return read_point(path, deck, r.raw, r.log, vdd, temperature, tnom, th, derate, tm)


def direct(kit, spec, path, points, workdir, box=None, jobs=None):
    """Table (COLUMNS) of `path` at each (vdd, temperature) of `points`, one process a point.

    box : (vdds, temperatures) whose Timing the runs take (default the spec's full box), so that a
        direct run and the sweep it checks share stimulus, windows and step.
    """
    vdds, temps = box or spec.sweep_grid()
    tm = timing(kit, spec, path, vdds, temps)
    th, derate = thresholds(kit, spec, path.section)
    workdir = FilePath(workdir)
    pts = [(float(v), float(t)) for v, t in points]
    with ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        rows = list(pool.map(lambda kp: _direct_point(kit, spec, path, kp[1][0], kp[1][1],
                                                      workdir / f"point{kp[0]:03d}", tm, th, derate),
                             enumerate(pts)))
    return pd.DataFrame([r for pair in rows for r in pair], columns=COLUMNS)


# --- the independent check of the sweep's measurement ----------------------------------------------

KEYS = ["driver", "length_um", "section", "vdd", "temperature", "edge"]


def measure_errors(sweep_table, direct_table):
    """Rows of both tables at the same (driver, length, section, vdd, temperature, edge), with each
    quantity's relative error of the sweep against the direct run: delay_err, slew_err
    (sweep / direct - 1). A point of the direct table missing from the sweep is an error."""
    both = direct_table.merge(sweep_table, on=KEYS, how="left", suffixes=("_direct", "_sweep"))
    if both["delay_ns_sweep"].isna().any():
        raise ValueError("direct points that the sweep did not run: "
                         f"{both[both['delay_ns_sweep'].isna()][KEYS].to_dict('records')[:3]}")
    for q in ("delay", "slew"):
        both[f"{q}_err"] = both[f"{q}_ns_sweep"] / both[f"{q}_ns_direct"] - 1.0
    return both


def measure_within(error):
    """The comparator of the sweep-against-direct check: |sweep / direct - 1| <= SWEEP_MEASURE_REL."""
    return abs(float(error)) <= SWEEP_MEASURE_REL


def summary(table):
    """A short text table: each path and edge's delay (ns) at the four corners of its box."""
    vs, ts = sorted(set(table.vdd)), sorted(set(table.temperature))
    corners = [(v, t) for v in (vs[0], vs[-1]) for t in (ts[0], ts[-1])]
    lines = [f"{'delay (ns)':24}{'edge':6}" + "".join(f"{f'{v:g} V {t:g} C':>15}" for v, t in corners)]
    for (driver, length, section, edge), g in table.groupby(["driver", "length_um", "section", "edge"], sort=False):
        d = {(r.vdd, r.temperature): r.delay_ns for r in g.itertuples()}
        lines.append(f"{f'{driver} {length:g} um {section}':24}{edge:6}" + "".join(f"{d[c]:15.4f}" for c in corners))
    return "\n".join(lines)


# --- the independent check of the line's R(T) ---------------------------------------------------

R_T_CHECK = (-40.0, 125.0)     # C, where the sweep deck's line R is held to the kit's resistor


def line_r_check(kit, spec, sweep_run, workdir, temperatures=R_T_CHECK):
    """{T: (deck ohm, kit ohm, relative error)}: the line's R in the sweep deck (its probe copy)
    against ngspice's run of the kit's own met1 resistor of the same W and L at T
    (partivolt.wire.rcheck.ngspice_r_t, RC corner nom, TNOM = the card's tref). Each T must be one of
    the sweep's temperatures."""
    from ..wire import rcheck
    from .path import RC_CORNER
    missing = [t for t in temperatures if float(t) not in sweep_run.line_ohm]
    if missing:
        raise ValueError(f"{sweep_run.deck}: the sweep ran no {missing} C")
    p = sweep_run.path
    ln = path_line(kit, spec, p.section)
    ref = rcheck.ngspice_r_t(kit, RC_CORNER, "met1", ln.width_um, p.length_um, temperatures, workdir)
    return {float(t): (sweep_run.line_ohm[float(t)], ref.ohm[float(t)],
                       rcheck.relative_error(sweep_run.line_ohm[float(t)], ref.ohm[float(t)]))
            for t in temperatures}

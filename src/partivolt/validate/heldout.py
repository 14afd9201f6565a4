"""Held-out points: the Liberty (through OpenSTA) against direct ngspice runs between table indices.

For each cell, `judged_points` gives the points a Liberty is judged at, none of them a table index:
the centre of every grid cell (`centre_points`: the geometric mean of neighbouring indices in both
axes, where bilinear interpolation of a smooth table errs most) and `held_out_points` drawn
log-uniformly inside the table range, away from every index (fixed seed from the spec).
`simulate_arc` runs them all in one ngspice process of the val_arc.sp deck (not the
characteriser's deck), `sta_arc` asks OpenSTA for the same points, and `compare` gives the worst
error per Liberty entry type.
"""
import zlib

import numpy as np

from ..char import drive
from ..checks import sta
from ..decks import render
from ..errors import PartivoltError, SimulationError
from ..measure import Thresholds
from ..sim import ngspice
from .bounds import worst_timing
from .common import deck_values, side_sources, side_text

MIN_INDEX_DISTANCE = 0.05   # a held-out coordinate lies at least 5 % (in ratio) from every index
# The output must rest within this fraction of VDD of a rail before each edge and at the end.
SETTLE_TOL = 0.01
# Window after each edge: the ramp + SETTLE_MARGIN x the arc's settling time to SETTLE_TOL into a
# lumped load, the slower edge, measured at the corner (partivolt.char.drive):
# t0 + r_settle ln(1/SETTLE_TOL) load.
SETTLE_MARGIN = 1.25
# Largest step: at most 1/STEPS_PER_EDGE of the arc's fastest output edge at the point's load,
# tr0 + k load (partivolt.char.drive). At tt_025C_1v80 that is finer than the rule validated there
# (1/20 of 20 ps + 5 kohm x load: against a step 4x smaller no delay or transition of any arc moved
# by more than 0.023 of its allowance, 5 % or 2 ps).
STEPS_PER_EDGE = 20
MAX_DRAWS = 10000           # rejection sampling gives up after this many draws
# An lvt cell's standard-Vt twin (its second reference) runs in windows this many times the lvt
# cell's settling: the twin's PMOS (pfet_01v8 at L = 0.35 um) carries 1/2.4 of the lvt PMOS's
# current (measured at tt, 25 C); the settle check (SETTLE_TOL) proves each window at every point.
TWIN_WINDOW = 3.0


def held_out_points(index_1, index_2, count, seed, cell_name, corner_name=""):
    """`count` (slew ns, load pF) points, log-uniform inside the table, off every index.

    The generator is seeded by (seed, crc32(corner_name), crc32(cell_name)): each corner and
    cell has its own fixed points, whatever order they are drawn in.
    """
    rng = np.random.default_rng([int(seed), zlib.crc32(corner_name.encode()), zlib.crc32(cell_name.encode())])
    axes = [np.asarray(index_1, float), np.asarray(index_2, float)]
    points = []
    for _ in range(MAX_DRAWS):
        p = [float(np.exp(rng.uniform(np.log(a[0]), np.log(a[-1])))) for a in axes]
        if all(np.min(np.abs(np.log(v / a))) >= np.log1p(MIN_INDEX_DISTANCE) for v, a in zip(p, axes)):
            points.append(tuple(p))
            if len(points) == count:
                return points
    raise PartivoltError(f"{cell_name}: only {len(points)} of {count} held-out points in {MAX_DRAWS} draws")


def centre_points(index_1, index_2):
    """The centre of every cell of the grid, (slew ns, load pF): geometric means of neighbouring
    indices (the axes are geometric), slews outer."""
    mids = [np.sqrt(np.asarray(a[1:], float) * np.asarray(a[:-1], float)) for a in (index_1, index_2)]
    return [(float(s), float(c)) for s in mids[0] for c in mids[1]]


def judged_points(index_1, index_2, count, seed, cell_name, corner_name=""):
    """Every point a Liberty's cell is judged at: the grid's cell centres, then `count` seeded points."""
    return centre_points(index_1, index_2) + held_out_points(index_1, index_2, count, seed, cell_name,
                                                             corner_name)


def _edge_levels(th, vdd, rising):
    """(output threshold, lower, upper) levels in V for an output edge."""
    if rising:
        return th.output_rise * vdd, th.slew_lower_rise * vdd, th.slew_upper_rise * vdd
    return th.output_fall * vdd, th.slew_lower_fall * vdd, th.slew_upper_fall * vdd


def window_rule(drv, cell_name, related_pin):
    """Deck values of the window and step rules (module constants) for one arc from the Drive `drv`."""
    slow = drv.slowest(cell_name, related_pin)
    edges = drv.arc(cell_name, related_pin).values()
    return dict(settle_base=SETTLE_MARGIN * slow.t0,
                settle_r=SETTLE_MARGIN * slow.r_settle * float(np.log(1.0 / SETTLE_TOL)),
                edge_base=min(e.tr0 for e in edges), edge_per_load=min(e.tr_per_f for e in edges),
                steps_per_edge=STEPS_PER_EDGE, settle_pct=100 * SETTLE_TOL)


def write_deck(kit, corner, header, cell_name, related_pin, side, positive, points, folder, svt_twin=False,
               netlist=None, window_of=None, window_scale=1.0):
    """Render val_arc.sp for one arc and its points; `positive`: the output follows the input;
    svt_twin: simulate an lvt cell's standard-Vt twin (in TWIN_WINDOW times the windows).

    netlist: (file, ports, output) of another subcircuit named `cell_name` to simulate (a kit cell),
    instead of our cell's reference netlist; window_of: the cell of ours whose measured drive sets the
    windows and steps (default `cell_name`), its settling part times window_scale."""
    th = Thresholds.from_header(header)
    if (th.slew_lower_rise, th.slew_upper_rise) != (th.slew_lower_fall, th.slew_upper_fall):
        raise PartivoltError("val_arc.sp uses one ramp for both edges: the header's rise and fall "
                             "slew thresholds must agree")
    vdd = corner.vdd
    edge_a = "rise" if positive else "fall"     # output edge after the input rises
    edge_b = "fall" if positive else "rise"
    out_a, lo_a, hi_a = _edge_levels(th, vdd, positive)
    out_b, lo_b, hi_b = _edge_levels(th, vdd, not positive)
    file, ports, output = netlist if netlist is not None else (None, None, None)
    values = deck_values(kit, corner, cell_name, folder, svt_twin, netlist=file, ports=ports, output=output)
    rule = window_rule(drive.measure(kit, corner), window_of or cell_name, related_pin)
    scale = window_scale * (TWIN_WINDOW if svt_twin else 1.0)
    if scale != 1.0:
        rule.update(settle_base=scale * rule["settle_base"], settle_r=scale * rule["settle_r"])
    values.update(rule)
    values.update(
        related_pin=related_pin, side_sources=side_sources(side, vdd), side_text=side_text(side),
        ramp_per_slew=header.slew_derate / (th.slew_upper_rise - th.slew_lower_rise),
        in_pct=100 * th.input_rise, out_pct=100 * th.output_rise,
        lower_pct=100 * th.slew_lower_rise, upper_pct=100 * th.slew_upper_rise,
        slews=" ".join(f"{1e-9 * s:.9g}" for s, _ in points),
        loads=" ".join(f"{1e-12 * c:.9g}" for _, c in points),
        vin_r=th.input_rise * vdd, vin_f=th.input_fall * vdd,
        edge_a=edge_a, vout_a=out_a, vlo_a=lo_a, vhi_a=hi_a,
        edge_b=edge_b, vout_b=out_b, vlo_b=lo_b, vhi_b=hi_b)
    deck = folder / f"val_arc_{cell_name}_{related_pin}{'_svt_twin' if svt_twin else ''}.sp"
    deck.write_text(render("val_arc.sp", **values))
    return deck


MEASURES = ("vo0", "vo1", "vo2", "tin_r", "tin_f", "tout_a", "tlo_a", "thi_a", "tout_b", "tlo_b", "thi_b")


def read_run(run, npoints, positive, derate, vdd):
    """Delay and transition (ns) of each output edge, and the output levels, from the log."""
    got = {m: [] for m in MEASURES}
    for name, value in run.measures():
        if name in got:
            got[name].append(value)
    for m, vals in got.items():
        if len(vals) != npoints:
            raise SimulationError(f"{run.deck}: measure {m} found {len(vals)} times for {npoints} points")
    g = {m: np.array(v) for m, v in got.items()}
    a = {"delay": 1e9 * (g["tout_a"] - g["tin_r"]), "slew": 1e9 * np.abs(g["thi_a"] - g["tlo_a"]) / derate}
    b = {"delay": 1e9 * (g["tout_b"] - g["tin_f"]), "slew": 1e9 * np.abs(g["thi_b"] - g["tlo_b"]) / derate}
    # the output must rest within SETTLE_TOL of a rail before each edge and at the end
    rest = np.concatenate([g["vo0"], g["vo1"], g["vo2"]])
    if np.any(np.minimum(np.abs(rest), np.abs(rest - vdd)) > SETTLE_TOL * vdd):
        raise SimulationError(f"{run.deck}: the output did not settle at a rail before an edge: {rest}")
    out = {"rise": a, "fall": b} if positive else {"rise": b, "fall": a}
    out["rise"]["in_edge"] = "rise" if positive else "fall"
    out["fall"]["in_edge"] = "fall" if positive else "rise"
    out["dv_for_rising_input"] = g["vo1"] - g["vo0"]   # V, sign is the simulated unateness
    return out


def simulate_arc(kit, corner, header, cell_name, related_pin, side, positive, points, folder, svt_twin=False,
                 netlist=None, window_of=None, window_scale=1.0):
    """Simulate every point of one arc in one ngspice process (svt_twin: the lvt cell's twin;
    netlist, window_of, window_scale: another subcircuit, as write_deck takes them).

    Returns
    -------
    dict
        'rise'/'fall' (output edge): {'delay': ns array, 'slew': ns array, 'in_edge'},
        'dv_for_rising_input': output change (V) when the input rises, a point each.
    """
    folder.mkdir(parents=True, exist_ok=True)
    deck = write_deck(kit, corner, header, cell_name, related_pin, side, positive, points, folder, svt_twin,
                      netlist=netlist, window_of=window_of, window_scale=window_scale)
    return read_run(ngspice.run(deck), len(points), positive, header.slew_derate, corner.vdd)


def sta_arc(lib, cell_name, related_pin, out_pin, side, points, workdir=None):
    """OpenSTA's delay and transition at the points (see partivolt.checks.sta.arc_timing)."""
    return sta.arc_timing(lib, cell_name, related_pin, out_pin, points, side, workdir=workdir)


def joined(a, b):
    """Two simulate_arc results (or OpenSTA arc_timing results) as one, a's points first."""
    out = {}
    for key, v in a.items():
        if key in ("rise", "fall"):
            if key in b:
                out[key] = {"in_edge": v["in_edge"],
                            **{k: np.concatenate([np.asarray(v[k]), np.asarray(b[key][k])]) for k in ("delay", "slew")}}
        else:
            out[key] = np.concatenate([np.asarray(v), np.asarray(b[key])])
    return out


def first(result, n):
    """The first n points of a simulate_arc or arc_timing result."""
    return {key: ({"in_edge": v["in_edge"], "delay": np.asarray(v["delay"])[:n], "slew": np.asarray(v["slew"])[:n]}
                  if key in ("rise", "fall") else np.asarray(v)[:n]) for key, v in result.items()}


ENTRY_OF = {("rise", "delay"): "cell_rise", ("fall", "delay"): "cell_fall",
            ("rise", "slew"): "rise_transition", ("fall", "slew"): "fall_transition"}


def compare(sta_result, sim_result, points):
    """Worst error of OpenSTA against simulation, per Liberty entry type.

    Output edges are matched (OpenSTA's output fall against the simulated output fall, ...).
    A wrong timing_sense pairs them with the other input edge in OpenSTA; at equal input slews
    the values still match, so that fault is the sense figure's to catch (logic.check_sense).
    An output edge the Liberty leaves out (OpenSTA has no arc for it) has no figure; a Liberty with
    no edge of the arc is an error.

    Returns
    -------
    dict
        entry name -> Verdict (bounds.worst_timing).
    """
    where = [f"({s:.4g} ns, {c:.4g} pF)" for s, c in points]
    out = {}
    if not sta_result:
        raise PartivoltError("OpenSTA has no arc for either output edge")
    for (edge, kind), entry in ENTRY_OF.items():
        if edge not in sta_result:
            continue
        out[entry] = worst_timing(sta_result[edge][kind], sim_result[edge][kind], where=where)
    return out

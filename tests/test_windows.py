"""Stimulus that fits the corner: windows and steps from the circuit, and every measure's settle proof.

At the slowest corner (ss_n40C_1v60, RC max) and the two fast ones (ff_n40C_1v95 has the fastest
edge, so the smallest step; ff_100C_1v95 the shortest window; both RC min) the bus full run settles
in its window (both patterns), INV_X1 settles at its slowest characterisation point, the held-out
deck and the path settle. A window just too short fails through the same check, naming the deck;
one just long enough passes. The wire models are the committed per-corner bus cases
(tests/cases/bus4_met1_<corner>.toml, RC max at ss, RC min at ff), not the nominal one scaled.
"""
import dataclasses
import re

import numpy as np
import pytest

from partivolt import wrtp
from partivolt.char import cells, drive, nldm
from partivolt.errors import SimulationError
from partivolt import measure
from partivolt.measure import Thresholds
from partivolt.sim.ngspice import Run, run
from partivolt.unmet import at, check_figure, check_past_limit, record
from partivolt.validate import heldout, path
from partivolt.wire import case
from partivolt.workdirs import run_dir
from partivolt.wrtp import accuracy, patterns
from partivolt.wrtp.full import full_run, setup

SLOWEST = "ss_n40C_1v60"
FAST = ("ff_n40C_1v95", "ff_100C_1v95")
NOMINAL = "tt_025C_1v80"


def _model(corner):
    return case.read(case.case_paths(corner)[0])[0]


def _why(error):
    """The error's message with folders cut off (for the report)."""
    return re.sub(r"/\S*/", "", str(error)).strip()[:200]


# --- every bound pinned to the specification's value ----------------------------------------------------

def test_bounds_pinned():
    assert accuracy.SETTLE_TOL == 0.005          # bus: far ends and receivers within 0.5 % of VDD
    assert nldm.SETTLE_TOL == 0.005              # characterisation (vend_a / vend_b)
    assert heldout.SETTLE_TOL == 0.01            # held-out validation (vo0..vo2, 1 %)
    assert drive.DRIVE_TOL is nldm.SETTLE_TOL is accuracy.SETTLE_TOL is measure.SETTLE_TOL   # one bound
    assert patterns.WINDOW_MARGIN == 1.1 and nldm.SETTLE_MARGIN == 1.25 and heldout.SETTLE_MARGIN == 1.25
    assert patterns.STEPS_PER_EDGE == 12 and heldout.STEPS_PER_EDGE == 20


# --- the drive the windows follow -------------------------------------------------------------

def test_drive_orders_the_corners(kit, spec):
    """INV_X1's settling resistance at the slowest corner is above both fast corners' and the
    nominal's; every arc has two edges with a positive resistance and intrinsic time."""
    d = {n: drive.measure(kit, spec.corner(n)) for n in (SLOWEST, NOMINAL) + FAST}
    for x in d.values():
        assert set(x.edges) == {(c.name, a.related_pin) for c in cells.CELLS.values() for a in c.arcs}
        for pair in x.edges.values():
            assert set(pair) == {"rise", "fall"}
            assert all(e.r_settle > 0 and e.t0 > 0 and e.tr_per_f > 0 for e in pair.values())
        assert all(c > 0 for c in x.c_in.values())
    r = {n: x.slowest("INV_X1").r_settle for n, x in d.items()}
    assert r[SLOWEST] > r[NOMINAL] > max(r[f] for f in FAST)


def test_window_and_step_follow_the_corner(kit, spec):
    """The slowest corner gets the longest window and a coarser step than the fastest edge's corner."""
    stim = {n: setup(kit, spec, spec.corner(n), _model(spec.corner(n)), "single")[1]
            for n in (SLOWEST, NOMINAL) + FAST}
    assert stim[SLOWEST].window > stim[NOMINAL].window > max(stim[f].window for f in FAST)
    assert stim[SLOWEST].step > stim[NOMINAL].step > min(stim[f].step for f in FAST)
    for s in stim.values():
        assert s.grid()[-1] == pytest.approx(s.tstop) and np.all(np.diff(s.grid()) <= s.step * (1 + 1e-9))


# --- the bus full run at the slowest and the fast corners --------------------------------------

@pytest.mark.parametrize("name", (SLOWEST,) + FAST)
@pytest.mark.parametrize("pattern", wrtp.PATTERNS)
def test_bus_full_run_settles(kit, spec, name, pattern):
    """Every line and edge: the settle proof passes and delay, slew or glitch is measured."""
    corner = spec.corner(name)
    w = wrtp.full_run(kit, spec, corner, _model(corner), pattern, run_dir(name, "windows", "full", pattern))
    th = Thresholds.from_header(kit.liberty_header(corner.reference_liberty))
    worst = 0.0
    for k in range(1, w.far.shape[0] + 1):
        for edge in accuracy.EDGES:
            got = accuracy.measure_line(w, k, edge, corner.vdd, th)       # raises unless settled
            assert set(got) == ({"glitch"} if w.pattern.signs[k - 1] == 0 else {"delay", "slew"})
            worst = max(worst, *(abs(v) for v in accuracy.settle_residuals(w, k, edge, corner.vdd).values()))
    bound = accuracy.SETTLE_TOL * corner.vdd
    check_figure(at(corner, f"windows.bus.{pattern}.settled"), worst <= bound,
                 f"worst far end / receiver {1e3 * worst:.2f} mV from its rail, window {w.stimulus.window * 1e9:.3f} ns, "
                 f"step {w.stimulus.step * 1e12:.2f} ps", f"{1e3 * bound:.1f} mV")


def _full_with_window(kit, spec, corner, model, pattern, window, folder):
    """A full run of `pattern` with the corner's stimulus but the given window (s)."""
    return full_run(kit, spec, corner, model, pattern, folder, window=window)


def _last_unsettled(w, vdd):
    """s after the first input edge: the last grid time any far end or receiver output of any line is
    more than SETTLE_TOL from its rail at the end of the first window."""
    t1 = w.stimulus.t_fall
    inside = (w.t >= w.stimulus.t_rise) & (w.t < t1)
    last = 0.0
    for x in list(w.far) + list(w.vout):
        final = np.interp(t1 - w.stimulus.step, w.t, x)
        rail = vdd if final > vdd / 2 else 0.0
        off = np.nonzero(np.abs(x[inside] - rail) > accuracy.SETTLE_TOL * vdd)[0]
        if len(off):
            last = max(last, w.t[inside][off[-1]] - w.stimulus.t_rise)
    return last


def test_bus_window_just_too_short_fails_naming_the_deck(kit, spec):
    """At nominal, 'opposite': from the real run, the last time anything is still unsettled after the
    rising edge; a window ending one step before it fails the settle proof (naming bus_full.sp),
    one ending three steps after it passes."""
    corner = spec.corner(NOMINAL)
    model = _model(corner)
    th = Thresholds.from_header(kit.liberty_header(corner.reference_liberty))
    folder = run_dir(NOMINAL, "windows", "short")
    ref = wrtp.full_run(kit, spec, corner, model, "opposite", folder / "ref")
    last = _last_unsettled(ref, corner.vdd)
    step = ref.stimulus.step
    assert 0 < last < ref.stimulus.window
    short = _full_with_window(kit, spec, corner, model, "opposite", last, folder / "short")
    with pytest.raises(SimulationError, match=r"bus_full\.sp: .*not settled") as e:
        for k in range(1, model.lines + 1):
            accuracy.measure_line(short, k, "rise", corner.vdd, th)
    check_past_limit("windows.bus.window_too_short", True, _why(e.value),
                     f"within {100 * accuracy.SETTLE_TOL:g} % of VDD at the end of a {last * 1e9:.3f} ns window")
    enough = _full_with_window(kit, spec, corner, model, "opposite", last + 4 * step, folder / "enough")
    for k in range(1, model.lines + 1):
        accuracy.measure_line(enough, k, "rise", corner.vdd, th)
    record("windows.bus.window_just_enough", True, f"window {(last + 4 * step) * 1e9:.3f} ns settles",
           f"{100 * accuracy.SETTLE_TOL:g} % of VDD", kind="inside")
    print(f"\nnominal 'opposite': last unsettled {last * 1e9:.3f} ns after the edge; the window is "
          f"{ref.stimulus.window * 1e9:.3f} ns ({ref.stimulus.window / last:.2f} x)")


@pytest.mark.parametrize("off, ok", [(0.995, True), (1.005, False)])
def test_settle_proof_tolerance_both_sides(kit, spec, off, ok):
    """The bus's settle gate on a real run: a quiet far end moved to just inside / just past
    SETTLE_TOL of VDD from its rest level at the end of the window."""
    corner = spec.corner(NOMINAL)
    w = wrtp.full_run(kit, spec, corner, _model(corner), "single", run_dir(NOMINAL, "windows", "tol"))
    k = w.pattern.quiet()[-1]
    now = accuracy.settle_residuals(w, k, "rise", corner.vdd)["far"]
    v = w.v.copy()
    shift = -off * accuracy.SETTLE_TOL * corner.vdd - now
    v[k - 1, -1] = v[k - 1, -1] + shift * (w.t >= w.stimulus.t_rise)
    moved = dataclasses.replace(w, v=v)
    value = f"{1e3 * off * accuracy.SETTLE_TOL * corner.vdd:.3f} mV below the rest level"
    bound = f"{1e3 * accuracy.SETTLE_TOL * corner.vdd:.3f} mV"
    if ok:
        res = accuracy.settle_proof(moved, k, "rise", corner.vdd)
        assert res["far"] == pytest.approx(-off * accuracy.SETTLE_TOL * corner.vdd)
        record("windows.bus.settle_tolerance", True, value, bound, kind="inside")
    else:
        with pytest.raises(SimulationError, match=r"bus_full\.sp: .*quiet line back to its rest level") as e:
            accuracy.settle_proof(moved, k, "rise", corner.vdd)
        check_past_limit("windows.bus.settle_tolerance", True, f"{value}: {_why(e.value)}", bound)


# --- characterisation, held-out, path -----------------------------------------------------------

def _inv_point(kit, corner, folder, slew, load, **window):
    header = kit.liberty_header(corner.reference_liberty)
    th = Thresholds.from_header(header)
    c = cells.cell("INV_X1")
    deck = nldm.write_arc_deck(kit, corner, c, c.arcs[0], [slew], [load], th, header.slew_derate, folder, **window)
    r = run(deck)
    return r, nldm.read_arc(r, c, c.arcs[0], [slew], [load], corner.vdd, header.slew_derate)


@pytest.mark.parametrize("name", (SLOWEST,) + FAST)
def test_characterisation_slowest_point_settles(kit, spec, name):
    corner = spec.corner(name)
    slew, load = max(spec.characterisation["slews"]), max(spec.characterisation["loads"])
    r, (tables, c_rise, c_fall) = _inv_point(kit, corner, run_dir(name, "windows", "char"), slew, load)
    assert all(np.all(v > 0) for v in tables.values()) and c_rise > 0 and c_fall > 0
    vend = dict(r.measures())
    off = max(abs(vend["vend_a"]), abs(vend["vend_b"] - corner.vdd))     # INV: a falls, b rises
    check_figure(at(corner, "windows.char.INV_X1.slowest_point.settled"), off <= nldm.SETTLE_TOL * corner.vdd,
                 f"{1e3 * off:.2f} mV from the rail at {slew} ns, {load} pF",
                 f"{1e3 * nldm.SETTLE_TOL * corner.vdd:.1f} mV")


@pytest.mark.parametrize("factor, ok", [(0.9, False), (1.1, True)])
def test_characterisation_window_at_the_drive_prediction(kit, spec, factor, ok):
    """At the slowest corner, INV_X1 with the fastest input into the largest load: a half window of
    the ramps plus 0.9 x the settling time the drive measurement predicts fails, naming the deck;
    1.1 x passes (the prediction is exact for a lumped load)."""
    corner = spec.corner(SLOWEST)
    e = drive.measure(kit, corner).slowest("INV_X1")
    window = dict(settle_base=factor * e.t0, settle_r=factor * e.r_settle * np.log(1 / nldm.SETTLE_TOL))
    slew, load = min(spec.characterisation["slews"]), max(spec.characterisation["loads"])
    folder = run_dir(SLOWEST, "windows", f"char_x{factor:g}")
    measured = f"{factor:g} x the predicted {e.settle(load * 1e-12) * 1e9:.3f} ns"
    bound = f"within {100 * nldm.SETTLE_TOL:g} % of VDD of the rail before the next edge"
    if ok:
        _inv_point(kit, corner, folder, slew, load, **window)
        record("windows.char.window_at_prediction", True, measured, bound, kind="inside")
    else:
        with pytest.raises(SimulationError, match=r"char_INV_X1_A\.sp: Y did not settle") as err:
            _inv_point(kit, corner, folder, slew, load, **window)
        check_past_limit("windows.char.window_at_prediction", True, f"{measured}: {_why(err.value)}", bound)


def test_held_out_deck_settles_at_the_slowest_corner(kit, spec):
    """val_arc.sp at the slowest corner, INV_X1 and NAND2_X1 B (the slowest arc) at the grid's
    extremes: read_run's settle check (1 %) passes and gives a delay at every point."""
    corner = spec.corner(SLOWEST)
    header = kit.liberty_header(corner.reference_liberty)
    s, c = spec.characterisation["slews"], spec.characterisation["loads"]
    points = [(max(s), max(c)), (min(s), max(c)), (max(s), min(c)), (min(s), min(c))]
    for cell_name, pin, side in (("INV_X1", "A", {}), ("NAND2_X1", "B", {"A": 1})):
        got = heldout.simulate_arc(kit, corner, header, cell_name, pin, side, False, points,
                                   run_dir(SLOWEST, "windows", "heldout", cell_name))
        assert np.all(np.isfinite(got["rise"]["delay"])) and np.all(got["fall"]["slew"] > 0)
        assert np.all(got["dv_for_rising_input"] < -0.98 * corner.vdd)      # both arcs invert, settled


def test_held_out_settle_check_both_sides(kit, spec, tmp_path):
    """The held-out settle gate: an output at rest just inside / just past 1 % of VDD."""
    vdd = spec.corner(NOMINAL).vdd
    for off, ok in ((0.995, True), (1.005, False)):
        level = off * heldout.SETTLE_TOL * vdd
        values = dict(vo0=vdd - level, vo1=level, vo2=vdd, tin_r=1e-10, tin_f=2e-9, tout_a=1.2e-10,
                      tlo_a=1.3e-10, thi_a=1.1e-10, tout_b=2.02e-9, tlo_b=2.01e-9, thi_b=2.03e-9)
        fake = Run(deck=tmp_path / "val_arc_fake.sp", log="\n".join(f"{k} = {v!r}" for k, v in values.items()), raw=None)
        measured, bound = f"{1e3 * level:.3f} mV from a rail", f"{1e3 * heldout.SETTLE_TOL * vdd:.1f} mV"
        if ok:
            assert heldout.read_run(fake, 1, False, 1.0, vdd)["fall"]["delay"][0] == pytest.approx(0.02)
            record("windows.heldout.settle_tolerance", True, measured, bound, kind="inside")
        else:
            with pytest.raises(SimulationError, match=r"val_arc_fake\.sp: the output did not settle"):
                heldout.read_run(fake, 1, False, 1.0, vdd)
            check_past_limit("windows.heldout.settle_tolerance", True, measured, bound)


def test_path_settles_at_the_slowest_corner(kit, spec):
    corner = spec.corner(SLOWEST)
    got = path.simulate(kit, spec, corner, _model(corner), run_dir(SLOWEST, "windows", "path"))
    assert 0 < got["min"] <= got["max"]

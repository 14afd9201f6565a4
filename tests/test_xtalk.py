"""Crosstalk-aware timing of the bus path (issue 9, items 1-3; issue 31; docs/crosstalk.md).

The reference: the path at transistor level with every other line quiet high, quiet low, switching
the same way or opposite, aligned as the SDC implies; SPICE max / min over those cases and both
edges. OpenSTA reads a max and a min SPEF whose coupling caps are scaled by factors solved on
calibration buses of other lengths, and its max and min must lie within 10 % of SPICE's.

Outside that claim (issue 31): with the aggressors' edges offset from the victim's, the path leaves
OpenSTA's range. The window study's extremes (every corner) and case c-xtalk-1's offset rows show by
how much; those figures stand on the unmet list. OpenSTA has no timing windows, and the SDC gives
every input the same arrival, so the design as constrained admits the aligned case only.
"""
import re
import tomllib

import numpy as np
import pytest

from partivolt import REPO_DIR
from partivolt.acceptance import PATH_REL
from partivolt.checks import sta
from partivolt.unmet import at, check_figure, check_past_limit, record
from partivolt.validate import path, xtalk

from conftest import SPEC, only_nominal, views_left_out

KINDS = ("max", "min")


@pytest.fixture(scope="session")
def xt_ref(kit, spec, corner, bus_model, timed, tmp_path_factory):
    """SPICE's cases, max and min over the edges the Liberty times (conftest: timed; every edge where
    it times none)."""
    return xtalk.reference(kit, spec, corner, bus_model, tmp_path_factory.mktemp(f"xtalk_ref-{corner.name}"),
                           edges=timed or path.EDGES)


@pytest.fixture(scope="session")
def xt_factors(kit, liberty, spec, corner, bus_model, timed, tmp_path_factory):
    """The coupling factors; None where the Liberty times no edge of the path (OpenSTA finds no path to
    calibrate: the corner's views are left out, conftest.views_left_out)."""
    if not timed:
        return None
    return xtalk.factors(kit, liberty, spec, corner, bus_model, tmp_path_factory.mktemp(f"xtalk_cal-{corner.name}"))


@pytest.fixture(scope="session")
def xt_checked(liberty, spec, corner, bus_model, xt_factors, tmp_path_factory):
    """(Timer, {'max': spef, 'min': spef}, OpenSTA's arrivals with -max and -min SPEFs); None where the
    Liberty times no edge of the path."""
    if xt_factors is None:
        return None
    timer, spefs = xtalk.checked_spefs(liberty, spec, corner, bus_model, xt_factors,
                                       tmp_path_factory.mktemp(f"xtalk_chk-{corner.name}"))
    return timer, spefs, timer.arrivals(spefs["max"], spefs["min"])


@pytest.fixture(scope="session")
def xt_limits(liberty, xt_checked, tmp_path_factory):
    """{kind: Verdict} of the path's limits and tables with each factored SPEF (validate.path.limits);
    None where the Liberty times no edge of the path."""
    if xt_checked is None:
        return None
    timer, spefs, _ = xt_checked
    folder = tmp_path_factory.mktemp("limits")
    return {kind: path.limits(liberty, timer.views, spefs[kind], folder / kind) for kind in KINDS}


def no_path(corner, judged, not_signed_off, xt_ref):
    """The check of a corner whose Liberty times no edge of the path: its views row listed, with
    SPICE's extremes over every edge as the measured value."""
    return views_left_out(corner, judged, f"{not_signed_off}; SPICE over every edge: max {xt_ref.max * 1e3:.1f} ps "
                          f"({xt_ref.max_at}), min {xt_ref.min * 1e3:.1f} ps ({xt_ref.min_at}); OpenSTA times no path")


def _calibration(f):
    return "; ".join(f"{length:g} um: k_max {c['max']:.3f}, k_min {c['min']:.3f}"
                     for length, c in f["calibration"].items())


@pytest.mark.parametrize("kind", KINDS)
def test_path_inside_its_tables_and_limits(xt_limits, xt_checked, xt_ref, judged, not_signed_off, corner, kind):
    """No pin past its max_capacitance or max_transition (OpenSTA report_check_types) and every cell
    of the path with its slew and load inside its tables, with each SPEF, at every corner."""
    if xt_limits is None:
        return no_path(corner, judged, not_signed_off, xt_ref)
    v = xt_limits[kind]
    check_figure(at(corner, f"path.limits.{kind}"), v.ok, f"driver {xt_checked[0].views.design.driver}: {v.measured}",
                 v.bound)


def every_edge(ref, kind):
    """(ns, 'case/edge') of SPICE's slowest ('max') or fastest ('min') aligned path over every edge of
    the victim input (path.EDGES), whatever the Liberty times."""
    delays = [(getattr(d, e), f"{d.case}/{e}") for d in ref.cases.values() for e in path.EDGES]
    return (max if kind == "max" else min)(delays)


@pytest.mark.parametrize("kind", KINDS)
def test_opensta_within_spice_with_crosstalk(xt_ref, xt_factors, xt_checked, xt_limits, judged, timed, corner, kind):
    """The gate: OpenSTA's max (min) over the design with the factored max (min) SPEF against SPICE's
    slowest (fastest) aligned path over every edge of the victim input; a delay computed past the end
    of a table (xt_limits) is not met, however close. A corner whose Liberty does not time every edge
    is not signed off: its views are left out (job.views_id, tests/test_path.py) and what OpenSTA
    gives there against every edge is that row's measured value."""
    from partivolt import job
    ref, where = every_edge(xt_ref, kind)
    if xt_checked is None:
        return no_path(corner, judged, "the Liberty times no edge of the path", xt_ref)
    model = xt_checked[2][kind]
    err = path.relative_error(model, ref)
    if list(timed) != list(path.EDGES):
        check_figure(at(corner, job.views_id(judged.grid)), False,
                     f"OpenSTA {kind} {model * 1e3:.1f} ps on {' and '.join(timed)} only; SPICE {kind} over every "
                     f"edge {ref * 1e3:.1f} ps ({where}), {err * 100:+.2f} %", "the path timed on every edge")
        return
    assert (ref, where) == (getattr(xt_ref, kind), getattr(xt_ref, kind + "_at"))
    inside = xt_limits[kind].ok
    check_figure(at(corner, f"path.xtalk.{kind}"), path.within(model, ref) and inside,
                 f"OpenSTA {model * 1e3:.1f} ps (k_{kind} {xt_factors[kind]:.3f}), SPICE {ref * 1e3:.1f} ps "
                 f"({where}), {err * 100:+.2f} %; calibration {_calibration(xt_factors)}"
                 + ("" if inside else f"; past its tables: {xt_limits[kind].measured}"),
                 "10 %, inside the tables")


LIMITS_IN_COPY = """
import json, sys
from pathlib import Path
from partivolt import spec as spec_mod
from partivolt.validate.path import limits, write_views
from partivolt.views import spef
from partivolt.wire import case
lib, k, corner_name, out = sys.argv[1], float(sys.argv[2]), sys.argv[3], Path(sys.argv[4])
spec = spec_mod.load()
corner = spec.corner(corner_name)
model = case.read(case.case_paths(corner)[0])[0]
views = write_views(spec, corner, model, Path(lib).stem, out)
v = limits(lib, views, spef.write(views.design, model, corner, spec, out / "max.spef", coupling_scale=k,
                                  scale_note="for the max analysis"), out / "sta")
print(json.dumps({"driver": views.design.driver, "ok": v.ok, "measured": v.measured}))
"""


def test_planted_inv_x1_driver_is_caught(liberty, xt_factors, xt_limits, xt_ref, judged, not_signed_off, corner,
                                         tmp_path):
    """tests/faults/path_driver_inv_x1.patch on a copy of the code: the path driven by INV_X1 again must
    fail path.limits.max through the same check, where the clean run passes it (the real pipeline
    from the copy: spec, views, the factored max SPEF, OpenSTA). Where the corner's Liberty times no
    edge of the path there is no clean run to hold it against: the corner's views row is asserted."""
    if xt_limits is None:
        return no_path(corner, judged, not_signed_off, xt_ref)
    import patched
    name = "path_driver_inv_x1.patch"
    patched.names(name, "path.limits.max")
    copy = patched.copy_with(name, tmp_path / "copy")
    got = patched.run_in(copy, LIMITS_IN_COPY, liberty, xt_factors["max"], corner.name, tmp_path / "views")
    assert got["driver"] == "INV_X1" and xt_limits["max"].ok
    check_past_limit(at(corner, "path.limits.max.fault.path_driver_inv_x1"), not got["ok"], got["measured"],
                     "no violator, no extrapolation")


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("side", [1, -1])
def test_gate_just_past_both_sides(xt_ref, corner, kind, side):
    """At the measured SPICE value: 9.99 % off passes and 10.01 % off fails, too slow and too fast."""
    ref = getattr(xt_ref, kind)
    name = f"path.xtalk.{kind}.limit.{'slow' if side > 0 else 'fast'}"
    inside = ref * (1 + side * (PATH_REL - 1e-4))
    assert path.within(inside, ref)
    record(at(corner, name + ".inside"), True, f"{side * 9.99:+.2f} % of {ref * 1e3:.1f} ps", "10 %", "inside")
    check_past_limit(at(corner, name), not path.within(ref * (1 + side * (PATH_REL + 1e-4)), ref),
                     f"{side * 10.01:+.2f} % of {ref * 1e3:.1f} ps", "10 %")


def test_min_spef_for_max_analysis_fails(xt_ref, xt_checked, judged, not_signed_off, corner):
    """The min SPEF handed to the max analysis (read with -max) must fail the max gate."""
    if xt_checked is None:
        return no_path(corner, judged, not_signed_off, xt_ref)
    timer, spefs, _ = xt_checked
    wrong = timer.arrivals(spefs["min"], spefs["min"])["max"]
    err = path.relative_error(wrong, xt_ref.max)
    check_past_limit(at(corner, "path.xtalk.fault.min_spef_for_max"), not path.within(wrong, xt_ref.max),
                     f"OpenSTA max {wrong * 1e3:.1f} ps with the min SPEF, SPICE max {xt_ref.max * 1e3:.1f} ps, "
                     f"{err * 100:+.2f} %", "10 %")


def test_opensta_delay_moves_with_the_factor(xt_ref, xt_factors, xt_checked, judged, not_signed_off, corner):
    """A factor the timer ignores (as -coupling_reduction_factor is for k > 0) must show: the max
    arrival at k_max and at k = 1 differ by more than the gate's 10 %, and grow with k."""
    if xt_checked is None:
        return no_path(corner, judged, not_signed_off, xt_ref)
    timer = xt_checked[0]
    got = [timer.arrivals(timer.spef(k, f"move_{i}.spef"))["max"] for i, k in enumerate((0.0, 1.0, xt_factors["max"]))]
    assert got[0] < got[1] < got[2]
    assert not path.within(got[2], got[1])


def test_each_spef_annotates_every_driver(liberty, xt_checked, xt_ref, judged, not_signed_off, corner, tmp_path):
    if xt_checked is None:
        return no_path(corner, judged, not_signed_off, xt_ref)
    timer, spefs, _ = xt_checked
    v = timer.views
    for kind, f in spefs.items():
        log = sta.read_check([liberty], v.verilog, v.design.top, f, v.sdc, workdir=tmp_path / kind)
        assert sta.annotation_counts(log) == (0, 0)


def test_spef_header_names_its_factor(xt_factors, xt_checked, xt_ref, judged, not_signed_off, corner):
    if xt_checked is None:
        return no_path(corner, judged, not_signed_off, xt_ref)
    for kind, f in xt_checked[1].items():
        m = re.search(r"^// coupling caps scaled by k = (\S+) for the (max|min) analysis", f.read_text(), re.M)
        assert m and m.group(2) == kind
        assert float(m.group(1)) == pytest.approx(xt_factors[kind], rel=1e-5)


def test_calibration_buses_are_not_the_checked_path(xt_factors, bus_model, xt_ref, judged, not_signed_off, corner):
    if xt_factors is None:
        return no_path(corner, judged, not_signed_off, xt_ref)
    assert bus_model.length not in xt_factors["calibration"]
    assert sorted(xt_factors["calibration"]) == sorted(xtalk.CALIBRATION_LENGTHS)


def test_reference_cases_and_extremes(xt_ref, timed, corner):
    """SPICE max / min are the extremes over the four cases and the edges the Liberty times (both,
    unless the judge left a path cell's table out); the grounded run is a diagnostic elsewhere
    (tests/test_path.py). Records every case as a figure of the report."""
    delays = {f"{c}/{e}": getattr(d, e) for c, d in xt_ref.cases.items() for e in ("in_rise", "in_fall")}
    compared = {k: v for k, v in delays.items() if k.split("/")[1] in (timed or path.EDGES)}
    assert set(xt_ref.cases) == set(xtalk.CASES)
    assert xt_ref.max == max(compared.values()) and compared[xt_ref.max_at] == xt_ref.max
    assert xt_ref.min == min(compared.values()) and compared[xt_ref.min_at] == xt_ref.min
    for name, d in delays.items():
        record(at(corner, f"path.xtalk.case.{name}"), True, f"{d * 1e3:.1f} ps", "reference", "inside")


def test_window_study(xt_ref, corner):
    """Every offset of the window is run for both switching cases, the aligned run agrees with the
    offset-0 run of the same deck, and a helping aggressor that comes late helps less than an aligned
    one (the victim's edge is under way when the aggressor's arrives). Where in the span it helps most
    depends on the corner's edges (INV_X4 drivers: -100 ps at tt_025C_1v80, earlier than -200 ps at
    ss_100C_1v60), so no shape beyond that is asserted."""
    assert len(xt_ref.window) == len(xtalk.WINDOW_CASES) * xtalk.WINDOW_COUNT
    for case in xtalk.WINDOW_CASES:
        runs = sorted((d for d in xt_ref.window if d.case == case), key=lambda d: d.offset)
        zero = min(runs, key=lambda d: abs(d.offset))
        assert abs(zero.offset) < 1e-15
        assert zero.in_rise == pytest.approx(xt_ref.cases[case].in_rise, rel=1e-9)
        for d in runs:
            edges = ", ".join(f"{e} {getattr(d, e) * 1e3:.1f} ps" + (" FALSE PULSE" if d.false_pulse[e] else "")
                              for e in ("in_rise", "in_fall"))
            record(at(corner, f"path.xtalk.window.{case}.{d.offset * 1e12:+.0f}ps"), True, edges,
                   "bounded unless a false pulse", "inside")
    same = sorted((d for d in xt_ref.window if d.case == "same" and d.bounded), key=lambda d: d.offset)
    assert same[-1].offset > 0 and same[-1].in_rise > xt_ref.cases["same"].in_rise


@only_nominal
def test_false_pulse_detector(corner):
    """One clean edge crosses the 50 % level once; an edge with a pulse after it, three times."""
    t = np.linspace(0, 1, 1001)
    clean = np.clip((t - 0.2) * 10, 0, 1)
    pulsed = clean - ((t > 0.5) & (t < 0.6)) * 0.9
    assert xtalk.crossings(t, clean, 0.5, 0.0, 1.0) == 1
    assert xtalk.crossings(t, pulsed, 0.5, 0.0, 1.0) == 3


@only_nominal
def test_bisection_by_count(corner):
    """The solver finds a known root of an increasing function and refuses a target outside."""
    k = xtalk.bisect(lambda x: 2 * x + 1, 4.0)
    assert abs(k - 1.5) < (xtalk.FACTOR_BRACKET[1] - xtalk.FACTOR_BRACKET[0]) / 2 ** xtalk.FACTOR_STEPS
    with pytest.raises(ValueError):
        xtalk.bisect(lambda x: 2 * x + 1, 100.0)


# --- outside the claim: aggressors offset from the victim (issue 31) -----------------------------

CASE_FILE = REPO_DIR.parent / "shared" / "cases" / "c-xtalk-1" / "case.toml"
VICTIM_EDGE = {"rise": "in_rise", "fall": "in_fall"}       # the case's victim_in -> CaseDelay's edge
AGGRESSORS = {"with": "same", "against": "opposite"}        # the case's aggressors -> xtalk.CASES
# our deck against the case's transistor-level delay (its own independent decks, 0.5 ps step), and
# OpenSTA on our views against the case's figure (the main job's views): each 1 %
CASE_REL = 0.01
OUTSIDE_CLAIM = "10 % and a bound (max not below, min not above), for aligned inputs only"


def read_case(path=CASE_FILE):
    """The rows of case c-xtalk-1, each with its xtalk case, edge, offset (s) and OpenSTA kind;
    a missing or garbled file, an unknown word or a row without one OpenSTA figure is refused."""
    try:
        rows = tomllib.loads(path.read_text())["row"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as e:
        raise ValueError(f"{path.name}: no case rows: {e}") from None
    out = []
    for i, r in enumerate(rows):
        kinds = [k for k in KINDS if f"sta_{k}_ps" in r]
        try:
            if len(kinds) != 1:
                raise KeyError("one of sta_max_ps, sta_min_ps")
            out.append(dict(r, case=AGGRESSORS[r["aggressors"]], edge=VICTIM_EDGE[r["victim_in"]],
                            offset=float(r["offset_ps"]) * 1e-12, kind=kinds[0],
                            transistor_ps=float(r["transistor_ps"]), corner=str(r["corner"])))
        except (KeyError, TypeError, ValueError) as e:
            raise ValueError(f"{path.name}: row {i + 1}: bad or missing {e}") from None
    if not out:
        raise ValueError(f"{path.name}: no case rows")
    return out


def _case_corners():
    """The case's corners, for the parametrisation; an unreadable case gives the default corner,
    whose test then fails reading it (never a skip)."""
    try:
        return sorted({r["corner"] for r in read_case()})
    except ValueError:
        return [SPEC.default_corner]


def _derated(spec, kind):
    return float(spec.derate["late" if kind == "max" else "early"])


def bounds(sta_value, spice, kind):
    """OpenSTA's max (min) bounds the transistor-level delay: not below (above) it, and within 10 %."""
    sense = sta_value >= spice if kind == "max" else sta_value <= spice
    return sense and path.within(sta_value, spice)


def offset_figure_id(corner, row):
    return at(corner, f"xtalk_offset.{row['edge']}.{row['aggressors']}.{row['offset_ps']:+g}ps")


@pytest.mark.parametrize("corner", _case_corners(), indirect=True)
def test_case_c_xtalk_1_offset_aggressors(kit, spec, corner, bus_model, xt_checked, timed, tmp_path):
    """Case c-xtalk-1 (../shared/cases/c-xtalk-1/case.toml, issue 31): the path with the
    aggressors' edges at each row's offset, in one run of the crosstalk deck a corner. Our delay
    reproduces the row's within 1 %, OpenSTA's figure (factored SPEFs, the SDC's derates) the row's
    within 1 %. The aligned row (offset 0) passes the path gate (10 %, derates divided out as in
    path.xtalk); each offset row misses: OpenSTA's max is below the path, its min above it, outside
    10 %, figures on the unmet list. For a min row, OpenSTA's min with no coupling cap at all (k = 0)
    is recorded too: above the path, no factor that is a capacitance (k >= 0) reaches it."""
    rows = [r for r in read_case() if r["corner"] == corner.name]
    assert rows, f"case c-xtalk-1 has no row at {corner.name}"
    got = xtalk.offset_delays(kit, spec, corner, bus_model, tmp_path, [(r["case"], r["offset"]) for r in rows])
    timer, _, arrivals = xt_checked
    for r, d in zip(rows, got):
        kind, edge = r["kind"], r["edge"]
        assert (d.case, d.offset) == (r["case"], r["offset"])
        assert not d.false_pulse[edge], f"{r}: the path output crossed its 50 % level more than once"
        spice_ps, sta_ps = getattr(d, edge) * 1e3, arrivals[kind] * 1e3
        sta_derated = sta_ps * _derated(spec, kind)
        assert spice_ps == pytest.approx(r["transistor_ps"], rel=CASE_REL), f"{r}: our deck {spice_ps:.2f} ps"
        fid = offset_figure_id(corner, r)
        if edge not in timed:
            # the corner's Liberty leaves out a table this edge of the path runs through (listed as
            # left_out.*): OpenSTA times no path on it and bounds nothing there
            check_figure(fid, False, f"SPICE {spice_ps:.2f} ps ({d.case}/{edge}, aggressors {r['offset_ps']:+g} ps); "
                         f"OpenSTA times no path on {edge}: a stage's table is left out of the Liberty (unmet list)",
                         OUTSIDE_CLAIM)
            continue
        assert sta_derated == pytest.approx(r[f"sta_{kind}_ps"], rel=CASE_REL), f"{r}: OpenSTA {sta_derated:.1f} ps"
        err, err_derated = path.relative_error(sta_ps, spice_ps), path.relative_error(sta_derated, spice_ps)
        measured = (f"SPICE {spice_ps:.2f} ps ({d.case}/{edge}, aggressors {r['offset_ps']:+g} ps), OpenSTA {kind} "
                    f"{sta_ps:.1f} ps ({err * 100:+.1f} %; {sta_derated:.1f} ps with the derate, {err_derated * 100:+.1f} %)")
        if kind == "min":
            bare = timer.at(0.0, "min") * 1e3
            measured += f"; OpenSTA min with k = 0 (no coupling cap) {bare:.1f} ps"
            assert r["offset_ps"] == 0 or bare > spice_ps
        if r["offset_ps"] == 0:
            check_figure(fid, path.within(sta_ps, spice_ps), measured, "10 %")
        else:
            assert not bounds(sta_ps, spice_ps, kind) and not bounds(sta_derated, spice_ps, kind)
            assert not path.within(sta_ps, spice_ps)
            check_figure(fid, False, measured, OUTSIDE_CLAIM)
    print("\n" + "\n".join(f"{r['corner']} {r['edge']} {r['aggressors']} {r['offset_ps']:+g} ps: "
                           f"{getattr(d, r['edge']) * 1e3:.2f} ps" for r, d in zip(rows, got)))


@pytest.mark.parametrize("kind", KINDS)
def test_window_study_against_opensta(xt_ref, xt_checked, timed, corner, kind):
    """The window study (+-200 ps) against OpenSTA's max (min), derates divided out: the largest
    (least) delay of any offset, case and edge without a false pulse, and where a false pulse made a
    run's delay unbounded. The figure is met when OpenSTA's bounds every offset within 10 % and no
    run pulses; it is not, at any corner (unmet list): outside the claim, which is for aligned inputs.
    Only the edges the corner's Liberty times are compared (conftest `timed`)."""
    spice, where = xtalk.window_extreme(xt_ref.window, kind, timed or path.EDGES)
    pulses = xtalk.false_pulses(xt_ref.window)
    if xt_checked is None:      # the Liberty times no edge: nothing of OpenSTA bounds the window
        check_figure(at(corner, f"xtalk_window.{kind}"), False, f"SPICE {spice * 1e3:.1f} ps ({where}); OpenSTA "
                     f"times no path (the corner's views are left out)", OUTSIDE_CLAIM + ", no false pulse")
        return
    sta_value = xt_checked[2][kind]
    err = path.relative_error(sta_value, spice)
    measured = (f"SPICE {spice * 1e3:.1f} ps ({where}), OpenSTA {kind} {sta_value * 1e3:.1f} ps, {err * 100:+.1f} %; "
                + (f"false pulse at {', '.join(pulses)}" if pulses else "no false pulse"))
    check_figure(at(corner, f"xtalk_window.{kind}"), bounds(sta_value, spice, kind) and not pulses, measured,
                 OUTSIDE_CLAIM + ", no false pulse")


@only_nominal
def test_window_extremes_on_unequal_inputs(corner):
    """The window's max and min on two runs with unequal delays, in both orders, and a false pulse's
    edge left out of both."""
    a = xtalk.CaseDelay("same", -1e-10, 0.12, 0.20)
    b = xtalk.CaseDelay("opposite", 1e-10, 0.30, 0.60, {"in_fall": True})
    for runs in ([a, b], [b, a]):
        assert xtalk.window_extreme(runs, "max") == (0.30, "opposite/in_rise +100 ps")
        assert xtalk.window_extreme(runs, "min") == (0.12, "same/in_rise -100 ps")
        assert xtalk.false_pulses(runs) == ["opposite/in_fall +100 ps"]
    with pytest.raises(ValueError):
        xtalk.window_extreme([b], "median")


@only_nominal
def test_case_file_is_read_or_refused(corner, tmp_path):
    """The case's rows are read; a missing file, garbled TOML, an unknown aggressor word or a row
    without an OpenSTA figure is refused in one line, never skipped."""
    rows = read_case()
    assert rows and {r["kind"] for r in rows} == set(KINDS) and any(r["offset_ps"] == 0 for r in rows)
    good = CASE_FILE.read_text()
    bad = {"missing": None, "garbled": good.replace("[[row]]", "[[row]", 1),
           "word": good.replace('aggressors = "against"', 'aggressors = "across"', 1),
           "figure": re.sub(r"^sta_max_ps.*$", "", good, count=1, flags=re.M)}
    for name, text in bad.items():
        f = tmp_path / f"{name}.toml"
        if text is not None:
            f.write_text(text)
        with pytest.raises(ValueError):
            read_case(f)

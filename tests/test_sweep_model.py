"""Issue 7, the (V, T) model: interpolation, extrapolation flags, the held-out check, the crossover
and its confirmation, the temperature-insensitive supply, plots (partivolt.sweep.model, crossover,
plots; docs/sweep.md).

Simulated afresh on the spec's CI sample ([sweep.sample]: a few supplies and temperatures of the
full box, every driver at both lengths, its held-out count): one sweep process a path, then direct
runs (one deck a point) at the held-out points and at the crossover probes. The full box is the
command's job (`partivolt sweep`).
"""
import struct

import numpy as np
import pandas as pd
import pytest

from partivolt import spec as spec_mod
from partivolt.errors import PartivoltError
from partivolt.sweep import crossover as xo
from partivolt.sweep import model as sm
from partivolt.sweep import plots
from partivolt.validate.bounds import timing_allowance, worst_timing
from partivolt.unmet import check_figure, check_past_limit

SPEC = spec_mod.load()
SW = SPEC.sweep
NAMES = {float(um): name for name, um in SW["lengths"].items()}
S_VDD, S_T = SPEC.sweep_grid(sample=True)
KEYS = [(d, name, e) for d in SW["drivers"] for name in SW["lengths"] for e in ("rise", "fall")]
EPS = 1e-3      # fraction of a limit just inside / just past it


def _vid(v):
    """A supply in a figure id: 1.6 -> '1v60'."""
    return f"{v:.2f}".replace(".", "v")


# --- the sample, simulated once a module -------------------------------------------------------

@pytest.fixture(scope="module")
def sample(kit, spec, sweep_sample_runs, tmp_path_factory):
    """(paths by (driver, length um), the sample's sweep table, simulate(driver, length, points)); the
    sweep is conftest's, shared with tests/test_sweep_run.py."""
    from partivolt.sweep import path, run
    paths = {(p.driver, p.length_um): p for p in path.paths(spec)}
    runs = tmp_path_factory.mktemp("sweep-model")
    table = pd.concat([r.table for r in sweep_sample_runs], ignore_index=True)
    calls = iter(range(10 ** 6))

    def simulate(driver, length, points):
        return run.direct(kit, spec, paths[(driver, float(length))], points,
                          runs / f"direct{next(calls):03d}", box=(S_VDD, S_T))
    return paths, table, simulate


@pytest.fixture(scope="module")
def model(sample):
    return sm.fit(sample[1])


@pytest.fixture(scope="module")
def held(sample, spec):
    """The held-out points of the sample and their direct runs (every path)."""
    paths, _, simulate = sample
    points = sm.held_out_points(S_VDD, S_T, spec.sweep["sample"]["held_out_points"], spec.sweep["seed"])
    return points, pd.concat([simulate(d, l, points) for d, l in paths], ignore_index=True)


@pytest.fixture(scope="module")
def verdicts(model, held):
    return sm.heldout_verdicts(model, held[1])


@pytest.fixture(scope="module")
def crossovers(model, sample):
    cs = xo.find_all(model)
    return cs, xo.confirm_all(cs, sample[2])


@pytest.fixture(scope="module")
def reversed_crossovers(sample):
    """The planted fault: the table's temperature axis reversed (T -> Tmin + Tmax - T) before fitting."""
    table = sample[1]
    t = table["temperature"]
    bad = sm.fit(table.assign(temperature=t.min() + t.max() - t))
    cs = xo.find_all(bad)
    return cs, xo.confirm_all(cs, sample[2])


def _lookup(cs, conf, driver, name, edge, vdd):
    length = SW["lengths"][name]
    for c, k in zip(cs, conf):
        if (c.driver, c.length_um, c.edge) == (driver, float(length), edge) and abs(c.vdd - vdd) < 1e-9:
            return c, k
    raise AssertionError(f"no crossover of {driver} {name} {edge} at {vdd} V")


# --- held-out points ----------------------------------------------------------------------------

@pytest.mark.parametrize("grid", ["full", "sample"])
def test_held_out_points_spread_off_the_grid_and_fixed(spec, grid):
    """Inside the box, each coordinate >= MIN_GRID_DISTANCE of a step from every grid line, one point in
    each of `count` equal bands of each axis's off-grid length (a Latin hypercube), the same again."""
    vdd, temps = spec.sweep_grid(sample=grid == "sample")
    count = spec.sweep["held_out_points"] if grid == "full" else spec.sweep["sample"]["held_out_points"]
    pts = sm.held_out_points(vdd, temps, count, spec.sweep["seed"])
    assert len(pts) == count >= (12 if grid == "full" else 4)
    for k, axis in enumerate((np.array(vdd), np.array(temps))):
        x = np.array([p[k] for p in pts])
        i = np.clip(np.searchsorted(axis, x), 1, len(axis) - 1)
        step = axis[i] - axis[i - 1]
        assert np.all(np.minimum(x - axis[i - 1], axis[i] - x) >= sm.MIN_GRID_DISTANCE * step * (1 - 1e-12))
        # position along the off-grid part of the axis, as a fraction: one point a band
        off = (1 - 2 * sm.MIN_GRID_DISTANCE) * np.diff(axis)
        before = np.concatenate([[0.0], np.cumsum(off)])[i - 1]
        u = (before + x - axis[i - 1] - sm.MIN_GRID_DISTANCE * step) / off.sum()
        assert sorted(np.floor(u * count).astype(int)) == list(range(count))
    assert sm.held_out_points(vdd, temps, count, spec.sweep["seed"]) == pts


@pytest.mark.parametrize("driver,name,edge", KEYS)
@pytest.mark.parametrize("quantity", ["delay", "slew"])
def test_held_out_error(verdicts, driver, name, edge, quantity):
    """The model against direct runs at points the sweep never used: 5 % or 2 ps, the worst point."""
    v = verdicts[(driver, float(SW["lengths"][name]), edge, f"{quantity}_ns")]
    check_figure(f"sweep.{driver}.{name}.{edge}.heldout.{quantity}", v.ok, v.measured, v.bound, values=v.errors)


@pytest.mark.parametrize("direction", [+1, -1], ids=["too_slow", "too_fast"])
def test_held_out_limit_both_sides(model, held, direction):
    """The model's answers at the held-out points, one moved to the allowance x (1 -/+ EPS) off the direct
    value, judged by the gate's comparator (worst_timing): just inside passes, just past fails."""
    _, direct = held
    for (driver, length, edge), rows in direct.groupby(["driver", "length_um", "edge"]):
        for q in sm.QUANTITIES:
            ref = rows[q].to_numpy()
            pred = model.value(driver, length, edge, q, rows["vdd"].to_numpy(), rows["temperature"].to_numpy())
            k = int(np.argmax(ref))
            for scale, passes in ((1 - EPS, True), (1 + EPS, False)):
                moved = pred.copy()
                moved[k] = ref[k] + direction * scale * timing_allowance(ref[k])
                v = worst_timing(moved, ref)
                side = "too_slow" if direction > 0 else "too_fast"
                fid = f"sweep.{driver}.{NAMES[length]}.{edge}.heldout.{q[:-3]}.bound.{side}"
                if passes:
                    assert v.ok, f"{fid}: just inside failed ({v.measured})"
                else:
                    check_past_limit(fid, not v.ok, v.measured, v.bound)


def test_bicubic_closer_than_bilinear(sample, held):
    """The interpolant's choice, measured again on the sample: the bicubic spline's worst held-out error
    (of the allowance, over every path, edge and quantity) is below bilinear interpolation's."""
    worst = {m: max(v.value for v in sm.heldout_verdicts(sm.fit(sample[1], m), held[1]).values())
             for m in ("bicubic", "bilinear")}
    assert sm.DEFAULT_METHOD == "bicubic"
    assert worst["bicubic"] < worst["bilinear"], worst


# --- the model: interpolation and extrapolation ----------------------------------------------------

def test_model_passes_through_the_swept_points(model, sample):
    table = sample[1]
    for q in sm.QUANTITIES:
        got = np.array([model.value(r.driver, r.length_um, r.edge, q, r.vdd, r.temperature)
                        for r in table.itertuples()])
        np.testing.assert_allclose(got, table[q].to_numpy(), rtol=1e-9)


def test_extrapolated_flags(model):
    """-41 C and 126 C (and a supply 10 mV outside the swept ones) are flagged, in the API's answer
    and in the answer table; -40 C and 125 C and the swept supplies' ends are not."""
    d, length, e = model.keys[0]
    v_mid = 0.5 * (S_VDD[0] + S_VDD[-1])
    inside = [(v_mid, sm.T_MIN), (v_mid, sm.T_MAX), (S_VDD[0], 25.0), (S_VDD[-1], 25.0)]
    outside = [(v_mid, sm.T_MIN - 1), (v_mid, sm.T_MAX + 1), (S_VDD[0] - 0.01, 25.0), (S_VDD[-1] + 0.01, 25.0)]
    for v, t in inside:
        a = model.at(d, length, e, v, t)
        assert not a.extrapolated and a.delay_ns > 0 and a.slew_ns > 0, (v, t, a)
    for v, t in outside:
        a = model.at(d, length, e, v, t)
        check_past_limit(f"sweep.extrapolated.{_vid(v)}.{t:g}C", a.extrapolated, f"{v} V, {t} C: {a}",
                         f"inside {S_VDD[0]}..{S_VDD[-1]} V and {sm.T_MIN:g}..{sm.T_MAX:g} C")
    table = model.answer_table(inside + outside)
    assert list(table["extrapolated"]) == ([False] * 4 + [True] * 4) * len(model.keys)


def test_extension_outside_the_box_is_linear(model):
    """Outside the box the answer is the edge value plus the edge slope times the distance: at 126 C
    and at 127 C the step from 125 C is the same slope, and it equals the spline's slope at 125 C."""
    d, length, e = model.keys[0]
    s = model.surface(d, length, e)
    v = S_VDD[1]
    d125, d126, d127 = (float(s(v, t)) for t in (125.0, 126.0, 127.0))
    slope = float(s.d_dt(v, 125.0))
    assert d126 - d125 == pytest.approx(slope, rel=1e-9)
    assert d127 - d126 == pytest.approx(slope, rel=1e-9)


def test_fit_refuses_a_bad_table(sample):
    table = sample[1]
    with pytest.raises(PartivoltError, match="not full"):
        sm.fit(table.drop(index=table.index[3]))
    with pytest.raises(PartivoltError, match="twice"):
        sm.fit(pd.concat([table, table.iloc[[0]]], ignore_index=True))
    with pytest.raises(PartivoltError, match="one section"):
        sm.fit(pd.concat([table, table.iloc[[0]].assign(section="ss")], ignore_index=True))
    with pytest.raises(PartivoltError, match="extrapolated"):
        sm.fit(table.assign(extrapolated=table.index == 0))


# --- the crossover -----------------------------------------------------------------------------

@pytest.mark.parametrize("driver,name,edge", KEYS)
@pytest.mark.parametrize("vdd", S_VDD, ids=_vid)
def test_crossover_confirmed(crossovers, driver, name, edge, vdd):
    """The model's crossover (or none) at a swept supply, confirmed by direct runs on both sides."""
    c, k = _lookup(*crossovers, driver, name, edge, vdd)
    check_figure(f"sweep.{driver}.{name}.{edge}.crossover.{_vid(vdd)}", k.ok, f"{c.text}; {k.measured}", k.bound)


@pytest.mark.parametrize("driver,name,edge", KEYS)
@pytest.mark.parametrize("vdd", S_VDD, ids=_vid)
def test_reversed_temperature_axis_fails_the_confirmation(reversed_crossovers, driver, name, edge, vdd):
    """The planted fault (temperatures reversed in the model's input): its crossover, or its slope's
    sign, is contradicted by the direct runs."""
    c, k = _lookup(*reversed_crossovers, driver, name, edge, vdd)
    check_past_limit(f"fault.sweep_t_reversed.{driver}.{name}.{edge}.crossover.{_vid(vdd)}", not k.ok,
                     f"{c.text}; {k.measured}", k.bound)


@pytest.mark.parametrize("kind", ["min", "none"])
def test_confirmation_limit_both_sides(kind):
    """The comparator of the confirmation: moves of RESOLUTION_PS x (1 + EPS) of the model's signs pass;
    x (1 - EPS) (below the resolution) fails, and so does either side of the wrong sign."""
    c = xo.Crossover("d", 1.0, "rise", 1.6, 50.0 if kind == "min" else float("nan"), kind, -1)
    signs = c.expected_signs()

    def delays(moves):
        return np.cumsum([1.0] + [1e-3 * m for m in moves])
    big, small = xo.RESOLUTION_PS * (1 + EPS), xo.RESOLUTION_PS * (1 - EPS)
    ok = xo.confirm(c, delays([s * big for s in signs]))
    assert ok.ok, ok.measured
    for side in (0, 1):
        for name, move in (("below_resolution", small), ("wrong_sign", -big)):
            moves = [s * big for s in signs]
            moves[side] = signs[side] * move
            k = xo.confirm(c, delays(moves))
            check_past_limit(f"sweep.crossover.confirm.{kind}.{name}.{'left' if side == 0 else 'right'}",
                             not k.ok, k.measured, k.bound)


@pytest.mark.parametrize("driver,name,edge", KEYS)
def test_flattest_supply_is_the_minimum(model, driver, name, edge):
    """The temperature-insensitive supply: its delay spread over -40..125 C is no larger than at any
    swept supply nor at its neighbours V_STEP away (a search that missed the minimum fails)."""
    length = SW["lengths"][name]
    v, spread, at_edge = xo.flattest(model, driver, length, edge)
    s = model.surface(driver, length, edge)
    t = np.linspace(sm.T_MIN, sm.T_MAX, 331)

    def spread_at(x):
        d = s(np.clip(x, S_VDD[0], S_VDD[-1]), t)
        return float(d.max() - d.min())
    for x in list(S_VDD) + [v - xo.V_STEP, v + xo.V_STEP]:
        assert spread <= spread_at(x) * (1 + 1e-9), (v, spread, x, spread_at(x))
    assert at_edge == (abs(v - S_VDD[0]) < 1e-9 or abs(v - S_VDD[-1]) < 1e-9)


# --- plots ------------------------------------------------------------------------------------------

def test_plots(model, crossovers, sample, tmp_path):
    """Every plot written: a delay-vs-T and a (V, T) map a driver, length and edge, a crossover locus a
    driver; small PNGs at 80 dpi (the reports' size)."""
    files = plots.write_all(model, crossovers[0], tmp_path, sample[1], NAMES)
    assert len(files) == 2 * len(model.keys) + len(model.drivers) == len(set(files))
    for f in files:
        data = f.read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 200_000, f
        width, height = struct.unpack(">II", data[16:24])
        assert (width, height) == (480, 320), (f, width, height)

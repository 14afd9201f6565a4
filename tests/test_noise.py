"""The noise verdict of the bus (issue 9, item 4; partivolt.validate.noise, docs/crosstalk.md "Noise").

Every corner: the receiver's margins from its DC transfer curve and the verdict of the design under
test (INV_X1 drivers, 300 um) from the fully coupled runs, recorded as a result. Sample corners
(tt_025C_1v80, ff_n40C_1v95: the nominal one and the one with the fastest aggressor edges): WR-TP
repeats every run and its glitches agree with the full run's within 2 % of VDD, and a full run
netlisted with the coupling grounded is caught by that figure. The driver and length at which the
bus starts to pass: tt_025C_1v80 only (48 full runs).
"""
import dataclasses

import numpy as np
import pytest

from partivolt.unmet import at, check_figure, check_past_limit, record
from partivolt.validate import noise

from conftest import only_nominal

WRTP_CORNERS = ["tt_025C_1v80", "ff_n40C_1v95"]
wrtp_corners = pytest.mark.parametrize("corner", WRTP_CORNERS, indirect=True)


@pytest.fixture(scope="session")
def margins(kit, corner, tmp_path_factory):
    return noise.margins(kit, corner, tmp_path_factory.mktemp(f"vtc-{corner.name}"))


@pytest.fixture(scope="session")
def noise_study(kit, spec, corner, bus_model, margins, tmp_path_factory):
    """({Run: [Glitch]}, {Run: Waveforms}) of the design under test at the corner."""
    return noise.study(kit, spec, corner, bus_model, margins, tmp_path_factory.mktemp(f"noise-{corner.name}"))


def logistic(vin, vdd, mid, a):
    return vdd / (1.0 + np.exp((vin - mid) / a))


def test_unity_gain_points_of_a_known_curve():
    """A logistic curve's unity-gain points are known in closed form: s (1 - s) = a / VDD."""
    vdd, mid, a = 1.8, 0.8, 0.12
    vin = np.linspace(0.0, vdd, 18001)
    m = noise.unity_gain_points(vin, logistic(vin, vdd, mid, a))
    s_hi, s_lo = (1 + np.sqrt(1 - 4 * a / vdd)) / 2, (1 - np.sqrt(1 - 4 * a / vdd)) / 2
    assert m.vil == pytest.approx(mid + a * np.log(1 / s_hi - 1), abs=1e-4)
    assert m.voh == pytest.approx(vdd * s_hi, abs=1e-4)
    assert m.vih == pytest.approx(mid + a * np.log(1 / s_lo - 1), abs=1e-4)
    assert m.vol == pytest.approx(vdd * s_lo, abs=1e-4)


def test_a_curve_with_no_unity_gain_is_refused():
    vin = np.linspace(0.0, 1.8, 181)
    with pytest.raises(ValueError, match="no gain of -1"):
        noise.unity_gain_points(vin, 1.8 - 0.5 * vin)


def test_margins_from_the_transfer_curve(margins, corner):
    m = margins
    record(at(corner, "noise.margins"), True, f"NML {m.nml:.4f} V, NMH {m.nmh:.4f} V "
           f"(VIL {m.vil:.4f}, VIH {m.vih:.4f}, VOL {m.vol:.4f}, VOH {m.voh:.4f})", "unity-gain points", kind="result")
    assert 0.0 < m.vol < m.vil < m.vih < m.voh < corner.vdd
    assert m.nml > 0.0 and m.nmh > 0.0


def test_noise_verdict_of_the_design(noise_study, corner, spec):
    """The verdict is a result of the design under test (not a gate): recorded, and consistent
    with its rows; every quiet line of every case has a row."""
    rows = [g for v in noise_study[0].values() for g in v]
    n = int(spec.bus["lines"])
    assert len(rows) == len(noise.LEVELS) * len(noise.CASES) * n
    assert {(g.line, g.level) for g in rows} == {(k, lv) for k in range(1, n + 1) for lv in noise.LEVELS}
    v = noise.verdict(rows)
    worst = max(rows, key=lambda g: g.glitch - g.margin_in)
    record(at(corner, "noise.verdict"), v == "pass", f"{v}; worst line {worst.line} {worst.case} held "
           f"{worst.level}: glitch {worst.glitch:.3f} V, output {worst.out:.3f} V", f"margin {worst.margin_in:.3f} V",
           kind="result")
    assert (v == "pass") == all(g.glitch <= g.margin_in for g in rows)


def test_glitch_comparator_just_past_the_margin(margins, corner):
    m = margins.nmh
    g = noise.Glitch(line=2, case="same", level="high", glitch=m * (1 - 1e-3), overshoot=0.0, out=0.0,
                     margin_in=m, margin_out=margins.nml)
    assert g.passes
    past = dataclasses.replace(g, glitch=m * (1 + 1e-3))
    check_past_limit(at(corner, "noise.glitch_past_margin"), not past.passes, f"{past.glitch:.4f} V", f"{m:.4f} V")
    assert noise.verdict([past]).startswith("fails: line 2 same held high")
    out = dataclasses.replace(g, out=margins.nml * (1 + 1e-3))
    check_past_limit(at(corner, "noise.output_past_margin"), out.propagates, f"{out.out:.4f} V", f"{margins.nml:.4f} V")
    assert not dataclasses.replace(g, out=margins.nml * (1 - 1e-3)).propagates


@pytest.fixture(scope="session")
def wrtp_waves(kit, spec, corner, bus_model, noise_study, tmp_path_factory):
    tmp = tmp_path_factory.mktemp(f"noise-wrtp-{corner.name}")
    return {r: noise.wrtp_run(kit, spec, corner, bus_model, r, tmp, full=w) for r, w in noise_study[1].items()}


@wrtp_corners
def test_wrtp_glitches_agree_with_the_full_run(noise_study, wrtp_waves, margins, corner):
    rows = noise_study[0]
    worst = (False, -1.0, 0.0)
    for r, w in wrtp_waves.items():
        res = noise.agreement(rows[r], noise.glitches(w, r.level, margins), corner.vdd)
        worst = max(worst, res, key=lambda x: x[1])
    ok, err, bound = worst
    check_figure(at(corner, "noise.wrtp_glitch"), ok, f"{1e3 * err:.2f} mV", f"{1e3 * bound:.1f} mV")


@only_nominal
def test_wrtp_agreement_just_past_its_bound(noise_study, corner):
    r, full = next(iter(noise_study[0].items()))
    bound = noise.GLITCH_VDD * corner.vdd
    near = [dataclasses.replace(g, glitch=g.glitch + bound * (1 - 1e-3)) for g in full]
    assert noise.agreement(full, near, corner.vdd)[0]
    past = [dataclasses.replace(g, glitch=g.glitch + bound * (1 + 1e-3)) for g in full]
    ok, err, _ = noise.agreement(full, past, corner.vdd)
    check_past_limit("noise.wrtp_glitch_past_bound", not ok, f"{1e3 * err:.2f} mV", f"{1e3 * bound:.1f} mV")


@only_nominal
def test_full_run_with_grounded_coupling_is_caught(kit, spec, corner, bus_model, margins, wrtp_waves, tmp_path):
    """Planted: the noise deck netlisted with its coupling caps to ground (STA's view)."""
    r = noise.runs(bus_model.lines, spec.bus["driver"])[0]
    bad = noise.full_runs(kit, spec, corner, bus_model, [r], tmp_path, grounded_coupling=True)[r]
    ok, err, bound = noise.agreement(noise.glitches(bad, r.level, margins),
                                     noise.glitches(wrtp_waves[r], r.level, margins), corner.vdd)
    check_past_limit("noise.planted_grounded_coupling", not ok, f"{1e3 * err:.1f} mV", f"{1e3 * bound:.1f} mV")


@only_nominal
def test_where_the_bus_starts_to_pass(kit, spec, corner, bus_model, margins, tmp_path):
    """INV_X1 or INV_X4 holding the quiet lines, 150 / 300 / 600 um of the same p.u.l. bus."""
    table = noise.starts_to_pass(kit, spec, corner, bus_model, margins, tmp_path)
    assert set(table) == {(d, L) for d in noise.DRIVERS for L in noise.LENGTHS}
    for (d, L), rows in table.items():
        worst = max(rows, key=lambda g: g.glitch - g.margin_in)
        record(at(corner, f"noise.start.{d}.{L:g}um"), noise.verdict(rows) == "pass",
               f"{noise.verdict(rows)}; worst glitch {worst.glitch:.3f} V", f"margin {worst.margin_in:.3f} V",
               kind="result")
    # a longer bus couples more: the worst glitch does not shrink with length at either driver
    for d in noise.DRIVERS:
        g = [max(x.glitch for x in table[(d, L)]) for L in noise.LENGTHS]
        assert g == sorted(g), f"{d}: worst glitch {g} V not growing with length {noise.LENGTHS} um"

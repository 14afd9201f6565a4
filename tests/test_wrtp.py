"""WR-TP against the fully coupled run at the far end of every line, both patterns; each limit with
a case just inside and just past it; the iteration limit; the update's scaling and signs."""
import dataclasses

import numpy as np
import pytest

from partivolt import acceptance, wrtp
from partivolt.errors import ConvergenceError
from partivolt.unmet import at, check_figure, check_past_limit, record
from partivolt.wire import WireModel
from partivolt.workdirs import run_dir
from partivolt.wrtp import accuracy as cmp
from partivolt.wrtp.relax import MAX_SWEEPS, TOL, jacobi_radius, split_matrix, update_sources

from conftest import only_nominal


@pytest.fixture(scope="session")
def model(bus_model):
    return bus_model


@pytest.fixture(scope="session", params=wrtp.PATTERNS)
def ran(request, kit, spec, corner, model):
    """(table, Relaxation, full Waveforms, folder) of one pattern at one corner."""
    folder = run_dir(corner.name, "wrtp", request.param)
    table, relaxed, full = wrtp.run_pattern(kit, spec, corner, model, request.param, folder)
    print(f"\n{request.param}: {relaxed.iterations} sweeps\n{table.to_string()}")
    return table, relaxed, full, folder


def test_wrtp_matches_full_run(ran, corner):
    table, relaxed, full, folder = ran
    figs = wrtp.figures(table)
    # every line, both edges: delay and slew of a switching line, glitch of a quiet one
    assert len(figs) == sum(2 * (2 if sign else 1) for sign in full.pattern.signs)
    for fid, ok, measured, bound in figs:
        check_figure(at(corner, fid), ok, measured, bound)
    assert (folder / "far_ends.png").stat().st_size > 0
    assert (folder / "wrtp" / "history.png").stat().st_size > 0


def test_sweep_count(ran, corner):
    """The default update (two-level) within issue 8's target at every corner."""
    _, relaxed, full, _ = ran
    target = acceptance.TWO_LEVEL_SWEEPS
    true = f", true error {relaxed.true_error[-1] * 1e3:.3f} mV" if len(getattr(relaxed, "true_error", ())) else ""
    check_figure(at(corner, f"wrtp.{full.pattern.name}.sweeps"), relaxed.iterations <= target,
                 f"{relaxed.iterations} sweeps (last change {relaxed.history[-1] * 1e3:.3f} mV{true})",
                 f"<= {target} sweeps to {TOL * 1e3:g} mV")
    assert relaxed.history[-1] < TOL and len(relaxed.history) == relaxed.iterations - 1


# --- each limit on both sides -----------------------------------------------------------------

@pytest.mark.parametrize("quantity,full,vdd,branch", [
    ("delay", 400e-12, 1.8, "rel"), ("delay", 20e-12, 1.8, "abs"),
    ("slew", 300e-12, 1.8, "rel"), ("slew", 10e-12, 1.8, "abs"),
    ("glitch", 0.5, 1.8, "vdd"), ("glitch", -0.3, 1.8, "vdd")])
def test_limit_both_sides(quantity, full, vdd, branch):
    """Just inside and just past the bound, each side, through the gate's comparator
    (accuracy.within); a delay or slew case tests the branch it names: 'abs' lies below 40 ps, where
    2 ps is the larger, 'rel' above it, where 5 % is."""
    rel, abs_s = acceptance.TIMING_REL * abs(full), acceptance.TIMING_ABS_PS * 1e-12
    if branch == "abs":
        assert rel < abs_s, f"{full:g} s is in the 5 % regime: it does not test the 2 ps bound"
    elif branch == "rel":
        assert rel > abs_s, f"{full:g} s is in the 2 ps regime: it does not test the 5 % bound"
    bound = cmp.within(quantity, full, full, vdd)[2]
    expected = max(0.05 * abs(full), 2e-12) if quantity != "glitch" else 0.02 * vdd
    assert bound == pytest.approx(expected)
    for sign in (+1, -1):
        fid = f"wrtp.limit.{quantity}.{full:g}.{'+' if sign > 0 else '-'}"
        ok, err, _ = cmp.within(quantity, full, full + sign * 0.999 * bound, vdd)
        record(f"{fid}.inside", ok, f"error {err:+.4g}", f"bound {bound:.4g}", kind="inside")
        assert ok, "just inside failed"
        ok, err, _ = cmp.within(quantity, full, full + sign * 1.001 * bound, vdd)
        check_past_limit(fid, not ok, f"error {err:+.4g}", f"bound {bound:.4g}")


def _shifted(w, k, dt=0.0, dv=0.0):
    """Waveforms with line k's far end delayed by dt (s), and offset by dv (V) over the first half of
    the first edge's window (where its glitch peaks; a line still offset at the window's end would
    fail the settle proof first)."""
    st = w.stimulus
    v = w.v.copy()
    pulse = (w.t >= st.t_rise) & (w.t < st.t_rise + st.window / 2)
    v[k - 1, -1] = np.interp(w.t - dt, w.t, w.v[k - 1, -1]) + dv * pulse
    return dataclasses.replace(w, v=v)


@only_nominal
def test_compare_catches_offsets(ran, corner, header):
    """The whole measurement chain on the full run against a copy of itself just inside and just past."""
    table, _, full, _ = ran
    name = full.pattern.name
    row = table[(table.line == full.pattern.victim) & (table.edge == "rise")].iloc[0]
    bound = row.delay_bound_ps * 1e-12
    for f, caught in ((0.9, False), (1.1, True)):
        t = cmp.compare(full, _shifted(full, full.pattern.victim, dt=f * bound), corner, header)
        r = t[(t.line == full.pattern.victim) & (t.edge == "rise")].iloc[0]
        fid = f"wrtp.{name}.compare.delay_shift"
        measured, limit = f"shift {r.delay_err_ps:.3f} ps", f"{r.delay_bound_ps:.3f} ps"
        if caught:
            check_past_limit(fid, not r.delay_ok, measured, limit)
        else:
            record(f"{fid}.inside", r.delay_ok, measured, limit, kind="inside")
            assert r.delay_ok, f"a {measured} inside {limit} failed"
    quiet = full.pattern.quiet()[-1]
    for f, caught in ((0.9, False), (1.1, True)):
        dv = f * 0.02 * corner.vdd
        t = cmp.compare(full, _shifted(full, quiet, dv=-dv), corner, header)
        r = t[(t.line == quiet) & (t.edge == "rise")].iloc[0]
        fid = f"wrtp.{name}.compare.glitch_offset"
        measured, limit = f"offset {r.glitch_err_mv:.2f} mV", f"{r.glitch_bound_mv:.2f} mV"
        if caught:
            check_past_limit(fid, not r.glitch_ok, measured, limit)
        else:
            record(f"{fid}.inside", r.glitch_ok, measured, limit, kind="inside")
            assert r.glitch_ok, f"an {measured} inside {limit} failed"


# --- the iteration limit and the divergent split ----------------------------------------------

@only_nominal
def test_iteration_limit_raises(kit, spec, corner, model):
    with pytest.raises(ConvergenceError, match=r"'single'.*2 sweeps.*last change"):
        wrtp.relax(kit, spec, corner, model, "single", run_dir(corner.name, "wrtp", "limit"), max_iter=2)
    with pytest.raises(ValueError):
        wrtp.relax(kit, spec, corner, model, "single", run_dir(corner.name, "wrtp", "limit"), max_iter=1)


@only_nominal
def test_voltage_split_diverges(kit, spec, corner, model):
    """The Sec. IV form on the partial L: D^-1 (L - D) has a spectral radius above 1, so the plain
    sweep grows once the capacitive error has decayed; the inverse-inductance split contracts."""
    assert jacobi_radius(split_matrix(model, "voltage")) > 1.0
    assert jacobi_radius(split_matrix(model, "current")) < 1.0
    assert jacobi_radius(model.c) < 1.0
    with pytest.raises(ConvergenceError, match="grew"):
        wrtp.relax(kit, spec, corner, model, "single", run_dir(corner.name, "wrtp", "voltage"),
                   split="voltage", max_iter=40)


# --- the update itself ------------------------------------------------------------------------

def test_update_scaling_and_signs():
    """Two lines: line 1's sources are line 2's branch waveforms times the matrix ratios."""
    l = np.array([[2.0, 0.5], [0.5, 1.0]]) * 1e-12
    m = WireModel.from_caps(length=10.0, segments=1, r=[1.0, 1.0], l=l, c_ground=[1e-16, 2e-16],
                            c_coupling=[[0, 3e-16], [3e-16, 0]], temperature=25.0)
    t = 3
    lines = [dict(vl=np.zeros((1, t)), il=np.zeros((1, t)), ic=np.zeros((2, t))),
             dict(vl=np.full((1, t), 0.2), il=np.full((1, t), 1e-3), ic=np.full((2, t), 4e-6))]
    src = update_sources(m, "voltage", lines)
    assert src[0]["e"][0, 0] == pytest.approx(0.5 / 1.0 * 0.2)          # L12 / L22 * vL2
    # Maxwell C12 = -3e-16, C22 = 5e-16: line 2 charging injects current into line 1 (J < 0)
    assert src[0]["j"][0, 0] == pytest.approx(-3.0 / 5.0 * 4e-6)
    assert np.all(src[1]["e"] == 0) and np.all(src[1]["j"] == 0)         # line 1 is still
    g = np.linalg.inv(l)
    src = update_sources(m, "current", lines)
    assert src[0]["i"][0, 0] == pytest.approx(g[0, 1] / g[1, 1] * 1e-3)  # G12 / G22 * iL2
    assert "e" not in src[0]
    with pytest.raises(ValueError):
        update_sources(m, "both", lines)


def test_pattern_names(spec):
    single, opposite = wrtp.pattern(spec, "single"), wrtp.pattern(spec, "opposite")
    v = int(spec.bus["victim"])
    assert single.switching() == [v] and opposite.switching() == [v - 1, v, v + 1]
    assert opposite.signs[v - 2] == -1 and opposite.signs[v - 1] == 1
    with pytest.raises(ValueError):
        wrtp.pattern(spec, "even")


# --- the relaxation sources at the fixed point ---------------------------------------------

FIXED_POINT_L_SCALE = 10.0   # mutual L made to move the nodes ~10 mV instead of ~1 mV
FIXED_POINT_BOUND = 3e-3     # V: exact sources give 0.6 (current) and 1.7 (voltage) mV


@only_nominal
def test_sources_at_fixed_point(kit, spec, corner, model):
    """One sweep fed with the full run's own branch waveforms reproduces the full run; the same
    sweep with the inductive sources flipped or dropped (here, in the sources the test hands over)
    does not (a sign or scaling error in the update or the deck's source directions)."""
    from partivolt.wrtp.fixedpoint import fixed_point_sources, one_sweep
    from partivolt.wrtp.full import setup
    m = dataclasses.replace(model, l=model.l * FIXED_POINT_L_SCALE)
    p, stim = setup(kit, spec, corner, m, "single")
    folder = run_dir(corner.name, "wrtp", "fixedpoint")
    full = wrtp.full_run(kit, spec, corner, m, p, folder / "full")
    raw = folder / "full" / "bus_full.raw"
    for split in ("current", "voltage"):
        sources = fixed_point_sources(m, split, raw, stim.grid())
        key = "e" if split == "voltage" else "i"
        for scale in (1.0, -1.0, 0.0):
            scaled = [dict(s, **{key: s[key] * scale}) for s in sources]
            v = one_sweep(kit, spec, corner, m, p, stim, split, scaled, folder / split)
            err = float(np.max(np.abs(v - full.v)))
            ok = err <= FIXED_POINT_BOUND
            if scale == 1.0:
                check_figure(f"wrtp.fixedpoint.{split}", ok, f"{err * 1e3:.3f} mV",
                             f"{FIXED_POINT_BOUND * 1e3:g} mV")
            else:
                check_past_limit(f"wrtp.fixedpoint.{split}.inductive_x{scale:g}", not ok,
                                 f"{err * 1e3:.3f} mV", f"{FIXED_POINT_BOUND * 1e3:g} mV")

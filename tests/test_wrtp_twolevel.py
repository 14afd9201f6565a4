"""Two-level WR-TP (issue 8, item 3; docs/wrtp.md, "Two-level WR-TP") at the default corner.

The 4-line bus (one group) and the 12-line bus (groups of 3), patterns single and opposite: each
converges to the 1 mV change in at most SWEEPS sweeps ('wrtp.twolevel.<bus>.<pattern>.sweeps',
with the true error against the full run after every sweep in its measured text), ends within
SAME_POINT of the full run ('...true_error'), and meets every acceptance figure against the full
run ('wrtp.twolevel.<bus>.<pattern>.line<k>.<edge>.<quantity>'). Planted faults in the coarse
correction (du/dt dropped: the red-black sweep alone; the correction's sign flipped), each a patch
(tests/faults/wrtp_twolevel_*.patch) applied to a copy of the code, are caught by the sweep figure.
"""
import numpy as np
import pytest

from partivolt import acceptance, wrtp
from partivolt.unmet import at, check_figure, check_past_limit
from partivolt.wire import WireModel, case
from partivolt.workdirs import run_dir
from partivolt.wrtp import twolevel
from partivolt.wrtp.relax import TOL

from conftest import only_nominal

SWEEPS = acceptance.TWO_LEVEL_SWEEPS   # issue 8's target: at most 6 sweeps to 1 mV, N = 4 and 12
# V: a relaxation stopped at a 1 mV change lies 1 to 3 mV from its fixed point, and the fixed point
# 0.6 mV from the full run (discretisation): test_wrtp_forms's bound
SAME_POINT = 3e-3
BUSES = ("bus4", "bus12")
PATTERNS = ("single", "opposite")


def sweeps_ok(iterations, last_change, bound=SWEEPS, tol=TOL):
    """The sweep figure's comparator: converged to tol within `bound` sweeps."""
    return iterations <= bound and last_change < tol


def bus_spec(spec, bus):
    return spec if bus == "bus4" else spec.with_bus(bus)


@pytest.fixture(scope="module")
def runs(kit, spec, nominal):
    """{(bus, pattern): (full Waveforms, TwoLevelRelaxation)}, computed on first use."""
    cache = {}

    def get(bus, pattern):
        if (bus, pattern) not in cache:
            sp = bus_spec(spec, bus)
            model = case.read(case.case_paths(nominal, None if bus == "bus4" else sp.bus)[0])[0]
            folder = run_dir(nominal.name, "wrtp_twolevel", bus, pattern)
            full = wrtp.full_run(kit, sp, nominal, model, pattern, folder / "full")
            rel = twolevel.relax(kit, sp, nominal, model, pattern, folder / "wrtp", full=full)
            cache[(bus, pattern)] = (full, rel)
        return cache[(bus, pattern)]
    return get


def per_sweep(rel):
    return (f"{rel.iterations} sweeps; change " + ", ".join(f"{x * 1e3:.3g}" for x in rel.history)
            + " mV; true error " + ", ".join(f"{x * 1e3:.3g}" for x in rel.true_error) + " mV")


@only_nominal
@pytest.mark.parametrize("bus", BUSES)
@pytest.mark.parametrize("pattern", PATTERNS)
def test_two_level_converges_and_matches_full_run(runs, bus, pattern, corner, header):
    full, rel = runs(bus, pattern)
    assert rel.iterations == len(rel.true_error) == len(rel.history) + 1
    print(f"\n{bus} {pattern}: {per_sweep(rel)}")
    check_figure(at(corner, f"wrtp.twolevel.{bus}.{pattern}.sweeps"),
                 sweeps_ok(rel.iterations, rel.history[-1]), per_sweep(rel),
                 f"<= {SWEEPS} sweeps to {TOL * 1e3:g} mV")
    err = float(np.max(np.abs(rel.waveforms.v - full.v)))
    assert err == pytest.approx(rel.true_error[-1])
    check_figure(at(corner, f"wrtp.twolevel.{bus}.{pattern}.true_error"), err <= SAME_POINT,
                 f"{err * 1e3:.3f} mV", f"{SAME_POINT * 1e3:g} mV")
    figs = wrtp.figures(wrtp.compare(full, rel, corner, header))
    assert len(figs) == sum(2 * (2 if sign else 1) for sign in full.pattern.signs)
    for fid, ok, measured, bound in figs:
        check_figure(at(corner, fid.replace("wrtp.", f"wrtp.twolevel.{bus}.", 1)), ok, measured, bound)


@pytest.mark.parametrize("iterations, change, caught", [(SWEEPS, 0.99 * TOL, False), (SWEEPS + 1, 0.99 * TOL, True),
                                                        (SWEEPS, 1.01 * TOL, True)])
def test_sweep_limit_both_sides(iterations, change, caught):
    """Just inside and just past the sweep bound (and the tolerance), through the figure's comparator."""
    ok = sweeps_ok(iterations, change)
    if caught:
        check_past_limit(f"wrtp.twolevel.sweeps.n{iterations}.c{change * 1e3:g}", not ok,
                         f"{iterations} sweeps, last change {change * 1e3:g} mV", f"<= {SWEEPS} sweeps")
    else:
        assert ok


TWOLEVEL_IN_COPY = """
import json, sys
from pathlib import Path
from partivolt import spec as spec_mod
from partivolt.errors import ConvergenceError
from partivolt.kit import Kit
from partivolt.wire import case
from partivolt.wrtp import twolevel
out, max_iter = Path(sys.argv[1]), int(sys.argv[2])
spec = spec_mod.load()
corner = spec.corner()
model = case.read(case.case_paths(corner)[0])[0]
try:
    rel = twolevel.relax(Kit(spec.kit), spec, corner, model, "single", out, max_iter=max_iter)
    iterations, change, stop = rel.iterations, rel.history[-1], None
except ConvergenceError as e:      # no convergence within the sweeps allowed: what the sweep figure judges
    iterations, change, stop = len(e.history) + 1, e.history[-1], str(e)
print(json.dumps({"corner": corner.name, "iterations": int(iterations), "change": float(change), "stop": stop}))
"""


@only_nominal
@pytest.mark.parametrize("fault", ["dudt_dropped", "sign_flipped"])
def test_planted_correction_fault_needs_more_sweeps(corner, fault, tmp_path):
    """tests/faults/wrtp_twolevel_{dudt_dropped,sign_flipped}.patch: the coarse correction with du/dt
    dropped (v corrected, the sources' iC not: red-black alone) or with its sign flipped, in a copy
    of the code (tests/patched.py), on the 4-line bus, pattern single: the sweep figure fails."""
    import patched
    name = f"wrtp_twolevel_{fault}.patch"
    patched.names(name, f"wrtp.twolevel.fault.{fault}")
    copy = patched.copy_with(name, tmp_path / "copy")
    got = patched.run_in(copy, TWOLEVEL_IN_COPY, tmp_path / "run", SWEEPS + 1)
    assert got["corner"] == corner.name
    iterations, change = got["iterations"], got["change"]
    check_past_limit(at(corner, f"wrtp.twolevel.fault.{fault}"), not sweeps_ok(iterations, change),
                     f"{iterations} sweeps, last change {change * 1e3:.3g} mV"
                     + (f" (stopped: {got['stop']})" if got["stop"] else ""), f"<= {SWEEPS} sweeps")



def test_groups_and_correction():
    """Default groups; a group that skips a line is refused; the correction moves every line of a
    group by u and its capacitor current by C_ii dx w_n du/dt."""
    assert twolevel.default_groups(4) == ((1, 2, 3, 4),)
    assert twolevel.default_groups(12) == ((1, 2, 3), (4, 5, 6), (7, 8, 9), (10, 11, 12))
    with pytest.raises(ValueError):
        twolevel.check_groups(((1, 2), (4,)), 4)
    m = WireModel.from_caps(length=10.0, segments=2, r=[1.0] * 3, l=np.eye(3) * 1e-12, c_ground=[1e-16] * 3,
                            c_coupling=np.array([[0, 2e-16, 0], [2e-16, 0, 2e-16], [0, 2e-16, 0]]),
                            temperature=25.0)
    state = [dict(v=np.zeros((3, 4)), ic=np.zeros((3, 4))) for _ in range(3)]
    u = np.array([np.full((3, 4), 0.1), np.full((3, 4), 0.2)])
    dudt = np.array([np.full((3, 4), 1e9), np.full((3, 4), 2e9)])
    twolevel.correct(m, state, ((1, 2), (3,)), u, dudt)
    assert np.allclose(state[1]["v"], 0.1) and np.allclose(state[2]["v"], 0.2)
    wdx = np.array([0.5, 1.0, 0.5]) * 5.0
    assert np.allclose(state[1]["ic"][:, 0], m.c[1, 1] * wdx * 1e9)
    assert np.allclose(state[2]["ic"][:, 0], m.c[2, 2] * wdx * 2e9)


def test_seen_source_is_the_thinned_pwl():
    """What a line saw: zero below the thinning tolerance, else within it of the sample."""
    t = np.linspace(0, 1e-9, 501)
    assert not np.any(twolevel.as_seen(t, np.full(501, 0.5 * twolevel.netlist.J_ATOL)))
    y = 1e-5 * np.sin(2e10 * t)
    assert np.max(np.abs(twolevel.as_seen(t, y) - y)) <= twolevel.netlist.J_ATOL

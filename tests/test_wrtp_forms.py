"""The paper's pair of capacitive updates on the 4-line bus (issue 8, item 2; docs/wrtp.md): the
plain form (Sec. IV) and the Sec. V-B rewrite as read there, both with the split 'current', pattern
'single', default corner. Each converges and meets the acceptance against the full run; the
rewrite's fixed point is the plain one's; the rewrite's source at the full run's fixed point gives
the full run back and, flipped or dropped, does not. The sweep counts are printed, not passed
(scripts/wrtp_forms.py tabulates every form). Last, the two stops of a divergent relaxation
(relax.stop_reason): the runaway bound in volts and the growing run, each just inside and just past,
and the runaway stop firing inside relax on a short 4-line run."""
import importlib

import numpy as np
import pytest

from partivolt import wrtp
from partivolt.unmet import at, check_figure, check_past_limit, record
from partivolt.workdirs import run_dir
from partivolt.wrtp import netlist
from partivolt.wrtp.fixedpoint import own_branches
from partivolt.errors import ConvergenceError
from partivolt.wrtp.relax import (CAP_FORMS, GROWING, MAX_SWEEPS, RUNAWAY, TOL, replay_weights, stop_reason,
                                  update_sources)
from partivolt.sim.ngspice import read_raw, run_many
from partivolt.wrtp.waveforms import read_line

from conftest import only_nominal

# the module, not the function partivolt.wrtp.relax that the package exports under its name
relax_mod = importlib.import_module("partivolt.wrtp.relax")

# V: two relaxations stopped at a 1 mV change each lie 1 to 3 mV from their common fixed point
# (docs/wrtp.md), and a fed fixed-point sweep is exact to 0.6 mV (test_wrtp): the same 3 mV bound
# as test_wrtp's fixed-point check.
SAME_POINT = 3e-3


def same_point(a, b, bound=SAME_POINT):
    """(ok, largest difference in V) of two sets of node voltages: the gate's comparator."""
    err = float(np.max(np.abs(np.asarray(a) - np.asarray(b))))
    return err <= bound, err


@pytest.fixture(scope="session")
def forms(kit, spec, nominal, bus_model_nominal):
    """{'full': Waveforms, 'plain': Relaxation, 'rewrite': Relaxation} of pattern single."""
    folder = run_dir(nominal.name, "wrtp_forms", "single")
    out = {"full": wrtp.full_run(kit, spec, nominal, bus_model_nominal, "single", folder / "full")}
    for form in CAP_FORMS:
        out[form] = wrtp.relax(kit, spec, nominal, bus_model_nominal, "single", folder / form, cap_form=form)
        print(f"\ncap_form {form}: {out[form].iterations} sweeps, last change {out[form].history[-1] * 1e3:.3f} mV")
    return out


@pytest.fixture(scope="session")
def bus_model_nominal(nominal):
    from partivolt.wire import case
    return case.read(case.case_paths(nominal)[0])[0]


@only_nominal
@pytest.mark.parametrize("form", CAP_FORMS)
def test_form_matches_full_run(forms, form, corner, header):
    relaxed, full = forms[form], forms["full"]
    assert relaxed.cap_form == form and relaxed.split == "current"
    check_figure(at(corner, f"wrtp.{form}.single.sweeps"), relaxed.history[-1] < TOL,
                 f"{relaxed.iterations} sweeps (last change {relaxed.history[-1] * 1e3:.3f} mV)",
                 f"<= {MAX_SWEEPS} sweeps to {TOL * 1e3:g} mV")
    figs = wrtp.figures(wrtp.compare(full, relaxed, corner, header))
    assert len(figs) == sum(2 * (2 if sign else 1) for sign in full.pattern.signs)
    for fid, ok, measured, bound in figs:
        check_figure(at(corner, fid.replace("wrtp.", f"wrtp.{form}.", 1)), ok, measured, bound)


@only_nominal
def test_rewrite_has_the_plain_fixed_point(forms, corner):
    ok, err = same_point(forms["rewrite"].waveforms.v, forms["plain"].waveforms.v)
    check_figure(at(corner, "wrtp.rewrite.single.same_point"), ok, f"{err * 1e3:.3f} mV",
                 f"{SAME_POINT * 1e3:g} mV")


@pytest.mark.parametrize("offset,caught", [(0.9, False), (1.1, True), (-0.9, False), (-1.1, True)])
def test_same_point_limit_both_sides(offset, caught):
    """Just inside and just past the bound, each side, through the gate's comparator."""
    v = np.zeros((2, 3, 5))
    w = v.copy()
    w[1, 2, 3] = offset * SAME_POINT
    ok, err = same_point(w, v)
    if caught:
        check_past_limit(f"wrtp.same_point.x{offset:g}", not ok, f"{err * 1e3:.3f} mV", f"{SAME_POINT * 1e3:g} mV")
    else:
        assert ok and err == pytest.approx(abs(offset) * SAME_POINT)


@only_nominal
def test_rewrite_source_at_fixed_point(kit, spec, corner, forms, bus_model_nominal):
    """One 'rewrite' sweep fed with the full run's node voltages (and its own inductive branches)
    gives the full run back; with the replayed voltages flipped or dropped it does not (a sign or
    weight error of the update, or the coupling capacitor tied to the wrong node)."""
    model, full = bus_model_nominal, forms["full"]
    t = full.t
    folder = run_dir(corner.name, "wrtp_forms", "fixedpoint")
    raw = run_dir(corner.name, "wrtp_forms", "single") / "full" / "bus_full.raw"
    lines = [dict(b, v=full.v[k]) for k, b in enumerate(own_branches(model, raw, t))]
    sources = update_sources(model, "current", lines, "rewrite")
    for scale in (1.0, -1.0, 0.0):
        decks = []
        for k in range(1, model.lines + 1):
            d = netlist.prepare_folder(kit, corner, folder / f"x{scale:g}" / f"line{k}") / f"line{k}.sp"
            src = dict(sources[k - 1], u=sources[k - 1]["u"] * scale)
            d.write_text(netlist.line_deck(spec, corner, model, full.pattern, full.stimulus, k, 0, "current",
                                           src, cap_form="rewrite"))
            decks.append(d)
        v = np.array([read_line(read_raw(r.raw), k, model.segments, t, r.raw)["v"]
                      for k, r in enumerate(run_many(decks, raw="line.raw"), start=1)])
        ok, err = same_point(v, full.v)
        if scale == 1.0:
            check_figure(at(corner, "wrtp.fixedpoint.rewrite"), ok, f"{err * 1e3:.3f} mV", f"{SAME_POINT * 1e3:g} mV")
        else:
            check_past_limit(at(corner, f"wrtp.fixedpoint.rewrite.replay_x{scale:g}"), not ok,
                             f"{err * 1e3:.3f} mV", f"{SAME_POINT * 1e3:g} mV")


def test_rewrite_update_weights():
    """Line 1's replayed voltage is its neighbours' node voltages weighted by their coupling."""
    from partivolt.wire import WireModel
    l = np.array([[2.0, 0.5, 0.2], [0.5, 2.0, 0.5], [0.2, 0.5, 2.0]]) * 1e-12
    cc = np.array([[0, 3e-16, 1e-16], [3e-16, 0, 2e-16], [1e-16, 2e-16, 0]])
    m = WireModel.from_caps(length=10.0, segments=1, r=[1.0] * 3, l=l, c_ground=[1e-16] * 3,
                            c_coupling=cc, temperature=25.0)
    w = replay_weights(m.c)
    assert np.allclose(w.sum(axis=1), 1.0) and np.all(np.diag(w) == 0)
    lines = [dict(vl=np.zeros((1, 2)), il=np.zeros((1, 2)), ic=np.zeros((2, 2)), v=np.full((2, 2), x))
             for x in (0.0, 1.0, 0.4)]
    src = update_sources(m, "current", lines, "rewrite")
    assert src[0]["u"][0, 0] == pytest.approx((3 * 1.0 + 1 * 0.4) / 4)
    assert "j" not in src[0]
    ground, coupled = netlist.line_shunt(m, "rewrite")
    assert np.allclose(ground + coupled, np.diag(m.c))
    with pytest.raises(ValueError):
        update_sources(m, "current", lines, "shifted")


# --- the divergence stops (relax.stop_reason) -------------------------------------------------

@pytest.mark.parametrize("factor,caught", [(0.99, False), (1.01, True)])
def test_runaway_bound_both_sides(factor, caught):
    """A falling history whose last change is just inside / just past the runaway bound (RUNAWAY x
    1.8 V): only the one past it stops, through the stop's own comparator."""
    bound = RUNAWAY * 1.8
    history = [4.0, 3.0, factor * bound]
    why = stop_reason(history, bound)
    measured, limit = f"{history[-1]:.4f} V", f"{bound:.4f} V"
    if caught:
        check_past_limit("wrtp.stop.runaway.x1.01", why == "runaway", measured, limit)
    else:
        record("wrtp.stop.runaway.x0.99.inside", why is None, measured, limit, kind="inside")
        assert why is None


@pytest.mark.parametrize("rises,caught", [(GROWING - 1, False), (GROWING, True)])
def test_growing_stop_both_sides(rises, caught):
    """GROWING - 1 growing changes in a row go on; GROWING stop (all far below the runaway bound)."""
    history = [0.05, 0.02] + [0.02 * 1.5 ** k for k in range(1, rises + 1)]
    why = stop_reason(history, RUNAWAY * 1.8)
    measured, limit = f"{rises} growing sweeps", f"{GROWING} in a row"
    if caught:
        check_past_limit(f"wrtp.stop.growing.{rises}", why == "growing", measured, limit)
    else:
        record(f"wrtp.stop.growing.{rises}.inside", why is None, measured, limit, kind="inside")
        assert why is None


@only_nominal
def test_runaway_stop_fires_in_relax(kit, spec, corner, bus_model_nominal, monkeypatch):
    """The runaway stop through relax itself, on the 4-line bus: with the bound lowered below the
    second sweep's change (0.41 V, pattern single) the relaxation stops right after that sweep,
    says so in its ConvergenceError, and runs no third sweep."""
    monkeypatch.setattr(relax_mod, "RUNAWAY", 0.1)
    folder = run_dir(corner.name, "wrtp_forms", "runaway")
    with pytest.raises(ConvergenceError, match=r"2 sweeps \(the change passed the runaway bound 0.18 V") as e:
        wrtp.relax(kit, spec, corner, bus_model_nominal, "single", folder, max_iter=MAX_SWEEPS)
    assert e.value.stop == "runaway" and len(e.value.history) == 1
    assert e.value.history[-1] > 0.1 * corner.vdd and e.value.diverged is None

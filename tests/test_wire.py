"""The bus's p.u.l. wire model: L against an independent source (R: tests/test_metal_r.py), each check with a
case just past its bound; the OpenRCX rules tables; the committed bus case of every corner against
a fresh build; its deck. C and the RC corners: tests/test_rc_corners.py."""
import dataclasses
import shutil

import numpy as np
import pytest

from partivolt import REPO_DIR, acceptance
from partivolt.errors import NoKit
from partivolt.kit import Kit
from partivolt.sim.ngspice import run
from partivolt.unmet import at, check_figure, check_past_limit, record
from partivolt.wire import case, capacitance, inductance, model as wire_model, spiceparams
from partivolt.wire.geometry import cross_section
from partivolt.workdirs import run_dir
from partivolt.wrtp.netlist import mutual_k
from partivolt.wrtp.patterns import bus_cells

JUST = 1e-3     # relative step just inside / just past a bound


@pytest.fixture(scope="module")
def fresh(kit, spec, corner, rc_caps):
    """(model, RcCaps, sources) of the spec's bus at the corner, from the session's drawing and its
    extraction at the corner's RC corner."""
    return case.fresh_model(kit, spec, corner, run_dir(corner.name, "wire", "fresh"), rc_caps[corner.rc_corner])


@pytest.fixture(scope="module")
def xs(kit, spec, corner):
    return cross_section(kit, corner.rc_corner, spec.bus["layer"])


def _sides(name, ok_inside, inside, caught_past, past, bound):
    """A bound's two sides: the value just inside passes, the value just past is caught."""
    record(f"{name}.inside", ok_inside, inside, bound, kind="inside")
    assert ok_inside, f"{name}: a value just inside the bound failed ({inside}, bound {bound})"
    check_past_limit(name, caught_past, past, bound)


# --- R: tests/test_metal_r.py (R(T) against the kit's resistor in ngspice, 0.1 %) ----------------

def _relative_bound_both_sides(quantity, ref, b):
    """ref scaled just inside and just past the bound b, on both sides, and by 2 and 1/2, each
    judged by the gate's own comparator (wire.model.within)."""
    def passes(f):
        return wire_model.within(wire_model.relative_error(ref * f, ref), b)
    for sign in (+1, -1):
        f_in, f_out = 1 + sign * b * (1 - JUST), 1 + sign * b * (1 + JUST)
        _sides(f"wire.{quantity.lower()}.bound.{'high' if sign > 0 else 'low'}",
               passes(f_in), f"{quantity} x {f_in:.5f}", not passes(f_out), f"{quantity} x {f_out:.5f}",
               f"{100 * b:g} %")
    for factor in (2.0, 0.5):
        check_past_limit(f"wire.{quantity.lower()}.factor_{factor:g}", not passes(factor),
                         f"{quantity} x {factor:g}", f"{100 * b:g} %")


def test_spice_expressions():
    params = spiceparams.parse_params([".param a = {0.124+cf*0.0} + mc*GAUSS(0,0.05,1)",
                                       ".param", "+ cf = 1", "+ mc = 1 $ comment", "+ w_dw = -0.039u"])
    assert spiceparams.evaluate(params["a"], params) == pytest.approx(0.124)
    assert spiceparams.evaluate('{"-w_dw/2"}', params) == pytest.approx(0.0195e-6)
    with pytest.raises(NoKit):
        spiceparams.evaluate("{unknown_name*2}", params)


def test_nokit_is_reported():
    with pytest.raises(NoKit, match="nokit"):
        Kit("nokit")


# --- L ---------------------------------------------------------------------------------

def test_l_against_filament_gmd_formula(kit, spec, corner, fresh):
    chk = wire_model.check_l(fresh[0], kit, spec, corner)
    l, ref = chk.model[0] / 1e-12, chk.reference[0] / 1e-12
    check_figure(at(corner, "wire.l.filament_gmd"), chk.ok,
                 f"line 1 to 1..4: {', '.join(f'{x:.4f}' for x in l)} pH/um; second formula "
                 f"{', '.join(f'{x:.4f}' for x in ref)} pH/um; worst {100 * chk.error:.4f} %",
                 f"{100 * chk.bound:g} %")


def test_l_check_bound_both_sides(xs):
    _relative_bound_both_sides("L", inductance.gmd_matrix(xs.width, xs.thickness, 300.0, xs.pitch, 4),
                               acceptance.L_REL)


def test_l_formulas_known_values():
    # exact form is symmetric in the two bars and grows with length; mutual below self
    ls = inductance.bar_self(0.14, 0.35, 300.0)
    m1 = inductance.bar_mutual(0.14, 0.35, 300.0, 0.28)
    assert 0 < m1 < ls
    assert inductance.bar_self(0.14, 0.35, 600.0) > 2 * ls      # log growth per unit length
    # Grover's filament formula for l >> d tends to 2e-7 l (ln(2l/d) - 1) H (l, d in m)
    l, d = 1000.0, 1.0
    approx = 2e-7 * l * 1e-6 * (np.log(2 * l / d) - 1)
    assert inductance.filament_mutual(l, d) == pytest.approx(approx, rel=2e-3)
    with pytest.raises(ValueError):
        inductance.bar_mutual(0.14, 0.35, 300.0, 0.1)                # overlapping bars


def test_k_matrix_positive_definite(fresh):
    k = mutual_k(fresh[0])
    assert np.all(np.linalg.eigvalsh(k) > 0)
    l = fresh[0].l.copy()
    l[0, 1] = l[1, 0] = l[0, 0] * 1.001                                 # K12 just past 1
    with pytest.raises(ValueError, match="positive definite"):
        mutual_k(dataclasses.replace(fresh[0], l=l))


# --- C: the OpenRCX rules tables (the C checks: tests/test_rc_corners.py) ----------------

def test_openrcx_rows_used(kit, corner, xs):
    table = capacitance.rules_table(kit, corner.rc_corner, "met1")
    assert table.metal == 2 and table.context == "OVER 0"               # met1 is the 2nd routing layer
    rows = table.rows_used(xs.spacing)
    assert len(rows) >= 1 and rows[0, 0] <= xs.spacing <= rows[-1, 0]
    with pytest.raises(ValueError):
        table.at(0.5 * xs.spacing)                                      # below the table: no extrapolation


# --- the committed bus case of every corner -------------------------------------------------

def test_case_matches_fresh_build(spec, corner, fresh):
    m = fresh[0]
    toml_path, _ = case.case_paths(corner)
    committed, d = case.read(toml_path)
    assert d["bus"]["corner"] == corner.name and d["bus"]["rc_corner"] == corner.rc_corner
    assert committed.lines == m.lines and committed.segments == m.segments and committed.length == m.length
    assert committed.temperature == corner.temperature
    for name, a, b in (("r", committed.r, m.r), ("l", committed.l, m.l), ("c", committed.c, m.c)):
        nz = np.abs(b) > 0
        err = float(np.max(np.abs(a[nz] / b[nz] - 1)))
        assert err < 1e-4, (f"{toml_path.name}: {name} differs from a fresh build by {100 * err:.3g} %: "
                            f"rerun partivolt.wire.case.write_case_files")
        assert np.all((np.abs(a) > 0) == nz), f"{toml_path.name}: {name}: zero pattern changed"


def test_case_deck_is_current_and_runs(kit, spec, corner):
    toml_path, deck = case.case_paths(corner)
    committed, _ = case.read(toml_path)
    assert deck.read_text() == case.case_deck(kit, spec, corner, committed), \
        f"{deck.name} is stale: rerun partivolt.wire.case.write_case_files"
    folder = run_dir(corner.name, "wire", "case_deck")
    kit.write_section(corner.section, folder / "kit_section.spice")
    for name in bus_cells(spec):
        shutil.copy(REPO_DIR / "tests" / "cases" / f"{name}.sp", folder / f"{name}.sp")
    shutil.copy(deck, folder / deck.name)
    r = run(folder / deck.name, raw="bus.raw")
    assert r.raw.stat().st_size > 0

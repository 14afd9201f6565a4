"""The bus's p.u.l. wire model: R, L and C, each against an independent source, each check with a
case just past its bound; the committed bus case against a fresh extraction; the bus deck."""
import dataclasses
import shutil

import numpy as np
import pytest

from partivolt import REPO_DIR
from partivolt.errors import NoKit
from partivolt.kit import Kit
from partivolt.sim.ngspice import run
from partivolt.unmet import check_figure, check_past_limit, record
from partivolt.wire import case, capacitance, inductance, model as wire_model, spiceparams
from partivolt.wire.geometry import cross_section
from partivolt.wire.rcheck import ngspice_r
from partivolt.wire.resistance import device_for, kit_resistor
from partivolt.workdirs import run_dir
from partivolt.wrtp.netlist import mutual_k

CASE_TOML = REPO_DIR / "tests" / "cases" / "bus4_met1.toml"
CASE_DECK = REPO_DIR / "tests" / "cases" / "bus4_met1.sp"
JUST = 1e-3     # relative step just inside / just past a bound


@pytest.fixture(scope="module")
def fresh(kit, spec, corner):
    """(model, BusCap, sources) from a fresh drawing and extraction of the spec's bus."""
    return case.fresh_model(kit, spec, corner, run_dir(corner.name, "wire", "fresh"))


@pytest.fixture(scope="module")
def xs(kit, spec, corner):
    return cross_section(kit, corner.rc_corner, spec.bus["layer"])


def _sides(name, ok_inside, inside, caught_past, past, bound):
    """A bound's two sides: the value just inside passes, the value just past is caught."""
    record(f"{name}.inside", ok_inside, inside, bound, kind="inside")
    assert ok_inside, f"{name}: a value just inside the bound failed ({inside}, bound {bound})"
    check_past_limit(name, caught_past, past, bound)


# --- R ---------------------------------------------------------------------------------

def test_r_from_kit_against_ngspice_res_generic_m1(kit, spec, corner, fresh, xs):
    length = float(spec.bus["length"])
    r_model = fresh[0].r[0] * length
    r_spice = ngspice_r(kit, corner, spec.bus["layer"], xs.width, length, run_dir(corner.name, "wire", "rcheck"))
    err = wire_model.relative_error(r_model, r_spice)
    check_figure("wire.r.ngspice_res_generic_m1", err <= wire_model.R_BOUND,
                 f"{fresh[0].r[0]:.5g} ohm/um at {corner.temperature:g} C: {r_model:.4g} ohm over "
                 f"{length:g} um vs ngspice {r_spice:.4g} ohm ({100 * err:.2f} %)",
                 f"{100 * wire_model.R_BOUND:g} %")


def _relative_bound_both_sides(quantity, ref, b):
    """ref scaled just inside and just past the bound b, on both sides, and by 2 and 1/2."""
    for sign in (+1, -1):
        f_in, f_out = 1 + sign * b * (1 - JUST), 1 + sign * b * (1 + JUST)
        _sides(f"wire.{quantity.lower()}.bound.{'high' if sign > 0 else 'low'}",
               wire_model.relative_error(ref * f_in, ref) <= b, f"{quantity} x {f_in:.5f}",
               wire_model.relative_error(ref * f_out, ref) > b, f"{quantity} x {f_out:.5f}", f"{100 * b:g} %")
    for factor in (2.0, 0.5):
        check_past_limit(f"wire.{quantity.lower()}.factor_{factor:g}",
                         wire_model.relative_error(ref * factor, ref) > b,
                         f"{quantity} x {factor:g}", f"{100 * b:g} %")


def test_r_check_bound_both_sides():
    _relative_bound_both_sides("R", 365.0, wire_model.R_BOUND)


def test_r_model_reads_the_kit(kit, corner):
    res = kit_resistor(kit, corner.section, "met1")
    assert res.device == "sky130_fd_pr__res_generic_m1"
    assert res.rsh > 0 and res.tc1 > 0 and res.tref > 0 and res.dw != 0
    # the parameters file follows the corner's section (tt -> nom)
    assert any("parameters_res_" in f for f in res.files)
    with pytest.raises(ValueError):
        res.r_per_um(2 * res.dw, 25.0)
    with pytest.raises(ValueError):
        device_for("poly")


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
    check_figure("wire.l.filament_gmd", chk.ok,
                 f"line 1 to 1..4: {', '.join(f'{x:.4f}' for x in l)} pH/um; second formula "
                 f"{', '.join(f'{x:.4f}' for x in ref)} pH/um; worst {100 * chk.error:.4f} %",
                 f"{100 * chk.bound:g} %")


def test_l_check_bound_both_sides(xs):
    _relative_bound_both_sides("L", inductance.gmd_matrix(xs.width, xs.thickness, 300.0, xs.pitch, 4),
                               wire_model.L_BOUND)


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


# --- C ---------------------------------------------------------------------------------

def test_c_against_openrcx_rules(kit, spec, corner, fresh):
    cap = fresh[1]
    chk = wire_model.check_c(cap.ground, cap.coupling, kit, corner, spec.bus["layer"])
    total, coupling = chk.model
    check_figure("wire.c.openrcx", chk.ok,
                 f"ground {', '.join(f'{x:.4f}' for x in cap.ground)} fF/um, coupling "
                 f"{cap.coupling[0, 1]:.4f} fF/um; worst {100 * chk.error:.2f} % (total/rules "
                 f"{np.round(total, 3).tolist()}, "
                 f"coupling/rules {np.round(coupling, 3).tolist()})", f"{100 * chk.bound:g} %")


def test_c_check_bound_both_sides(kit, corner, xs):
    table = capacitance.rules_table(kit, corner.rc_corner, "met1")
    rules = capacitance.bus_caps(table, 4, xs.spacing)
    # caps exactly as the rules have them, then scaled
    cc = np.zeros((4, 4))
    for i in range(3):
        cc[i, i + 1] = cc[i + 1, i] = rules.coupling
    b = wire_model.C_BOUND
    for sign in (+1, -1):
        f_in, f_out = 1 + sign * b * (1 - JUST), 1 + sign * b * (1 + JUST)
        _sides(f"wire.c.bound.{'high' if sign > 0 else 'low'}",
               capacitance.check_caps(rules.ground * f_in, cc * f_in, rules, b).ok, f"C x {f_in:.5f}",
               not capacitance.check_caps(rules.ground * f_out, cc * f_out, rules, b).ok, f"C x {f_out:.5f}",
               f"{100 * b:g} %")
    for factor in (2.0, 0.5):
        caught = not capacitance.check_caps(rules.ground * factor, cc * factor, rules, b).ok
        check_past_limit(f"wire.c.factor_{factor:g}", caught, f"C x {factor:g}", f"{100 * b:g} %")
    # coupling alone doubled (ground kept) is caught too
    check_past_limit("wire.c.coupling_x2", not capacitance.check_caps(rules.ground, 2 * cc, rules, b).ok,
                     "coupling x 2", f"{100 * b:g} %")


def test_openrcx_rows_used(kit, corner, xs):
    table = capacitance.rules_table(kit, corner.rc_corner, "met1")
    assert table.metal == 2 and table.context == "OVER 0"               # met1 is the 2nd routing layer
    rows = table.rows_used(xs.spacing)
    assert len(rows) >= 1 and rows[0, 0] <= xs.spacing <= rows[-1, 0]
    with pytest.raises(ValueError):
        table.at(0.5 * xs.spacing)                                      # below the table: no extrapolation


# --- the committed bus case ---------------------------------------------------------------

def test_case_matches_fresh_build(fresh):
    committed, _ = case.read(CASE_TOML)
    m = fresh[0]
    assert committed.lines == m.lines and committed.segments == m.segments and committed.length == m.length
    for name, a, b in (("r", committed.r, m.r), ("l", committed.l, m.l), ("c", committed.c, m.c)):
        nz = np.abs(b) > 0
        err = float(np.max(np.abs(a[nz] / b[nz] - 1)))
        assert err < 1e-4, f"bus case {name} differs from a fresh build by {100 * err:.3g} %: rerun wire.case.write_case_files"
        assert np.all((np.abs(a) > 0) == nz), f"bus case {name}: zero pattern changed"


def test_case_deck_is_current_and_runs(kit, spec, corner):
    committed, _ = case.read(CASE_TOML)
    assert CASE_DECK.read_text() == case.case_deck(kit, spec, corner, committed), \
        "tests/cases/bus4_met1.sp is stale: rerun partivolt.wire.case.write_case_files"
    folder = run_dir(corner.name, "wire", "case_deck")
    kit.write_section(corner.section, folder / "kit_section.spice")
    shutil.copy(REPO_DIR / "tests" / "cases" / "INV_X1.sp", folder / "INV_X1.sp")
    shutil.copy(CASE_DECK, folder / CASE_DECK.name)
    r = run(folder / CASE_DECK.name, raw="bus.raw")
    assert r.raw.stat().st_size > 0

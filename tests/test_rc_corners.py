"""The bus capacitance of each RC corner (docs/wire-model.md, "C" and "RC corners for sign-off").

Magic in the kit's extraction style of the RC corner (the style that ran read from the .ext
header), OpenRCX with the kit's rules of the RC corner on a DEF of the same drawn bus; the
adopted ground C (OpenRCX's) checked against the 2-D field solve, the adopted coupling (Magic's)
against OpenRCX, each component of every line on its own with its x2 and x0.5 caught; each
sign-off RC corner worse than nominal for its analysis on every line; the SPEF of each corner
carrying that corner's RC corner and C. The bus is drawn and extracted once a session (conftest
fixtures bus_layout, rc_caps).
"""
import dataclasses

import numpy as np
import pytest

from partivolt import acceptance
from partivolt.errors import ToolError
from partivolt.layout import signoff as so
from partivolt.spec import RC_CORNERS
from partivolt.unmet import at, check_figure, check_past_limit, record
from partivolt.validate.path import write_views
from partivolt.views.speccheck import spef_capacitance_mismatches
from partivolt.wire import capacitance as cap
from partivolt.wire import model as wire_model
from partivolt.wire import openrcx
from partivolt.wire.resistance import kit_resistor
from partivolt.workdirs import run_dir

from conftest import only_nominal

JUST = 1e-3                       # relative step just inside / just past a bound
SIGNOFF = ("min", "max")          # the RC corners judged against nominal
LINES = 4
PAIRS = [(k, k + 1) for k in range(LINES - 1)]       # adjacent lines, 0-based


def test_coupling_threshold_keeps_every_coupling():    # the bounds: tests/test_acceptance.py
    assert openrcx.COUPLING_THRESHOLD == 0.0


@pytest.fixture(scope="module")
def field(kit):
    """(ground (N,), isolated) fF/um of the bus cross-section by the 2-D field solve."""
    return wire_model.field_reference(kit, LINES)


def _component(components, fid):
    (c,) = [c for c in components if c.fid == fid]
    return c


# --- the extractions: which style ran, and OpenRCX as its rules say ----------------------------

@pytest.mark.parametrize("rc", RC_CORNERS)
def test_each_rc_corner_extracted_in_its_own_style_and_rules(kit, rc_caps, rc):
    caps = rc_caps[rc]
    assert caps.rc_corner == rc
    assert caps.magic.source == f"Magic {cap.MAGIC_STYLE[rc]}"            # from the .ext header
    assert caps.openrcx.source == f"OpenRCX rules.openrcx.{kit.name}.{rc}.calibre"


def test_magic_style_gate_refuses_a_style_that_did_not_run(kit, bus_layout):
    # Magic keeps its current style, silently, for a name it does not know: only the .ext
    # header tells, and the gate reads it
    with pytest.raises(ToolError, match=r"asked for style ngspice\(nokit\).*extracted in ngspice\(\)") as e:
        so.extract(kit, bus_layout, run_dir("rc-corners", "bad-style"), style="ngspice(nokit)")
    check_past_limit("wire.c.magic_style_gate", True, str(e.value).splitlines()[0][:120],
                     "the .ext header names the style asked for")


def test_chosen_styles_are_the_tech_files(kit):
    styles = so.magic_styles(kit)
    assert styles[0] == so.DEFAULT_STYLE and "ngspice(hrhc)" in styles and "ngspice(lrlc)" in styles
    assert set(cap.MAGIC_STYLE.values()) <= set(styles)


@pytest.mark.parametrize("rc", RC_CORNERS)
def test_openrcx_applies_its_rules_to_the_drawn_length(kit, spec, rc_caps, rc):
    """OpenRCX's ground and coupling are the rules rows at minimum spacing over exactly the drawn
    length (extension 0: a DEF path's default extension would add 0.05 %)."""
    from partivolt.wire.geometry import cross_section
    xs = cross_section(kit, rc, "met1")
    rules = cap.bus_caps(cap.rules_table(kit, rc, "met1"), LINES, xs.spacing)
    got = rc_caps[rc].openrcx
    assert np.allclose(got.ground, rules.ground, rtol=1e-4)
    assert np.allclose(np.diag(got.coupling, 1), rules.coupling, rtol=1e-4)
    far = got.coupling[np.triu_indices(LINES, 2)]
    assert np.all(far == 0) and np.all(rc_caps[rc].magic.coupling[np.triu_indices(LINES, 2)] == 0)


def test_openrcx_gates_fail_on_their_cases(kit, bus_layout, tmp_path):
    log = (run_dir("rc-corners", "extract", "nom", "openrcx") / "openrcx.log").read_text()
    # a run that grounded couplings under the default 0.1 fF threshold
    with pytest.raises(ToolError, match="coupling threshold 0.1"):
        openrcx.check_log(log.replace("is 0.0000 fF", "is 0.1000 fF"), "planted log")
    check_past_limit("wire.c.openrcx.threshold_gate", True, "log: coupling threshold 0.1 fF", "0 fF")
    # a warning after which OpenROAD exits 0 and writes a SPEF: line 4 routed on met2, its pins on met1
    good = openrcx.write_def(bus_layout, tmp_path / "bus.def", 1000)
    y4 = round(1000 * (3 * (bus_layout.width + bus_layout.spacing) + bus_layout.width / 2))
    route = f"+ ROUTED met1 ( 0 {y4} 0 )"
    assert route in good.read_text()
    planted = tmp_path / "planted.def"
    planted.write_text(good.read_text().replace(route, route.replace("met1", "met2")))
    with pytest.raises(ToolError, match=r"(?s)error/warning line.*RCX-0114") as e:
        openrcx.run_def(kit, planted, "nom", tmp_path)
    check_past_limit("wire.c.openrcx.log_gate", True, str(e.value).splitlines()[1][:100], "no [ERROR]/[WARNING]")
    # a SPEF whose net total is not the sum of its caps
    spef = (run_dir("rc-corners", "extract", "nom", "openrcx") / f"{bus_layout.plain_cell}_nom.spef").read_text()
    head = next(line for line in spef.splitlines() if line.startswith("*D_NET *1 "))
    planted = spef.replace(head, f"*D_NET *1 {2 * float(head.split()[2]):g}")
    with pytest.raises(ToolError, match="not the sum of its caps"):
        openrcx.read_spef(planted, LINES)


# --- each component of every line against its reference -------------------------------------

@pytest.mark.parametrize("rc", RC_CORNERS)
@pytest.mark.parametrize("k", range(LINES))
def test_ground_c_against_field_solve(kit, rc_caps, field, rc, k):
    c = _component(wire_model.check_c(rc_caps[rc], kit, field), f"wire.c.{rc}.line{k + 1}.ground")
    check_figure(c.fid, c.ok(), f"OpenRCX {rc_caps[rc].ground[k]:.5f} fF/um, {c.value:.4f} of an isolated "
                 f"line's; field solve {c.reference:.4f} ({100 * (c.value / c.reference - 1):+.1f} %)",
                 f"{100 * acceptance.EXTRACTED_C_REL:g} %")


@pytest.mark.parametrize("rc", RC_CORNERS)
@pytest.mark.parametrize("pair", PAIRS, ids=[f"{i + 1}-{j + 1}" for i, j in PAIRS])
def test_coupling_c_against_openrcx(kit, rc_caps, field, rc, pair):
    i, j = pair
    c = _component(wire_model.check_c(rc_caps[rc], kit, field), f"wire.c.{rc}.line{i + 1}-{j + 1}.coupling")
    check_figure(c.fid, c.ok(), f"{rc_caps[rc].magic.source} {c.value:.5f} fF/um, OpenRCX {c.reference:.5f} "
                 f"({100 * (c.value / c.reference - 1):+.1f} %)", f"{100 * acceptance.EXTRACTED_C_REL:g} %")


def test_components_are_every_line_and_every_coupled_pair(kit, rc_caps, field):
    fids = {c.fid for c in wire_model.check_c(rc_caps["nom"], kit, field)}
    assert fids == ({f"wire.c.nom.line{k + 1}.ground" for k in range(LINES)}
                    | {f"wire.c.nom.line{i + 1}-{j + 1}.coupling" for i, j in PAIRS})
    # a coupling one side has and the other misses is a component, infinitely off
    (c,) = cap.coupling_components("nom", [[0, 1], [1, 0]], [[0, 0], [0, 0]])
    assert not c.ok()


def _planted(caps, which, k, factor):
    """caps with one component scaled: ground of line k, or the coupling of pair k (both entries)."""
    magic, rcx = caps.magic, caps.openrcx
    if which == "ground":
        g = rcx.ground.copy()
        g[k] *= factor
        rcx = dataclasses.replace(rcx, ground=g)
    else:
        i, j = PAIRS[k]
        cc = magic.coupling.copy()
        cc[i, j] *= factor
        cc[j, i] *= factor
        magic = dataclasses.replace(magic, coupling=cc)
    return dataclasses.replace(caps, magic=magic, openrcx=rcx)


@pytest.mark.parametrize("rc", RC_CORNERS)
def test_each_component_x2_and_half_is_caught(kit, rc_caps, field, rc):
    caps = rc_caps[rc]
    for which, count in (("ground", LINES), ("coupling", len(PAIRS))):
        for k in range(count):
            fid = (f"wire.c.{rc}.line{k + 1}.ground" if which == "ground"
                   else f"wire.c.{rc}.line{PAIRS[k][0] + 1}-{PAIRS[k][1] + 1}.coupling")
            for factor in (2.0, 0.5):
                c = _component(wire_model.check_c(_planted(caps, which, k, factor), kit, field), fid)
                check_past_limit(f"{fid}.x{factor:g}", not c.ok(),
                                 f"{which} x {factor:g}: {100 * (c.value / c.reference - 1):+.1f} %",
                                 f"{100 * acceptance.EXTRACTED_C_REL:g} %")


def test_c_bound_both_sides():
    """Just inside and just past the bound, each side, through the gate's comparator (Component.ok)."""
    b = acceptance.EXTRACTED_C_REL
    for sign, side in ((+1, "high"), (-1, "low")):
        inside = cap.Component("c", 1 + sign * b * (1 - JUST), 1.0, "")
        past = cap.Component("c", 1 + sign * b * (1 + JUST), 1.0, "")
        record(f"wire.c.bound.{side}.inside", inside.ok(), f"x {inside.value:.5f}", f"{100 * b:g} %", kind="inside")
        assert inside.ok()
        check_past_limit(f"wire.c.bound.{side}", not past.ok(), f"x {past.value:.5f}", f"{100 * b:g} %")


@only_nominal
def test_spef_c_bound_both_sides(spec, corner, bus_model, tmp_path):
    """The SPEF C comparator (spef_capacitance_mismatches at SPEF_C_REL) on SPEFs written from the
    wire model with every C scaled just inside and just past the bound, on each side. The step is 1 %
    of the bound (not JUST): the SPEF's 6-digit numbers move a line's sum by about 1e-6."""
    b, step = acceptance.SPEF_C_REL, 1e-2
    for sign, side in ((+1, "high"), (-1, "low")):
        f_in, f_out = 1 + sign * b * (1 - step), 1 + sign * b * (1 + step)
        spefs = {f: write_views(spec, corner, dataclasses.replace(bus_model, c=bus_model.c * f), "partivolt_lib",
                                tmp_path / f"{side}_{f:.6f}").spef for f in (f_in, f_out)}
        inside = spef_capacitance_mismatches(spefs[f_in], corner, bus_model)
        record(f"views.spef.c.bound.{side}.inside", inside == [], f"C x {f_in:.6f}", f"{100 * b:g} %", kind="inside")
        assert inside == [], inside
        past = [m for m in spef_capacitance_mismatches(spefs[f_out], corner, bus_model) if "ground C" in m]
        check_past_limit(f"views.spef.c.bound.{side}", len(past) == LINES, f"C x {f_out:.6f}: {past[:1]}",
                         f"{100 * b:g} %")


# --- the ground C decision: Magic's shielding against the field solve's ------------------------

def test_magic_inner_ground_is_what_the_field_solve_refutes(rc_caps, field):
    """Evidence for taking ground C from OpenRCX: an inner line's ground relative to an outer
    line's, Magic against the field solve, is far past the bound; OpenRCX's is nearer."""
    fg, _ = field
    solved = fg[1] / fg[0]
    magic = rc_caps["nom"].magic.ground[1] / rc_caps["nom"].magic.ground[0]
    rcx = rc_caps["nom"].openrcx.ground[1] / rc_caps["nom"].openrcx.ground[0]
    caught = not cap.Component("magic_ground_inner_over_outer", magic, solved, "inner / outer ground").ok()
    check_past_limit("wire.c.nom.magic_ground_inner_over_outer", caught,
                     f"Magic {magic:.3f}, OpenRCX {rcx:.3f}, field solve {solved:.3f}",
                     f"{100 * acceptance.EXTRACTED_C_REL:g} %")
    assert abs(rcx / solved - 1) < abs(magic / solved - 1) / 2


# --- sign-off RC corners: worse than nominal for their analysis on every line -------------------

def _line_totals(caps):
    return cap.totals(caps.ground, caps.coupling)


def _line_r(kit, corner, rc):
    return kit_resistor(kit, corner.section, "met1", rc_corner=rc).r_per_um(0.14, corner.temperature)


@pytest.mark.parametrize("rc", SIGNOFF)
@pytest.mark.parametrize("k", range(LINES))
def test_signoff_rc_corner_is_worse_than_nominal(kit, spec, rc_caps, rc, k):
    nominal = spec.corner()
    total, nom_total = _line_totals(rc_caps[rc])[k], _line_totals(rc_caps["nom"])[k]
    sign = ">=" if rc == "max" else "<="
    check_figure(f"wire.rc_corner.{rc}.line{k + 1}.total_c", bool(cap.worse_than_nominal(rc, total, nom_total)),
                 f"{total:.5f} fF/um, nominal {nom_total:.5f} ({100 * (total / nom_total - 1):+.1f} %)",
                 f"{sign} nominal")
    r, r_nom = _line_r(kit, nominal, rc), _line_r(kit, nominal, "nom")
    check_figure(f"wire.rc_corner.{rc}.line{k + 1}.r", bool(cap.worse_than_nominal(rc, r, r_nom)),
                 f"{r:.5f} ohm/um at {nominal.temperature:g} C, nominal {r_nom:.5f} "
                 f"({100 * (r / r_nom - 1):+.1f} %)", f"{sign} nominal")


def test_signoff_rc_corner_cases_that_fail(kit, bus_layout, rc_caps):
    """Magic's plain lrlc as 'min' (its inner lines get more C than nominal) and OpenRCX's plain
    max as 'max' (every line less) are not sign-off corners; nor is a hair past nominal."""
    nom = _line_totals(rc_caps["nom"])
    lrlc = so.extract(kit, bus_layout, run_dir("rc-corners", "magic-lrlc"), style="ngspice(lrlc)")
    as_min = cap.totals(lrlc.ground, lrlc.coupling)
    check_past_limit("wire.rc_corner.min.magic_lrlc", not cap.worse_than_nominal("min", as_min, nom).all(),
                     f"Magic ngspice(lrlc) totals {np.round(as_min, 4).tolist()} fF/um, nominal "
                     f"{np.round(nom, 4).tolist()}", "<= nominal on every line")
    rcx_max = rc_caps["max"].openrcx
    as_max = cap.totals(rcx_max.ground, rcx_max.coupling)
    check_past_limit("wire.rc_corner.max.openrcx_max", not cap.worse_than_nominal("max", as_max, nom).all(),
                     f"OpenRCX max totals {np.round(as_max, 4).tolist()} fF/um, nominal "
                     f"{np.round(nom, 4).tolist()}", ">= nominal on every line")
    for rc, factor in (("max", 1 - JUST), ("min", 1 + JUST)):
        check_past_limit(f"wire.rc_corner.{rc}.just_past", not cap.worse_than_nominal(rc, nom * factor, nom).all(),
                         f"nominal x {factor}", f"{'>=' if rc == 'max' else '<='} nominal")
        assert cap.worse_than_nominal(rc, nom, nom).all()
    with pytest.raises(ValueError):
        cap.worse_than_nominal("typ", nom, nom)


# --- the wire model and the SPEF of every corner carry the corner's RC corner -------------------

def test_build_refuses_capacitance_of_another_rc_corner(kit, spec, rc_caps):
    corner = next(c for c in spec.corners.values() if c.rc_corner == "max")
    with pytest.raises(ValueError, match="pairs RC corner max"):
        wire_model.build(kit, spec, corner, rc_caps["nom"])
    with pytest.raises(ValueError, match="RC corner None"):
        wire_model.build(kit, spec, corner, rc_caps["max"].magic)


def test_spef_belongs_to_the_corner_and_its_rc_corner(kit, spec, corner, rc_caps, tmp_path):
    model = wire_model.build(kit, spec, corner, rc_caps[corner.rc_corner])
    views = write_views(spec, corner, model, "partivolt_lib", tmp_path / "right")
    bad = spef_capacitance_mismatches(views.spef, corner, model)
    check_figure(at(corner, "views.spef.c"), not bad,
                 f"{views.spef.name}: {'; '.join(bad) or 'name, header and C of every line as the model'}",
                 f"RC corner {corner.rc_corner}, C within {100 * acceptance.SPEF_C_REL:g} %")
    # the same corner's SPEF written with another RC corner's C (and R) must fail
    other = "nom" if corner.rc_corner != "nom" else "max"
    wrong = wire_model.build(kit, spec, dataclasses.replace(corner, rc_corner=other), rc_caps[other])
    views = write_views(spec, corner, wrong, "partivolt_lib", tmp_path / "wrong")
    bad = spef_capacitance_mismatches(views.spef, corner, model)
    check_past_limit(at(corner, "views.spef.c.other_rc"), any("ground C" in b for b in bad),
                     f"C of RC corner {other}: {bad[0] if bad else 'passed'}", f"C of RC corner {corner.rc_corner}")
    # and a SPEF named or headed for another corner fails on its name and header
    moved = views.spef.with_name(views.spef.name.replace(f"_{corner.rc_corner}.spef", f"_{other}.spef"))
    moved.write_text(views.spef.read_text().replace(f"rc_corner {corner.rc_corner} ", f"rc_corner {other} "))
    bad = spef_capacitance_mismatches(moved, corner, wrong)
    assert any("not named" in b for b in bad) and any("header" in b for b in bad)

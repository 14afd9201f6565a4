"""Metal R with temperature and per RC corner (issue 5, items 2 and 3; docs/metal-r.md).

The wire model's r(T), as model.build gives it and as the SPEF carries it, against ngspice's run of
the kit's own sky130_fd_pr__res_generic_m1 at -40, 25, 100 and 125 C and at every corner, held to
acceptance.RT_REL (0.1 %); the bound's two sides; ngspice's TNOM accounted for; three tc faults planted
where they would arise (the kit resistor the model uses), each a patch (tests/faults/tc_*.patch)
applied to a copy of the code and run there (tests/patched.py), caught with the error that failed it.
"""
import dataclasses

import numpy as np
import pytest

from partivolt import REPO_DIR, acceptance
from partivolt.errors import SimulationError
from partivolt.layout.signoff import BusCap
from partivolt.sim import ngspice
from partivolt.unmet import at, check_figure, check_past_limit, record
from partivolt.views import spef
from partivolt.views.path import PathDesign
from partivolt.wire import case, model as wire_model, rcheck
from partivolt.wire.capacitance import RcCaps
from partivolt.wire.geometry import cross_section
from partivolt.wire.resistance import RES_PARAMETERS, device_for, kit_resistor
from partivolt.workdirs import run_dir

CASE_TOML = REPO_DIR / "tests" / "cases" / "bus4_met1_tt_025C_1v80.toml"
JUST = 1e-3                  # relative step just inside / just past the bound
OLD_BOUND = 0.02             # the bound of the check before issue 5 (one temperature, the corner's)
# planted in the kit resistor the wire model uses: patches tests/faults/<name>.patch
FAULTS = ("tc_dropped", "tc_x1_5", "tc_x1000")


def _temperatures(spec):
    return sorted(set(rcheck.CHECK_TEMPERATURES) | {c.temperature for c in spec.corners.values()})


def _corner_of(spec, rc):
    """The first of the spec's corners paired with RC corner `rc`."""
    return next(c for c in spec.corners.values() if c.rc_corner == rc)


@pytest.fixture(scope="module")
def width(kit, spec):
    return cross_section(kit, "nom", spec.bus["layer"]).width


@pytest.fixture(scope="module")
def kit_r(kit, spec):
    """{rc: KitR}: ngspice's R of the kit's resistor at every temperature, one process an RC corner."""
    layer, length = spec.bus["layer"], float(spec.bus["length"])
    return {rc: rcheck.ngspice_r_t(kit, rc, layer, cross_section(kit, rc, layer).width, length,
                                   _temperatures(spec), run_dir("metal_r", rc))
            for rc in RES_PARAMETERS}


@pytest.fixture(scope="module")
def caps():
    """{rc: RcCaps} from the committed bus case's C, labelled with each RC corner (model.build
    takes only the corner's own; the R checks do not depend on C)."""
    m, d = case.read(CASE_TOML)
    bus = BusCap(ground=np.asarray(d["c"]["ground_ff_per_um"], float),
                 coupling=np.asarray(d["c"]["coupling_ff_per_um"], float), length=m.length)
    return {rc: RcCaps(rc_corner=rc, magic=bus, openrcx=bus) for rc in RES_PARAMETERS}


def _worst(model_r, reference):
    """(error, T, line) of the worst relative error of {T: (N,) ohm} against {T: ohm}."""
    return max((rcheck.relative_error(r, reference[t]), t, k + 1)
               for t, rs in model_r.items() for k, r in enumerate(rs))


def _spef_text(spec, corner, m, path):
    design = PathDesign(lines=m.lines, victim=int(spec.bus["victim"]), driver=spec.bus["driver"])
    return spef.write(design, m, corner, spec, path, date="0").read_text()


# --- the bound -------------------------------------------------------------------------

def test_check_temperatures_are_the_specifications():      # the bound: tests/test_acceptance.py
    assert rcheck.CHECK_TEMPERATURES == (-40.0, 25.0, 100.0, 125.0)


def test_bound_both_sides():
    ref, b = 362.465, acceptance.RT_REL
    for sign, side in ((+1, "high"), (-1, "low")):
        inside, past = ref * (1 + sign * b * (1 - JUST)), ref * (1 + sign * b * (1 + JUST))
        ok = rcheck.within(rcheck.relative_error(inside, ref))
        record(f"wire.r_t.bound.{side}.inside", ok, f"R x {inside / ref:.7f}", "0.1 %", kind="inside")
        assert ok, f"a value just inside the bound failed: R x {inside / ref:.7f}"
        check_past_limit(f"wire.r_t.bound.{side}", not rcheck.within(rcheck.relative_error(past, ref)),
                         f"R x {past / ref:.7f}", "0.1 %")


def test_spef_bound_both_sides(kit, spec, nominal, caps, kit_r, tmp_path):
    """The SPEF comparator (views.speccheck.spef_r_mismatches at RT_REL) on SPEFs written with R
    just inside and just past 0.1 % of ngspice's, on each side. The step is 1 % of the bound here
    (not JUST): the SPEF's 6-digit numbers move a net's total by up to 1.4e-6."""
    ref = kit_r[nominal.rc_corner].ohm[nominal.temperature]
    m = wire_model.build(kit, spec, nominal, caps[nominal.rc_corner])
    b, step, lines = acceptance.RT_REL, 1e-2, m.lines

    def bad(f, name):
        scaled = dataclasses.replace(m, r=np.full(lines, ref / m.length * f))
        text = _spef_text(spec, nominal, scaled, tmp_path / f"{name}.spef")
        return rcheck.spef_r_mismatches(text, ref, lines, "ngspice")

    for sign, side in ((+1, "high"), (-1, "low")):
        f_in, f_out = 1 + sign * b * (1 - step), 1 + sign * b * (1 + step)
        inside = bad(f_in, f"{side}_in")
        record(f"views.spef.r.bound.{side}.inside", inside == [], f"R x {f_in:.6f}", "0.1 %", kind="inside")
        assert inside == [], inside
        past = bad(f_out, f"{side}_out")
        check_past_limit(f"views.spef.r.bound.{side}", len(past) == lines, f"R x {f_out:.6f}: {past[:1]}",
                         "0.1 %")


# --- the kit's parameters per RC corner ----------------------------------------------------

def test_kit_resistor_follows_the_rc_corner(kit, spec):
    seen = {}
    for rc, name in RES_PARAMETERS.items():
        res = kit_resistor(kit, "ss", spec.bus["layer"], rc)
        files = [f.rsplit("/", 1)[-1] for f in res.files]
        assert files == ["sky130.lib.spice", f"parameters_res_{name}.spice", "models_resistors.spice"], files
        assert res.rc_corner == rc and res.tref == 30.0
        seen[rc] = res
    # the sheet resistance and the narrowing both grow from low to high R
    assert seen["min"].rsh < seen["nom"].rsh < seen["max"].rsh
    assert seen["min"].dw < seen["nom"].dw < seen["max"].dw
    # the process section does not move the metal: ss and tt read the same nominal resistor
    assert dataclasses.replace(kit_resistor(kit, "tt"), files=()) == dataclasses.replace(seen["nom"], files=())
    with pytest.raises(ValueError, match="RC corner"):
        kit_resistor(kit, "tt", "met1", "typ")
    with pytest.raises(ValueError, match="not above 2 dw"):
        seen["nom"].r_per_um(2 * seen["nom"].dw, 25.0)
    with pytest.raises(ValueError, match="not a metal layer"):
        device_for("poly")


# --- R(T) against ngspice ---------------------------------------------------------------

@pytest.mark.parametrize("rc", list(RES_PARAMETERS))
def test_r_t_against_ngspice(kit, spec, caps, kit_r, rc):
    """The p.u.l. r model.build gives at each temperature (times length) within 0.1 % of ngspice."""
    ref = kit_r[rc]
    assert ref.tnom == 30.0
    model_r = rcheck.pipeline_r(kit, spec, _corner_of(spec, rc), caps[rc], ref.ohm)
    for t, rs in model_r.items():
        err = max(rcheck.relative_error(r, ref.ohm[t]) for r in rs)
        check_figure(f"wire.r_t.{rc}.{rcheck.temperature_tag(t)}", rcheck.within(err),
                     f"model {rs[0]:.6f} ohm vs ngspice {ref.ohm[t]:.6f} ohm ({ref.section}, TNOM "
                     f"{ref.tnom:g} C), worst line {100 * err:.2e} %", "0.1 %")


def test_ngspice_tnom_accounted_for(kit, spec, width, kit_r):
    """ngspice's default TNOM (27 C) against the formula taken at 27 C agrees as closely: the whole
    difference is the reference temperature. Left unaccounted (tref 30 C against ngspice at 27 C),
    the check fails."""
    length = float(spec.bus["length"])
    at27 = rcheck.ngspice_r_t(kit, "nom", spec.bus["layer"], width, length, rcheck.CHECK_TEMPERATURES,
                              run_dir("metal_r", "tnom27"), tnom=rcheck.NGSPICE_DEFAULT_TNOM)
    res = kit_resistor(kit, "tt", spec.bus["layer"], "nom")
    as27 = dataclasses.replace(res, tref=rcheck.NGSPICE_DEFAULT_TNOM)
    for t in rcheck.CHECK_TEMPERATURES:
        err = rcheck.relative_error(as27.r_per_um(width, t) * length, at27.ohm[t])
        check_figure(f"wire.r_t.tnom27.{rcheck.temperature_tag(t)}", rcheck.within(err),
                     f"formula with tref 27 C {as27.r_per_um(width, t) * length:.6f} ohm vs ngspice at "
                     f"TNOM 27 C {at27.ohm[t]:.6f} ohm ({100 * err:.2e} %)", "0.1 %")
    errs = {t: rcheck.relative_error(res.r_per_um(width, t) * length, at27.ohm[t])
            for t in rcheck.CHECK_TEMPERATURES}
    check_past_limit("wire.r_t.tnom_unaccounted", not all(rcheck.within(e) for e in errs.values()),
                     "model (tref 30 C) vs ngspice at TNOM 27 C: "
                     + ", ".join(f"{100 * e:.3f} % at {t:g} C" for t, e in errs.items()), "0.1 %")


def test_a_run_at_another_tnom_or_missing_a_temperature_is_an_error(kit, spec, width, kit_r):
    """The gate on ngspice's log: the TNOM it reports, and every temperature printed once."""
    ref = kit_r["nom"]
    run = ngspice.run(ref.deck)
    log, measures, temps = run.log, run.measures(), list(ref.ohm)
    assert rcheck.read_run(ref.deck, log, measures, temps, ref.tnom) == ref.ohm
    with pytest.raises(SimulationError, match="TNOM"):
        rcheck.read_run(ref.deck, log, measures, temps, ref.tnom + 1e-5)   # the log prints TNOM to 1e-6 C
    with pytest.raises(SimulationError, match="TNOM"):
        rcheck.read_run(ref.deck, log, measures, temps + [150.0], ref.tnom)
    with pytest.raises(SimulationError, match="printed"):
        rcheck.read_run(ref.deck, log, measures[:-1], temps, ref.tnom)


# --- every corner: the model's R and the SPEF's ------------------------------------------

def test_spef_r_at_the_corner(kit, spec, corner, caps, kit_r, tmp_path):
    """The SPEF's R at the corner against ngspice at the corner's temperature and RC corner; a SPEF
    written at another temperature or another RC corner's R fails."""
    t, ref = corner.temperature, kit_r[corner.rc_corner]
    lines = int(spec.bus["lines"])
    m = wire_model.build(kit, spec, corner, caps[corner.rc_corner])
    err = max(rcheck.relative_error(r * m.length, ref.ohm[t]) for r in m.r)
    check_figure(at(corner, "wire.r_t"), rcheck.within(err),
                 f"{m.r[0] * m.length:.6f} ohm vs ngspice {ref.ohm[t]:.6f} ohm at {t:g} C, rc "
                 f"{corner.rc_corner} ({100 * err:.2e} %)", "0.1 %")
    what = f"ngspice kit resistor at {t:g} C, rc {corner.rc_corner}"
    bad = rcheck.spef_r_mismatches(_spef_text(spec, corner, m, tmp_path / "c.spef"), ref.ohm[t], lines, what)
    check_figure(at(corner, "views.spef.r"), bad == [], "; ".join(bad) or
                 f"{lines} bus nets at {ref.ohm[t]:.6f} ohm within 0.1 %", "0.1 %")

    others = sorted({c.temperature for c in spec.corners.values()} - {t})
    for name, wrong in ((f"temperature_{others[0]:g}C", dataclasses.replace(corner, temperature=others[0])),
                        ("temperature_plus_1C", dataclasses.replace(corner, temperature=t + 1.0)),
                        ("rc_" + ("nom" if corner.rc_corner != "nom" else "max"),
                         dataclasses.replace(corner, rc_corner="nom" if corner.rc_corner != "nom" else "max"))):
        wm = wire_model.build(kit, spec, wrong, caps[wrong.rc_corner])
        text = _spef_text(spec, corner, wm, tmp_path / f"{name}.spef")
        bad = rcheck.spef_r_mismatches(text, ref.ohm[t], lines, what)
        check_past_limit(at(corner, f"views.spef.r.{name}"), len(bad) == lines, "; ".join(bad[:1]), "0.1 %")


# --- planted faults: patches on a copy of the code (tests/patched.py) -----------------------

R_T_IN_COPY = """
import dataclasses, json, sys
from pathlib import Path
import numpy as np
from partivolt import spec as spec_mod
from partivolt.kit import Kit
from partivolt.layout.signoff import BusCap
from partivolt.views import spef
from partivolt.views.path import PathDesign
from partivolt.views.speccheck import spef_r_totals
from partivolt.wire import case, model as wire_model, rcheck
from partivolt.wire.capacitance import RcCaps
from partivolt.wire.geometry import cross_section
case_toml, out = Path(sys.argv[1]), Path(sys.argv[2])
temperatures = [float(t) for t in sys.argv[3:]]
out.mkdir(parents=True)
spec = spec_mod.load()
kit, corner = Kit(spec.kit), spec.corner()
bus = spec.bus
m, d = case.read(case_toml)       # the committed case's C (R does not depend on it)
c = BusCap(ground=np.asarray(d["c"]["ground_ff_per_um"], float),
           coupling=np.asarray(d["c"]["coupling_ff_per_um"], float), length=m.length)
caps = RcCaps(rc_corner=corner.rc_corner, magic=c, openrcx=c)
design = PathDesign(lines=int(bus["lines"]), victim=int(bus["victim"]), driver=bus["driver"])
got = {}
for t in temperatures:       # the wire model at T and the SPEF written from it, as a run writes it
    at_t = dataclasses.replace(corner, temperature=t)
    wm = wire_model.build(kit, spec, at_t, caps)
    totals = spef_r_totals(spef.write(design, wm, at_t, spec, out / f"{t:g}.spef", date="0").read_text(), wm.lines)
    r = [totals[k + 1] for k in range(wm.lines)]
    assert np.allclose(r, wm.r * wm.length, rtol=1e-5), "the SPEF does not carry the model's r"
    got[t] = r
width = cross_section(kit, corner.rc_corner, bus["layer"]).width
ref = rcheck.ngspice_r_t(kit, corner.rc_corner, bus["layer"], width, float(bus["length"]), temperatures, out / "ngspice")
print(json.dumps({"corner": corner.name, "rc": corner.rc_corner, "spef": list(got.items()),
                  "ngspice": list(ref.ohm.items())}))
"""


@pytest.mark.parametrize("fault", [None, *FAULTS])
def test_planted_tc_faults_are_caught(nominal, kit_r, fault, tmp_path):
    """tests/faults/tc_{dropped,x1_5,x1000}.patch, each on a copy of the code: the wire model and
    the SPEF written from it at the four temperatures, against ngspice's run of the kit's resistor in
    the same copy; the SPEF's R fails the R(T) figure. An unpatched copy passes the same figure and
    its ngspice reference is the work tree's (kit_r)."""
    import patched
    if fault is not None:
        patched.names(f"{fault}.patch", f"wire.r_t.{nominal.rc_corner}.n40C")
    copy = patched.copy_with(fault and f"{fault}.patch", tmp_path / "copy")
    temps = rcheck.CHECK_TEMPERATURES
    got = patched.run_in(copy, R_T_IN_COPY, CASE_TOML.relative_to(REPO_DIR), tmp_path / "run", *temps)
    assert (got["corner"], got["rc"]) == (nominal.name, nominal.rc_corner)
    spef_r = {float(t): np.array(r) for t, r in got["spef"]}
    ref = {float(t): r for t, r in got["ngspice"]}
    assert list(spef_r) == list(ref) == list(temps)
    assert all(ref[t] == pytest.approx(kit_r[nominal.rc_corner].ohm[t], rel=1e-9) for t in temps), \
        "the copy's ngspice reference is not the work tree's"
    err, t, line = _worst(spef_r, ref)
    old = rcheck.relative_error(spef_r[25.0][0], ref[25.0])
    measured = (f"worst {100 * err:.3g} % at {t:g} C (line {line}: {spef_r[t][line - 1]:.6g} ohm vs ngspice "
                f"{ref[t]:.6g} ohm); by temperature "
                + ", ".join(f"{100 * rcheck.relative_error(spef_r[x][0], ref[x]):.3g} % at {x:g} C" for x in spef_r)
                + f"; at 25 C alone, the old check's one temperature and 2 % bound: {100 * old:.3g} %")
    if fault is None:
        check_figure("wire.r_t.fault.none", rcheck.within(err), measured, "0.1 %")
        return
    # recorded as every planted fault is (tests/test_planted.py): fault.<name>.<the figure that caught it>
    fid = f"wire.r_t.{nominal.rc_corner}.{rcheck.temperature_tag(t)}"
    check_past_limit(f"fault.{fault}.{fid}", not rcheck.within(err), measured, "0.1 %")
    if fault != "tc_x1000":
        # the claim of the issue: these two passed the old bound
        assert old <= OLD_BOUND, measured

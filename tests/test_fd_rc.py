"""The RC side (issue 11, item 3; docs/fd-rc.md): the kit's long xhigh_po poly resistor as a
distributed RC line in ngspice, its RC Foster fit and checks, and the shunt C of a metal line.
Every figure goes through check_figure, and each bound has a planted case that must fail through
the same comparator:

- lengths in um (the kit's .option scale): R(2 l) / 2 R(l); past: l written in metres
  (tests/faults/fd_rc_length_in_metres.patch on a copy of the code: ngspice refuses the deck);
- Z converges on doubling the segments; R_dc and the low-frequency C against the kit's one resistor
  of the whole length (an independent deck); past: a chain of N kit instances of l / N
  (tests/faults/fd_rc_chained.patch on a copy of the code);
- fit_rc within 1 % with the fewest poles; Lemma 1 ('RC'), positive elements, Re Z >= 0;
  past: a pole flipped positive, R_inf negative;
- the Foster subcircuit read back by ngspice within 1 % of |Z|; past: a section left out;
- the kit names no dielectric property for its interconnect; the line's C from the field solve is
  fitted with no section; past: a Debye pole planted in the C table.
"""
import dataclasses
import json

import numpy as np
import pytest

import patched
from partivolt.fd import ladder, rc
from partivolt.fd.foster import RCFoster, elements_positive, fit_shunt, lemma1, passive
from partivolt.unmet import check_figure, check_past_limit
from partivolt.wire import fieldsolve

CHAINED = 16                   # the planted chain of kit instances: 16 and 32 of them
SHUNT_GEOMETRIES = ("met5_2um", "met1_2um")
DEBYE = (0.10, 1e9)            # the planted dielectric: +10 % of C below a pole at 1 GHz


def within(error, bound):
    """The comparator every check here goes through."""
    return error <= bound


@pytest.fixture(scope="module")
def study(kit, tmp_path_factory):
    st = rc.study(kit, tmp_path_factory.mktemp("fd_rc"))
    print("\n" + "\n".join(st.summary()))
    return st


# rc.line_table in a copy of the code: the line's tables at the given segment counts
LINE_TABLES_IN_COPY = """
import json, sys
from partivolt import spec as spec_mod
from partivolt.fd import rc
from partivolt.kit import Kit
f_hz, out, counts = json.loads(sys.argv[1]), sys.argv[2], [int(n) for n in sys.argv[3:]]
kit = Kit(spec_mod.load().kit)
tabs = [rc.line_table(kit, f_hz, n, out) for n in counts]
print(json.dumps([{"f": t.f.tolist(), "z": [[v.real, v.imag] for v in t.z], "r_dc": t.r_dc,
                   "segments": t.segments} for t in tabs]))
"""

# rc.kit_reference in a copy of the code; an ngspice refusal is returned, not raised
KIT_REFERENCE_IN_COPY = """
import json, sys
from partivolt import spec as spec_mod
from partivolt.errors import SimulationError
from partivolt.fd import rc
from partivolt.kit import Kit
try:
    ref = rc.kit_reference(Kit(spec_mod.load().kit), sys.argv[1])
    print(json.dumps({"r_ohm": ref.r_ohm, "r2_ohm": ref.r2_ohm}))
except SimulationError as e:
    print(json.dumps({"refused": str(e)}))
"""


@pytest.fixture(scope="module")
def chained(study, tmp_path_factory):
    """tests/faults/fd_rc_chained.patch on a copy of the code: the line written as a chain of
    CHAINED and 2 x CHAINED kit instances, its tables on the study's band."""
    name = "fd_rc_chained.patch"
    patched.names(name, "fd.rc.n_convergence", "fd.rc.r_dc", "fd.rc.c_lf")
    copy = patched.copy_with(name, tmp_path_factory.mktemp("fd_rc_chained") / "copy")
    got = patched.run_in(copy, LINE_TABLES_IN_COPY, json.dumps(study.table.f.tolist()), copy / "line",
                         CHAINED, 2 * CHAINED)
    tabs = [rc.LineTable(f=np.array(t["f"]), z=np.array([complex(*v) for v in t["z"]]), r_dc=t["r_dc"],
                         segments=t["segments"]) for t in got]
    assert [t.segments for t in tabs] == [CHAINED, 2 * CHAINED]
    assert all(np.array_equal(t.f, study.table.f) for t in tabs)
    return tabs


# --- the kit's line ---------------------------------------------------------------------------

def test_lengths_are_read_in_um(study, tmp_path):
    err = study.checks["um"]
    check_figure("fd.rc.kit.length_um", within(err, rc.UM_REL), f"{err:.2g}", rc.UM_REL)
    # tests/faults/fd_rc_length_in_metres.patch on a copy of the code: rc_kit.sp with l in metres
    name = "fd_rc_length_in_metres.patch"
    patched.names(name, "fd.rc.kit.length_um")
    copy = patched.copy_with(name, tmp_path / "copy")
    got = patched.run_in(copy, KIT_REFERENCE_IN_COPY, copy / "kit")
    assert "1000u" in (copy / "kit" / "rc_kit.sp").read_text(), "the patched deck does not give l in metres"
    if "refused" in got:       # the kit's own formulas (log(leff / w)) cannot take leff < 0
        assert got["refused"].startswith("ngspice failed on") and "rc_kit.sp" in got["refused"], got["refused"]
        why = got["refused"].split(": ", 1)[1].split(";")[0].strip()
        caught, measured = True, f"ngspice refused the deck (the kit's leff < 0): {why}"
    else:
        err = abs(got["r2_ohm"] / got["r_ohm"] / 2 - 1)
        caught, measured = not within(err, rc.UM_REL), f"{err:.2g}"
    check_past_limit("fd.rc.kit.length_um.metres", caught, measured, rc.UM_REL)


def test_segments_converge(study, chained):
    tab = study.table
    print(f"\nN = {tab.segments}; moves on doubling {tab.history[1:]}")
    check_figure("fd.rc.n_convergence", within(tab.move, rc.N_TOL), f"{tab.move:.2g} at N = {tab.segments}",
                 rc.N_TOL)
    move = rc.relative_move(*chained)
    check_past_limit("fd.rc.n_convergence.chained", not within(move, rc.N_TOL),
                     f"{move:.2g} from {CHAINED} to {2 * CHAINED} instances", rc.N_TOL)


def test_dc_resistance_and_low_frequency_c(study, chained):
    ref = study.reference
    print(f"\nkit: R {ref.r_ohm:.12g} ohm, C {ref.c_f:.6g} F; line: R_dc {study.table.r_dc:.12g}, "
          f"C_lf {rc.low_frequency_c(study.table):.6g}")
    err = study.checks["r_dc"]
    check_figure("fd.rc.r_dc", within(err, rc.R_DC_REL), f"{err:.2g}", rc.R_DC_REL)
    err = study.checks["c_lf"]
    check_figure("fd.rc.c_lf", within(err, rc.C_LF_REL), f"{err:.2g}", rc.C_LF_REL)
    # the chain repeats the heads and the cap's end allowance once an instance
    err = abs(chained[0].r_dc / ref.r_ohm - 1)
    check_past_limit("fd.rc.r_dc.chained", not within(err, rc.R_DC_REL), f"{err:.2g}", rc.R_DC_REL)
    err = abs(rc.low_frequency_c(chained[0]) / ref.c_f - 1)
    check_past_limit("fd.rc.c_lf.chained", not within(err, rc.C_LF_REL), f"{err:.2g}", rc.C_LF_REL)


# --- the fit ------------------------------------------------------------------------------------

def test_fit_with_fewest_poles(study):
    fit = study.fit
    n = max(fit.report)
    check_figure("fd.rc.fit", within(fit.error, rc.MAX_ERROR), f"{fit.error:.3g} with {n} poles", rc.MAX_ERROR)
    fewer = min(fit.report[k] for k in range(n))
    check_figure("fd.rc.fit.fewest_poles", not within(fewer, rc.MAX_ERROR),
                 f"{fewer:.3g} at best with fewer than {n}", rc.MAX_ERROR)


def test_lemma1_elements_and_passivity(study):
    net = study.fit.net
    ok, why = study.lemma1
    first = net.poles()[0] if len(net.poles()) else None
    check_figure("fd.rc.lemma1", ok and first == 0, "; ".join(why) or f"first a pole at {first}, alternating",
                 "RC pattern, a pole at the origin first")
    ok, why = study.elements
    check_figure("fd.rc.elements_positive", ok, "; ".join(why) or "all >= 0", ">= 0")
    pas = study.passivity
    check_figure("fd.rc.passive", pas.ok, f"min Re Z {pas.worst:.4g} ohm at {pas.f_worst:.3g} Hz",
                 f"Re Z >= 0 on {pas.f_hz[0]:.3g} .. {pas.f_hz[-1]:.3g} Hz")
    # planted: the last section's C negated, its pole +1 / (R C) in the right half plane
    r, c = net.sections[-1]
    flipped = dataclasses.replace(net, sections=net.sections[:-1] + ((r, -c),))
    ok, why = lemma1(flipped.poles(), flipped.zeros(), "RC")
    check_past_limit("fd.rc.lemma1.pole_flipped", not ok, "; ".join(why), "RC pattern")
    ok, why = elements_positive(flipped)
    check_past_limit("fd.rc.elements_positive.pole_flipped", not ok, "; ".join(why), ">= 0")
    # planted: R_inf below minus the smallest Re Z of the fit: Re Z < 0 where it is smallest
    low = dataclasses.replace(net, r_inf=net.r_inf - 1.01 * pas.worst)
    pas_low = passive(low.z, study.table.f)
    check_past_limit("fd.rc.passive.r_inf_negative", not pas_low.ok,
                     f"min Re Z {pas_low.worst:.4g} ohm at {pas_low.f_worst:.3g} Hz", "Re Z >= 0")


def test_subckt_read_back_by_ngspice(study, tmp_path):
    err = study.checks["read_back"]
    print(f"\nread back at {study.read_back_f} Hz: ngspice {study.read_back_z}")
    check_figure("fd.rc.read_back", within(err, rc.READ_BACK_REL), f"{err:.3g}", rc.READ_BACK_REL)
    # planted: the network written without its last section
    net = study.fit.net
    short = RCFoster(net.r_inf, net.c0, net.sections[:-1])
    z = rc.read_back(short, study.read_back_f, tmp_path)
    pick = np.searchsorted(study.table.f, study.read_back_f)
    err = float(np.max(np.abs(z - study.table.z[pick]) / np.abs(study.table.z[pick])))
    check_past_limit("fd.rc.read_back.section_left_out", not within(err, rc.READ_BACK_REL), f"{err:.3g}",
                     rc.READ_BACK_REL)


# --- the metal line's shunt C ------------------------------------------------------------------------

def test_kit_names_no_interconnect_dielectric(kit, tmp_path):
    hits = rc.dielectric_mentions(kit)
    files = rc.interconnect_files(kit)
    check_figure("fd.rc.shunt.kit_dielectric", not hits,
                 f"{len(hits)} line(s) in {len(files)} files" + (f": {hits[:3]}" if hits else ""), "none")
    planted = tmp_path / "planted.tlef"
    planted.write_text("LAYER met1\n  TYPE ROUTING ;\n  DIELECTRIC 3.9 ;\nEND met1\n")
    hits = rc.dielectric_mentions(kit, [planted])
    check_past_limit("fd.rc.shunt.kit_dielectric.planted", bool(hits), f"{len(hits)} line(s)", "none")


def _shunt_table(c):
    f = ladder.table_freqs()
    return f[f <= ladder.BAND_HZ], np.full(np.count_nonzero(f <= ladder.BAND_HZ), c)


def test_shunt_c_needs_no_pole(kit):
    for name in SHUNT_GEOMETRIES:
        layer, width = ladder.GEOMETRIES[name]
        geom = ladder.geometry(kit, layer, width, name=name)
        c = rc.shunt_c(kit, geom)
        finer = rc.shunt_c(kit, geom, fine=fieldsolve.FINE / 2, growth=1 + (fieldsolve.GROWTH - 1) / 2)
        move = abs(finer / c - 1)
        check_figure(f"fd.rc.shunt.mesh.{name}", within(move, fieldsolve.CONVERGENCE_BOUND),
                     f"{move:.2g}", fieldsolve.CONVERGENCE_BOUND)
        f, tab = _shunt_table(c)
        fit = fit_shunt(f, tab, max_error=rc.MAX_ERROR)
        print(f"\n{name}: C = {c * 1e12:.5g} pF/m (finer mesh {finer * 1e12:.5g}); fit_shunt: "
              f"{len(fit.net.sections)} sections, C {fit.net.c * 1e12:.5g} pF/m, G {fit.net.g}, report {fit.report}")
        check_figure(f"fd.rc.shunt.sections.{name}", len(fit.net.sections) == 0, len(fit.net.sections), 0)
        err = abs(fit.net.c / c - 1)
        check_figure(f"fd.rc.shunt.c.{name}", within(err, rc.MAX_ERROR), f"{err:.2g}", rc.MAX_ERROR)
    # planted: a Debye dielectric, C(f) = C (1 + a / (1 + (f / fp)^2)) with its loss G(f)
    amp, fp = DEBYE
    f, tab = _shunt_table(c)
    x = (f / fp) ** 2
    debye = tab * (1 + amp / (1 + x))
    g = amp * c * 2 * np.pi * fp * x / (1 + x)
    fit = fit_shunt(f, debye, g, max_error=rc.MAX_ERROR)
    print(f"planted Debye pole: {len(fit.net.sections)} section(s), report {fit.report}")
    check_past_limit("fd.rc.shunt.sections.debye_pole", len(fit.net.sections) > 0,
                     f"{len(fit.net.sections)} section(s), 0 poles off by {fit.report[0]:.3g}", 0)

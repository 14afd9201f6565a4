"""The 12-line bus (issue 8, item 1): the spec's [buses.bus12] through the chain of the 4-line bus,
at the default corner only.

Magic draw, both DRCs, LVS, extraction; the wire model and its checks (L against the filament
formula, each C component against its reference, R(T) against ngspice's run of the kit resistor);
the committed case files (tests/cases/bus12_met1_*); the full run and WR-TP (today's default split)
on the patterns single, opposite and alternating, every line's far end held to the acceptance
bounds after its settle proof. Its own just-past-limit layout cases, drawn at the victim line:
one grid step under minimum width or spacing fails both DRCs, a short or an open fails LVS.
Figure ids carry the bus: 'bus12.layout.<fault>.<gate>', '<corner>/bus12.wire...',
'<corner>/bus12.wrtp.<pattern>.line<k>.<edge>.<quantity>'.
"""

import numpy as np
import pytest

import test_layout as layout_tests
from partivolt import REPO_DIR, acceptance, wrtp
from partivolt.errors import SpecError
from partivolt.layout import signoff as so
from partivolt.layout.rules import manufacturing_grid, metal_rules
from partivolt import spec as spec_mod
from partivolt.unmet import at, check_figure, check_past_limit
from partivolt.wire import case, model as wire_model, rcheck
from partivolt.wire.geometry import cross_section
from partivolt.workdirs import run_dir
from partivolt.wrtp import accuracy
from partivolt.wrtp.patterns import ALL_PATTERNS, pattern
from partivolt.wrtp.relax import TOL

BUS = "bus12"
LVS_SCHEMATIC = REPO_DIR / "tests" / "cases" / "bus12_met1_lvs.spice"
# the layouts and the gates run on each: test_layout.GATES, through test_layout.run_gates


@pytest.fixture(scope="module")
def spec12(spec):
    return spec.with_bus(BUS)


def fid(name):
    return f"{BUS}.{name}"


# --- the spec and the patterns ---------------------------------------------------------------

def test_spec_names_the_12_line_bus_with_its_victim_in_the_middle(spec, spec12):
    b = spec12.bus
    assert b["lines"] == 12 and b["layer"] == "met1"
    assert abs((b["victim"] - 1) - (b["lines"] - b["victim"])) == 1      # 5 lines one side, 6 the other
    assert spec.bus["lines"] == 4 and spec.bus["victim"] == 2           # the project's bus is untouched
    with pytest.raises(SpecError, match="unknown bus 'bus5'"):
        spec.with_bus("bus5")


@pytest.mark.parametrize("victim, ok", [(12, True), (13, False), (0, False)])
def test_spec_victim_must_be_a_line_of_its_bus(tmp_path, victim, ok):
    text = spec_mod.DEFAULT_SPEC.read_text()
    f = tmp_path / "spec.toml"
    f.write_text(text.replace("victim = 6 ", f"victim = {victim} ", 1))
    assert f.read_text() != text
    if ok:
        assert spec_mod.load(f).with_bus(BUS).bus["victim"] == victim
    else:
        with pytest.raises(SpecError, match=r"\[buses.bus12\] victim = "):
            spec_mod.load(f)


def test_alternating_pattern(spec12):
    p = pattern(spec12, "alternating")
    v = spec12.bus["victim"]
    assert p.switching() == list(range(1, 13)) and not p.quiet()
    for k in range(1, 13):
        assert p.signs[k - 1] == (-1 if abs(k - v) % 2 else 1), k        # odd distance: opposite
    single, opposite = pattern(spec12, "single"), pattern(spec12, "opposite")
    assert single.switching() == [v] and opposite.switching() == [v - 1, v, v + 1]


# --- layout: draw, both DRCs, LVS, extraction, and the cases just past each limit -------------

@pytest.fixture(scope="module")
def runs(kit, spec12, nominal, tmp_path_factory):
    """{fault: {'layout': Future, gate: Future}}: the clean bus (None) and each fault at the victim
    (test_layout.PATCHES, each on a copy of the code, draws its fault at the middle line)."""
    b = spec12.bus
    assert b["lines"] // 2 == b["victim"], "the patches draw their fault at the middle line"

    def gate(name, layout, folder):
        if name == "extract":
            return so.extract_rc(kit, layout, nominal.rc_corner, folder)
        if name == "lvs":
            return so.lvs(kit, layout, folder, reference=LVS_SCHEMATIC)
        return getattr(so, name)(kit, layout, folder)

    return layout_tests.run_gates(kit, run_dir(BUS, "layout"), LVS_SCHEMATIC, tmp_path_factory.mktemp("bus12-copies"),
                                  gate, lines=b["lines"], length=float(b["length"]), layer=b["layer"])


def result(runs, fault, gate):
    runs[fault]["layout"].result()
    return runs[fault][gate].result()


def test_drawn_at_minimum_and_faults_one_grid_step_past(kit, runs, spec12):
    width, spacing = metal_rules(kit, "met1")
    step, v = manufacturing_grid(kit), spec12.bus["victim"]
    widths, gaps = layout_tests.widths_and_gaps(kit, result(runs, None, "layout"))
    assert widths == [width] * 12 and gaps == [spacing] * 11
    widths, _ = layout_tests.widths_and_gaps(kit, result(runs, "narrow_width", "layout"))
    assert widths == [width] * (v - 1) + [round(width - step, 4)] + [width] * (12 - v)
    _, gaps = layout_tests.widths_and_gaps(kit, result(runs, "narrow_gap", "layout"))
    assert gaps[v - 2:v] == [round(spacing - step, 4), round(spacing + step, 4)]
    assert gaps[:v - 2] + gaps[v:] == [spacing] * 9


def test_clean_bus_passes_every_gate(runs):
    assert result(runs, None, "magic_drc") == 0
    assert result(runs, None, "klayout_drc") == 0
    matched, report = result(runs, None, "lvs")
    assert matched, report.read_text()[-2000:]


def test_schematic_template_gives_the_committed_case(kit, runs, tmp_path):
    written = so.write_schematic(kit, result(runs, None, "layout"), tmp_path / "ref.spice")
    assert written.read_text() == LVS_SCHEMATIC.read_text()


@pytest.mark.parametrize("fault, magic_rule, klayout_rule", [
    ("narrow_width", "(met1.1)", "m1.1"),
    ("narrow_gap", "(met1.2)", "m1.2")])
def test_one_step_under_minimum_fails_both_drcs(kit, runs, fault, magic_rule, klayout_rule):
    layout = result(runs, fault, "layout")
    count = result(runs, fault, "magic_drc")
    why = (layout.mag.parent.parent / "magic_drc" / "drc_why.txt").read_text()
    check_past_limit(fid(f"layout.{fault}.magic_drc"), count > 0 and magic_rule in why,
                     f"{count} error(s), {magic_rule} {'reported' if magic_rule in why else 'NOT reported'}",
                     "0 errors")
    count = result(runs, fault, "klayout_drc")
    categories = so.klayout_categories(layout.mag.parent.parent / "klayout_drc" / f"{layout.cell}.lyrdb")
    check_past_limit(fid(f"layout.{fault}.klayout_drc"), count > 0 and klayout_rule in categories,
                     f"{count} violation(s) {categories}", "0 violations")


@pytest.mark.parametrize("fault", ["short", "open"])
def test_short_and_open_fail_lvs(runs, fault):
    matched, report = result(runs, fault, "lvs")
    final = [line for line in report.read_text().splitlines() if line.startswith("Final result:")]
    check_past_limit(fid(f"layout.{fault}.netgen_lvs"), not matched and bool(final),
                     final[0] if final else "no final result", f"'{so.MATCH_LINE}'")


# --- the wire model and its checks --------------------------------------------------------------

@pytest.fixture(scope="module")
def fresh(kit, spec12, nominal, runs):
    """(model, RcCaps, sources) of the 12-line bus from this session's drawing and extraction."""
    return case.fresh_model(kit, spec12, nominal, run_dir(BUS, "wire"), result(runs, None, "extract"))


def test_case_matches_fresh_build(spec12, nominal, fresh):
    toml_path, _ = case.case_paths(nominal, spec12.bus)
    committed, d = case.read(toml_path)
    m = fresh[0]
    assert d["bus"]["corner"] == nominal.name and committed.lines == m.lines == 12
    for name, a, b in (("r", committed.r, m.r), ("l", committed.l, m.l), ("c", committed.c, m.c)):
        nz = np.abs(b) > 0
        assert np.all((np.abs(a) > 0) == nz), f"{toml_path.name}: {name}: zero pattern changed"
        err = float(np.max(np.abs(a[nz] / b[nz] - 1)))
        assert err < 1e-4, f"{toml_path.name}: {name} differs from a fresh build by {100 * err:.3g} %"


def test_l_against_filament_gmd_formula(kit, spec12, nominal, fresh):
    chk = wire_model.check_l(fresh[0], kit, spec12, nominal)
    check_figure(at(nominal, fid("wire.l.filament_gmd")), chk.ok, f"worst {100 * chk.error:.4f} % "
                 f"(L11 {chk.model[0, 0] / 1e-12:.4f}, L1,12 {chk.model[0, -1] / 1e-12:.4f} pH/um)",
                 f"{100 * chk.bound:g} %")


def test_each_c_component_against_its_reference(kit, fresh, nominal):
    caps = fresh[1]
    components = wire_model.check_c(caps, kit, wire_model.field_reference(kit, 12))
    assert len(components) == 12 + 11            # every line's ground, every adjacent pair's coupling
    for c in components:
        check_figure(at(nominal, fid(c.fid)), c.ok(), f"{c.value:.5f} against {c.reference:.5f} "
                     f"({100 * (c.value / c.reference - 1):+.2f} %)", f"{100 * acceptance.EXTRACTED_C_REL:g} %")


def test_r_against_the_kit_resistor_in_ngspice(kit, spec12, nominal, fresh):
    b = spec12.bus
    width = cross_section(kit, nominal.rc_corner, b["layer"]).width
    kit_r = rcheck.ngspice_r_t(kit, nominal.rc_corner, b["layer"], width, float(b["length"]),
                               [nominal.temperature], run_dir(BUS, "metal_r"))
    model = fresh[0]
    ref = kit_r.ohm[float(nominal.temperature)]
    worst = max(rcheck.relative_error(r * model.length, ref) for r in model.r)
    check_figure(at(nominal, fid("wire.r_t")), rcheck.within(worst),
                 f"12 lines {model.r[0] * model.length:.4f} ohm, kit {ref:.4f} ohm, worst {100 * worst:.2g} %",
                 f"{100 * acceptance.RT_REL:g} %")


# --- the full run and WR-TP ---------------------------------------------------------------------

@pytest.fixture(scope="module")
def model12(spec12, nominal):
    return case.read(case.case_paths(nominal, spec12.bus)[0])[0]


@pytest.fixture(scope="module", params=ALL_PATTERNS)
def ran(request, kit, spec12, nominal, model12):
    """(table, Relaxation, full Waveforms, folder) of one pattern on the 12-line case."""
    folder = run_dir(nominal.name, BUS, "wrtp", request.param)
    table, relaxed, full = wrtp.run_pattern(kit, spec12, nominal, model12, request.param, folder)
    print(f"\n{BUS} {request.param}: {relaxed.iterations} sweeps\n{table.to_string()}")
    return table, relaxed, full, folder


def test_case_deck_is_the_full_run_of_pattern_single(kit, spec12, nominal, model12):
    """The committed deck is current: what the full run of 'single' renders and runs."""
    _, deck = case.case_paths(nominal, spec12.bus)
    assert deck.read_text() == case.case_deck(kit, spec12, nominal, model12), \
        f"{deck.name} is stale: rerun partivolt.wire.case.write_case_files"


def test_wrtp_matches_full_run(ran, spec12, nominal):
    table, relaxed, full, folder = ran
    figs = wrtp.figures(table)      # compare() proved every line settled in its window first
    assert len(figs) == sum(2 * (2 if sign else 1) for sign in full.pattern.signs)
    for f, ok, measured, bound in figs:
        check_figure(at(nominal, fid(f)), ok, measured, bound)
    if full.pattern.name == "single":
        assert (folder / "full" / "bus_full.sp").read_text() == \
            case.case_paths(nominal, spec12.bus)[1].read_text()


def test_every_line_settles_in_its_window(ran, nominal):
    """The windows come from the 12-line bus's slowest mode: the settle residuals of the full run and
    of WR-TP, every line and edge, the worst as a figure (the settle proof's own tolerance)."""
    _, relaxed, full, _ = ran
    worst = max(abs(r) for w in (full, relaxed.waveforms) for k in range(1, 13) for edge in accuracy.EDGES
                for r in accuracy.settle_residuals(w, k, edge, nominal.vdd).values())
    check_figure(at(nominal, fid(f"wrtp.{full.pattern.name}.settle")), worst <= accuracy.SETTLE_TOL * nominal.vdd,
                 f"{1e3 * worst:.3f} mV (window {1e9 * full.stimulus.window:.3f} ns)",
                 f"{1e3 * accuracy.SETTLE_TOL * nominal.vdd:.1f} mV")


def test_sweep_count(ran, nominal):
    """The default update (two-level) within issue 8's target, every pattern of the 12-line bus."""
    _, relaxed, full, _ = ran
    target = acceptance.TWO_LEVEL_SWEEPS
    check_figure(at(nominal, fid(f"wrtp.{full.pattern.name}.sweeps")), relaxed.iterations <= target,
                 f"{relaxed.iterations} sweeps (last change {relaxed.history[-1] * 1e3:.3f} mV, true error "
                 f"{relaxed.true_error[-1] * 1e3:.3f} mV)", f"<= {target} sweeps to {TOL * 1e3:g} mV")
    assert relaxed.history[-1] < TOL and len(relaxed.history) == relaxed.iterations - 1

"""Own cells and their characterisation: tables, pin capacitance, windows, failures, the written Liberty,
at every corner (the full grid at the default corner, the spec's sample at the others).

The library is built once a session a corner (conftest `liberty`). Held-out validation, truth
tables, timing sense by simulation, OpenSTA/Yosys and the kit comparison are checked elsewhere.
"""
import re

import numpy as np
import pytest
from liberty.parser import parse_liberty

from partivolt import REPO_DIR, decks
from partivolt.char import build_library, cells, library, logic, nldm
from partivolt.validate import judge
from partivolt.char.model import Cell, LibraryModel, Pin, Table, TimingArc
from partivolt.errors import PartivoltError, SimulationError, ToolError
from partivolt.measure import Thresholds
from partivolt.sim.ngspice import Run, run
from partivolt.unmet import check_past_limit, record
from partivolt.validate.libread import read_liberty
from partivolt.views import liberty_lint

from partivolt.char.__main__ import sample_path

from conftest import is_sampled, only_nominal
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@pytest.fixture(scope="session")
def built(judged):
    """The corner's characterised library, every table (the judge's draft: conftest `judged`):
    (path, parsed library group)."""
    return judged.draft, parse_liberty(judged.draft.read_text())


def test_written_is_the_draft_less_what_was_left_out(judged, built):
    """The written Liberty holds every table of the draft but the output edges and cells the judge
    left out, with the same values."""
    _, draft = built
    written = parse_liberty(judged.path.read_text())
    got = {(c, str(t.get("related_pin")), n): t.get_group(n).get_array("values")
           for c, _, t in _arcs(written) for n in TABLES if t.get_groups(n)}
    want = {}
    for c, _, t in _arcs(draft):
        pin = str(t.get("related_pin")).strip('"')
        if judge.cell_id(judged.grid, c) in judged.left_out:
            continue
        for n in TABLES:
            if judge.edge_id(judged.grid, c, pin, judge.EDGE_OF_ENTRY[n]) not in judged.left_out:
                want[(c, str(t.get("related_pin")), n)] = t.get_group(n).get_array("values")
    assert sorted(got) == sorted(want)
    assert all(np.array_equal(got[k], want[k]) for k in got)


def grid_of(spec, corner):
    """(cells, slews, loads) CI characterises at the corner."""
    if is_sampled(spec, corner):
        s = spec.sample
        return s["cells"], s["slews"], s["loads"]
    ch = spec.characterisation
    return list(cells.CELLS), ch["slews"], ch["loads"]


def _arcs(lib):
    """(cell name, output pin group, timing group) for every timing arc of the library."""
    for cell in lib.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                yield str(cell.args[0]), pin, timing


def _pin(lib, cell, pin):
    return lib.get_group("cell", cell).get_group("pin", pin)


# --- the cells ----------------------------------------------------------------------------------

def test_cell_descriptions_match_their_files():
    for c in cells.CELLS.values():
        assert c.check() is c
        assert set(c.ports) == set(c.inputs) | {c.output} | set(cells.SUPPLY_PINS)
        assert c.area == pytest.approx(c.sites * 0.46 * 2.72)


def test_cells_parse_in_ngspice(kit, corner, tmp_path):
    """Each cell file loads with the kit's models; at the operating point its output is at the rail
    its function gives for all inputs high."""
    models = kit.write_section(corner.section, tmp_path / "models.spice")
    for c in cells.CELLS.values():
        folder = tmp_path / c.name
        folder.mkdir()
        deck = folder / f"op_{c.name}.sp"
        deck.write_text(decks.render(
            "char_op.sp", cell=c.name, input_text="all high", corner=corner.name, models=models,
            cell_file=c.file, temperature=corner.temperature, vdd=corner.vdd, ports=" ".join(c.ports),
            input_sources="\n".join(f"V{p} {p} 0 {corner.vdd}" for p in c.inputs), output=c.output))
        want = corner.vdd * logic.evaluate(c.function, {p: 1 for p in c.inputs})
        assert run(deck).measure("vout") == pytest.approx(want, abs=0.01 * corner.vdd), c.name


def test_arc_side_inputs_must_sensitise():
    bad = cells.CellSpec("NAND2_X1", ("A", "B"), "Y", "!(A&B)", 3, (cells.ArcSpec("A", {"B": 0}),))
    with pytest.raises(Exception, match="block arc A"):
        bad.check()


def test_unknown_cell_names_the_known_ones():
    with pytest.raises(Exception, match="unknown cell 'NOR9_X1'.*INV_X1"):
        cells.cell("NOR9_X1")


# --- the ramp and the thresholds ----------------------------------------------------------------

def test_ramp_from_header(header):
    th = Thresholds.from_header(header)
    # the kit: 20/80, derate 1 -> a Liberty slew s is a 0-100 ramp of s / 0.6
    assert nldm.ramp_per_slew(th, header.slew_derate, True) == pytest.approx(1 / 0.6)
    # 30/70 and a derate of 0.5: s * 0.5 between thresholds, so s * 0.5 / 0.4 from 0 to 100
    other = Thresholds(slew_lower_rise=0.3, slew_upper_rise=0.7, slew_lower_fall=0.3, slew_upper_fall=0.7)
    assert nldm.ramp_per_slew(other, 0.5, False) == pytest.approx(1.25)


# --- the tables ------------------------------------------------------------------------------

def test_drive_is_the_names():
    """A cell's drive (its load axis and capacitance limit scale with it) is the N of its _XN."""
    for name, c in cells.CELLS.items():
        assert c.drive == int(re.search(r"_X(\d+)", name).group(1)), name


def test_every_arc_has_four_tables_on_the_spec_grid(built, spec, corner):
    """The spec's slews; the spec's loads times the cell's drive (INV_X4's reach 0.32 pF)."""
    _, lib = built
    names, slews, loads = grid_of(spec, corner)
    assert len(slews) >= 5 and len(loads) >= 5
    arcs = [(c, str(t.get("related_pin")).strip('"')) for c, _, t in _arcs(lib)]
    assert sorted(arcs) == sorted((n, a.related_pin) for n in names for a in cells.cell(n).arcs)
    for cell, _, timing in _arcs(lib):
        for name in TABLES:
            table = timing.get_group(name)
            values = table.get_array("values")
            assert values.shape == (len(slews), len(loads)), (cell, name)
            assert np.allclose(table.get_array("index_1")[0], slews)
            assert np.allclose(table.get_array("index_2")[0], np.array(loads) * cells.cell(cell).drive)


def test_tables_finite_and_monotone_in_load(built):
    """Transitions positive; every table grows with load. A cell delay may be negative (slow input,
    small load, fast corner: the output crosses 50 % before the input does), never clamped."""
    _, lib = built
    for cell, _, timing in _arcs(lib):
        for name in TABLES:
            v = timing.get_group(name).get_array("values")
            assert np.all(np.isfinite(v)), (cell, name)
            if name.endswith("_transition"):
                assert np.all(v > 0), (cell, name, v.min())
            assert np.all(np.diff(v, axis=1) > 0), (cell, name)


def test_timing_sense_follows_the_function(built):
    _, lib = built
    for cell, pin, timing in _arcs(lib):
        function = str(pin.get("function")).strip('"')
        related = str(timing.get("related_pin")).strip('"')
        inputs = cells.cell(cell).inputs
        assert str(timing.get("timing_sense")) == logic.timing_sense(function, related, inputs)


def test_pin_capacitance(built, spec, corner):
    """capacitance is the larger of rise and fall; the buffer's input, with 0.52 + 0.79 um of gate
    against the inverter's 0.65 + 1.0 um, takes the width ratio (0.79) of its charge within 10%."""
    _, lib = built
    caps = {}
    for c in map(cells.cell, grid_of(spec, corner)[0]):
        for p in c.inputs:
            g = _pin(lib, c.name, p)
            rise, fall, cap = (float(g.get(k)) for k in ("rise_capacitance", "fall_capacitance", "capacitance"))
            assert rise > 0 and fall > 0 and cap == pytest.approx(max(rise, fall), rel=1e-6)
            caps[(c.name, p)] = cap
    ratio = caps[("BUF_X1", "A")] / caps[("INV_X1", "A")]
    assert ratio == pytest.approx((0.52 + 0.79) / (0.65 + 1.0), rel=0.10)


def test_limits_from_the_spec(built, spec, corner):
    """max_transition as the spec says; max_capacitance the spec's limit times the drive, or less where
    an output transition would pass max_transition within it (and at that load it reaches max_transition)."""
    path, lib = built
    tables = read_liberty(path)
    mt = spec.limits["max_transition"]
    for c in map(cells.cell, grid_of(spec, corner)[0]):
        cap = float(_pin(lib, c.name, c.output).get("max_capacitance"))
        limit = spec.limits["max_capacitance"] * c.drive
        assert 0 < cap <= limit
        arcs = tables[c.name].arcs
        worst = max(np.interp(cap, t.index_2, row) for a in arcs for e in ("rise_transition", "fall_transition")
                    for t in [a.tables[e]] for row in t.values[t.index_1 <= mt])
        assert worst <= mt * (1 + 1e-5)
        if cap < limit:
            assert worst == pytest.approx(mt, rel=1e-4)
        for p in c.inputs:
            assert float(_pin(lib, c.name, p).get("max_transition")) == spec.limits["max_transition"]
        assert float(lib.get_group("cell", c.name).get("area")) == pytest.approx(c.area)


def test_written_library_lints_clean(built, judged, corner):
    path, lib = built
    assert liberty_lint.lint(path) == [] and liberty_lint.lint(judged.path) == []
    assert str(lib.args[0]) == f"partivolt_{corner.name}"


# --- windows and failures ------------------------------------------------------------------

def _one_point_arc(kit, corner, header, folder, slew, load, **window):
    """Run INV_X1's arc at one (slew ns, load pF) point; returns its tables or raises."""
    th = Thresholds.from_header(header)
    c = cells.cell("INV_X1")
    deck = nldm.write_arc_deck(kit, corner, c, c.arcs[0], [slew], [load], th, header.slew_derate, folder, **window)
    return nldm.read_arc(run(deck), c, c.arcs[0], [slew], [load], corner.vdd, header.slew_derate)


def test_window_long_enough_at_the_slowest_point(kit, corner, header, spec, tmp_path):
    slew, load = max(spec.characterisation["slews"]), max(spec.characterisation["loads"])
    tables, c_rise, c_fall = _one_point_arc(kit, corner, header, tmp_path, slew, load)
    assert all(np.all(v > 0) for v in tables.values())


@only_nominal
def test_window_too_short_to_settle_names_the_deck(kit, corner, header, tmp_path):
    # fast input, largest load, 15 kohm x load instead of the rule's 43 kohm (INV_X1 at tt, its 0.71 um
    # PMOS): the output crosses 80% but is still far from its rail when the next edge would start
    with pytest.raises(SimulationError, match=r"char_INV_X1_A\.sp.*did not settle") as error:
        _one_point_arc(kit, corner, header, tmp_path, 0.01, 0.08, settle_base=0.3e-9, settle_r=15e3)
    check_past_limit("char.settle.window_too_short", True, _why(error.value, "did not settle"),
                     f"within {100 * nldm.SETTLE_TOL:g} % of VDD of the rail before the next edge")


@only_nominal
def test_failed_measure_names_the_deck(kit, corner, header, tmp_path):
    # a window far too short: the output never reaches the far slew threshold, the measure fails
    with pytest.raises(SimulationError, match=r"ngspice failed on .*char_INV_X1_A\.sp: .*measure") as error:
        _one_point_arc(kit, corner, header, tmp_path, 0.01, 0.08, settle_base=1e-12, settle_r=100.0)
    check_past_limit("char.measure.window_far_too_short", True, _why(error.value, "measure"),
                     "every .meas found in the window")


def _why(error, word):
    """The line of an error message that holds `word`, with the folders cut off (for the report)."""
    line = next(l for l in str(error).splitlines() if word in l)
    return re.sub(r"/\S*/", "", line).strip()[:160]


def _fake_run(vend_a, vend_b):
    log = "\n".join(f"{n} = {v!r}" for n, v in
                    zip(nldm.MEASURES, (1e-11, 2e-11, 1e-11, 2e-11, vend_a, vend_b, -3.8e-15, 3.8e-15)))
    return Run(deck=REPO_DIR / "fake_deck.sp", log=log, raw=None)


@only_nominal
@pytest.mark.parametrize("off, ok", [(0.995, True), (1.005, False)])
def test_settle_tolerance_both_sides(corner, off, ok):
    """The settle gate: an output just inside SETTLE_TOL of its rail passes, just past fails."""
    c = cells.cell("INV_X1")
    vdd = corner.vdd
    miss = off * nldm.SETTLE_TOL * vdd
    fake = _fake_run(vend_a=miss, vend_b=vdd - miss)   # INV: input rise -> output falls to 0 V
    value, bound = f"{1e3 * miss:.3f} mV from the rail", f"{1e3 * nldm.SETTLE_TOL * vdd:.3f} mV"
    if ok:
        tables, _, _ = nldm.read_arc(fake, c, c.arcs[0], [0.1], [0.01], vdd, 1.0)
        assert tables["cell_fall"][0, 0] == pytest.approx(0.01)
        record("char.settle.tolerance", True, value, bound, kind="inside")
    else:
        with pytest.raises(SimulationError, match="fake_deck.sp.*did not settle") as error:
            nldm.read_arc(fake, c, c.arcs[0], [0.1], [0.01], vdd, 1.0)
        check_past_limit("char.settle.tolerance", True, f"{value}: {_why(error.value, 'did not settle')}", bound)


@only_nominal
def test_missing_measures_name_the_deck(corner):
    fake = Run(deck=REPO_DIR / "fake_deck.sp", log="dly_a = 1e-11\n", raw=None)
    c = cells.cell("INV_X1")
    with pytest.raises(SimulationError, match="fake_deck.sp: expected 8 measures"):
        nldm.read_arc(fake, c, c.arcs[0], [0.1], [0.01], corner.vdd, 1.0)


@only_nominal
def test_build_library_refuses_a_library_that_fails_lint(kit, spec, corner, tmp_path, monkeypatch):
    grid = np.array([0.1, 0.2]), np.array([0.01, 0.02])
    bad = np.array([[0.01, 0.02], [-0.001, 0.03]])          # one negative transition
    good = np.array([[0.01, 0.02], [0.02, 0.03]])
    tables = {n: Table(*grid, bad if n == "rise_transition" else good) for n in TABLES}
    model = LibraryModel(f"partivolt_{corner.name}", [Cell("INV_X1", 3.7536, [
        Pin("A", "input", 0.002, 0.002, 0.002, max_transition=1.5),
        Pin("Y", "output", function="!A", max_capacitance=0.08,
            timing=[TimingArc("A", "negative_unate", tables)])], dict(cells.PG_PINS))])
    monkeypatch.setattr(library, "characterise", lambda *a, **k: model)
    with pytest.raises(ToolError, match="negative value") as error:
        build_library(kit, spec, corner, out=tmp_path / "bad.lib")
    check_past_limit("char.build.negative_transition", True, _why(error.value, "negative value"),
                     "every transition >= 0")


@only_nominal
def test_bad_grid_is_a_spec_error(kit, spec, corner, tmp_path):
    from dataclasses import replace
    from partivolt.errors import SpecError
    bad = replace(spec, characterisation={**spec.characterisation, "loads": [0.01, 0.005]})
    with pytest.raises(SpecError, match="increasing"):
        nldm.characterise(kit, bad, corner, tmp_path)


# --- the committed sample ----------------------------------------------------------------------

def test_sample_is_clean_and_current(judged, spec, corner):
    """samples/ holds each corner's sample (its cells on its sub-grid) as characterised now: every
    sampled point against this session's fresh characterisation (the full grid's same points at
    the default corner). Refresh: python -m partivolt.char all --sample."""
    path, lib = judged.path, parse_liberty(judged.path.read_text())
    sample_file = sample_path(corner)
    assert sample_file.is_file(), f"no sample {sample_file}: python -m partivolt.char {corner.name} --sample"
    assert liberty_lint.lint(sample_file) == []
    text = sample_file.read_text()
    assert not re.search(r"\bcell\s*\(\s*\"?sky130", text), "a kit cell in our sample"
    sample = parse_liberty(text)
    assert sorted(str(c.args[0]) for c in sample.get_groups("cell")) == sorted(spec.sample["cells"])
    fresh = {(c, str(t.get("related_pin")), n): t.get_group(n) for c, _, t in _arcs(lib) for n in TABLES
             if t.get_groups(n)}
    held = {(c, str(t.get("related_pin")), n) for c, _, t in _arcs(sample) for n in TABLES if t.get_groups(n)}
    if is_sampled(spec, corner):
        # judged on the same grid as this session's library: the same tables left out
        assert held == set(fresh), f"{sample_file} holds other tables than a fresh judged build: " \
                                   f"{sorted(held ^ set(fresh))}"
    compared = 0
    for c, _, t in _arcs(sample):
        for n in (n for n in TABLES if t.get_groups(n)):
            old = t.get_group(n)
            new = fresh[(c, str(t.get("related_pin")), n)]
            rows = [list(new.get_array("index_1")[0]).index(v) for v in old.get_array("index_1")[0]]
            cols = [list(new.get_array("index_2")[0]).index(v) for v in old.get_array("index_2")[0]]
            a, b = old.get_array("values"), new.get_array("values")[np.ix_(rows, cols)]
            stale = f"{sample_file} is stale at {c} {n}: python -m partivolt.char {corner.name} --sample"
            assert a.shape == b.shape and np.allclose(a, b, rtol=0.01, atol=1e-4), stale
            compared += a.size
    assert held and compared == len(held) * len(spec.sample["slews"]) * len(spec.sample["loads"])


# --- Liberty function strings ------------------------------------------------------------------

@pytest.mark.parametrize("function, values, want", [
    ("!A", {"A": 1}, 0), ("A'", {"A": 0}, 1), ("!(A&B)", {"A": 1, "B": 1}, 0),
    ("A B + !C", {"A": 1, "B": 0, "C": 1}, 0), ("A*B | C", {"A": 0, "B": 1, "C": 1}, 1),
    ("A^B", {"A": 1, "B": 1}, 0), ("(A+B)'", {"A": 0, "B": 0}, 1),
])
def test_function_evaluation(function, values, want):
    assert logic.evaluate(function, values) == want


def test_function_unateness_and_errors():
    assert logic.timing_sense("!(A&B)", "B", ("A", "B")) == "negative_unate"
    assert logic.timing_sense("A", "A", ("A",)) == "positive_unate"
    assert logic.timing_sense("A^B", "A", ("A", "B")) == "non_unate"
    assert logic.names("!(A & B2) | C") == ["A", "B2", "C"]
    for bad in ("!(A&B", "A &", "A @ B"):
        with pytest.raises(ValueError):
            logic.parse(bad)


def test_max_capacitance_follows_max_transition():
    """Where an output transition passes max_transition inside the spec's limit, max_capacitance is
    the load where it reaches it; a table that stays below leaves the limit; one already above at the
    smallest load is an error."""
    i1, i2 = np.array([0.1, 1.5]), np.array([0.01, 0.05, 0.09])
    slow = TimingArc("A", "negative_unate", {
        "rise_transition": Table(i1, i2, np.array([[0.2, 0.9, 1.6], [0.4, 1.1, 1.9]])),
        "fall_transition": Table(i1, i2, np.array([[0.1, 0.5, 0.9], [0.2, 0.6, 1.0]]))})
    # row 1.5 ns: 1.1 at 0.05 pF, 1.9 at 0.09 pF -> 1.5 at 0.07 pF
    assert nldm.max_capacitance([slow], 0.08, 1.5) == pytest.approx(0.07)
    assert nldm.max_capacitance([slow], 0.06, 1.5) == pytest.approx(0.06)
    fast = TimingArc("A", "negative_unate", {k: Table(i1, i2, v.values / 4) for k, v in slow.tables.items()})
    assert nldm.max_capacitance([fast], 0.08, 1.5) == pytest.approx(0.08)
    bad = TimingArc("A", "negative_unate", {k: Table(i1, i2, v.values + 2) for k, v in slow.tables.items()})
    with pytest.raises(PartivoltError, match="smallest load"):
        nldm.max_capacitance([bad], 0.08, 1.5)

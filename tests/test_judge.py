"""The judge of every Liberty written (partivolt.validate.judge), and the cases that found it
missing: ../shared/cases/c-kitmed-1 (kit-median misses written and published),
../shared/cases/c-heldout-1 (points the fit never saw, past their bound in the main job's libraries)
and ../shared/cases/c-heldout-2 (points inside grid cells where the judge's own points passed: the
search of validate.search must find them).

Each case row must either pass on the library as written or have its table absent from every Liberty
written (the committed sample, CI's fresh library, a fresh full-grid library of the case's cells at
its corner) and stand on the unmet list by name; the figure the judge computed must reproduce the
case's own independent value.
"""
import tomllib

import numpy as np
import pytest

from partivolt import REPO_DIR, unmet
from partivolt.char.__main__ import sample_path
from partivolt.char.cells import CELLS
from partivolt.char.model import Cell, LibraryModel, Pin, Table, TimingArc
from partivolt.errors import PartivoltError
from partivolt.unmet import at, check_figure, check_past_limit, record
from partivolt.validate import bounds, heldout, judge, kitref
from partivolt.validate.libread import read_liberty

from conftest import SPEC, only_nominal

CASES = REPO_DIR.parent / "shared" / "cases"
KITMED, HELDOUT, HELDOUT2 = "c-kitmed-1", "c-heldout-1", "c-heldout-2"
HELDOUTS = (HELDOUT, HELDOUT2)


def case(name):
    """A case file beside the repo: one that is not there fails (it must be run, never skipped)."""
    f = CASES / name / "case.toml"
    assert f.is_file(), f"case {name}: no {f}; .ci/run must run it"
    return tomllib.loads(f.read_text())


def test_the_cases_are_there():
    for name in (KITMED, *HELDOUTS):
        assert case(name)
    with pytest.raises(AssertionError, match="must run it"):
        case("c-nokit-0")


def _table_of(lib, cell, arc, table):
    """True if the written Liberty holds that table (a cell whose both edges were left out has no
    timing group at all)."""
    cells = read_liberty(lib)
    arcs = [a for a in cells[cell].arcs if a.related_pin == arc.split("->")[0]] if cell in cells else []
    return any(table in a.tables for a in arcs)


def _left_out_id(grid, cell, arc, table):
    return judge.edge_id(grid, cell, arc.split("->")[0], judge.EDGE_OF_ENTRY[table])


def _full_cells(corner):
    """The cells either case names on the full grid at `corner`."""
    cells = [p["cell"] for name in HELDOUTS for p in case(name)["point"] if p["corner"] == corner.name]
    cells += [r["cell"] for r in case(KITMED).get("main_job", []) if r["corner"] == corner.name]
    return list(dict.fromkeys(cells))


@pytest.fixture(scope="session")
def case_library(kit, spec, corner, judged, kit_cells, tmp_path_factory):
    """A fresh judged full-grid Liberty of the cells the cases name at the corner (CI builds only the
    sample there; at the default corner the session's own library is the full grid); None if none."""
    if corner.name == spec.default_corner:
        return judged
    cells = _full_cells(corner)
    if not cells:
        return None
    tmp = tmp_path_factory.mktemp(f"case-lib-{corner.name}")
    return judge.judged_library(kit, spec, corner, workdir=tmp / "runs", out=tmp / f"partivolt_{corner.name}.lib",
                                cells=cells, kit_cells=kit_cells)


def _judge_row(fid, lid, lib_files, figure, expected, bound, corner, name):
    """One case row: a figure past `bound` must have its table out of every file and `lid` (the left_out
    row that keeps it out) listed; one within must be written in each. `figure` (the judge's value)
    reproduces `expected`."""
    v = figure
    assert v.value == pytest.approx(expected, abs=1e-4), f"{name}: the judge's {fid} {v.value:.4f}, case {expected}"
    assert (not v.ok) == (expected > bound), f"{name}: {fid} {v.measured} against the case's {expected}"
    held = {str(f): _table_of(f, *fid.split(".")[1:]) for f in lib_files}
    if v.ok:
        assert all(held.values()), f"{name}: {fid} passes but is not written in {held}"
        check_figure(at(corner, fid), True, v.measured, v.bound)
    else:
        assert not any(held.values()), f"{name}: {fid} misses ({v.measured}) and is written in {held}"
        check_figure(at(corner, lid), False, v.measured, "every figure of the table met (left out until then)")


def test_case_kitmed_sample_rows(judged, corner, kit_cells, spec):
    """c-kitmed-1 [[row]]: the committed sample and CI's fresh library of the corner (the sample grid
    away from the default corner) leave out each table past 25 % and list it."""
    c = case(KITMED)
    for k, r in enumerate(c["row"]):
        if r["liberty"] != f"samples/partivolt_{corner.name}.lib":
            continue
        assert REPO_DIR / r["liberty"] == sample_path(corner)
        cell, arc, table = r["cell"], r["arc"], r["table"]
        fid = f"kitref.{cell}.{arc}.{table}"
        lid = judged.reason(fid)[0] if judged.grid == "sample" and not judged.written(fid) else \
            _left_out_id("sample", cell, arc, table)
        if judged.grid == "sample":
            _judge_row(fid, lid, [sample_path(corner), judged.path], judged.figures[fid], r["median"],
                       c["bound"], corner, f"{KITMED} row {k}")
        elif _table_of(sample_path(corner), cell, arc, table):
            # the default corner's session library is the full grid: judge the committed sample's table
            ours = read_liberty(sample_path(corner))[cell].arc(arc.split("->")[0], CELLS[cell].output)
            v = kitref.compare_arc(ours, kit_cells[cell].arc(arc.split("->")[0], CELLS[cell].output))[table]
            _judge_row(fid, lid, [sample_path(corner)], v, r["median"], c["bound"], corner, f"{KITMED} row {k}")
        else:
            assert r["median"] > c["bound"] and unmet.at(corner, lid) in unmet.load(), f"{KITMED} row {k}"


def test_case_kitmed_main_job_rows(case_library, corner):
    """c-kitmed-1 [[main_job]]: a fresh full-grid library of the named cells at the corner leaves each
    table past 25 % out and lists it (the main job writes with the same judge: partivolt.job)."""
    c = case(KITMED)
    for k, r in enumerate(c.get("main_job", [])):
        if r["corner"] != corner.name:
            continue
        fid = f"kitref.{r['cell']}.{r['arc']}.{r['table']}"
        lid = case_library.reason(fid)[0] if not case_library.written(fid) else \
            _left_out_id("full", r["cell"], r["arc"], r["table"])
        _judge_row(fid, lid, [case_library.path],
                   case_library.figures[fid], r["median"], c["bound"], corner, f"{KITMED} main_job {k}")


@pytest.mark.parametrize("name", HELDOUTS)
def test_case_heldout_points(name, case_library, kit, corner, tmp_path):
    """c-heldout-1 and c-heldout-2: at each point, the library written (a fresh full-grid one of the
    case's cells) is within 5 % or 2 ps of the transistor level there, or the table is absent and
    listed. Our own reference deck (val_arc.sp) at the point must reproduce the case's
    transistor-level value and the draft's table the case's OpenSTA value; a point the case gives
    within the bound must be within it on the draft too (c-heldout-1's last row; c-heldout-2's
    geometric centres and nearby passing points)."""
    from partivolt.validate import _simulated_positive
    points = case(name)["point"]
    header = kit.liberty_header(corner.reference_liberty)
    for k, p in enumerate(points):
        if p["corner"] != corner.name:
            continue
        cell, arc, table = p["cell"], p["arc"], p["table"]
        pin = arc.split("->")[0]
        side = dict(next(a for a in CELLS[cell].arcs if a.related_pin == pin).side)
        edge, kind = judge.EDGE_OF_ENTRY[table], "delay" if table.startswith("cell_") else "slew"
        pt = [(p["slew_ns"], p["load_pf"])] * 2      # val_arc.sp loops over a vector: two entries
        positive = _simulated_positive(case_library.refs.truth[cell], pin, side, corner.vdd)
        sim = heldout.simulate_arc(kit, corner, header, cell, pin, side, positive, pt, tmp_path / f"sim{k}")
        ours_ps = 1e3 * sim[edge][kind][0]
        assert ours_ps == pytest.approx(p["transistor_ps"], abs=0.1, rel=0.005), \
            f"{name} point {k}: our deck {ours_ps:.2f} ps, the case {p['transistor_ps']} ps"
        draft = heldout.sta_arc(case_library.draft, cell, pin, CELLS[cell].output, side, pt, tmp_path / f"d{k}")
        assert 1e3 * draft[edge][kind][0] == pytest.approx(p["sta_ps"], abs=0.02), f"{name} point {k}: table"
        v = bounds.worst_timing([draft[edge][kind][0]], [sim[edge][kind][0]])
        case_v = bounds.worst_timing([1e-3 * p["sta_ps"]], [1e-3 * p["transistor_ps"]])
        assert v.ok == case_v.ok, f"{name} point {k}: {v.measured} on the draft, the case's {case_v.measured}"
        fid = f"case.{name}.{k}.{cell}.{arc}.{table}"
        if case_library.written(f"heldout.{cell}.{arc}.{table}"):
            assert _table_of(case_library.path, cell, arc, table), fid
            got = heldout.sta_arc(case_library.path, cell, pin, CELLS[cell].output, side, pt, tmp_path / f"w{k}")
            w = bounds.worst_timing([got[edge][kind][0]], [sim[edge][kind][0]])
            check_figure(at(corner, fid), w.ok, w.measured, w.bound)
        else:
            lid = case_library.reason(f"heldout.{cell}.{arc}.{table}")[0]
            assert not _table_of(case_library.path, cell, arc, table), fid
            check_figure(at(corner, lid), False, f"{fid}: {v.measured}", "every figure of the table met "
                         "(left out until then)")


def test_case_library_left_out_is_listed(case_library, corner):
    """The fresh full-grid library of the cases' cells: everything it left out stands on the unmet list,
    and every listed row of those cells on the full grid is still left out."""
    if case_library is None or corner.name == SPEC.default_corner:
        return      # no case cell at this corner; the default corner's library: test_validation
    unlisted, written = judge.check_listed(case_library, corner)
    for k, why in case_library.left_out.items():
        check_figure(at(corner, k), False, why, "every figure of the table met (left out until then)")
    for fid in written:
        check_figure(fid, True, "written: every figure of it met", "every figure of the table met")
    assert not unlisted


# --- the judge's decisions: one item past its bound, the rest within -----------------------------

def _verdicts(names, bad=()):
    """Every figure id validate.figures gives `names`, each met but those in `bad`."""
    from test_validation import _figure_ids
    return {f: bounds.Verdict(f not in bad, "x", "y", 2.0 if f in bad else 0.5) for f in _figure_ids(names)}


@pytest.mark.parametrize("fid, out", [
    ("heldout.NAND2_X1.A->Y.cell_fall", "left_out.full.NAND2_X1.A->Y.fall"),
    ("heldout.NAND2_X1.B->Y.rise_transition", "left_out.full.NAND2_X1.B->Y.rise"),
    ("kitref.NAND2_X1.A->Y.fall_transition", "left_out.full.NAND2_X1.A->Y.fall"),
    ("lvtref.NOR2_X1_LVT.B->Y.cell_rise", "left_out.full.NOR2_X1_LVT.B->Y.rise"),
    ("pincap.NAND2_X1.B", "left_out.full.NAND2_X1"),
    ("function.NAND2_X1.Y", "left_out.full.NAND2_X1"),
    ("sense.NOR2_X1_LVT.A->Y", "left_out.full.NOR2_X1_LVT"),
])
def test_one_miss_leaves_out_its_edge_or_cell_and_nothing_else(fid, out):
    names = ["NAND2_X1", "NOR2_X1_LVT", "INV_X1"]
    assert judge.decide(_verdicts(names), "full", names) == {}
    got = judge.decide(_verdicts(names, [fid]), "full", names)
    assert list(got) == [out] and fid in got[out]


def test_every_edge_missed_leaves_every_arc_out_and_the_cell_in():
    """A cell with no table left keeps its pins and function (designs that use it still read and map)."""
    bad = [f"heldout.INV_X1.A->Y.{e}" for e in ("cell_rise", "cell_fall")]
    got = judge.decide(_verdicts(["INV_X1"], bad), "sample", ["INV_X1"])
    assert sorted(got) == ["left_out.sample.INV_X1.A->Y.fall", "left_out.sample.INV_X1.A->Y.rise"]
    m = judge.strip(_model(), {k.replace("sample", "full"): "" for k in got}, "full")
    assert [c.name for c in m.cells] == ["INV_X1", "INV_X4"]
    assert m.cells[0].pins[1].timing == [] and m.cells[0].pins[1].function == "!A"
    assert len(m.cells[1].pins[1].timing[0].tables) == 4


def test_a_figure_the_judge_does_not_know_is_an_error():
    figs = _verdicts(["INV_X1"])
    figs["newgate.INV_X1.A->Y.cell_rise"] = bounds.Verdict(False, "x", "y", 2.0)
    with pytest.raises(PartivoltError, match="does not know"):
        judge.decide(figs, "full", ["INV_X1"])


def _model():
    t = Table(np.array([0.1, 0.2]), np.array([0.001, 0.002]), np.array([[1.0, 2.0], [3.0, 4.0]]))

    def arc():
        return TimingArc("A", "negative_unate", {n: t for n in ("cell_rise", "cell_fall", "rise_transition",
                                                                "fall_transition")})
    cells = [Cell(n, 1.0, [Pin("A", "input", 0.001, 0.001, 0.001), Pin("Y", "output", function="!A",
                                                                          timing=[arc()])]) for n in ("INV_X1", "INV_X4")]
    return LibraryModel("x", cells)


def test_strip_takes_out_exactly_what_is_left_out():
    m = _model()
    got = judge.strip(m, {"left_out.full.INV_X1.A->Y.fall": "", "left_out.full.INV_X4": ""}, "full")
    assert [c.name for c in got.cells] == ["INV_X1"]
    assert sorted(got.cells[0].pins[1].timing[0].tables) == ["cell_rise", "rise_transition"]
    assert len(m.cells) == 2 and len(m.cells[0].pins[1].timing[0].tables) == 4     # the draft untouched
    same = judge.strip(m, {"left_out.sample.INV_X1": ""}, "full")                      # another grid's rows
    assert [len(c.pins[1].timing[0].tables) for c in same.cells] == [4, 4]
    with pytest.raises(PartivoltError, match="every cell"):
        judge.strip(m, {"left_out.full.INV_X1": "", "left_out.full.INV_X4": ""}, "full")


@only_nominal
def test_listing_is_checked_both_ways(judged, corner, monkeypatch):
    """A left-out item not on the list, and a listed item that is written, are both found."""
    fake = judge.Judged(path=judged.path, draft=judged.draft, grid="full", cells=["INV_X1"], refs=None,
                        figures={}, left_out={"left_out.full.INV_X1.A->Y.fall": "x"})
    listed = {at(corner, "left_out.full.INV_X1.A->Y.rise"): {"measured": "x", "bound": "y", "why": "z"}}
    monkeypatch.setattr(unmet, "load", lambda: listed)
    assert judge.check_listed(fake, corner) == ([at(corner, "left_out.full.INV_X1.A->Y.fall")],
                                                [at(corner, "left_out.full.INV_X1.A->Y.rise")])
    check_past_limit("judge.listing.unlisted_and_stale", True, "one of each found", "none")

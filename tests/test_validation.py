"""Every Liberty entry type against an independent simulation, the kit reference, planted faults,
and each validation limit on both sides.

The simulations run once a session (partivolt.validate.simulate_references); each figure then
goes through partivolt.unmet.check_figure, each planted fault and just-past case through
check_past_limit with the value that caught it.
"""
import numpy as np
import pytest

from partivolt import validate
from partivolt.char.cells import CELLS
from partivolt.unmet import at, check_figure, check_past_limit, record
from partivolt.validate import bounds, judge, kitfloor, logic
from partivolt.validate.libread import ENTRIES, read_liberty

import liberty_faults as faults
from conftest import SPEC, cells_at, only_nominal


def _figure_ids(names):
    ids = []
    for name in names:
        c = CELLS[name]
        ids.append(f"function.{name}.{c.output}")
        for arc in c.arcs:
            aid = validate.arc_id(name, arc.related_pin)
            ids += [f"heldout.{aid}.{e}" for e in ENTRIES] + [f"sense.{aid}"]
            # the kit's cell for a standard-Vt cell, the standard-Vt twin for an lvt cell
            ids += [f"{'kitref' if c.kit_cell else 'lvtref'}.{aid}.{e}" for e in ENTRIES]
        ids += [f"pincap.{name}.{p}" for p in c.inputs]
    return ids


SAMPLED = [n for n in CELLS if n in SPEC.sample["cells"]]      # characterised at every corner
DEFAULT_ONLY = [n for n in CELLS if n not in SAMPLED]           # at the default corner alone


def test_the_figures_are_every_cells(real_figures, corner):
    """The Liberty is judged on exactly the figures listed for its cells: none missing, none unlisted."""
    assert set(real_figures) == set(_figure_ids(cells_at(corner.name)))
    assert set(cells_at(corner.name)) == set(SAMPLED) | (set(DEFAULT_ONLY) if corner.name == SPEC.default_corner
                                                          else set())


def _measured(fid, v, request):
    """A figure's measured text; a kit-median figure's with the kit's own floor of the same arc and
    entry beside it (partivolt.validate.kitfloor: the kit's tables against the kit's cells, plain and
    layout), from the corner's floor built once a session."""
    if not fid.startswith("kitref."):
        return v.measured
    _, cell, arc, entry = fid.split(".")
    floor = request.getfixturevalue("kit_floor_figures")
    return f"{v.measured}; {kitfloor.beside(floor, cell, arc.split('->')[0], entry)}"


def _judge(fid, judged, corner, request):
    """A figure of a table the library holds must meet its bound (a miss fails CI). A table the judge
    left out is absent from the written library, and its left_out row must stand on the unmet list
    with the figures that missed."""
    v = judged.figures[fid]
    if judged.written(fid):
        check_figure(at(corner, fid), v.ok, _measured(fid, v, request), v.bound, values=v.errors)
        return
    lid, why = judged.reason(fid)
    gate, cell, *rest = fid.split(".")
    lib = read_liberty(judged.path)
    arcs = [a for a in lib[cell].arcs if a.related_pin == rest[0].split("->")[0]] if cell in lib else []
    assert gate not in judge.TABLE_GATES or not any(rest[1] in a.tables for a in arcs), f"{fid}: written"
    check_figure(at(corner, lid), False, why, LEFT_OUT_BOUND)


LEFT_OUT_BOUND = "every figure of the table met (left out of the written library until then)"


@only_nominal
@pytest.mark.parametrize("fid", _figure_ids(DEFAULT_ONLY))
def test_figure_of_a_default_corner_cell(fid, judged, corner, request):
    """The cells characterised at the default corner only (conftest.cells_at)."""
    _judge(fid, judged, corner, request)


# (two tests, not one over (corner, figure) pairs: an indirect parametrisation of the session-wide
# corner fixture per pair defeats pytest's grouping by corner and rebuilds the corner's library)
@pytest.mark.parametrize("fid", _figure_ids(SAMPLED))
def test_figure(fid, judged, corner, request):
    _judge(fid, judged, corner, request)


def test_what_is_left_out_is_listed_and_nothing_more(judged, corner):
    """Every table or cell the judge left out stands on the unmet list by name, and every left_out row
    of the corner for this library's grid and cells is still left out (a row whose table passes now
    must go)."""
    unlisted, written = judge.check_listed(judged, corner)
    for fid in written:
        check_figure(fid, True, "written: every figure of it met", LEFT_OUT_BOUND)
    assert not unlisted, f"left out and not on the unmet list: {unlisted}"


def test_held_out_points_are_inside_the_tables_and_off_their_indices(refs, judged, spec, corner):
    """Each cell is judged at the centre of every grid cell and at the seeded points, all inside the
    table (the draft's: every table, before any is left out) and off its indices; the same points
    every run. The search's points (validate.search) lie inside the table too."""
    cells = read_liberty(judged.draft)
    for (name, pin), (pts, _) in refs.searched.items():
        t = cells[name].arcs[0].tables["cell_rise"] if "cell_rise" in cells[name].arcs[0].tables \
            else cells[name].arcs[0].tables["cell_fall"]
        assert pts and all(t.index_1[0] < s < t.index_1[-1] and t.index_2[0] < c < t.index_2[-1] for s, c in pts)
    for name, pts in refs.points.items():
        t = cells[name].arcs[0].tables["cell_rise"] if "cell_rise" in cells[name].arcs[0].tables \
            else cells[name].arcs[0].tables["cell_fall"]
        centres = (len(t.index_1) - 1) * (len(t.index_2) - 1)
        assert len(pts) == centres + spec.characterisation["held_out_points"] >= centres + 10
        for s, c in pts:
            assert t.index_1[0] < s < t.index_1[-1] and t.index_2[0] < c < t.index_2[-1]
            # at least 5 % (in ratio, either way) from every index, as held_out_points draws them
            off = np.log1p(validate.heldout.MIN_INDEX_DISTANCE)
            assert np.min(np.abs(np.log(s / t.index_1))) >= off and np.min(np.abs(np.log(c / t.index_2))) >= off
        # every cell of the grid has its centre judged, and the seeded points are fixed
        i = np.searchsorted(t.index_1, [s for s, _ in pts[:centres]])
        j = np.searchsorted(t.index_2, [c for _, c in pts[:centres]])
        assert len(set(zip(i, j))) == centres
        again = validate.heldout.held_out_points(t.index_1, t.index_2, len(pts) - centres,
                                                 spec.characterisation["seed"], name, corner.name)
        assert again == pts[centres:]


# --- planted faults: each caught by a value outside its bound on that arc ------------------

def _faulted_figures(tmp_path, liberty, refs, kit, corner, kit_cells, transform, *args):
    bad = faults.write_faulted(liberty, tmp_path / "faulted.lib", transform, *args)
    return validate.figures(bad, refs, kit, corner, workdir=tmp_path / "figs", kit_cells=kit_cells)


def _caught(name, prefix, faulted, real):
    """The fault must push a figure of `prefix` (one arc's, or one figure) past its bound.

    The figure that caught it is the one that moved furthest out; it must also be worse than
    the real Liberty's (the fault, not a standing miss, fails it)."""
    ids = [f for f in faulted if f == prefix or f.startswith(prefix + ".")]
    assert ids, prefix
    fid = max(ids, key=lambda f: faulted[f].value - real[f].value)
    v = faulted[fid]
    check_past_limit(f"fault.{name}.{fid}", not v.ok and v.value > real[fid].value, v.measured, v.bound)


@only_nominal
def test_fault_table_scaled_by_two(tmp_path, liberty, refs, kit, corner, kit_cells, real_figures):
    f = _faulted_figures(tmp_path, liberty, refs, kit, corner, kit_cells,
                         faults.scale_table, "NAND2_X1", "A", "cell_fall", 2.0)
    _caught("liberty_text_cell_fall_x2", "heldout.NAND2_X1.A->Y.cell_fall", f, real_figures)
    _caught("liberty_text_cell_fall_x2", "kitref.NAND2_X1.A->Y.cell_fall", f, real_figures)


@only_nominal
def test_fault_rise_and_fall_swapped(tmp_path, liberty, refs, kit, corner, kit_cells, real_figures):
    f = _faulted_figures(tmp_path, liberty, refs, kit, corner, kit_cells, faults.swap_rise_fall, "NAND2_X1", "B")
    _caught("liberty_text_rise_fall_swapped", "heldout.NAND2_X1.B->Y", f, real_figures)


@only_nominal
def test_fault_wrong_timing_sense(tmp_path, liberty, refs, kit, corner, kit_cells, real_figures):
    f = _faulted_figures(tmp_path, liberty, refs, kit, corner, kit_cells,
                         faults.set_timing_sense, "BUF_X1", "A", "negative_unate")
    _caught("liberty_text_wrong_timing_sense", "sense.BUF_X1.A->X", f, real_figures)


@only_nominal
def test_fault_min_for_max_pin_capacitance(tmp_path, liberty, refs, kit, corner, kit_cells, real_figures):
    """NAND2_X1 A's capacitance as measured with B = 0 (output stuck, no Miller): the smaller
    side state reported for the larger one."""
    states = refs.pincap[("NAND2_X1", "A")]
    ratio = min(states.values()) / max(states.values())
    written = read_liberty(liberty)["NAND2_X1"].pins["A"].capacitance
    f = _faulted_figures(tmp_path, liberty, refs, kit, corner, kit_cells,
                         faults.set_pin_capacitance, "NAND2_X1", "A", written * ratio)
    _caught("liberty_text_pincap_min_for_max", "pincap.NAND2_X1.A", f, real_figures)


@only_nominal
def test_fault_min_for_max_stack_input(tmp_path, liberty, refs, kit, corner, kit_cells, real_figures):
    """NAND2_X1's tables: the element-wise faster of A and B written for both inputs (a
    characteriser that simulates one input of the stack and copies it)."""
    f = _faulted_figures(tmp_path, liberty, refs, kit, corner, kit_cells,
                         faults.min_over_pins, "NAND2_X1", ["A", "B"])
    _caught("liberty_text_stack_min_for_max", "heldout.NAND2_X1.B->Y", f, real_figures)


# --- each limit on both sides: just inside passes, just past fails ------------------------

EPS = 1e-3   # fraction of the allowance past (or short of) the limit


@only_nominal
@pytest.mark.parametrize("cell,pin", [("INV_X1", "A"), ("NAND2_X1", "B")])
@pytest.mark.parametrize("entry", ENTRIES)
@pytest.mark.parametrize("direction", [+1, -1], ids=["too_slow", "too_fast"])
def test_held_out_limit_both_sides(refs, cell, pin, entry, direction):
    """Simulated values as the reference; a model off by the allowance x (1 -/+ EPS) at one point,
    judged by the gate's comparator (bounds.worst_timing)."""
    edge = "rise" if "rise" in entry else "fall"
    sim = refs.arcs[(cell, pin)][edge]["delay" if entry.startswith("cell") else "slew"]
    # one point in the relative regime (largest |value|) and one in the 2 ps regime (smallest): each
    # must lie where its bound is the larger (5 % of |value| vs 2 ps: 40 ps apart), or it tests the other
    rel_k, abs_k = int(np.argmax(np.abs(sim))), int(np.argmin(np.abs(sim)))
    five, two = bounds.TIMING_REL, bounds.TIMING_ABS_NS
    if five * abs(sim[abs_k]) >= two:
        # no held-out value of this arc lies in the 2 ps regime (NAND2_X1 B's smallest cell_rise is
        # 41 ps): the smallest point's reference moves to 0.8 x the crossover, 32 ps
        sim = sim.copy()
        sim[abs_k] = np.sign(sim[abs_k]) * 0.8 * two / five
    assert five * abs(sim[rel_k]) > two, f"largest {entry} {sim[rel_k]:.4f} ns: 2 ps is the larger there"
    assert five * abs(sim[abs_k]) < two, f"smallest {entry} {sim[abs_k]:.4f} ns: 5 % is the larger there"
    for k in (rel_k, abs_k):
        for scale, want in ((1 - EPS, True), (1 + EPS, False)):
            model = sim.copy()
            model[k] += direction * scale * bounds.timing_allowance(sim[k])
            v = bounds.worst_timing(model, sim)
            fid = (f"limit.heldout.{cell}.{pin}.{entry}.{'slow' if direction > 0 else 'fast'}"
                   f".{'rel' if k == rel_k else 'abs'}")
            if want:
                assert v.ok, v.measured
                record(fid, v.ok, v.measured, v.bound, kind="inside")
            else:
                check_past_limit(fid, not v.ok, v.measured, v.bound)


def test_held_out_allowance_is_the_larger_of_5_percent_and_2_ps():
    assert bounds.timing_allowance(1.0) == pytest.approx(0.05)
    assert bounds.timing_allowance(0.01) == pytest.approx(0.002)
    assert bounds.timing_allowance(0.04) == pytest.approx(0.002)


@only_nominal
@pytest.mark.parametrize("direction", [+1, -1], ids=["too_large", "too_small"])
def test_pin_capacitance_limit_both_sides(refs, direction):
    """A Liberty pin's capacitance off the AC value by the bound x (1 -/+ EPS), through the gate
    (validate.pin_cap_verdict)."""
    from types import SimpleNamespace
    by_state = refs.pincap[("INV_X1", "A")]
    ref = max(by_state.values())
    for scale, want in ((1 - EPS, True), (1 + EPS, False)):
        c = ref * (1 + direction * scale * bounds.CAP_REL)
        pin = SimpleNamespace(name="A", capacitance=c, rise_capacitance=None, fall_capacitance=None)
        v = validate.pin_cap_verdict(pin, by_state)
        fid = f"limit.pincap.{'large' if direction > 0 else 'small'}"
        if want:
            assert v.ok, v.measured
            record(fid, v.ok, v.measured, v.bound, kind="inside")
        else:
            check_past_limit(fid, not v.ok, v.measured, v.bound)


@pytest.mark.parametrize("direction", [+1, -1], ids=["too_slow", "too_fast"])
def test_kit_median_limit_both_sides(direction):
    ref = np.geomspace(0.01, 1.0, 9)
    for scale, want in ((1 - EPS, True), (1 + EPS, False)):
        v = bounds.median_relative(ref * (1 + direction * scale * bounds.KIT_MEDIAN_REL), ref)
        fid = f"limit.kitref.{'slow' if direction > 0 else 'fast'}"
        if want:
            assert v.ok, v.measured
            record(fid, v.ok, v.measured, v.bound, kind="inside")
        else:
            check_past_limit(fid, not v.ok, v.measured, v.bound)


@pytest.mark.parametrize("entry", ENTRIES)
@pytest.mark.parametrize("end", ["low", "high"])
def test_lvt_twin_limit_both_sides(entry, end):
    """An lvt table whose median ratio to its twin lies just inside and just past each end of its
    entry's range, through the gate's comparator (lvtref.compare)."""
    from partivolt.validate import lvtref
    lo, hi = lvtref.RATIO_RANGE[entry]
    edge, kind = {"cell_rise": ("rise", "delay"), "cell_fall": ("fall", "delay"),
                  "rise_transition": ("rise", "slew"), "fall_transition": ("fall", "slew")}[entry]
    twin = np.geomspace(0.02, 1.0, 9)
    edge_value = lo if end == "low" else hi
    for scale, want in ((1 - EPS, True), (1 + EPS, False)):
        # the ratio moved from the range's middle toward (and past) its end
        mid = (lo + hi) / 2
        ratio = mid + scale * (edge_value - mid)
        result = {e: {"delay": twin, "slew": twin} for e in ("rise", "fall")}
        lib = {e: {"delay": twin * ratio, "slew": twin * ratio} for e in ("rise", "fall")}
        v = lvtref.compare(lib, result)[entry]
        fid = f"limit.lvtref.{entry}.{end}"
        if want:
            assert v.ok, v.measured
            record(fid, v.ok, v.measured, v.bound, kind="inside")
        else:
            check_past_limit(fid, not v.ok, v.measured, v.bound)


@only_nominal
def test_logic_levels_both_sides(corner):
    vdd = corner.vdd
    d = EPS * vdd
    assert logic.logic_level(logic.HIGH * vdd + d, vdd) == 1
    assert logic.logic_level(logic.LOW * vdd - d, vdd) == 0
    low_high = logic.check_function("A", [({"A": 1}, logic.HIGH * vdd - d)], vdd)
    check_past_limit("limit.function.high", not low_high.ok, low_high.measured, low_high.bound)
    high_low = logic.check_function("A", [({"A": 0}, logic.LOW * vdd + d)], vdd)
    check_past_limit("limit.function.low", not high_low.ok, high_low.measured, high_low.bound)


@only_nominal
def test_sense_swing_both_sides(corner):
    vdd = corner.vdd
    d = EPS * vdd
    assert logic.check_sense("positive_unate", [logic.HIGH * vdd + d], vdd).ok
    assert logic.check_sense("negative_unate", [-logic.HIGH * vdd - d], vdd).ok
    v = logic.check_sense("positive_unate", [logic.HIGH * vdd - d], vdd)
    check_past_limit("limit.sense.swing", not v.ok, v.measured, v.bound)


def test_liberty_function_is_evaluated_apart_from_the_writer():
    """liberty-parser's boolean parser, on the forms Liberty allows."""
    assert [logic.liberty_value("!(A&B)", {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == [1, 1, 1, 0]
    assert [logic.liberty_value("(!A) | (!B)", {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == [1, 1, 1, 0]
    assert logic.liberty_value("A", {"A": 1}) == 1
    with pytest.raises(Exception, match="C"):
        logic.liberty_value("!(A&C)", {"A": 1, "B": 1})

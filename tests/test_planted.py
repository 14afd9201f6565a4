"""Planted faults of issue 6, each planted where it would arise and run through the pipeline.

Each fault is planted (pytest's monkeypatch) in the one function where the bug would live; the real
pipeline runs on from there, and a named figure must come out past its bound while the same figure
passes in the clean run, with no error of the pipeline on the way (the figure catches the fault,
not a failed measure, a lint or a convergence limit). Each is recorded as fault.<name>.<figure id>
(partivolt.unmet.check_past_limit) with the value that caught it:

  (a) the WR-TP update (wrtp.relax.coupling_ratios): the sign of one neighbour's term in a quiet
      line's source flipped; the quiet line's glitch changes polarity    wrtp.single.line1.rise.glitch
  (b) the metal R(T) tc x 1000: tests/test_metal_r.py::test_planted_tc_faults_are_caught records it
      the same way                                              fault.tc_x1000.wire.r_t.nom.n40C
  (c) NAND2 pull-down L doubled in the committed netlist the characteriser reads: in
      tests/test_cells.py (test_fault_nand2_pulldown_length_doubled), next to the device check
                              heldout.NAND2_X1.{A,B}->Y.{cell_fall,fall_transition}, devices.NAND2_X1
  (d) the characteriser's reading of NAND2_X1 A (char.nldm.read_arc) returns the rise tables under
      the fall names and back           heldout.NAND2_X1.A->Y.cell_rise (all four entries fail)
  (e) the Liberty writer (views.liberty._pin_lines) writes input pin capacitance in fF under the
      pF unit                                                              pincap.NAND2_X1.A
  (f) the characteriser labels NAND2_X1 A positive_unate (char.nldm's TimingArc), its decks and
      measures unchanged                                                   sense.NAND2_X1.A->Y

(d) to (f) characterise NAND2_X1 alone on the spec's full grid at the default corner and are judged
(validate.figures, cells=[NAND2_X1]) against the clean run's references and figures (conftest: refs,
kit_cells, real_figures): the held-out points are the clean run's (checked), so is every simulation.
(a) runs at the default corner only.
"""
import dataclasses
import importlib
from contextlib import contextmanager

import numpy as np
import pytest

from partivolt import validate, wrtp
from partivolt.char import nldm
from partivolt.char.cells import CELLS
from partivolt.char.model import TimingArc
from partivolt.errors import PartivoltError
from partivolt.unmet import check_past_limit
from partivolt.validate import heldout
from partivolt.validate.libread import read_liberty
from partivolt.views import liberty, liberty_lint, speccheck

from conftest import only_nominal

# `partivolt.wrtp.relax` is the function the package exports; the update lives in the module
relax_module = importlib.import_module("partivolt.wrtp.relax")

CELL, PIN = "NAND2_X1", "A"
ARC = validate.arc_id(CELL, PIN)                  # NAND2_X1.A->Y
SWAPPED = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
           "rise_transition": "fall_transition", "fall_transition": "rise_transition"}
WRONG_SENSE = {"negative_unate": "positive_unate", "positive_unate": "negative_unate"}
FF_PER_PF = 1e3


@contextmanager
def to_the_end(fault):
    """The pipeline must run to its end: an error on the way (a failed measure, no convergence, a
    lint or tool failure) would catch the fault by another gate than its figure."""
    try:
        yield
    except PartivoltError as e:
        pytest.fail(f"{fault}: the pipeline stopped on {type(e).__name__}, not on a figure: {e}")


def _failing(figs):
    return {fid for fid, (ok, _, _) in figs.items() if not ok}


def _caught(fault, fid, faulted, clean, where=None):
    """Assert and record: `fid` fails with the fault and passes in the clean run; with `where`
    (prefixes: the faulted arc or pin), every figure the fault newly fails is one of them."""
    new = sorted(_failing(faulted) - _failing(clean))
    assert fid in faulted and fid in clean, fid
    stray = [f for f in new if where is not None and not f.startswith(tuple(where))]
    assert not stray, f"{fault}: fails figures away from {where}: {stray}"
    ok, measured, bound = faulted[fid]
    others = [f for f in new if f != fid]
    check_past_limit(f"fault.{fault}.{fid}", not ok and clean[fid][0],
                     f"{measured}; clean run: {clean[fid][1]}"
                     + (f"; also failing: {', '.join(others)}" if others else ""), bound)


def _verdicts(figs):
    """{figure id: (ok, measured, bound)} of validate.figures' Verdicts."""
    return {fid: (v.ok, v.measured, v.bound) for fid, v in figs.items()}


# --- (a) the WR-TP update -------------------------------------------------------------------

@only_nominal
def test_wrtp_coupling_sign_flipped(kit, spec, corner, bus_model, tmp_path, monkeypatch):
    """Quiet line v-1 next to the switching victim v ('single'): the victim's term in its relaxation
    sources (capacitive and inductive ratio alike) with its sign flipped. WR-TP still converges, to a
    glitch of the wrong polarity, and the quiet line's glitch figure against the full run fails."""
    p = wrtp.pattern(spec, "single")
    victim = p.victim
    quiet = victim - 1 if victim > 1 else victim + 1
    assert p.signs[quiet - 1] == 0, "the flipped term must be a quiet line's"
    with to_the_end("wrtp_coupling_sign_flipped"):
        clean_table, _, _ = wrtp.run_pattern(kit, spec, corner, bus_model, p, tmp_path / "clean")
        real = relax_module.coupling_ratios

        def flipped(matrix):
            a = real(matrix)
            a[quiet - 1, victim - 1] = -a[quiet - 1, victim - 1]
            return a

        monkeypatch.setattr(relax_module, "coupling_ratios", flipped)
        table, relaxed, _ = wrtp.run_pattern(kit, spec, corner, bus_model, p, tmp_path / "fault")
    # the polarity of the quiet line's glitch, at each victim edge: the full run's against WR-TP's
    rows, clean_rows = table[table.line == quiet], clean_table[clean_table.line == quiet]
    assert all(np.sign(clean_rows.glitch_full_mv) == np.sign(clean_rows.glitch_wrtp_mv)), clean_rows.to_string()
    assert all(np.sign(rows.glitch_full_mv) == -np.sign(rows.glitch_wrtp_mv)), rows.to_string()
    print(f"\nfault: {relaxed.iterations} sweeps\n{table.to_string()}")
    figs = {f: (ok, m, b) for f, ok, m, b in wrtp.figures(table)}
    clean = {f: (ok, m, b) for f, ok, m, b in wrtp.figures(clean_table)}
    # no `where`: line `quiet`'s wrong waveform couples back into the victim, whose figures fail too
    _caught("wrtp_coupling_sign_flipped", f"wrtp.{p.name}.line{quiet}.rise.glitch", figs, clean)


# --- (d) to (f): NAND2_X1 alone through characterisation, the writer and the lint ------------

def _nand2_liberty(kit, spec, corner, folder, model=None):
    """NAND2_X1 alone through the pipeline: characterised on the spec's full grid (unless `model`
    is given), written and linted as char.library.build_library does; returns the Liberty's path."""
    if model is None:
        model = nldm.characterise(kit, spec, corner, folder / "runs", cells=[CELL])
    header = kit.liberty_header(corner.reference_liberty)
    path = liberty.write(model, header, corner, spec, folder / f"{CELL}.lib")
    problems = liberty_lint.lint(path)
    assert problems == [], f"the lint stopped the pipeline, not a figure: {problems}"
    return path


def _judged(path, refs, kit, spec, corner, kit_cells, folder):
    """validate.figures of NAND2_X1 alone, against the clean run's references; the held-out points
    drawn from this Liberty's tables must be the clean run's."""
    t = read_liberty(path)[CELL].arc(PIN, CELLS[CELL].output).tables["cell_rise"]
    ch = spec.characterisation
    points = heldout.held_out_points(t.index_1, t.index_2, int(ch["held_out_points"]), int(ch["seed"]), CELL,
                                     corner.name)
    assert points == refs.points[CELL], "not the clean run's grid: its held-out points differ"
    return _verdicts(validate.figures(path, refs, kit, corner, workdir=folder / "figs", kit_cells=kit_cells,
                                      cells=[CELL]))


@pytest.fixture(scope="module")
def nand2_model(kit, spec, corner, tmp_path_factory):
    """NAND2_X1 characterised alone, clean, on the spec's full grid: what the writer's fault writes."""
    with to_the_end("clean NAND2_X1"):
        return nldm.characterise(kit, spec, corner, tmp_path_factory.mktemp("nand2_clean") / "runs", cells=[CELL])


@only_nominal
def test_nand2_alone_is_the_clean_run(kit, spec, corner, refs, kit_cells, real_figures, nand2_model, tmp_path):
    """NAND2_X1 characterised, written and judged alone gives the clean run's figures, value for
    value: what (d) to (f) change is the fault alone."""
    with to_the_end("clean NAND2_X1"):
        figs = validate.figures(_nand2_liberty(kit, spec, corner, tmp_path, nand2_model), refs, kit, corner,
                                workdir=tmp_path / "figs", kit_cells=kit_cells, cells=[CELL])
    assert figs, "no figure"
    for fid, v in figs.items():
        real = real_figures[fid]
        assert v.ok == real.ok and v.value == pytest.approx(real.value, rel=1e-9), (fid, v.measured, real.measured)


@only_nominal
def test_char_rise_fall_swapped(kit, spec, corner, refs, kit_cells, real_figures, tmp_path, monkeypatch):
    """(d) read_arc hands NAND2_X1 A's rise tables over as its fall tables and back (a sense-to-edge
    mapping turned round in the characteriser); the written Liberty fails A's held-out figures."""
    real = nldm.read_arc

    def swapped(run, cell, arc, *args):
        tables, c_rise, c_fall = real(run, cell, arc, *args)
        if (cell.name, arc.related_pin) == (CELL, PIN):
            tables = {SWAPPED[k]: v for k, v in tables.items()}
        return tables, c_rise, c_fall

    monkeypatch.setattr(nldm, "read_arc", swapped)
    with to_the_end("char_rise_fall_swapped"):
        figs = _judged(_nand2_liberty(kit, spec, corner, tmp_path), refs, kit, spec, corner, kit_cells, tmp_path)
    clean = _verdicts(real_figures)
    # every held-out table of the arc is the other edge's now
    failing = _failing(figs) - _failing(clean)
    assert {f"heldout.{ARC}.{entry}" for entry in SWAPPED} <= failing, sorted(failing)
    _caught("char_rise_fall_swapped", f"heldout.{ARC}.cell_rise", figs, clean, [f"heldout.{ARC}.", f"kitref.{ARC}."])


@only_nominal
def test_writer_pin_capacitance_in_ff(kit, spec, corner, refs, kit_cells, real_figures, nand2_model, tmp_path,
                                      monkeypatch):
    """(e) the writer puts each input pin's `capacitance` in fF under the header's pF unit (rise_ and
    fall_capacitance stay right): the header comparison passes, the pin capacitance figure fails."""
    real = liberty._pin_lines

    def in_ff(pin):
        if pin.direction == "input":
            pin = dataclasses.replace(pin, capacitance=pin.capacitance * FF_PER_PF)
        return real(pin)

    monkeypatch.setattr(liberty, "_pin_lines", in_ff)
    with to_the_end("writer_pincap_in_ff"):
        path = _nand2_liberty(kit, spec, corner, tmp_path, nand2_model)
        figs = _judged(path, refs, kit, spec, corner, kit_cells, tmp_path)
    header = kit.liberty_header(corner.reference_liberty)
    assert header.capacitive_load_unit[1].lower() == "pf"
    assert speccheck.liberty_header_mismatches(path.read_text(), header, corner, spec) == []
    _caught("writer_pincap_in_ff", f"pincap.{CELL}.{PIN}", figs, _verdicts(real_figures), [f"pincap.{CELL}."])


@only_nominal
def test_char_wrong_timing_sense(kit, spec, corner, refs, kit_cells, real_figures, tmp_path, monkeypatch):
    """(f) the characteriser labels NAND2_X1 A's arc positive_unate when it builds the arc; its decks
    and measures follow the cell's function as before, so ngspice measures right and only the label
    is wrong: the sense figure fails."""
    def mislabelled(related_pin, timing_sense, tables, *args, **kwargs):
        if related_pin == PIN:
            timing_sense = WRONG_SENSE[timing_sense]
        return TimingArc(related_pin, timing_sense, tables, *args, **kwargs)

    monkeypatch.setattr(nldm, "TimingArc", mislabelled)
    with to_the_end("char_wrong_timing_sense"):
        path = _nand2_liberty(kit, spec, corner, tmp_path)
        figs = _judged(path, refs, kit, spec, corner, kit_cells, tmp_path)
    assert read_liberty(path)[CELL].arc(PIN, CELLS[CELL].output).timing_sense == "positive_unate"
    _caught("char_wrong_timing_sense", f"sense.{ARC}", figs, _verdicts(real_figures), [f"sense.{ARC}"])

"""Planted faults of the specification's list, each a patch file applied to a copy of the code.

Each fault is a patch in tests/faults/ (its first lines say it is a deliberate test bug, where it
would arise and which figure catches it). tests/patched.py applies it with `git apply` to a copy of
the code and runs the pipeline there in a fresh process, references included (simulated in the
copy, from the copy's own cell table, netlists and code). A named figure must come out past its bound while
the same figure passes in the clean run; a run that stops on an error (a PartivoltError, a failed
ngspice or tool run) fails the test: the figure catches the fault, not a crash. Each is recorded as
fault.<name>.<figure id> (partivolt.unmet.check_past_limit) with the value that caught it:

  (a) wrtp_coupling_sign_flipped: line 2's term in line 1's WR-TP sources with its sign flipped
      (wrtp.relax.coupling_ratios); line 1's glitch changes polarity   wrtp.single.line1.rise.glitch
  (b) tc_x1000 (and tc_x1_5, tc_dropped): the kit resistor's tc read x 1000 (wire.resistance),
      in tests/test_metal_r.py                                         wire.r_t.nom.n40C
  (c) nand2_pulldown_l_doubled (netlist and device table; and _netlist, the netlist alone):
      tests/test_cells.py                        sizing.current.NAND2_X1.down; devices.NAND2_X1
  (d) char_rise_fall_swapped: the characteriser names tables by the input edge (char.nldm.read_arc),
      rise and fall change places on NAND2_X1's arcs                heldout.NAND2_X1.A->Y.cell_rise
  (e) char_wrong_timing_sense: the characteriser labels each arc with the other sense
      (char.nldm.characterise), decks and measures unchanged         sense.NAND2_X1.A->Y
  (f) writer_pincap_in_ff: the writer puts input pin capacitance in fF under the pF unit
      (views.liberty._pin_lines)                                     pincap.NAND2_X1.A

(d) to (f) run the library pipeline in the copy for NAND2_X1 alone at the default corner
(patched.liberty_figures) and are held against the clean run's figures (conftest: real_figures):
every figure away from the fault must be the clean run's, value for value, which also shows that the
copy's run is the clean run but for the fault. (a) runs at the default corner only.
"""
import io
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from partivolt import validate, wrtp
from partivolt.unmet import check_past_limit
from partivolt.validate.libread import read_liberty
from partivolt.views import speccheck

import patched
from conftest import only_nominal

CELL, PIN = "NAND2_X1", "A"
ARC = validate.arc_id(CELL, PIN)                  # NAND2_X1.A->Y
ENTRIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _failing(figs):
    return {fid for fid, (ok, _, _) in figs.items() if not ok}


def _caught(fault, fid, faulted, clean, where=None):
    """Assert and record: `fid` fails with the fault and passes in the clean run; with `where`
    (prefixes: the faulted cell's arcs or pins), every figure the fault newly fails is one of them."""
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

WRTP_IN_COPY = """
import json, sys
from pathlib import Path
from partivolt import spec as spec_mod, wrtp
from partivolt.kit import Kit
from partivolt.wire import case
name, out = sys.argv[1], Path(sys.argv[2])
spec = spec_mod.load()
kit, corner = Kit(spec.kit), spec.corner()
model = case.read(case.case_paths(corner)[0])[0]      # the corner's committed bus case, as conftest's bus_model
table, relaxed, _ = wrtp.run_pattern(kit, spec, corner, model, name, out)
print(json.dumps({"corner": corner.name, "sweeps": relaxed.iterations, "figures": wrtp.figures(table),
                  "table": table.to_json(orient="split", double_precision=15)}))
"""


@only_nominal
def test_wrtp_coupling_sign_flipped(kit, spec, corner, bus_model, tmp_path):
    """tests/faults/wrtp_coupling_sign_flipped.patch: line 2's term in line 1's relaxation sources
    (capacitive and inductive ratio alike) with its sign flipped. Pattern 'single' (victim line 2
    switching, line 1 quiet) in the copy: WR-TP still converges, to a glitch of the wrong polarity,
    and line 1's glitch figure against the full run fails; the clean run passes it."""
    name = "wrtp_coupling_sign_flipped"
    p = wrtp.pattern(spec, "single")
    quiet = 1
    assert p.victim == 2 and p.signs[quiet - 1] == 0, "the flipped term must be a quiet line's, next to the victim"
    fid = f"wrtp.{p.name}.line{quiet}.rise.glitch"
    patched.names(f"{name}.patch", fid)
    clean_table, _, _ = wrtp.run_pattern(kit, spec, corner, bus_model, p, tmp_path / "clean")
    copy = patched.copy_with(f"{name}.patch", tmp_path / "copy")
    got = patched.run_in(copy, WRTP_IN_COPY, p.name, tmp_path / "fault")
    assert got["corner"] == corner.name
    table = pd.read_json(io.StringIO(got["table"]), orient="split")
    # the polarity of the quiet line's glitch, at each victim edge: the full run's against WR-TP's
    rows, clean_rows = table[table.line == quiet], clean_table[clean_table.line == quiet]
    assert np.allclose(rows.glitch_full_mv, clean_rows.glitch_full_mv), "the copy's full run is not the clean one"
    assert all(np.sign(clean_rows.glitch_full_mv) == np.sign(clean_rows.glitch_wrtp_mv)), clean_rows.to_string()
    assert all(np.sign(rows.glitch_full_mv) == -np.sign(rows.glitch_wrtp_mv)), rows.to_string()
    print(f"\nfault: {got['sweeps']} sweeps\n{table.to_string()}")
    figs = {f: (ok, m, b) for f, ok, m, b in got["figures"]}     # wrtp.figures, run in the copy
    clean = {f: (ok, m, b) for f, ok, m, b in wrtp.figures(clean_table)}
    # no `where`: line 1's wrong waveform couples back into the victim, whose figures fail too
    _caught(name, fid, figs, clean)


# --- (d) to (f): NAND2_X1 alone through the library pipeline in the copy --------------------

def _liberty_fault(name, fid, where, corner, refs, real_figures, tmp_path):
    """Apply tests/faults/<name>.patch to a copy, run the library pipeline there for NAND2_X1
    (patched.liberty_figures), check that every figure away from `where` is the clean run's value
    for value, and assert and record `fid`. Returns the copy's Liberty path."""
    patched.names(f"{name}.patch", fid)
    copy = patched.copy_with(f"{name}.patch", tmp_path / "copy")
    got = patched.liberty_figures(copy, CELL, tmp_path / "run")
    assert got["corner"] == corner.name
    # the held-out points come from the copy's table indices: they must be the clean run's
    assert [tuple(p) for p in got["points"]] == refs.points[CELL], "not the clean run's held-out points"
    figs = got["figures"]
    assert figs and {f for f in real_figures if f.split(".")[1] == CELL} == set(figs), sorted(figs)
    same = [f for f in figs if not f.startswith(tuple(where))]
    assert same, "no figure away from the fault to hold against the clean run"
    for f in same:
        ok, measured, _, value = figs[f]
        assert ok == real_figures[f].ok and value == pytest.approx(real_figures[f].value, rel=1e-9), \
            (f, measured, real_figures[f].measured)
    _caught(name, fid, {f: tuple(v[:3]) for f, v in figs.items()}, _verdicts(real_figures), where)
    return got["liberty"], figs


@only_nominal
def test_char_rise_fall_swapped(corner, refs, real_figures, tmp_path):
    """(d) tests/faults/char_rise_fall_swapped.patch: the characteriser names each arc's tables by the
    input edge; on NAND2_X1's negative_unate arcs rise and fall change places. The held-out figures
    of both arcs fail (every entry of A's), the kit medians may follow; pin capacitance, function and
    sense stay the clean run's."""
    where = [f"heldout.{CELL}.", f"kitref.{CELL}."]
    _, figs = _liberty_fault("char_rise_fall_swapped", f"heldout.{ARC}.cell_rise", where, corner, refs,
                             real_figures, tmp_path)
    assert not any(figs[f"heldout.{ARC}.{entry}"][0] for entry in ENTRIES), \
        {e: figs[f"heldout.{ARC}.{e}"][1] for e in ENTRIES}


@only_nominal
def test_char_wrong_timing_sense(corner, refs, real_figures, tmp_path):
    """(e) tests/faults/char_wrong_timing_sense.patch: every arc labelled with the other sense, decks
    and measures unchanged. NAND2_X1's arcs are written positive_unate; the sense figures fail and
    every other figure is the clean run's (OpenSTA pairs the other input edge with the same table)."""
    lib, _ = _liberty_fault("char_wrong_timing_sense", f"sense.{ARC}", [f"sense.{CELL}."], corner, refs,
                            real_figures, tmp_path)
    assert read_liberty(lib)[CELL].arc(PIN, "Y").timing_sense == "positive_unate"


@only_nominal
def test_writer_pin_capacitance_in_ff(kit, spec, corner, refs, real_figures, tmp_path):
    """(f) tests/faults/writer_pincap_in_ff.patch: the writer puts each input pin's `capacitance` in
    fF under the header's pF unit (rise_ and fall_capacitance stay right). The header comparison
    passes; the pin capacitance figures fail, every other figure is the clean run's."""
    lib, _ = _liberty_fault("writer_pincap_in_ff", f"pincap.{CELL}.{PIN}", [f"pincap.{CELL}."], corner, refs,
                            real_figures, tmp_path)
    header = kit.liberty_header(corner.reference_liberty)
    assert header.capacitive_load_unit[1].lower() == "pf"
    assert speccheck.liberty_header_mismatches(Path(lib).read_text(), header, corner, spec) == []


def test_every_planted_fault_is_a_patch_a_test_applies():
    """Every patch in tests/faults/ is on the one fixed list (patched.FAULTS) with the test that
    applies it, and says in its first lines that it is a deliberate test bug."""
    found = sorted(p.name for p in patched.FAULT_DIR.glob("*.patch"))
    assert found == sorted(patched.FAULTS), set(found) ^ set(patched.FAULTS)
    here = Path(__file__).parent
    for name, test in patched.FAULTS.items():
        assert patched.header(name).lower().startswith("a " + patched.HEADER), name
        module, function = test.split("::")
        assert f"def {function}(" in (here / module).read_text(), f"{name}: no {test}"

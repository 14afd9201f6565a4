"""The cell set: each committed netlist against its device table (as LVS compares properties), the
table's own checks, the reference netlists the validation simulates, and planted fault (c): one
pull-down length doubled in the NAND2 netlist that characterisation reads."""
import re
import shutil

import pytest

from partivolt.char import cells, nldm
from partivolt.errors import PartivoltError, SpecError
from partivolt.unmet import at, check_figure, check_past_limit
from partivolt.views import liberty as liberty_writer
from partivolt.views import liberty_lint

from conftest import only_nominal

SPEC_CELLS = {"INV_X1", "INV_X4", "NAND2_X1", "NOR2_X1", "BUF_X1"}


def test_the_cell_set_is_the_specifications():
    """Inverters at 1x and 4x, NAND2, NOR2 and a buffer, each in standard Vt and in lvt."""
    assert set(cells.CELLS) == SPEC_CELLS | {f"{n}_LVT" for n in SPEC_CELLS}
    for name, c in cells.CELLS.items():
        models = {d.model for d in c.devices}
        if name.endswith("_LVT"):
            assert models == {"nfet_01v8_lvt", "pfet_01v8_lvt"} and c.svt_twin and not c.kit_cell
            # drop-in for its standard-Vt cell: same pins and function, every width the same
            svt = cells.cell(name[:-4])
            assert (c.inputs, c.output, c.function) == (svt.inputs, svt.output, svt.function)
            assert [d.w for d in c.devices] == [d.w for d in svt.devices]
        else:
            assert models == {"nfet_01v8", "pfet_01v8"} and c.kit_cell and not c.svt_twin


@pytest.mark.parametrize("name", list(cells.CELLS))
def test_committed_netlist_matches_its_device_table(name):
    problems = cells.check_netlist(cells.cell(name))
    check_figure(f"devices.{name}", not problems, "; ".join(problems) or "every device agrees", "no mismatch")


@pytest.mark.parametrize("name", list(cells.CELLS))
def test_reference_netlist_is_the_table(name, tmp_path):
    """What the validation decks simulate is written from the table and passes the same check."""
    c = cells.cell(name)
    f = tmp_path / "ref.sp"
    f.write_text(cells.reference_netlist(c))
    assert cells.check_netlist(c, f) == []
    twin = cells.reference_netlist(c, svt_twin=True)
    assert "_lvt" not in twin and twin.count("\nX") == len(c.devices)


def _edit(tmp_path, name, pattern, repl):
    c = cells.cell(name)
    text = c.file.read_text()
    new, n = re.subn(pattern, repl, text, flags=re.M)
    assert n == 1, pattern
    f = tmp_path / f"{name}.sp"
    f.write_text(new)
    return cells.check_netlist(c, f)


@pytest.mark.parametrize("pattern,repl,expect", [
    (r"^(XMNB .*? l=)0\.15", r"\g<1>0.3", "XMNB: l = 0.3, declared 0.15"),
    (r"^(XMPA .*? w=)0\.71 ", r"\g<1>0.355 ", "XMPA: w = 0.355, declared 0.71"),
    (r"^(XMNA .*? l=0\.15)", r"\1 nf=2", "XMNA: nf = 2.0, declared 1"),
    (r"^(XMNA .*? ad=)0\.182", r"\g<1>0.364", "XMNA: ad = 0.364, declared 0.182"),
    (r"^(XMNA \S+ )A ", r"\g<1>B ", "XMNA: gate/bulk B/VNB, declared A/VNB"),
    (r"pfet_01v8 (.*)$\n(XMPB)", r"pfet_01v8_lvt \1\n\2", "XMPA: model sky130_fd_pr__pfet_01v8_lvt"),
    (r"^XMNB .*\n", "", "XMNB: missing"),
    (r"^(XMNB .*)$", r"\1\nXMNC NMID B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", "XMNC: not in the device table"),
    (r"^(\.subckt NAND2_X1) A B Y", r"\1 B A Y", "ports B A Y"),
], ids=["l_doubled", "w_halved", "nf", "junction", "gate", "model", "missing", "extra", "ports"])
def test_device_check_fails_on_each_kind_of_mismatch(tmp_path, pattern, repl, expect):
    problems = _edit(tmp_path, "NAND2_X1", pattern, repl)
    check_past_limit(f"limit.devices.NAND2_X1.{expect.split(':')[0]}", any(p.startswith(expect) for p in problems),
                     "; ".join(problems), "no mismatch")


def test_drain_and_source_interchange_as_in_lvs(tmp_path):
    """A device written source-first (its junctions with it) is the same device."""
    problems = _edit(tmp_path, "NAND2_X1",
                     r"^XMNA Y A NMID VNB (\S+) w=(\S+) l=(\S+) ad=(\S+) pd=(\S+) as=(\S+) ps=(\S+)",
                     r"XMNA NMID A Y VNB \1 w=\2 l=\3 ad=\6 pd=\7 as=\4 ps=\5")
    assert problems == []
    # the junctions not swapped with the terminals is a mismatch
    problems = _edit(tmp_path, "NAND2_X1", r"^XMNA Y A NMID", "XMNA NMID A Y")
    assert any(p.startswith("XMNA: ad =") for p in problems), problems


def test_a_malformed_table_is_one_line(tmp_path):
    bad = tmp_path / "cells.toml"
    text = cells.CELLS_FILE.read_text()
    bad.write_text(text.replace('function = "!(A&B)"', 'function = "!(A&C)"', 1))
    with pytest.raises(SpecError, match=r"NAND2_X1: function !\(A&C\) does not read exactly"):
        cells.load(bad)
    bad.write_text(text.replace('["MN", "nfet_01v8", "Y", "A", "VGND", "VNB", 0.65, 0.15, 1,',
                                '["MN", "nfet_01v8", "Y", "A", "VGND", "VNB", 0.65, 0.15, 1.5,', 1))
    with pytest.raises(SpecError, match="nf a whole number"):
        cells.load(bad)
    bad.write_text(text + '\n[INV_X9]\ninputs = ["A"]\n')
    with pytest.raises(SpecError, match="cell INV_X9: KeyError"):
        cells.load(bad)


@only_nominal
def test_build_refuses_a_netlist_off_its_table(kit, spec, corner, tmp_path, monkeypatch):
    """The library build checks every netlist first, as LVS before characterisation."""
    from partivolt.char import build_library
    shutil.copytree(cells.CELL_DIR, tmp_path / "cases")
    f = tmp_path / "cases" / "NAND2_X1.sp"
    f.write_text(re.sub(r"^(XMNB .*? l=)0\.15", r"\g<1>0.3", f.read_text(), flags=re.M))
    monkeypatch.setattr(cells, "CELL_DIR", tmp_path / "cases")
    with pytest.raises(PartivoltError, match=r"NAND2_X1: XMNB: l = 0.3, declared 0.15"):
        build_library(kit, spec, corner, workdir=tmp_path / "runs", out=tmp_path / "x.lib")
    assert not (tmp_path / "runs").exists()


@only_nominal
def test_fault_nand2_pulldown_length_doubled(kit, spec, corner, refs, kit_cells, real_figures, tmp_path,
                                             monkeypatch):
    """Planted fault (c): XMNB's L doubled in the NAND2 netlist the characteriser reads. Past the
    device gate (characterised directly), the Liberty goes through the writer and lint as in a run and
    is judged against references written from the table: held-out figures of both arcs fail (the
    pull-down stack is slower), as does the device check; the kit median alone would not catch it."""
    shutil.copytree(cells.CELL_DIR, tmp_path / "cases")
    f = tmp_path / "cases" / "NAND2_X1.sp"
    f.write_text(re.sub(r"^(XMNB .*? l=)0\.15", r"\g<1>0.3", f.read_text(), flags=re.M))
    monkeypatch.setattr(cells, "CELL_DIR", tmp_path / "cases")
    problems = cells.check_netlist(cells.cell("NAND2_X1"))
    check_past_limit("fault.nand2_pulldown_l_doubled.devices.NAND2_X1", bool(problems), "; ".join(problems),
                     "no mismatch")

    from partivolt import validate
    model = nldm.characterise(kit, spec, corner, tmp_path / "runs", cells=["NAND2_X1"])
    lib = liberty_writer.write(model, kit.liberty_header(corner.reference_liberty), corner, spec, tmp_path / "f.lib")
    assert liberty_lint.lint(lib) == []
    got = validate.figures(lib, refs, kit, corner, workdir=tmp_path / "figs", kit_cells=kit_cells,
                           cells=["NAND2_X1"])
    failed = {fid for fid, v in got.items() if not v.ok}
    named = {"heldout.NAND2_X1.A->Y.cell_fall", "heldout.NAND2_X1.A->Y.fall_transition",
             "heldout.NAND2_X1.B->Y.cell_fall", "heldout.NAND2_X1.B->Y.fall_transition"}
    assert named <= failed, sorted(failed)
    assert all(real_figures[fid].ok for fid in named)
    for fid in sorted(named):
        v = got[fid]
        check_past_limit(f"fault.nand2_pulldown_l_doubled.{fid}", not v.ok, v.measured, v.bound)

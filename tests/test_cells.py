"""The cell set: each committed netlist against its device table (as LVS compares properties), the
table's own checks, the reference netlists the validation simulates, and planted fault (c): one
NAND2 pull-down length doubled, as patches (tests/faults/nand2_pulldown_l_doubled*.patch) applied to
a copy of the code and run there (tests/patched.py)."""
import re

import pytest

from partivolt.char import cells
from partivolt.errors import SpecError
from partivolt.unmet import at, check_figure, check_past_limit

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


# --- planted fault (c): one NAND2 pull-down length doubled, a patch on a copy (tests/patched.py) ---

DEVICES_IN_COPY = """
import json, sys
from pathlib import Path
from partivolt import spec as spec_mod
from partivolt.char import build_library, cells
from partivolt.errors import PartivoltError
from partivolt.kit import Kit
cell, out = sys.argv[1], Path(sys.argv[2])
spec = spec_mod.load()
problems = cells.check_netlist(cells.cell(cell))
try:
    build_library(Kit(spec.kit), spec, spec.corner(), workdir=out / "char", out=out / f"{cell}.lib", cells=[cell])
    refused = None
except PartivoltError as e:
    refused = str(e)
print(json.dumps({"problems": problems, "refused": refused, "simulated": (out / "char").exists()}))
"""

SATURATION_IN_COPY = """
import json, sys
from pathlib import Path
from partivolt import spec as spec_mod
from partivolt.kit import Kit
from partivolt.validate import satcurrent
cell, out = sys.argv[1], Path(sys.argv[2])
spec = spec_mod.load()
print(json.dumps(satcurrent.currents(Kit(spec.kit), spec.corner(), cell, out)))
"""


def test_fault_nand2_pulldown_length_doubled_in_the_netlist_alone(tmp_path):
    """tests/faults/nand2_pulldown_l_doubled_netlist.patch: XMNB's L doubled in the netlist, its device
    table left as it was. In the copy the device check finds it (devices.NAND2_X1, the clean netlist
    passes the same figure: test_committed_netlist_matches_its_device_table) and the library build
    refuses on it before any simulation, as LVS before characterisation."""
    import patched
    name, fid = "nand2_pulldown_l_doubled_netlist.patch", "devices.NAND2_X1"
    patched.names(name, fid)
    copy = patched.copy_with(name, tmp_path / "copy")
    got = patched.run_in(copy, DEVICES_IN_COPY, "NAND2_X1", tmp_path / "run")
    assert cells.check_netlist(cells.cell("NAND2_X1")) == []
    assert got["refused"] and "XMNB: l = 0.3, declared 0.15" in got["refused"] and not got["simulated"], got
    check_past_limit(f"fault.nand2_pulldown_l_doubled_netlist.{fid}", got["problems"] == ["XMNB: l = 0.3, declared 0.15"],
                     "; ".join(got["problems"]), "no mismatch")


@only_nominal
def test_fault_nand2_pulldown_length_doubled(kit, corner, real_figures, tmp_path):
    """tests/faults/nand2_pulldown_l_doubled.patch (planted fault (c)): XMNB's L doubled in the netlist
    and in its device table, as one edit of the cell. In the copy the whole library pipeline runs to
    its end (device check, characterisation, writer, lint, references simulated from the copy's
    netlist, every figure): the device check and the held-out figures cannot see it (the references
    simulate a netlist written from the same edited table). The pull-down's saturation current against the kit's nand2_1
    (sizing.current.NAND2_X1.down, the comparator of tests/test_sizing.py) catches it; the committed
    netlist passes the same figure."""
    import patched
    from partivolt.validate import satcurrent
    from test_sizing import _current_ok
    name, fid = "nand2_pulldown_l_doubled.patch", "sizing.current.NAND2_X1.down"
    patched.names(name, fid)
    copy = patched.copy_with(name, tmp_path / "copy")
    lib = patched.liberty_figures(copy, "NAND2_X1", tmp_path / "run")
    assert lib["corner"] == corner.name
    figs = lib["figures"]
    assert figs and all(figs[f][0] for f in figs if f.startswith(("heldout.", "function.", "sense.", "pincap."))), \
        {f: v[1] for f, v in figs.items() if not v[0]}
    got = patched.run_in(copy, SATURATION_IN_COPY, "NAND2_X1", tmp_path / "sat")
    clean = satcurrent.currents(kit, corner, "NAND2_X1", tmp_path / "sat_clean")
    ours, ref = got["ours"]["down"], got["kit"]["down"]
    assert _current_ok(clean["ours"]["down"], clean["kit"]["down"]) and ref == pytest.approx(clean["kit"]["down"])
    medians = ", ".join(f"{f.split('.', 1)[1]} {figs[f][1].split(' (')[0]} (clean {real_figures[f].measured.split(' (')[0]})"
                        for f in figs if f.startswith("kitref.") and f.endswith(("cell_fall", "fall_transition")))
    check_past_limit(f"fault.nand2_pulldown_l_doubled.{fid}", not _current_ok(ours, ref),
                     f"{ours * 1e6:.2f} uA against nand2_1's {ref * 1e6:.2f} uA ({100 * (ours / ref - 1):+.2f} %); "
                     f"clean {clean['ours']['down'] * 1e6:.2f} uA "
                     f"({100 * (clean['ours']['down'] / clean['kit']['down'] - 1):+.2f} %); the Liberty's figures "
                     f"all within bound, kit medians {medians}", "1 %")

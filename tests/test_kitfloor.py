"""The kit's floor: the kit's own cells (shipped netlists and Magic-extracted layouts) through our
characteriser, against the kit's own tables, and the floor's tables against held-out simulations
(partivolt.validate.kitfloor), at every corner.

A floor figure past its bound is the kit's own disagreement (its tables against its own cells): it
stands on the unmet list with its measured value. The floor's held-out check is ours and stands
nowhere but here.
"""
import re

import numpy as np
import pytest

from partivolt.errors import PartivoltError, ToolError
from partivolt.layout import cellext
from partivolt.unmet import at, check_figure, check_past_limit
from partivolt.validate import heldout, kitfloor
from partivolt.validate.libread import ENTRIES, read_liberty

import liberty_faults as faults
from conftest import only_nominal

IDS = kitfloor.figure_ids()


def test_the_floor_figures_are_every_kit_cells(kit_floor_figures):
    """Both netlists of every kit cell our standard-Vt cells name, every arc, four entries, two checks."""
    assert set(kit_floor_figures) == set(IDS)
    assert {n.removeprefix(kitfloor.PREFIX) for n in kitfloor.counterparts()} == \
        {"inv_1", "inv_4", "nand2_1", "nor2_1", "buf_1"}
    arcs = sum(len(c.arcs) for c in kitfloor.counterparts().values())
    assert arcs == 7 and len(IDS) == arcs * 2 * 2 * len(ENTRIES)   # plain and layout, kitfloor and held-out


@pytest.mark.parametrize("fid", IDS)
def test_floor_figure(fid, kit_floor_figures, corner):
    v = kit_floor_figures[fid]
    check_figure(at(corner, fid), v.ok, v.measured, v.bound, values=v.errors)


def test_floor_is_on_our_counterparts_grid(kit_floor, spec, corner):
    """Each floor table on exactly the grid of our cell that names the kit cell (the full grid at the
    default corner, the sample elsewhere, loads times its drive), read back from its Liberty."""
    from partivolt.char import nldm
    sampled = corner.name != spec.default_corner
    for lab, n in kit_floor.netlists.items():
        slews, loads = nldm.cell_grid(spec, n.ours, sampled)
        cell = read_liberty(kit_floor.liberty[lab])[n.name]
        for a in cell.arcs:
            for e in ENTRIES:
                assert np.allclose(a.tables[e].index_1, slews) and np.allclose(a.tables[e].index_2, loads), (lab, e)


def test_floor_held_out_points_inside_the_table_and_fixed(kit_floor, spec, corner):
    ch = spec.characterisation
    for lab, n in kit_floor.netlists.items():
        slews, loads = kit_floor.grids[lab]
        pts = kit_floor.points[n.name]
        assert len(pts) == ch["held_out_points"] >= 10
        off = np.log1p(heldout.MIN_INDEX_DISTANCE)
        for s, c in pts:
            assert slews[0] < s < slews[-1] and loads[0] < c < loads[-1]
            assert np.min(np.abs(np.log(s / slews))) >= off and np.min(np.abs(np.log(c / loads))) >= off
        # keyed by the kit cell's name: the same points for both of its netlists, every run
        assert pts == heldout.held_out_points(slews, loads, len(pts), ch["seed"], n.name, corner.name)


def test_both_netlists_keep_their_own_port_order(kit_netlists):
    """The plain netlist as the kit ships it (its .subckt line), the layout as Magic extracts it; each
    is instantiated in its own order, and the layout carries parasitic capacitors the plain one lacks."""
    for n in kit_netlists:
        text = n.file.read_text()
        assert re.search(rf"^\.subckt {n.name} {' '.join(n.ports)}\s*$", text, re.M), n.label
        caps = [line for line in text.splitlines() if re.match(r"^C\S*\s", line)]
        assert bool(caps) == (n.variant == "layout"), n.label


# --- one arc's floor table off: exactly that arc's held-out figure fails -------------------------

@only_nominal
def test_one_floor_table_scaled_by_two_fails_only_its_arc(kit_floor, kit_floor_figures, kit, corner, tmp_path):
    """nand2_1's B -> Y cell_fall in a copy of its floor Liberty, times 2: its kitfloor_heldout figure
    fails; every other floor held-out figure passes, with the value it has on the floor's own Liberty."""
    lab, pin, entry = "nand2_1", "B", "cell_fall"
    n = kit_floor.netlists[lab]
    bad = faults.write_faulted(kit_floor.liberty[lab], tmp_path / f"kitfloor_{lab}.lib", faults.scale_table,
                               n.name, pin, entry, 2.0)
    tables = kitfloor.kit_tables(kit, corner, [m.name for m in kit_floor.netlists.values()])
    figs = kitfloor.figures(kit_floor, tables, tmp_path / "figs", liberty={lab: bad})
    target = f"{kitfloor.HELDOUT_FAMILY}.{lab}.{pin}->{n.output}.{entry}"
    v = figs[target]
    check_past_limit(f"fault.liberty_text_floor_cell_fall_x2.{target}", not v.ok, v.measured, v.bound)
    for fid, w in kit_floor_figures.items():
        if fid.startswith(kitfloor.HELDOUT_FAMILY + ".") and fid != target:
            assert figs[fid].ok and figs[fid].value == w.value, (fid, figs[fid].measured)


# --- the Magic input removed or garbled: the extraction fails naming what is missing --------------

CELL = "sky130_fd_sc_hd__inv_1"


def test_missing_layout_fails_naming_it(kit, tmp_path):
    gone = tmp_path / f"{CELL}.mag"
    with pytest.raises(ToolError, match=re.escape(str(gone))):
        cellext.extract(kit, CELL, tmp_path / "ext", mag=gone)
    with pytest.raises(ToolError, match=f"no layout {re.escape(str(gone))}"):
        kitfloor.netlists(kit, tmp_path / "nets", cells=[CELL], mags={CELL: gone})


def test_layout_with_nothing_drawn_fails_naming_the_netlist(kit, tmp_path):
    """The layout's header kept, its drawing dropped: Magic finds nothing to extract, writes no
    netlist and exits 0."""
    mag = tmp_path / "garbled" / f"{CELL}.mag"
    mag.parent.mkdir()
    mag.write_text(cellext.mag_path(kit, CELL).read_text().split("<<")[0] + "<< end >>\n")
    with pytest.raises(ToolError, match=f"cellext: no {CELL}.spice"):
        cellext.extract(kit, CELL, tmp_path / "ext", mag=mag)


def test_layout_without_its_transistors_fails_naming_them(kit, tmp_path):
    """The layout with its transistor layers (<< scnmos >>, << scpmoshvt >>) dropped: Magic extracts
    the wiring and its capacitors, no device, and exits 0."""
    text = cellext.mag_path(kit, CELL).read_text()
    kept = re.sub(r"<< (scnmos|scpmoshvt) >>\n(?:rect[^\n]*\n)*", "", text)
    assert kept != text
    mag = tmp_path / "garbled" / f"{CELL}.mag"
    mag.parent.mkdir()
    mag.write_text(kept)
    with pytest.raises(ToolError, match=f"no transistor in .subckt {CELL}"):
        cellext.extract(kit, CELL, tmp_path / "ext", mag=mag)


def test_extracted_netlist_without_capacitors_or_subckt_fails_naming_it(kit, tmp_path):
    good = cellext.extract(kit, CELL, tmp_path / "ext")
    assert cellext.check_netlist(good, CELL) == []
    text = good.read_text()
    no_caps = tmp_path / "no_caps.spice"
    no_caps.write_text("\n".join(line for line in text.splitlines() if not line.startswith("C")) + "\n")
    assert cellext.check_netlist(no_caps, CELL) == [f"no capacitor in .subckt {CELL} (cthresh not applied?)"]
    no_subckt = tmp_path / "no_subckt.spice"
    no_subckt.write_text("\n".join(line for line in text.splitlines() if not line.startswith((".subckt", ".ends"))))
    assert cellext.check_netlist(no_subckt, CELL) == [f"no .subckt {CELL} ... .ends with ports"]
    no_devices = tmp_path / "no_devices.spice"
    no_devices.write_text("\n".join(line for line in text.splitlines() if not line.startswith("X")) + "\n")
    assert cellext.check_netlist(no_devices, CELL) == [f"no transistor in .subckt {CELL}"]
    assert cellext.check_netlist(tmp_path / "none.spice", CELL) == [f"no netlist {tmp_path / 'none.spice'}"]


def test_layout_of_other_devices_is_refused(kit, tmp_path):
    """A layout whose transistors are not the shipped netlist's (nand2_1's drawn for inv_1) is refused
    before any simulation, naming both sets."""
    other = tmp_path / f"{CELL}.mag"
    other.write_text(cellext.mag_path(kit, "sky130_fd_sc_hd__nand2_1").read_text())
    with pytest.raises(PartivoltError, match=CELL):
        kitfloor.netlists(kit, tmp_path / "nets", cells=[CELL], mags={CELL: other})


def test_beside_text_names_both_netlists():
    """What test_validation prints beside a kit-median figure of ours: the floor of the same arc and entry."""
    from partivolt.validate import bounds
    ref = np.geomspace(0.01, 1.0, 9)
    figs = {"kitfloor.inv_1.A->Y.cell_rise": bounds.median_relative(ref * 1.2, ref),
            "kitfloor.inv_1_layout.A->Y.cell_rise": bounds.median_relative(ref * 0.7, ref)}
    assert kitfloor.beside(figs, "INV_X1", "A", "cell_rise") == \
        "kit floor inv_1: 20.00 % (signed +20.00 %), layout 30.00 % (signed -30.00 %)"
    with pytest.raises(PartivoltError, match="no figure kitfloor.inv_1.A->Y.cell_fall"):
        kitfloor.beside(figs, "INV_X1", "A", "cell_fall")
    with pytest.raises(PartivoltError, match="names no kit cell"):
        kitfloor.beside(figs, "INV_X1_LVT", "A", "cell_rise")


def test_spice_numbers_and_transistor_sums(tmp_path):
    """The shipped netlist writes w=650000u, the extracted one w=0.65: the same width."""
    f = tmp_path / "x.sp"
    f.write_text(".subckt c A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
                 "X1 Y A 0 0 sky130_fd_pr__nfet_01v8 ad=0.1 w=0.65 l=0.15\n"
                 "X2 Y A 1 1 sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n.ends\n")
    got = kitfloor.transistors(f, "c")
    assert got == pytest.approx({"sky130_fd_pr__nfet_01v8": 1.3, "sky130_fd_pr__pfet_01v8_hvt": 1.0})
    with pytest.raises(PartivoltError, match="no .subckt d"):
        kitfloor.transistors(f, "d")

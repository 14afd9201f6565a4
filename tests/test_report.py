"""reports/cells.md from a small synthetic figures record: the figures' measured strings come from the
gates' own comparators (validate.bounds, validate.lvtref), written through partivolt.unmet.record into
a figures record in tmp; the unmet list is a file in tmp too."""
import pytest

from partivolt import cli, report, report_cells, unmet
from partivolt.char.cells import CELLS
from partivolt.validate import bounds, lvtref

CORNER = "tt_025C_1v80"
OTHER = "ss_100C_1v60"
ENTRIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
REF_NS = [0.10, 0.20, 0.40]


@pytest.fixture
def record(tmp_path, monkeypatch):
    """A figures record and an unmet list in tmp; returns the unmet figure's id."""
    monkeypatch.setenv("PARTIVOLT_FIGURES", str(tmp_path / "out" / "figures.jsonl"))
    listed = f"{CORNER}/kitref.INV_X4.A->Y.cell_rise"
    (tmp_path / "unmet.toml").write_text(f'[[unmet]]\nid = "{listed}"\nmeasured = "33 %"\nbound = "25 %"\n'
                                         'why = "synthetic"\n')
    monkeypatch.setattr(unmet, "UNMET_FILE", tmp_path / "unmet.toml")

    def fig(fid, v, kind="figure"):
        """A figure is ok when met; a case past a limit when its gate fails (it was caught)."""
        ok = v.ok if kind == "figure" else not v.ok
        unmet.record(fid, ok, v.measured, v.bound, kind=kind, values=v.errors)

    for name in CELLS:
        unmet.record(f"devices.{name}", True, "every device agrees", "no mismatch")
    # INV_X1: cell_fall the worst entry (4 % at 0.2 ns: 0.80 of the allowance), the others 1 %
    for e in ENTRIES:
        worst = e == "cell_fall"
        model = [0.101, 0.208 if worst else 0.202, 0.404]
        fig(f"{CORNER}/heldout.INV_X1.A->Y.{e}", bounds.worst_timing(model, REF_NS, where=["p1", "p2", "p3"]))
        fig(f"{CORNER}/kitref.INV_X1.A->Y.{e}", bounds.median_relative([0.11, 0.22, 0.44], REF_NS))
        fig(f"{OTHER}/heldout.INV_X1.A->Y.{e}", bounds.worst_timing([0.101, 0.2, 0.4], REF_NS))
    # NOR2_X1 B: a held-out entry 10 % off, not on the unmet list
    fig(f"{CORNER}/heldout.NOR2_X1.B->Y.cell_rise", bounds.worst_timing([0.11, 0.2, 0.4], REF_NS))
    # INV_X4: the kit median on the unmet list
    fig(listed, bounds.median_relative([0.133, 0.266, 0.532], REF_NS))
    # an lvt cell against its twin
    lo, hi = lvtref.RATIO_RANGE["cell_rise"]
    fig(f"{CORNER}/lvtref.INV_X1_LVT.A->Y.cell_rise", lvtref.ratio_in_range([0.05, 0.1, 0.2], REF_NS, lo, hi))
    fig(f"{CORNER}/pincap.NAND2_X1.B", bounds.relative(2.4e-3, 2.0e-3, bounds.CAP_REL))
    unmet.record(f"{CORNER}/sense.BUF_X1.A->X", True, "negative_unate both", "Liberty timing_sense = simulated")
    # two planted faults: one caught (its figure outside its bound), one not
    fig("fault.cell_fall_x2.heldout.NAND2_X1.A->Y.cell_fall",
        bounds.worst_timing([0.2, 0.3, 0.5], REF_NS), kind="past_limit")
    fig("fault.cell_fall_x2.kitref.NAND2_X1.A->Y.cell_fall",
        bounds.median_relative([0.2, 0.3, 0.5], REF_NS), kind="past_limit")
    unmet.record("fault.wrong_sense.sense.BUF_X1.A->X", False, "negative_unate both", "Liberty timing_sense",
                 kind="past_limit")
    return listed


def _row(text, start):
    rows = [line for line in text.splitlines() if line.startswith(start)]
    assert len(rows) == 1, (start, rows)
    return rows[0]


def test_cells_report_rows(record, tmp_path):
    text = report_cells.write(path=tmp_path / "cells.md").read_text()
    # every cell of cells.toml, every device, in the device table, and its check figure
    for name, c in CELLS.items():
        for d in c.devices:
            assert _row(text, f"| {name} | {d.name} | {d.model} |").endswith(f"| {d.w:g} | {d.l:g} | {d.nf} |")
        assert "| every device agrees | yes |" in _row(text, f"| {name} | {c.kit_cell or 'standard-Vt twin'} |")
    # the worst held-out entry of an arc, its measured string and value, and the kit median per entry
    row = _row(text, "| INV_X1.A->Y |")
    assert "| cell_fall: +4.00 % (+8.00 ps of 200.00 ps) at p2, 0.80 of the allowance |" in row
    assert "| 10.00 % (signed +10.00 %) |" in row and "NOT MET" not in row
    # a figure past its bound and not on the unmet list, and one on the list
    assert "+10.00 % (+10.00 ps of 100.00 ps), 2.00 of the allowance (NOT MET)" in _row(text, "| NOR2_X1.B->Y |")
    assert "33.00 % (signed +33.00 %) (unmet list)" in _row(text, "| INV_X4.A->Y |")
    assert "| 0.500 (0.500 to 0.500) |" in _row(text, "| INV_X1_LVT.A->Y |")
    lo, hi = lvtref.RATIO_RANGE["cell_rise"]
    assert f"a range of the median lvt / twin an entry type: cell_rise {lo:g} to {hi:g} (" in text
    assert "B +20.00 % (0.0024 vs 0.002) (NOT MET)" in _row(text, "| NAND2_X1 | - |")
    assert _row(text, "| BUF_X1.A->X |").endswith("| ok |")
    # the other corner's summary row
    assert "INV_X1.A->Y.cell_rise: +1.00 % (+1.00 ps of 100.00 ps), 0.20 of the allowance" \
        in _row(text, f"| {OTHER} | INV_X1 |")
    # each planted fault, grouped by name, with the figure that caught it, its value and bound
    assert "1 of 2 faults caught" in text
    assert _row(text, "| cell_fall_x2 | heldout.NAND2_X1.A->Y.cell_fall |") == (
        "| cell_fall_x2 | heldout.NAND2_X1.A->Y.cell_fall | +100.00 % (+100.00 ps of 100.00 ps), "
        "20.00 of the allowance | 5 % or 2 ps | yes |")
    assert _row(text, "| cell_fall_x2 | kitref.NAND2_X1.A->Y.cell_fall |").endswith(
        "| 50.00 % (signed median +50.00 %, 3 points) | 25 % | yes |")
    assert _row(text, "| wrong_sense |").endswith("| NO |")
    assert (tmp_path / "cells" / f"{CORNER}-heldout.png").stat().st_size > 0


def test_report_only_cells_leaves_corners_alone(record, tmp_path, monkeypatch):
    monkeypatch.setattr(report, "REPORT", tmp_path / "corners.md")
    monkeypatch.setattr(report_cells, "REPORT", tmp_path / "cells.md")
    assert cli.main(["report", "--only", "cells"]) == 0
    assert (tmp_path / "cells.md").is_file() and not (tmp_path / "corners.md").exists()


def test_cells_report_needs_a_record(tmp_path, monkeypatch):
    monkeypatch.setenv("PARTIVOLT_FIGURES", str(tmp_path / "none" / "figures.jsonl"))
    with pytest.raises(FileNotFoundError, match="no figures record"):
        report_cells.write(path=tmp_path / "cells.md")


def test_kit_floor_beside_the_kit_median(record, tmp_path, monkeypatch):
    """The kit's own floor of an arc and entry (its netlist, its layout) beside our kit median, in both
    reports, from kitfloor figures of the record; an arc the record has no floor for shows none."""
    monkeypatch.setattr(report, "PLOTS", tmp_path / "corners")
    ref = bounds.median_relative
    unmet.record(f"{CORNER}/kitfloor.inv_1.A->Y.cell_rise", *_fields(ref([0.12, 0.24, 0.48], REF_NS)))
    unmet.record(f"{CORNER}/kitfloor.inv_1_layout.A->Y.cell_rise", *_fields(ref([0.07, 0.14, 0.28], REF_NS)))
    corners = report.write(path=tmp_path / "corners.md").read_text().split(f"## {OTHER}")[0]   # CORNER's section
    assert _row(corners, "| INV_X1.A->Y | cell_rise |").endswith(
        "| 10.00 % | 20.00 % (+20.00 %) | 30.00 % (-30.00 %) (NO) |")
    assert _row(corners, "| INV_X1.A->Y | cell_fall |").endswith("| 10.00 % | - | - |")
    cells = report_cells.write(path=tmp_path / "cells.md").read_text()
    row = _row(cells, "| INV_X1.A->Y |")
    assert "| 10.00 % (signed +10.00 %); kit floor 20.00 % (+20.00 %) / 30.00 % (-30.00 %) (NOT MET) |" in row
    assert row.count("kit floor") == 1


def _fields(v):
    return v.ok, v.measured, v.bound, "figure", v.errors

"""Gates on the written Liberty: OpenSTA reads it with no message, Yosys/ABC maps a design onto it.

Each gate has its planted case just past its limit: a Liberty OpenSTA warns about (or crashes
on), a SPEF that leaves a driver unannotated, a library with no area, a library ABC cannot use.
"""
import re

import pytest

from partivolt.checks import sta
from partivolt.checks.yosys import map_check
from partivolt.errors import ToolError
from partivolt.unmet import at, check_figure, check_past_limit
from partivolt.validate.libread import read_liberty
from partivolt.views.liberty_lint import lint

import liberty_faults as faults
from conftest import only_nominal

DESIGN = __import__("pathlib").Path(__file__).parent / "cases" / "small_design.v"


def _why(error, pattern):
    """The line of a gate's error that matched `pattern`, folders cut off (the value for the report)."""
    line = next((l for l in str(error).splitlines() if re.search(pattern, l)), str(error).splitlines()[0])
    return re.sub(r"/\S*/", "", line).strip()[:160]


def test_opensta_reads_the_written_liberty(liberty):
    """Every cell of the file read, each with one timing arc set an input, and no message."""
    assert lint(liberty) == []
    log = sta.read_check([liberty])
    assert "PV_READ_CHECK_DONE" in log
    assert not re.search(r"^\s*(Warning|Error)", log, re.M)
    written = read_liberty(liberty)
    assert sta.cells_read(log) == {name: len(c.arcs) for name, c in written.items()}


@only_nominal
def test_opensta_gate_fails_on_a_function_naming_an_unknown_pin(liberty, tmp_path):
    bad = faults.write_faulted(liberty, tmp_path / "badfn.lib", faults.set_function, "NAND2_X1", "!(A&C)")
    with pytest.raises(ToolError, match=r"unknown port C|exit (139|-11)") as error:
        sta.read_check([bad])
    check_past_limit("views.sta.function_unknown_pin", True, _why(error.value, r"unknown port C|exit"),
                     "no OpenSTA message, exit 0")


@only_nominal
def test_opensta_gate_fails_on_a_short_table_row(liberty, tmp_path):
    bad = faults.write_faulted(liberty, tmp_path / "short.lib", faults.drop_table_value, "INV_X1", "A", "cell_rise")
    with pytest.raises(ToolError, match=r"Warning") as error:
        sta.read_check([bad])
    check_past_limit("views.sta.short_table_row", True, _why(error.value, "Warning"), "no OpenSTA message")


def test_arc_timing_reads_the_tables_at_their_indices(judged):
    """report_dcalc at the table's own points gives the table's own values (parsing check, on every
    table characterised: the judge's draft)."""
    liberty = judged.draft
    cell = read_liberty(liberty)["NAND2_X1"]
    arc = cell.arc("B", "Y")
    t = arc.tables["cell_fall"]
    points = [(s, c) for s in t.index_1[[0, 2, -1]] for c in t.index_2[[0, 3, -1]]]
    got = sta.arc_timing(liberty, "NAND2_X1", "B", "Y", points, {"A": 1})
    assert got["fall"]["in_edge"] == "rise" and got["rise"]["in_edge"] == "fall"
    for entry, edge, kind in (("cell_fall", "fall", "delay"), ("cell_rise", "rise", "delay"),
                              ("fall_transition", "fall", "slew"), ("rise_transition", "rise", "slew")):
        want = [arc.tables[entry].at(s, c) for s, c in points]
        assert got[edge][kind] == pytest.approx(want, rel=1e-6, abs=1e-8), entry


def _one_inverter(tmp_path, spec, nets):
    """A one-INV_X1 design, its SDC from the spec, and a SPEF with D_NETs for `nets` only."""
    v = tmp_path / "one.v"
    v.write_text(sta.one_cell_verilog("INV_X1", ["A"], "Y", top="one"))
    sdc = tmp_path / "one.sdc"
    s = spec.sdc
    sdc.write_text(f"create_clock -name {s['clock']} -period {s['clock_period']}\n"
                   f"set_input_delay {s['input_delay']} -clock {s['clock']} [get_ports A]\n"
                   f"set_output_delay {s['output_delay']} -clock {s['clock']} [get_ports Y]\n"
                   f"set_input_transition {s['input_transition']} [get_ports A]\n"
                   f"set_load {s['output_load']} [get_ports Y]\n")
    dnet = {"A": "*D_NET A 0.001\n*CONN\n*P A I\n*I u1:A I\n*CAP\n1 A 0.001\n*RES\n1 A u1:A 10\n*END\n",
            "Y": "*D_NET Y 0.001\n*CONN\n*I u1:Y O\n*P Y O\n*CAP\n1 Y 0.001\n*RES\n1 u1:Y Y 10\n*END\n"}
    spef = tmp_path / "one.spef"
    spef.write_text('*SPEF "IEEE 1481-1998"\n*DESIGN "one"\n*DATE "0"\n*VENDOR "partivolt"\n'
                    '*PROGRAM "test"\n*VERSION "0"\n*DESIGN_FLOW "NAME_SCOPE LOCAL"\n*DIVIDER /\n'
                    '*DELIMITER :\n*BUS_DELIMITER [ ]\n*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n'
                    '*L_UNIT 1 HENRY\n\n' + "\n".join(dnet[n] for n in nets))
    return v, sdc, spef


@only_nominal
def test_read_check_with_spef_passes_when_every_driver_is_annotated(liberty, spec, tmp_path):
    v, sdc, spef = _one_inverter(tmp_path, spec, ["A", "Y"])
    log = sta.read_check([liberty], v, "one", spef, sdc)
    assert sta.annotation_counts(log) == (0, 0)


@only_nominal
def test_read_check_fails_on_one_unannotated_driver(liberty, spec, tmp_path):
    v, sdc, spef = _one_inverter(tmp_path, spec, ["Y"])
    with pytest.raises(ToolError, match=r"1 unannotated") as error:
        sta.read_check([liberty], v, "one", spef, sdc)
    check_past_limit("views.sta.one_unannotated_driver", True, _why(error.value, "unannotated"),
                     "0 unannotated drivers")


@only_nominal
def test_path_delays_of_one_cell_are_its_arcs(liberty, spec, tmp_path):
    """report_checks max/min through one inverter = the larger/smaller of its two arcs."""
    v, sdc, _ = _one_inverter(tmp_path, spec, [])
    got = sta.path_delays([liberty], v, "one", None, sdc)
    point = [(spec.sdc["input_transition"], spec.sdc["output_load"])]
    arc = sta.arc_timing(liberty, "INV_X1", "A", "Y", point)
    delays = [arc["rise"]["delay"][0], arc["fall"]["delay"][0]]
    assert got["max"] == pytest.approx(max(delays), abs=1e-7)
    assert got["min"] == pytest.approx(min(delays), abs=1e-7)


def test_yosys_maps_the_small_design(liberty, tmp_path, corner):
    got = map_check(liberty, DESIGN, tmp_path)
    cells = read_liberty(liberty)
    assert set(got["cells"]) <= set(cells)
    counts = ", ".join(f"{c} {n}" for c, n in sorted(got["cells"].items()))
    if "NOR2_X1" in cells:
        # where the library has them, ABC takes the new cells where they fit: the NOR2 for an OR of
        # inverted inputs (the comparator), the 4x inverter where a net needs the drive
        check_figure(at(corner, "yosys.new_cells_used"), bool({"NOR2_X1", "INV_X4"} & set(got["cells"])),
                     f"mapped: {counts}, area {got['area']:.2f} um^2", "NOR2_X1 or INV_X4 mapped")
    # the area Yosys reports is the sum of the mapped cells' Liberty areas
    assert got["area"] == pytest.approx(sum(n * cells[c].area for c, n in got["cells"].items()), rel=1e-6)


@only_nominal
def test_yosys_gate_fails_on_a_library_with_no_area(liberty, tmp_path):
    bad = tmp_path / "noarea.lib"
    bad.write_text(re.sub(r"^\s*area\s*:[^;]*;\s*$\n", "", liberty.read_text(), flags=re.M))
    assert "area" not in re.findall(r"^\s*(\w+)\s*:", bad.read_text(), re.M)
    with pytest.raises(ToolError, match="Chip area") as error:
        map_check(bad, DESIGN, tmp_path / "run")
    check_past_limit("views.yosys.no_area", True, _why(error.value, "Chip area"), "a known chip area")


@only_nominal
def test_yosys_gate_fails_on_a_library_abc_cannot_use(liberty, tmp_path):
    """INV + NAND2 without a buffer: ABC refuses the library (TOOLS.md). Every buffer is dropped
    (BUF_X1, and BUF_X1_LVT where the Liberty has it)."""
    bad = faults.write_faulted(liberty, tmp_path / "nobuf.lib", faults.drop_cell, "BUF_X1")
    if "BUF_X1_LVT" in read_liberty(liberty):
        bad = faults.write_faulted(bad, tmp_path / "nobuf2.lib", faults.drop_cell, "BUF_X1_LVT")
    # ABC says so with the three sampled cells; with the NOR2 and the lvt cells it stops with
    # "ABC failed with status B" and no other message: the gate fails either way
    with pytest.raises(ToolError, match="Current library is not available|ABC failed") as error:
        map_check(bad, DESIGN, tmp_path / "run")
    check_past_limit("views.yosys.no_buffer", True, _why(error.value, "Current library is not available|ABC failed"),
                     "no ABC library complaint")

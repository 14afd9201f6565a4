"""The path's limits check (partivolt.validate.path.limits): OpenSTA's report_check_types read line by
line, and each path cell's input slew and load against its table's indices, just past each end, one
stage at a time, with a line it cannot read or a report that is missing."""
import numpy as np
import pytest

from partivolt.checks import sta
from partivolt.errors import ToolError
from partivolt.unmet import check_past_limit, record
from partivolt.validate.libread import Arc, Cell, Table
from partivolt.validate.path import outside_tables

from conftest import only_nominal

SLEWS = np.array([0.01, 0.1, 1.5])
LOADS = {"INV_X4": np.array([0.002, 0.02, 0.32]), "INV_X1": np.array([0.0005, 0.005, 0.08])}
STAGES = [("u_drv2", "INV_X4", "A", "Y"), ("u_rcv2", "INV_X1", "A", "Y")]


def _cells():
    out = {}
    for name, loads in LOADS.items():
        t = Table(SLEWS, loads, np.arange(9.0).reshape(3, 3))
        out[name] = Cell(name, 1.0, {}, [Arc("A", "Y", "negative_unate", {"cell_rise": t})])
    return out


def _pins(at):
    """Both analyses, every stage inside: at[(kind, inst, 'slew'|'load')] overrides one value."""
    pins = {}
    for kind in ("max", "min"):
        rows = []
        for inst, cell, a, y in STAGES:
            rows.append((inst, a, cell, at.get((kind, inst, "slew"), 0.05), None))
            rows.append((inst, y, cell, 0.05, at.get((kind, inst, "load"), float(LOADS[cell][1]))))
        pins[kind] = rows
    return pins


@only_nominal
def test_the_ends_of_each_axis_are_inside(corner):
    cells = _cells()
    for inst, cell, _, _ in STAGES:
        for kind in ("max", "min"):
            for v in ({(kind, inst, "slew"): SLEWS[0]}, {(kind, inst, "slew"): SLEWS[-1]},
                      {(kind, inst, "load"): LOADS[cell][0]}, {(kind, inst, "load"): LOADS[cell][-1]}):
                assert outside_tables(_pins(v), cells) == []
    record("path.limits.comparator.ends", True, "each end of each axis is inside", "inside", "inside")


@only_nominal
@pytest.mark.parametrize("kind", ["max", "min"])
@pytest.mark.parametrize("inst,cell", [(s[0], s[1]) for s in STAGES])
@pytest.mark.parametrize("what,end", [("slew", 0), ("slew", -1), ("load", 0), ("load", -1)])
def test_one_stage_just_past_one_end_fails_alone(corner, kind, inst, cell, what, end):
    """One value 0.01 % past one end of its axis, every other stage and analysis inside: exactly one problem,
    naming that stage, axis and analysis."""
    axis = SLEWS if what == "slew" else LOADS[cell]
    past = float(axis[end]) * (1 - 1e-4 if end == 0 else 1 + 1e-4)
    got = outside_tables(_pins({(kind, inst, what): past}), _cells())
    side = "low" if end == 0 else "high"
    check_past_limit(f"path.limits.comparator.{kind}.{inst}.{what}.{side}",
                     len(got) == 1 and f"{kind} path {inst} ({cell})" in got[0]
                     and ("slew" if what == "slew" else "load") in got[0], "; ".join(got) or "nothing found",
                     "inside the table")


LOG = """PV_LIMITS_BEGIN
max capacitance

Pin                                        Limit         Cap       Slack
------------------------------------------------------------------------
u_drv2/Y                                0.080000    0.143242   -0.063242 (VIOLATED)

PV_LIMITS_END
PV_PATH_PINS max
        Cap        Slew       Delay        Time   Description
   0.002143    0.050000    0.000000    0.000000 v in2 (in)
               0.050000    0.000000    0.000000 v u_drv2/A (INV_X1)
   0.143242    1.162187    0.848206    0.848206 ^ u_drv2/Y (INV_X1)
PV_PATH_PINS min
               0.050000    0.000000    0.000000 ^ u_drv2/A (INV_X1)
   0.143242    0.560109    0.418816    0.418816 v u_drv2/Y (INV_X1)
PV_PATH_PINS end
PV_PATH_LIMITS_DONE
"""


@only_nominal
def test_report_is_read(corner):
    r = sta.parse_path_limits(LOG, "in2", "out")
    assert r["violators"] == [("u_drv2/Y", "max_capacitance", 0.08, 0.143242)]
    assert r["pins"]["max"] == [("u_drv2", "A", "INV_X1", 0.05, None), ("u_drv2", "Y", "INV_X1", 1.162187, 0.143242)]
    assert r["pins"]["min"][1][3] == 0.560109


@only_nominal
@pytest.mark.parametrize("case,edit,message", [
    ("garbled violator", ("0.143242   -0.063242 (VIOLATED)", "0.14 (VIOLATED) ?"), "cannot read the line"),
    ("unknown heading", ("max capacitance", "max fanout"), "cannot read the line"),
    ("no check_types block", ("PV_LIMITS_BEGIN\n", ""), "no report_check_types block"),
    ("no min path", ("PV_PATH_PINS min\n", ""), "no max and min path report"),
    ("a path with no pin", ("v u_drv2/A (INV_X1)\n   0.143242    1.162187    0.848206    0.848206 ^ u_drv2/Y (INV_X1)",
                            "v in2 (in)"), "lists no cell pin"),
])
def test_garbled_or_missing_report_fails(corner, case, edit, message):
    text = LOG.replace(*edit, 1)
    assert text != LOG
    with pytest.raises(ToolError, match=message):
        sta.parse_path_limits(text, "in2", "out")
    record(f"path.limits.input.{case.replace(' ', '_')}", True, f"refused: {message}", "refused", "past_limit")


@only_nominal
def test_a_stage_without_its_output_or_cell_fails(corner):
    pins = _pins({})
    pins["max"] = [r for r in pins["max"] if not (r[0] == "u_rcv2" and r[4] is not None)]
    with pytest.raises(ToolError, match="without its output pin"):
        outside_tables(pins, _cells())
    with pytest.raises(ToolError, match="which the Liberty lacks"):
        outside_tables(_pins({}), {"INV_X4": _cells()["INV_X4"]})


@only_nominal
def test_no_path_found_is_no_pin_and_nothing_else(corner):
    """OpenSTA's "No paths found." (the Liberty leaves out a table the path needs) is read as a path with
    no pin, which validate.path.limits counts as a problem; any other report without a pin is refused."""
    text = LOG.replace("""               0.050000    0.000000    0.000000 ^ u_drv2/A (INV_X1)
   0.143242    0.560109    0.418816    0.418816 v u_drv2/Y (INV_X1)
""", "No paths found.\n", 1)
    assert text != LOG
    r = sta.parse_path_limits(text, "in2", "out")
    assert r["pins"]["min"] == [] and len(r["pins"]["max"]) == 2
    with pytest.raises(ToolError, match="lists no cell pin"):
        sta.parse_path_limits(text.replace("No paths found.", "No path here."), "in2", "out")
    record("path.limits.input.no_path_found", True, "read as no pin", "a problem of limits()", "inside")

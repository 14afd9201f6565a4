"""The SDC, SPEF header and Liberty header as written, compared with the spec field by field, at
every corner; for each kind of field a one-field-off case that must be caught."""
import dataclasses
import re

import numpy as np
import pytest

from partivolt.char.model import Cell, LibraryModel, Pin, Table, TimingArc
from partivolt.spec import RC_CORNERS
from partivolt.unmet import at, check_past_limit, record
from partivolt.views import liberty as liberty_writer
from partivolt.views import spef
from partivolt.views.path import PathDesign, write_sdc, write_verilog
from partivolt.views.speccheck import liberty_header_mismatches, sdc_fields, sdc_mismatches, spef_mismatches
from partivolt.wire import WireModel

from conftest import only_nominal

# a value of another kind for each field of a corner: what a mix-up of two corners would write
OTHER = {"section": {"tt": "ss", "ss": "ff", "ff": "tt"},
         "vdd": lambda v: round(v + 0.15, 2),
         "temperature": lambda t: t + 75.0 if t < 50 else t - 75.0}


def _other(corner, field, spec):
    """The corner with one field taken from another corner of the spec (or moved, for numbers)."""
    if field == "reference_liberty":
        value = next(c.reference_liberty for c in spec.corners.values()
                     if c.reference_liberty != corner.reference_liberty)
    elif field == "rc_corner":
        value = next(r for r in RC_CORNERS if r != corner.rc_corner)
    elif field == "section":
        value = OTHER["section"][corner.section]
    else:
        value = OTHER[field](getattr(corner, field))
    return dataclasses.replace(corner, **{field: value})


# --- the SDC --------------------------------------------------------------------------------

def test_sdc_matches_spec(spec, corner, tmp_path):
    text = write_sdc(spec, corner, tmp_path / "p.sdc").read_text()
    bad = sdc_mismatches(text, spec)
    record(at(corner, "views.sdc"), not bad, "; ".join(bad) or "every field as the spec", "written = spec")
    assert bad == []
    f = sdc_fields(text)
    assert float(f["input_transition"]) == spec.sdc["input_transition"]
    assert float(f["derate_late"]) == spec.derate["late"]


@only_nominal
@pytest.mark.parametrize("field", ["input_transition", "output_load", "early", "late",
                                   "max_transition", "clock_period"])
def test_sdc_with_one_field_off_is_caught(spec, corner, tmp_path, field):
    """A spec value nudged by 0.1% must show up as a mismatch against the unchanged spec."""
    def nudge(d):
        return {**d, field: d[field] * 1.001 + 1e-6}
    bent = dataclasses.replace(
        spec,
        sdc=nudge(spec.sdc) if field in spec.sdc else spec.sdc,
        derate=nudge(spec.derate) if field in spec.derate else spec.derate,
        limits=nudge(spec.limits) if field in spec.limits else spec.limits)
    text = write_sdc(bent, corner, tmp_path / "bent.sdc").read_text()
    bad = sdc_mismatches(text, spec)
    check_past_limit(f"views.sdc.{field}_off", len(bad) == 1, "; ".join(bad), "written = spec")


@only_nominal
def test_sdc_with_a_design_capacitance_limit_is_caught(spec, corner, tmp_path):
    """A design-wide set_max_capacitance would hold the X4 driver to an X1's limit: the SDC sets none."""
    text = write_sdc(spec, corner, tmp_path / "p.sdc").read_text() + "set_max_capacitance 0.08 [current_design]\n"
    bad = sdc_mismatches(text, spec)
    check_past_limit("views.sdc.max_capacitance_written", len(bad) == 1 and "max_capacitance" in bad[0],
                     "; ".join(bad), "no set_max_capacitance")


# --- the SPEF header: corner, RC corner, temperature ------------------------------------------

def _model(corner, r=0.9):
    cc = np.zeros((4, 4))
    for i in range(3):
        cc[i, i + 1] = cc[i + 1, i] = 0.113e-15
    return WireModel.from_caps(300.0, 10, [r] * 4, np.eye(4) * 1e-12,
                               [0.046e-15, 0.0074e-15, 0.0074e-15, 0.046e-15], cc, corner.temperature)


def test_spef_header_pairs_corner_and_rc_corner(spec, corner, tmp_path):
    m = _model(corner)
    text = spef.write(PathDesign(4, 2, "INV_X4"), m, corner, spec, tmp_path / "b.spef").read_text()
    bad = spef_mismatches(text, corner, m)
    record(at(corner, "views.spef_header"), not bad, "; ".join(bad) or f"rc_corner {corner.rc_corner}",
           "written = spec")
    assert bad == []


@pytest.mark.parametrize("field", ["rc_corner", "temperature"])
def test_spef_header_with_one_field_off_is_caught(spec, corner, tmp_path, field):
    m = _model(corner)
    bent = _other(corner, field, spec)
    text = spef.write(PathDesign(4, 2, "INV_X4"), m, bent, spec, tmp_path / "b.spef").read_text()
    bad = spef_mismatches(text, corner, m)
    check_past_limit(at(corner, f"views.spef_header.{field}_off"), any(field in b for b in bad),
                     "; ".join(bad), f"{field} {getattr(corner, field)}")


def test_verilog_has_the_path(tmp_path):
    v = write_verilog(PathDesign(4, 2, "INV_X4"), "lib", tmp_path / "p.v").read_text()
    for inst in ("u_drv2", "u_rcv2", "u_nand", "u_buf"):
        assert inst in v
    assert ".A(rx2), .B(en)" in v


# --- the Liberty header -------------------------------------------------------------------

def test_liberty_header_matches_kit_header_and_spec(liberty, header, corner, spec):
    bad = liberty_header_mismatches(liberty.read_text(), header, corner, spec)
    record(at(corner, "views.liberty_header"), not bad, "; ".join(bad) or "every field as the kit header and spec",
           "written = kit header / spec")
    assert bad == []


def _one_cell_model(name):
    grid = np.array([0.1, 0.2]), np.array([0.01, 0.02])
    v = np.array([[0.01, 0.02], [0.02, 0.03]])
    tables = {n: Table(*grid, v) for n in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    return LibraryModel(name, [Cell("INV_X1", 3.7536, [
        Pin("A", "input", 0.002, 0.002, 0.002, max_transition=1.5),
        Pin("Y", "output", function="!A", max_capacitance=0.08,
            timing=[TimingArc("A", "negative_unate", tables)])])])


@pytest.mark.parametrize("field", ["section", "vdd", "temperature", "rc_corner", "reference_liberty"])
def test_liberty_written_for_another_corner_field_is_caught(kit, spec, corner, header, tmp_path, field):
    """The writer given a corner with one field of another corner: the check against the spec's
    corner names that field (the Liberty's comment, nom_* and operating_conditions carry them)."""
    bent = _other(corner, field, spec)
    path = liberty_writer.write(_one_cell_model(f"partivolt_{corner.name}"), header, bent, spec,
                                tmp_path / "bent.lib")
    clean = liberty_writer.write(_one_cell_model(f"partivolt_{corner.name}"), header, corner, spec,
                                 tmp_path / "clean.lib")
    assert liberty_header_mismatches(clean.read_text(), header, corner, spec) == []
    bad = liberty_header_mismatches(path.read_text(), header, corner, spec)
    check_past_limit(at(corner, f"views.liberty_header.{field}_off"), any(field in b for b in bad),
                     "; ".join(bad), f"{field} {getattr(corner, field)}")


@only_nominal
@pytest.mark.parametrize("attr,new", [
    ("slew_lower_threshold_pct_rise", "10.0"), ("input_threshold_pct_fall", "40.0"),
    ("slew_derate_from_library", "0.5"), ("default_max_transition", "1.2"),
    ("nom_temperature", "26.0"), ("time_unit", '"1ps"'), ("current_unit", '"1uA"')])
def test_liberty_header_with_one_attribute_off_is_caught(liberty, header, corner, spec, attr, new):
    text = liberty.read_text()
    bent, n = re.subn(rf"(\n\s*{attr}\s*:\s*)[^;]+;", rf"\g<1>{new};", text, count=1)
    assert n == 1
    bad = liberty_header_mismatches(bent, header, corner, spec)
    check_past_limit(f"views.liberty_header.{attr}_off", len(bad) == 1 and attr in bad[0], "; ".join(bad),
                     "written = kit header / spec")


def test_liberty_operating_conditions_off_is_caught(liberty, header, corner, spec):
    text = liberty.read_text()
    head, rest = text.split("operating_conditions", 1)
    rest = re.sub(r"voltage : [^;]+;", "voltage : 1.5;", rest, count=1)
    bad = liberty_header_mismatches(head + "operating_conditions" + rest, header, corner, spec)
    check_past_limit(at(corner, "views.liberty_header.operating_voltage_off"),
                     any("operating_conditions voltage" in b for b in bad), "; ".join(bad), f"{corner.vdd} V")


def test_every_corner_pairs_an_rc_corner_with_a_reason(spec):
    for c in spec.corners.values():
        assert c.rc_corner in RC_CORNERS and len(c.rc_reason) > 20 and c.alias, c.name
        assert c.reference_liberty == f"sky130_fd_sc_hd__{c.name}.lib"

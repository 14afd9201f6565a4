"""The SDC, SPEF header and Liberty header as written, compared with the spec field by field."""
import dataclasses

import numpy as np
import pytest

from partivolt.unmet import check_past_limit
from partivolt.views import spef
from partivolt.views.path import PathDesign, write_sdc, write_verilog
from partivolt.views.speccheck import sdc_fields, sdc_mismatches, spef_mismatches
from partivolt.wire import WireModel


@pytest.fixture
def sdc_text(spec, corner, tmp_path):
    return write_sdc(spec, corner, tmp_path / "p.sdc").read_text()


def test_sdc_matches_spec(sdc_text, spec):
    assert sdc_mismatches(sdc_text, spec) == []
    f = sdc_fields(sdc_text)
    assert float(f["input_transition"]) == spec.sdc["input_transition"]
    assert float(f["derate_late"]) == spec.derate["late"]


@pytest.mark.parametrize("field", ["input_transition", "output_load", "early", "late",
                                   "max_transition", "max_capacitance", "clock_period"])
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


def _model(corner, r=0.9):
    cc = np.zeros((4, 4))
    for i in range(3):
        cc[i, i + 1] = cc[i + 1, i] = 0.113e-15
    return WireModel.from_caps(300.0, 10, [r] * 4, np.eye(4) * 1e-12,
                               [0.046e-15, 0.0074e-15, 0.0074e-15, 0.046e-15], cc, corner.temperature)


def test_spef_pairs_corner_and_rc_corner(spec, corner, tmp_path):
    m = _model(corner)
    text = spef.write(PathDesign(4, 2), m, corner, spec, tmp_path / "b.spef").read_text()
    assert spef_mismatches(text, corner, m) == []


def test_spef_with_wrong_rc_corner_or_temperature_is_caught(spec, corner, tmp_path):
    m = _model(corner)
    other = dataclasses.replace(corner, rc_corner="max")
    text = spef.write(PathDesign(4, 2), m, other, spec, tmp_path / "b.spef").read_text()
    bad = spef_mismatches(text, corner, m)
    check_past_limit("views.spef.rc_corner_max_for_nom", any("rc_corner" in b for b in bad), "; ".join(bad),
                     f"{corner.name} pairs with rc_corner {corner.rc_corner}")
    # R taken at another temperature: 0.3% off, still caught
    hot = _model(corner, r=0.9 * 1.003)
    text = spef.write(PathDesign(4, 2), hot, corner, spec, tmp_path / "h.spef").read_text()
    bad = spef_mismatches(text, corner, m)
    check_past_limit("views.spef.r_off_0.3pct", any(" R " in b for b in bad), "; ".join(bad),
                     "R = r(T) length within 0.01 %")


def test_verilog_has_the_path(tmp_path):
    v = write_verilog(PathDesign(4, 2), "lib", tmp_path / "p.v").read_text()
    for inst in ("u_drv2", "u_rcv2", "u_nand", "u_buf"):
        assert inst in v
    assert ".A(rx2), .B(en)" in v


def test_liberty_header_matches_kit_header_and_spec(liberty, header, corner, spec):
    from partivolt.views.speccheck import liberty_header_mismatches
    assert liberty_header_mismatches(liberty.read_text(), header, corner, spec) == []


@pytest.mark.parametrize("attr,new", [
    ("slew_lower_threshold_pct_rise", "10.0"), ("input_threshold_pct_fall", "40.0"),
    ("slew_derate_from_library", "0.5"), ("default_max_transition", "1.2"),
    ("nom_temperature", "26.0"), ("time_unit", '"1ps"'), ("current_unit", '"1uA"')])
def test_liberty_header_with_one_field_off_is_caught(liberty, header, corner, spec, attr, new):
    import re
    from partivolt.views.speccheck import liberty_header_mismatches
    text = liberty.read_text()
    bent, n = re.subn(rf"(\n\s*{attr}\s*:\s*)[^;]+;", rf"\g<1>{new};", text, count=1)
    assert n == 1
    bad = liberty_header_mismatches(bent, header, corner, spec)
    check_past_limit(f"views.liberty_header.{attr}_off", len(bad) == 1 and attr in bad[0], "; ".join(bad),
                     "written = kit header / spec")


def test_liberty_operating_conditions_off_is_caught(liberty, header, corner, spec):
    from partivolt.views.speccheck import liberty_header_mismatches
    text = liberty.read_text()
    head, rest = text.split("operating_conditions", 1)
    rest = rest.replace("voltage : 1.8", "voltage : 1.62", 1)
    bad = liberty_header_mismatches(head + "operating_conditions" + rest, header, corner, spec)
    check_past_limit("views.liberty_header.operating_voltage_off",
                     any("operating_conditions voltage" in b for b in bad), "; ".join(bad), f"{corner.vdd} V")

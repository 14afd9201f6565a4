"""Compare what was written (SDC, Liberty header, SPEF header) with the spec, field by field.

Each function returns a list of mismatches, empty when everything agrees; the text is
parsed independently of the writers (plain regular expressions, liberty-parser).
"""
import math
import re

_NUM = r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)"


def _close(a, b, rel=1e-9):
    return math.isclose(float(a), float(b), rel_tol=rel, abs_tol=1e-12)


def sdc_fields(text):
    """The SDC values the spec sets, read back from the text."""
    pats = {
        "clock": r"^create_clock\s+-name\s+(\S+)",
        "clock_period": rf"^create_clock\s.*-period\s+{_NUM}",
        "input_delay": rf"^set_input_delay\s+{_NUM}\s+-clock",
        "output_delay": rf"^set_output_delay\s+{_NUM}\s+-clock",
        "input_transition": rf"^set_input_transition\s+{_NUM}\s",
        "output_load": rf"^set_load\s+{_NUM}\s",
        "derate_early": rf"^set_timing_derate\s+-early\s+{_NUM}",
        "derate_late": rf"^set_timing_derate\s+-late\s+{_NUM}",
        "max_transition": rf"^set_max_transition\s+{_NUM}\s",
        "max_capacitance": rf"^set_max_capacitance\s+{_NUM}\s",
    }
    out = {}
    for key, pat in pats.items():
        found = re.findall(pat, text, re.M)
        out[key] = found if len(found) != 1 else found[0]
    return out


def sdc_mismatches(text, spec):
    want = {"clock": spec.sdc["clock"], "clock_period": spec.sdc["clock_period"],
            "input_delay": spec.sdc["input_delay"], "output_delay": spec.sdc["output_delay"],
            "input_transition": spec.sdc["input_transition"], "output_load": spec.sdc["output_load"],
            "derate_early": spec.derate["early"], "derate_late": spec.derate["late"],
            "max_transition": spec.limits["max_transition"],
            "max_capacitance": spec.limits["max_capacitance"]}
    got = sdc_fields(text)
    bad = []
    for k, v in want.items():
        g = got[k]
        if isinstance(g, list):
            bad.append(f"SDC {k}: found {len(g)} times, expected once")
        elif (k == "clock" and g != v) or (k != "clock" and not _close(g, v)):
            bad.append(f"SDC {k}: written {g}, spec {v}")
    return bad


def liberty_header_mismatches(lib_text, kit_header, corner, spec):
    """Thresholds, slew derate and units against the kit header; limits and operating conditions against the spec."""
    from liberty.parser import parse_liberty
    head = lib_text.split("cell (")[0].split("cell(")[0]
    lib = parse_liberty(head + "\n}\n")
    bad = []

    def attr(name):
        v = lib[name]
        return None if v is None else str(v).strip('"')

    for k, v in kit_header.thresholds.items():
        if attr(k) is None or not _close(attr(k), v):
            bad.append(f"Liberty {k}: written {attr(k)}, kit header {v}")
    checks = {
        "slew_derate_from_library": kit_header.slew_derate,
        "default_max_transition": spec.limits["max_transition"],
        "nom_voltage": corner.vdd, "nom_temperature": corner.temperature,
    }
    for k, v in checks.items():
        if attr(k) is None or not _close(attr(k), v):
            bad.append(f"Liberty {k}: written {attr(k)}, expected {v}")
    for k in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"):
        want = getattr(kit_header, k)
        if attr(k) != want:
            bad.append(f"Liberty {k}: written {attr(k)}, kit header {want}")
    clu = lib.get_attributes("capacitive_load_unit")
    want = kit_header.capacitive_load_unit
    if not clu or not (_close(clu[0][0], want[0]) and str(clu[0][1]).strip('"').lower() == want[1].lower()):
        bad.append(f"Liberty capacitive_load_unit: written {clu}, kit header {want}")
    if attr("default_operating_conditions") != corner.name:
        bad.append(f"Liberty default_operating_conditions: {attr('default_operating_conditions')}, corner {corner.name}")
    oc = [g for g in lib.get_groups("operating_conditions") if str(g.args[0]).strip('"') == corner.name]
    if len(oc) != 1:
        bad.append(f"Liberty operating_conditions({corner.name}): found {len(oc)}")
    else:
        for k, v in (("voltage", corner.vdd), ("temperature", corner.temperature)):
            if oc[0][k] is None or not _close(oc[0][k], v):
                bad.append(f"Liberty operating_conditions {k}: written {oc[0][k]}, corner {v}")
    name = str(lib.args[0]).strip('"')
    if corner.name not in name:
        bad.append(f"Liberty library name {name} does not carry the corner {corner.name}")
    return bad


def spef_mismatches(text, corner, model):
    """Corner/RC pairing in the SPEF header, and its R against the wire model at the corner temperature."""
    bad = []
    m = re.search(r"^// corner (\S+) rc_corner (\S+) temperature (\S+)", text, re.M)
    if not m:
        return ["SPEF: no corner/rc_corner line"]
    if m.group(1) != corner.name:
        bad.append(f"SPEF corner {m.group(1)}, spec {corner.name}")
    if m.group(2) != corner.rc_corner:
        bad.append(f"SPEF rc_corner {m.group(2)}, spec pairs {corner.name} with {corner.rc_corner}")
    if not _close(m.group(3), corner.temperature):
        bad.append(f"SPEF temperature {m.group(3)}, corner {corner.temperature}")
    units = dict(re.findall(r"^\*([TCRL])_UNIT\s+1\s+(\S+)", text, re.M))
    if units != {"T": "NS", "C": "FF", "R": "OHM", "L": "HENRY"}:
        bad.append(f"SPEF units {units}")
    # every bus net's total R equals r(T) * length
    for k in range(model.lines):
        block = re.search(rf"^\*D_NET bus{k + 1} .*?^\*END", text, re.M | re.S)
        if not block:
            bad.append(f"SPEF: no D_NET bus{k + 1}")
            continue
        res = block.group(0).split("*RES")[1]
        total = sum(float(x) for x in re.findall(rf"^\d+ \S+ \S+ {_NUM}$", res, re.M))
        want = model.r[k] * model.length
        if not _close(total, want, rel=1e-4):
            bad.append(f"SPEF bus{k + 1} R {total:.6g} ohm, model at {corner.temperature} C {want:.6g} ohm")
    return bad

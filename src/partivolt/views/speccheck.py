"""Compare what was written (SDC, Liberty header, SPEF header) with the spec, field by field.

Each function returns a list of mismatches, empty when everything agrees; the text is
parsed independently of the writers (plain regular expressions, liberty-parser).
"""
import math
import re

import numpy as np

from ..acceptance import SPEF_C_REL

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
            "max_transition": spec.limits["max_transition"]}
    got = sdc_fields(text)
    # the capacitance limit is each output's own (Liberty max_capacitance, by drive): a design-wide
    # set_max_capacitance would hold a drive-4 cell to a drive-1 limit
    bad = [f"SDC max_capacitance: written {got['max_capacitance']}, spec: none (each output's Liberty limit)"] \
        if got["max_capacitance"] != [] else []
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
    bad += _corner_comment_mismatches(attr("comment") or "", corner)
    return bad


def _corner_comment_mismatches(comment, corner):
    """The library's `comment` names every field of the corner it was built at (views.liberty)."""
    found = dict(re.findall(r"(\w+) (\S+)", comment))
    bad = []
    for field in ("corner", "section", "vdd", "temperature", "rc_corner", "reference_liberty"):
        want = corner.name if field == "corner" else getattr(corner, field)
        got = found.get(field)
        same = got is not None and (_close(got, want) if isinstance(want, float) else got == str(want))
        if not same:
            bad.append(f"Liberty comment {field}: written {got}, spec {want}")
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
    # the writer's own consistency: every bus net's total R is the model's r(T) * length
    bad += spef_r_mismatches(text, [r * model.length for r in model.r], 1e-4,
                             f"model at {corner.temperature} C")
    return bad


def spef_r_totals(text, lines):
    """{k: total R (ohm) of the SPEF's net bus<k>} for k = 1..lines, summed over its *RES entries;
    a missing net is left out."""
    out = {}
    for k in range(1, lines + 1):
        block = re.search(rf"^\*D_NET bus{k} .*?^\*END", text, re.M | re.S)
        if block and "*RES" in block.group(0):
            res = block.group(0).split("*RES")[1]
            out[k] = sum(float(x) for x in re.findall(rf"^\d+ \S+ \S+ {_NUM}$", res, re.M))
    return out


def spef_r_mismatches(text, reference, rel, what):
    """Each bus net's total R in the SPEF against reference[k - 1] (ohm), within `rel` (relative).

    `what` names the reference in the messages (e.g. "ngspice kit resistor at 100 C, rc max").
    """
    bad = []
    totals = spef_r_totals(text, len(reference))
    for k, want in enumerate(reference, start=1):
        if k not in totals:
            bad.append(f"SPEF: no D_NET bus{k} with *RES")
        elif abs(totals[k] / want - 1.0) > rel:
            bad.append(f"SPEF bus{k} R {totals[k]:.6g} ohm, {what} {want:.6g} ohm "
                       f"({100 * (totals[k] / want - 1):+.3f} %, bound {100 * rel:g} %)")
    return bad


def _spef_nets(text):
    """{net: (conn pins, cap entries)} of every D_NET, and {node: net} of every node named in them."""
    nets, owner = {}, {}
    for block in re.findall(r"^\*D_NET\s.*?^\*END", text, re.M | re.S):
        net = block.split()[1]
        conn = block.split("*CONN")[1].split("*CAP")[0] if "*CONN" in block else ""
        pins = [f[1] for f in (line.split() for line in conn.splitlines()) if len(f) >= 2 and f[0] in ("*I", "*P")]
        caps = block.split("*CAP")[1].split("*RES")[0].split("*END")[0] if "*CAP" in block else ""
        nets[net] = (pins, [line.split() for line in caps.strip().splitlines() if line.strip()])
        for p in pins:
            owner[p] = net
    return nets, owner


def spef_capacitance_mismatches(path, corner, model, bound=SPEF_C_REL):
    """The SPEF's name, header and capacitance against the corner, its RC corner and its wire model.

    The file is named ..._<corner>_<rc_corner>.spef; its header line gives the same corner and RC
    corner; for every bus line k the ground C of its nodes summed, and its coupling to each other
    line summed, equal the wire model's (per um times length) within `bound` (relative).
    Parsed on its own from the text: D_NET blocks, *CONN pins, *CAP entries ('i node C' is to
    ground, 'i node node C' a coupling); a node is on the net whose *CONN lists it, or on <net>
    of a '<net>:<n>' name.
    """
    from pathlib import Path
    path = Path(path)
    text = path.read_text()
    bad = []
    tag = f"_{corner.name}_{corner.rc_corner}.spef"
    if not path.name.endswith(tag):
        bad.append(f"SPEF file {path.name}: not named for corner {corner.name} and RC corner {corner.rc_corner} "
                   f"(...{tag})")
    m = re.search(r"^// corner (\S+) rc_corner (\S+)", text, re.M)
    if not m:
        bad.append("SPEF: no corner/rc_corner line")
    elif (m.group(1), m.group(2)) != (corner.name, corner.rc_corner):
        bad.append(f"SPEF header corner {m.group(1)} rc_corner {m.group(2)}, spec pairs {corner.name} "
                   f"with {corner.rc_corner}")
    unit = re.search(r"^\*C_UNIT\s+1\s+(\S+)", text, re.M)
    if not unit or unit.group(1).upper() != "FF":
        return bad + [f"SPEF *C_UNIT {unit.group(1) if unit else 'missing'}, expected 1 FF"]
    nets, owner = _spef_nets(text)

    def line_of(node):
        net = owner.get(node, node.split(":")[0])
        k = re.fullmatch(r"bus(\d+)", net)
        return int(k.group(1)) - 1 if k else None

    n = model.lines
    ground, coupling = np.zeros(n), np.zeros((n, n))
    for k in range(n):
        if f"bus{k + 1}" not in nets:
            bad.append(f"SPEF: no D_NET bus{k + 1}")
            continue
        for f in nets[f"bus{k + 1}"][1]:
            if len(f) == 3 and line_of(f[1]) == k:
                ground[k] += float(f[2])
            elif len(f) == 4 and k in (line_of(f[1]), line_of(f[2])):
                other = line_of(f[2]) if line_of(f[1]) == k else line_of(f[1])
                if other is None or other == k:
                    bad.append(f"SPEF bus{k + 1}: coupling {' '.join(f)} to no other bus line")
                    continue
                coupling[k, other] += float(f[3])
            else:
                bad.append(f"SPEF bus{k + 1}: *CAP entry '{' '.join(f)}' is not on the net")
    want_ground = model.c_ground() * model.length * 1e15
    for k in range(n):
        if not math.isclose(ground[k], want_ground[k], rel_tol=bound):
            bad.append(f"SPEF bus{k + 1} ground C {ground[k]:.6g} fF, wire model ({corner.rc_corner}) "
                       f"{want_ground[k]:.6g} fF")
        for j in range(n):
            want = model.c_coupling(k, j) * model.length * 1e15 if j != k else 0.0
            if j != k and not math.isclose(coupling[k, j], want, rel_tol=bound, abs_tol=1e-9):
                bad.append(f"SPEF bus{k + 1}-bus{j + 1} coupling {coupling[k, j]:.6g} fF, wire model "
                           f"({corner.rc_corner}) {want:.6g} fF")
    return bad

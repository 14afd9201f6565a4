"""Lint of a written Liberty file, run before OpenSTA reads it.

OpenSTA silently accepts a missing semicolon, an unknown attribute, a negative delay, a
duplicate cell (the last one wins) and a pin with no direction, and a `function` naming an
unknown pin makes it crash; so these are caught here. The vocabulary is the one
views/liberty.py writes: anything else is reported, not guessed at.
"""
import math
import re
from pathlib import Path

from liberty.parser import parse_liberty

from ..char import logic

# Attributes the writer uses, by the group they sit in.
KNOWN_ATTRIBUTES = {
    "library": {"comment", "technology", "delay_model", "time_unit", "voltage_unit", "current_unit",
                "pulling_resistance_unit", "leakage_power_unit", "capacitive_load_unit",
                "input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
                "default_operating_conditions", "default_max_transition", "voltage_map"},
    "operating_conditions": {"process", "temperature", "voltage"},
    "lu_table_template": {"variable_1", "variable_2", "index_1", "index_2"},
    "cell": {"area"},
    "pg_pin": {"pg_type", "voltage_name"},
    "pin": {"direction", "capacitance", "rise_capacitance", "fall_capacitance", "max_transition",
            "function", "max_capacitance"},
    "timing": {"related_pin", "timing_sense", "timing_type"},
    "table": {"index_1", "index_2", "values"},
}
TABLE_GROUPS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
KNOWN_GROUPS = {
    "library": {"operating_conditions", "lu_table_template", "cell"},
    "operating_conditions": set(),
    "lu_table_template": set(),
    "cell": {"pg_pin", "pin"},
    "pg_pin": set(),
    "pin": {"timing"},
    "timing": set(TABLE_GROUPS),
    "table": set(),
}
REQUIRED_THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
                       "output_threshold_pct_rise", "output_threshold_pct_fall",
                       "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                       "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")
DIRECTIONS = ("input", "output", "inout", "internal")


def lint(path):
    """Problems found in the Liberty file at `path`, one string each; an empty list means clean."""
    path = Path(path)
    text = path.read_text()
    problems = _semicolons(text)
    try:
        lib = parse_liberty(text)
    except Exception as e:  # the parser's own error types vary; any of them means "does not parse"
        return problems + [f"does not parse: {str(e).splitlines()[0] if str(e) else type(e).__name__}"]
    if lib.group_name != "library":
        return problems + [f"top group is '{lib.group_name}', not library"]
    problems += _vocabulary(lib, "library", "library")
    problems += [f"library: no {t}" for t in REQUIRED_THRESHOLDS if lib.get(t) is None]
    templates = {}
    for tpl in lib.get_groups("lu_table_template"):
        name = _arg(tpl)
        where = f"lu_table_template {name}"
        idx = {k: _numbers(tpl, k, where, problems) for k in ("index_1", "index_2")}
        for k, v in idx.items():
            if v is not None:
                problems += _increasing(v, f"{where} {k}")
        templates[name] = idx
    seen = set()
    for cell in lib.get_groups("cell"):
        name = _arg(cell)
        if name in seen:
            problems.append(f"cell {name}: duplicate cell")
        seen.add(name)
        problems += _cell(cell, name, templates)
    return problems


def _semicolons(text):
    """Every simple or complex attribute ends with ';' (lines may continue with '\\')."""
    out = []
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s == "}" or s.endswith(("{", ";", "\\")):
            continue
        out.append(f"line {n}: statement does not end with ';': {s[:60]}")
    return out


def _arg(group):
    return str(group.args[0]).strip('"') if group.args else ""


def _vocabulary(group, kind, where):
    out = [f"{where}: unknown attribute '{a.name}'" for a in group.attributes
           if a.name not in KNOWN_ATTRIBUTES[kind]]
    out += [f"{where}: unknown group '{g.group_name}'" for g in group.groups
            if g.group_name not in KNOWN_GROUPS[kind]]
    return out


def _numbers(group, name, where, problems):
    """The numbers of a quoted list attribute (index_1, values...), rows flattened; None if absent or bad."""
    raw = group.get(name)
    if raw is None:
        problems.append(f"{where}: no {name}")
        return None
    rows = raw if isinstance(raw, list) else [raw]
    try:
        return [[float(x) for x in str(r).strip('"').split(",")] for r in rows]
    except ValueError:
        problems.append(f"{where}: {name} is not a list of numbers")
        return None


def _increasing(rows, where):
    v = rows[0]
    if len(rows) != 1:
        return [f"{where}: must be one list"]
    if any(not math.isfinite(x) for x in v) or any(b <= a for a, b in zip(v, v[1:])):
        return [f"{where}: indices not strictly increasing: {v}"]
    return []


def _cell(cell, name, templates):
    out = _vocabulary(cell, "cell", f"cell {name}")
    for pg in cell.get_groups("pg_pin"):
        out += _vocabulary(pg, "pg_pin", f"cell {name} pg_pin {_arg(pg)}")
    pins = {}
    for pin in cell.get_groups("pin"):
        pname = _arg(pin)
        where = f"cell {name} pin {pname}"
        out += _vocabulary(pin, "pin", where)
        direction = pin.get("direction")
        if direction is None:
            out.append(f"{where}: no direction")
        elif str(direction) not in DIRECTIONS:
            out.append(f"{where}: direction '{direction}' is not one of {DIRECTIONS}")
        if pname in pins:
            out.append(f"{where}: duplicate pin")
        pins[pname] = str(direction) if direction is not None else None
    inputs = {p for p, d in pins.items() if d == "input"}
    for pin in cell.get_groups("pin"):
        where = f"cell {name} pin {_arg(pin)}"
        function = pin.get("function")
        if function is not None:
            try:
                unknown = [n for n in logic.names(str(function).strip('"')) if n not in inputs]
            except ValueError as e:
                out.append(f"{where}: {e}")
            else:
                out += [f"{where}: function names '{n}', not an input pin of the cell" for n in unknown]
        for k, timing in enumerate(pin.get_groups("timing")):
            out += _timing(timing, f"{where} timing {k}", pins, templates)
    return out


def _timing(timing, where, pins, templates):
    out = _vocabulary(timing, "timing", where)
    related = timing.get("related_pin")
    if related is None:
        out.append(f"{where}: no related_pin")
    else:
        out += [f"{where}: related_pin '{r}' is not a pin of the cell"
                for r in str(related).strip('"').split() if r not in pins]
    for table in timing.groups:
        if table.group_name in TABLE_GROUPS:
            out += _table(table, f"{where} {table.group_name}", templates)
    return out


def _table(table, where, templates):
    out = _vocabulary(table, "table", where)
    tpl = templates.get(_arg(table))
    if tpl is None:
        out.append(f"{where}: template '{_arg(table)}' is not defined")
        tpl = {}
    idx = {}
    for k in ("index_1", "index_2"):
        if table.get(k) is not None:
            rows = _numbers(table, k, where, out)
            if rows is not None:
                out += _increasing(rows, f"{where} {k}")
                idx[k] = rows[0]
        elif tpl.get(k) is not None:
            idx[k] = tpl[k][0]
        else:
            out.append(f"{where}: no {k} in the table or its template")
    values = _numbers(table, "values", where, out)
    if values is None:
        return out
    if len(idx) == 2:
        shape = (len(values), {len(r) for r in values})
        if shape != (len(idx["index_1"]), {len(idx["index_2"])}):
            out.append(f"{where}: values are {len(values)} rows of {sorted(shape[1])}, "
                       f"indices want {len(idx['index_1'])} x {len(idx['index_2'])}")
    flat = [x for r in values for x in r]
    if any(not math.isfinite(x) for x in flat):
        out.append(f"{where}: non-finite value")
    # a cell delay may be negative (a weak pull-up switches before the input reaches 50 % at slow
    # slews and small loads: measured, physical, and read by OpenSTA); a transition may not
    if table.group_name.endswith("_transition") and any(x < 0 for x in flat):
        out.append(f"{where}: negative value {min(flat)}")
    return out

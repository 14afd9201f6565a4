"""Liberty writer: a characterised LibraryModel in, Liberty text out. No maths here.

Units, thresholds and slew derate are those of the kit's header at the corner (the tables were
measured with them); nominal conditions and the operating condition are the corner's.
Delays and transitions in ns, capacitances in pF, area in um^2.
"""
from pathlib import Path

from ..char.model import TABLE_NAMES

TEMPLATE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
# Header attributes copied from the kit's Liberty header, in this order.
UNIT_ATTRIBUTES = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")
THRESHOLD_ATTRIBUTES = ("input_threshold_pct_rise", "input_threshold_pct_fall",
                        "output_threshold_pct_rise", "output_threshold_pct_fall",
                        "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                        "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")


def _nom_process(header):
    """The process factor of the kit's library at this corner (its nom_process)."""
    v = header.group["nom_process"]
    if v is None:
        raise ValueError("the kit's Liberty header has no nom_process")
    return float(v)


def _num(v):
    return f"{float(v):.7g}"


def _list(values):
    return '"' + ", ".join(_num(v) for v in values) + '"'


def template_name(table):
    """delay_<slews>x<loads>_<largest load in fF>ff: cells of different drives have load axes of one
    shape that end at different loads (partivolt.char.nldm.cell_grid), each its own template."""
    return f"delay_{len(table.index_1)}x{len(table.index_2)}_{1e3 * float(table.index_2[-1]):.6g}ff"


def _templates(model):
    """One lu_table_template per (index_1, index_2) pair used, named by its shape and last load."""
    out = {}
    for cell in model.cells:
        for pin in cell.pins:
            for arc in pin.timing:
                for table in arc.tables.values():
                    name = template_name(table)
                    key = (tuple(table.index_1), tuple(table.index_2))
                    if out.setdefault(name, key) != key:
                        raise ValueError(f"two grids named {name}: one template a name is written")
    return out


def _table_lines(name, table, indent):
    pad = " " * indent
    rows = [_list(row) for row in table.values]
    lines = [f"{pad}{name} ({template_name(table)}) {{",
             f"{pad}  index_1 ({_list(table.index_1)});",
             f"{pad}  index_2 ({_list(table.index_2)});"]
    if len(rows) == 1:
        lines.append(f"{pad}  values ({rows[0]});")
    else:
        lines.append(f"{pad}  values ({rows[0]}, \\")
        lines += [f"{pad}    {r}, \\" for r in rows[1:-1]]
        lines.append(f"{pad}    {rows[-1]});")
    lines.append(f"{pad}}}")
    return lines


def _pin_lines(pin):
    out = [f"    pin ({pin.name}) {{", f"      direction : {pin.direction};"]
    if pin.direction == "input":
        out += [f"      capacitance : {_num(pin.capacitance)};",
                f"      rise_capacitance : {_num(pin.rise_capacitance)};",
                f"      fall_capacitance : {_num(pin.fall_capacitance)};"]
        if pin.max_transition is not None:
            out.append(f"      max_transition : {_num(pin.max_transition)};")
    if pin.function is not None:
        out.append(f'      function : "{pin.function}";')
    if pin.max_capacitance is not None:
        out.append(f"      max_capacitance : {_num(pin.max_capacitance)};")
    for arc in pin.timing:
        out += ["      timing () {",
                f'        related_pin : "{arc.related_pin}";',
                f"        timing_sense : {arc.timing_sense};",
                f"        timing_type : {arc.timing_type};"]
        for name in (n for n in TABLE_NAMES if n in arc.tables):   # a left-out edge has none
            out += _table_lines(name, arc.tables[name], 8)
        out.append("      }")
    out.append("    }")
    return out


def corner_comment(corner):
    """The library's `comment`: the spec corner it was built at, every field named (speccheck reads it)."""
    return (f"corner {corner.name} alias {corner.alias or '-'} section {corner.section} vdd {_num(corner.vdd)} "
            f"temperature {_num(corner.temperature)} rc_corner {corner.rc_corner} "
            f"reference_liberty {corner.reference_liberty}")


def render(model, header, corner, spec):
    """The Liberty text of `model` (see write)."""
    h = header
    cap_value, cap_unit = h.capacitive_load_unit
    lines = [f"/* {model.name}: Partivolt's own cells at corner {corner.name} (kit section {corner.section}, "
             f"{_num(corner.vdd)} V, {_num(corner.temperature)} C). */",
             "/* Every number from the project's own ngspice runs; units and thresholds from the kit's header. */",
             f"library ({model.name}) {{",
             f'  comment : "{corner_comment(corner)}";',
             "  technology (cmos);",
             "  delay_model : table_lookup;"]
    for attr in UNIT_ATTRIBUTES:
        lines.append(f'  {attr} : "{getattr(h, attr)}";')
    lines.append(f"  capacitive_load_unit ({_num(cap_value)}, {cap_unit});")
    for attr in THRESHOLD_ATTRIBUTES:
        lines.append(f"  {attr} : {_num(h.thresholds[attr])};")
    lines += [f"  slew_derate_from_library : {_num(h.slew_derate)};",
              f"  nom_process : {_num(_nom_process(h))};",
              f"  nom_temperature : {_num(corner.temperature)};",
              f"  nom_voltage : {_num(corner.vdd)};",
              f"  operating_conditions ({corner.name}) {{",
              f"    process : {_num(_nom_process(h))};",
              f"    temperature : {_num(corner.temperature)};",
              f"    voltage : {_num(corner.vdd)};",
              "  }",
              f"  default_operating_conditions : {corner.name};",
              f"  default_max_transition : {_num(spec.limits['max_transition'])};"]
    rails = {}
    for cell in model.cells:
        for pg_type, voltage_name in cell.pg_pins.values():
            rails[voltage_name] = 0.0 if pg_type in ("primary_ground", "pwell") else corner.vdd
    for name, volts in rails.items():
        lines.append(f"  voltage_map ({name}, {_num(volts)});")
    for name, (index_1, index_2) in _templates(model).items():
        lines += [f"  lu_table_template ({name}) {{",
                  f"    variable_1 : {TEMPLATE_VARIABLES[0]};",
                  f"    variable_2 : {TEMPLATE_VARIABLES[1]};",
                  f"    index_1 ({_list(index_1)});",
                  f"    index_2 ({_list(index_2)});",
                  "  }"]
    for cell in model.cells:
        lines += [f"  cell ({cell.name}) {{", f"    area : {_num(cell.area)};"]
        for pg_name, (pg_type, voltage_name) in cell.pg_pins.items():
            lines += [f"    pg_pin ({pg_name}) {{",
                      f"      pg_type : {pg_type};",
                      f"      voltage_name : {voltage_name};",
                      "    }"]
        for pin in cell.pins:
            lines += _pin_lines(pin)
        lines.append("  }")
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(model, header, corner, spec, path):
    """Write the Liberty of `model` to `path`; returns the path.

    header: the kit's LibertyHeader at this corner (units, thresholds, derate, nom_process);
    corner: the spec's Corner (operating condition, nominal V and T); spec: limits.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(model, header, corner, spec))
    return path

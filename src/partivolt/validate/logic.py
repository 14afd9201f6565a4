"""`function` and `timing_sense` of the Liberty against simulation.

function: a DC operating point for every input combination (val_dc.sp); the output must sit
above 90 % or below 10 % of VDD, and that logic value must equal the Liberty's function
evaluated in Python (liberty-parser's own boolean parser, not the writer's).
timing_sense: the output's change when the related input rises, from the held-out transients.
"""
import itertools

import sympy

from ..acceptance import LOGIC_MARGIN_VDD
from ..char.cells import cell as cell_spec
from ..decks import render
from ..errors import PartivoltError, SimulationError
from ..sim import ngspice
from .bounds import Verdict
from .common import deck_values

HIGH, LOW = 1.0 - LOGIC_MARGIN_VDD, LOGIC_MARGIN_VDD   # fractions of VDD for a logic 1 and 0


def truth_table(kit, corner, cell_name, folder):
    """Simulated output voltage (V) for every input combination of a cell.

    Returns
    -------
    list of (dict, float)
        ({pin: 0/1}, output V), rows in binary order of the inputs as the cell lists them.
    """
    c = cell_spec(cell_name)
    folder.mkdir(parents=True, exist_ok=True)
    rows = list(itertools.product((0, 1), repeat=len(c.inputs)))
    values = deck_values(kit, corner, cell_name, folder)
    values.update(
        inputs_text=", ".join(c.inputs), nrows=len(rows),
        input_sources="\n".join(f"VIN_{p} {p} 0 0" for p in c.inputs),
        input_vectors="\n".join(f"compose lv_{p} values " + " ".join(f"{corner.vdd * r[i]:.9g}" for r in rows)
                                for i, p in enumerate(c.inputs)),
        alters="\n".join(f"  let x = lv_{p}[k]\n  alter VIN_{p} dc = $&x" for p in c.inputs))
    deck = folder / f"val_dc_{cell_name}.sp"
    deck.write_text(render("val_dc.sp", **values))
    run = ngspice.run(deck)
    vout = [v for n, v in run.measures() if n == "vout"]
    if len(vout) != len(rows):
        raise SimulationError(f"{deck}: {len(vout)} output values for {len(rows)} rows")
    return [(dict(zip(c.inputs, r)), v) for r, v in zip(rows, vout)]


def liberty_value(function, inputs):
    """The Liberty function string evaluated (0/1) with liberty-parser's boolean parser."""
    from liberty.boolean_functions import parse_boolean_function
    expr = parse_boolean_function(function)
    unknown = {str(s) for s in expr.free_symbols} - set(inputs)
    if unknown:
        raise PartivoltError(f"function \"{function}\" names pins {sorted(unknown)} the cell does not have")
    value = expr.subs({sympy.Symbol(p): bool(v) for p, v in inputs.items()})
    if value not in (sympy.true, sympy.false):
        raise PartivoltError(f"function \"{function}\" does not evaluate to a constant for {inputs}")
    return int(bool(value))


def logic_level(v, vdd):
    """1, 0, or None for a voltage that is neither (between 10 % and 90 % of VDD)."""
    if v >= HIGH * vdd:
        return 1
    if v <= LOW * vdd:
        return 0
    return None


def check_function(function, table, vdd):
    """Every row of the simulated truth table against the Liberty function.

    Returns
    -------
    Verdict
        value: the count of rows that disagree or are not a clean logic level.
    """
    bad = []
    for inputs, v in table:
        sim = logic_level(v, vdd)
        lib = liberty_value(function, inputs)
        if sim != lib:
            bad.append(f"{inputs}: simulated {v:.3f} V, Liberty says {lib}")
    measured = "; ".join(bad) if bad else f"all {len(table)} rows agree"
    return Verdict(not bad, measured, f"output > {HIGH:g} VDD for 1, < {LOW:g} VDD for 0, as the function says",
                   float(len(bad)))


def simulated_sense(dv_for_rising_input, vdd):
    """'positive_unate' / 'negative_unate' from the output's change when the input rises.

    Every point must agree and swing at least 90 % of VDD; anything else is 'non_unate'.
    """
    dv = list(dv_for_rising_input)
    if all(d >= HIGH * vdd for d in dv):
        return "positive_unate"
    if all(d <= -HIGH * vdd for d in dv):
        return "negative_unate"
    return "non_unate"


def check_sense(liberty_sense, dv_for_rising_input, vdd):
    """The Liberty's timing_sense against the direction the simulated output moved."""
    sim = simulated_sense(dv_for_rising_input, vdd)
    dv = list(dv_for_rising_input)
    measured = (f"simulated {sim} (output moves {min(dv):+.3f} to {max(dv):+.3f} V for a rising input), "
                f"Liberty {liberty_sense}")
    return Verdict(sim == liberty_sense, measured, "Liberty timing_sense = simulated direction",
                   float(sim != liberty_sense))

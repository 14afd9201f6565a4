"""Edits of a finished Liberty for the tests: copies of a real Liberty with one thing wrong, as a
characteriser gets it wrong (the comparators' planted cases; not part of the product).

Each transform takes the Liberty text and returns the faulted text; nothing else changes
(same syntax, so OpenSTA and the lint still read it: a fault must be caught by a value
outside its bound, not by a parse error).
"""
import re
from pathlib import Path

import numpy as np

from partivolt.errors import PartivoltError

_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def _close(text, open_brace):
    """Index just after the brace matching text[open_brace] == '{'."""
    depth, i = 0, open_brace
    while i < len(text):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
        if depth == 0:
            return i
    raise PartivoltError("unbalanced braces in the Liberty text")


def _groups(text, kind, start=0, end=None, name=None):
    """(name, start, end) of every `kind (name) { ... }` group in text[start:end]."""
    end = len(text) if end is None else end
    pat = re.compile(rf"\b{kind}\s*\(\s*\"?([^\")]*?)\"?\s*\)\s*\{{")
    out = []
    for m in pat.finditer(text, start, end):
        if name is None or m.group(1) == name:
            out.append((m.group(1), m.start(), _close(text, m.end() - 1)))
    return out


def _one(found, what):
    if len(found) != 1:
        raise PartivoltError(f"{what}: found {len(found)} in the Liberty text, expected 1")
    return found[0]


def _cell(text, cell):
    return _one(_groups(text, "cell", name=cell), f"cell {cell}")


def _timing(text, cell, related_pin):
    """Span of the timing group of `cell` whose related_pin is `related_pin`."""
    _, cs, ce = _cell(text, cell)
    found = []
    for _, ts, te in _groups(text, "timing", cs, ce):
        m = re.search(r"related_pin\s*:\s*\"?(\w+)\"?\s*;", text[ts:te])
        if m and m.group(1) == related_pin:
            found.append((ts, te))
    return _one(found, f"{cell} timing group of {related_pin}")


def _values_span(text, start, end, entry):
    """Span of the text inside values( ... ) of the `entry` table in text[start:end]."""
    _, gs, ge = _one(_groups(text, entry, start, end), f"table {entry}")
    m = re.search(r"\bvalues\s*\(", text[gs:ge])
    if not m:
        raise PartivoltError(f"table {entry} has no values")
    vs = gs + m.end()
    ve = text.index(")", vs)
    return vs, ve


def _replace(text, start, end, new):
    return text[:start] + new + text[end:]


def scale_table(text, cell, related_pin, entry, factor):
    """Multiply one NLDM table (e.g. cell_rise of NAND2_X1 A -> Y) by `factor`."""
    ts, te = _timing(text, cell, related_pin)
    vs, ve = _values_span(text, ts, te, entry)
    new = _NUMBER.sub(lambda m: f"{float(m.group(0)) * factor:.10g}", text[vs:ve])
    return _replace(text, vs, ve, new)


def swap_rise_fall(text, cell, related_pin):
    """Rise and fall swapped: cell_rise <-> cell_fall and rise_transition <-> fall_transition."""
    ts, te = _timing(text, cell, related_pin)
    pairs = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
             "rise_transition": "fall_transition", "fall_transition": "rise_transition"}
    new = re.sub(r"\b(cell_rise|cell_fall|rise_transition|fall_transition)\b",
                 lambda m: pairs[m.group(1)], text[ts:te])
    return _replace(text, ts, te, new)


def set_timing_sense(text, cell, related_pin, sense):
    """A wrong timing_sense on one arc (the tables stay)."""
    ts, te = _timing(text, cell, related_pin)
    new, n = re.subn(r"timing_sense\s*:\s*\"?\w+\"?\s*;", f'timing_sense : "{sense}";', text[ts:te])
    if n != 1:
        raise PartivoltError(f"{cell} {related_pin}: {n} timing_sense attributes")
    return _replace(text, ts, te, new)


def set_pin_capacitance(text, cell, pin, value):
    """Write `value` (pF) for every capacitance attribute of an input pin."""
    _, cs, ce = _cell(text, cell)
    _, ps, pe = _one(_groups(text, "pin", cs, ce, name=pin), f"{cell} pin {pin}")
    new, n = re.subn(r"\b((?:rise_|fall_)?capacitance\s*:\s*)[^;]+;",
                     lambda m: f"{m.group(1)}{value:.10g};", text[ps:pe])
    if n == 0:
        raise PartivoltError(f"{cell} pin {pin} has no capacitance attribute")
    return _replace(text, ps, pe, new)


def _read_values(text, vs, ve):
    rows = re.findall(r"\"([^\"]*)\"", text[vs:ve])
    return np.array([[float(x) for x in r.split(",")] for r in rows])


def _format_values(a):
    rows = ['"' + ", ".join(f"{x:.10g}" for x in r) + '"' for r in a]
    return ", \\\n".join(rows)


def min_over_pins(text, cell, pins, entries=("cell_rise", "cell_fall", "rise_transition", "fall_transition")):
    """Every listed pin's tables replaced by the element-wise minimum over those pins.

    What a characteriser writes when it simulates one input of a stack (the fast one, next
    to the output) and gives its timing to all inputs: the min reported for the max.
    """
    for entry in entries:
        spans = []
        for p in pins:
            ts, te = _timing(text, cell, p)
            spans.append(_values_span(text, ts, te, entry))
        low = np.min([_read_values(text, vs, ve) for vs, ve in spans], axis=0)
        # replace from the end so earlier spans stay valid
        for vs, ve in sorted(spans, reverse=True):
            text = _replace(text, vs, ve, _format_values(low))
    return text


# --- faults the read gates must catch (OpenSTA, Yosys), not the value gates ---------------

def set_function(text, cell, function):
    """Write `function` for the cell's output (e.g. one naming a pin the cell lacks)."""
    _, cs, ce = _cell(text, cell)
    new, n = re.subn(r"function\s*:\s*\"[^\"]*\"\s*;", f'function : "{function}";', text[cs:ce])
    if n != 1:
        raise PartivoltError(f"{cell}: {n} function attributes")
    return _replace(text, cs, ce, new)


def drop_table_value(text, cell, related_pin, entry):
    """Remove the first value of the first row of one table (a row shorter than its axis)."""
    ts, te = _timing(text, cell, related_pin)
    vs, ve = _values_span(text, ts, te, entry)
    new, n = re.subn(r"(\"\s*)[^,\"]+,\s*", r"\1", text[vs:ve], count=1)
    if n != 1:
        raise PartivoltError(f"{cell} {related_pin} {entry}: no value to drop")
    return _replace(text, vs, ve, new)


def drop_cell(text, cell):
    """The library without one cell."""
    _, cs, ce = _cell(text, cell)
    return _replace(text, cs, ce, "")


def write_faulted(src, dest, transform, *args, **kwargs):
    """Apply one transform to the Liberty `src` and write the copy to `dest`; returns dest."""
    text = Path(src).read_text()
    faulted = transform(text, *args, **kwargs)
    if faulted == text:
        raise PartivoltError(f"{transform.__name__}{args}: the fault changed nothing")
    dest = Path(dest)
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text(faulted)
    return dest

"""reports/cells.md: the cell set's devices, figures and the tests' faults, from the figures record.

Three parts, each read from the figures record a test session writes (partivolt.unmet.record) and
from cells.toml (partivolt.char.cells):

- the device table of every cell and its check figure `devices.<cell>` (no corner prefix);
- at the spec's default corner, per cell and arc: the worst held-out figure over the four Liberty
  entries, the second reference per entry (`kitref`, the median |error| against the kit's cell, for
  standard-Vt cells, with the kit's own floor of that entry beside it (`kitfloor`, docs/validation.md);
  `lvtref`, the median lvt / standard-Vt twin, for lvt cells) and the timing
  sense; per cell the function and the pin capacitance of each pin; one small plot of the held-out
  errors a cell; then one row a corner for the sampled cells at the other corners;
- every fault record (past_limit rows `fault.<fault name>.<figure id>`), grouped by fault name,
  with the figure that caught it, its value and its bound.

A figure on the unmet list (unmet.toml) is marked so; one not met and not on the list is marked
NOT MET. A figure the record does not hold is shown as "-".
"""
import re
from collections import defaultdict

import numpy as np

from . import REPO_DIR
from .acceptance import KIT_MEDIAN_REL, PIN_CAP_REL, TIMING_ABS_PS, TIMING_REL
from .report import _cell, floor_of, floor_text, rows, save_png, split_id
from .unmet import last_record, load, session_commit

REPORT = REPO_DIR / "reports" / "cells.md"
ENTRIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
HELD_OUT_BOUND = f"{100 * TIMING_REL:g} % or {TIMING_ABS_PS:g} ps"


def _tag(r, unmet):
    """'' for a met figure, else where it stands: on the unmet list, or NOT MET."""
    if r["id"] in unmet:
        return " (unmet list)" if not r["ok"] else " (met, but on the unmet list)"
    return "" if r["ok"] else " (NOT MET)"


def _allowance(r):
    """A held-out figure's |error| over its allowance (the figure's value, in its measured string)."""
    m = re.search(r"([\d.]+) of the allowance", r["measured"])
    return float(m.group(1)) if m else np.inf


def _median(r):
    """A kit-median figure's median |error| in % ('20.98 % (signed median ...')."""
    m = re.match(r"\s*([\d.]+) %", r["measured"])
    return float(m.group(1)) if m else np.inf


def _reference_text(r, unmet):
    """One entry's second reference, short: '20.98 % (signed -20.98 %)' or '0.512 (0.401 to 0.700)'."""
    if r is None:
        return "-"
    m = (re.match(r"\s*([\d.]+ %) \(signed median ([-+\d.]+ %)", r["measured"])
         or re.match(r"median lvt / svt twin ([\d.]+) \(\d+ points, ([\d.]+ to [\d.]+)\)", r["measured"]))
    text = f"{m.group(1)} ({'signed ' if '%' in m.group(2) else ''}{m.group(2)})" if m else r["measured"]
    return _cell(text + _tag(r, unmet))


def device_section(cells, general, unmet):
    """Every cell's device table (cells.toml) and its check figure devices.<cell>."""
    out = ["## Devices (cells.toml)", "",
           "Every transistor as declared; w is the total over the fingers (um), l in um. The check "
           "figure `devices.<cell>` compares the committed netlist the characteriser simulates with "
           "this table, device by device (docs/cells.md).", "",
           "| cell | device | model | d g s b | w | l | nf |", "|---|---|---|---|---|---|---|"]
    for c in cells.values():
        out += [f"| {c.name} | {d.name} | {d.model} | {d.drain} {d.gate} {d.source} {d.bulk} | {d.w:g} | {d.l:g} "
                f"| {d.nf} |" for d in c.devices]
    out += ["", "| cell | reference | check figure | measured | met |", "|---|---|---|---|---|"]
    for c in cells.values():
        ref = c.kit_cell or "standard-Vt twin"
        r = general.get(f"devices.{c.name}")
        got = "- | not recorded" if r is None else (f"{_cell(r['measured'])} | "
                                                    f"{'yes' if r['ok'] else 'no'}{_tag(r, unmet)}")
        out.append(f"| {c.name} | {ref} | devices.{c.name} | {got} |")
    return out + [""]


def arc_table(cells, ids, unmet, arc_id):
    """One row an arc: worst held-out over the four entries, the reference per entry (a kit median with
    the kit's own floor of that entry beside it, its netlist / its layout, when the record holds it), the sense."""
    out = [f"| cell.arc | worst held-out ({HELD_OUT_BOUND}): entry, measured | reference (bound) | "
           + " | ".join(ENTRIES) + " | sense |", "|---|---|---|" + "---|" * len(ENTRIES) + "---|"]
    for c in cells.values():
        family = "kitref" if c.kit_cell else "lvtref"
        for arc in c.arcs:
            a = arc_id(c.name, arc.related_pin)
            held = {e: ids[f"heldout.{a}.{e}"] for e in ENTRIES if f"heldout.{a}.{e}" in ids}
            held_text = "-"
            if held:
                e = max(held, key=lambda e: _allowance(held[e]))
                others = [f"{k}{_tag(r, unmet)}" for k, r in held.items() if k != e and not r["ok"]]
                held_text = _cell(f"{e}: {held[e]['measured']}{_tag(held[e], unmet)}"
                                  + (f"; also not met: {', '.join(others)}" if others else ""))
            refs = {e: ids.get(f"{family}.{a}.{e}") for e in ENTRIES}
            bounds = " / ".join(dict.fromkeys(r["bound"] for r in refs.values() if r))
            ref = (f"kit {c.kit_cell}, median \\|error\\| ({_cell(bounds) or '-'})" if c.kit_cell
                   else "svt twin, median lvt / twin (ranges below)")
            s = ids.get(f"sense.{a}")
            sense = "-" if s is None else ("ok" if s["ok"] else "wrong") + _tag(s, unmet)
            texts = []
            for e, r in refs.items():
                floor = [x for x in floor_of(ids, c.name, a.split(".", 1)[1], e) if x is not None] if c.kit_cell else []
                texts.append(_reference_text(r, unmet) + (
                    "; kit floor " + _cell(" / ".join(floor_text(x, unmet, lambda r: _tag(r, unmet)) for x in floor)) if floor else ""))
            out.append(f"| {a} | {held_text} | {ref} | " + " | ".join(texts) + f" | {sense} |")
    ranges = {e: sorted({r["bound"] for k, r in ids.items() if k.startswith("lvtref.") and k.endswith("." + e)})
              for e in ENTRIES}
    if any(ranges.values()):
        out += ["", "The lvt cells' bound, a range of the median lvt / twin an entry type: "
                + "; ".join(f"{e} {' or '.join(b)}" for e, b in ranges.items() if b) + " (docs/cells.md)."]
    return out + [""]


def pin_table(cells, ids, unmet):
    """One row a cell: its function by simulation and each input pin's capacitance against AC."""
    out = [f"| cell | function (truth table) | pin capacitance against AC ({100 * PIN_CAP_REL:g} %) |", "|---|---|---|"]
    for c in cells.values():
        f = ids.get(f"function.{c.name}.{c.output}")
        func = "-" if f is None else f"{c.function}: " + ("ok" if f["ok"] else _cell(f["measured"])) + _tag(f, unmet)
        pins = []
        for p in c.inputs:
            r = ids.get(f"pincap.{c.name}.{p}")
            pins.append(f"{p} -" if r is None else f"{p} {r['measured'].split(' [AC')[0]}{_tag(r, unmet)}")
        out.append(f"| {c.name} | {_cell(func)} | {_cell('; '.join(pins))} |")
    return out + [""]


def heldout_plot(cells, ids, corner, path, arc_id):
    """One small PNG: each cell's held-out errors (signed %, every arc and entry), a column a cell.
    None if the record holds none."""
    data = {c.name: [x for a in c.arcs for e in ENTRIES
                     for x in ids.get(f"heldout.{arc_id(c.name, a.related_pin)}.{e}", {}).get("values", [])]
            for c in cells.values()}
    data = {k: v for k, v in data.items() if v}
    if not data:
        return None
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 3.0))
    for i, (name, v) in enumerate(data.items()):
        v = np.asarray(v, float)
        x = i + np.linspace(-0.25, 0.25, v.size)   # spread the points of a cell, in a fixed order
        ax.plot(x, v, ".", ms=3, color="tab:blue")
    for b in (-100 * TIMING_REL, 100 * TIMING_REL):
        ax.axhline(b, color="tab:red", ls="--", lw=1)
    ax.set_xticks(range(len(data)), list(data), rotation=30, ha="right", fontsize=7)
    ax.set_ylabel("Liberty vs ngspice (%)", fontsize=8)
    ax.set_title(f"{corner}: held-out points, every arc and entry\n"
                 f"dashed: {100 * TIMING_REL:g} %; the allowance is {HELD_OUT_BOUND}, the larger", fontsize=8)
    return save_png(fig, path)


def other_corners(per_corner, default, unmet):
    """One row a corner other than the default that holds cell figures: worst held-out, worst kit median."""
    out = []
    for corner, ids in per_corner.items():
        held = [r for k, r in ids.items() if k.startswith("heldout.")]
        if corner == default or not held:
            continue
        kit = [r for k, r in ids.items() if k.startswith("kitref.")]
        cells = sorted({k.split(".")[1] for k in ids if k.startswith("heldout.")})
        wh, wk = max(held, key=_allowance), max(kit, key=_median, default=None)
        bad = sum(not r["ok"] for k, r in ids.items() if k.split(".")[0] in ("heldout", "kitref", "lvtref",
                                                                              "pincap", "function", "sense"))
        out.append(f"| {corner} | {', '.join(cells)} | "
                   + _cell(f"{split_id(wh['id'])[1].split('.', 1)[1]}: {wh['measured']}{_tag(wh, unmet)}") + " | "
                   + ("-" if wk is None else _cell(f"{split_id(wk['id'])[1].split('.', 1)[1]}: "
                                                   f"{wk['measured']}{_tag(wk, unmet)}"))
                   + f" | {bad} |")
    if not out:
        return []
    return ["## The sampled cells at the other corners", "",
            f"| corner | cells | worst held-out (of the allowance) | worst kit median ({100 * KIT_MEDIAN_REL:g} %) "
            "| cell figures not met |",
            "|---|---|---|---|---|"] + out + [""]


TEXT_FAULT = "liberty_text_"   # a fault written into a finished Liberty: it tests a comparator


def fault_section(all_rows):
    """Every fault record (past_limit 'fault.<name>.<figure id>'), grouped by fault name: the faults
    put in the pipeline first, then the edits of a finished Liberty (names liberty_text_*)."""
    fault_rows = sorted((r for r in all_rows if r["kind"] == "past_limit" and r["id"].startswith("fault.")),
                        key=lambda r: r["id"])
    out = ["## Test faults", ""]
    if not fault_rows:
        return out + ["The record holds no fault (`fault.*`).", ""]
    by_name = defaultdict(list)
    for r in fault_rows:
        _, name, fid = r["id"].split(".", 2)
        by_name[name].append((fid, r))
    caught = sum(all(r["ok"] for _, r in v) for v in by_name.values())
    out += [f"{caught} of {len(by_name)} faults caught (every figure recorded for it outside its bound); "
            "the figure is the one that caught it, the value what it measured with the fault.", ""]
    for title, text in (("Faults put where they would arise (a netlist, the characteriser, the WR-TP "
                         "update, the wire model, a writer) and run through the pipeline:", False),
                        ("Edits of a finished Liberty: they test the comparators, not the pipeline:", True)):
        names = [n for n in by_name if n.startswith(TEXT_FAULT) == text]
        if not names:
            continue
        out += [title, "", "| fault | figure that caught it | value | bound | caught |", "|---|---|---|---|---|"]
        for name in names:
            out += [f"| {name} | {_cell(fid)} | {_cell(r['measured'])} | {_cell(r['bound'])} | "
                    f"{'yes' if r['ok'] else 'NO'} |" for fid, r in by_name[name]]
        out.append("")
    return out


def write(path=None, spec=None):
    """Write reports/cells.md (and reports/cells/*.png) from the figures record."""
    from . import spec as spec_mod
    from .char.cells import CELLS
    from .validate import arc_id
    spec = spec or spec_mod.load()
    path = path or REPORT
    unmet = load()
    all_rows = rows()
    per_corner, general = defaultdict(dict), {}
    for r in all_rows:
        if r["kind"] != "figure":
            continue
        corner, fid = split_id(r["id"])
        if corner:
            per_corner[corner][fid] = r
        else:
            general[fid] = r
    default = spec.default_corner
    ids = per_corner.get(default, {})
    out = ["# The cell set: devices, figures at the default corner, test faults", "",
           "Written by `partivolt report` from the figures record of the last test session ("
           f"{session_commit(last_record())}) and from "
           "`cells.toml`. Figure ids at a corner are `<corner>/<figure>`; the unmet list is `unmet.toml`. "
           f"The held-out bound is {HELD_OUT_BOUND} (the larger) at every point; its value is the worst "
           "|error| over that allowance.", ""]
    out += device_section(CELLS, general, unmet)
    out += [f"## Cells at {default} (the default corner)", ""]
    if not ids:
        out += [f"The record holds no figure at {default}.", ""]
    else:
        out += arc_table(CELLS, ids, unmet, arc_id) + pin_table(CELLS, ids, unmet)
        png = heldout_plot(CELLS, ids, default, path.parent / "cells" / f"{default}-heldout.png", arc_id)
        if png:
            out += [f"Held-out errors a cell: [{png.name}](cells/{png.name})", ""]
    out += other_corners(per_corner, default, unmet)
    out += fault_section(all_rows)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out))
    return path

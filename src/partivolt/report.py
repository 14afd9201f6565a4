"""reports/corners.md and its histograms, from the figures record the test session writes.

Every figure id at a corner is '<kit name>/<family>.<...>' (partivolt.unmet.at); figures of no
corner (comparators, limits, layout) have no prefix. For each corner the report gives a summary
row, the per-arc held-out and kit-median table, and two histograms (PNG, small): the held-out
errors of every arc and table, and the errors against the kit's tables, a point each.
"""
import json
import os
import re
import tempfile
from collections import defaultdict

import numpy as np

from . import REPO_DIR
from .errors import PartivoltError
from .unmet import last_record, load, session_commit

REPORT = REPO_DIR / "reports" / "corners.md"
KIT_PREFIX = "sky130_fd_sc_hd__"   # the kit's cell names; a floor figure names its cell without it
PLOTS = REPO_DIR / "reports" / "corners"
FAMILIES = [
    ("wire", "Bus p.u.l. R and C and their independent checks"),
    ("wrtp", "WR-TP against the full coupled run (far end of each line)"),
    ("heldout", "Liberty against held-out simulations (worst error an arc and table)"),
    ("kitref", "Median error against the kit's tables"),
    ("kitfloor", "The kit's floor: the kit's own cells against its tables"),
    ("kitfloor_heldout", "The kit's floor against held-out simulations"),
    ("pincap", "Pin capacitance, second method"),
    ("function", "Function by simulation (truth table)"),
    ("sense", "Timing sense by simulation"),
    ("path", "Path: OpenSTA against transistor level"),
    ("views", "Views against the spec, read by OpenSTA and Yosys"),
]


def _machine_paths():
    """(pattern, what it becomes): the repo, pytest's and the runs' folders under the temporary folder,
    and the kit's root ($PDK_ROOT), as the report names them."""
    tmp = re.escape(tempfile.gettempdir().rstrip("/"))
    cuts = [(re.compile(re.escape(str(REPO_DIR)) + r"/?"), ""),
            (re.compile(tmp + r"/pytest-of-[^/\s]+/pytest-\d+/[^/\s]+/"), "<test folder>/"),
            (re.compile(tmp + r"/[^\s'\"]*?/runs/"), "runs/")]
    pdk_root = os.environ.get("PDK_ROOT", "").rstrip("/")
    if pdk_root:
        cuts.append((re.compile(re.escape(pdk_root) + r"(?=/)"), "$PDK_ROOT"))
    return tuple(cuts)


# a measured text may name a run's own folders: the report shows where they stand, not the machine's path
_MACHINE_PATHS = _machine_paths()


def _cell(text):
    """A value as one Markdown table cell, machine paths cut to the project's own."""
    text = str(text)
    for pattern, repl in _MACHINE_PATHS:
        text = pattern.sub(repl, text)
    return text.replace("|", "\\|").replace("\n", " ")


class NoRecord(PartivoltError, FileNotFoundError):
    """No figures record to write the reports from."""


def rows():
    """The last record of every (kind, id) of the figures record."""
    f = last_record()
    if f is None or not f.exists():
        raise NoRecord(f"no figures record ({f or 'no whole test session has passed yet'}): run the tests first")
    out = {}
    for line in f.read_text().splitlines():
        r = json.loads(line)
        out[(r["kind"], r["id"])] = r
    return list(out.values())


def split_id(fid):
    """('ss_n40C_1v60', 'path.max') or (None, 'limit....')."""
    corner, sep, rest = fid.partition("/")
    return (corner, rest) if sep else (None, fid)


def _met(r, unmet):
    return "yes" if r["ok"] else ("no (unmet list)" if r["id"] in unmet else "NO")


def histogram(values, title, xlabel, path, bound=None):
    """A small PNG histogram of signed errors (%), the bound marked. The axis spans the 98th
    percentile of |error| (at least twice the bound); points beyond it are piled into the edge bins
    and counted in the title (a near-zero reference delay gives errors of thousands of %)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    v = np.asarray(values, float)
    lim = max(np.percentile(np.abs(v), 98) if v.size else 1.0, 2 * (bound or 0.0)) * 1.05
    beyond = int(np.sum(np.abs(v) > lim))
    fig, ax = plt.subplots(figsize=(5.6, 3))
    ax.hist(np.clip(v, -lim, lim), bins=np.linspace(-lim, lim, 41), color="tab:blue", edgecolor="k", lw=0.3)
    if bound:
        for b in (-bound, bound):
            ax.axvline(b, color="tab:red", ls="--", lw=1)
    ax.set_xlabel(xlabel)
    ax.set_ylabel("points")
    note = f", {beyond} past +-{lim:.0f} % (edge bins)" if beyond else ""
    ax.set_title(f"{title}\n{v.size} points, median {np.median(v):+.2f} %, worst {v[np.argmax(np.abs(v))]:+.2f} %"
                 f"{note}", fontsize=8)
    return save_png(fig, path)


def save_png(fig, path):
    """Write a figure as a small PNG (the reports' plots) and close it; returns path."""
    import matplotlib.pyplot as plt
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=80)
    plt.close(fig)
    return path


def _worst(values):
    v = np.asarray(values, float)
    return v[np.argmax(np.abs(v))] if v.size else np.nan


def bus_table(c, spec, general, unmet):
    """The corner's bus per line (its committed case: the wire model at the corner) and the checks of
    its RC corner's C (figures of no one corner, ids wire.c.<rc>.* and wire.rc_corner.<rc>.*)."""
    from .wire import case
    toml, _ = case.case_paths(c)
    if not toml.is_file():
        return []
    model, _ = case.read(toml)
    cc = -model.c * 1e15
    g = model.c_ground() * 1e15
    out = [f"Bus at this corner (wire model, `{toml.relative_to(REPO_DIR)}`): R at {c.temperature:g} C and RC "
           f"corner {c.rc_corner}; C ground from OpenRCX, coupling from Magic (docs/wire-model.md).", "",
           "| line | R (ohm/um) | C ground (fF/um) | C to next line (fF/um) | C total (fF/um) |",
           "|---|---|---|---|---|"]
    for k in range(model.lines):
        nxt = f"{cc[k, k + 1]:.5f}" if k + 1 < model.lines else "-"
        out.append(f"| {k + 1} | {model.r[k]:.5f} | {g[k]:.5f} | {nxt} | {model.c[k, k] * 1e15:.5f} |")
    checks = [r for r in general if r["id"].startswith((f"wire.c.{c.rc_corner}.", f"wire.rc_corner.{c.rc_corner}."))]
    if checks:
        out += ["", "| check of the C (RC corner) | measured | bound | met |", "|---|---|---|---|"]
        out += [f"| {r['id']} | {_cell(r['measured'])} | {_cell(r['bound'])} | {_met(r, unmet)} |"
                for r in sorted(checks, key=lambda r: r["id"])]
    return out + [""]


def _ratio_of_bound(r):
    """|error| / bound of a WR-TP figure ('+0.040 ps (full ...)', '|err| <= 6.002 ps')."""
    err = float(re.match(r"\s*([-+\d.]+)", r["measured"]).group(1))
    bound = float(re.search(r"([\d.]+)", r["bound"]).group(1))
    return abs(err) / bound


def wrtp_table(ids):
    """One row a pattern: sweeps and the worst delay, slew and glitch error (of its bound)."""
    out = ["| pattern | sweeps | worst delay error | worst slew error | worst glitch error |", "|---|---|---|---|---|"]
    for p in ("single", "opposite"):
        sweeps = ids.get(f"wrtp.{p}.sweeps")
        if sweeps is None:
            continue
        cells = []
        for q in ("delay", "slew", "glitch"):
            rs = [r for k, r in ids.items() if k.startswith(f"wrtp.{p}.line") and k.endswith(f".{q}")]
            if not rs:
                cells.append("-")
                continue
            w = max(rs, key=_ratio_of_bound)
            where = ".".join(split_id(w["id"])[1].split(".")[2:4])
            met = "" if all(r["ok"] for r in rs) else " (NOT MET)"
            cells.append(f"{w['measured'].split(' (')[0]} at {where}, {_ratio_of_bound(w):.3f} of the bound{met}")
        out.append(f"| {p} | {sweeps['measured'].split(' (')[0]} | " + " | ".join(cells) + " |")
    return out + [""]


def floor_text(r, unmet, tag=None):
    """A kit-floor figure, short: '26.57 % (+26.57 %)', its median |error| and signed median; '-' if absent.
    tag(r): what follows a figure not met (default ' (<_met>)')."""
    if r is None:
        return "-"
    m = re.match(r"\s*([\d.]+ %) \(signed median ([-+\d.]+ %)", r["measured"])
    text = f"{m.group(1)} ({m.group(2)})" if m else r["measured"]
    if tag is not None:
        return text + tag(r)
    return text + ("" if r["ok"] else f" ({_met(r, unmet)})")


def floor_of(ids, cell, arc, entry):
    """The kit-floor figures (plain, layout) of the arc and entry of our `cell` (kitfloor.<kit cell>[_layout]...),
    None for each the record lacks or a cell that names no kit cell."""
    from .char.cells import CELLS
    c = CELLS.get(cell)
    if c is None or not c.kit_cell:
        return None, None
    short = c.kit_cell.removeprefix(KIT_PREFIX)
    return tuple(ids.get(f"kitfloor.{lab}.{arc}.{entry}") for lab in (short, f"{short}_layout"))


def arc_table(ids, unmet):
    """Per arc and Liberty entry: the worst held-out error, the median against the kit and, beside it,
    the kit's own floor of that arc and entry (its cell, shipped netlist and extracted layout, against
    its tables; docs/validation.md)."""
    out = ["| arc | entry | worst held-out (5 % or 2 ps) | median against the kit (25 %) | kit floor: its netlist "
           "(signed) | kit floor: its layout (signed) |", "|---|---|---|---|---|---|"]
    for k in sorted(i for i in ids if i.startswith("heldout.")):
        _, cell, arc, entry = k.split(".", 3) if k.count(".") == 3 else (None, *k.split(".")[1:3], k.split(".")[-1])
        h, m = ids[k], ids.get(f"kitref.{cell}.{arc}.{entry}")
        held = f"{h['measured'].split(' at ')[0]}, {_ratio(h['measured']):.2f} of the allowance" + (
            "" if h["ok"] else f" ({_met(h, unmet)})")
        kit = "-" if m is None else f"{m['measured'].split(' (signed')[0]}" + ("" if m["ok"] else f" ({_met(m, unmet)})")
        plain, layout = floor_of(ids, cell, arc, entry)
        out.append(f"| {cell}.{arc} | {entry} | {_cell(held)} | {_cell(kit)} | {_cell(floor_text(plain, unmet))} | "
                   f"{_cell(floor_text(layout, unmet))} |")
    return out + [""]


def _gate_line(ids, family, title, unmet):
    rs = [r for k, r in ids.items() if k.startswith(family + ".")]
    if not rs:
        return []
    bad = [r for r in rs if not r["ok"]]
    text = f"- {title}: {len(rs) - len(bad)} of {len(rs)} met"
    return [text + ("" if not bad else "; not met: " + ", ".join(
        f"{split_id(r['id'])[1]} ({_cell(r['measured'])}, {_met(r, unmet)})" for r in bad))]


def _rows_table(rs, unmet):
    out = ["| figure | measured | bound | met |", "|---|---|---|---|"]
    out += [f"| {split_id(r['id'])[1]} | {_cell(r['measured'])} | {_cell(r['bound'])} | {_met(r, unmet)} |"
            for r in sorted(rs, key=lambda r: r["id"])]
    return out + [""]


def corner_section(corner, figs, unmet, spec, general=()):
    """Markdown lines for one corner, and its histograms written to PLOTS."""
    c = spec.corners.get(corner)
    head = f"## {corner}" + (f" ({c.alias}): section {c.section}, {c.vdd:g} V, {c.temperature:g} C, "
                             f"RC corner {c.rc_corner}" if c else "")
    out = [head, ""]
    if c:
        out += [f"RC pairing: {c.rc_reason}.", ""] + bus_table(c, spec, general, unmet)
    ids = {split_id(r["id"])[1]: r for r in figs}
    wire = [r for k, r in ids.items() if k.startswith("wire.")]
    if wire:
        out += ["### Wire R(T) and L at this corner", ""] + _rows_table(wire, unmet)
    if any(k.startswith("wrtp.") for k in ids):
        out += ["### WR-TP against the full coupled run (far end of every line, both edges)", ""] + wrtp_table(ids)
    held = [x for k, r in ids.items() if k.startswith("heldout.") for x in r.get("values", [])]
    kit = [x for k, r in ids.items() if k.startswith("kitref.") for x in r.get("values", [])]
    if held or kit:
        out += ["### Liberty: held-out points and the kit's tables", "",
                "| errors (signed, %) | points | median | worst | histogram |", "|---|---|---|---|---|"]
        if held:
            p = histogram(held, f"{corner}: held-out, every arc and table",
                          "Liberty (OpenSTA) vs ngspice (%); dashed: 5 % (or 2 ps, the larger)",
                          PLOTS / f"{corner}-heldout.png", bound=5.0)
            out.append(f"| held-out (every arc and table) | {len(held)} | {np.median(held):+.2f} % | "
                       f"{_worst(held):+.2f} % | [{p.name}](corners/{p.name}) |")
        if kit:
            p = histogram(kit, f"{corner}: against the kit's tables",
                          "ours vs kit (%); dashed: 25 %, the bound on the median",
                          PLOTS / f"{corner}-kitref.png", bound=25.0)
            out.append(f"| against the kit's tables | {len(kit)} | {np.median(kit):+.2f} % "
                       f"(median \\|error\\| {np.median(np.abs(kit)):.2f} %) | {_worst(kit):+.2f} % | "
                       f"[{p.name}](corners/{p.name}) |")
        out += [""] + arc_table(ids, unmet)
        left = {k: r for k, r in ids.items() if k.startswith("left_out.")}
        if left:
            out += ["", "Left out of the libraries written at this corner (the judge: their figures missed; "
                    "not in the tables above, each on the unmet list):", ""]
            out += [f"- `{k}`: {r['measured']}" for k, r in sorted(left.items())]
        out += _gate_line(ids, "kitfloor_heldout", "the kit's floor tables against held-out simulations "
                          "(5 % or 2 ps)", unmet)
        out += _gate_line(ids, "pincap", "pin capacitance against AC (10 %)", unmet)
        out += _gate_line(ids, "function", "function by simulation (truth table)", unmet)
        out += _gate_line(ids, "sense", "timing sense by simulation", unmet)
        out += _gate_line(ids, "views", "views against the spec and read by OpenSTA", unmet)
        out += _gate_line(ids, "windows", "windows settled", unmet)
        out.append("")
    path = [r for k, r in ids.items() if k.startswith("path.")]
    if path:
        out += ["### Path: OpenSTA against transistor level", ""] + _rows_table(path, unmet)
    return out


def summary(per_corner, unmet, spec):
    """One row a corner: worst held-out, kit median, WR-TP sweeps, path figures."""
    out = ["| corner | RC | worst held-out (of allowance) | worst kit median | WR-TP sweeps (single / opposite) "
           "| path max | path min |", "|---|---|---|---|---|---|---|"]
    for corner, figs in per_corner.items():
        ids = {split_id(r["id"])[1]: r for r in figs}
        held = [r for k, r in ids.items() if k.startswith("heldout.")]
        kit = [r for k, r in ids.items() if k.startswith("kitref.")]
        worst_h = max(held, key=lambda r: _ratio(r["measured"]), default=None)
        worst_k = max(kit, key=lambda r: _pct(r["measured"]), default=None)
        sweeps = " / ".join(re.match(r"(\d+)", ids[f"wrtp.{p}.sweeps"]["measured"]).group(1)
                            if f"wrtp.{p}.sweeps" in ids else "-" for p in ("single", "opposite"))
        path = [(re.search(r"([-+][\d.]+ %)", ids[f"path.{k}"]["measured"]).group(1)
                 + ("" if ids[f"path.{k}"]["ok"] else (" (unmet list)" if ids[f"path.{k}"]["id"] in unmet
                                                       else " (NOT MET)")))
                if f"path.{k}" in ids else "-" for k in ("max", "min")]
        c = spec.corners.get(corner)
        out.append(f"| {corner} | {c.rc_corner if c else '-'} | "
                   f"{_short(worst_h, ids)} | {_short(worst_k, ids)} | {sweeps} | {path[0]} | {path[1]} |")
    return out + [""]


def _ratio(measured):
    m = re.search(r"([\d.]+) of the allowance", measured)
    return float(m.group(1)) if m else 0.0


def _pct(measured):
    m = re.match(r"\s*([\d.]+) %", measured)
    return float(m.group(1)) if m else 0.0


def _short(r, ids):
    if r is None:
        return "-"
    name = next(k for k, v in ids.items() if v is r)
    of = f", {_ratio(r['measured']):.2f} of the allowance" if "allowance" in r["measured"] else ""
    return _cell(f"{name.split('.', 1)[1]}: {r['measured'].split(' at ')[0].split(' (signed')[0]}{of}")


def r_t_section(general, all_rows):
    """R(T) of the kit's metal resistor: the model against ngspice, and the tc faults' records."""
    rt = sorted((r for r in general if re.match(r"wire\.r_t\.(min|nom|max)\.", r["id"])), key=lambda r: r["id"])
    # the clean case is wire.r_t.fault.none; a fault's record is fault.<name>.wire.r_t.<rc>.<temperature>
    fault_rows = sorted((r for r in all_rows if r["id"].startswith("wire.r_t.fault.")
                         or re.match(r"fault\.[^.]+\.wire\.r_t\.", r["id"])), key=lambda r: r["id"])
    if not rt and not fault_rows:
        return []
    out = ["## Metal R(T) against the kit's resistor in ngspice (docs/metal-r.md)", "",
           "| figure | measured | bound | met |", "|---|---|---|---|"]
    out += [f"| {r['id']} | {_cell(r['measured'])} | {_cell(r['bound'])} | {'yes' if r['ok'] else 'NO'} |" for r in rt]
    out += ["", "Faults the tests put into the wire model's resistor (the R(T) the model and the SPEF take), "
            "each has to fail the R(T) figure:", "", "| case | value | bound | caught |", "|---|---|---|---|"]
    for r in fault_rows:
        caught = "clean (must pass)" if r["kind"] == "figure" else ("yes" if r["ok"] else "NO")
        out.append(f"| {r['id']} | {_cell(r['measured'])} | {_cell(r['bound'])} | {caught} |")
    return out + [""]


def write(path=None, wall_time=None, spec=None):
    """Write reports/corners.md (and reports/corners/*.png) from the figures record."""
    from . import spec as spec_mod
    spec = spec or spec_mod.load()
    path = path or REPORT
    unmet = load()
    per_corner, general = defaultdict(list), []
    for r in rows():
        corner, _ = split_id(r["id"])
        if r["kind"] == "figure":
            (per_corner[corner] if corner else general).append(r)
    order = [c for c in spec.corners if c in per_corner] + sorted(set(per_corner) - set(spec.corners))
    per_corner = {c: per_corner[c] for c in order}
    out = ["# Six named corners: the bus, its SPEF and the cells' Liberty at every corner", "",
           "Written by `partivolt report` from the figures record of the last test session "
           f"({session_commit(last_record())}). Ids are `<corner>/<figure>`; the unmet list is `unmet.toml`.", "",
           "## Summary", ""] + summary(per_corner, unmet, spec)
    for corner in per_corner:
        out += corner_section(corner, per_corner[corner], unmet, spec, general)
    out += r_t_section(general, rows())
    shown = re.compile(r"wire\.(c|rc_corner)\.|wire\.r_t\.(min|nom|max|fault)\.|fault\.[^.]+\.wire\.r_t\.")
    rest = [r for r in general if not shown.match(r["id"])]
    if rest:
        out += ["## Other figures of no one corner", ""] + _rows_table(rest, unmet)
    past = sorted((r for r in rows() if r["kind"] == "past_limit"), key=lambda r: r["id"])
    caught = sum(r["ok"] for r in past)
    out += ["## Cases just past a limit (each has to fail its gate)", "",
            f"{caught} of {len(past)} caught. The tests' faults (in the Liberty text, the pipeline or the "
            "extraction) are among them (`fault.*`, `wire.r_t.fault.*`, `*.x2`, `*.half`).", "",
            "<details><summary>every case, with the value that failed it</summary>", "",
            "| case | value that failed it | bound | caught |", "|---|---|---|---|"]
    out += [f"| {r['id']} | {_cell(r['measured'])} | {_cell(r['bound'])} | {'yes' if r['ok'] else 'NO'} |"
            for r in past]
    out += ["", "</details>", ""]
    if wall_time:
        out += ["## CI", "", "| run | wall time |", "|---|---|"] + [f"| {w} |" for w in wall_time] + [""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out))
    return path

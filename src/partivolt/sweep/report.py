"""reports/supply-temperature.md from one study's folder (partivolt.sweep.job: out/<spec>/sweep/<section>/latest/).

Everything in it is read from that folder's files (study.json and the CSVs the study wrote); the
plots are copied next to the report (reports/supply-temperature/).
"""
import json
import shutil

import pandas as pd

from .. import REPO_DIR
from ..report import _cell
from ..workdirs import source_commit

REPORT = REPO_DIR / "reports" / "supply-temperature.md"


def _crossover_text(r):
    """'34.1 C min' or 'none, rising' (its slope's sign over -40..125 C), marked if not confirmed."""
    ok = "" if "confirmed" not in r or bool(r["confirmed"]) else " (NOT confirmed)"
    if r["kind"] == "none":
        return f"none, {'rising' if r['slope_sign'] > 0 else 'falling'}{ok}"
    return f"**{r['crossover_c']:.1f} C** {r['kind']}{ok}"


def write(folder, dest=None):
    """Write the report of the study in `folder` to `dest` (default reports/supply-temperature.md)
    and its plots beside it; returns dest."""
    dest = dest or REPORT
    s = json.loads((folder / "study.json").read_text())
    shares = pd.read_csv(folder / "wire_share.csv")
    held = pd.read_csv(folder / "heldout.csv")
    xo = pd.read_csv(folder / "crossovers.csv")
    flat = pd.read_csv(folder / "flattest.csv")
    names = {float(um): n for n, um in s["lengths"].items()}
    plot_dir = dest.parent / dest.stem
    if plot_dir.exists():
        shutil.rmtree(plot_dir)
    plot_dir.mkdir(parents=True)
    pngs = sorted((folder / "plots").glob("*.png"))
    for p in pngs:
        shutil.copy(p, plot_dir / p.name)

    v, t = s["vdd"], s["temperature"]
    out = [f"# Supply x temperature: the driver-plus-wire path, section {s['section']}", "",
           f"Written by `partivolt sweep --report` at commit {source_commit()} from `{folder.name}` (wall "
           f"time of the study {s['wall_s']:.0f} s). The path, deck and model are in docs/sweep.md.", "",
           "## The path and its two lengths", "",
           f"Driver ({', '.join(s['drivers'])}) -> one met1 line of the bus's cross-section (an inner line, "
           f"its neighbours grounded, 20 pi sections, R(T) of the kit's met1 resistor) -> {s['receiver']} "
           f"(its input pin the load). Input: an ideal ramp of {s['input_transition_ns']:g} ns (20-80). Delay: "
           "driver input 50 % to far end 50 %; slew: far end 20-80 %; edges named by the far end.", "",
           f"Wire share = 1 - D(line R = 0, same C) / D(line), at {s['nominal']['vdd']:g} V, "
           f"{s['nominal']['temperature']:g} C:", "",
           "| driver | length | um | edge | delay (ns) | delay, R = 0 (ns) | wire share |",
           "|---|---|---|---|---|---|---|"]
    out += [f"| {r.driver} | {r.length_name} | {r.length_um:g} | {r.edge} | {r.delay_ns:.4f} | "
            f"{r.delay_no_r_ns:.4f} | {r.share:.3f} |" for r in shares.itertuples()]
    out += ["", "## The sweep box", "",
            f"VDD {v[0]:g} to {v[-1]:g} V ({len(v)} supplies), temperature {t[0]:g} to {t[-1]:g} C "
            f"({len(t)} temperatures), {len(v) * len(t)} points a path and edge; model: {s['model']} "
            f"interpolation over (V, T). Answers outside -40..125 C or outside the swept supplies are "
            "flagged `extrapolated` (CLI, CSV, API).", "",
            "## Crossover: the temperature where dDelay/dT changes sign", "",
            "A supply a row; `min`: the delay falls with temperature below it and rises above it. Each "
            "is confirmed by direct runs (one deck a point) on both sides; 'none' gives the slope's sign "
            "over -40..125 C.", ""]
    keys = list(xo.groupby(["driver", "length_um", "edge"], sort=False).groups)
    out += ["| VDD (V) | " + " | ".join(f"{d} {names.get(float(l), '')} {l:g} um {e}" for d, l, e in keys) + " |",
            "|---|" + "---|" * len(keys)]
    for vdd, rows in xo.groupby("vdd"):
        cells = {(r["driver"], r["length_um"], r["edge"]): _crossover_text(r) for _, r in rows.iterrows()}
        out.append(f"| {vdd:.2f} | " + " | ".join(_cell(cells.get(k, "")) for k in keys) + " |")
    n_ok = int(xo["confirmed"].sum()) if "confirmed" in xo else 0
    out += ["", f"{n_ok} of {len(xo)} confirmed by direct runs.", "",
            "The cell-dominated paths have none in the box: their delay is the driver's, and a rising far "
            "end (the PMOS) gets faster as it warms at every swept supply (temperature inversion), a "
            "falling one slower. On the long line the metal's R(T) (tc1 = 3.2e-3 /C: +67 % from -40 to "
            "125 C) adds a rising term that overtakes the devices' inversion above the crossover; with "
            "the line's tc set to zero no supply has a crossover (docs/sweep.md, 'Why the wire-dominated "
            "crossover differs', has the slopes of each part).", "",
            "## The temperature-insensitive supply", "",
            "The supply (on a 1 mV grid of the swept range) at which the delay's spread over -40..125 C "
            "is smallest; 'range end' where the minimum lies at an end of the swept supplies.", "",
            "| driver | length (um) | edge | VDD (V) | spread (ps) |", "|---|---|---|---|---|"]
    out += [f"| {r.driver} | {r.length_um:g} | {r.edge} | {r.vdd:.3f}{' (range end)' if r.at_range_edge else ''} "
            f"| {r.spread_ps:.2f} |" for r in flat.itertuples()]
    out += ["", "## Interpolation against direct runs at points the sweep never used", "",
            f"{s['held_out_points']} (V, T) points (seed {s['seed']}, one in each stratum of each axis, off "
            "every grid line), each simulated in a deck of its own. Bound: 5 % or 2 ps, the larger.", "",
            "| driver | length | edge | quantity | worst | of the allowance | met |", "|---|---|---|---|---|---|---|"]
    out += [f"| {r.driver} | {r.length_name} {r.length_um:g} um | {r.edge} | {r.quantity} | "
            f"{_cell(r.measured.rsplit(', ', 1)[0])} | {r.value:.3f} | {'yes' if r.ok else 'NO'} |"
            for r in held.itertuples()]
    out += ["", "## Plots", ""]
    out += [f"- [{p.stem}]({plot_dir.name}/{p.name})" for p in pngs]
    dest.write_text("\n".join(out) + "\n")
    return dest

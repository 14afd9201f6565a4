"""Sweep counts of WR-TP, every capacitive form crossed with every inductive split (issue 8, item 2).

A comparison, not a test: for each bus case at the spec's default corner, both patterns, every
cap_form ('plain', 'rewrite') and split ('current', 'voltage') of partivolt.wrtp.relax from a zero
initial guess: the sweeps to the tolerance (1 mV change), or where it diverges and how fast (the
ConvergenceError's history), or the sweep at which ngspice failed. docs/wrtp.md has the forms.

    taskset -c 2-7 env PARTIVOLT_JOBS=2 python scripts/wrtp_forms.py --buses bus4 bus12 \\
        --json forms.json --report reports/wrtp.md

Writes the section "Sweep counts" of the report (the rest of the file is left as it is).
"""
import argparse
import json
import re
import time
from pathlib import Path

import numpy as np

from partivolt import REPO_DIR, spec as spec_mod, wrtp
from partivolt.errors import ConvergenceError, SimulationError
from partivolt.kit import Kit
from partivolt.wire import case
from partivolt.workdirs import run_dir
from partivolt.wrtp.relax import CAP_FORMS, GROWING, RUNAWAY, SPLITS, TOL, divergence, jacobi_radius, split_matrix

SECTION = "Sweep counts"


def bus_spec(spec, name):
    """The spec with bus `name` as its [bus]: 'bus4' is the spec's own [bus], others [buses.<name>]."""
    return spec if name == f"bus{spec.bus['lines']}" else spec.with_bus(name)


def case_file(spec, corner):
    b = spec.bus
    return REPO_DIR / "tests" / "cases" / f"bus{b['lines']}_{b['layer']}_{corner.name}.toml"


def one(kit, spec, corner, model, pattern, cap_form, split, folder):
    """A result row: sweeps to TOL, or the divergence (sweep, growth) with the sweep it stopped at."""
    t0 = time.time()
    row = dict(pattern=pattern, cap_form=cap_form, split=split)
    try:
        r = wrtp.relax(kit, spec, corner, model, pattern, folder, cap_form=cap_form, split=split)
        row.update(result="converged", sweeps=r.iterations, last_mv=r.history[-1] * 1e3)
    except ConvergenceError as e:
        k, g = e.diverged or (None, None)
        row.update(result="limit" if e.stop == "limit" else "diverged", stop=e.stop, sweeps=len(e.history) + 1,
                   at=k, growth=g, last_mv=e.history[-1] * 1e3)
    except SimulationError as e:
        h = getattr(e, "history", np.array([]))
        k, g = divergence(h) or (None, None)
        row.update(result="ngspice failed", sweeps=len(h) + 2, at=k, growth=g, error=str(e).splitlines()[0])
    row["seconds"] = time.time() - t0
    print(row, flush=True)
    return row


def cell(row):
    if row["result"] == "converged":
        return f"{row['sweeps']} ({row['last_mv']:.2f} mV)"
    grow = (f"diverges at sweep {row['at']}, x{row['growth']:.2f} a sweep" if row.get("at")
            else "no growth run")
    if row["result"] == "diverged":
        why = "past the runaway bound" if row.get("stop") == "runaway" else f"grew {GROWING} in a row"
        return f"{grow} (stopped at sweep {row['sweeps']}: {row['last_mv']:.0f} mV, {why})"
    if row["result"] == "ngspice failed":
        return f"{grow}; ngspice failed at sweep {row['sweeps']}"
    return f"limit: {row['sweeps']} sweeps, last change {row['last_mv']:.2f} mV"


def table(results, corner_name, vdd):
    out = [f"## {SECTION}", "",
           f"WR-TP from a zero initial guess at {corner_name}, sweeps until no node moves more than "
           f"{TOL * 1e3:g} mV (the last change in brackets); `scripts/wrtp_forms.py`, forms in "
           "`docs/wrtp.md`. Capacitive form 'plain' is Sec. IV's waveform scaling of (6)-(9), 'rewrite' "
           "this project's reading of Sec. V-B; split 'voltage' is the paper's inductive source, "
           "'current' (on L^-1) the project's own extension. A divergent run stops when its change grew "
           f"{GROWING} sweeps in a row or passed the runaway bound ({RUNAWAY:g} x VDD, "
           f"{RUNAWAY * vdd:.3g} V; `relax.RUNAWAY`), whichever comes first; 'diverges at sweep k' is the "
           "first sweep of the final growing run of changes, with its mean factor a sweep. Counts are "
           "compared, not passed.", "",
           "| bus | Jacobi radius C / L / L^-1 | pattern | capacitive form | split current | split voltage |",
           "|---|---|---|---|---|---|"]
    for bus, rows in sorted(results.items(), key=lambda x: int(x[0].removeprefix("bus"))):  # 4 lines first
        r = rows[0]["radii"]
        for pattern in dict.fromkeys(x["pattern"] for x in rows):
            for cap_form in CAP_FORMS:
                by = {x["split"]: x for x in rows if x["pattern"] == pattern and x["cap_form"] == cap_form}
                out.append(f"| {bus} | {r[0]:.3f} / {r[1]:.3f} / {r[2]:.3f} | {pattern} | {cap_form} | "
                           f"{cell(by['current'])} | {cell(by['voltage'])} |")
    return "\n".join(out) + "\n"


def write_section(report, text):
    """Replace (or append) the report's '## Sweep counts' section, up to the next '## ' heading."""
    report = Path(report)
    old = report.read_text() if report.exists() else "# WR-TP of the bus\n"
    pat = re.compile(rf"^## {SECTION}\n.*?(?=^## |\Z)", re.S | re.M)
    new = pat.sub(lambda _: text + "\n", old, count=1) if pat.search(old) else old.rstrip("\n") + "\n\n" + text
    report.write_text(new)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--buses", nargs="+", default=["bus4", "bus12"])
    ap.add_argument("--patterns", nargs="+", default=list(wrtp.PATTERNS))
    ap.add_argument("--json", help="results file (read back with --table)")
    ap.add_argument("--table", action="store_true", help="only write the report from --json")
    ap.add_argument("--report", default=str(REPO_DIR / "reports" / "wrtp.md"))
    a = ap.parse_args()
    spec = spec_mod.load()
    corner = spec.corner()
    if a.table:
        results = json.loads(Path(a.json).read_text())
    else:
        kit = Kit(spec.kit)
        # buses run before (in --json) stay in the table: one bus can be run at a time
        results = json.loads(Path(a.json).read_text()) if a.json and Path(a.json).exists() else {}
        for bus in a.buses:
            s = bus_spec(spec, bus)
            model = case.read(case_file(s, corner))[0]
            radii = [jacobi_radius(model.c)] + [jacobi_radius(split_matrix(model, x)) for x in ("voltage", "current")]
            rows = []
            for pattern in a.patterns:
                for cap_form in CAP_FORMS:
                    for split in SPLITS:
                        folder = run_dir(corner.name, "wrtp_forms", bus, pattern, cap_form, split)
                        rows.append(dict(one(kit, s, corner, model, pattern, cap_form, split, folder), radii=radii))
            results[bus] = rows
            if a.json:
                Path(a.json).write_text(json.dumps(results, indent=1, default=float))
    text = table(results, corner.name, corner.vdd)
    print(text)
    write_section(a.report, text)


if __name__ == "__main__":
    main()

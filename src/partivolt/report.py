"""reports/spine.md from the figures record the test session writes (tables only)."""
import json
from collections import defaultdict

from . import REPO_DIR
from .unmet import figures_file, load

SECTIONS = [
    ("wire", "Bus p.u.l. R, L, C and their independent checks"),
    ("layout", "Layout sign-off"),
    ("wrtp", "WR-TP against the full coupled run (far end of each line)"),
    ("heldout", "Liberty against held-out simulations (worst error a arc and table)"),
    ("pincap", "Pin capacitance, second method"),
    ("function", "Function by simulation (truth table)"),
    ("sense", "Timing sense by simulation"),
    ("kitref", "Median error against the kit's tables"),
    ("path", "Path: OpenSTA against transistor level"),
    ("views", "Views read by OpenSTA and Yosys"),
]


def _cell(text):
    """A value as one Markdown table cell."""
    return str(text).replace("|", "\\|").replace("\n", " ")


def _rows():
    f = figures_file()
    if not f.exists():
        raise FileNotFoundError(f"no figures record at {f}: run the tests first")
    rows = {}
    for line in f.read_text().splitlines():
        r = json.loads(line)
        rows[(r["kind"], r["id"])] = r          # the last run of a figure wins
    return list(rows.values())


def write(path=None, wall_time=None):
    path = path or REPO_DIR / "reports" / "spine.md"
    rows = _rows()
    unmet = load()
    groups = defaultdict(list)
    for r in rows:
        if r["kind"] == "figure":
            groups[r["id"].split(".")[0]].append(r)
    out = ["# Spine: 4-line met1 bus and three cells at tt_025C_1v80", ""]
    for key, title in SECTIONS + [(k, k) for k in sorted(groups) if k not in dict(SECTIONS)]:
        if key not in groups:
            continue
        out += [f"## {title}", "", "| figure | measured | bound | met |", "|---|---|---|---|"]
        for r in sorted(groups[key], key=lambda r: r["id"]):
            met = "yes" if r["ok"] else ("no (unmet list)" if r["id"] in unmet else "NO")
            out.append(f"| {r['id']} | {_cell(r['measured'])} | {_cell(r['bound'])} | {met} |")
        out.append("")
    past = sorted((r for r in rows if r["kind"] == "past_limit"), key=lambda r: r["id"])
    out += ["## Cases just past a limit (each must fail its gate)", "",
            "| case | value that failed it | bound | caught |", "|---|---|---|---|"]
    out += [f"| {r['id']} | {_cell(r['measured'])} | {_cell(r['bound'])} | {'yes' if r['ok'] else 'NO'} |"
            for r in past]
    out.append("")
    if wall_time:
        out += ["## CI", "", "| figure | value |", "|---|---|", f"| test wall time | {wall_time} |", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out))
    return path

"""The floor tables of docs/validation.md ("The floor at every corner") from a test session's figures
record: per corner, per kit cell and arc, each entry's median |error| of the shipped netlist / of the
extracted layout, the signed median in brackets, `*` past the bound.

    .venv/bin/python scripts/floor_table.py RECORD

RECORD is the figures.jsonl a test session writes (out/tests/latest/figures.jsonl).
"""
import json
import re
import sys
from pathlib import Path

ENTRIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def main(record):
    figs = {}
    for line in Path(record).read_text().splitlines():
        r = json.loads(line)
        corner, _, fid = r["id"].partition("/")
        if fid.startswith("kitfloor."):
            figs.setdefault(corner, {})[fid] = r
    if not figs:
        raise SystemExit(f"{record}: no kitfloor figure")
    out = []
    for corner, rows in figs.items():
        points = re.search(r"(\d+) points", next(iter(rows.values()))["measured"]).group(1)
        out += [f"#### {corner} ({points} points a table)", "",
                "| kit cell, arc | " + " | ".join(ENTRIES) + " |", "|---|" + "---|" * len(ENTRIES)]
        arcs = dict.fromkeys(fid.split(".", 1)[1].rsplit(".", 1)[0].replace("_layout", "") for fid in rows)
        for arc in arcs:
            cell, pin = arc.split(".", 1)
            cells = []
            for e in ENTRIES:
                parts = []
                for lab in (cell, f"{cell}_layout"):
                    r = rows[f"kitfloor.{lab}.{pin}.{e}"]
                    m = re.match(r"([\d.]+) % \(signed median ([-+][\d.]+) %", r["measured"])
                    parts.append(f"{float(m.group(1)):.1f}{'' if r['ok'] else '*'} ({float(m.group(2)):+.1f})")
                cells.append(" / ".join(parts))
            out.append(f"| {cell} {pin} | " + " | ".join(cells) + " |")
        out.append("")
    print("\n".join(out))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "out/tests/latest/figures.jsonl")

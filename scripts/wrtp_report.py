"""Two sections of reports/wrtp.md from a test session's figures record (issue 8):

  "Two-level WR-TP: sweeps and the true error a sweep"   wrtp.twolevel.<bus>.<pattern>.sweeps
  "The 12-line bus: acceptance per line"                  bus12.wrtp.<pattern>.line<k>.<edge>.<quantity>

    python scripts/wrtp_report.py RECORD [--report reports/wrtp.md]

RECORD is the figures.jsonl a test session writes (out/tests/latest/figures.jsonl). Each section
replaces its namesake in the report (or is appended); the other sections are left as they are.
"""
import argparse
import json
import re
from pathlib import Path

TWO_LEVEL = "## Two-level WR-TP: sweeps and the true error a sweep"
BUS12 = "## The 12-line bus: acceptance per line"


def load(record):
    """{figure id without its corner: the last record of it}."""
    out = {}
    for line in Path(record).read_text().splitlines():
        r = json.loads(line)
        out[r["id"].split("/", 1)[-1]] = r
    return out


def two_level(rows, commit="an unknown command and commit"):
    out = [TWO_LEVEL, "",
           f"From the test session {commit}. "
           "Default corner, split current, tolerance 1 mV. 'change' is the largest move of any node between "
           "sweeps; 'true error' the largest |v - v_full| against the fully coupled run after each sweep "
           "(`tests/test_wrtp_twolevel.py`; docs/wrtp.md, 'Two-level WR-TP').", "",
           "| bus | pattern | sweeps, change a sweep (mV), true error a sweep (mV) | bound | met |",
           "|---|---|---|---|---|"]
    for fid, r in sorted(rows.items()):
        m = re.fullmatch(r"wrtp\.twolevel\.(\w+)\.(\w+)\.sweeps", fid)
        if m:
            out.append(f"| {m.group(1)} | {m.group(2)} | {r['measured']} | {r['bound']} | "
                       f"{'yes' if r['ok'] else 'NO'} |")
    return out + [""]


def bus12(rows):
    out = [BUS12, "",
           "The 12-line bus at the default corner, the default (two-level) update against the full run, "
           "every line and edge: delay and slew of a switching line (5 % or 2 ps), the glitch of a quiet "
           "one (2 % of VDD) (`tests/test_bus12.py`).", ""]
    pat = re.compile(r"bus12\.wrtp\.(\w+)\.line(\d+)\.(rise|fall)\.(delay|slew|glitch)")
    by = {}
    for fid, r in rows.items():
        m = pat.fullmatch(fid)
        if m:
            by.setdefault(m.group(1), []).append((int(m.group(2)), m.group(3), m.group(4), r))
    for pattern, figs in sorted(by.items()):
        worst = max(figs, key=lambda f: _share(f[3]))
        out += [f"**{pattern}** ({len(figs)} figures, {sum(f[3]['ok'] for f in figs)} met; sweeps: "
                f"{rows.get(f'bus12.wrtp.{pattern}.sweeps', {}).get('measured', '?')})", "",
                "| line | edge | quantity | WR-TP against full | bound | met |", "|---|---|---|---|---|---|"]
        out += [f"| {k} | {e} | {q} | {r['measured']} | {r['bound']} | {'yes' if r['ok'] else 'NO'} |"
                for k, e, q, r in sorted(figs, key=lambda f: (f[0], f[1], f[2]))]
        out += ["", f"Worst of the pattern: line {worst[0]} {worst[1]} {worst[2]}: {worst[3]['measured']}.", ""]
    return out


def _share(r):
    """|error| / bound from a WR-TP figure's measured and bound strings (both in ps or mV)."""
    num = re.compile(r"[-+]?\d+\.?\d*")
    m, b = num.findall(r["measured"]), num.findall(r["bound"])
    return abs(float(m[0])) / float(b[-1]) if m and b and float(b[-1]) else 0.0


def replace_section(text, title, lines):
    body = "\n".join(lines).rstrip("\n") + "\n"
    if title not in text:
        return text.rstrip("\n") + "\n\n" + body
    start = text.index(title)
    nxt = text.find("\n## ", start + len(title))
    return text[:start] + body + ("\n" + text[nxt + 1:] if nxt >= 0 else "")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("record")
    ap.add_argument("--report", default=str(Path(__file__).resolve().parents[1] / "reports" / "wrtp.md"))
    a = ap.parse_args()
    rows = load(a.record)
    report = Path(a.report)
    text = report.read_text() if report.exists() else "# WR-TP of the bus\n"
    from partivolt.unmet import session_commit
    text = replace_section(text, TWO_LEVEL, two_level(rows, session_commit(a.record)))
    text = replace_section(text, BUS12, bus12(rows))
    report.write_text(text)
    print(f"wrote {report}")


if __name__ == "__main__":
    main()

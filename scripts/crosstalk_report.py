"""reports/crosstalk.md from a test session's figures record (issue 9).

    python scripts/crosstalk_report.py RECORD [--report reports/crosstalk.md]

RECORD is the figures.jsonl a whole test session writes (out/tests/latest/figures.jsonl). Per corner:
SPICE max / min with the case that set them and OpenSTA's with the factored SPEFs
(path.xtalk.*), the aligned cases, the window study and the offset figures against OpenSTA
(xtalk_window.*, xtalk_offset.*), the noise margins and verdict (noise.*); then the
driver / length study of the noise, and the cases just past each limit with their values.
"""
import argparse
import json
import re
from collections import defaultdict
from pathlib import Path


def load(record):
    """{corner or '': {figure id without the corner: the last record}}."""
    out = defaultdict(dict)
    for line in Path(record).read_text().splitlines():
        r = json.loads(line)
        corner, sep, fid = r["id"].partition("/")
        out[corner if sep else ""][fid if sep else r["id"]] = r
    return out


def _cell(text):
    return str(text).replace("|", "\\|")


def family(rows, corners, pattern):
    """A table row '| corner | what the pattern's group names | measured |' of each matching figure."""
    out = []
    for c in corners:
        for fid, r in sorted(rows[c].items()):
            m = re.fullmatch(pattern, fid)
            if m:
                out.append(f"| {c} | {m.group(1)} | {_cell(r['measured'])} |")
    return out


def write(rows, dest, commit="an unknown command and commit"):
    corners = [c for c in rows if c and any(f.startswith("path.xtalk.case.") for f in rows[c])]
    out = ["# Crosstalk-aware timing of the bus path, and the noise verdict", "",
           "Written by `scripts/crosstalk_report.py` from the figures record of a whole test session "
           f"({commit}; `tests/test_xtalk.py`, `tests/test_noise.py`); the method is in "
           "docs/crosstalk.md.", "",
           "## OpenSTA with the factored SPEFs against SPICE, every corner", "",
           "SPICE max / min: the largest / smallest path delay over the neighbours' states (quiet held high, "
           "quiet held low, switching the same way, switching opposite; all inputs arriving together) and both "
           "edges. OpenSTA reads the max SPEF with `read_spef -max` and the min SPEF with `-min`, their coupling "
           "caps scaled by the factors found on the 150 and 600 um calibration buses. Bound 10 %. These hold for "
           "aligned inputs, the one arrival the SDC admits; offset aggressors: the section after the window study. "
           "A corner whose Liberty does not time the path on every edge is not signed off: its views are left "
           "out and listed (`left_out.<grid>.views`), and that row's measured value stands here.", "",
           "| corner | analysis | OpenSTA against SPICE (factors) | met |", "|---|---|---|---|"]
    for c in corners:
        if "path.xtalk.max" not in rows[c]:
            views = [r for f, r in sorted(rows[c].items()) if re.fullmatch(r"left_out\.\w+\.views", f)]
            out += [f"| {c} | max and min | not signed off: {_cell(r['measured'])} | NO (views left out, "
                    f"listed) |" for r in views[-1:]] or [f"| {c} | max and min | no figure recorded | NO |"]
            continue
        for kind in ("max", "min"):
            r = rows[c][f"path.xtalk.{kind}"]
            out.append(f"| {c} | {kind} | {_cell(r['measured'])} | {'yes' if r['ok'] else 'NO'} |")
    out += ["", "## The aligned cases (path delay a case and input edge)", "",
            "| corner | case | delay |", "|---|---|---|"]
    out += family(rows, corners, r"path\.xtalk\.case\.(.+)")
    out += ["", "## The window study (aggressor edges offset from the victim's)", "",
            "| corner | case, offset | delays (a false pulse marks an unbounded delay) |", "|---|---|---|"]
    out += family(rows, corners, r"path\.xtalk\.window\.(.+)")
    out += ["", "## Outside the claim: OpenSTA's max and min against offset aggressors (issue 31)", "",
            "The window study's slowest and fastest bounded delay, and case c-xtalk-1's rows, against OpenSTA's max "
            "and min (derates divided out). Not met where OpenSTA's max lies below the path or its min above it, "
            "or outside 10 %, or a run made a false pulse: OpenSTA has no timing windows and the SDC admits one "
            "arrival (unmet.toml).", "",
            "| corner | figure | measured | met |", "|---|---|---|---|"]
    for c in corners:
        for fid, r in sorted(rows[c].items()):
            if re.fullmatch(r"xtalk_(window|offset)\..+", fid):
                out.append(f"| {c} | {fid} | {_cell(r['measured'])} | {'yes' if r['ok'] else 'NO'} |")
    out += ["", "## Noise: the glitch at each quiet line's receiver against its margins", "",
            "The receiver (INV_X1) margins from its DC transfer curve at the unity-gain points; the verdict is a "
            "result of the design under test (the spec's [bus] driver, 300 um), not a gate.", "",
            "| corner | margins | verdict | WR-TP against full (glitch) |", "|---|---|---|---|"]
    for c in rows:
        if c and "noise.verdict" in rows[c]:
            m, v = rows[c].get("noise.margins", {}), rows[c]["noise.verdict"]
            w = rows[c].get("noise.wrtp_glitch")
            out.append(f"| {c} | {_cell(m.get('measured', ''))} | {_cell(v['measured'])} | "
                       f"{_cell(w['measured'] + ' (bound ' + w['bound'] + ')') if w else 'not run at this corner'} |")
    out += ["", "### Where it starts to pass (quiet lines held by INV_X1 or INV_X4, bus length)", "",
            "| corner | driver, length | verdict |", "|---|---|---|"]
    out += family(rows, [c for c in rows if c], r"noise\.start\.(\w+\.\S+)")
    out += ["", "## Cases just past each limit, and the planted faults", "",
            "| figure | value | bound | caught |", "|---|---|---|---|"]
    for c, figs in rows.items():
        for fid, r in sorted(figs.items()):
            if r["kind"] == "past_limit" and (fid.startswith("path.xtalk") or fid.startswith("noise")):
                out.append(f"| {c + '/' if c else ''}{fid} | {_cell(r['measured'])} | {_cell(r['bound'])} | "
                           f"{'yes' if r['ok'] else 'NO'} |")
    dest.write_text("\n".join(out) + "\n")
    return dest


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("record")
    ap.add_argument("--report", default=str(Path(__file__).resolve().parents[1] / "reports" / "crosstalk.md"))
    a = ap.parse_args()
    from partivolt.unmet import session_commit
    print(f"wrote {write(load(a.record), Path(a.report), session_commit(a.record))}")


if __name__ == "__main__":
    main()

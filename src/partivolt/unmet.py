"""The one list of figures not yet met (unmet.toml), and the check every figure goes through.

Each check also appends a row to the figures record of the test session (its run folder's
out/tests/figures.jsonl), which a whole session that passes publishes to out/tests/<run id>/ with
out/tests/latest pointing at it; `partivolt report` writes the reports from the latest one.
PARTIVOLT_FIGURES names another record, for writing and reading alike.
"""
import json
import os
import tomllib
from pathlib import Path

from . import REPO_DIR
from .workdirs import current_run, latest

UNMET_FILE = REPO_DIR / "unmet.toml"
FIGURES_CASE = "tests"          # the case folder of the tests' figures records (partivolt.workdirs)
FIGURES = "figures.jsonl"


def figures_file():
    """The record this process appends to."""
    named = os.environ.get("PARTIVOLT_FIGURES")
    return Path(named) if named else current_run() / "out" / FIGURES_CASE / FIGURES


def last_record():
    """The record the reports are written from: the last whole test session that passed."""
    named = os.environ.get("PARTIVOLT_FIGURES")
    if named:
        return Path(named)
    folder = latest(FIGURES_CASE)
    return folder / FIGURES if folder else None


SESSION = "session.json"         # beside the record: the commit the session ran at


def write_session(commit, command):
    """Note beside this process's record the commit its test session runs at, and its command."""
    f = figures_file().parent / SESSION
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(json.dumps({"commit": commit, "command": command}) + "\n")


def session_commit(record):
    """'<command> at commit <hash>' of a figures record's session (its session.json), or 'unknown'."""
    f = Path(record).parent / SESSION
    try:
        s = json.loads(f.read_text())
        return f"`{s['command']}` at commit {s['commit']}"
    except (OSError, ValueError, KeyError):
        return "an unknown command and commit"


def load():
    with open(UNMET_FILE, "rb") as f:
        rows = tomllib.load(f).get("unmet", [])
    return {r["id"]: r for r in rows}


def unchecked(recorded_ids):
    """Rows of the unmet list whose figure is not among `recorded_ids` (a session's figures record):
    after a whole-suite run there must be none, or the list has gone stale. A row with `checked_by`
    names the command that checks it instead (the main job's full-grid libraries at the corners where
    CI builds only the sample: `partivolt run` publishes nothing while such a row is stale)."""
    return sorted({k for k, r in load().items() if "checked_by" not in r} - set(recorded_ids))


def render():
    rows = load()
    if not rows:
        return "unmet list (unmet.toml): empty, every figure is met"
    lines = [f"unmet list (unmet.toml): {len(rows)} figure(s) not yet met"]
    for fid, r in rows.items():
        by = f" [checked by `{r['checked_by']}`, not by this test run]" if "checked_by" in r else ""
        lines.append(f"  {fid}: measured {r['measured']}, bound {r['bound']}  ({r.get('why', '')}){by}")
    return "\n".join(lines)


def at(corner, fid):
    """A figure's id at a corner: '<kit name>/<id>', e.g. 'ss_n40C_1v60/path.max'."""
    return f"{corner.name}/{fid}"


def record(fid, ok, measured, bound, kind="figure", values=()):
    """Append one row to the figures record (kind: 'figure', 'inside' or 'past_limit'); `values`:
    the figure's per-point errors (%), for the report's histograms."""
    f = figures_file()
    f.parent.mkdir(parents=True, exist_ok=True)
    with open(f, "a") as fh:
        fh.write(json.dumps({"id": fid, "ok": bool(ok), "measured": str(measured),
                             "bound": str(bound), "kind": kind, "values": list(values)}) + "\n")


def check_figure(fid, ok, measured, bound, values=()):
    """Assert a figure. A figure on the unmet list must still be unmet (the list cannot go stale)."""
    record(fid, ok, measured, bound, values=values)
    listed = load()
    if fid in listed:
        assert not ok, f"{fid} is met now ({measured}, bound {bound}): remove it from unmet.toml"
    else:
        assert ok, f"{fid}: measured {measured}, bound {bound}"


def check_past_limit(fid, caught, measured, bound):
    """Assert that a case just past a limit was caught (it has to fail its gate)."""
    record(fid, caught, measured, bound, kind="past_limit")
    assert caught, f"{fid}: the case just past the limit was not caught ({measured}, bound {bound})"

"""Yosys maps a small combinational design onto a written Liberty (`abc -liberty`).

Yosys and ABC exit 0 on most failures: the gate reads the log. Each run gets a fresh,
short TMPDIR (Yosys caches converted libraries there keyed by path, and the cache goes
stale when a library changes with its old mtime; ABC hangs with a long TMPDIR and TERM unset).
"""
import json
import os
import re
import shutil
import tempfile
from pathlib import Path

from .. import procs
from ..decks import render
from ..errors import ToolError
from ..tools import executable

YS_DIR = Path(__file__).resolve().parent / "ys"
# ABC's `scorr` says this of every purely combinational network; it is not about the library.
_ABC_BENIGN = ('ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").',)
_ABC_COMPLAINT = re.compile(r"^ABC:.*(warning|error|cannot|not available|failed|unknown)", re.I)



def liberty_cells(lib):
    """Names of the cells a Liberty file defines (read from its text)."""
    return set(re.findall(r"^\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)", Path(lib).read_text(), re.M))


def map_check(lib, design_v, workdir, top=None):
    """Map `design_v` onto `lib` with ABC; fail on any warning, complaint or unknown area.

    Parameters
    ----------
    lib : path
        The Liberty file.
    design_v : path
        A combinational Verilog design; `top` defaults to its file stem.
    workdir : path
        Run folder (script, log, stat JSON).

    Returns
    -------
    dict
        {'area': chip area in the library's area unit, 'cells': {cell: count}, 'log': path}.

    Raises
    ------
    ToolError
        Non-zero exit, a Yosys `Warning`, an ABC library complaint, a mapped cell that is
        not in the library, or no "Chip area" in `stat -liberty`.
    """
    lib, design_v, workdir = Path(lib).resolve(), Path(design_v).resolve(), Path(workdir)
    for f in (lib, design_v):
        if not f.is_file():
            raise ToolError(f"map_check: no file {f}")
    workdir.mkdir(parents=True, exist_ok=True)
    top = top or design_v.stem
    stat_json = workdir / "stat.json"
    stat_json.unlink(missing_ok=True)
    script = workdir / "map.ys"
    script.write_text(render(YS_DIR / "map.ys", lib=lib, design=design_v, top=top, stat_json=stat_json))
    logf = workdir / "yosys.log"
    tmp = tempfile.mkdtemp(prefix="ys", dir="/tmp")
    try:
        env = dict(os.environ, TMPDIR=tmp, TERM=os.environ.get("TERM") or "dumb")
        p = procs.run([executable("yosys"), "-q", "-l", str(logf), "-s", str(script)],
                           cwd=workdir, capture_output=True, text=True, env=env)
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    log = logf.read_text() if logf.is_file() else ""
    log += p.stdout + p.stderr
    # ABC's own complaints first: they name the cause the Yosys lines only report
    problems = [l.strip() for l in log.splitlines()
                if _ABC_COMPLAINT.search(l) and l.strip() not in _ABC_BENIGN]
    # "ABC: Library ... has 3 cells (1 skipped: ...)": a cell ABC could not use
    problems += [l.strip() for l in log.splitlines()
                 if re.match(r"^ABC: Library .* \((\d+) skipped", l) and
                 int(re.search(r"\((\d+) skipped", l).group(1)) > 0]
    problems += [l.strip() for l in log.splitlines() if re.match(r"^\s*(Warning|ERROR|Error)\b", l)]
    if p.returncode != 0 or problems:
        detail = "; ".join(list(dict.fromkeys(problems))[:8]) or f"exit {p.returncode}"
        raise ToolError(f"Yosys mapping onto {lib} ({logf}): exit {p.returncode}: {detail}")
    m = re.findall(r"Chip area for module '\\?[\w$]+': ([-+\d.eE]+)", log)
    if not m:
        raise ToolError(f"Yosys: no 'Chip area' in stat -liberty: {lib} gives its cells no area ({logf})")
    area = float(m[-1])
    if not stat_json.is_file():
        raise ToolError(f"Yosys wrote no {stat_json} ({logf})")
    stats = json.loads(stat_json.read_text())
    cells = stats["design"].get("num_cells_by_type", {})
    known = liberty_cells(lib)
    foreign = sorted(c for c in cells if c not in known)
    if foreign or not cells:
        raise ToolError(f"Yosys mapped cells not from {lib}: {foreign or 'none mapped'} ({logf})")
    if area <= 0:
        raise ToolError(f"Yosys: chip area {area} for {sum(cells.values())} cells of {lib} ({logf})")
    return {"area": area, "cells": cells, "log": logf}

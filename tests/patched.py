"""Planted bugs as patch files (tests/faults/*.patch) applied to a copy of the code.

`copy_with(patch, dest)` copies what the pipeline reads (src/, spec.toml, cells.toml, tests/cases/)
into `dest`, applies the patch there with `git apply` (never to the work tree) and returns the copy;
`run_in(copy, code, *args)` runs Python in a fresh process that imports partivolt from the copy
(PYTHONPATH first) and returns what it printed last, parsed as JSON. A patch that does not apply,
or a run that fails, is an error: a planted bug must be caught by a figure, not by a crash.
"""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from partivolt import REPO_DIR

FAULT_DIR = Path(__file__).resolve().parent / "faults"
COPIED = ("src", "spec.toml", "cells.toml", "tests/cases")
HEADER = "deliberate test bug"


def header(patch):
    """The patch's opening lines (before its first diff line): what it breaks and its catching figure."""
    lines = (FAULT_DIR / patch).read_text().splitlines()
    return "\n".join(l for l in lines[:next(i for i, l in enumerate(lines) if l.startswith("--- "))])


def copy_with(patch, dest):
    dest = Path(dest)
    for rel in COPIED:
        src = REPO_DIR / rel
        if src.is_dir():
            shutil.copytree(src, dest / rel, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
        else:
            (dest / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(src, dest / rel)
    p = subprocess.run(["git", "apply", str(FAULT_DIR / patch)], cwd=dest,
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"{patch} does not apply to a copy of the code: {p.stderr.strip()}")
    return dest


def run_in(copy, code, *args):
    env = dict(os.environ, PYTHONPATH=str(Path(copy) / "src"))
    p = subprocess.run([sys.executable, "-c", code, *map(str, args)], cwd=copy, env=env,
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"the patched run failed (exit {p.returncode}):\n{p.stdout}\n{p.stderr}")
    return json.loads(p.stdout.strip().splitlines()[-1])

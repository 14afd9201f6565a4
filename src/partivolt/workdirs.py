"""Where runs and written views go: run folders under runs/, views under out/ (both ignored by git)."""
import os
from pathlib import Path

from . import REPO_DIR


def runs_root():
    return Path(os.environ.get("PARTIVOLT_RUNS", REPO_DIR / "runs"))


def out_root():
    return Path(os.environ.get("PARTIVOLT_OUT", REPO_DIR / "out"))


def run_dir(*parts):
    """A fresh-or-reused run folder, e.g. run_dir('tt_025C_1v80', 'char', 'INV_X1')."""
    d = runs_root().joinpath(*parts)
    d.mkdir(parents=True, exist_ok=True)
    return d


def out_dir(corner):
    d = out_root() / corner
    d.mkdir(parents=True, exist_ok=True)
    return d

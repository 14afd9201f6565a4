"""Planted bugs as patch files (tests/faults/*.patch) applied to a copy of the code.

`copy_with(patch, dest)` copies what the pipeline reads (src/, spec.toml, cells.toml, tests/cases/)
into `dest`, applies the patch there with `git apply` (never to the work tree) and returns the copy;
`run_in(copy, code, *args)` runs Python in a fresh process that imports partivolt from the copy
(PYTHONPATH first, its run folders inside the copy) and returns what it printed last, parsed as
JSON. A patch that does not apply, or a run that stops on an error (a PartivoltError, a failed
ngspice or tool run), fails the test: a planted bug must be caught by a figure, not by a crash.

`liberty_figures(copy, cell, out)` is the library pipeline in the copy, for one cell at the spec's
default corner: build_library (device check, characterisation, writer, lint), the
validation references simulated from the copy's own cell table, netlists and code, the search of
the grid cells that err most (validate.search, on the copy's own tables), and every figure of
validate.figures; {figure id: [ok, measured, bound, value]}.
"""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from partivolt import REPO_DIR

FAULT_DIR = Path(__file__).resolve().parent / "faults"
COPIED = ("src", "spec.toml", "cells.toml", "tests/cases")
HEADER = "deliberate test bug"
# The one fixed list of planted bugs CI runs: each patch in FAULT_DIR and the test that applies it.
FAULTS = {
    "wrtp_coupling_sign_flipped.patch": "test_planted.py::test_wrtp_coupling_sign_flipped",
    "tc_x1000.patch": "test_metal_r.py::test_planted_tc_faults_are_caught",
    "tc_x1_5.patch": "test_metal_r.py::test_planted_tc_faults_are_caught",
    "tc_dropped.patch": "test_metal_r.py::test_planted_tc_faults_are_caught",
    "nand2_pulldown_l_doubled.patch": "test_cells.py::test_fault_nand2_pulldown_length_doubled",
    "nand2_pulldown_l_doubled_netlist.patch": "test_cells.py::test_fault_nand2_pulldown_length_doubled_in_the_netlist_alone",
    "char_rise_fall_swapped.patch": "test_planted.py::test_char_rise_fall_swapped",
    "char_wrong_timing_sense.patch": "test_planted.py::test_char_wrong_timing_sense",
    "writer_pincap_in_ff.patch": "test_planted.py::test_writer_pin_capacitance_in_ff",
    "path_driver_inv_x1.patch": "test_xtalk.py::test_planted_inv_x1_driver_is_caught",
    "sweep_swapped_edge.patch": "test_sweep_run.py::test_planted_swapped_edge",
    "sweep_slew_10_90.patch": "test_sweep_run.py::test_planted_wrong_threshold",
    "sweep_delay_at_40pct.patch": "test_sweep_run.py::test_planted_wrong_threshold",
    "sweep_line_tc_dropped.patch": "test_sweep_run.py::test_planted_line_without_tc",
    "sweep_temp_before_reset.patch": "test_sweep_run.py::test_temperature_set_before_reset_is_refused",
    "sweep_window_short.patch": "test_sweep_run.py::test_window_too_short_is_refused",
    "fd_writer_nh.patch": "test_fd_step.py::test_planted_writer_fault_is_caught",
    "wrtp_twolevel_dudt_dropped.patch": "test_wrtp_twolevel.py::test_planted_correction_fault_needs_more_sweeps",
    "wrtp_twolevel_sign_flipped.patch": "test_wrtp_twolevel.py::test_planted_correction_fault_needs_more_sweeps",
    "bus_narrow_width.patch": "test_layout.py::test_one_step_under_minimum_fails_both_drcs",
    "bus_narrow_gap.patch": "test_layout.py::test_one_step_under_minimum_fails_both_drcs",
    "bus_short.patch": "test_layout.py::test_short_and_open_fail_lvs",
    "bus_open.patch": "test_layout.py::test_short_and_open_fail_lvs",
    "fd_rc_chained.patch": "test_fd_rc.py::test_segments_converge",
    "fd_rc_length_in_metres.patch": "test_fd_rc.py::test_lengths_are_read_in_um",
    "job_gate_either_list.patch": "test_job.py::test_planted_either_list_gate_is_caught",
    "spef_coupling_mirrored.patch": "test_spef_playback.py::test_planted_mirrored_coupling_is_caught",
}


def header(patch):
    """The patch's opening lines (before its first diff line): what it breaks and its catching figure."""
    lines = (FAULT_DIR / patch).read_text().splitlines()
    return "\n".join(l for l in lines[:next(i for i, l in enumerate(lines) if l.startswith("--- "))])


def names(patch, *figures):
    """Assert that the patch says it is a deliberate test bug and names each catching figure."""
    text = header(patch)
    assert HEADER in text.lower(), f"{patch}: its first lines do not say it is a {HEADER}"
    missing = [f for f in figures if f not in text]
    assert not missing, f"{patch}: its first lines do not name {missing}"


def copy_with(patch, dest):
    """The copy with `patch` applied (None: the clean copy, the control of a run in a copy)."""
    dest = Path(dest)
    for rel in COPIED:
        src = REPO_DIR / rel
        if src.is_dir():
            shutil.copytree(src, dest / rel, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
        else:
            (dest / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(src, dest / rel)
    if patch is None:
        return dest
    assert patch in FAULTS, f"{patch} is not on the fixed list of planted bugs (patched.FAULTS)"
    p = subprocess.run(["git", "apply", str(FAULT_DIR / patch)], cwd=dest,
                       capture_output=True, text=True)
    if p.returncode != 0:
        pytest.fail(f"{patch} does not apply to a copy of the code: {p.stderr.strip()}")
    return dest


def run_in(copy, code, *args):
    copy = Path(copy).resolve()
    # the run must import the copy's code, not the work tree's
    code = (f"import partivolt\nassert str(partivolt.PACKAGE_DIR) == {str(copy / 'src' / 'partivolt')!r}, "
            f"partivolt.PACKAGE_DIR\n{code}")
    env = {k: v for k, v in os.environ.items() if k != "PARTIVOLT_RUN"}
    env.update(PYTHONPATH=str(copy / "src"), PARTIVOLT_RUNS=str(copy / "runs"))
    p = subprocess.run([sys.executable, "-c", code, *map(str, args)], cwd=copy, env=env,
                       capture_output=True, text=True)
    if p.returncode != 0:
        pytest.fail(f"the patched run stopped on an error (exit {p.returncode}), not on a figure:\n"
                    f"{p.stdout[-3000:]}\n{p.stderr[-3000:]}")
    return json.loads(p.stdout.strip().splitlines()[-1])


# the library pipeline as CI builds and judges a library (tests/conftest.py: build_library, then
# simulate_references, the search of validate.search and validate.figures), one cell at the default
# corner, every folder in the copy
LIBERTY_FIGURES = """
import json, sys
from pathlib import Path
from partivolt import spec as spec_mod, validate
from partivolt.char import build_library
from partivolt.kit import Kit
from partivolt.validate.search import search
cell, out = sys.argv[1], Path(sys.argv[2])
spec = spec_mod.load()
kit, corner = Kit(spec.kit), spec.corner()
lib = build_library(kit, spec, corner, workdir=out / "char", out=out / f"{cell}.lib", cells=[cell])
refs = validate.simulate_references(kit, spec, corner, lib, workdir=out / "refs", cells=[cell])
refs.searched = search(kit, corner, lib, refs, out / "search")
figs = validate.figures(lib, refs, kit, corner, workdir=out / "figs", cells=[cell])
print(json.dumps({"corner": corner.name, "liberty": str(lib),
                  "points": refs.points[cell],
                  "figures": {f: [v.ok, v.measured, v.bound, v.value] for f, v in figs.items()}}))
"""


def liberty_figures(copy, cell, out):
    return run_in(copy, LIBERTY_FIGURES, cell, out)

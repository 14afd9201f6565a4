"""Issue 7, the sweep itself: the (V, T) sweep deck against the direct-run deck, the line's R(T) in
the sweep deck against the kit's resistor, temperature inside one process, windows, the [sweep]
spec and the `partivolt sweep` command's refusals (partivolt.sweep.path, run; docs/sweep.md).

Simulated afresh on the spec's CI sample ([sweep.sample]), every path of the spec; each planted
fault is a patch (tests/faults/sweep_*.patch) in the one function or template of the sweep where it
would live, applied to a copy of the code and run there in a fresh process, the direct deck
included (tests/patched.py), and each is caught by its figure outside the bound.
"""
import io
import re

import numpy as np
import pandas as pd
import pytest

from partivolt import acceptance, cli
from partivolt import spec as spec_mod
from partivolt.errors import SimulationError, SpecError
from partivolt.measure import SETTLE_TOL
from partivolt.sim import ngspice
from partivolt.sweep import path as sweep_path
from partivolt.sweep import run
from partivolt.unmet import check_figure, check_past_limit, record
from partivolt.wire import rcheck

SPEC = spec_mod.load()
S_VDD, S_T = SPEC.sweep_grid(sample=True)
PATHS = [p.name for p in sweep_path.paths(SPEC)]
CHECK_POINTS = [(S_VDD[0], S_T[0]), (S_VDD[-1], S_T[-1])]     # grid points: the sample box's corners
JUST = 1e-3                                                   # fraction of a bound just inside / past it
FAULT_POINT = (S_VDD[0], S_T[0])                              # where the planted faults are run


def _tag(t):
    return rcheck.temperature_tag(t)


@pytest.fixture(scope="module")
def sample(sweep_sample_runs):
    """{path name: SweepRun} of the sample box, one process a path (conftest: once a session)."""
    return {r.path.name: r for r in sweep_sample_runs}


def _path(spec, name):
    return next(p for p in sweep_path.paths(spec) if p.name == name)


def _worst(errors, q):
    k = int(np.argmax(np.abs(errors[f"{q}_err"].values)))
    r = errors.iloc[k]
    return float(r[f"{q}_err"]), f"{100 * r[f'{q}_err']:+.5f} % at {r.vdd:g} V, {r.temperature:g} C"


# --- the sweep's table --------------------------------------------------------------------------

def test_table_has_every_point_and_edge(sample):
    for name, r in sample.items():
        t = r.table
        assert tuple(t.columns) == run.COLUMNS
        assert len(t) == 2 * len(S_VDD) * len(S_T), name
        assert sorted(set(t.edge)) == ["fall", "rise"]
        assert set(zip(t.vdd, t.temperature)) == {(v, x) for v in S_VDD for x in S_T}
        assert not t.extrapolated.any()
        assert (t.delay_ns > 0).all() and (t.slew_ns > 0).all(), name


# --- the sweep deck's measurement against the direct deck (0.5 %) -------------------------------

@pytest.mark.parametrize("name", PATHS)
def test_sweep_measure_against_direct(kit, spec, sample, name, tmp_path):
    """Delay and slew of the sweep deck (ngspice `meas` in the loop) against the direct deck (one
    process a point, `.temp`, the raw waveform measured by partivolt.measure) at grid points."""
    r = sample[name]
    direct = run.direct(kit, spec, r.path, CHECK_POINTS, tmp_path, box=(S_VDD, S_T))
    errors = run.measure_errors(r.table, direct)
    assert len(errors) == 2 * len(CHECK_POINTS)
    for edge in ("rise", "fall"):
        for q in ("delay", "slew"):
            worst, where = _worst(errors[errors.edge == edge], q)
            check_figure(f"sweep.measure.{name}.{edge}.{q}", run.measure_within(worst), where,
                         f"{100 * acceptance.SWEEP_MEASURE_REL:g} %")


def test_sweep_measure_bound_both_sides():
    b = acceptance.SWEEP_MEASURE_REL
    for sign, side in ((+1, "high"), (-1, "low")):
        inside, past = sign * b * (1 - JUST), sign * b * (1 + JUST)
        ok = run.measure_within(inside)
        record(f"sweep.measure.bound.{side}.inside", ok, f"{100 * inside:+.5f} %", "0.5 %", kind="inside")
        assert ok, f"an error just inside the bound failed: {100 * inside:+.5f} %"
        check_past_limit(f"sweep.measure.bound.{side}", not run.measure_within(past), f"{100 * past:+.5f} %",
                         "0.5 %")


SWEEP_IN_COPY = """
import json, sys
from pathlib import Path
import pandas as pd
from partivolt import spec as spec_mod
from partivolt.kit import Kit
from partivolt.sweep import path as sweep_path, run
out, v, t = Path(sys.argv[1]), float(sys.argv[2]), float(sys.argv[3])
spec = spec_mod.load()
kit = Kit(spec.kit)
errors = []
for p in sweep_path.paths(spec):
    s = run.sweep_path(kit, spec, p, [v], [t], out / p.name / "sweep")
    d = run.direct(kit, spec, p, [(v, t)], out / p.name / "direct", box=([v], [t]))
    errors.append(run.measure_errors(s.table, d).assign(path=p.name))
print(json.dumps({"errors": pd.concat(errors, ignore_index=True).to_json(orient="split", double_precision=15)}))
"""


def _faulted_errors(patch, folder):
    """measure_errors of every path at FAULT_POINT in a copy of the code with tests/faults/<patch>
    applied (tests/patched.py): the sweep deck (as the fault leaves it) against the direct deck,
    both run in the copy."""
    import patched
    copy = patched.copy_with(patch, folder / "copy")
    got = patched.run_in(copy, SWEEP_IN_COPY, folder / "run", *FAULT_POINT)
    return pd.read_json(io.StringIO(got["errors"]), orient="split")


def _caught_everywhere(fid, errors, quantities):
    """The fault must push every path's worst error of `quantities` past the bound."""
    worst = {}
    for name, g in errors.groupby("path"):
        worst[name] = max((abs(_worst(g, q)[0]), q) for q in quantities)
    assert sorted(worst) == sorted(PATHS), sorted(worst)
    caught = all(not run.measure_within(w) for w, _ in worst.values())
    measured = "; ".join(f"{n} {q} {100 * w:.2f} %" for n, (w, q) in worst.items())
    check_past_limit(fid, caught, measured, f"{100 * acceptance.SWEEP_MEASURE_REL:g} %")


def test_planted_swapped_edge(tmp_path):
    """tests/faults/sweep_swapped_edge.patch: the sweep's reader takes each edge's measures for the
    other edge (rise <-> fall)."""
    import patched
    patched.names("sweep_swapped_edge.patch", "sweep.measure.<path>.<edge>.delay")
    _caught_everywhere("sweep.measure.fault.swapped_edge", _faulted_errors("sweep_swapped_edge.patch", tmp_path),
                       ("delay", "slew"))


@pytest.mark.parametrize("fault", ["slew_10_90", "delay_at_40pct"])
def test_planted_wrong_threshold(tmp_path, fault):
    """tests/faults/sweep_{slew_10_90,delay_at_40pct}.patch: the sweep deck's writer uses a wrong trip
    point: the slew between 10 and 90 % (another library's convention), or the far end's delay
    threshold at 40 % instead of the header's 50 %."""
    import patched
    quantity = ("slew",) if fault == "slew_10_90" else ("delay",)
    patched.names(f"sweep_{fault}.patch", f"sweep.measure.<path>.<edge>.{quantity[0]}")
    _caught_everywhere(f"sweep.measure.fault.{fault}", _faulted_errors(f"sweep_{fault}.patch", tmp_path), quantity)


# --- temperature inside one process ----------------------------------------------------------------

def test_temperature_in_the_loop_equals_separate_processes(kit, spec, sample, tmp_path):
    """The sweep deck with `option temp` in its loop against the same deck, same measures, run one
    point a process with `.temp` instead: every printed digit equal (INV_X1 at 100 um, the sample)."""
    name = PATHS[0]
    r = sample[name]
    tm = run.timing(kit, spec, r.path, S_VDD, S_T)
    _, derate = run.thresholds(kit, spec, r.path.section)
    rows = []
    for v in S_VDD:
        for t in S_T:
            folder = tmp_path / f"{v:g}_{t:g}"
            deck, _, tnom = run.write_sweep_deck(kit, spec, r.path, [v], [t], folder, tm=tm)
            text = deck.read_text()
            assert text.count("    option temp=$t\n") == 1
            deck.write_text(text.replace("    option temp=$t\n", "").replace(".options tnom=", f".temp {t:g}\n.options tnom=", 1))
            res = ngspice.run(deck)
            rows.append(run.read_sweep(r.path, deck, res.log, res.measures(), [v], [t], tnom, derate)[0])
    separate = pd.concat(rows, ignore_index=True)
    errors = run.measure_errors(r.table, separate)
    worst = float(np.abs(errors[["delay_err", "slew_err"]].values).max())
    assert len(errors) == len(r.table) and worst == 0.0, f"loop against separate processes: {worst:.3g}"


REFUSED_IN_COPY = """
import json, sys
from pathlib import Path
from partivolt import spec as spec_mod
from partivolt.errors import SimulationError
from partivolt.kit import Kit
from partivolt.sweep import path as sweep_path, run
name, out, v, temps = sys.argv[1], Path(sys.argv[2]), float(sys.argv[3]), [float(t) for t in sys.argv[4:]]
spec = spec_mod.load()
p = next(p for p in sweep_path.paths(spec) if p.name == name)
try:
    run.sweep_path(Kit(spec.kit), spec, p, [v], temps, out)
    refused = None
except SimulationError as e:
    refused = str(e)
print(json.dumps({"refused": refused}))
"""


def _refused_in_copy(patch, temperatures, tmp_path):
    """The sweep of the first path at S_VDD[0] in a copy with tests/faults/<patch>: the refusal's text."""
    import patched
    copy = patched.copy_with(patch, tmp_path / "copy")
    return patched.run_in(copy, REFUSED_IN_COPY, PATHS[0], tmp_path / "run", S_VDD[0], *temperatures)["refused"]


def test_temperature_set_before_reset_is_refused(tmp_path):
    """tests/faults/sweep_temp_before_reset.patch: `reset` drops an `option temp` set before it (every
    transient then runs at 27 C): a deck that sets the temperature before `reset` is refused by the
    TEMP/TNOM gate, naming the deck."""
    import patched
    patched.names("sweep_temp_before_reset.patch", "TEMP/TNOM")
    refused = _refused_in_copy("sweep_temp_before_reset.patch", [S_T[0], S_T[-1]], tmp_path)
    assert refused and re.search(r"sweep_path\.sp: ngspice ran .* TEMP/TNOM", refused), refused


# --- windows ----------------------------------------------------------------------------------------

def test_window_too_short_is_refused(tmp_path):
    """tests/faults/sweep_window_short.patch: a window whose settling part is 0.75 of the linear
    estimate (the rule's is 1.25; INV_X1 at 100 um settles at 1.03 of it at 1.40 V, -40 C) leaves the
    far end unsettled although every edge is measured: the settle check refuses it, naming the deck."""
    import patched
    patched.names("sweep_window_short.patch", "far end did not settle")
    refused = _refused_in_copy("sweep_window_short.patch", [S_T[0]], tmp_path)
    assert refused and re.search(r"sweep_path\.sp: far end did not settle", refused), refused


def _settled(edge, v_end, vdd):
    try:
        run.check_settled("deck", "here", edge, v_end, vdd)
    except SimulationError:
        return False
    return True


def test_settle_check_both_sides():
    vdd = 1.8
    for edge, rail, sign in (("rise", vdd, -1), ("fall", 0.0, +1)):
        inside, past = (rail + sign * SETTLE_TOL * vdd * (1 - JUST), rail + sign * SETTLE_TOL * vdd * (1 + JUST))
        ok = _settled(edge, inside, vdd)
        record(f"sweep.settle.bound.{edge}.inside", ok, f"{inside:.6f} V", f"{SETTLE_TOL} VDD", kind="inside")
        assert ok
        check_past_limit(f"sweep.settle.bound.{edge}", not _settled(edge, past, vdd), f"{past:.6f} V",
                         f"{SETTLE_TOL} VDD")


# --- the line's R(T) in the sweep deck against the kit's resistor ---------------------------------

@pytest.mark.parametrize("name", PATHS)
def test_line_r_t_against_the_kit(kit, spec, sample, name, tmp_path):
    for t, (deck_ohm, kit_ohm, err) in run.line_r_check(kit, spec, sample[name], tmp_path).items():
        check_figure(f"sweep.r_t.{name}.{_tag(t)}", rcheck.within(err),
                     f"{deck_ohm:.6f} ohm in the sweep deck, {kit_ohm:.6f} ohm the kit's resistor "
                     f"({100 * err:.2e} %)", f"{100 * acceptance.RT_REL:g} %")


# the R(T) comparator's just-past cases (rcheck.within, the same gate): tests/test_metal_r.py

LINE_R_IN_COPY = """
import json, sys
from pathlib import Path
from partivolt import spec as spec_mod
from partivolt.kit import Kit
from partivolt.sweep import path as sweep_path, run
name, out, v, temps = sys.argv[1], Path(sys.argv[2]), float(sys.argv[3]), [float(t) for t in sys.argv[4:]]
spec = spec_mod.load()
kit = Kit(spec.kit)
p = next(p for p in sweep_path.paths(spec) if p.name == name)
s = run.sweep_path(kit, spec, p, [v], temps, out / "sweep")
print(json.dumps({"r_t": [[t, e] for t, (_, _, e) in run.line_r_check(kit, spec, s, out / "kit").items()]}))
"""


def test_planted_line_without_tc(tmp_path):
    """tests/faults/sweep_line_tc_dropped.patch: the sweep decks' line resistors written without tc1
    and tc2 (R fixed at tref): caught by the R(T) figure at -40 and 125 C."""
    import patched
    name = "sweep_line_tc_dropped.patch"
    patched.names(name, "line_r_check")
    copy = patched.copy_with(name, tmp_path / "copy")
    got = patched.run_in(copy, LINE_R_IN_COPY, PATHS[0], tmp_path / "run", S_VDD[0], *run.R_T_CHECK)
    errs = dict((t, e) for t, e in got["r_t"])
    assert sorted(errs) == sorted(run.R_T_CHECK), errs
    check_past_limit("sweep.r_t.fault.tc_dropped", all(not rcheck.within(e) for e in errs.values()),
                     ", ".join(f"{100 * e:.2f} % at {t:g} C" for t, e in errs.items()), "0.1 %")


# --- the [sweep] spec -----------------------------------------------------------------------------------

def test_spec_sweep_grid():
    vdd, temps = SPEC.sweep_grid()
    assert vdd[0] == 1.40 and vdd[-1] == 1.95 and len(vdd) == 12
    assert temps[0] == -40.0 and temps[-1] == 125.0 and len(temps) == 12
    assert all(v in vdd for v in S_VDD) and all(t in temps for t in S_T)
    names = sorted(p.name for p in sweep_path.paths(SPEC))
    assert names == sorted(f"{d}-{n}" for d in SPEC.sweep["drivers"] for n in ("cell", "wire"))


BAD_SPECS = {
    "vdd_empty": (r"vdd = \{[^}]*\}", "vdd = { from = 1.40, to = 1.40, step = 0.05 }", "empty or inverted"),
    "vdd_inverted": (r"vdd = \{[^}]*\}", "vdd = { from = 1.95, to = 1.40, step = 0.05 }", "empty or inverted"),
    "t_inverted": (r"temperature = \{[^}]*\}", "temperature = { from = 125.0, to = -40.0, step = 15.0 }",
                   "empty or inverted"),
    "t_step_zero": (r"temperature = \{[^}]*\}", "temperature = { from = -40.0, to = 125.0, step = 0.0 }",
                    "not positive"),
    "t_step_uneven": (r"temperature = \{[^}]*\}", "temperature = { from = -40.0, to = 125.0, step = 20.0 }",
                      "does not divide"),
    "driver_not_a_cell": (r'drivers = \[[^]]*\]', 'drivers = ["INV_X1", "INV_X9"]', "'INV_X9' is not a cell"),
    "section_unknown": (r'^section = "\w+"', 'section = "xx"', "not one of sections"),
    "sample_off_grid": (r"(\[sweep\.sample\]\n(?:#.*\n)*)vdd = \[[^]]*\]", r"\1vdd = [1.40, 1.62]",
                        "not points of the full grid"),
    "unknown_field": (r"^segments = ", "segment = 20\nsegments = ", "unknown field segment"),
}


def _edit_sweep(tmp_path, pattern, repl):
    """A copy of the spec with one edit inside its [sweep] tables; returns the file."""
    head, sep, tail = spec_mod.DEFAULT_SPEC.read_text().partition("\n[sweep]\n")
    tail, n = re.subn(pattern, repl, tail, count=1, flags=re.M)
    assert sep and n == 1, f"'{pattern}' is not in the spec's [sweep] tables"
    f = tmp_path / "spec.toml"
    f.write_text(head + sep + tail)
    return f


@pytest.mark.parametrize("case", sorted(BAD_SPECS))
def test_spec_refuses(case, tmp_path):
    pattern, repl, message = BAD_SPECS[case]
    with pytest.raises(SpecError, match=re.escape(message)):
        spec_mod.load(_edit_sweep(tmp_path, pattern, repl))


# --- the command ------------------------------------------------------------------------------------

def _refused(argv, capsys, tmp_path, monkeypatch):
    """(exit code, stderr) of `partivolt sweep ...`; nothing may have been simulated."""
    monkeypatch.setenv("PARTIVOLT_RUNS", str(tmp_path / "runs"))
    monkeypatch.setenv("PARTIVOLT_OUT", str(tmp_path / "out"))
    code = cli.main(["sweep", *argv])
    err = capsys.readouterr().err
    assert not (tmp_path / "runs").exists(), "a refused sweep started simulating"
    return code, err


@pytest.mark.parametrize("case", ["section", "driver_not_a_cell", "driver_two_inputs", "range_inverted",
                                  "range_empty", "at_malformed"])
def test_cli_refuses_before_simulating(case, capsys, tmp_path, monkeypatch):
    argv = {"section": ["--section", "xx"],
            "driver_not_a_cell": ["--driver", "INV_X9"],
            "driver_two_inputs": ["--driver", "NAND2_X1"],
            "range_inverted": ["--spec", str(_edit_sweep(tmp_path, r"vdd = \{[^}]*\}",
                                                         "vdd = { from = 1.95, to = 1.40, step = 0.05 }"))],
            "range_empty": ["--spec", str(_edit_sweep(tmp_path, r"temperature = \{[^}]*\}",
                                                      "temperature = { from = 25.0, to = 25.0, step = 15.0 }"))],
            "at_malformed": ["--at", "1.8"]}[case]
    code, err = _refused(argv, capsys, tmp_path, monkeypatch)
    assert code == SpecError.exit_code, (code, err)
    assert len(err.strip().splitlines()) == 1 and "Traceback" not in err, err


# the command end to end (its progress lines, files and report): tests/test_sweep_job.py

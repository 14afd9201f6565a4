"""Runs an engineer can trust (issue 10): a folder a run, bad input refused before any work with one
line and its exit code, interrupts, output that reads as timing, progress.

The command is run as a user runs it (`python -m partivolt.cli`, its own process), with its run and
output roots in tmp (PARTIVOLT_RUNS, PARTIVOLT_OUT) holding an earlier good run's results, which no
refused, failed or interrupted run may change.
"""
import hashlib
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pandas as pd
import pytest

from partivolt import spec as spec_mod
from partivolt import workdirs
from partivolt.unmet import check_past_limit

CLI = [sys.executable, "-m", "partivolt.cli"]
NOMINAL = spec_mod.load().default_corner


def _env(root, **extra):
    env = dict(os.environ, PARTIVOLT_RUNS=str(root / "runs"), PARTIVOLT_OUT=str(root / "out"))
    env.pop(workdirs.RUN_ENV, None)
    env.update(extra)
    return env


def snapshot(folder):
    """{relative path: (kind, digest)} of every file, folder and link under `folder`."""
    out = {}
    for p in sorted(Path(folder).rglob("*")):
        rel = str(p.relative_to(folder))
        if p.is_symlink():
            out[rel] = ("link", os.readlink(p))
        elif p.is_file():
            out[rel] = ("file", hashlib.sha256(p.read_bytes()).hexdigest())
        else:
            out[rel] = ("dir", "")
    return out


def _start(argv, env):
    return subprocess.Popen(CLI + argv, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


# --- two runs at once, and what a run prints and writes ---------------------------------------------

@pytest.fixture(scope="module")
def two_runs(tmp_path_factory):
    """Two `partivolt run --sample` started together on the same checkout, run and output roots."""
    root = tmp_path_factory.mktemp("two_runs")
    env = _env(root)
    procs = [_start(["run", "--sample"], env) for _ in range(2)]
    done = [p.communicate() for p in procs]
    return root, [(p.returncode, out, err) for p, (out, err) in zip(procs, done)]


def _case(root):
    spec = spec_mod.load()
    from partivolt.job import corner_case
    return root / "out" / corner_case(spec, spec.corner(), sample=True)


def _run_folder(out):
    return Path(re.search(r"^run folder (\S+)$", out, re.M).group(1))


def test_two_runs_at_once_both_end_well_with_their_own_results(two_runs):
    root, results = two_runs
    for code, out, err in results:
        assert code == 0, err
    folders = [_run_folder(out) for _, out, _ in results]
    assert folders[0] != folders[1] and all(f.parent == root / "runs" for f in folders)
    case = _case(root)
    published = sorted(p for p in case.iterdir() if not p.name.startswith(".") and p.name != "latest")
    assert [p.name for p in published] == sorted(f.name for f in folders)
    names = None
    for (_, out, _), folder in zip(results, folders):
        wrote = [Path(line[len("wrote "):]) for line in out.splitlines() if line.startswith("wrote ")]
        assert wrote and all(w.parent == case / folder.name and w.is_file() for w in wrote)
        names = names or sorted(w.name for w in wrote)
        assert sorted(w.name for w in wrote) == names
    # the same inputs gave the same numbers in both: neither run read or wrote the other's files
    a, b = (pd.read_csv(p / "wrtp_per_line.csv") for p in published)
    pd.testing.assert_frame_equal(a, b)
    assert (case / "latest").resolve() in published


def test_outputs_are_named_by_what_made_them(tmp_path):
    spec = spec_mod.load()
    from partivolt.job import corner_case
    corner = spec.corner()
    bus12 = spec.with_bus("bus12")
    edited = tmp_path / "spec.toml"
    edited.write_text(spec.path.read_text().replace("length = 300.0", "length = 300.0 ", 1))
    names = {corner_case(spec, corner), corner_case(bus12, corner), corner_case(spec, corner, sample=True),
             corner_case(spec_mod.load(edited), corner), corner_case(spec, spec.corner("hot-nominal"))}
    assert len(names) == 5, names
    assert corner_case(spec, corner).split("/")[1:] == ["bus4_met1_300um", NOMINAL]
    assert corner_case(bus12, corner).split("/")[1] == "bus12_met1_300um"


def test_publish_moves_latest_only_when_a_run_ends_well(tmp_path, monkeypatch):
    monkeypatch.setenv("PARTIVOLT_RUNS", str(tmp_path / "runs"))
    monkeypatch.setenv("PARTIVOLT_OUT", str(tmp_path / "out"))
    with workdirs.run("one"):
        (workdirs.stage_dir("c") / "a.txt").write_text("first")
        first = workdirs.publish("c")
    with workdirs.run("two"):
        (workdirs.stage_dir("c") / "a.txt").write_text("second, failed")     # never published
    assert workdirs.latest("c") == first and (first / "a.txt").read_text() == "first"
    with workdirs.run("three"):
        (workdirs.stage_dir("c") / "a.txt").write_text("third")
        third = workdirs.publish("c")
    assert workdirs.latest("c") == third and (first / "a.txt").read_text() == "first"
    assert not list((tmp_path / "out" / "c").glob(".*")), "a temporary name was left behind"


def test_run_prints_timing(two_runs):
    """The table names each line's own far-end edge, defines the patterns, states thresholds and the
    unit, shows the victim's push-out; progress with counts; each step's wall time; a verdict last."""
    _, results = two_runs
    _, out, _ = results[0]
    lines = out.splitlines()
    assert "     single      line 2 (victim) switches; lines 1, 3, 4 are quiet (inputs low, so held high)" in lines
    assert "     opposite    line 2 (victim) switches; lines 1, 3 switch against it; line 4 is quiet " \
           "(input low, so held high)" in lines
    assert re.search(r"delay: driver input at 50 % of VDD to far end at 50 %; slew: far end 20 % to 80 % "
                     r"\(thresholds of sky130_fd_sc_hd__tt_025C_1v80\.lib\).*Times in ps, glitch in mV", out)
    head = next(line for line in lines if line.lstrip().startswith("pattern ") and "far end" in line)
    for col in ("victim far end", "line", "role", "far end", "quantity", "full", "WR-TP", "error", "bound",
                "unit", "agree"):
        assert col in head
    # the victim's own far end falls when its input rises (an inverting driver): single, line 2
    victim = [l.split() for l in lines if re.match(r"\s*single\s+(falls|rises)\s+2\s+victim", l)]
    assert {(r[1], r[4], r[5]) for r in victim} >= {("falls", "falls", "delay"), ("rises", "rises", "delay")}
    aggressor = [l for l in lines if re.match(r"\s*opposite\s+falls\s+1\s+aggressor, against the victim\s+rises", l)]
    assert len(aggressor) == 2                       # line 1 rises while the victim falls: delay, slew
    push = re.findall(r"crosstalk, victim line 2 far end (falls|rises): ([\d.]+) ps with its neighbours quiet, "
                      r"([\d.]+) ps with both switching against it: push-out \+([\d.]+) ps", out)
    assert len(push) == 2 and all(abs(float(h) - float(q) - float(d)) < 0.02 for _, q, h, d in push)
    assert re.search(r"sweep \d+ \(at most \d+\)", out) and re.search(r"characterise: 5 of 5 arcs done", out)
    assert "corner 1 of 1" in out and "wall time of each step:" in out
    assert re.search(r"^\s+total\s+[\d.]+ s$", out, re.M)
    assert re.search(r"OpenSTA (max|min) analysis .* ps; SPICE .* ps", out) and " ns" not in out
    verdict = lines[-1]
    assert verdict.startswith(f"verdict {NOMINAL}: met: layout (Magic DRC 0, KLayout DRC 0, LVS match); "
                              "WR-TP against the full run 24 of 24 figures within bound")
    assert "Unmet: " in verdict and f"{NOMINAL}/kitref.NOR2_X1" not in verdict   # NOR2_X1 is not in the sample
    assert "wire.c.nom.line1.ground" in verdict and "Design: noise" in verdict
    assert "path inside its tables and limits with the max SPEF" in verdict and "limits no violation." in verdict
    assert re.search(r"path limits with the max SPEF \(OpenSTA report_check_types .* driver INV_X4\): driver u_drv2 "
                     r"\(INV_X4\) load [\d.]+ pF, max_capacitance 0\.32 pF; no violator", out)


def test_run_lists_its_plots_and_csv(two_runs):
    _, results = two_runs
    _, out, _ = results[0]
    wrote = [Path(line[len("wrote "):]) for line in out.splitlines() if line.startswith("wrote ")]
    names = {w.name for w in wrote}
    assert {"far_ends_single.png", "far_ends_opposite.png", "wrtp_per_line.csv", f"partivolt_{NOMINAL}.lib",
            "bus_path.v", "bus_path.sdc", "bus_path_max.spef", "bus_path_min.spef"} <= names
    for w in wrote:
        if w.suffix == ".png":
            assert w.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and w.stat().st_size > 10_000
    table = pd.read_csv(next(w for w in wrote if w.name == "wrtp_per_line.csv"))
    assert list(table.columns) == ["pattern", "victim far end", "line", "role", "far end", "quantity", "full",
                                   "WR-TP", "error", "bound", "unit", "agree"]
    assert set(table.unit) == {"ps", "mV"} and set(table.agree) == {"yes"}


def test_a_failed_run_leaves_earlier_results(two_runs, tmp_path):
    """A run that fails after it began (a supply too low for the drive measure) publishes nothing."""
    root, _ = two_runs
    before = snapshot(root / "out")
    low = tmp_path / "spec.toml"
    text = spec_mod.DEFAULT_SPEC.read_text()
    low.write_text(text.replace("vdd = 1.80\n", "vdd = 0.6\n", 1))
    p = subprocess.run(CLI + ["run", "--sample", "--spec", str(low)], env=_env(root), capture_output=True, text=True)
    assert p.returncode == 4, p.stderr
    err = p.stderr.strip().splitlines()
    assert err[0].startswith("ngspice failed on ") and "drive.sp" in err[0]
    assert re.fullmatch(r"nothing published; the partial run folder is \S+", err[1])
    assert Path(err[1].split()[-1]).is_dir()
    assert snapshot(root / "out") == before


# --- interrupts ---------------------------------------------------------------------------------------

def _children_in(folder):
    """Pids of live processes whose working folder lies inside `folder`."""
    pids = []
    for d in Path("/proc").iterdir():
        if d.name.isdigit():
            try:
                if str(Path(os.readlink(d / "cwd"))).startswith(str(folder)):
                    pids.append(int(d.name))
            except OSError:
                pass
    return pids


def test_ctrl_c_stops_every_child_and_publishes_nothing(two_runs):
    root, _ = two_runs
    before = snapshot(root / "out")
    p = _start(["run", "--sample"], _env(root))
    folder = None
    for line in p.stdout:                      # wait until the WR-TP runs have started
        if line.startswith("run folder "):
            folder = Path(line.split()[-1])
        if "full coupled run and WR-TP" in line:
            break
    assert folder is not None
    for _ in range(200):                       # until an ngspice child is alive in the run folder
        if _children_in(folder):
            break
        time.sleep(0.05)
    assert _children_in(folder), "no child process seen to interrupt"
    p.send_signal(signal.SIGINT)
    out, err = p.communicate()
    assert p.returncode == 130, err
    assert "Traceback" not in err + out
    (line,) = err.strip().splitlines()
    m = re.fullmatch(r"interrupted \(SIGINT\): stopped (\d+) ngspice(, .*)?; nothing published; "
                     r"the partial run folder is (\S+)", line)
    assert m and int(m.group(1)) >= 1 and Path(m.group(3)) == folder and folder.is_dir(), line
    assert not _children_in(folder), "a child outlived the interrupt"
    assert snapshot(root / "out") == before


def test_stop_all_kills_a_live_child_and_refuses_new_ones():
    import threading
    from partivolt import procs
    from partivolt.errors import Interrupted
    procs.reset()
    caught = []

    def child():
        try:
            procs.run([sys.executable, "-c", "import time; time.sleep(600)"])
        except Interrupted as e:
            caught.append(e)
    t = threading.Thread(target=child)
    t.start()
    for _ in range(200):
        if procs.live_count():
            break
        time.sleep(0.05)
    assert procs.stop_all() == {Path(sys.executable).name: 1}
    t.join(30)
    assert not t.is_alive() and len(caught) == 1
    with pytest.raises(Interrupted, match="not started"):
        procs.run(["true"])
    procs.reset()
    assert procs.run(["true"]).returncode == 0


# --- bad input: one line, its exit code, no work, nothing lost -------------------------------------------

def _edit(old, new):
    def make(tmp):
        text = spec_mod.DEFAULT_SPEC.read_text()
        assert old in text, old
        f = tmp / "spec.toml"
        f.write_text(text.replace(old, new, 1))
        return ["--spec", str(f)], {}
    return make


def _env_only(**env):
    return lambda tmp: ([], env)


def _path_without(*keep):
    """PATH with a folder holding only the tools of `keep` (the interpreter runs by its full path)."""
    def make(tmp):
        import shutil
        bin_ = tmp / "bin"
        bin_.mkdir()
        for tool in keep:
            (bin_ / tool).symlink_to(shutil.which(tool))
        return [], {"PATH": str(bin_)}
    return make


def _file_in_path(var):
    def make(tmp):
        (tmp / "plain_file").write_text("not a folder")
        return [], {var: str(tmp / "plain_file" / "sub")}
    return make


BUS = 'lines = 4\nlayer = "met1"\nlength = 300.0                 # um\nsegments = 10'
SWEEP_VDD = "vdd = { from = 1.40, to = 1.95, step = 0.05 }"
SWEEP_T = "temperature = { from = -40.0, to = 125.0, step = 15.0 }"
BAD_INPUTS = {
    # name: (command, make(tmp) -> (extra argv, env), exit code, message)
    "toml_syntax": ("run", _edit("lines = 4\n", "lines = = 4\n"), 2,
                    r"spec\.toml: line \d+, column \d+: TOML syntax error: Invalid value"),
    "lines_0": ("run", _edit(BUS, BUS.replace("lines = 4", "lines = 0")), 2,
                r"spec\.toml: \[bus\] lines = 0: must be a whole number >= 2"),
    "lines_1": ("run", _edit(BUS, BUS.replace("lines = 4", "lines = 1")), 2,
                r"spec\.toml: \[bus\] lines = 1: must be a whole number >= 2"),
    "length_negative": ("run", _edit(BUS, BUS.replace("length = 300.0", "length = -5")), 2,
                        r"spec\.toml: \[bus\] length = -5: must be above 0 um"),
    "segments_0": ("run", _edit(BUS, BUS.replace("segments = 10", "segments = 0")), 2,
                   r"spec\.toml: \[bus\] segments = 0: must be a whole number >= 1"),
    "bus12_segments_0": ("run", _edit("segments = 10\nvictim = 6", "segments = 0\nvictim = 6"), 2,
                         r"spec\.toml: \[buses\.bus12\] segments = 0: must be a whole number >= 1"),
    "vdd_negative": ("run", _edit("vdd = 1.80\n", "vdd = -1.8\n"), 2,
                     r"spec\.toml: \[corners\.tt_025C_1v80\] vdd = -1\.8: must be above 0 V"),
    # the supply and temperature bounds (spec.SUPPLY_MAX, spec.TEMPERATURE_RANGE), each just past it
    "vdd_above_max": ("run", _edit("vdd = 1.80\n", "vdd = 1.9501\n"), 2,
                      r"spec\.toml: \[corners\.tt_025C_1v80\] vdd = 1\.9501: must be at most 1\.95 V, the kit's "
                      r"highest supply for its 1\.8 V devices"),
    "temperature_above_max": ("run", _edit("temperature = 25.0\n", "temperature = 125.01\n"), 2,
                              r"spec\.toml: \[corners\.tt_025C_1v80\] temperature = 125\.01: must be from -40 to "
                              r"125 C, the specification's range"),
    "temperature_below_min": ("run", _edit("temperature = 25.0\n", "temperature = -40.01\n"), 2,
                              r"spec\.toml: \[corners\.tt_025C_1v80\] temperature = -40\.01: must be from -40 to "
                              r"125 C, the specification's range"),
    "sweep_vdd_above_max": ("run", _edit(SWEEP_VDD, "vdd = { from = 1.40, to = 1.9501, step = 0.0001 }"), 2,
                            r"spec\.toml: \[sweep\]: vdd to 1\.9501 V: must be at most 1\.95 V"),
    "sweep_temperature_above_max": ("run", _edit(SWEEP_T, "temperature = { from = -40.0, to = 125.01, step = 0.01 }"), 2,
                                    r"spec\.toml: \[sweep\]: temperature to 125\.01 C: must be from -40 to 125 C"),
    "sweep_temperature_below_min": ("run", _edit(SWEEP_T, "temperature = { from = -40.01, to = 125.0, step = 0.01 }"), 2,
                                    r"spec\.toml: \[sweep\]: temperature from -40\.01 C: must be from -40 to 125 C"),
    "at_vdd_above_max": ("sweep", lambda tmp: (["--at", "1.9501,25"], {}), 2,
                         r"--at '1\.9501,25': vdd = 1\.9501: must be at most 1\.95 V"),
    "at_temperature_above_max": ("sweep", lambda tmp: (["--at", "1.8,125.01"], {}), 2,
                                 r"--at '1\.8,125\.01': temperature = 125\.01: must be from -40 to 125 C"),
    "at_temperature_below_min": ("sweep", lambda tmp: (["--at", "1.8,-40.01"], {}), 2,
                                 r"--at '1\.8,-40\.01': temperature = -40\.01: must be from -40 to 125 C"),
    "temperature_nan": ("run", _edit("temperature = 25.0\n", "temperature = nan\n"), 2,
                        r"spec\.toml: \[corners\.tt_025C_1v80\] temperature = nan: must be from -40 to 125 C"),
    "temperature_missing": ("run", _edit("temperature = 25.0\n", ""), 2,
                            r"spec\.toml: \[corners\.tt_025C_1v80\]: missing temperature"),
    "temperature_text": ("run", _edit("temperature = 25.0\n", 'temperature = "warm"\n'), 2,
                         r"spec\.toml: \[corners\.tt_025C_1v80\] temperature = 'warm': must be a number in C"),
    "section_unknown": ("run", _edit('section = "tt" ', 'section = "zz" '), 2,
                        r"spec\.toml: \[corners\.tt_025C_1v80\] section = 'zz': not a section of sky130A's "
                        r"sky130\.lib\.spice \(it has tt, sf, ff, ss, fs"),
    "rc_corner_unknown": ("run", _edit('rc_corner = "nom"', 'rc_corner = "typ"'), 2,
                          r"\[corners\.tt_025C_1v80\] rc_corner = 'typ': not one of min, nom, max"),
    "liberty_unknown": ("run", _edit('"sky130_fd_sc_hd__tt_025C_1v80.lib"', '"sky130_fd_sc_hd__tt_999C.lib"'), 2,
                        r"reference_liberty = 'sky130_fd_sc_hd__tt_999C\.lib': no such Liberty in"),
    "slews_not_increasing": ("run", _edit("slews = [0.01, 0.02,", "slews = [0.02, 0.01,"), 2,
                             r"\[characterisation\] slews: must be strictly increasing \(0\.02 then 0\.01\)"),
    "derate_swapped": ("run", _edit("early = 0.95\nlate = 1.05", "early = 1.05\nlate = 0.95"), 2,
                       r"\[derate\]: early 1\.05 and late 0\.95 must satisfy early <= 1 <= late"),
    "spec_missing": ("run", lambda tmp: (["--spec", str(tmp / "none.toml")], {}), 2, r"no spec file at .*none\.toml"),
    "corner_unknown": ("run", lambda tmp: (["--corner", "warm"], {}), 2, r"unknown corner 'warm'"),
    "kit_unknown": ("run", lambda tmp: (["--kit", "nokit"], {}), 3, r"nokit: nokit \(no folder .*\)"),
    "tools_missing": ("run", _path_without("ngspice", "sta"), 7,
                      r"missing tool: magic, klayout, netgen, openroad, yosys not on PATH \(partivolt run needs them\)"),
    "kit_no_tools": ("kit", _path_without(), 7,
                     r"missing tool: ngspice, magic, klayout, netgen, openroad, sta, yosys not on PATH"),
    "sweep_no_ngspice": ("sweep", _path_without(), 7, r"missing tool: ngspice not on PATH"),
    "out_not_writable": ("run", _file_in_path("PARTIVOLT_OUT"), 8,
                         r"output folder .*plain_file/sub is not writable \(a file stands in its path\): "
                         r"give a writable one with PARTIVOLT_OUT"),
    "runs_not_writable": ("run", _file_in_path("PARTIVOLT_RUNS"), 8,
                          r"run folder .*plain_file/sub is not writable"),
    "out_read_only_fs": ("run", _env_only(PARTIVOLT_OUT="/proc/partivolt-out"), 8,
                         r"output folder /proc/partivolt-out is not writable"),
    "jobs_abc": ("run", _env_only(PARTIVOLT_JOBS="abc"), 9,
                 r"PARTIVOLT_JOBS='abc' is not a positive whole number"),
    "jobs_0": ("run", _env_only(PARTIVOLT_JOBS="0"), 9, r"PARTIVOLT_JOBS='0' is not a positive whole number"),
    "option_unknown": ("run", lambda tmp: (["--bogus"], {}), 9,
                       r"partivolt: unrecognized arguments: --bogus \(see partivolt --help\)"),
}


@pytest.fixture
def earlier(tmp_path):
    """Roots holding an earlier good run's results (an output folder with a latest link)."""
    root = tmp_path / "roots"
    good = root / "out" / "spec-000000" / "bus4_met1_300um" / NOMINAL / "20261216-000000-run-1-x"
    good.mkdir(parents=True)
    (good / f"partivolt_{NOMINAL}.lib").write_text("library (earlier) { }\n")
    (good.parent / "latest").symlink_to(good.name)
    (root / "runs").mkdir()
    return root


@pytest.mark.parametrize("case", sorted(BAD_INPUTS))
def test_bad_input_is_refused_before_any_work(case, earlier, tmp_path):
    command, make, code, message = BAD_INPUTS[case]
    argv, env = make(tmp_path)
    before = snapshot(earlier / "out")
    p = subprocess.run(CLI + [command, *argv], env=_env(earlier, **env), capture_output=True, text=True)
    lines = p.stderr.strip().splitlines()
    caught = p.returncode == code and len(lines) == 1 and re.search(message, lines[0]) is not None
    check_past_limit(f"input.{case}", caught, f"exit {p.returncode}: {p.stderr.strip()!r}",
                     f"exit {code}, one line matching {message!r}")
    assert "Traceback" not in p.stderr + p.stdout
    assert not any((earlier / "runs").iterdir()), "a refused run began work (a run folder was made)"
    assert snapshot(earlier / "out") == before
    assert "== " not in p.stdout                # no step started


# --- the supply and temperature bounds: the values on them are taken ---------------------------------

def _prepared(spec_file, tmp_path, monkeypatch):
    """What `partivolt run --spec <spec_file>` checks before its first step (cli.prepare): the spec."""
    from partivolt import cli
    monkeypatch.setenv("PARTIVOLT_RUNS", str(tmp_path / "runs"))
    monkeypatch.setenv("PARTIVOLT_OUT", str(tmp_path / "out"))
    spec, _, _ = cli.prepare(cli.build_parser().parse_args(["run", "--spec", str(spec_file)]), "run")
    return spec


@pytest.mark.parametrize("field, value", [("vdd", 1.95), ("temperature", -40.0), ("temperature", 125.0)])
def test_a_corner_on_a_bound_is_taken(field, value, tmp_path, monkeypatch):
    """The other side of vdd_above_max, temperature_above_max and temperature_below_min: the bound itself."""
    f = tmp_path / "spec.toml"
    f.write_text(_set_field(spec_mod.DEFAULT_SPEC.read_text(), f"corners.{NOMINAL}", field, value))
    assert getattr(_prepared(f, tmp_path, monkeypatch).corner(NOMINAL), field) == value


def test_the_sweep_box_and_at_points_on_the_bounds_are_taken():
    """The other side of the [sweep] and --at refusals: the repo's sweep box is the bounds' box, and
    --at takes its corners."""
    from partivolt import cli
    from partivolt.sweep import model
    spec = spec_mod.load()
    vdd, temps = spec.sweep_grid()
    assert vdd[-1] == spec_mod.SUPPLY_MAX and (temps[0], temps[-1]) == spec_mod.TEMPERATURE_RANGE
    assert (model.T_MIN, model.T_MAX) == spec_mod.TEMPERATURE_RANGE
    for text, point in (("1.95,-40", (1.95, -40.0)), ("1.95,125", (1.95, 125.0))):
        assert cli._point(text) == point


def test_the_supply_bound_is_the_kits_for_its_1v8_devices(kit):
    """SUPPLY_MAX is the highest supply at which the kit characterises its cells (nom_voltage of its
    sky130_fd_sc_hd Liberty files), and every device of our cells is one of the 1.8 V devices."""
    from partivolt.char.cells import CELLS, MODELS
    assert all("_01v8" in m for m in MODELS)
    assert {d.model for c in CELLS.values() for d in c.devices} <= set(MODELS)
    libs = sorted(p.name for p in (kit.root / "libs.ref/sky130_fd_sc_hd/lib").glob("*.lib"))
    volts = {name: float(kit.liberty_header(name).group["nom_voltage"]) for name in libs}
    assert len(volts) >= 2 and max(volts.values()) == spec_mod.SUPPLY_MAX, volts


# --- case c-specrange-1 (issue 33): each edit of spec.toml refused, each keep taken ---------------------

SPECRANGE_CASE = spec_mod.REPO_DIR.parent / "shared" / "cases" / "c-specrange-1" / "case.toml"


def _toml_literal(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    import json
    return json.dumps(value)


def _set_field(text, table, field, value):
    """The spec's text with `field` of [table] set to `value`; the table and the field must be there."""
    import tomllib
    lines = text.splitlines(keepends=True)
    heads = [i for i, line in enumerate(lines) if line.strip() == f"[{table}]"]
    assert len(heads) == 1, f"no table [{table}] in the spec"
    for i in range(heads[0] + 1, len(lines)):
        if lines[i].lstrip().startswith("["):
            break
        m = re.match(rf"(\s*{re.escape(field)}\s*=\s*)[^#\n]*?(\s*(?:#.*)?\n?)$", lines[i])
        if m:
            lines[i] = m.group(1) + _toml_literal(value) + m.group(2)
            out = "".join(lines)
            got = tomllib.loads(out)
            for part in table.split("."):
                got = got[part]
            assert got[field] == value, (table, field, got[field], value)
            return out
    raise AssertionError(f"no field {field} in [{table}] of the spec")


def _specrange_rows(kind):
    import tomllib
    assert SPECRANGE_CASE.is_file(), f"case c-specrange-1 is missing: no {SPECRANGE_CASE}"
    rows = tomllib.loads(SPECRANGE_CASE.read_text()).get(kind, [])
    assert rows, f"{SPECRANGE_CASE.name} has no [[{kind}]] row"
    return rows


def test_case_specrange_edits_are_refused(tmp_path):
    for k, row in enumerate(_specrange_rows("edit")):
        folder = tmp_path / f"edit{k}"
        folder.mkdir()
        f = folder / "spec.toml"
        f.write_text(_set_field(spec_mod.DEFAULT_SPEC.read_text(), row["table"], row["field"], row["value"]))
        p = subprocess.run(CLI + ["run", "--spec", str(f)], env=_env(folder), capture_output=True, text=True)
        lines = p.stderr.strip().splitlines()
        named = len(lines) == 1 and str(f) in lines[0] and f"[{row['table']}] {row['field']} = " in lines[0]
        check_past_limit(f"case.c-specrange-1.{row['table']}.{row['field']}", p.returncode == 2 and named,
                         f"exit {p.returncode}: {p.stderr.strip()!r}",
                         f"exit 2, one line naming {f.name} and [{row['table']}] {row['field']}")
        assert "Traceback" not in p.stderr + p.stdout and "run folder" not in p.stdout
        assert not (folder / "runs").exists() or not any((folder / "runs").iterdir()), "a run folder was made"


def test_case_specrange_keeps_are_taken(tmp_path, monkeypatch):
    """A kept value passes every check the run makes before its first step; the run itself is not started."""
    for k, row in enumerate(_specrange_rows("keep")):
        f = tmp_path / f"keep{k}.toml"
        f.write_text(_set_field(spec_mod.DEFAULT_SPEC.read_text(), row["table"], row["field"], row["value"]))
        spec = _prepared(f, tmp_path, monkeypatch)
        kind, _, name = row["table"].partition(".")
        if kind == "corners":
            assert getattr(spec.corner(name), row["field"]) == row["value"]


def test_every_exit_code_is_documented():
    from partivolt import errors
    from partivolt.job import FigureNotMet
    readme = (spec_mod.REPO_DIR / "README.md").read_text()
    kinds = [errors.SpecError, errors.NoKit, errors.SimulationError, errors.ConvergenceError, errors.ToolError,
             errors.MissingTool, errors.NotWritable, errors.UsageError, FigureNotMet]
    codes = [k.exit_code for k in kinds]
    assert len(set(codes)) == len(codes) and 1 not in codes and 130 not in codes
    for c in codes + [130]:
        assert re.search(rf"^\| {c} \|", readme, re.M), f"exit code {c} is not in README's table"

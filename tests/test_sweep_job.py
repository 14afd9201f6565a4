"""`partivolt sweep` end to end on CI's sample, and the two lengths justified by the wire's share.

The sweep and model tests (test_sweep_run.py, test_sweep_model.py) judge the pieces; here the
command runs them in order on one driver and the sample box, writes every file and the report, and
flags extrapolated answers (a supply below the swept box; not -40 or 125 C, nor the box's 1.95 V)."""
import json
import re

import pandas as pd
import pytest

from partivolt import cli
from partivolt.sweep import job, path as sweep_path, report, run
from partivolt.unmet import check_figure


@pytest.fixture(scope="module")
def shares(kit, spec, nominal, tmp_path_factory):
    """The wire's share of every path of the spec at the nominal point."""
    return run.wire_shares(kit, spec, sweep_path.paths(spec), tmp_path_factory.mktemp("share"),
                           nominal.vdd, nominal.temperature)


@pytest.mark.parametrize("driver", ["INV_X1", "INV_X4"])
@pytest.mark.parametrize("length", ["cell", "wire"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_length_is_what_its_name_says(shares, driver, length, edge):
    """The cell-dominated length: wire share below CELL_DOMINATED_SHARE; the wire-dominated one:
    above WIRE_DOMINATED_SHARE (1 - D(R = 0) / D at the nominal supply and temperature)."""
    r = shares[(shares.driver == driver) & (shares.length_name == length) & (shares.edge == edge)].iloc[0]
    if length == "cell":
        ok, bound = r.share < sweep_path.CELL_DOMINATED_SHARE, f"< {sweep_path.CELL_DOMINATED_SHARE}"
    else:
        ok, bound = r.share > sweep_path.WIRE_DOMINATED_SHARE, f"> {sweep_path.WIRE_DOMINATED_SHARE}"
    check_figure(f"sweep.{driver}.{length}.{edge}.wire_share", ok,
                 f"{r.share:.3f} at {r.length_um:g} um (delay {r.delay_ns:.4f} ns, {r.delay_no_r_ns:.4f} ns "
                 "with the line's R x 1e-4)", bound)


def test_wire_share_of_a_lumped_line_is_zero(kit, spec, nominal, tmp_path):
    """The share's own check: the R = 0 twin against itself gives 0, and a longer line a larger share."""
    from dataclasses import replace
    p = sweep_path.paths(spec, drivers=["INV_X4"])
    twin = [replace(x, r_scale=sweep_path.R_FREE_SCALE) for x in p]
    s = run.wire_shares(kit, spec, twin, tmp_path, nominal.vdd, nominal.temperature)
    assert s.share.abs().max() < 1e-3
    real = run.wire_shares(kit, spec, p, tmp_path / "real", nominal.vdd, nominal.temperature)
    by = real.set_index(["length_name", "edge"]).share
    assert all(by[("wire", e)] > by[("cell", e)] for e in ("rise", "fall"))


def test_command_on_the_sample_writes_everything(spec, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PARTIVOLT_OUT", str(tmp_path / "out"))
    monkeypatch.setattr(report, "REPORT", tmp_path / "reports" / "supply-temperature.md")
    (tmp_path / "reports").mkdir()
    rc = cli.main(["sweep", "--sample", "--driver", "INV_X4", "--report",
                   "--at", "1.8,-40", "--at", "1.8,125", "--at", "1.39,25", "--at", "1.95,25"])
    assert rc in (0, None)
    out = job.latest_dir(spec, spec.sweep["section"], sample=True)
    for name in ("sweep.csv", "wire_share.csv", "heldout.csv", "heldout_direct.csv", "crossovers.csv",
                 "flattest.csv", "at.csv", "study.json"):
        assert (out / name).is_file(), name
    assert len(list((out / "plots").glob("*.png"))) >= 4
    at = pd.read_csv(out / "at.csv")
    flagged = {(round(r.vdd, 3), r.temperature): bool(r.extrapolated) for r in at.itertuples()}
    # past -40 C, 125 C or 1.95 V --at is refused (tests/test_runs.py); the model's own flags there:
    # tests/test_sweep_model.py::test_extrapolated_flags
    assert flagged == {(1.8, -40.0): False, (1.8, 125.0): False, (1.39, 25.0): True, (1.95, 25.0): False}
    printed = capsys.readouterr().out
    # a line a path as it ends, every extrapolated answer marked, the crossovers printed
    assert re.findall(r"^  path (\d) of 2 done: INV_X4-(?:cell|wire) \(\d+ um\), \d+ rows in", printed, re.M) \
        == ["1", "2"], printed
    assert printed.count("  extrapolated") == int(at.extrapolated.sum()) and "crossover temperature" in printed
    held = pd.read_csv(out / "heldout.csv")
    assert len(held) == 2 * 2 * 2 and held.ok.all()        # 2 lengths x 2 edges x delay, slew
    assert json.loads((out / "study.json").read_text())["held_out_points"] == spec.sweep["sample"]["held_out_points"]
    text = report.REPORT.read_text()
    assert "| INV_X4 | wire | 7000 |" in text and "confirmed by direct runs" in text
    assert (report.REPORT.parent / "supply-temperature").is_dir()


# refusals of bad input before any simulation: tests/test_sweep_run.py (test_cli_refuses_before_simulating)

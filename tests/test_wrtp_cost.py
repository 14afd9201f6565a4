"""The cost target of two-level WR-TP (issue 8, item 4), recorded from the benchmark's measurement.

The benchmark (scripts/bench_wrtp.py: the full run and each update side by side in one script run,
N = 4, 12, 24, 48) takes about 25 minutes and is not a CI job; its measured walls are committed in
reports/wrtp-cost.csv (written with reports/wrtp.md's section "Cost against the full run"). This
records the target's figures from that file, so that a target not met stays on the unmet list that CI
prints; it does not re-measure."""
import csv

import pytest

from partivolt import REPO_DIR, acceptance
from partivolt.unmet import check_figure

COST = REPO_DIR / "reports" / "wrtp-cost.csv"


def _rows():
    with COST.open() as f:
        return {(int(r["lines"]), r["pattern"], r["update"]): r for r in csv.DictReader(f)}


@pytest.mark.parametrize("lines", sorted(acceptance.TWO_LEVEL_SPEEDUP))
@pytest.mark.parametrize("pattern", ["single", "opposite"])
def test_two_level_speedup_over_the_full_run(lines, pattern):
    r = _rows()[(lines, pattern, "twolevel")]
    assert r["converged"] == "True" and int(r["sweeps"]) <= acceptance.TWO_LEVEL_SWEEPS
    ratio = float(r["full_s"]) / float(r["wrtp_s"])
    target = acceptance.TWO_LEVEL_SPEEDUP[lines]
    check_figure(f"wrtp.cost.n{lines}.{pattern}.speedup", ratio >= target if target > 1 else ratio > target,
                 f"full run {float(r['full_s']):.1f} s / two-level {float(r['wrtp_s']):.1f} s = {ratio:.2f} "
                 f"(measured by scripts/bench_wrtp.py, reports/wrtp-cost.csv)",
                 f"{'>=' if target > 1 else '>'} {target:g}")


def test_the_cost_file_holds_every_size_of_the_benchmark():
    rows = _rows()
    assert {n for n, _, u in rows if u == "twolevel"} == {4, 12, 24, 48}
    assert all(float(r["full_s"]) > 0 and float(r["wrtp_s"]) > 0 for r in rows.values())

"""Refresh the committed fixtures of issue 11 (tests/cases/fd_<geometry>.sub and fd_summary.json):
the fitted Foster networks of CI's sample geometries and their tables' summary, not the tables.
tests/test_fd_step.py compares a fresh study with them.

    .venv/bin/python scripts/fd_fixtures.py
"""
import json
import tempfile
from pathlib import Path

from partivolt import REPO_DIR
from partivolt.fd import foster, study
from partivolt.kit import Kit

SAMPLE = ("met5_10um", "met1_min")
CASES = REPO_DIR / "tests" / "cases"


def main():
    kit = Kit()
    summary = {}
    with tempfile.TemporaryDirectory() as tmp:
        for name in SAMPLE:
            res = study.analyse(kit, name, Path(tmp) / name)
            foster.write_subckt(res.net, CASES / f"fd_{name}.sub", name)
            s = study.summary(res)
            summary[name] = {"table": s["table"], "f_r10_ghz": s["f_r10_ghz"], "sections": len(res.net.sections),
                             "fit_error": s["fit_error"], "c_pf_per_m": s["c_pf_per_m"]}
    (CASES / "fd_summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"wrote {', '.join(f'fd_{n}.sub' for n in SAMPLE)} and fd_summary.json in {CASES}")


if __name__ == "__main__":
    main()

"""Issue 11, items 5 and 6: the Foster network's step response against the tabulated one, on CI's
sample of geometries (met5_10um, a real skin effect; met1_min, none), the FFT way against an exact
reference, the model with no skin effect that must fail where the effect is real, a planted writer
fault, and the study's files and committed fixtures (tests/cases/fd_*.sub, fd_summary.json)."""
import json
from pathlib import Path

import numpy as np
import pytest

from partivolt.acceptance import FD_FIT_REL, FD_STEP_REF_REL, FD_STEP_REL
from partivolt.fd import step, study
from partivolt.fd.foster import RLFoster
from partivolt.unmet import check_figure, check_past_limit

SAMPLE = ("met5_10um", "met1_min")
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def results(kit, tmp_path_factory):
    root = tmp_path_factory.mktemp("fd")
    return {g: study.analyse(kit, g, root / g, log=lambda s: None) for g in SAMPLE}


# --- the FFT way against an exact reference -------------------------------------------------------------

NET = RLFoster(2000.0, 3.0e-7, [(3000.0, 2.0e-7), (9000.0, 6.0e-8)])     # ohm/m, H/m
F_TABLE = np.concatenate([[0.0], np.logspace(3, 12, 91)])


def test_fft_step_matches_the_exact_ramp_response():
    c = step.Circuit(kind="lumped", length_m=2e-3, rs=25.0, c_load=0.3e-12, rise=step.EDGE, window=200e-12)
    r, l = step.tabulate(NET, F_TABLE)
    t, v = step.response_from_table(c, step.table_z(F_TABLE, r, l))
    err = float(np.max(np.abs(v - step.exact_lumped(c, NET, t))))
    check_figure("fd.step.fft_vs_exact", err <= FD_STEP_REF_REL, f"{100 * err:.4f} %", f"{100 * FD_STEP_REF_REL:g} %")
    # past the limit: a window too short for the circuit to settle, so the previous period's edge wraps in
    short = step.Circuit(kind="lumped", length_m=2e-3, rs=25.0, c_load=0.3e-12, rise=step.EDGE, window=12e-12)
    t, v = step.response_from_table(short, step.table_z(F_TABLE, r, l))
    err = float(np.max(np.abs(v - step.exact_lumped(short, NET, t))))
    check_past_limit("fd.step.fft_vs_exact.window_short", err > FD_STEP_REF_REL, f"{100 * err:.2f} %",
                     f"{100 * FD_STEP_REF_REL:g} %")


def test_table_extrapolation_follows_the_skin_asymptote():
    r, l = step.tabulate(NET, F_TABLE)
    z = step.table_z(F_TABLE, r, l)
    top = F_TABLE[-1]
    assert z(4 * top).real == pytest.approx(2 * r[-1], rel=1e-12)      # R ~ sqrt(f) past the table
    assert (z(4 * top).imag / (2 * np.pi * 4 * top)) == pytest.approx(l[-1], rel=1e-12)
    assert z(0.0).real == pytest.approx(r[0]) and z(10.0).real == pytest.approx(r[0])


# --- the sample geometries ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", SAMPLE)
def test_network_meets_every_figure(results, name):
    for fid, (ok, measured, bound) in results[name].verdicts().items():
        check_figure(f"fd.{name}.{fid}", ok, measured, bound)


def test_no_skin_model_fails_where_the_effect_is_real(results):
    """The specification's 5 % must discriminate: on met5_10um the far end of the line without skin effect is
    outside it; on the lumped network alone it is not (the issue's warning), nor on met1_min."""
    e = results["met5_10um"].steps
    check_past_limit("fd.met5_10um.step.line.no_skin", e["line"]["no_skin"] > FD_STEP_REL,
                     f"{100 * e['line']['no_skin']:.2f} %", f"{100 * FD_STEP_REL:g} %")
    assert e["lumped"]["no_skin"] <= FD_STEP_REL
    for kind, x in results["met1_min"].steps.items():
        check_figure(f"fd.met1_min.step.{kind}.no_skin", x["no_skin"] <= FD_STEP_REL, f"{100 * x['no_skin']:.3f} %",
                     f"{100 * FD_STEP_REL:g} %")
    r = results["met1_min"]
    rise = r.table.r[r.table.f == 1e11][0] / r.table.r[0] - 1
    assert rise < 0.001 and r.f_rise10 is None        # no skin effect worth modelling below 1 THz


FD_IN_COPY = """
import json, sys
from pathlib import Path
from partivolt import spec as spec_mod
from partivolt.fd import study
from partivolt.kit import Kit
geometry, out = sys.argv[1], Path(sys.argv[2])
r = study.analyse(Kit(spec_mod.load().kit), geometry, out, log=lambda s: None)
print(json.dumps({k: [bool(ok), str(m), str(b)] for k, (ok, m, b) in r.verdicts().items()}))
"""


def test_planted_writer_fault_is_caught(results, tmp_path):
    """tests/faults/fd_writer_nh.patch: the subcircuit writer writes every inductance in nH with no unit
    suffix (a units slip). The geometry's whole analysis in a copy of the code (tests/patched.py): the
    network's step response on the line leaves its bound, where the clean analysis meets it; the fit
    and its checks are the clean run's."""
    import patched
    name, geometry = "fd_writer_nh.patch", "met5_10um"
    patched.names(name, f"fd.{geometry}.step.line.network")
    copy = patched.copy_with(name, tmp_path / "copy")
    got = patched.run_in(copy, FD_IN_COPY, geometry, tmp_path / "run")
    clean = results[geometry].verdicts()
    assert set(got) == set(clean), sorted(got)
    for k in ("fit", "lemma1", "elements", "passive"):
        assert got[k][0] == clean[k][0] and got[k][1] == str(clean[k][1]), (k, got[k], clean[k])
    ok, measured, bound = got["step.line.network"]
    assert clean["step.line.network"][0]
    check_past_limit(f"fd.{geometry}.step.line.network.writer_nh", not ok,
                     f"{measured}; clean: {clean['step.line.network'][1]}", bound)


# --- the study's files and the committed fixtures ----------------------------------------------------------

def _sub_elements(text):
    """{element name: value} of a Foster .sub."""
    out = {}
    for line in text.splitlines():
        w = line.split()
        if len(w) == 4 and w[0][0] in "RLC" and not line.startswith("*"):
            out[w[0]] = float(w[3])
    return out


@pytest.mark.parametrize("name", SAMPLE)
def test_fit_agrees_with_the_committed_network(results, name):
    """A fresh fit against tests/cases/fd_<name>.sub: Z(j w) within the fit bound over the table."""
    committed = _sub_elements((CASES / f"fd_{name}.sub").read_text())
    n = sum(1 for k in committed if k[0] == "R" and k[1:].isdigit() and k != "R0")
    net = RLFoster(committed.get("R0", 0.0), committed.get("L0", 0.0),
                   [(committed[f"R{k}"], committed[f"L{k}"]) for k in range(1, n + 1)])
    fresh = results[name].net
    s = 2j * np.pi * results[name].table.f
    err = float(np.max(np.abs(fresh.z(s) - net.z(s)) / np.abs(fresh.z(s))))
    check_figure(f"fd.{name}.committed_network", err <= FD_FIT_REL, f"{100 * err:.3f} %", f"{100 * FD_FIT_REL:g} %")
    summary = json.loads((CASES / "fd_summary.json").read_text())[name]
    for tag, row in summary["table"].items():
        f = 0.0 if tag == "dc" else float(tag[:-3]) * 1e9
        r, l = results[name].table.at(f)
        assert r == pytest.approx(row["r_ohm_per_m"], rel=1e-3) and 1e9 * l == pytest.approx(row["l_nh_per_m"], rel=1e-3)
    assert summary["sections"] == len(fresh.sections)


def test_cli_fd_writes_everything_and_refuses_a_bad_geometry(tmp_path, monkeypatch, capsys):
    from partivolt import cli, workdirs
    monkeypatch.setenv("PARTIVOLT_RUNS", str(tmp_path / "runs"))
    monkeypatch.setenv("PARTIVOLT_OUT", str(tmp_path / "out"))
    assert cli.main(["fd", "--geometry", "met9_3um"]) == 2
    err = capsys.readouterr().err.strip()
    assert err.startswith("--geometry 'met9_3um': give one of met1_min") and "\n" not in err
    assert not (tmp_path / "runs").exists()
    assert cli.main(["fd", "--geometry", "met1_min"]) == 0
    out = capsys.readouterr().out
    wrote = [Path(x.split()[-1]) for x in out.splitlines() if x.startswith("wrote ")]
    names = {w.name for w in wrote}
    assert {"table.csv", "met1_min.sub", "fit.json", "fit.png", "step.png"} <= names, names
    assert all(w.is_file() for w in wrote)
    assert json.loads(next(w for w in wrote if w.name == "fit.json").read_text())["lemma1"] is True


def test_report_states_each_geometry(results, tmp_path):
    from partivolt.fd import report
    text = report.write(list(results.values()), {}, path=tmp_path / "fd-wires.md").read_text()
    row = next(x for x in text.splitlines() if x.startswith("| met5_10um | line |"))
    e = results["met5_10um"].steps["line"]
    assert f"| {100 * e['network']:.3f} % | {100 * e['no_skin']:.2f} % (fails) |" in row
    fit_row = next(x for x in text.splitlines() if x.startswith("| met5_10um | 0: "))
    assert "| passes |" in fit_row and "| all >= 0 |" in fit_row
    assert "- met1_min: no skin effect worth modelling: R rises +0.0" in text
    shunt = next(x for x in text.splitlines() if x.startswith("| met1_min | ") and x.count("|") == 5)
    assert shunt.split("|")[3].strip() == "0"        # the constant C comes back with no pole

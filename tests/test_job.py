"""The main job's publish gate (partivolt.job, issue 39): the functions `partivolt run` judges a corner
with, on the corner's real judged Liberty and views, and its gate `conclude`.

Each disagreement alone, the rest in step: an item left out but not on the unmet list, a listed item
written, a corner whose views are left out but not listed, a listed corner timed on every edge, and a
figure of another kind not met (WR-TP); each must end the run with FigureNotMet (exit 10) and nothing
published. With everything in step the corner is published (or, its views left out and listed, not).
tests/faults/job_gate_either_list.patch (the Liberty verdict met when either list is empty) must be
caught here, on the same real output.
"""
import json
import pickle

import pytest

from partivolt import job, unmet
from partivolt.unmet import at, check_past_limit, record
from partivolt.validate import path

ROW = {"measured": "x", "bound": "y", "why": "a row of this test"}


@pytest.fixture(scope="session")
def why(liberty, judged, spec, bus_model):
    """Why the corner's path is not signed off ('' when the Liberty times every edge)."""
    return path.not_signed_off(liberty, path.design(spec, bus_model.lines), judged.left_out)


def _written_edge(judged):
    """A left_out id of the judged grid for an edge the library writes (to list it wrongly)."""
    from partivolt.char.cells import CELLS
    from partivolt.validate import judge
    for name in judged.cells:
        for arc in CELLS[name].arcs:
            for edge in ("rise", "fall"):
                fid = judge.edge_id(judged.grid, name, arc.related_pin, edge)
                if fid not in judged.left_out and judge.cell_id(judged.grid, name) not in judged.left_out:
                    return fid
    raise AssertionError("every edge is left out")


def _rows_variants(judged, corner):
    """{name: rows}: the unmet list as it is, and with each disagreement of the Liberty alone."""
    rows = unmet.load()
    out = {"as_listed": rows}
    listed = [unmet.at(corner, k) for k in judged.left_out]
    if listed:
        out["one_left_out_unlisted"] = {k: v for k, v in rows.items() if k != listed[0]}
    out["one_written_listed"] = {**rows, unmet.at(corner, _written_edge(judged)): ROW}
    return out


def test_liberty_gate_each_disagreement_alone(judged, corner):
    """job.liberty_verdict on the corner's real judged Liberty: met as listed; not met with one
    left-out item taken off the list (where the corner leaves one out), and with one written edge put
    on it."""
    for name, rows in _rows_variants(judged, corner).items():
        ok, text = job.liberty_verdict(judged, corner, rows)
        if name == "as_listed":
            assert ok, text
            record(at(corner, "job.gate.liberty.as_listed"), ok, text, "met", "inside")
        else:
            check_past_limit(at(corner, f"job.gate.liberty.{name}"), not ok, text, "not met")


def test_views_gate_each_disagreement_alone(why, judged, corner):
    """job.views_verdict on the corner's real sign-off: met as listed; not met with the corner's views
    row taken off the list (a corner not signed off) or put on it (a corner signed off)."""
    rows = unmet.load()
    fid = unmet.at(corner, job.views_id(judged.grid))
    ok, text = job.views_verdict(corner, judged.grid, why, rows)
    assert ok, text
    if why:
        bad = {k: v for k, v in rows.items() if k != fid}
        name = "views_left_out_unlisted"
    else:
        bad = {**rows, fid: ROW}
        name = "views_signed_off_listed"
    ok, text = job.views_verdict(corner, judged.grid, why, bad)
    check_past_limit(at(corner, f"job.gate.{name}"), not ok, text, "not met")


def _verdict(met, not_met, why, files):
    return {"files": files, "met": met, "not_met": not_met, "unmet": {}, "design": "test", "left_out": why}


def _stage(spec, corner, sample):
    from partivolt.workdirs import stage_dir
    out = stage_dir(job.corner_case(spec, corner, sample))
    (out / "marker.txt").write_text("staged\n")
    return ["marker.txt"]


def test_publish_gate(spec, judged, why, corner, tmp_path, monkeypatch):
    """job.conclude, the run's last step, on verdicts made by the job's own gate functions from the
    corner's real output: each disagreement alone ends in FigureNotMet (exit 10) with nothing published;
    in step, the corner is published unless its views are left out (and listed)."""
    monkeypatch.setenv("PARTIVOLT_OUT", str(tmp_path / "out"))
    sample = judged.grid == "sample"
    files = _stage(spec, corner, sample)
    views_ok, views_text = job.views_verdict(corner, judged.grid, why)
    cases = {}
    for name, rows in _rows_variants(judged, corner).items():
        ok, text = job.liberty_verdict(judged, corner, rows)
        cases[name] = ([text, views_text] if ok else [views_text], [] if ok else [text])
    cases["wrtp_not_met"] = ([views_text], ["WR-TP against the full run 15 of 16 figures within bound"])
    fid = unmet.at(corner, job.views_id(judged.grid))
    bad_rows = {k: v for k, v in unmet.load().items() if k != fid} if why else {**unmet.load(), fid: ROW}
    ok, text = job.views_verdict(corner, judged.grid, why, bad_rows)
    assert not ok
    cases["views_disagree"] = ([], [text])
    for name, (met, not_met) in cases.items():
        v = _verdict(met, not_met, why, files)
        if name == "as_listed":
            assert views_ok and not not_met
            published = job.conclude(spec, [(corner, v)], sample)
            if why:
                assert published == {}
            else:
                assert (published[corner.name] / "marker.txt").is_file()
            record(at(corner, "job.gate.publish.as_listed"), True,
                   "not published: views left out" if why else f"published {published[corner.name].name}",
                   "exit 0", "inside")
            continue
        before = sorted(p for p in (tmp_path / "out").rglob("*"))
        with pytest.raises(job.FigureNotMet) as e:
            job.conclude(spec, [(corner, v)], sample)
        after = sorted(p for p in (tmp_path / "out").rglob("*"))
        check_past_limit(at(corner, f"job.gate.publish.{name}"), e.value.exit_code == 10 and before == after,
                         f"exit {e.value.exit_code}, {len(after) - len(before)} file(s) published", "exit 10, nothing published")


GATE_IN_COPY = """
import json, pickle, sys
from partivolt import job, spec as spec_mod
judged = pickle.load(open(sys.argv[1], "rb"))
rows = json.load(open(sys.argv[2]))
corner = spec_mod.load().corner(sys.argv[3])
print(json.dumps({name: job.liberty_verdict(judged, corner, r) for name, r in rows.items()}))
"""


def test_planted_either_list_gate_is_caught(judged, corner, tmp_path):
    """tests/faults/job_gate_either_list.patch on a copy of the code: the Liberty verdict met when
    either of the judge's lists is empty. On the corner's real judged output, a listed edge that is
    written (and, where the corner leaves one out, a left-out item taken off the list) must still be
    not met; the patched copy calls it met."""
    import patched
    name = "job_gate_either_list.patch"
    patched.names(name, "job.gate.liberty.one_written_listed")
    variants = _rows_variants(judged, corner)
    (tmp_path / "judged.pkl").write_bytes(pickle.dumps(judged))
    (tmp_path / "rows.json").write_text(json.dumps(variants))
    clean = patched.run_in(patched.copy_with(None, tmp_path / "clean"), GATE_IN_COPY, tmp_path / "judged.pkl",
                           tmp_path / "rows.json", corner.name)
    bad = patched.run_in(patched.copy_with(name, tmp_path / "copy"), GATE_IN_COPY, tmp_path / "judged.pkl",
                         tmp_path / "rows.json", corner.name)
    assert clean["as_listed"][0] and bad["as_listed"][0]
    assert not any(ok for name, (ok, _) in clean.items() if name != "as_listed")
    # caught: on the copy the gate calls the disagreement met, so job.gate.liberty.one_written_listed
    # (test_liberty_gate_each_disagreement_alone, the same rows) fails there
    ok, text = bad["one_written_listed"]
    check_past_limit(at(corner, "job.gate.liberty.one_written_listed.fault.either_list"), ok,
                     f"the patched gate: {'met' if ok else 'not met'} ({text})", "the figure's test fails on the copy")

"""The SPEF's RC network played back in ngspice against the full run's bus, node by node (issue 40;
partivolt.validate.spef_playback, docs/validation.md "The SPEF played back").

At every corner: the SPEF as the views write it within SPEF_PLAYBACK_VDD (views.spef.playback), and
SPEFs whose every C or every R is just inside the C and R checks' bounds inside it too. The planted
mirror of the coupling along the lines (tests/faults/spef_coupling_mirrored.patch), which the C check
passes, past it at every corner. At the default corner: the coupling misplaced in other ways (node
i+1, a third line, ground and coupling swapped at a node, R between wrong nodes), the comparator just
inside and just past its bound on each side with one line failing while the rest pass, a SPEF whose
coupling scale its header misstates, and each garbled or missing input refused in one line.
"""
import dataclasses
import json
import re

import numpy as np
import pytest

from partivolt.acceptance import RT_REL, SPEF_C_REL, SPEF_PLAYBACK_VDD
from partivolt.unmet import at, check_figure, check_past_limit, record
from partivolt.validate import spef_playback as pb
from partivolt.validate.path import design, write_views
from partivolt.validate.spefread import SpefReadError, parse
from partivolt.views import spef as spef_writer
from partivolt.views.speccheck import spef_capacitance_mismatches, spef_r_mismatches

import patched
from conftest import CORNERS, SPEC, only_nominal

JUST = 1e-2          # of a bound: just inside and just past it (the SPEF's 6-digit numbers move ~1e-6)


def _views(spec, corner, model, folder):
    return write_views(spec, corner, model, "partivolt_lib", folder)


@pytest.fixture(scope="module")
def written(spec, nominal, tmp_path_factory):
    """The default corner's SPEF as written, its wire model and its playback."""
    from partivolt.wire import case
    model = case.read(case.case_paths(nominal)[0])[0]
    folder = tmp_path_factory.mktemp("spef-playback")
    path = _views(spec, nominal, model, folder / "views").spef
    return path, model, pb.playback(path, spec, nominal, model, folder / "run")


# --- every corner: the SPEF as written, and values inside the C and R checks ---------------------

def test_spef_played_back_against_the_full_run(spec, corner, bus_model, tmp_path):
    views = _views(spec, corner, bus_model, tmp_path / "views")
    v = pb.playback(views.spef, spec, corner, bus_model, tmp_path / "run").verdict()
    check_figure(at(corner, "views.spef.playback"), v.ok, v.measured, v.bound, values=v.errors)
    # a SPEF whose every C, or every R, is just inside the C and R checks' bounds passes those checks
    # and the playback alike: the playback refuses no SPEF for values those checks accept
    for what, bound in (("c", SPEF_C_REL), ("r", RT_REL)):
        for sign, side in ((+1, "high"), (-1, "low")):
            f = 1 + sign * bound * (1 - JUST)
            model = dataclasses.replace(bus_model, **{what: getattr(bus_model, what) * f})
            path = _views(spec, corner, model, tmp_path / f"{what}_{side}").spef
            passed = (spef_capacitance_mismatches(path, corner, bus_model) if what == "c" else
                      spef_r_mismatches(path.read_text(), bus_model.r * bus_model.length, RT_REL, "wire model"))
            assert passed == [], passed
            inside = pb.playback(path, spec, corner, bus_model, tmp_path / f"run_{what}_{side}").verdict()
            record(at(corner, f"views.spef.playback.{what}_{side}.inside"), inside.ok,
                   f"every {what.upper()} x {f:.6f}: {inside.measured}", inside.bound, kind="inside")
            assert inside.ok, inside.measured


# --- the planted mirror, at every corner ---------------------------------------------------------

MIRRORED_IN_COPY = """
import json, sys
from pathlib import Path
from partivolt import spec as spec_mod
from partivolt.validate import spef_playback as pb
from partivolt.validate.path import write_views
from partivolt.views.speccheck import spef_capacitance_mismatches, spef_r_mismatches
from partivolt.wire import case
out = Path(sys.argv[1])
spec = spec_mod.load()
res = {}
for name in spec.corners:
    corner = spec.corner(name)
    model = case.read(case.case_paths(corner)[0])[0]
    path = write_views(spec, corner, model, "partivolt_lib", out / name).spef
    v = pb.playback(path, spec, corner, model, out / name / "run").verdict()
    res[name] = [v.ok, v.measured, v.bound, v.value, spef_capacitance_mismatches(path, corner, model),
                 path.read_text()]
print(json.dumps(res))
"""


def test_planted_mirrored_coupling_is_caught(tmp_path):
    """The writer's coupling caps mirrored along the lines (the issue's input): the SPEF C check still
    passes it, the playback figure is past its bound at every corner; the clean copy passes both."""
    fault = "spef_coupling_mirrored"
    patched.names(f"{fault}.patch", "views.spef.playback")
    clean = patched.run_in(patched.copy_with(None, tmp_path / "clean"), MIRRORED_IN_COPY, tmp_path / "clean_out")
    faulted = patched.run_in(patched.copy_with(f"{fault}.patch", tmp_path / "copy"), MIRRORED_IN_COPY,
                             tmp_path / "copy_out")
    assert sorted(clean) == sorted(faulted) == sorted(CORNERS)
    s = int(SPEC.bus["segments"])
    for name in CORNERS:
        ok, measured, bound, _, c_check, text = faulted[name]
        assert clean[name][0] and clean[name][4] == [], clean[name][1]
        assert c_check == [], f"{name}: the C check sees the mirror: {c_check}"
        assert f"bus2:1 bus1:{s - 1} " in text and f"bus2:1 bus1:1 " not in text     # the mirror, as the issue has it
        check_past_limit(f"fault.{fault}.{name}/views.spef.playback", not ok,
                         f"{measured}; clean copy: {clean[name][1]}", bound)


# --- the coupling misplaced in other ways, at the default corner -----------------------------------

def _bus_elements(text, lines):
    """(ground {node: fF}, coupling {(node, node): fF} one entry a pair, res {line: [(a, b, ohm)]}) of the
    bus nets, read from the text with plain regular expressions (not with the playback's reader)."""
    ground, coupling, res = {}, {}, {}
    for k in range(1, lines + 1):
        block = re.search(rf"^\*D_NET bus{k} .*?^\*END", text, re.M | re.S).group(0)
        caps = block.split("*CAP")[1].split("*RES")[0]
        for f in (l.split() for l in caps.strip().splitlines()):
            if len(f) == 3:
                ground[f[1]] = float(f[2])
            else:
                coupling[tuple(sorted(f[1:3]))] = float(f[3])
        res[k] = [(f[1], f[2], float(f[3])) for f in (l.split() for l in block.split("*RES")[1].split("*END")[0]
                                                       .strip().splitlines())]
    return ground, coupling, res


def _rewrite(text, lines, ground, coupling, res):
    """The SPEF with its bus nets' *CAP and *RES replaced: each coupling listed in both its nets."""
    def line_of(node):
        return int(re.match(r"(?:u_drv|u_rcv|bus)(\d+)", node).group(1))
    for k in range(1, lines + 1):
        caps = [f"{x} {c:.6g}" for x, c in ground.items() if line_of(x) == k]
        for (a, b), c in coupling.items():
            caps += [f"{p} {q} {c:.6g}" for p, q in ((a, b), (b, a)) if line_of(p) == k]
        body = ("*CAP\n" + "".join(f"{i} {x}\n" for i, x in enumerate(caps, start=1)) + "*RES\n"
                + "".join(f"{i} {a} {b} {r:.6g}\n" for i, (a, b, r) in enumerate(res[k], start=1)))
        text = re.sub(rf"(^\*D_NET bus{k} .*?\n)\*CAP\n.*?(?=^\*END)", lambda m: m.group(1) + body, text,
                      flags=re.M | re.S)
    return text


def _place(node, s):
    """(line, place) of a bus node of the project's SPEF: u_drv<k>:Y is 0, bus<k>:<i> is i, u_rcv<k>:A is s."""
    m = re.fullmatch(r"(u_drv|u_rcv|bus)(\d+):(\w+)", node)
    k = int(m.group(2))
    return k, 0 if m.group(1) == "u_drv" else s if m.group(1) == "u_rcv" else int(m.group(3))


def _node(k, i, s):
    return f"u_drv{k}:Y" if i == 0 else f"u_rcv{k}:A" if i == s else f"bus{k}:{i}"


def _moved(coupling, s, move):
    """Every coupling pair (a on the lower line, b) with b moved by move(line of b, place of b)."""
    out = {}
    for a, b in coupling:
        (ka, ia), (kb, ib) = sorted((_place(a, s), _place(b, s)))
        key = (_node(ka, ia, s), _node(*move(ka, kb, ib), s))
        out[key] = out.get(key, 0.0) + coupling[(a, b)]
    return out


def _misplaced(text, n, s):
    g, c, r = _bus_elements(text, n)
    swapped_g, swapped_c = dict(g), dict(c)
    pair = tuple(sorted((_node(1, 5, s), _node(2, 5, s))))
    swapped_g[pair[0] if pair[0].startswith("bus1") else pair[1]], swapped_c[pair] = c[pair], g[_node(1, 5, s)]
    wrong_r = dict(r)
    # line 2's sections 4 and 5 joined 3-5 and 5-4: node 4 now hangs beyond node 5
    wrong_r[2] = [(a, b, x) for a, b, x in r[2]]
    wrong_r[2][3], wrong_r[2][4] = (_node(2, 3, s), _node(2, 5, s), r[2][3][2]), (_node(2, 5, s), _node(2, 4, s), r[2][4][2])
    return {
        "mirrored": _rewrite(text, n, g, _moved(c, s, lambda ka, kb, i: (kb, s - i)), r),
        "node_i_plus_1": _rewrite(text, n, g, _moved(c, s, lambda ka, kb, i: (kb, min(i + 1, s))), r),
        "line1_to_line3": _rewrite(text, n, g, _moved(c, s, lambda ka, kb, i: (3 if (ka, kb) == (1, 2) else kb, i)), r),
        "ground_coupling_swapped_node5": _rewrite(text, n, swapped_g, swapped_c, r),
        "res_wrong_nodes_line2": _rewrite(text, n, g, c, wrong_r),
    }


@only_nominal
def test_misplaced_coupling_and_r_are_caught(spec, corner, written, tmp_path):
    """Each misplacement the issue names, made in the written SPEF's text with every line's ground C,
    every pair's total coupling and every R kept: past the playback's bound."""
    path, model, _ = written
    n, s = model.lines, model.segments
    for name, text in _misplaced(path.read_text(), n, s).items():
        f = tmp_path / name / path.name
        f.parent.mkdir()
        f.write_text(text)
        v = pb.playback(f, spec, corner, model, tmp_path / name / "run").verdict()
        check_past_limit(at(corner, f"views.spef.playback.misplaced.{name}"), not v.ok, v.measured, v.bound)


@only_nominal
def test_coupling_listed_by_one_net_only_is_refused(spec, corner, written, tmp_path):
    """The writer's coupling to node i+1 lists pairs that the other net does not: refused in one line."""
    path, model, _ = written
    s = model.segments

    def next_node(node):
        k, i = _place(node, s)
        return _node(k, min(i + 1, s), s)

    def shifted(block):        # within *CAP: 'id node other C' -> other moved one node on
        return re.sub(r"^(\d+ \S+) (\S+) (\S+)$", lambda m: f"{m.group(1)} {next_node(m.group(2))} {m.group(3)}",
                      block.group(0), flags=re.M)
    text = re.sub(r"^\*CAP\n.*?^\*RES", shifted, path.read_text(), flags=re.M | re.S)
    f = tmp_path / path.name
    f.write_text(text)
    with pytest.raises(SpefReadError, match="listed in .D_NET bus1 only") as e:
        pb.playback(f, spec, corner, model, tmp_path / "run")
    check_past_limit(at(corner, "views.spef.playback.listed_once"), "\n" not in str(e.value),
                     str(e.value).split(": ", 1)[1],
                     "a coupling in both its nets")


# --- the comparator just inside and just past its bound -----------------------------------------

@only_nominal
@pytest.mark.parametrize("line", [1, 2, 3, 4])
def test_bound_both_sides_one_line_failing(written, corner, line):
    """The written SPEF's waveforms with one node of one line moved by the bound x (1 -/+ JUST), up and
    down: just inside passes, just past fails on that line alone, through the comparator (judge)."""
    _, _, played = written
    vdd, b = played.vdd, SPEF_PLAYBACK_VDD
    for sign, side in ((+1, "high"), (-1, "low")):
        for factor, kind in ((1 - JUST, "inside"), (1 + JUST, "past")):
            lines = list(played.lines)
            x = lines[line - 1]
            v = np.array(x.v_full, float)      # the full run's waveforms, one node moved
            v[len(x.nodes) // 2, len(played.t) // 2] += sign * factor * b * vdd
            lines[line - 1] = dataclasses.replace(x, v_spef=v)
            verdict = pb.judge(lines, played.t, played.starts, vdd)
            fid = at(corner, f"views.spef.playback.bound.{side}.line{line}")
            if kind == "inside":
                record(f"{fid}.inside", verdict.ok, verdict.measured, verdict.bound, kind="inside")
                assert verdict.ok, verdict.measured
            else:
                failing = [k + 1 for k, e in enumerate(verdict.errors) if abs(e) > 100 * b]
                check_past_limit(fid, not verdict.ok and failing == [line], verdict.measured, verdict.bound)


@only_nominal
def test_stated_coupling_scale_is_played(spec, corner, written, tmp_path):
    """A SPEF of coupling x 1.3 (the crosstalk SPEFs' kind) is played against the full run's bus with
    coupling x 1.3, the factor its header states; the same caps under a header stating 1.3 x (1 + 1e-2)
    are past the bound."""
    _, model, _ = written
    d = design(spec, model.lines)
    path = spef_writer.write(d, model, corner, spec, tmp_path / "max.spef", coupling_scale=1.3,
                             scale_note="(a test of the playback)")
    v = pb.playback(path, spec, corner, model, tmp_path / "run").verdict()
    check_figure(at(corner, "views.spef.playback.scaled"), v.ok, v.measured, v.bound, values=v.errors)
    wrong = tmp_path / "wrong.spef"
    wrong.write_text(path.read_text().replace("scaled by k = 1.3 ", "scaled by k = 1.313 "))
    v = pb.playback(wrong, spec, corner, model, tmp_path / "run_wrong").verdict()
    check_past_limit(at(corner, "views.spef.playback.scale_misstated"), not v.ok, v.measured, v.bound)


# --- garbled or missing input: refused in one line --------------------------------------------------

def _garble(text, what):
    if what == "missing_res":
        return re.sub(r"(^\*D_NET bus2 .*?)^\*RES\n.*?(?=^\*END)", r"\1", text, flags=re.M | re.S)
    if what == "unparsed_line":
        return text.replace("*CAP\n", "*CAP\nthis is not a SPEF line\n", 1)
    if what == "node_off_net":
        return re.sub(r"^(\d+) bus2:4 bus2:5 ", r"\1 bus1:4 bus2:5 ", text, flags=re.M)
    if what == "no_place":
        return re.sub(r"\bbus2:9\b", "bus2:12", text)
    if what == "loose_node":
        return re.sub(r"^\d+ bus3:4 bus3:5 \S+\n", "", text, flags=re.M)
    if what == "no_c_unit":
        return text.replace("*C_UNIT 1 FF\n", "")
    if what == "triplet":
        return re.sub(r"^(\d+ bus2:3) (\S+)$", r"\1 \2:\2:\2", text, count=1, flags=re.M)
    if what == "no_net":
        return re.sub(r"^\*D_NET bus3 .*?^\*END\n", "", text, flags=re.M | re.S)
    if what == "unequal_listings":
        return re.sub(r"^(\d+ bus2:1 bus1:1) \S+$", r"\1 3.5", text, flags=re.M)
    raise ValueError(what)


GARBLED = {"missing_res": "bus2 has no .RES", "unparsed_line": "is not read by the playback",
           "node_off_net": "node bus1:4 is not on the net", "no_place": "bus2:12 has no node of the full run",
           "loose_node": "not joined to the driver", "no_c_unit": "before the header's .C_UNIT",
           "triplet": "is not a number", "no_net": "no .D_NET bus3",
           "unequal_listings": "bus1:1 bus2:1 is"}


@only_nominal
@pytest.mark.parametrize("what", sorted(GARBLED))
def test_garbled_spef_is_refused_in_one_line(spec, corner, written, tmp_path, what):
    path, model, _ = written
    text = _garble(path.read_text(), what)
    assert text != path.read_text(), f"{what}: the garbling changed nothing"
    f = tmp_path / path.name
    f.write_text(text)
    with pytest.raises(SpefReadError, match=GARBLED[what]) as e:
        pb.playback(f, spec, corner, model, tmp_path / "run")
    assert "\n" not in str(e.value)
    # the main job's verdict: not met, one line, nothing published
    met, not_met = pb.job_verdicts(spec, corner, model, [f], tmp_path / "job")
    assert met == [] and len(not_met) == 1 and "\n" not in not_met[0], not_met


@only_nominal
def test_missing_spef_is_refused(spec, corner, written, tmp_path):
    _, model, _ = written
    with pytest.raises(SpefReadError, match="cannot be read"):
        pb.playback(tmp_path / "none.spef", spec, corner, model, tmp_path / "run")


@only_nominal
def test_job_verdicts_met_and_not_met(spec, corner, written, tmp_path):
    """The main job's lines for the SPEF as written (met) and its coupling mirrored (not met)."""
    path, model, _ = written
    mirrored = tmp_path / path.name
    mirrored.write_text(_misplaced(path.read_text(), model.lines, model.segments)["mirrored"])
    met, not_met = pb.job_verdicts(spec, corner, model, [path, mirrored], tmp_path / "job")
    assert len(met) == 1 and path.name in met[0] and len(not_met) == 1 and "past the bound" in not_met[0], \
        (met, not_met)


def test_reader_reads_name_map_and_units():
    """*NAME_MAP indices and other units (PF, KOHM) are read as IEEE 1481 has them."""
    text = ("*SPEF \"IEEE 1481-1998\"\n*DELIMITER :\n*T_UNIT 1 PS\n*C_UNIT 1 PF\n*R_UNIT 1 KOHM\n"
            "*NAME_MAP\n*1 netA\n*2 u1:Y\n*3 u2:A\n*D_NET *1 0.002\n*CONN\n*I *2 O *D INV_X1\n*I *3 I *D INV_X1\n"
            "*CAP\n1 *2 0.001\n2 *1:1 0.001\n*RES\n1 *2 *1:1 0.5\n2 *1:1 *3 0.5\n*END\n")
    spef = parse(text)
    net = spef.nets["netA"]
    assert net.drivers() == ["u1:Y"] and net.loads() == ["u2:A"]
    assert net.ground == [("u1:Y", 1e-15), ("netA:1", 1e-15)]
    assert net.res == [("u1:Y", "netA:1", 500.0), ("netA:1", "u2:A", 500.0)]
    with pytest.raises(SpefReadError, match=r"\*7 is not in \*NAME_MAP"):
        parse(text.replace("1 *2 0.001", "1 *7 0.001"))

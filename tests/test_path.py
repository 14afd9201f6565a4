"""The bus path: OpenSTA reads the Liberty, Verilog, SPEF and SDC written with no message, and its
max and min delay agree with the path simulated at transistor level on the RLC bus within 10 %."""
import re

import pytest

from partivolt.checks import sta
from partivolt.errors import ToolError
from partivolt.unmet import at, check_figure, check_past_limit, record
from partivolt.validate import path

from conftest import only_nominal, views_left_out


@pytest.fixture(scope="session")
def views(spec, corner, bus_model, liberty, tmp_path_factory):
    return path.write_views(spec, corner, bus_model, liberty.stem, tmp_path_factory.mktemp(f"views-{corner.name}"))


@pytest.fixture(scope="session")
def sta_path(liberty, views, spec, corner, timed, tmp_path_factory):
    """OpenSTA's path delays; None where the Liberty times no edge of the path (nothing to report)."""
    if not timed:
        return None
    return path.sta_delays(liberty, views, spec, workdir=tmp_path_factory.mktemp(f"sta_path-{corner.name}"))


@pytest.fixture(scope="session")
def spice_path(kit, spec, corner, bus_model, timed, tmp_path_factory):
    """The path at transistor level over the edges the Liberty times (every edge where it times none)."""
    return path.simulate(kit, spec, corner, bus_model, tmp_path_factory.mktemp(f"path_sim-{corner.name}"),
                         edges=timed or path.EDGES)


def test_opensta_reads_every_view_with_no_message(liberty, views, not_signed_off, tmp_path):
    """OpenSTA reads the views with no message. Where the Liberty leaves an output of the design
    unconstrained (a path cell with no timing group: the corner is not signed off, its views are left
    out of what is published and listed, test_views_signed_off_or_listed), the read of the views must
    fail on OpenSTA's warning, and the Liberty alone must read with no message."""
    d = views.design
    if path.untimed_endpoints(liberty, d):
        assert not_signed_off
        with pytest.raises(ToolError, match="unconstrained"):
            sta.read_check([liberty], views.verilog, d.top, views.spef, views.sdc, workdir=tmp_path / "views")
        sta.read_check([liberty], workdir=tmp_path / "lib")
        return
    log = sta.read_check([liberty], views.verilog, d.top, views.spef, views.sdc, workdir=tmp_path)
    assert sta.annotation_counts(log) == (0, 0)


@only_nominal
def test_spef_missing_a_bus_net_is_caught(liberty, views, tmp_path):
    text = views.spef.read_text()
    cut = re.sub(r"^\*D_NET bus3 .*?^\*END\n", "", text, flags=re.M | re.S)
    cut = re.sub(r"^\d+ \S+ bus3:\d+ \S+\n|^\d+ \S+ u_(?:drv|rcv)3:\S+ \S+\n", "", cut, flags=re.M)
    assert cut != text
    bad = tmp_path / "cut.spef"
    bad.write_text(cut)
    with pytest.raises(ToolError) as e:
        sta.read_check([liberty], views.verilog, views.design.top, bad, views.sdc, workdir=tmp_path / "s")
    check_past_limit("path.spef_missing_bus3", "unannotated" in str(e.value) or "Warning" in str(e.value),
                     str(e.value).splitlines()[0][-120:], "every driver annotated")


@pytest.fixture(scope="session")
def spice_path_grounded(kit, spec, corner, bus_model, timed, tmp_path_factory):
    return path.simulate(kit, spec, corner, bus_model, tmp_path_factory.mktemp(f"path_sim_gnd-{corner.name}"),
                         grounded_coupling=True, edges=timed or path.EDGES)


# The gate, OpenSTA max and min against SPICE max and min over the neighbours' states, with the
# factored min and max SPEFs: tests/test_xtalk.py (issue 9). The grounded run below is a diagnostic.


@pytest.mark.parametrize("kind", ["max", "min"])
def test_path_delay_with_coupling_grounded(sta_path, spice_path_grounded, judged, not_signed_off, corner, kind):
    """The same path with the coupling caps grounded in SPICE, as OpenSTA takes them: this
    separates the model's own error from the crosstalk of neighbours that OpenSTA does not see."""
    if sta_path is None:
        return views_left_out(corner, judged, f"{not_signed_off}; SPICE {kind} with the coupling grounded "
                              f"{spice_path_grounded[kind] * 1e3:.1f} ps")
    model = sta_path[f"{kind}_underated"]
    ref = spice_path_grounded[kind]
    err = path.relative_error(model, ref)
    check_figure(at(corner, f"path.{kind}.coupling_grounded"), path.within(model, ref),
                 f"OpenSTA {model * 1e3:.1f} ps, SPICE {ref * 1e3:.1f} ps, {err * 100:+.2f} %", "10 %")


@pytest.mark.parametrize("wrong,right", [("min", "max"), ("max", "min")])
def test_path_min_reported_for_max_is_caught(sta_path, spice_path_grounded, timed, judged, not_signed_off, corner,
                                             wrong, right):
    """The min arrival written where the max belongs (and the other way) must fail that comparison.
    Where the Liberty times one edge of the path only (a stage's table left out: conftest `timed`),
    its max and min are that edge's, within 1 % of each other with the derates divided out: there is
    no other value to put in the wrong place, and that is what is asserted and recorded."""
    if sta_path is None:
        return views_left_out(corner, judged, not_signed_off)
    value = sta_path[f"{wrong}_underated"]
    ref = spice_path_grounded[right]
    err = path.relative_error(value, ref)
    if len(timed) == 1:
        same = sta_path[f"{right}_underated"]
        # the min and max analyses of one edge differ only by the slews each propagates (0.4 % at
        # ss_100C_1v60): far inside the 10 % a min put for a max would have to show
        assert value == pytest.approx(same, rel=0.01), f"one edge timed ({timed}), yet max and min differ"
        record(at(corner, f"path.fault.{wrong}_for_{right}.one_edge"), True,
               f"only {timed[0]} timed: OpenSTA {wrong} {value * 1e3:.1f} ps, {right} {same * 1e3:.1f} ps, "
               f"the same edge", "within 1 %", "inside")
        return
    check_past_limit(at(corner, f"path.fault.{wrong}_for_{right}"), not path.within(value, ref),
                     f"{err * 100:+.2f} % against SPICE {right} {ref * 1e3:.1f} ps", "10 %")


def test_path_max_is_the_slower_edge(spice_path, timed):
    """SPICE's max and min over the edges the Liberty times (both unless a path cell's table was
    left out; every edge where it times none): the slower and the faster of them."""
    edges = timed or path.EDGES
    assert spice_path["max"] == max(spice_path[e] for e in edges)
    assert spice_path["min"] == min(spice_path[e] for e in edges)
    assert spice_path["max"] >= spice_path["min"] > 0 and (spice_path["max"] > spice_path["min"]) == (len(edges) == 2)


@pytest.mark.parametrize("side", [1, -1])
def test_path_bound_both_sides(side):
    """Just inside the 10 % passes, just past fails, for a model too slow (+) and too fast (-)."""
    ref = 1.0
    assert path.within(ref * (1 + side * 0.0999), ref)
    record(f"path.limit.{'slow' if side > 0 else 'fast'}.inside", True, f"{side * 9.99:+.2f} %", "10 %", "inside")
    past = ref * (1 + side * 0.1001)
    check_past_limit(f"path.limit.{'slow' if side > 0 else 'fast'}", not path.within(past, ref),
                     f"{side * 10.01:+.2f} %", "10 %")


def _without_timing(text, cell, edge=None):
    """A Liberty text with `cell`'s timing groups removed (edge None), or only the delay and
    transition tables of its output `edge` ('rise' or 'fall')."""
    from partivolt.validate.libread import cut_cell
    old = cut_cell(text, cell)
    if edge is None:
        new = re.sub(r"\n      timing \(\) \{.*?\n      \}", "", old, flags=re.S)
    else:
        new = re.sub(rf"\n        (?:cell_{edge}|{edge}_transition) \(.*?\n        \}}", "", old, flags=re.S)
    assert new != old
    return text.replace(old, new)


@only_nominal
def test_untimed_path_fails_the_read_and_the_sign_off(liberty, views, judged, tmp_path):
    """A Liberty whose BUF_X1 has no timing group (the judge left both its edges out) leaves `out`
    unconstrained: OpenSTA's warning fails the read gate (sta.read_check), whatever explains it, and
    the path is not signed off. A Liberty that leaves out INV_X1's rising output only times the path
    on one edge with no message from OpenSTA: the read passes, and the sign-off must still refuse it.
    With every table the path is signed off."""
    d = views.design
    assert path.not_signed_off(liberty, d, judged.left_out) == ""
    text = liberty.read_text()
    no_buf = tmp_path / "no_buf_timing.lib"
    no_buf.write_text(_without_timing(text, "BUF_X1"))
    assert path.untimed_endpoints(no_buf, d) == ["out"] and path.untimed_edges(no_buf, d) == list(path.EDGES)
    with pytest.raises(ToolError) as e:
        sta.read_check([no_buf], views.verilog, d.top, views.spef, views.sdc, workdir=tmp_path / "no_buf")
    check_past_limit("path.views.unconstrained_endpoint", "unconstrained" in str(e.value),
                     str(e.value).splitlines()[0][-160:], "OpenSTA silent")
    why = path.not_signed_off(no_buf, d, {})
    check_past_limit("path.views.no_edge_timed", bool(why), why, "every edge timed")
    one = tmp_path / "inv_x1_no_rise.lib"
    one.write_text(_without_timing(text, "INV_X1", "rise"))
    log = sta.read_check([one], views.verilog, d.top, views.spef, views.sdc, workdir=tmp_path / "one")
    assert sta.annotation_counts(log) == (0, 0)
    assert len(path.untimed_edges(one, d)) == 1 and path.untimed_endpoints(one, d) == []
    why = path.not_signed_off(one, d, {"left_out.full.INV_X1.A->Y.rise": "x"})
    check_past_limit("path.views.one_edge_timed", "INV_X1" in why and "no message" in why, why, "every edge timed")


def test_views_signed_off_or_listed(liberty, views, judged, corner):
    """The corner's path is signed off only when its Liberty times every edge of the victim input;
    else its views are left out of what is published and stand on the unmet list as
    <corner>/left_out.<grid>.views with the reason (the main job's own gate: job.views_verdict)."""
    from partivolt import job
    why = path.not_signed_off(liberty, views.design, judged.left_out)
    ok, text = job.views_verdict(corner, judged.grid, why)
    assert ok, text
    check_figure(at(corner, job.views_id(judged.grid)), not why, why or "the Liberty times every edge",
                 "the path timed on every edge")

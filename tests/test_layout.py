"""Bus layout through sign-off: rules from the kit, Magic draw, both DRCs, extraction, LVS.

Each gate is checked on both sides of its limit: the bus at exactly the kit's minimum width
and spacing passes every gate; one grid step under minimum width or spacing fails both DRCs;
a short or an open fails LVS. Each faulty layout is a patch to the drawing script
(tests/faults/bus_*.patch) applied to a copy of the code (tests/patched.py) and drawn there in a
fresh process; the gates judge what it drew. The layouts are drawn once a session and the
drawings and tool runs go in parallel (two at a time), each in its own folder.
"""
import dataclasses
import re
import struct
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

import patched
from partivolt import REPO_DIR
from partivolt.errors import ToolError
from partivolt.layout import signoff as so
from partivolt.layout.bus import Layout, draw
from partivolt.layout.rules import manufacturing_grid, metal_rules
from partivolt.unmet import check_figure, check_past_limit
from partivolt.workdirs import run_dir

CASE_SCHEMATIC = REPO_DIR / "tests" / "cases" / "bus4_met1_lvs.spice"
EPS0 = 8.854e-3          # fF/um, vacuum permittivity
# gates run on each layout (the clean bus gets all of them)
GATES = {None: ("magic_drc", "klayout_drc", "extract", "lvs"),
         "narrow_width": ("magic_drc", "klayout_drc"),
         "narrow_gap": ("magic_drc", "klayout_drc"),
         "short": ("lvs",),
         "open": ("lvs",)}
# each faulty layout: tests/faults/bus_<fault>.patch, drawn at the middle line (lines / 2, rounded
# down), which is the spec's victim of every bus these tests draw
PATCHES = {f: f"bus_{f}.patch" for f in GATES if f is not None}

# the product's draw() in a copy of the code; the Layout back as JSON
DRAW_IN_COPY = """
import dataclasses, json, sys
from partivolt import spec as spec_mod
from partivolt.kit import Kit
from partivolt.layout.bus import draw
workdir, lines, length, layer = sys.argv[1], int(sys.argv[2]), float(sys.argv[3]), sys.argv[4]
layout = draw(Kit(spec_mod.load().kit), workdir, lines=lines, length=length, layer=layer)
print(json.dumps(dataclasses.asdict(layout), default=str))
"""


def draw_patched(fault, copies, workdir, lines, length, layer):
    """The bus drawn by a copy of the code with tests/faults/bus_<fault>.patch applied (one copy a
    fault, its Magic run in the copy's own process); its Layout."""
    copy = patched.copy_with(PATCHES[fault], Path(copies) / fault)
    got = patched.run_in(copy, DRAW_IN_COPY, workdir, lines, length, layer)
    paths = {f.name for f in dataclasses.fields(Layout) if f.type is Path}
    return Layout(**{k: Path(v) if k in paths else v for k, v in got.items()})


def run_gates(kit, root, schematic, copies, gate_of=None, lines=4, length=300.0, layer="met1"):
    """{fault: {'layout': Future, gate: Future}}: each layout of GATES drawn (the clean bus by the
    work tree's code, each fault by its patched copy under `copies`, a folder outside the repository)
    and its gates run on it, two at a time. `gate_of(name, layout, folder)` may run a gate itself
    (default: the sign-off's, LVS against `schematic`)."""
    def gate(name, layout, folder):
        if name == "lvs":
            return so.lvs(kit, layout, folder, reference=schematic)
        return getattr(so, name)(kit, layout, folder)

    def drawn(fault):
        workdir = root / str(fault) / "draw"
        if fault is None:
            return draw(kit, workdir, lines=lines, length=length, layer=layer)
        return draw_patched(fault, copies, workdir, lines, length, layer)

    gate_of = gate_of or gate
    with ThreadPoolExecutor(max_workers=2) as pool:
        out = {f: {"layout": pool.submit(drawn, f)} for f in GATES}
        for f, gates in GATES.items():
            try:
                layout = out[f]["layout"].result()
            except Exception:
                continue    # the test that needs this layout re-raises it
            for g in gates:
                out[f][g] = pool.submit(gate_of, g, layout, root / str(f) / g)
    return out


@pytest.fixture(scope="session")
def runs(kit, spec, tmp_path_factory):
    """{fault: {'layout': Future, gate: Future}} for the clean bus (None) and each fault."""
    assert spec.bus["lines"] // 2 == spec.bus["victim"], "the patches draw their fault at the middle line"
    return run_gates(kit, run_dir("layout-tests"), CASE_SCHEMATIC, tmp_path_factory.mktemp("layout-copies"),
                     lines=4, length=float(spec.bus["length"]), layer="met1")


def result(runs, fault, gate):
    """The gate's result; a failed drawing or tool run re-raises its error here."""
    runs[fault]["layout"].result()
    return runs[fault][gate].result()


# --- rules from the kit ----------------------------------------------------------------

def klayout_deck_rule(kit, rule):
    """The value of a width/space check of the KLayout deck, found by its output name."""
    text = kit.klayout_drc.read_text()
    m = re.search(rf"\.(?:width|space)\(([0-9.]+)[^\n]*\.output\(\"{re.escape(rule)}\"", text)
    assert m, f"no rule {rule} in {kit.klayout_drc}"
    return float(m.group(1))


def test_met1_rules_from_magic_tech_agree_with_klayout_deck(kit):
    width, spacing = metal_rules(kit, "met1")
    assert width == klayout_deck_rule(kit, "m1.1")
    assert spacing == klayout_deck_rule(kit, "m1.2")


def test_unknown_layer_and_bad_bus_are_refused(kit, tmp_path):
    with pytest.raises(ValueError, match="layer 'poly'"):
        metal_rules(kit, "poly")
    with pytest.raises(ValueError, match="at least 2 lines"):
        draw(kit, tmp_path, lines=1)


# --- the drawn geometry, read back from the GDS ------------------------------------------

def gds_real8(b):
    """GDSII 8-byte excess-64 base-16 real."""
    sign = -1.0 if b[0] & 0x80 else 1.0
    return sign * int.from_bytes(b[1:8], "big") / 2.0**56 * 16.0 ** ((b[0] & 0x7F) - 64)


def gds_y_spans(path, layer, datatype):
    """Merged y-intervals (um) of every boundary on layer/datatype: one per bus wire."""
    data, pos, spans = Path(path).read_bytes(), 0, []
    dbu_um, cur = None, {}
    while pos + 4 <= len(data):
        size, rtype = struct.unpack(">HB", data[pos:pos + 3])
        body = data[pos + 4:pos + size]
        pos += size
        if size < 4:
            break
        if rtype == 0x03:                       # UNITS: user units, metres per database unit
            dbu_um = gds_real8(body[8:16]) * 1e6
        elif rtype == 0x08:                     # BOUNDARY
            cur = {}
        elif rtype in (0x0D, 0x0E):             # LAYER, DATATYPE
            cur[rtype] = struct.unpack(">h", body[:2])[0]
        elif rtype == 0x10 and cur.get(0x0D) == layer and cur.get(0x0E) == datatype:
            ys = struct.unpack(f">{len(body) // 4}i", body)[1::2]
            spans.append((min(ys), max(ys)))
    merged = []
    for lo, hi in sorted(spans):
        if merged and lo <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], hi)
        else:
            merged.append([lo, hi])
    return [(lo * dbu_um, hi * dbu_um) for lo, hi in merged]


def widths_and_gaps(kit, layout):
    m = re.search(r'm1_wildcard\s*=\s*"(\d+)/(\d+)"', kit.klayout_drc.read_text())
    spans = gds_y_spans(layout.gds, int(m.group(1)), int(m.group(2)))
    widths = [round(hi - lo, 4) for lo, hi in spans]
    gaps = [round(spans[i + 1][0] - spans[i][1], 4) for i in range(len(spans) - 1)]
    return widths, gaps


def test_clean_bus_is_drawn_at_exactly_minimum_width_and_spacing(kit, runs):
    width, spacing = metal_rules(kit, "met1")
    widths, gaps = widths_and_gaps(kit, result(runs, None, "layout"))
    assert widths == [width] * 4 and gaps == [spacing] * 3


def test_faults_are_one_grid_step_past_the_limit(kit, runs):
    width, spacing = metal_rules(kit, "met1")
    step = manufacturing_grid(kit)
    assert step == 0.005
    widths, gaps = widths_and_gaps(kit, result(runs, "narrow_width", "layout"))
    assert widths == [width, round(width - step, 4), width, width] and min(gaps) >= spacing
    widths, gaps = widths_and_gaps(kit, result(runs, "narrow_gap", "layout"))
    assert gaps == [round(spacing - step, 4), round(spacing + step, 4), spacing] and widths == [width] * 4


# --- DRC: the exact-minimum bus passes, one step under fails in both tools ---------------

def test_clean_bus_magic_drc_is_zero(runs):
    assert result(runs, None, "magic_drc") == 0


def test_clean_bus_klayout_drc_is_zero(runs):
    assert result(runs, None, "klayout_drc") == 0


@pytest.mark.parametrize("fault, magic_rule, klayout_rule", [
    ("narrow_width", "(met1.1)", "m1.1"),
    ("narrow_gap", "(met1.2)", "m1.2")])
def test_one_step_under_minimum_fails_both_drcs(kit, runs, fault, magic_rule, klayout_rule):
    patched.names(PATCHES[fault], f"layout.{fault}.magic_drc", f"layout.{fault}.klayout_drc")
    layout = result(runs, fault, "layout")
    width, spacing = metal_rules(kit, "met1")
    widths, gaps = widths_and_gaps(kit, layout)
    drawn, bound = ((f"width {min(widths)} um", f"width >= {width} um, 0 errors") if fault == "narrow_width"
                    else (f"gap {min(gaps)} um", f"spacing >= {spacing} um, 0 errors"))
    count = result(runs, fault, "magic_drc")
    why = (layout.mag.parent.parent / "magic_drc" / "drc_why.txt").read_text()
    check_past_limit(f"layout.{fault}.magic_drc", count > 0 and magic_rule in why,
                     f"{drawn}: {count} error(s), {magic_rule} {'reported' if magic_rule in why else 'NOT reported'}",
                     bound)
    count = result(runs, fault, "klayout_drc")
    categories = so.klayout_categories(layout.mag.parent.parent / "klayout_drc" / f"{layout.cell}.lyrdb")
    check_past_limit(f"layout.{fault}.klayout_drc", count > 0 and klayout_rule in categories,
                     f"{drawn}: {count} violation(s) {categories}", bound)


# --- LVS ------------------------------------------------------------------------------

def test_schematic_template_gives_the_committed_case(kit, runs, tmp_path):
    written = so.write_schematic(kit, result(runs, None, "layout"), tmp_path / "ref.spice")
    assert written.read_text() == CASE_SCHEMATIC.read_text()


def test_clean_bus_matches_its_schematic(runs):
    matched, report = result(runs, None, "lvs")
    assert matched, report.read_text()[-2000:]


@pytest.mark.parametrize("fault", ["short", "open"])
def test_short_and_open_fail_lvs(runs, fault):
    patched.names(PATCHES[fault], f"layout.{fault}.netgen_lvs")
    matched, report = result(runs, fault, "lvs")
    text = report.read_text()
    final = re.search(r"^Final result: (.*)$", text, re.M)      # Netgen did compare, and said no
    nets = re.search(r"Number of nets: (\d+).*?\|Number of nets: (\d+)", text)
    loose = re.search(r"disconnected node: (\S+)", text)
    measured = (f"'{final.group(1) if final else 'no final result'}'"
                + (f", nets {nets.group(1)} (layout) vs {nets.group(2)} (schematic)" if nets else "")
                + (f", disconnected node {loose.group(1)}" if loose else ""))
    check_past_limit(f"layout.{fault}.netgen_lvs", not matched and final is not None, measured,
                     f"'{so.MATCH_LINE}'")


# --- extraction -----------------------------------------------------------------------

def met1_stack(kit):
    """(height above substrate, thickness) of met1 in um: the tech file's extract `height`."""
    m = re.search(r"^\s*height\s+allm1\s+([0-9.]+)\s+([0-9.]+)", kit.magic_tech.read_text(), re.M)
    return float(m.group(1)), float(m.group(2))


def test_extraction_is_per_um_and_within_physical_bounds(kit, runs, spec):
    cap = result(runs, None, "extract")
    layout = result(runs, None, "layout")
    assert cap.length == float(spec.bus["length"])
    assert cap.ground.shape == (4,) and cap.coupling.shape == (4, 4)
    assert np.allclose(cap.coupling, cap.coupling.T) and np.all(np.diag(cap.coupling) == 0)
    # The bus is mirror-symmetric: line 1 like line 4, line 2 like line 3.
    assert np.isclose(cap.ground[0], cap.ground[3], rtol=0.01)
    assert np.isclose(cap.ground[1], cap.ground[2], rtol=0.01)
    # Independent bounds from the geometry (met1 height h and thickness t from the kit's stack,
    # w and s as drawn) and the dielectric constant of the oxides around met1, taken between
    # 3.9 (SiO2, the lowest-k dielectric of an aluminium 130 nm stack) and 4.5.
    h, t = met1_stack(kit)
    w, s = layout.width, layout.spacing
    eps_lo, eps_hi = 3.9 * EPS0, 4.5 * EPS0
    # Coupling: at least the parallel-plate capacitance of the two facing sidewalls (fringe
    # only adds); at most twice that with the higher k (Sakurai-Tamaru's coupling formula at
    # this geometry gives 1.4 times the plate term). A factor-2 error fails one side.
    neighbour = np.diag(cap.coupling, 1)
    lo, hi = eps_lo * t / s, 2 * eps_hi * t / s
    check_figure("layout.cap.coupling_bounds", bool(np.all((neighbour > lo) & (neighbour < hi))),
                 f"{neighbour.round(4).tolist()} fF/um", f"({lo:.4f}, {hi:.4f}) fF/um")
    far = cap.coupling[np.triu_indices(4, 2)]
    assert np.all(far < neighbour.min())       # a neighbour couples more than a line behind it
    # Ground: at least the plate under the wire (eps w / h); at most the isolated line's
    # (Sakurai-Tamaru: eps (1.15 w/h + 2.80 (t/h)^0.222)), since neighbours only shield;
    # an inner line, shielded on both sides, has less than an outer one.
    lo = eps_lo * w / h
    hi = eps_hi * (1.15 * w / h + 2.80 * (t / h) ** 0.222)
    check_figure("layout.cap.ground_bounds", bool(np.all((cap.ground > lo) & (cap.ground < hi))),
                 f"{cap.ground.round(4).tolist()} fF/um", f"({lo:.4f}, {hi:.4f}) fF/um")
    assert cap.ground[1] < cap.ground[0] and cap.ground[2] < cap.ground[3]


# --- sign-off as the specification has it, and tool failures -------------------------

def test_signoff_passes_the_clean_spec_bus(kit, spec):
    out = so.signoff(kit, spec, run_dir("layout-tests", "signoff"))
    assert out["magic_drc"] == 0 and out["klayout_drc"] == 0
    assert out["cap"].ground.shape == (spec.bus["lines"],)
    assert so.MATCH_LINE in out["lvs_report"].read_text()


@pytest.mark.parametrize("fault, gate", [("narrow_width", "magic_drc"), ("short", "netgen_lvs")])
def test_signoff_of_a_faulty_bus_names_the_failing_gate(kit, runs, fault, gate):
    patched.names(PATCHES[fault], f"layout.{fault}.signoff")
    with pytest.raises(ToolError, match=rf"^{gate}: ") as error:
        so.check(kit, result(runs, fault, "layout"), run_dir("layout-tests", f"check-{fault}"))
    check_past_limit(f"layout.{fault}.signoff", True, str(error.value).splitlines()[0].split(" (report")[0],
                     "sign-off passes")


def test_tool_failures_and_missing_outputs_raise(kit, runs):
    layout = result(runs, None, "layout")
    root = run_dir("layout-tests", "errors")
    # KLayout cannot read its input: it exits non-zero and writes no report
    with pytest.raises(ToolError, match="klayout_drc"):
        so.klayout_drc(kit, dataclasses.replace(layout, gds=root / "absent.gds"), root / "klayout")
    # Magic asked for a cell it has no file for would check an empty new cell and exit 0:
    # it writes no count, and that is an error, not a clean result
    with pytest.raises(ToolError, match="magic_drc: no drc_count.txt"):
        so.magic_drc(kit, dataclasses.replace(layout, cell="absent"), root / "magic")
    with pytest.raises(ToolError, match="no layout"):
        so.extract(kit, dataclasses.replace(layout, plain_mag=root / "absent.mag"), root / "extract")
    with pytest.raises(ToolError, match="no schematic"):
        so.lvs(kit, layout, root / "lvs", reference=root / "absent.spice")


def test_magic_runs_with_an_empty_home(kit, runs, monkeypatch):
    # Magic segfaults without HOME; the runner gives it a temporary one
    monkeypatch.setenv("HOME", "")
    assert so.magic_drc(kit, result(runs, None, "layout"), run_dir("layout-tests", "empty-home")) == 0

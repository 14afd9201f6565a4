"""Shared session fixtures: the spec, the kit, the corners; one run folder a session
(partivolt.workdirs: runs/<run id>/, never shared with another session or a CLI run).

`corner` runs a test at every named corner of the spec (ids are the kit names); a test that
needs one corner only takes `nominal` (the spec's default corner) instead, or narrows `corner`
with `@pytest.mark.parametrize("corner", [...], indirect=True)`.
"""
import pytest

from partivolt import spec as spec_mod
from partivolt.kit import Kit

SPEC = spec_mod.load()
CORNERS = list(SPEC.corners)


@pytest.fixture(scope="session")
def spec():
    return SPEC


@pytest.fixture(scope="session")
def kit(spec):
    return Kit(spec.kit)


@pytest.fixture(scope="session", params=CORNERS)
def corner(request, spec):
    """Every named corner in turn (one session-wide set of fixtures a corner)."""
    return spec.corner(request.param)


@pytest.fixture(scope="session")
def nominal(spec):
    """The spec's default corner, for tests of one comparator or writer that no corner changes."""
    return spec.corner()


@pytest.fixture(scope="session")
def header(kit, corner):
    return kit.liberty_header(corner.reference_liberty)


def pytest_sessionstart(session):
    """The session's own run folder: its decks, logs and figures record (read by `partivolt report`
    once published)."""
    import os
    from partivolt import unmet, workdirs
    os.environ[workdirs.RUN_ENV] = str(workdirs.new_run_folder("tests"))
    unmet.write_session(workdirs.source_commit(), "pytest " + " ".join(session.config.invocation_params.args))


def is_sampled(spec, corner):
    """CI characterises the full grid at the default corner, the spec's sample elsewhere."""
    return corner.name != spec.default_corner


def cells_at(corner_name):
    """The cells CI characterises at a corner: every cell at the default corner, the sample's elsewhere."""
    from partivolt.char.cells import CELLS
    return list(CELLS) if corner_name == SPEC.default_corner else list(SPEC.sample["cells"])


_JUDGED = {}     # corner name -> Judged: pytest sets a corner's session fixtures up again when a test
                # parametrises `corner` itself (only_nominal, ...); the library is built once a session


@pytest.fixture(scope="session")
def judged(kit, spec, corner, kit_cells, tmp_path_factory):
    """The corner's Liberty as the project writes it, once a session: characterised (the full grid at
    the default corner, the spec's sample elsewhere), judged, what misses left out, linted
    (partivolt.validate.judge)."""
    from partivolt.validate import judge
    if corner.name not in _JUDGED:
        tmp = tmp_path_factory.mktemp(f"char-{corner.name}")
        _JUDGED[corner.name] = judge.judged_library(
            kit, spec, corner, workdir=tmp / "runs", out=tmp / f"partivolt_{corner.name}.lib",
            sample=is_sampled(spec, corner), kit_cells=kit_cells)
    return _JUDGED[corner.name]


@pytest.fixture(scope="session")
def liberty(judged):
    """The corner's written Liberty (judged: what misses is not in it)."""
    return judged.path


@pytest.fixture(scope="session")
def refs(judged):
    """The validation simulations the corner's Liberty was judged by (the real Liberty and every
    planted fault are judged against them)."""
    return judged.refs


@pytest.fixture(scope="session")
def kit_cells(kit, corner):
    from partivolt.validate import kitref
    return kitref.kit_cells(kit, corner)


@pytest.fixture(scope="session")
def real_figures(judged):
    """Every validation figure of the corner's Liberty, every table before any was left out: the
    clean run planted faults are held against."""
    return judged.figures


@pytest.fixture(scope="session")
def timed(liberty, spec, bus_model):
    """The victim input's edges the corner's Liberty times through the bus path (a left-out table
    leaves its edge untimed: partivolt.validate.path.timed_edges)."""
    from partivolt.validate import path
    return path.timed_edges(liberty, path.design(spec, bus_model.lines))


@pytest.fixture(scope="session")
def not_signed_off(liberty, judged, spec, bus_model):
    """Why the corner's path is not signed off ('' when its Liberty times every edge of the victim
    input: partivolt.validate.path.not_signed_off)."""
    from partivolt.validate import path
    return path.not_signed_off(liberty, path.design(spec, bus_model.lines), judged.left_out)


def views_left_out(corner, judged, measured):
    """Where the corner's Liberty times no edge of the path, OpenSTA has no path to compare: the
    corner's views must be left out and listed (<corner>/left_out.<grid>.views), asserted here."""
    from partivolt import job
    from partivolt.unmet import at, check_figure
    check_figure(at(corner, job.views_id(judged.grid)), False, measured, "the path timed on every edge")


@pytest.fixture(scope="session")
def kit_netlists(kit, tmp_path_factory):
    """The kit cells our standard-Vt cells name, each as its shipped netlist and as its layout
    extracted by Magic, once a session (no corner changes them; partivolt.validate.kitfloor)."""
    from partivolt.validate import kitfloor
    return kitfloor.netlists(kit, tmp_path_factory.mktemp("kit-netlists"))


@pytest.fixture(scope="session")
def kit_floor(kit, spec, corner, kit_netlists, tmp_path_factory):
    """The kit's floor at the corner, built once a session: the kit cells through our characteriser on
    our counterparts' grids, their one-cell Liberty files and the held-out simulations."""
    from partivolt.validate import kitfloor
    return kitfloor.build(kit, spec, corner, kit_netlists, tmp_path_factory.mktemp(f"kitfloor-{corner.name}"))


@pytest.fixture(scope="session")
def kit_floor_figures(kit, corner, kit_floor, tmp_path_factory):
    """Every floor figure of the corner (kitfloor.* and kitfloor_heldout.*), once a session."""
    from partivolt.validate import kitfloor
    tables = kitfloor.kit_tables(kit, corner, [n.name for n in kit_floor.netlists.values()])
    return kitfloor.figures(kit_floor, tables, tmp_path_factory.mktemp(f"kitfloor-figs-{corner.name}"))


# a test of one comparator or writer, which no corner changes: run it at the default corner only
only_nominal = pytest.mark.parametrize("corner", [SPEC.default_corner], indirect=True)


@pytest.fixture(scope="session")
def bus_model(spec, corner):
    """The corner's WireModel from its committed bus case (checked against a fresh build in test_wire)."""
    from partivolt.wire import case
    toml, _ = case.case_paths(corner)
    return case.read(toml)[0]


@pytest.fixture(scope="session")
def bus_layout(kit, spec):
    """The spec's bus, drawn once a session (Magic)."""
    from partivolt.layout.bus import draw
    from partivolt.workdirs import run_dir
    bus = spec.bus
    return draw(kit, run_dir("rc-corners", "draw"), lines=int(bus["lines"]), length=float(bus["length"]),
                layer=bus["layer"])


@pytest.fixture(scope="session")
def rc_caps(kit, bus_layout):
    """{rc: RcCaps}: the drawn bus extracted once a session per RC corner and tool (Magic, OpenRCX)."""
    from partivolt.layout.signoff import extract_rc
    from partivolt.spec import RC_CORNERS
    from partivolt.workdirs import run_dir
    return {rc: extract_rc(kit, bus_layout, rc, run_dir("rc-corners", "extract")) for rc in RC_CORNERS}


@pytest.fixture(scope="session")
def sweep_sample_runs(kit, spec, tmp_path_factory):
    """[SweepRun] of the spec's sweep paths over CI's sample box (spec [sweep.sample]), once a
    session: the sweep tests and the model tests judge the same runs."""
    from partivolt.sweep import path, run
    vdds, temps = spec.sweep_grid(sample=True)
    return run.sweep_runs(kit, spec, path.paths(spec), vdds, temps, tmp_path_factory.mktemp("sweep") / "sweep")


def pytest_sessionfinish(session, exitstatus):
    """After a whole-suite run, every row of the unmet list must have been checked this session:
    a row whose figure no test records any more (renamed, removed) would stay on the list unseen.
    A whole session that passes publishes its figures record (out/tests/latest/figures.jsonl)."""
    import json
    from partivolt.unmet import FIGURES_CASE, figures_file, unchecked
    from partivolt.workdirs import publish
    cfg = session.config
    whole = not cfg.getoption("keyword") and not cfg.getoption("markexpr") and not cfg.getoption("lf", False) \
        and all(a.rstrip("/") in ("tests", str(cfg.rootpath / "tests")) for a in cfg.args)
    if not whole or exitstatus != 0 or not figures_file().exists():
        return
    stale = unchecked(json.loads(line)["id"] for line in figures_file().read_text().splitlines())
    if stale:
        print(f"\nunmet.toml rows that no test checked this session: {', '.join(stale)}")
        session.exitstatus = 1
    elif figures_file().parent.name == FIGURES_CASE:
        print(f"\nfigures record published: {publish(FIGURES_CASE)}")

"""WR-TP of the bus: the fully coupled reference run, the line-by-line relaxation and their
comparison at the far ends (docs/wrtp.md).

    full_run(kit, spec, corner, model, pattern, workdir) -> Waveforms
    relax(kit, spec, corner, model, pattern, workdir, tol=1e-3, max_iter=100, split='current') -> Relaxation
    compare(full, relaxed, corner, header) -> pandas.DataFrame
    run_pattern(kit, spec, corner, model, pattern, workdir, update='two-level') -> (DataFrame, Relaxation, Waveforms)
    twolevel.relax(kit, spec, corner, model, pattern, workdir, full=None) -> TwoLevelRelaxation (a Relaxation)
"""
from pathlib import Path

from . import plots, twolevel
from .accuracy import compare, figures, within
from .full import full_run
from .patterns import PATTERNS, Pattern, pattern
from .relax import Relaxation, jacobi_radius, relax
from .waveforms import Waveforms


# The update run_pattern uses: the two-level one (twolevel.relax: 6 sweeps at N = 4 and 12 where the
# Jacobi sweep takes 18 to 26; docs/wrtp.md), or the paper's plain Jacobi sweep (relax.relax).
UPDATES = {"two-level": twolevel.relax, "jacobi": relax}
DEFAULT_UPDATE = "two-level"


def run_pattern(kit, spec, corner, model, pattern, workdir, update=DEFAULT_UPDATE, plot=None, **relax_args):
    """Full run and WR-TP of one pattern in workdir/{full,wrtp}, the comparison, and the far-end plot
    (to `plot`, default workdir/far_ends.png). update: 'two-level' (default) or 'jacobi' (UPDATES);
    relax_args go to that update's relax."""
    if update not in UPDATES:
        raise ValueError(f"unknown WR-TP update '{update}' (known: {', '.join(UPDATES)})")
    workdir = Path(workdir)
    full = full_run(kit, spec, corner, model, pattern, workdir / "full")
    if update == "two-level":
        relax_args.setdefault("full", full)       # its true error against the full run, a sweep
    relaxed = UPDATES[update](kit, spec, corner, model, pattern, workdir / "wrtp", **relax_args)
    header = kit.liberty_header(corner.reference_liberty)
    th = header.thresholds
    plots.far_ends(full, relaxed.waveforms, plot or workdir / "far_ends.png", vdd=corner.vdd,
                   thresholds=[(th["slew_lower_threshold_pct_rise"] / 100, "slew"),
                               (th["output_threshold_pct_rise"] / 100, "delay"),
                               (th["slew_upper_threshold_pct_rise"] / 100, "slew")])
    table = compare(full, relaxed, corner, header)
    return table, relaxed, full

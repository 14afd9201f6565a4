"""WR-TP of the bus: the fully coupled reference run, the line-by-line relaxation and their
comparison at the far ends (docs/wrtp.md).

    full_run(kit, spec, corner, model, pattern, workdir) -> Waveforms
    relax(kit, spec, corner, model, pattern, workdir, tol=1e-3, max_iter=100, split='current') -> Relaxation
    compare(full, relaxed, corner, header) -> pandas.DataFrame
    run_pattern(kit, spec, corner, model, pattern, workdir) -> (DataFrame, Relaxation, Waveforms)
"""
from pathlib import Path

from . import plots
from .accuracy import compare, figures, within
from .full import full_run
from .patterns import PATTERNS, Pattern, pattern
from .relax import Relaxation, jacobi_radius, relax
from .waveforms import Waveforms


def run_pattern(kit, spec, corner, model, pattern, workdir, **relax_args):
    """Full run and WR-TP of one pattern in workdir/{full,wrtp}, the far-end plot, the comparison."""
    workdir = Path(workdir)
    full = full_run(kit, spec, corner, model, pattern, workdir / "full")
    relaxed = relax(kit, spec, corner, model, pattern, workdir / "wrtp", **relax_args)
    plots.far_ends(full, relaxed.waveforms, workdir / "far_ends.png")
    table = compare(full, relaxed, corner, kit.liberty_header(corner.reference_liberty))
    return table, relaxed, full

"""The library build: characterise every cell, write the Liberty, lint it."""
from ..errors import PartivoltError, ToolError
from ..views import liberty, liberty_lint
from ..workdirs import run_dir
from . import cells as cell_lib
from .nldm import characterise


def library_path(corner):
    """Where the corner's Liberty is written unless told: the current run folder's <corner>/."""
    return run_dir(corner.name) / f"partivolt_{corner.name}.lib"


def build_library(kit, spec, corner, workdir=None, out=None, sample=False, progress=None, cells=None):
    """Characterise the cells at `corner`, write and lint their Liberty; returns its path.

    workdir: folder for the ngspice run folders (default <run folder>/<corner>/char);
    out: the Liberty file to write (default library_path(corner));
    sample: only the spec's sampled cells on its sampled grid (spec.sample), as CI builds them
        at every corner but the default;
    progress(done, total): called as each arc's ngspice run ends;
    cells: these cells only (names; default every cell, or the sample's when sampled).
    Raises PartivoltError if a committed netlist disagrees with its device table (cells.toml: checked
    before any simulation, as LVS before characterisation), SimulationError (naming the deck) if a
    measure fails, ToolError listing the lint's problems.
    """
    names = list(cells) if cells else spec.sample["cells"] if sample else list(cell_lib.CELLS)
    problems = [f"{n}: {p}" for n in names for p in cell_lib.check_netlist(cell_lib.cell(n))]
    if problems:
        raise PartivoltError("netlist against device table (cells.toml): " + "; ".join(problems))
    model = characterise(kit, spec, corner, workdir, cells=names, sample=sample, progress=progress)
    header = kit.liberty_header(corner.reference_liberty)
    path = liberty.write(model, header, corner, spec, out or library_path(corner))
    problems = liberty_lint.lint(path)
    if problems:
        raise ToolError(f"liberty lint: {path}: {len(problems)} problem(s):\n  " + "\n  ".join(problems))
    return path

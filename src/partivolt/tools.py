"""The EDA tools the flow runs, found on PATH; a missing one is a MissingTool error, never a traceback."""
import shutil

from .errors import MissingTool

# What each job runs: checked, all at once, before the job starts (partivolt.preflight).
NEEDED = {
    "run": ("ngspice", "magic", "klayout", "netgen", "openroad", "sta", "yosys"),
    "sweep": ("ngspice",),
    "fd": ("ngspice",),
    "kit": ("ngspice", "magic", "klayout", "netgen", "openroad", "sta", "yosys"),
}


def executable(name):
    """Full path of a tool on PATH (ngspice, sta, yosys, magic, klayout, netgen, openroad)."""
    exe = shutil.which(name)
    if not exe:
        raise MissingTool([name])
    return exe


def missing(names):
    """The tools of `names` that are not on PATH, in order."""
    return [n for n in names if not shutil.which(n)]

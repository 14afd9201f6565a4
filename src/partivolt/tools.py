"""The EDA tools the flow runs, found on PATH; a missing one is a NoKit error, never a traceback."""
import shutil

from .errors import NoKit


def executable(name):
    """Full path of a tool on PATH (ngspice, sta, yosys, magic, klayout, netgen)."""
    exe = shutil.which(name)
    if not exe:
        raise NoKit(f"{name} (not on PATH)")
    return exe

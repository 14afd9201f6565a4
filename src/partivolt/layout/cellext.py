"""The kit's standard cells from their layouts: Magic extracts a cell's .mag (the kit's
libs.ref/<library>/mag/) into a SPICE subcircuit with its transistors and parasitic capacitors
(cellext.tcl). Magic exits 0 whatever happens, and loads a missing cell as a new empty one: the
netlist is judged by what it holds (check_netlist), and a run that misses a part fails naming it.
"""
import re
import shutil
from pathlib import Path

from ..errors import ToolError
from . import tools

LIBRARY = "sky130_fd_sc_hd"
# a transistor of the kit's primitives, as ext2spice writes it: X<n> d g s b sky130_fd_pr__<model> ...
_DEVICE = re.compile(r"^X\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__\w+", re.I)
_CAPACITOR = re.compile(r"^C\S*\s+\S+\s+\S+\s+\S+", re.I)


def mag_path(kit, cell):
    """The kit's layout of `cell` (a path, whether or not the file is there)."""
    return kit.root / "libs.ref" / LIBRARY / "mag" / f"{cell}.mag"


def check_netlist(path, cell):
    """What an extracted netlist lacks: its subcircuit `cell`, a transistor in it, a capacitor in it.
    [] when it holds all three."""
    path = Path(path)
    if not path.is_file():
        return [f"no netlist {path}"]
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+\S.*?$(.*?)^\.ends", path.read_text(errors="replace"),
                  re.M | re.S | re.I)
    if not m:
        return [f"no .subckt {cell} ... .ends with ports"]
    body = [line.strip() for line in m.group(1).splitlines()]
    missing = []
    if not any(_DEVICE.match(line) for line in body):
        missing.append(f"no transistor in .subckt {cell}")
    if not any(_CAPACITOR.match(line) for line in body):
        missing.append(f"no capacitor in .subckt {cell} (cthresh not applied?)")
    return missing


def extract(kit, cell, workdir, mag=None):
    """Extract the kit's layout of `cell` in `workdir` (a run folder); returns the netlist's path.

    mag: the layout to extract (default the kit's, mag_path). Raises ToolError naming what is missing:
    the .mag, or in the netlist the subcircuit, its transistors or its capacitors.
    """
    mag = Path(mag) if mag is not None else mag_path(kit, cell)
    if not mag.is_file():
        raise ToolError(f"cellext: no layout {mag} of {cell}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copy(mag, workdir / f"{cell}.mag")
    (netlist,) = tools.magic("cellext", kit, "cellext.tcl", workdir, [f"{cell}.spice"], {"cell_name": cell})
    missing = check_netlist(netlist, cell)
    if missing:
        raise ToolError(f"cellext: {netlist} (from {mag}): {'; '.join(missing)} "
                        f"(log {workdir / 'cellext.log'})")
    return netlist

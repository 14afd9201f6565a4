"""Draw an N-line metal bus at the kit's minimum width and spacing (bus.tcl, batch Magic)."""
from dataclasses import dataclass
from pathlib import Path

from . import tools
from .rules import manufacturing_grid, metal_rules

MARKER_LENGTH = 0.5     # um of rmetalN in the middle of each wire: a device for LVS to compare
MIN_LENGTH = 10.0       # um: room for the end labels and the marker (L/2) apart


@dataclass(frozen=True)
class Layout:
    """Files and drawn values of one bus layout (lengths in um)."""
    cell: str
    mag: Path           # with the resistor markers: DRC and LVS
    gds: Path
    plain_mag: Path     # same metal without markers: capacitance extraction
    lines: int
    length: float
    layer: str
    width: float
    spacing: float
    marker_length: float

    @property
    def plain_cell(self):
        return self.plain_mag.stem


def draw(kit, workdir, lines=4, length=300.0, layer="met1"):
    """Draw the bus in `workdir` with Magic; returns its Layout.

    Parameters
    ----------
    kit : partivolt.kit.Kit
    workdir : path, the run folder (created)
    lines : int, at least 2
    length : float, um, at least MIN_LENGTH
    layer : 'met1' .. 'met5'
    """
    if int(lines) != lines or lines < 2:
        raise ValueError(f"a bus has at least 2 lines, not {lines}")
    if not length >= MIN_LENGTH:
        raise ValueError(f"bus length {length} um is under {MIN_LENGTH} um")
    width, spacing = metal_rules(kit, layer)
    grid = manufacturing_grid(kit)
    n = layer[-1]
    cell = f"bus{lines}"
    params = dict(bus_cell=cell, bus_lines=int(lines), bus_width=width, bus_spacing=spacing,
                  bus_length=float(length), bus_grid=grid, bus_metal=f"metal{n}",
                  bus_marker=f"rmetal{n}", bus_marker_length=MARKER_LENGTH)
    mag, plain, gds = tools.magic("magic_draw", kit, "bus.tcl", workdir,
                                  [f"{cell}.mag", f"{cell}_plain.mag", f"{cell}.gds"], params)
    return Layout(cell=cell, mag=mag, gds=gds, plain_mag=plain, lines=int(lines),
                  length=round(round(float(length) / grid) * grid, 6), layer=layer, width=width,
                  spacing=spacing, marker_length=MARKER_LENGTH)

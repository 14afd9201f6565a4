"""The driver-plus-wire path of the (V, T) sweep and its line's data (docs/sweep.md).

A path is one of the project's own cells (the driver, its committed netlist tests/cases/<cell>.sp)
driving one met1 line of the bus's cross-section into a receiver cell (its input pin is the load):

    in (ideal ramp) -> driver -> near ==[ met1 line, N pi sections ]== far -> receiver

The line is the bus's inner line (line `line` of the committed default-corner bus case,
tests/cases/bus4_met1_tt_025C_1v80.toml, RC corner nom) with its quiet neighbours grounded, so its
capacitance a um is its ground C plus every coupling C of that line. Its resistance a um is the kit's
met1 resistor (partivolt.wire.resistance.kit_resistor, RC corner nom) at the kit's tref,

    r0 = rsh / (W - 2 dw)        ohm/um,      r(T) = r0 (1 + tc1 (T - tref) + tc2 (T - tref)^2)

which the decks write as ngspice R elements with tc1 / tc2 and `.options tnom = tref`, so that R
follows the temperature inside one process (the same R(T) the corners use; docs/metal-r.md).
"""
from dataclasses import dataclass
from pathlib import Path as FilePath

import numpy as np

from .. import REPO_DIR
from ..char import cells as cell_lib
from ..errors import SpecError
from ..wire import case
from ..wire.geometry import cross_section
from ..wire.resistance import kit_resistor

RC_CORNER = "nom"      # the bus case's RC corner, and the resistor's


@dataclass(frozen=True)
class Path:
    """One path of the sweep: driver cell, line length and its name, receiver, process section."""
    driver: str
    length_name: str       # 'cell' (cell-dominated) or 'wire' (wire-dominated)
    length_um: float
    receiver: str
    section: str
    segments: int          # pi sections of the line
    r_scale: float = 1.0   # the line's R times this: R_FREE_SCALE is the R = 0 twin of the wire share

    @property
    def name(self):
        """'INV_X1-cell' ('INV_X1-cell-no-r' for the R = 0 twin)"""
        return f"{self.driver}-{self.length_name}" + ("" if self.r_scale == 1.0 else "-no-r")


@dataclass(frozen=True)
class Line:
    """The met1 line a um: R at the kit's tref with its temperature law, C to ground (neighbours
    grounded), and where each came from."""
    width_um: float
    r0_ohm_per_um: float   # at tref
    tc1: float             # 1/C
    tc2: float             # 1/C^2
    tref: float            # C
    c_f_per_um: float      # ground C + both couplings, F/um
    l_h_per_um: float      # partial self inductance, H/um (left out of the decks; docs/sweep.md)
    sources: str

    def r_per_um(self, temperature):
        """ohm/um at `temperature` C."""
        dt = temperature - self.tref
        return self.r0_ohm_per_um * (1.0 + self.tc1 * dt + self.tc2 * dt * dt)


def case_file(spec):
    """The bus case the line's C comes from (spec [sweep] bus_case, relative to the repository)."""
    p = FilePath(spec.sweep["bus_case"])
    return p if p.is_absolute() else REPO_DIR / p


def line(kit, spec, section):
    """The Line of the spec's sweep in process section `section` (C from the bus case, R from the kit)."""
    sw = spec.sweep
    path = case_file(spec)
    model, d = case.read(path)
    k = int(sw["line"]) - 1
    if d["bus"]["rc_corner"] != RC_CORNER or model.layer != "met1" or not 0 <= k < model.lines:
        raise SpecError(f"{spec.path}: [sweep] bus_case {path} must be a met1 case at RC corner "
                        f"{RC_CORNER} with a line {k + 1}")
    c = float(model.c[k, k])          # Maxwell diagonal: ground C + every coupling, all to ground
    res = kit_resistor(kit, section, model.layer, RC_CORNER)
    width = cross_section(kit, RC_CORNER, model.layer).width
    return Line(width_um=width, r0_ohm_per_um=res.r_per_um(width, res.tref), tc1=res.tc1, tc2=res.tc2,
                tref=res.tref, c_f_per_um=c, l_h_per_um=float(model.l[k, k]),
                sources=f"C: line {k + 1} of {path.name} (ground {model.c_ground()[k] * 1e15:.6g} fF/um "
                        f"+ couplings, neighbours grounded); R: {res.device} of the kit, rsh {res.rsh:g} "
                        f"ohm/sq, dw {res.dw:g} um, W {width:g} um, tc1 {res.tc1:g}, tc2 {res.tc2:g}, "
                        f"tref {res.tref:g} C")


def paths(spec, section=None, drivers=None):
    """The spec's paths: every driver at each of the two lengths, in section `section` (default the
    spec's [sweep] section). `drivers` narrows the spec's drivers (each must be a cell)."""
    sw = spec.sweep
    section = section or sw["section"]
    check_section(spec, section)
    drivers = list(drivers or sw["drivers"])
    for d in drivers:
        check_cell(spec, d, "driver")
    return [Path(driver=d, length_name=name, length_um=float(um), receiver=sw["receiver"], section=section,
                 segments=int(sw["segments"]))
            for d in drivers for name, um in sw["lengths"].items()]


def check_section(spec, section):
    if section not in spec.sweep["sections"]:
        raise SpecError(f"unknown section '{section}' for the sweep (the spec's [sweep] sections: "
                        f"{', '.join(spec.sweep['sections'])})")


def check_cell(spec, name, role):
    """A driver or receiver must be one of the project's cells with one input (an inverter or buffer)."""
    if name not in cell_lib.CELLS:
        raise SpecError(f"{role} '{name}' is not a cell of {cell_lib.CELLS_FILE.name} "
                        f"(cells: {', '.join(cell_lib.CELLS)})")
    if len(cell_lib.CELLS[name].inputs) != 1:
        raise SpecError(f"{role} '{name}' has {len(cell_lib.CELLS[name].inputs)} inputs; a path's "
                        f"{role} is a one-input cell")


def elmore(path, line_, r_driver, c_in, temperature):
    """s, the far end's Elmore time constant: driver resistance r_driver (ohm) into the whole line
    and the receiver's input c_in (F), plus the line's own R into half its C and c_in."""
    r = line_.r_per_um(temperature) * path.length_um
    c = line_.c_f_per_um * path.length_um
    return r_driver * (c + c_in) + r * (0.5 * c + c_in)


def node_caps(line_, length_um, segments):
    """F at each of the segments+1 nodes of the pi ladder (half a section's C at each end)."""
    from ..wire import node_weights
    return node_weights(segments) * line_.c_f_per_um * length_um / segments


# The wire share's "R = 0" line: the same deck with R x 1e-4 (a zero-ohm ladder makes ngspice's
# matrix singular); 1e-4 of the line's R moves no delay by a measurable amount (docs/sweep.md).
R_FREE_SCALE = 1e-4


# What makes a length cell- or wire-dominated: the wire's share of the delay below / above these
# (at the nominal supply and temperature, both edges).
CELL_DOMINATED_SHARE = 0.15
WIRE_DOMINATED_SHARE = 0.5


def wire_share(d_line, d_no_r):
    """1 - D(line R = 0, same C) / D(line): the wire's share of a path's delay."""
    return 1.0 - np.asarray(d_no_r, float) / np.asarray(d_line, float)

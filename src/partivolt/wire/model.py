"""Build the bus's WireModel at a corner: R from the kit's resistor model of the corner's RC corner
at its temperature, L from the bar formula, C from the extractions of the corner's RC corner
(ground from OpenRCX, coupling from Magic: capacitance.RcCaps); and the independent checks of
each (docs/wire-model.md).
"""
from dataclasses import dataclass

import numpy as np

from . import WireModel
from ..acceptance import L_REL
from .capacitance import coupling_components, ground_components, isolated_ground
from .geometry import cross_section
from .inductance import gmd_matrix, partial_matrix
from .resistance import kit_resistor

FF = 1e-15


def build(kit, spec, corner, buscap):
    """The bus's p.u.l. model at `corner`.

    Parameters
    ----------
    kit, spec, corner : the kit, spec and named corner
    buscap : capacitance.RcCaps of corner.rc_corner (ground (N,) and coupling (N, N) fF/um,
        length um); capacitance of another RC corner, or of none, is refused

    Returns
    -------
    WireModel with r (N,) ohm/um at corner.temperature and corner.rc_corner, l (N, N) H/um,
    c (N, N) F/um.
    """
    rc = getattr(buscap, "rc_corner", None)
    if rc != corner.rc_corner:
        raise ValueError(f"corner {corner.name} pairs RC corner {corner.rc_corner}, the capacitance "
                         f"given is of RC corner {rc}")
    bus = spec.bus
    n, length, layer = int(bus["lines"]), float(bus["length"]), bus["layer"]
    ground = np.asarray(buscap.ground, float)
    coupling = np.asarray(buscap.coupling, float)
    if ground.shape != (n,) or coupling.shape != (n, n):
        raise ValueError(f"extraction has {ground.shape[0]} lines, the spec's bus {n}")
    if abs(buscap.length - length) > 1e-3 * length:
        raise ValueError(f"extraction is of a {buscap.length} um bus, the spec's is {length} um")
    xs = cross_section(kit, corner.rc_corner, layer)
    r = kit_resistor(kit, corner.section, layer, rc_corner=corner.rc_corner).r_per_um(xs.width, corner.temperature)
    l = partial_matrix(xs.width, xs.thickness, length, xs.pitch, n) / length
    return WireModel.from_caps(length=length, segments=int(bus["segments"]), r=np.full(n, r), l=l,
                               c_ground=ground * FF, c_coupling=coupling * FF,
                               temperature=corner.temperature, layer=layer)


@dataclass(frozen=True)
class Check:
    """One independent check: model value(s) against a second source, relative error and bound."""
    name: str
    model: object
    reference: object
    error: float          # worst relative error
    bound: float

    @property
    def ok(self):
        return within(self.error, self.bound)


def relative_error(model, reference):
    """Worst |model / reference - 1| over the entries (arrays or numbers)."""
    m, ref = np.asarray(model, float), np.asarray(reference, float)
    return float(np.max(np.abs(m / ref - 1.0)))


def within(error, bound=L_REL):
    """The comparator of the wire model's checks (L: acceptance.L_REL): a worst relative error
    passes at or below the bound."""
    return error <= bound


def check_l(model, kit, spec, corner):
    """The model's L (H/um) against the filament formula at the GMD."""
    xs = cross_section(kit, corner.rc_corner, model.layer)
    ref = gmd_matrix(xs.width, xs.thickness, model.length, xs.pitch, model.lines) / model.length
    return Check("L vs filament-GMD formula", model.l, ref, relative_error(model.l, ref), L_REL)


def field_reference(kit, lines, layer="met1"):
    """(ground (N,), isolated) fF/um of the bus cross-section by the 2-D field solve (homogeneous
    oxide: only ratios are compared)."""
    from .fieldsolve import bus_cross_section, bus_ground_c
    solved = bus_ground_c(bus_cross_section(kit, layer), lines=lines)
    return np.asarray(solved.bus.ground_ff, float), solved.isolated_ground


def check_c(caps, kit, field, layer="met1"):
    """[capacitance.Component] of the adopted C of an RC corner, each against its reference.

    caps : capacitance.RcCaps; field : (ground (N,), isolated) of field_reference.
    Coupling (Magic's) against OpenRCX's extraction of the same RC corner; ground (OpenRCX's)
    against the field solve, each relative to an isolated line's.
    """
    rc = caps.rc_corner
    return (ground_components(rc, caps.ground, isolated_ground(kit, rc, layer), *field)
            + coupling_components(rc, caps.coupling, caps.openrcx.coupling))

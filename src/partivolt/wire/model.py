"""Build the bus's WireModel: R from the kit's resistor model, L from the bar formula, C from the
layout extraction; and the independent checks of each (docs/wire-model.md).
"""
from dataclasses import dataclass

import numpy as np

from . import WireModel
from .capacitance import bus_caps, check_caps, rules_table
from .geometry import cross_section
from .inductance import gmd_matrix, partial_matrix
from .resistance import kit_resistor

FF = 1e-15

# Bounds of the independent checks, each tight enough to catch a factor of 2 (docs/wire-model.md)
R_BOUND = 0.02      # ngspice's own res_generic_m1 (which uses TNOM 27 C, not tref: 0.97 % at 25 C)
L_BOUND = 0.01      # second formula (filament at the GMD); measured agreement is about 1e-4
C_BOUND = 0.15      # OpenRCX rules: each line's total and each neighbour coupling


def build(kit, spec, corner, buscap):
    """The bus's p.u.l. model at `corner`.

    Parameters
    ----------
    kit, spec, corner : the kit, spec and named corner
    buscap : partivolt.layout.signoff.BusCap (ground (N,) and coupling (N, N) fF/um, length um)

    Returns
    -------
    WireModel with r (N,) ohm/um at corner.temperature, l (N, N) H/um, c (N, N) F/um.
    """
    bus = spec.bus
    n, length, layer = int(bus["lines"]), float(bus["length"]), bus["layer"]
    ground = np.asarray(buscap.ground, float)
    coupling = np.asarray(buscap.coupling, float)
    if ground.shape != (n,) or coupling.shape != (n, n):
        raise ValueError(f"extraction has {ground.shape[0]} lines, the spec's bus {n}")
    if abs(buscap.length - length) > 1e-3 * length:
        raise ValueError(f"extraction is of a {buscap.length} um bus, the spec's is {length} um")
    xs = cross_section(kit, corner.rc_corner, layer)
    r = kit_resistor(kit, corner.section, layer).r_per_um(xs.width, corner.temperature)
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
        return self.error <= self.bound


def relative_error(model, reference):
    """Worst |model / reference - 1| over the entries (arrays or numbers)."""
    m, ref = np.asarray(model, float), np.asarray(reference, float)
    return float(np.max(np.abs(m / ref - 1.0)))


def check_l(model, kit, spec, corner):
    """The model's L (H/um) against the filament formula at the GMD."""
    xs = cross_section(kit, corner.rc_corner, model.layer)
    ref = gmd_matrix(xs.width, xs.thickness, model.length, xs.pitch, model.lines) / model.length
    return Check("L vs filament-GMD formula", model.l, ref, relative_error(model.l, ref), L_BOUND)


def check_c(ground, coupling, kit, corner, layer="met1", bound=C_BOUND):
    """Extracted caps (fF/um) against the kit's OpenRCX rules at the bus's spacing."""
    xs = cross_section(kit, corner.rc_corner, layer)
    rules = bus_caps(rules_table(kit, corner.rc_corner, layer), len(ground), xs.spacing)
    c = check_caps(ground, coupling, rules, bound)
    return Check("C vs OpenRCX rules", (c.total_ratio, c.coupling_ratio), rules, c.worst, bound)

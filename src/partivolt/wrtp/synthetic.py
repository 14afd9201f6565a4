"""An N-line minimum-pitch bus built from a committed bus case, for the cost benchmark
(scripts/bench_wrtp.py): no layout, no extraction, the case's per-um values replicated.

    min_pitch_bus(kit, corner, case_model, lines) -> WireModel

From the case (a WireModel read from tests/cases/bus4_met1_<corner>.toml):
  R  every line the case's R (one value: the case's lines are equal);
  C  ground: lines 1 and N the case's outer lines' (its lines 1 and N), every other line the case's
     inner line 2's; coupling only between neighbours: pair (1, 2) the case's pair (1, 2), pair
     (N-1, N) the case's last pair, every inner pair the case's pair (2, 3). A case that couples
     lines further apart than neighbours is refused (the sidewall table couples neighbours only);
  L  the exact partial inductance of N bars (partivolt.wire.inductance.partial_matrix) of the
     kit's met1 cross-section at the corner's RC corner (width, thickness, pitch) and the case's
     length, per um: the same formula and inputs the case's own L came from (wire.model.build),
     checked against the case's L at its own N.
"""
import numpy as np

from ..wire import WireModel
from ..wire.geometry import cross_section
from ..wire.inductance import partial_matrix

L_MATCH = 1e-5      # relative: the case file prints 6 digits


def min_pitch_bus(kit, corner, case_model, lines):
    """WireModel of `lines` (>= 2) lines replicating `case_model` (at least 3 lines) as the module
    docstring says; raises ValueError if the case is not a plain neighbour-coupled bus."""
    c = case_model
    n0, n = c.lines, int(lines)
    if n0 < 3 or n < 2:
        raise ValueError(f"need a case of at least 3 lines and at least 2 lines out, not {n0} and {n}")
    if np.ptp(c.r) > 1e-12 * abs(c.r[0]):
        raise ValueError(f"the case's lines have different R: {c.r}")
    cc = -c.c.copy()
    np.fill_diagonal(cc, 0.0)
    far = [(i, j) for i in range(n0) for j in range(i + 2, n0) if cc[i, j] != 0]
    if far:
        raise ValueError(f"the case couples lines further apart than neighbours: {far}")
    g0 = c.c_ground()
    ground = np.full(n, g0[1])
    ground[0], ground[-1] = g0[0], g0[-1]
    pair = np.full(n - 1, cc[1, 2])
    pair[0], pair[-1] = cc[0, 1], cc[n0 - 2, n0 - 1]
    coupling = np.diag(pair, 1) + np.diag(pair, -1)
    xs = cross_section(kit, corner.rc_corner, c.layer)
    l_case = partial_matrix(xs.width, xs.thickness, c.length, xs.pitch, n0) / c.length
    err = np.max(np.abs(l_case / c.l - 1))
    if err > L_MATCH:
        raise ValueError(f"the case's L is not the bar formula's for this kit and corner ({err:.2g} off)")
    l = partial_matrix(xs.width, xs.thickness, c.length, xs.pitch, n) / c.length
    return WireModel.from_caps(length=c.length, segments=c.segments, r=np.full(n, c.r[0]), l=l,
                               c_ground=ground, c_coupling=coupling, temperature=c.temperature,
                               layer=c.layer)

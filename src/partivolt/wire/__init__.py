"""Per-unit-length model of a uniform coupled bus: R, L and C matrices per um.

Units are SI per micrometre: ohm/um, H/um, F/um. C is the Maxwell matrix: the diagonal
holds each line's total capacitance (to ground plus every coupling), the off-diagonal
entries are minus the coupling capacitances.
"""
from dataclasses import dataclass

import numpy as np


def node_weights(segments):
    """Share of one section's C held by each of the segments+1 nodes of a line of pi sections."""
    w = np.ones(segments + 1)
    w[0] = w[-1] = 0.5
    return w


@dataclass
class WireModel:
    length: float          # um
    segments: int          # lumped RLC sections a line
    r: np.ndarray          # (N,) ohm/um at the corner temperature
    l: np.ndarray          # (N, N) H/um, partial self (diagonal) and mutual inductance
    c: np.ndarray          # (N, N) F/um, Maxwell capacitance matrix
    temperature: float     # C, at which r was taken
    layer: str = "met1"

    @property
    def lines(self):
        return len(self.r)

    def c_ground(self):
        """(N,) F/um from each line to ground: the row sums of the Maxwell matrix."""
        return self.c.sum(axis=1)

    def c_coupling(self, i, j):
        """F/um between lines i and j (0-based)."""
        return -self.c[i, j]

    @classmethod
    def from_caps(cls, length, segments, r, l, c_ground, c_coupling, temperature, layer="met1"):
        """Build the Maxwell matrix from ground caps (N,) and a symmetric coupling matrix (N, N)."""
        cc = np.array(c_coupling, dtype=float)
        np.fill_diagonal(cc, 0.0)
        c = -cc + np.diag(np.asarray(c_ground, dtype=float) + cc.sum(axis=1))
        return cls(length=length, segments=segments, r=np.asarray(r, float), l=np.asarray(l, float),
                   c=c, temperature=temperature, layer=layer)

"""Waveforms of the bus on the stimulus's common time grid, read from ngspice raw files."""
from dataclasses import dataclass

import numpy as np

from ..errors import SimulationError
from .patterns import Pattern, Stimulus


@dataclass
class Waveforms:
    """Node voltages of every line (V) on the grid t (s)."""
    pattern: Pattern
    stimulus: Stimulus
    t: np.ndarray        # (T,)
    vin: np.ndarray      # (N, T) driver inputs
    v: np.ndarray        # (N, S+1, T) line nodes, 0 = driver output, S = far end
    vout: np.ndarray     # (N, T) receiver outputs
    decks: tuple = ()    # the decks that produced them, named when a measure fails

    @property
    def far(self):
        """(N, T) far ends (receiver inputs)."""
        return self.v[:, -1, :]


def resample(raw, names, grid, where):
    """(len(names), T) traces of a raw-file dict interpolated onto `grid`."""
    t = raw["time"]
    if t[-1] < grid[-1] * (1 - 1e-9):
        raise SimulationError(f"{where}: the run stops at {t[-1]:.4g} s, before {grid[-1]:.4g} s")
    out = np.empty((len(names), len(grid)))
    for i, n in enumerate(names):
        if n not in raw:
            raise SimulationError(f"{where}: no vector {n} in the raw file")
        out[i] = np.interp(grid, t, raw[n])
    return out


def read_line(raw, k, segments, grid, path):
    """One line's vectors from a raw file's traces (`raw`, read from `path`): dict of vin, vout
    (T,), v (S+1, T) node voltages and, from a WR-TP line run, vl (S, T) inductor voltages
    v(b)-v(c), il (S, T) inductor currents and ic (S+1, T) currents into the node capacitors."""
    s = segments
    nodes = resample(raw, [f"v(l{k}_{i})" for i in range(s + 1)], grid, path)
    ends = resample(raw, [f"v(in{k})", f"v(out{k})"], grid, path)
    out = dict(vin=ends[0], vout=ends[1], v=nodes)
    if f"v(b{k}_1)" in raw:
        b = resample(raw, [f"v(b{k}_{i})" for i in range(1, s + 1)], grid, path)
        c = resample(raw, [f"v(c{k}_{i})" for i in range(1, s + 1)], grid, path)
        out["vl"] = b - c
        out["il"] = resample(raw, [_current_name(raw, f"vl{k}_{i}", path) for i in range(1, s + 1)],
                             grid, path)
        out["ic"] = resample(raw, [_current_name(raw, f"vs{k}_{i}", path) for i in range(s + 1)],
                             grid, path)
    return out


def _current_name(raw, source, where):
    """ngspice names a source's current i(src) or src#branch, by version."""
    for n in (f"i({source})", f"{source}#branch"):
        if n in raw:
            return n
    raise SimulationError(f"{where}: no current of {source} in the raw file")

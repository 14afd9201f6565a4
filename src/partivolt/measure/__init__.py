"""Delay, slew and glitch on sampled waveforms: pure NumPy, no simulator.

Thresholds are fractions of VDD, taken from the Liberty header (pct * 0.01).
"""
from dataclasses import dataclass

import numpy as np


# Settled: an output within this fraction of VDD of its rail. One value for the bus runs and WR-TP
# (wrtp.accuracy), characterisation (char.nldm) and the drive the windows are sized from
# (char.drive): a line that starts an edge this far from its rail shifts that edge's 50 % crossing
# by about 1.4 x 0.5 % of its delay, well inside the 5 % bound.
SETTLE_TOL = 0.005


class MeasureFailed(ValueError):
    """A waveform never crossed the level asked for."""


@dataclass(frozen=True)
class Thresholds:
    """Trip points as fractions of VDD, from a Liberty header's *_pct_* attributes."""
    input_rise: float = 0.5
    input_fall: float = 0.5
    output_rise: float = 0.5
    output_fall: float = 0.5
    slew_lower_rise: float = 0.2
    slew_upper_rise: float = 0.8
    slew_lower_fall: float = 0.2
    slew_upper_fall: float = 0.8

    @classmethod
    def from_header(cls, header):
        t = header.thresholds
        return cls(*(0.01 * t[k] for k in (
            "input_threshold_pct_rise", "input_threshold_pct_fall",
            "output_threshold_pct_rise", "output_threshold_pct_fall",
            "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
            "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")))


def crossing(t, v, level, rising, after=0.0):
    """First time after `after` that v crosses `level` in the given direction (linear interpolation)."""
    t = np.asarray(t)
    v = np.asarray(v)
    above = v >= level
    idx = np.nonzero((above[1:] != above[:-1]) & (t[1:] > after))[0]
    for i in idx:
        if bool(above[i + 1]) == rising:
            v0, v1 = v[i], v[i + 1]
            return t[i] + (level - v0) * (t[i + 1] - t[i]) / (v1 - v0)
    raise MeasureFailed(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V after {after:.4g} s")


def delay(t, vin, vout, vdd, in_rising, out_rising, th=Thresholds(), after=0.0):
    """Input threshold crossing to output threshold crossing."""
    lin = (th.input_rise if in_rising else th.input_fall) * vdd
    lout = (th.output_rise if out_rising else th.output_fall) * vdd
    t0 = crossing(t, vin, lin, in_rising, after)
    # the output may cross before the input does (slow input, fast cell): search from `after`
    return crossing(t, vout, lout, out_rising, after) - t0


def slew(t, v, vdd, rising, th=Thresholds(), after=0.0):
    """Lower-to-upper threshold time (20-80 by the kit's header), not derated."""
    lo = (th.slew_lower_rise if rising else th.slew_lower_fall) * vdd
    hi = (th.slew_upper_rise if rising else th.slew_upper_fall) * vdd
    if rising:
        return crossing(t, v, hi, True, after) - crossing(t, v, lo, True, after)
    return crossing(t, v, lo, False, after) - crossing(t, v, hi, False, after)


def glitch_peak(v, quiet_level):
    """Largest excursion of a quiet line from the level it rests at (V, signed)."""
    d = np.asarray(v) - quiet_level
    return float(d[np.argmax(np.abs(d))])

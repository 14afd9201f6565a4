"""Switching patterns of the bus and the stimulus: input ramps and the simulated time window.

Pattern names (spec.bus.victim is the 1-based victim line v):
  'single'   : line v switches, every other line is quiet;
  'opposite' : lines v-1 and v+1 switch opposite to line v, the others are quiet.
Line v's input rises at t_rise and falls at t_fall (two edges per run). A quiet line's input
stays low, so its driver holds the line high.
"""
from dataclasses import dataclass

import numpy as np

from ..decks import pwl

PATTERNS = ("single", "opposite")
T_FIRST = 50e-12        # s, start of the first input ramp
EDGE_WINDOW = 2.0e-9    # s, from one input edge to the next: every line settles within it
GRID_STEP = 2e-12       # s, the common time grid (and the runs' largest step)


@dataclass(frozen=True)
class Pattern:
    name: str
    signs: tuple        # per line: +1 switches with the victim, -1 opposite to it, 0 quiet
    victim: int         # 1-based

    @property
    def lines(self):
        return len(self.signs)

    def switching(self):
        """1-based lines that switch."""
        return [k + 1 for k, s in enumerate(self.signs) if s]

    def quiet(self):
        return [k + 1 for k, s in enumerate(self.signs) if not s]


def pattern(spec, name):
    """The named Pattern for the spec's bus."""
    n, v = int(spec.bus["lines"]), int(spec.bus["victim"])
    if not 1 <= v <= n:
        raise ValueError(f"victim line {v} is not one of 1..{n}")
    if name == "single":
        signs = [1 if k == v else 0 for k in range(1, n + 1)]
    elif name == "opposite":
        signs = [1 if k == v else -1 if abs(k - v) == 1 else 0 for k in range(1, n + 1)]
    else:
        raise ValueError(f"unknown pattern '{name}' (known: {', '.join(PATTERNS)})")
    return Pattern(name=name, signs=tuple(signs), victim=v)


@dataclass(frozen=True)
class Stimulus:
    """Input ramps of one run and its time grid (s, V)."""
    vdd: float
    ramp: float                 # s, 0-100 % duration of an input ramp
    t_rise: float = T_FIRST     # s, victim input starts rising
    window: float = EDGE_WINDOW
    step: float = GRID_STEP

    @property
    def t_fall(self):
        """s, victim input starts falling."""
        return self.t_rise + self.window

    @property
    def tstop(self):
        return self.t_fall + self.window

    def grid(self):
        """The common time grid, 0 .. tstop by `step`."""
        n = int(round(self.tstop / self.step))
        return np.arange(n + 1) * self.step

    def input_wave(self, sign):
        """(times, volts) of a line's input: +1 like the victim, -1 opposite, 0 quiet (low)."""
        lo, hi = (0.0, self.vdd) if sign >= 0 else (self.vdd, 0.0)
        if sign == 0:
            return [0.0, self.tstop], [0.0, 0.0]
        t = [0.0, self.t_rise, self.t_rise + self.ramp, self.t_fall, self.t_fall + self.ramp, self.tstop]
        return t, [lo, lo, hi, hi, lo, lo]

    def input_pwl(self, sign):
        return pwl(*self.input_wave(sign))


def stimulus(spec, corner, header):
    """Stimulus whose ramps have the spec's SDC input transition (ns) between the header's slew
    thresholds, after its slew_derate_from_library; one ramp serves both edges."""
    th = header.thresholds
    spans = [0.01 * (th[f"slew_upper_threshold_pct_{e}"] - th[f"slew_lower_threshold_pct_{e}"])
             for e in ("rise", "fall")]
    if abs(spans[0] - spans[1]) > 1e-12:
        raise ValueError(f"rise and fall slew thresholds span {spans[0]:g} and {spans[1]:g} of VDD: "
                         "one ramp cannot serve both")
    ramp = float(spec.sdc["input_transition"]) * 1e-9 * header.slew_derate / spans[0]
    return Stimulus(vdd=corner.vdd, ramp=ramp)

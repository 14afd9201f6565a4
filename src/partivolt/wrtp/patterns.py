"""Switching patterns of the bus and the stimulus: input ramps, the edge window and the time grid.

Pattern names (spec.bus.victim is the 1-based victim line v):
  'single'   : line v switches, every other line is quiet;
  'opposite' : lines v-1 and v+1 switch opposite to line v, the others are quiet;
  'alternating' : every line switches, those at odd distance from v opposite to it, those at even
                  distance with it (the worst case of the inner lines' coupling; the 12-line bus).
Line v's input rises at t_rise and falls at t_fall (two edges per run). A quiet line's input
stays low, so its driver holds the line high.

The window from one input edge to the next follows the circuit at the corner (docs/windows.md):

    window = WINDOW_MARGIN * (ramp + t0 + ln(1 / SETTLE_TOL) * tau_max + tail)

tau_max is the slowest time constant of the bus linearised: each line one node holding its whole
capacitance (Maxwell C x length, plus the receiver's input capacitance C_in) behind R_d + R_k / 2,
its driver's settling resistance plus half the line's own resistance (so that a lone line has its
far-end Elmore time constant), i.e. 1 / the smallest eigenvalue lambda of  G v = lambda C v. R_d,
t0 (the slower of the driver's two edges) and C_in (the receiver's) are measured at the corner
(partivolt.char.drive); the driver is the spec's [bus] driver, the receiver INV_X1 (bus_cells);
R_k and C come from the WireModel. Every pattern's step response is a sum of these modes, none
slower than tau_max, and an edge moves a node by at most VDD: so ln(1/SETTLE_TOL) tau_max bounds
the settling of every line and pattern alike, one window for the bus at the corner. Quiet lines
matter: a neighbour held only by its driver turns even a single switching line's tail into the
slow (differential) mode. `tail` covers stages after the receivers (the path deck). The time step
is the fastest edge at the corner over STEPS_PER_EDGE: the input ramp's slew-threshold time or the
receiver's output edge into the SDC load, whichever is shorter. partivolt.wrtp.accuracy's
settle_proof checks every window afterwards.
"""
from dataclasses import dataclass

import numpy as np
from scipy.linalg import eigh

from ..char import drive as drive_mod
from ..decks import pwl
from .accuracy import SETTLE_TOL

PATTERNS = ("single", "opposite")              # what the 4-line bus runs at every corner
ALL_PATTERNS = PATTERNS + ("alternating",)      # what pattern() knows (the 12-line bus runs all)
T_FIRST = 50e-12        # s, start of the first input ramp
# Without it the bound already lies 19 to 24 % above the last settling measured ('opposite', six
# corners, their committed bus cases) and 62 to 87 % above it ('single'); 10 % more covers what the
# linearised drivers miss (docs/windows.md). A window left too short fails settle_proof, naming the deck.
WINDOW_MARGIN = 1.1
# Grid steps across the fastest edge: 12 gives 2.1 ps at tt_025C_1v80 (near the 2 ps the WR-TP
# figures were first validated with). Against a step 4 x finer no far-end delay, slew or glitch of
# either pattern moved by more than 0.003 of its WR-TP bound (tt_025C_1v80, ff_n40C_1v95).
STEPS_PER_EDGE = 12


def bus_cells(spec):
    """(driver, receiver) of every line: the spec's [bus] driver (chosen for the line's load,
    docs/crosstalk.md) and the path's receiver, INV_X1."""
    from ..views.path import RECEIVER
    return spec.bus["driver"], RECEIVER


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
    elif name == "alternating":
        signs = [-1 if abs(k - v) % 2 else 1 for k in range(1, n + 1)]
    else:
        raise ValueError(f"unknown pattern '{name}' (known: {', '.join(ALL_PATTERNS)})")
    return Pattern(name=name, signs=tuple(signs), victim=v)


@dataclass(frozen=True)
class Stimulus:
    """Input ramps of one run and its time grid (s, V)."""
    vdd: float
    ramp: float                 # s, 0-100 % duration of an input ramp
    window: float               # s, from one input edge to the next (and from the last to the end)
    step: float                 # s, the common time grid and the runs' largest step
    t_rise: float = T_FIRST     # s, victim input starts rising

    @property
    def t_fall(self):
        """s, victim input starts falling."""
        return self.t_rise + self.window

    @property
    def tstop(self):
        return self.t_fall + self.window

    def grid(self):
        """The common time grid: 0 .. tstop in equal steps of at most `step`."""
        n = int(np.ceil(self.tstop / self.step - 1e-9))
        return np.linspace(0.0, self.tstop, n + 1)

    def input_wave(self, sign):
        """(times, volts) of a line's input: +1 like the victim, -1 opposite, 0 quiet (low)."""
        lo, hi = (0.0, self.vdd) if sign >= 0 else (self.vdd, 0.0)
        if sign == 0:
            return [0.0, self.tstop], [0.0, 0.0]
        t = [0.0, self.t_rise, self.t_rise + self.ramp, self.t_fall, self.t_fall + self.ramp, self.tstop]
        return t, [lo, lo, hi, hi, lo, lo]

    def input_pwl(self, sign):
        return pwl(*self.input_wave(sign))


def input_ramp(spec, header):
    """s, the 0-100 % duration of an input ramp whose time between the header's slew thresholds,
    after its slew_derate_from_library, is the spec's SDC input transition (ns); one ramp serves
    both edges."""
    th = header.thresholds
    spans = [0.01 * (th[f"slew_upper_threshold_pct_{e}"] - th[f"slew_lower_threshold_pct_{e}"])
             for e in ("rise", "fall")]
    if abs(spans[0] - spans[1]) > 1e-12:
        raise ValueError(f"rise and fall slew thresholds span {spans[0]:g} and {spans[1]:g} of VDD: "
                         "one ramp cannot serve both")
    return float(spec.sdc["input_transition"]) * 1e-9 * header.slew_derate / spans[0]


def slowest_time_constant(model, drive, driver, receiver):
    """s, tau_max of the linearised bus (module docstring), driven by `driver`, received by `receiver`."""
    c = model.c * model.length + np.eye(model.lines) * drive.c_in[(receiver, "A")]
    r = drive.slowest(driver).r_settle + 0.5 * np.asarray(model.r, float) * model.length
    lam = eigh(np.diag(1.0 / r), c, eigvals_only=True)     # G v = lambda C v, C positive definite
    return 1.0 / float(lam.min())


def edge_window(model, drive, ramp, driver, receiver, tail=0.0):
    """s, the window after an input edge (module docstring)."""
    tau = slowest_time_constant(model, drive, driver, receiver)
    return WINDOW_MARGIN * (ramp + drive.slowest(driver).t0 + np.log(1.0 / SETTLE_TOL) * tau + tail)


def time_step(drive, spec, header, ramp):
    """s, the grid step: the fastest edge (input ramp's slew-threshold time or the receiver's output
    into the SDC load) over STEPS_PER_EDGE."""
    th = header.thresholds
    span = 0.01 * (th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"])
    c_load = float(spec.sdc["output_load"]) * 1e-12
    fastest = min(ramp * span, drive.fastest_transition(c_load, cells=(bus_cells(spec)[1],)))
    return fastest / STEPS_PER_EDGE


def stimulus(kit, spec, corner, model, tail=0.0, holders=()):
    """The Stimulus of the bus (a WireModel) at a corner: ramps from the SDC, window and step from
    the circuit (module docstring), the same for every pattern; `tail` (s) adds stages after the
    receivers; `holders`: other cells holding some lines (the noise study's quiet lines), the window
    the longest of theirs and the bus driver's."""
    header = kit.liberty_header(corner.reference_liberty)
    drive = drive_mod.measure(kit, corner)
    ramp = input_ramp(spec, header)
    driver, receiver = bus_cells(spec)
    # whole femtoseconds: the decks print times to 9 digits, and the run must reach the grid's end
    window = max(edge_window(model, drive, ramp, d, receiver, tail) for d in (driver, *holders))
    return Stimulus(vdd=corner.vdd, ramp=ramp, window=round(float(window), 15),
                    step=round(float(time_step(drive, spec, header, ramp)), 15))

"""The noise verdict of the bus (issue 9, item 4; docs/crosstalk.md, "Noise").

Noise margins of the receiver (INV_X1) from its DC transfer curve at the corner (decks/noise_vtc.sp),
at the unity-gain points dVout/dVin = -1:

    VIL, VOH at the lower one, VIH, VOL at the upper one;   NML = VIL - VOL,   NMH = VOH - VIH.

Glitches (decks/noise_bus.sp, the fully coupled bus): the lines of one parity are quiet, those of
the other switch, all the same way ('same') or alternately ('opposite'); a quiet line is held high
(its input low) or low (its input high). Each run holds both aggressor edges. For a quiet line:

    glitch  = its far end's (receiver input's) largest excursion from rest towards the other rail,
    out     = its receiver output's largest excursion from rest towards the other rail,

held high: glitch against NMH, out against NML; held low: glitch against NML, out against NMH. A
line passes when glitch <= its margin; it propagates when out > its margin. The line's case says
what its neighbours do: 'same' (both switch the same way: against it on one edge), 'opposite' (one
rises while the other falls), 'one' (an edge line, one neighbour).

The aggressors are driven by the bus's driver (the spec's [bus] driver), every line is received by
INV_X1; the quiet lines are held by the bus's driver, or for the study of where the verdict starts
to pass, by each of DRIVERS. WR-TP (two-level, the bus's drivers) repeats every run of the design
under test; its glitch and its excursion beyond the rail (overshoot) agree with the full run's
within GLITCH_VDD of VDD.
"""
import dataclasses
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..acceptance import GLITCH_VDD
from ..decks import pwl, render
from ..errors import SimulationError
from ..sim.ngspice import read_raw, run, run_many
from ..wrtp import accuracy, netlist, twolevel
from ..wrtp.patterns import Pattern, Stimulus, bus_cells, stimulus
from ..views.path import RECEIVER       # every line's receiver, whose margins judge a glitch
from ..wrtp.waveforms import Waveforms, read_line

VTC_STEP = 0.001            # V, the DC sweep's step (gain from differences of 1 mV steps)
CASES = ("same", "opposite")
LEVELS = ("high", "low")
DRIVERS = ("INV_X1", "INV_X4")   # what holds the quiet lines
LENGTHS = (150.0, 300.0, 600.0)  # um, the same p.u.l. model


@dataclass(frozen=True)
class Margins:
    vil: float
    vih: float
    vol: float
    voh: float
    deck: str = ""

    @property
    def nml(self):
        return self.vil - self.vol

    @property
    def nmh(self):
        return self.voh - self.vih


def unity_gain_points(vin, vout):
    """Margins of a falling transfer curve (V arrays): the first and last points where the gain
    dVout/dVin reaches -1, interpolated linearly in the gain; a ValueError if it never does."""
    vin, vout = np.asarray(vin, float), np.asarray(vout, float)
    g = np.gradient(vout, vin)
    steep = np.nonzero(g <= -1.0)[0]
    if steep.size == 0 or steep[0] == 0 or steep[-1] == len(g) - 1:
        raise ValueError("the transfer curve has no gain of -1 inside the sweep")

    def at(i, j):           # interpolate between samples i and j where the gain passes -1
        f = (-1.0 - g[i]) / (g[j] - g[i])
        return vin[i] + f * (vin[j] - vin[i]), vout[i] + f * (vout[j] - vout[i])

    vil, voh = at(steep[0] - 1, steep[0])
    vih, vol = at(steep[-1] + 1, steep[-1])
    return Margins(vil=float(vil), vih=float(vih), vol=float(vol), voh=float(voh))


def margins(kit, corner, folder, cell=RECEIVER):
    """Margins of `cell` at the corner from its simulated DC transfer curve."""
    folder = netlist.prepare_folder(kit, corner, folder)
    deck = folder / "noise_vtc.sp"
    deck.write_text(render("noise_vtc.sp", cell=cell, corner=corner.name, section=corner.section,
                           vdd=corner.vdd, temperature=corner.temperature, kit_section=netlist.KIT_SECTION,
                           cell_file=f"{cell}.sp", vstep=VTC_STEP, vstop=corner.vdd + 0.5 * VTC_STEP))
    w = read_raw(run(deck, raw="vtc.raw").raw)
    vin = w.get("v(a)", w.get("v-sweep", w["time"]))
    try:
        return dataclasses.replace(unity_gain_points(vin, w["v(y)"]), deck=str(deck))
    except ValueError as e:
        raise SimulationError(f"{deck}: {e}") from None


# --- the runs ------------------------------------------------------------------------------------

@dataclass(frozen=True)
class NoiseStimulus(Stimulus):
    """The bus's stimulus with the quiet lines' inputs at quiet_input (V): 0 holds them high."""
    quiet_input: float = 0.0

    def input_wave(self, sign):
        if sign == 0:
            return [0.0, self.tstop], [self.quiet_input, self.quiet_input]
        return super().input_wave(sign)


def noise_pattern(lines, parity, case):
    """Pattern with the lines of `parity` (1: odd, 0: even) quiet and the others switching:
    all +1 ('same') or alternately +1, -1 ('opposite')."""
    if case not in CASES:
        raise ValueError(f"unknown case '{case}' (known: {', '.join(CASES)})")
    aggressors = [k for k in range(1, lines + 1) if k % 2 != parity]
    signs = [0] * lines
    for i, k in enumerate(aggressors):
        signs[k - 1] = -1 if case == "opposite" and i % 2 else 1
    return Pattern(name=f"noise_{case}_{'odd' if parity else 'even'}_quiet", signs=tuple(signs),
                   victim=aggressors[0])


def neighbour_case(pattern, k):
    """'same', 'opposite' or 'one': what quiet line k's neighbours do."""
    s = [pattern.signs[j - 1] for j in (k - 1, k + 1) if 1 <= j <= pattern.lines]
    if len(s) == 1:
        return "one"
    return "same" if s[0] == s[1] else "opposite"


@dataclass(frozen=True)
class Run:
    """One noise run: the pattern, the quiet level and what holds the quiet lines."""
    pattern: Pattern
    level: str              # 'high' or 'low'
    driver: str             # the cell holding the quiet lines (the aggressors: the bus's driver)

    @property
    def tag(self):
        return f"{self.pattern.name}_{self.level}_{self.driver}"


def runs(lines, driver):
    return [Run(noise_pattern(lines, parity, case), level, driver)
            for level in LEVELS for case in CASES for parity in (1, 0)]


def noise_stimulus(kit, spec, corner, model, level, holder):
    """The bus's stimulus with its quiet lines at `level`, the window long enough for `holder`, the
    cell holding them, to settle them as well."""
    st = stimulus(kit, spec, corner, model, holders=(holder,))
    return NoiseStimulus(**dataclasses.asdict(st), quiet_input=corner.vdd if level == "low" else 0.0)


def full_deck(kit, spec, corner, model, r, folder, grounded_coupling=False):
    """Write the fully coupled noise deck of Run r into `folder`; returns (deck, stimulus).
    grounded_coupling: the coupling caps go to ground (STA's view; a netlisting fault here)."""
    folder = netlist.prepare_folder(kit, corner, folder)
    stim = noise_stimulus(kit, spec, corner, model, r.level, r.driver)
    p, s = r.pattern, model.segments
    driver, receiver = bus_cells(spec)
    ends = "".join(render("noise_ends.sp", k=k, segments=s, ramp=stim.input_pwl(p.signs[k - 1]),
                          driver=r.driver if p.signs[k - 1] == 0 else driver, receiver=receiver,
                          c_load=float(spec.sdc["output_load"]) * 1e-12) for k in range(1, p.lines + 1))
    saves = [v for k in range(1, p.lines + 1)
             for v in [f"v(in{k})", f"v(out{k})"] + [f"v(l{k}_{i})" for i in range(s + 1)]]
    deck = Path(folder) / "noise_bus.sp"
    deck.write_text(render("noise_bus.sp", lines=p.lines, layer=model.layer, length=model.length, segments=s,
                           corner=corner.name, section=corner.section, vdd=corner.vdd,
                           temperature=corner.temperature, case=r.tag, quiet=" ".join(map(str, p.quiet())),
                           quiet_input=stim.quiet_input, quiet_cell=r.driver, kit_section=netlist.KIT_SECTION,
                           cell_includes=netlist.cell_includes(driver, r.driver, receiver), driver=driver,
                           receiver=receiver, aggressors=" ".join(map(str, p.switching())), window=stim.window, tstep=stim.step,
                           tstop=stim.tstop, tmax=stim.step, settle_pct=100 * accuracy.SETTLE_TOL,
                           method=netlist.METHOD, ends=ends, saves=" ".join(saves), **netlist.bus_body(model, grounded_coupling)))
    return deck, stim


def read_full(r, deck, stim, model, raw):
    t = stim.grid()
    w = read_raw(raw)
    lines = [read_line(w, k, model.segments, t, raw) for k in range(1, model.lines + 1)]
    return Waveforms(pattern=r.pattern, stimulus=stim, t=t, vin=np.array([x["vin"] for x in lines]),
                     v=np.array([x["v"] for x in lines]), vout=np.array([x["vout"] for x in lines]),
                     decks=(str(deck),))


def full_runs(kit, spec, corner, model, run_list, workdir, grounded_coupling=False):
    """{Run: Waveforms} of the fully coupled runs, in parallel (PARTIVOLT_JOBS)."""
    made = [(r, *full_deck(kit, spec, corner, model, r, Path(workdir) / r.tag, grounded_coupling)) for r in run_list]
    done = run_many([d for _, d, _ in made], raw="noise_bus.raw")
    out = {}
    for (r, deck, stim), res in zip(made, done):
        out[r] = read_full(r, deck, stim, model, res.raw)
        prove_settled(out[r], corner.vdd)
    return out


def prove_settled(w, vdd):
    """Every line, both windows: far end and receiver output back at their rails (else an error
    naming the deck); a quiet line's glitch is read only from a run that settled."""
    for k in range(1, w.pattern.lines + 1):
        for edge in accuracy.EDGES:
            accuracy.settle_proof(w, k, edge, vdd)


def wrtp_run(kit, spec, corner, model, r, workdir, full=None):
    """The same run by two-level WR-TP (its line decks drive every line with the bus's driver)."""
    if r.driver != bus_cells(spec)[0]:
        raise ValueError(f"WR-TP line decks drive with {bus_cells(spec)[0]}, not {r.driver}")
    stim = noise_stimulus(kit, spec, corner, model, r.level, r.driver)
    rel = twolevel.relax(kit, spec, corner, model, r.pattern, Path(workdir) / r.tag, full=full, stimulus=stim)
    return rel.waveforms


# --- the figures ---------------------------------------------------------------------------------

@dataclass(frozen=True)
class Glitch:
    line: int
    case: str               # 'same', 'opposite', 'one'
    level: str              # 'high', 'low'
    glitch: float           # V, at the receiver input, towards the other rail
    overshoot: float        # V, at the receiver input, beyond its own rail
    out: float              # V, receiver output's excursion towards the other rail
    margin_in: float        # V
    margin_out: float       # V

    @property
    def passes(self):
        return glitch_ok(self.glitch, self.margin_in)

    @property
    def propagates(self):
        return not glitch_ok(self.out, self.margin_out)


def glitch_ok(glitch, margin):
    """The noise comparator: a glitch within the receiver's margin."""
    return glitch <= margin


def glitches(w, level, m):
    """[Glitch] of every quiet line of Waveforms w (quiet lines held at `level`), margins m."""
    out = []
    for k in w.pattern.quiet():
        far, rx = w.far[k - 1], w.vout[k - 1]
        rest, rx_rest = far[0], rx[0]
        if level == "high":
            g, over, o = rest - far.min(), far.max() - rest, rx.max() - rx_rest
            mi, mo = m.nmh, m.nml
        else:
            g, over, o = far.max() - rest, rest - far.min(), rx_rest - rx.min()
            mi, mo = m.nml, m.nmh
        out.append(Glitch(line=k, case=neighbour_case(w.pattern, k), level=level, glitch=float(g),
                          overshoot=float(max(over, 0.0)), out=float(o), margin_in=mi, margin_out=mo))
    return out


def agreement(full, wrtp, vdd):
    """(ok, worst error V, bound V): WR-TP's glitch and overshoot against the full run's."""
    err = max(max(abs(a.glitch - b.glitch), abs(a.overshoot - b.overshoot)) for a, b in zip(full, wrtp))
    bound = GLITCH_VDD * vdd
    return err <= bound, err, bound


def verdict(rows):
    """'pass' or 'fails: line 3 same high (propagates), ...' over [Glitch]."""
    bad = [g for g in rows if not g.passes]
    if not bad:
        return "pass"
    return "fails: " + ", ".join(f"line {g.line} {g.case} held {g.level}" + (" (propagates)" if g.propagates else "")
                                 for g in sorted(bad, key=lambda g: (g.line, g.case, g.level)))


def study(kit, spec, corner, model, m, workdir, driver=None):
    """{Run: [Glitch]} and the full Waveforms of every run of one configuration; `driver` holds the
    quiet lines (default the bus's driver)."""
    waves = full_runs(kit, spec, corner, model, runs(model.lines, driver or bus_cells(spec)[0]), workdir)
    return {r: glitches(w, r.level, m) for r, w in waves.items()}, waves


def at_length(model, length):
    """The same p.u.l. bus at another length."""
    return dataclasses.replace(model, length=float(length))


def starts_to_pass(kit, spec, corner, model, m, workdir, drivers=DRIVERS, lengths=LENGTHS):
    """{(driver, length): [Glitch]} over the quiet drivers and bus lengths (verdict() of each)."""
    out = {}
    for d in drivers:
        for length in lengths:
            rows, _ = study(kit, spec, corner, at_length(model, length), m,
                            Path(workdir) / f"{d}_{length:g}um", driver=d)
            out[(d, length)] = [g for v in rows.values() for g in v]
    return out

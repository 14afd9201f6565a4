"""The reference: one fully coupled ngspice run of the bus deck."""
import dataclasses
from pathlib import Path

import numpy as np

from ..sim.ngspice import read_raw, run
from . import netlist
from .patterns import pattern as named_pattern, stimulus
from .waveforms import Waveforms, read_line


def setup(kit, spec, corner, model, pattern):
    """(Pattern, Stimulus) of a pattern name or Pattern on the WireModel at the corner: the window
    and the step follow the circuit there, the same for every pattern (partivolt.wrtp.patterns)."""
    p = named_pattern(spec, pattern) if isinstance(pattern, str) else pattern
    return p, stimulus(kit, spec, corner, model)


def full_run(kit, spec, corner, model, pattern, workdir, window=None):
    """Simulate the fully coupled bus once; returns its Waveforms.

    Parameters
    ----------
    kit, spec, corner : the kit, spec and named corner
    model : partivolt.wire.WireModel
    pattern : str ('single', 'opposite') or Pattern
    workdir : path, the run folder (the deck bus_full.sp and bus_full.raw go there)
    window : s, an edge window other than the corner's (tests of the settle proof), or None
    """
    p, stim = setup(kit, spec, corner, model, pattern)
    if window is not None:
        stim = dataclasses.replace(stim, window=round(float(window), 15))
    folder = netlist.prepare_folder(kit, corner, workdir)
    deck = Path(folder) / "bus_full.sp"
    deck.write_text(netlist.full_deck(spec, corner, model, p, stim))
    r = run(deck, raw="bus_full.raw")
    t = stim.grid()
    raw = read_raw(r.raw)
    lines = [read_line(raw, k, model.segments, t, r.raw) for k in range(1, model.lines + 1)]
    return Waveforms(pattern=p, stimulus=stim, t=t, vin=np.array([x["vin"] for x in lines]),
                     v=np.array([x["v"] for x in lines]), vout=np.array([x["vout"] for x in lines]),
                     decks=(str(deck),))

"""Input pin capacitance by a second method: AC small signal over the input's DC swing.

The characteriser integrates the input current of a transient. Here the pin is biased at
many DC levels between the rails; at each, an AC analysis at a low frequency gives the
small-signal capacitance C(V) = -Im(I)/(2 pi f) (1 V AC), with the output's Miller feedback
through its DC gain. The large-signal value of a full swing is the mean of C over the swing,
integral C(V) dV / VDD (trapezoid rule), which for a charge-conserving model equals the charge
the pin takes from rail to rail divided by VDD.
"""
import numpy as np

from ..decks import render
from ..errors import SimulationError
from ..sim import ngspice
from .common import deck_values, side_sources, side_text

BIAS_STEPS = 180     # 10 mV steps at 1.8 V: the Miller peak near the switching point is ~0.2 V wide;
                     # the integral moves by 3e-5 (relative) from 180 to 900 steps
FREQ = 1e3           # Hz, far below the cell's poles (tens of MHz and up)


def write_deck(kit, corner, cell_name, pin, side, folder, steps=BIAS_STEPS, freq=FREQ):
    values = deck_values(kit, corner, cell_name, folder)
    values.update(pin=pin, side_sources=side_sources(side, corner.vdd), side_text=side_text(side),
                  nbias=steps, freq=freq)
    deck = folder / f"val_pincap_{cell_name}_{pin}.sp"
    deck.write_text(render("val_pincap.sp", **values))
    return deck


def pin_capacitance(kit, corner, cell_name, pin, side, folder, steps=BIAS_STEPS):
    """Large-signal input capacitance (pF) of `pin`, the other inputs held at `side`.

    Returns
    -------
    dict
        {'capacitance': pF, 'bias': V array, 'c': pF array (C(V))}.
    """
    folder.mkdir(parents=True, exist_ok=True)
    run = ngspice.run(write_deck(kit, corner, cell_name, pin, side, folder, steps))
    c = np.array([v for n, v in run.measures() if n == "cpin"]) * 1e12
    if c.size != steps + 1:
        raise SimulationError(f"{run.deck}: {c.size} capacitance values for {steps + 1} bias points")
    if np.any(c <= 0):
        raise SimulationError(f"{run.deck}: non-positive small-signal capacitance {c.min()} pF")
    bias = corner.vdd * np.arange(steps + 1) / steps
    return {"capacitance": float(np.trapezoid(c, bias) / corner.vdd), "bias": bias, "c": c}

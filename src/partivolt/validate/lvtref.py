"""An lvt cell's second reference: its standard-Vt twin, simulated apart from the lvt netlist.

The kit ships no lvt cells, so the lvt tables have no kit reference. The twin is the same device
table (cells.toml) with every lvt model replaced by its standard-Vt model (pfet_01v8 at the lvt
PMOS's L = 0.35 um, nfet_01v8), written into the run folder and simulated at the lvt cell's held-out
points (partivolt.validate.heldout, svt_twin=True). It shares neither the lvt netlist nor the lvt
models. The figure is the median of (lvt Liberty value via OpenSTA) / (twin's simulated value) over
the points, an entry type an arc, and the bound is the speed-up's direction and measured range:

- a rising output is pulled up by the PMOS: pfet_01v8_lvt 1.0/0.35 carries 2.4x the current of
  pfet_01v8 1.0/0.35 (Vgs = Vds = 1.8 V, tt, 25 C), so the lvt cell is much faster: measured medians
  0.40 to 0.71 (cell_rise, rise_transition) over the full grid of the five lvt cells at tt_025C_1v80;
- a falling output is pulled down by the NMOS: nfet_01v8_lvt carries 1.17x nfet_01v8's current, and
  the lvt cell's input is driven no faster, so the gain is small: measured medians 0.80 to 1.03
  (cell_fall, fall_transition), BUF_X1_LVT's cell_fall 0.55 (its first stage rises through the PMOS).

The bound is a range an entry type (one for a class of arcs: every arc of the five lvt cells), the
measured medians with a margin, narrow enough that a table twice or half its value leaves it for
every arc (each low end above half the largest measured median, each high end below twice the
smallest; tests/test_acceptance.py holds the measured medians and checks it).
"""
import numpy as np

from .. import acceptance
from .bounds import Verdict

# median lvt / twin a Liberty entry type, the measured medians over the held-out points (full grid):
# cell_rise 0.40-0.48 (0.40-0.50), rise_transition 0.49-0.73 (0.49-0.71), cell_fall 0.58-0.86
# (0.55-0.86), fall_transition 0.82-1.01 (0.82-1.03), at tt_025C_1v80
RATIO_RANGE = acceptance.LVT_TWIN_RATIO


def ratio_in_range(model, twin, lo, hi):
    """Median of model / twin over the points within [lo, hi]."""
    r = np.asarray(model, float) / np.asarray(twin, float)
    med = float(np.median(r))
    # the figure in units of the bound: 1.0 at either end of the range, < 1 inside
    half = (hi - lo) / 2
    value = abs(med - (lo + hi) / 2) / half
    return Verdict(bool(lo <= med <= hi), f"median lvt / svt twin {med:.3f} ({r.size} points, "
                   f"{r.min():.3f} to {r.max():.3f})", f"{lo:g} to {hi:g}", float(value),
                   tuple(float(x) for x in 100 * (r - 1)))


def compare(sta_result, twin_result):
    """{entry: Verdict} of an lvt arc's Liberty (OpenSTA at the held-out points) against its twin."""
    kinds = {"cell_rise": ("rise", "delay"), "cell_fall": ("fall", "delay"),
             "rise_transition": ("rise", "slew"), "fall_transition": ("fall", "slew")}
    out = {}
    for entry, (edge, kind) in kinds.items():
        if edge not in sta_result:          # an output edge the Liberty leaves out
            continue
        lo, hi = RATIO_RANGE[entry]
        out[entry] = ratio_in_range(sta_result[edge][kind], twin_result[edge][kind], lo, hi)
    return out

"""The relaxation sources at the fixed point, taken from a fully coupled run: one sweep of the line
decks with them must give back the full run's node voltages. A check of the update's scaling and
signs and of the line deck's source directions, independent of convergence.

From the full run (bus_full.sp) of section s of line j: I_j (current of L<j>_<s>), u_j (voltage
across it, v(a) - v(l): dx sum_k L_jk dI_k/dt) and the ground capacitor's current Cg_j dx w dv_j/dt.
The same line's own branch quantities in its WR-TP deck at the fixed point are (G = L^-1):
    vL_j = L_jj (G u)_j          voltage across its own inductor L_jj dx        (split 'voltage')
    iL_j = G_jj (L I)_j          current through its own inductor dx / G_jj      (split 'current')
    iC_j = (C_jj / Cg_j) iCg_j   current into its own node capacitor C_jj dx w
all plain scalings of saved branch waveforms.
"""
from pathlib import Path

import numpy as np

from ..sim.ngspice import read_raw, run_many
from . import netlist
from .relax import update_sources
from .waveforms import read_line, resample


def own_branches(model, raw_path, grid):
    """Per line, dicts vl, il, ic (waveforms.read_line's keys) at the fixed point of a full run."""
    raw = read_raw(raw_path)
    n, s = model.lines, model.segments
    cur = np.array([resample(raw, [f"i(l{k}_{i})" for i in range(1, s + 1)], grid, raw_path)
                    for k in range(1, n + 1)])
    va = np.array([resample(raw, [f"v(a{k}_{i})" for i in range(1, s + 1)], grid, raw_path)
                   for k in range(1, n + 1)])
    vl = np.array([resample(raw, [f"v(l{k}_{i})" for i in range(1, s + 1)], grid, raw_path)
                   for k in range(1, n + 1)])
    icg = np.array([resample(raw, [f"i(@cg{k}_{i}[i])" for i in range(s + 1)], grid, raw_path)
                    for k in range(1, n + 1)])
    g = np.linalg.inv(model.l)
    u = va - vl
    own_v = np.diag(model.l)[:, None, None] * np.einsum("jk,kst->jst", g, u)
    own_i = np.diag(g)[:, None, None] * np.einsum("jk,kst->jst", model.l, cur)
    own_c = (np.diag(model.c) / model.c_ground())[:, None, None] * icg
    return [dict(vl=own_v[k], il=own_i[k], ic=own_c[k]) for k in range(n)]


def fixed_point_sources(model, split, full_raw, grid):
    """Every line's relaxation sources (relax.update_sources) from a full run's own branch waveforms."""
    return update_sources(model, split, own_branches(model, full_raw, grid))


def one_sweep(kit, spec, corner, model, pattern, stim, split, sources, workdir, jobs=None):
    """(N, S+1, T) node voltages of one sweep of the line decks fed with `sources` (one dict a line,
    as fixed_point_sources gives them)."""
    t = stim.grid()
    decks = []
    for k in range(1, model.lines + 1):
        folder = netlist.prepare_folder(kit, corner, Path(workdir) / f"line{k}")
        deck = folder / f"line{k}.sp"
        deck.write_text(netlist.line_deck(spec, corner, model, pattern, stim, k, 0, split, sources[k - 1]))
        decks.append(deck)
    runs = run_many(decks, raw="line.raw", jobs=jobs)
    return np.array([read_line(read_raw(r.raw), k, model.segments, t, r.raw)["v"]
                     for k, r in enumerate(runs, start=1)])

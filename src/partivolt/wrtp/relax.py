"""WR-TP: waveform relaxation with transverse partitioning, plain (Jacobi) update, zero initial guess.

Each sweep simulates every line alone (wrtp_line.sp), the lines in parallel processes, each in its
own run folder (reused from sweep to sweep). A line's relaxation sources in sweep m are the other
lines' branch waveforms of sweep m-1 scaled by ratios of p.u.l. matrices (waveform scaling: no
convolution, no differentiation; docs/wrtp.md has the discrete equations and signs):

    J_i,n(t) = sum_{j != i} (C_ij / C_jj) iC_j,n(t)     node n to ground       (both splits)
  split 'voltage' (the paper's Sec. IV form):
    E_i,s(t) = sum_{j != i} (L_ij / L_jj) vL_j,s(t)     in series with section s's inductor L_ii dx
  split 'current' (the same scaling on the inverse inductance matrix G = L^-1):
    I_i,s(t) = sum_{j != i} (G_ij / G_jj) iL_j,s(t)     across section s's inductor dx / G_ii

vL and iL are the voltage across and the current through a line's own inductor, iC the current into
its own node capacitor. R is diagonal (R_ij = 0). The Jacobi sweep contracts only if the spectral
radius of D^-1 (M - D) is below 1 for the matrix M each split relaxes (C, and L or G): for the
partial inductance of a minimum-pitch bus it is above 1 for L and below 1 for G (jacobi_radius).
"""
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import ConvergenceError
from ..sim.ngspice import read_raw, run_many
from . import netlist, plots
from .full import setup
from .waveforms import Waveforms, read_line

TOL = 1e-3          # V: converged when no node of any line moves more than this between sweeps
MAX_SWEEPS = 100    # about 45 Jacobi sweeps reach 1 mV for a linear model of this bus
GROWING = 4         # sweeps in a row whose change grew: the relaxation diverges, stop
SPLITS = ("current", "voltage")
SPLIT = "current"   # the default: see jacobi_radius and docs/wrtp.md for why not 'voltage'


@dataclass
class Relaxation:
    waveforms: Waveforms
    iterations: int          # sweeps run (each simulates every line once), the first from zero sources
    history: np.ndarray      # V, max change of any node between sweep m and m-1, m = 1 .. iterations-1
    split: str


def coupling_ratios(matrix):
    """(N, N) ratios M_ij / M_jj with a zero diagonal: the scaling of line j's branch waveform
    into line i's relaxation source."""
    m = np.asarray(matrix, float)
    a = m / np.diag(m)[None, :]
    np.fill_diagonal(a, 0.0)
    return a


def jacobi_radius(matrix):
    """Spectral radius of D^-1 (M - D): the Jacobi sweep's contraction for a coupling matrix M."""
    m = np.asarray(matrix, float)
    d = np.diag(m)
    return float(np.max(np.abs(np.linalg.eigvals((m - np.diag(d)) / d[:, None]))))


def split_matrix(model, split):
    """The inductive matrix a split relaxes: L ('voltage') or G = L^-1 ('current')."""
    if split == "voltage":
        return model.l
    if split == "current":
        return np.linalg.inv(model.l)
    raise ValueError(f"unknown split '{split}' (known: {', '.join(SPLITS)})")


def update_sources(model, split, lines):
    """Every line's relaxation sources from the previous sweep's line results.

    lines : per line, dicts with vl (S, T) V, il (S, T) A and ic (S+1, T) A (waveforms.read_line)
    Returns a list (one a line) of dicts {'e' or 'i': (S, T), 'j': (S+1, T)}.
    """
    if np.ndim(model.r) != 1:
        raise ValueError("R must be one value a line (R_ij = 0) for this update")
    a_c = coupling_ratios(model.c)
    a_l = coupling_ratios(split_matrix(model, split))
    ic = np.array([x["ic"] for x in lines])
    j = np.einsum("ij,jnt->int", a_c, ic)
    if split == "voltage":
        key, branch = "e", np.array([x["vl"] for x in lines])
    else:
        key, branch = "i", np.array([x["il"] for x in lines])
    inductive = np.einsum("ij,jst->ist", a_l, branch)
    return [{"j": j[k], key: inductive[k]} for k in range(len(lines))]


def relax(kit, spec, corner, model, pattern, workdir, tol=TOL, max_iter=MAX_SWEEPS, split=SPLIT,
          jobs=None):
    """Relax the bus line by line until no node changes more than `tol` between sweeps.

    Parameters
    ----------
    kit, spec, corner : the kit, spec and named corner
    model : partivolt.wire.WireModel
    pattern : str or Pattern
    workdir : path; line k runs in workdir/line<k>; history.png goes in workdir
    tol : float, V
    max_iter : int, largest number of sweeps (at least 2)
    split : 'current' (default) or 'voltage', the inductive relaxation source (module docstring)
    jobs : parallel ngspice processes (default PARTIVOLT_JOBS or the core count)

    Returns
    -------
    Relaxation

    Raises
    ------
    ConvergenceError naming the pattern, the sweep count and the last change, when max_iter sweeps
    end unconverged or the change grew GROWING sweeps in a row.
    """
    if int(max_iter) < 2:
        raise ValueError(f"max_iter must be at least 2 (two sweeps give one change), not {max_iter}")
    split_matrix(model, split)
    p, stim = setup(kit, spec, corner, model, pattern)
    n, s = model.lines, model.segments
    t = stim.grid()
    workdir = Path(workdir)
    folders = [netlist.prepare_folder(kit, corner, workdir / f"line{k}") for k in range(1, n + 1)]
    sources = [None] * n
    prev, history = None, []
    for sweep in range(int(max_iter)):
        decks = []
        for k, folder in enumerate(folders, start=1):
            deck = folder / f"line{k}.sp"
            deck.write_text(netlist.line_deck(spec, corner, model, p, stim, k, sweep + 1, split, sources[k - 1]))
            decks.append(deck)
        runs = run_many(decks, raw="line.raw", jobs=jobs)
        lines = [read_line(read_raw(r.raw), k, s, t, r.raw) for k, r in enumerate(runs, start=1)]
        v = np.array([x["v"] for x in lines])
        if prev is not None:
            history.append(float(np.max(np.abs(v - prev))))
            print(f"wrtp {p.name} ({split}): sweep {sweep + 1}: max change {history[-1] * 1e3:.4g} mV", flush=True)
            if history[-1] < tol:
                plots.history(history, tol, f"{p.name}, split {split}", workdir / "history.png")
                print(f"wrtp {p.name} ({split}): converged in {sweep + 1} sweeps (tol {tol * 1e3:g} mV)", flush=True)
                waves = Waveforms(pattern=p, stimulus=stim, t=t, v=v, vin=np.array([x["vin"] for x in lines]),
                                  vout=np.array([x["vout"] for x in lines]),
                                  decks=tuple(str(r.deck) for r in runs))
                return Relaxation(waveforms=waves, iterations=sweep + 1, history=np.array(history), split=split)
            if len(history) > GROWING and all(np.diff(history[-GROWING - 1:]) > 0):
                break
        prev = v
        sources = update_sources(model, split, lines)
    plots.history(history, tol, f"{p.name}, split {split}", workdir / "history.png")
    how = (f"the change grew {GROWING} sweeps in a row" if len(history) < int(max_iter) - 1
           else f"limit {int(max_iter)} sweeps")
    raise ConvergenceError(f"WR-TP of pattern '{p.name}' (split {split}) did not converge: "
                           f"{len(history) + 1} sweeps ({how}), last change {history[-1] * 1e3:.4g} mV "
                           f"(tol {tol * 1e3:g} mV)")

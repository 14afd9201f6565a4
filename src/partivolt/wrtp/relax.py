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
its own node capacitor. The capacitive source above is the plain form (Sec. IV, cap_form 'plain');
the Sec. V-B rewrite as read in docs/wrtp.md (cap_form 'rewrite') keeps only the ground capacitance
Cg_i to ground and ties the coupling capacitance (sum_j Cc_ij) to a voltage source replaying the
neighbours' previous-sweep node voltages:
    U_i,n(t) = sum_{j != i} (Cc_ij / sum_k Cc_ik) v_j,n(t)                  (Cc_ij = -C_ij, j != i)
the same fixed point as the plain form. The split 'current' is the project's own extension, not
the paper's. R is diagonal (R_ij = 0). The Jacobi sweep contracts only if the spectral
radius of D^-1 (M - D) is below 1 for the matrix M each split relaxes (C, and L or G): for the
partial inductance of a minimum-pitch bus it is above 1 for L and below 1 for G (jacobi_radius).
"""
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import ConvergenceError, SimulationError
from ..sim.ngspice import read_raw, run_many
from . import netlist, plots
from .full import setup
from .waveforms import Waveforms, read_line

TOL = 1e-3          # V: converged when no node of any line moves more than this between sweeps
MAX_SWEEPS = 100    # about 45 Jacobi sweeps reach 1 mV for a linear model of this bus
GROWING = 4         # sweeps in a row whose change grew: the relaxation diverges, stop
# x VDD: a change between sweeps past this stops the relaxation as diverged, before the next sweep
# runs on sources that large. Measured at tt_025C_1v80: the largest change of a converging run is
# 0.71 VDD (sweep 2 of 'opposite' and 'alternating', 4 and 12 lines: 1.27, 1.24, 1.27 V); the 12-line
# voltage split ran away through 2.36 V (rewrite) and 3.28 V (plain), and at 1.5 VDD its next sweep on
# the 2.36 V sources ran for over 3 minutes; a whole logic swing between two sweeps is no honest step.
RUNAWAY = 1.0
SPLITS = ("current", "voltage")
SPLIT = "current"   # the default: see jacobi_radius and docs/wrtp.md for why not 'voltage'
CAP_FORMS = netlist.CAP_FORMS
CAP_FORM = "plain"  # the Sec. IV form; 'rewrite' is Sec. V-B as read in docs/wrtp.md


@dataclass
class Relaxation:
    waveforms: Waveforms
    iterations: int          # sweeps run (each simulates every line once), the first from zero sources
    history: np.ndarray      # V, max change of any node between sweep m and m-1, m = 1 .. iterations-1
    split: str
    cap_form: str = CAP_FORM


def divergence(history):
    """(k, growth) of a change history (history[m] is sweep m+2's change) that ends growing: k is
    the first sweep of the final run of growing changes, growth the geometric mean of its ratios
    of one change to the one before. None when the last change did not grow."""
    h = np.asarray(history, float)
    if len(h) < 2 or h[-1] <= h[-2]:
        return None
    start = len(h) - 1
    while start > 0 and h[start] > h[start - 1]:
        start -= 1
    steps = len(h) - 1 - start
    return start + 3, float((h[-1] / h[start]) ** (1.0 / steps))


def stop_reason(history, bound):
    """Why a relaxation with this change history (V) stops as diverged: 'runaway' when the last
    change passed `bound` (V), 'growing' when it grew GROWING sweeps in a row, else None."""
    if len(history) and history[-1] > bound:
        return "runaway"
    if len(history) > GROWING and all(np.diff(history[-GROWING - 1:]) > 0):
        return "growing"
    return None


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


def replay_weights(c):
    """(N, N) weights Cc_ij / sum_k Cc_ik (zero diagonal; a row of zeros for an uncoupled line) of
    the neighbours' node voltages behind a line's coupling capacitor in the 'rewrite' form."""
    cc = -np.asarray(c, float)
    np.fill_diagonal(cc, 0.0)
    total = cc.sum(axis=1)
    return np.divide(cc, total[:, None], out=np.zeros_like(cc), where=total[:, None] > 0)


def update_sources(model, split, lines, cap_form=CAP_FORM):
    """Every line's relaxation sources from the previous sweep's line results.

    lines : per line, dicts with vl (S, T) V, il (S, T) A, ic (S+1, T) A and v (S+1, T) V
        (waveforms.read_line)
    cap_form : 'plain' (J from iC) or 'rewrite' (U from v), module docstring
    Returns a list (one a line) of dicts {'e' or 'i': (S, T), 'j' or 'u': (S+1, T)}.
    """
    if np.ndim(model.r) != 1:
        raise ValueError("R must be one value a line (R_ij = 0) for this update")
    a_l = coupling_ratios(split_matrix(model, split))
    if cap_form == "plain":
        ckey, cap = "j", np.einsum("ij,jnt->int", coupling_ratios(model.c), np.array([x["ic"] for x in lines]))
    elif cap_form == "rewrite":
        ckey, cap = "u", np.einsum("ij,jnt->int", replay_weights(model.c), np.array([x["v"] for x in lines]))
    else:
        raise ValueError(f"unknown capacitive form '{cap_form}' (known: {', '.join(CAP_FORMS)})")
    if split == "voltage":
        key, branch = "e", np.array([x["vl"] for x in lines])
    else:
        key, branch = "i", np.array([x["il"] for x in lines])
    inductive = np.einsum("ij,jst->ist", a_l, branch)
    return [{ckey: cap[k], key: inductive[k]} for k in range(len(lines))]


def relax(kit, spec, corner, model, pattern, workdir, tol=TOL, max_iter=MAX_SWEEPS, split=SPLIT,
          jobs=None, cap_form=CAP_FORM):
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
    cap_form : 'plain' (default) or 'rewrite', the capacitive relaxation source (module docstring)

    Returns
    -------
    Relaxation

    Raises
    ------
    ConvergenceError naming the pattern, the sweep count and the last change, when max_iter sweeps
    end unconverged, or the change grew GROWING sweeps in a row, or passed RUNAWAY x VDD (it says
    which, "diverges at sweep k" with the growth per sweep); it carries `history` (as
    Relaxation.history), `stop` ('limit', 'growing' or 'runaway') and `diverged` (divergence(), or
    None when the history does not end growing).
    A SimulationError of a line run carries the `history` so far.
    """
    if int(max_iter) < 2:
        raise ValueError(f"max_iter must be at least 2 (two sweeps give one change), not {max_iter}")
    split_matrix(model, split)
    netlist.line_shunt(model, cap_form)
    p, stim = setup(kit, spec, corner, model, pattern)
    n, s = model.lines, model.segments
    t = stim.grid()
    workdir = Path(workdir)
    label = f"{p.name} ({split}, {cap_form})"
    folders = [netlist.prepare_folder(kit, corner, workdir / f"line{k}") for k in range(1, n + 1)]
    sources = [None] * n
    prev, history = None, []
    for sweep in range(int(max_iter)):
        decks = []
        for k, folder in enumerate(folders, start=1):
            deck = folder / f"line{k}.sp"
            deck.write_text(netlist.line_deck(spec, corner, model, p, stim, k, sweep + 1, split, sources[k - 1],
                                              cap_form=cap_form))
            decks.append(deck)
        try:
            runs = run_many(decks, raw="line.raw", jobs=jobs)
            lines = [read_line(read_raw(r.raw), k, s, t, r.raw) for k, r in enumerate(runs, start=1)]
        except SimulationError as e:
            e.history = np.array(history)
            raise
        v = np.array([x["v"] for x in lines])
        if prev is not None:
            history.append(float(np.max(np.abs(v - prev))))
            print(f"wrtp {label}: sweep {sweep + 1} (at most {max_iter}): max change {history[-1] * 1e3:.4g} mV", flush=True)
            if history[-1] < tol:
                plots.history(history, tol, f"{p.name}, split {split}, {cap_form}", workdir / "history.png")
                print(f"wrtp {label}: converged in {sweep + 1} sweeps (tol {tol * 1e3:g} mV)", flush=True)
                waves = Waveforms(pattern=p, stimulus=stim, t=t, v=v, vin=np.array([x["vin"] for x in lines]),
                                  vout=np.array([x["vout"] for x in lines]),
                                  decks=tuple(str(r.deck) for r in runs))
                return Relaxation(waveforms=waves, iterations=sweep + 1, history=np.array(history), split=split,
                                  cap_form=cap_form)
            stop = stop_reason(history, RUNAWAY * corner.vdd)
            if stop:
                break
        prev = v
        sources = update_sources(model, split, lines, cap_form)
    else:
        stop = "limit"
    plots.history(history, tol, f"{p.name}, split {split}, {cap_form}", workdir / "history.png")
    diverged = divergence(history) if stop != "limit" else None
    grow = (f"diverges at sweep {diverged[0]}, growth {diverged[1]:.3g} per sweep" if diverged
            else "no growing run before it")
    how = {"limit": f"limit {int(max_iter)} sweeps",
           "growing": f"the change grew {GROWING} sweeps in a row: {grow}",
           "runaway": f"the change passed the runaway bound {RUNAWAY * corner.vdd:.3g} V ({RUNAWAY:g} x VDD): "
                      f"{grow}"}[stop]
    err = ConvergenceError(f"WR-TP of pattern '{p.name}' (split {split}, {cap_form}) did not converge: "
                           f"{len(history) + 1} sweeps ({how}), last change {history[-1] * 1e3:.4g} mV "
                           f"(tol {tol * 1e3:g} mV)")
    err.history, err.diverged, err.stop = np.array(history), diverged, stop
    raise err

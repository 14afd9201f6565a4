"""Two-level WR-TP: a red-black sweep of the lines followed by one coarse correction (docs/wrtp.md,
"Two-level WR-TP"; issue 8, item 3).

A sweep has three steps; the line decks are relax's (netlist.line_deck, plain capacitive form):

  red     the odd lines, in parallel, with sources from the current state (relax.update_sources);
  black   the even lines, with the odd lines' new waveforms in the state;
  coarse  the capacitive residual of every line,
              r_i,n(t) = sum_{j != i} (C_ij / C_jj) iC_j,n(t) - J_i,n^seen(t),
          J^seen the source line i saw (the thinned PWL, back on the grid), summed over groups of
          adjacent lines, R_g,n = sum_{i in g} r_i,n, drives one coarse circuit (wrtp_coarse.sp): a
          node chain a group with the group's ground C, boundary coupling C to the next group,
          section R / group size, the drivers linearised along their trajectories. Its solution
          u_g,n(t) and du_g,n/dt correct every line i of group g:
              v_i,n += u_g,n,      iC_i,n += C_ii dx w_n du_g,n/dt
          (the next sweep's sources are built from iC: correcting v alone changes nothing).

The change between sweeps is taken on the lines' simulated node voltages; the waveforms returned
are the last sweep's line runs. At the fixed point the residual is 0, u = 0, and the result is the
Jacobi relaxation's (same line decks, same sources). The coarse circuit only accelerates.
"""
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from ..char import drive as drive_mod
from ..decks import render
from ..errors import ConvergenceError, SimulationError
from ..sim.ngspice import read_raw, run, run_many
from ..wire import node_weights
from . import netlist, plots
from .full import setup
from .patterns import bus_cells
from .relax import GROWING, SPLIT, TOL, Relaxation, divergence, split_matrix, update_sources
from .waveforms import Waveforms, read_line, resample

MAX_SWEEPS = 30      # the target is 6 (issue 8); Jacobi needs 18 to 38 on these buses
GROUP_SIZE = 3       # lines a group beyond 4 lines (groups of 2, 4 or 6 at N = 12 took 7 to 9 sweeps)
ONE_GROUP_UPTO = 4   # up to this many lines the whole bus is one group
CREF = 1e-12         # F, the reference capacitor whose sensed current is CREF du/dt
RLEAK = 1e9          # ohm, at each coarse driver node: keeps the operating point non-singular
G_ATOL = 1e-8        # S, thinning of the drivers' conductance PWL (a driver's is about 1e-4 S)
# The driver table: output voltages beyond the rails (coupling pushes nodes past them), input steps.
VOUT_MARGIN, VOUT_STEP, VIN_STEP = 0.5, 0.02, 0.05    # V
AC_FREQ = 1e8        # Hz, where the output capacitance is read (far below the driver's poles)


@dataclass
class TwoLevelRelaxation(Relaxation):
    groups: tuple = ()                      # 1-based lines of each group
    true_error: np.ndarray = field(default_factory=lambda: np.zeros(0))
    # V, max |v - v_full| of the lines' runs after each sweep (when a full run was given)
    corrected_error: np.ndarray = field(default_factory=lambda: np.zeros(0))
    # V, the same of the corrected state (v + u)


def default_groups(lines):
    """1-based lines of each group: one group up to ONE_GROUP_UPTO lines, else runs of GROUP_SIZE."""
    if lines <= ONE_GROUP_UPTO:
        return (tuple(range(1, lines + 1)),)
    return tuple(tuple(range(a, min(a + GROUP_SIZE, lines + 1))) for a in range(1, lines + 1, GROUP_SIZE))


def check_groups(groups, lines):
    """Groups must be runs of adjacent lines covering every line once, in order."""
    flat = [k for g in groups for k in g]
    if flat != list(range(1, lines + 1)) or any(len(g) == 0 for g in groups):
        raise ValueError(f"groups {groups} are not adjacent runs covering lines 1..{lines} in order")
    return tuple(tuple(int(k) for k in g) for g in groups)


# --- the driver, tabulated once a corner -----------------------------------------------------------

@dataclass(frozen=True)
class DriverTable:
    vin: np.ndarray        # (A,) V
    vout: np.ndarray       # (B,) V
    g: np.ndarray          # (A, B) S, output conductance -dI/dVout
    c_out: float           # F, output capacitance (mean of the input at either rail)
    deck: Path

    def conductance(self, vin, vout):
        """S along a trajectory (arrays of equal shape), clipped to the table."""
        f = RegularGridInterpolator((self.vin, self.vout), self.g)
        pts = np.stack([np.clip(vin, self.vin[0], self.vin[-1]), np.clip(vout, self.vout[0], self.vout[-1])], -1)
        return f(pts)


_TABLES = {}
_LOCK = threading.Lock()


def driver_table(kit, corner, folder, cell):
    """The DriverTable of the bus's driver `cell` at the corner (simulated once a process and cell,
    wrtp_coarse_driver_table.sp)."""
    key = (str(kit.root), corner, cell)
    with _LOCK:
        if key not in _TABLES:
            _TABLES[key] = _simulate_table(kit, corner, Path(folder), cell)
        return _TABLES[key]


def _simulate_table(kit, corner, folder, cell):
    netlist.prepare_folder(kit, corner, folder)
    vdd = corner.vdd
    lo, hi = -VOUT_MARGIN, vdd + VOUT_MARGIN
    # whole numbers of steps over each range (steps at most VOUT_STEP / VIN_STEP), so that ngspice's
    # dc sweep lands on the last point at any VDD (1.95 V / 0.05 V stops one short in floating point)
    n_out, n_in = int(np.ceil((hi - lo) / VOUT_STEP - 1e-9)), int(np.ceil(vdd / VIN_STEP - 1e-9))
    vout, vin = np.linspace(lo, hi, n_out + 1), np.linspace(0.0, vdd, n_in + 1)
    s_out, s_in = (hi - lo) / n_out, vdd / n_in
    deck = folder / "driver_table.sp"
    deck.write_text(render("wrtp_coarse_driver_table.sp", cell=cell, corner=corner.name, section=corner.section,
                           vdd=vdd, temperature=corner.temperature, kit_section=netlist.KIT_SECTION,
                           cell_file=f"{cell}.sp", vout_lo=lo, vout_hi=hi + 0.5 * s_out,
                           vout_step=s_out, vin_step=s_in, vin_hi=vdd + 0.5 * s_in, vmid=vdd / 2,
                           vin_rails=f"0 {vdd}", freq=AC_FREQ, table_raw="table.raw"))
    r = run(deck)
    raw = folder / "table.raw"
    if not raw.is_file():
        raise SimulationError(f"{deck}: no table.raw written")
    cur = read_raw(raw)["i(vout)"]
    if cur.size != vin.size * vout.size:
        raise SimulationError(f"{deck}: {cur.size} table points, expected {vin.size} x {vout.size}")
    current = cur.reshape(vin.size, vout.size)          # delivered into the node (VOUT's current)
    couts = [abs(v) for n, v in r.measures() if n == "cout"]
    if len(couts) != 2:
        raise SimulationError(f"{deck}: {len(couts)} cout measures, expected 2")
    return DriverTable(vin=vin, vout=vout, g=-np.gradient(current, vout, axis=1), c_out=float(np.mean(couts)),
                       deck=deck)


# --- one sweep's pieces (pure functions of arrays, apart from the coarse run) ----------------------

def as_seen(t, y, atol=netlist.J_ATOL):
    """A relaxation source as the line's deck held it: the thinned PWL (netlist.source_pwl) on the grid."""
    if np.max(np.abs(y)) <= atol:
        return np.zeros_like(y)
    idx = netlist.thin(t, y, atol)
    return np.interp(t, t[idx], y[idx])


def group_residual(model, split, state, seen, groups):
    """(G, S+1, T) A: per group, the sum over its lines of the capacitive source the current state
    calls for minus the one each line saw."""
    now = np.array([s["j"] for s in update_sources(model, split, state)])
    r = now - seen
    return np.array([r[[k - 1 for k in g]].sum(axis=0) for g in groups])


def correct(model, state, groups, u, dudt):
    """Every line of group g moved by the coarse solution: v += u_g, iC += C_ii dx w_n du_g/dt."""
    s = model.segments
    wdx = node_weights(s) * model.length / s
    for gi, g in enumerate(groups):
        for k in g:
            line = state[k - 1]
            line["v"] = line["v"] + u[gi]
            line["ic"] = line["ic"] + model.c[k - 1, k - 1] * wdx[:, None] * dudt[gi]


def coarse_deck(spec, corner, model, pattern, stim, groups, residual, conductance, table, c_in, sweep):
    """Text of the coarse circuit (wrtp_coarse.sp): residual (G, S+1, T) A, conductance (G, T) S."""
    s = model.segments
    dx = model.length / s
    w = node_weights(s)
    t = stim.grid()
    cg = model.c_ground()
    chains, couplings, saves = [], [], []
    for gi, g in enumerate(groups, start=1):
        idx = [k - 1 for k in g]
        r_sec = 1.0 / np.sum(1.0 / (np.asarray(model.r, float)[idx] * dx))
        for n in range(s + 1):
            c = cg[idx].sum() * dx * w[n] + (len(g) * table.c_out if n == 0 else 0.0) \
                + (len(g) * c_in if n == s else 0.0)
            chains.append(render("wrtp_coarse_node.sp", g=gi, n=n, c=c, cref=CREF,
                                 r=netlist.source_pwl(t, residual[gi - 1, n], netlist.J_ATOL)))
            saves += [f"v(u{gi}_{n})", f"i(vd{gi}_{n})"]
        chains += [render("wrtp_coarse_section.sp", g=gi, s=i, p=i - 1, r=r_sec) for i in range(1, s + 1)]
        chains.append(render("wrtp_coarse_driver.sp", g=gi, gpwl=netlist.source_pwl(t, conductance[gi - 1], G_ATOL),
                             rleak=RLEAK))
        for hi, h in enumerate(groups[gi:], start=gi + 1):
            cc = -model.c[np.ix_(idx, [k - 1 for k in h])].sum()
            if cc > 0:
                couplings += [render("wrtp_coarse_coupling.sp", g=gi, h=hi, n=n, c=cc * dx * w[n])
                              for n in range(s + 1)]
    return render("wrtp_coarse.sp", sweep=sweep, groups=len(groups), lines=model.lines, layer=model.layer,
                  length=model.length, segments=s, corner=corner.name, pattern=pattern.name, cref=CREF,
                  tstep=stim.step, tstop=stim.tstop, tmax=stim.step, temperature=corner.temperature,
                  method=netlist.METHOD, chains="".join(chains), couplings="".join(couplings),
                  saves=" ".join(saves))


def coarse_solve(deck_text, folder, groups, segments, t):
    """Run the coarse deck; (u, du/dt), each (G, S+1, T)."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "coarse.sp"
    deck.write_text(deck_text)
    r = run(deck, raw="coarse.raw")
    raw = read_raw(r.raw)
    ng, n = len(groups), segments + 1
    u = resample(raw, [f"v(u{g}_{i})" for g in range(1, ng + 1) for i in range(n)], t, r.raw)
    names = []
    for g in range(1, ng + 1):
        for i in range(n):
            src = f"vd{g}_{i}"
            names.append(f"i({src})" if f"i({src})" in raw else f"{src}#branch")
    dudt = resample(raw, names, t, r.raw) / CREF
    return u.reshape(ng, n, -1), dudt.reshape(ng, n, -1)


def _zero_line(s, m):
    z = lambda rows: np.zeros((rows, m))
    return dict(v=z(s + 1), ic=z(s + 1), il=z(s), vl=z(s), vin=np.zeros(m), vout=np.zeros(m))


def relax(kit, spec, corner, model, pattern, workdir, tol=TOL, max_iter=MAX_SWEEPS, split=SPLIT,
          groups=None, jobs=None, full=None, stimulus=None):
    """Two-level WR-TP until no line node changes more than `tol` between sweeps.

    Parameters
    ----------
    kit, spec, corner, model, pattern, workdir, tol, split, jobs : as relax.relax (plain capacitive form)
    max_iter : int, largest number of sweeps (at least 2)
    groups : sequence of runs of adjacent 1-based lines (default_groups when None)
    full : Waveforms of the fully coupled run, or None; when given, the true error after each sweep
        (max |v - v_full| over lines, nodes and grid) is printed and kept
    stimulus : a Stimulus other than the corner's (the noise study's quiet lines held low), or None

    Returns
    -------
    TwoLevelRelaxation (a Relaxation: accuracy.compare and run_pattern take it)

    Raises
    ------
    ConvergenceError as relax.relax (it carries history, diverged and true_error).
    """
    if int(max_iter) < 2:
        raise ValueError(f"max_iter must be at least 2 (two sweeps give one change), not {max_iter}")
    split_matrix(model, split)
    p, stim = setup(kit, spec, corner, model, pattern)
    stim = stimulus or stim
    n, s = model.lines, model.segments
    groups = check_groups(groups or default_groups(n), n)
    t = stim.grid()
    workdir = Path(workdir)
    driver, receiver = bus_cells(spec)
    table = driver_table(kit, corner, workdir / "driver", driver)
    c_in = drive_mod.measure(kit, corner).c_in[(receiver, "A")]
    folders = [netlist.prepare_folder(kit, corner, workdir / f"line{k}") for k in range(1, n + 1)]
    phases = ([k for k in range(1, n + 1) if k % 2], [k for k in range(1, n + 1) if k % 2 == 0])
    label = f"{p.name} (two-level, {split}, {len(groups)} groups)"
    state = [_zero_line(s, t.size) for _ in range(n)]
    seen = np.zeros((n, s + 1, t.size))
    decks = [None] * n
    prev, history, true_err, corr_err = None, [], [], []
    for sweep in range(1, int(max_iter) + 1):
        try:
            for phase in phases:
                sources = update_sources(model, split, state)
                paths = []
                for k in phase:
                    seen[k - 1] = np.array([as_seen(t, y) for y in sources[k - 1]["j"]])
                    deck = folders[k - 1] / f"line{k}.sp"
                    deck.write_text(netlist.line_deck(spec, corner, model, p, stim, k, sweep, split, sources[k - 1]))
                    paths.append(deck)
                for k, r in zip(phase, run_many(paths, raw="line.raw", jobs=jobs)):
                    state[k - 1] = read_line(read_raw(r.raw), k, s, t, r.raw)
                    decks[k - 1] = str(r.deck)
        except SimulationError as e:
            e.history = np.array(history)
            raise
        v = np.array([x["v"] for x in state])
        if full is not None:
            true_err.append(float(np.max(np.abs(v - full.v))))
        if prev is not None:
            history.append(float(np.max(np.abs(v - prev))))
        change = f"max change {history[-1] * 1e3:.4g} mV" if history else "from zero sources"
        print(f"wrtp {label}: sweep {sweep} (at most {max_iter}): {change}"
              + (f", true error {true_err[-1] * 1e3:.4g} mV" if true_err else ""), flush=True)
        if history and history[-1] < tol:
            print(f"wrtp {label}: converged in {sweep} sweeps (tol {tol * 1e3:g} mV)", flush=True)
            plots.history(history, tol, label, workdir / "history.png")
            waves = Waveforms(pattern=p, stimulus=stim, t=t, v=v, vin=np.array([x["vin"] for x in state]),
                              vout=np.array([x["vout"] for x in state]), decks=tuple(decks))
            return TwoLevelRelaxation(waveforms=waves, iterations=sweep, history=np.array(history), split=split,
                                      cap_form="plain", groups=groups, true_error=np.array(true_err),
                                      corrected_error=np.array(corr_err))
        if len(history) > GROWING and all(np.diff(history[-GROWING - 1:]) > 0):
            break
        prev = v
        residual = group_residual(model, split, state, seen, groups)
        cond = np.array([sum(table.conductance(state[k - 1]["vin"], state[k - 1]["v"][0]) for k in g)
                         for g in groups])
        text = coarse_deck(spec, corner, model, p, stim, groups, residual, cond, table, c_in, sweep)
        u, dudt = coarse_solve(text, workdir / "coarse", groups, s, t)
        correct(model, state, groups, u, dudt)
        if full is not None:
            corr_err.append(float(np.max(np.abs(np.array([x["v"] for x in state]) - full.v))))
    diverged = divergence(history) if len(history) < int(max_iter) - 1 else None
    how = (f"the change grew {GROWING} sweeps in a row: diverges at sweep {diverged[0]}, growth "
           f"{diverged[1]:.3g} per sweep" if diverged else f"limit {int(max_iter)} sweeps")
    err = ConvergenceError(f"two-level WR-TP of pattern '{p.name}' (split {split}) did not converge: "
                           f"{len(history) + 1} sweeps ({how}), last change {history[-1] * 1e3:.4g} mV "
                           f"(tol {tol * 1e3:g} mV)")
    err.history, err.diverged, err.true_error = np.array(history), diverged, np.array(true_err)
    raise err

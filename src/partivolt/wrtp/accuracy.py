"""Full run against WR-TP at the far end of every line: delay and slew of switching lines, glitch
peak of quiet lines, per input edge of the victim ('rise': its input rises, 'fall': it falls).

Delay: the line's driver input crossing its input threshold to the far end crossing its output
threshold; slew: the far end's lower-to-upper threshold time (thresholds of the kit's Liberty
header). Glitch: the largest excursion of a quiet far end from its level at t = 0, within the
edge's window. Acceptance (issue 2): delay and slew within 5 % or 2 ps, the larger; glitch within
2 % of VDD.

Settle proof: every measure first proves that its line settled inside the edge's window. At the
end of the window (one grid step before the next input edge, or the end of the run) the line's far
end must be within SETTLE_TOL of VDD of the rail its input calls for (a quiet line: its rest level,
VDD) and its receiver's output within SETTLE_TOL of the other rail; else a SimulationError names
the deck. The windows are designed for this tolerance (partivolt.wrtp.patterns).
"""
import numpy as np
import pandas as pd

from .. import measure
from ..acceptance import GLITCH_VDD, TIMING_ABS_PS, TIMING_REL
from ..errors import SimulationError

SETTLE_TOL = measure.SETTLE_TOL    # of VDD, settled (partivolt.measure)
EDGES = ("rise", "fall")


def within(quantity, full, wrtp, vdd):
    """(ok, error, bound) of one WR-TP figure against the full run's (s for delay/slew, V for glitch)."""
    err = wrtp - full
    if quantity in ("delay", "slew"):
        bound = max(TIMING_REL * abs(full), TIMING_ABS_PS * 1e-12)
    elif quantity == "glitch":
        bound = GLITCH_VDD * vdd
    else:
        raise ValueError(f"unknown quantity '{quantity}'")
    return bool(abs(err) <= bound), err, bound


def _edge_window(w, edge):
    st = w.stimulus
    return (st.t_rise, st.t_fall) if edge == "rise" else (st.t_fall, st.tstop)


def _deck(w, k):
    """The deck that produced line k's waveforms (one a line for WR-TP, one for the full run)."""
    return w.decks[k - 1] if len(w.decks) >= k else (w.decks[0] if w.decks else "(no deck)")


def settle_check_time(w, edge):
    """s, when an edge's settling is checked: one grid step before the next input edge, or the end."""
    st = w.stimulus
    return st.t_fall - st.step if edge == "rise" else st.tstop


def settle_residuals(w, k, edge, vdd):
    """{'far': V, 'out': V}: how far line k's far end and receiver output are from the rails their
    input calls for, at the end of the edge's window (signed, measured minus rail)."""
    t = settle_check_time(w, edge)
    vin = float(np.interp(t, w.t, w.vin[k - 1]))
    far_rail = 0.0 if vin > vdd / 2 else vdd        # an inverting driver and receiver
    return {"far": float(np.interp(t, w.t, w.far[k - 1])) - far_rail,
            "out": float(np.interp(t, w.t, w.vout[k - 1])) - (vdd - far_rail)}


def settle_proof(w, k, edge, vdd, tol=SETTLE_TOL):
    """Raise SimulationError naming the deck unless line k settled within `tol` of VDD inside the
    edge's window (far end and receiver output); returns the residuals (V)."""
    res = settle_residuals(w, k, edge, vdd)
    bad = {node: v for node, v in res.items() if abs(v) > tol * vdd}
    if bad:
        role = "quiet line back to its rest level" if w.pattern.signs[k - 1] == 0 else "switching line"
        what = ", ".join(f"{'far end' if n == 'far' else 'receiver output'} {1e3 * v:+.1f} mV from its rail"
                         for n, v in bad.items())
        raise SimulationError(
            f"{_deck(w, k)}: pattern '{w.pattern.name}', line {k} ({role}), edge {edge}: not settled at "
            f"{settle_check_time(w, edge):.4g} s: {what} (tolerance {1e3 * tol * vdd:.1f} mV, "
            f"{100 * tol:g} % of VDD): window {w.stimulus.window:.4g} s too short")
    return res


def measure_line(w, k, edge, vdd, th):
    """{'delay', 'slew'} (s) or {'glitch'} (V) of line k (1-based) for one victim edge, after its
    settle proof (settle_proof)."""
    sign = w.pattern.signs[k - 1]
    t0, t1 = _edge_window(w, edge)
    far = w.far[k - 1]
    settle_proof(w, k, edge, vdd)
    try:
        if sign == 0:
            inside = (w.t >= t0) & (w.t < t1)
            return {"glitch": measure.glitch_peak(far[inside], far[0])}
        in_rising = (sign > 0) == (edge == "rise")
        out_rising = not in_rising          # an inverting driver
        d = measure.delay(w.t, w.vin[k - 1], far, vdd, in_rising, out_rising, th, after=t0)
        s = measure.slew(w.t, far, vdd, out_rising, th, after=t0)
    except measure.MeasureFailed as e:
        raise SimulationError(f"{_deck(w, k)}: pattern '{w.pattern.name}', line {k}, edge {edge}: {e}") from None
    lin = (th.input_rise if in_rising else th.input_fall) * vdd
    if measure.crossing(w.t, w.vin[k - 1], lin, in_rising, after=t0) + d > t1:
        raise SimulationError(f"{_deck(w, k)}: pattern '{w.pattern.name}', line {k}, edge {edge}: the far end crosses "
                              f"after the edge's window ends ({t1:.3g} s)")
    return {"delay": d, "slew": s}


def compare(full, relaxed, corner, header):
    """One row a line and victim edge: full vs WR-TP, error and bound (ps for times, mV for glitch).

    Parameters
    ----------
    full : Waveforms of the fully coupled run
    relaxed : Relaxation or Waveforms of WR-TP (same pattern and stimulus)
    corner : Corner (its vdd)
    header : the kit Liberty header (thresholds)
    """
    wr = getattr(relaxed, "waveforms", relaxed)
    if wr.pattern != full.pattern:
        raise ValueError(f"patterns differ: {full.pattern.name} and {wr.pattern.name}")
    th = measure.Thresholds.from_header(header)
    vdd = corner.vdd
    rows = []
    for k in range(1, full.far.shape[0] + 1):
        for edge in EDGES:
            a, b = measure_line(full, k, edge, vdd, th), measure_line(wr, k, edge, vdd, th)
            row = {"pattern": full.pattern.name, "line": k, "edge": edge,
                   "role": "switching" if "delay" in a else "quiet"}
            for q, scale, unit in (("delay", 1e12, "ps"), ("slew", 1e12, "ps"), ("glitch", 1e3, "mv")):
                if q in a:
                    ok, err, bound = within(q, a[q], b[q], vdd)
                    row.update({f"{q}_full_{unit}": a[q] * scale, f"{q}_wrtp_{unit}": b[q] * scale,
                                f"{q}_err_{unit}": err * scale, f"{q}_bound_{unit}": bound * scale,
                                f"{q}_ok": ok})
            rows.append(row)
    return pd.DataFrame(rows)


def figures(table):
    """[(figure id, ok, measured, bound)] of a compare() table: 'wrtp.<pattern>.line<k>.<edge>.<q>'."""
    out = []
    for _, r in table.iterrows():
        for q, unit in (("delay", "ps"), ("slew", "ps"), ("glitch", "mv")):
            if f"{q}_ok" in r and isinstance(r[f"{q}_ok"], (bool, np.bool_)):
                fid = f"wrtp.{r['pattern']}.line{r['line']}.{r['edge']}.{q}"
                unit_txt = "mV" if unit == "mv" else unit
                out.append((fid, bool(r[f"{q}_ok"]),
                            f"{r[f'{q}_err_{unit}']:+.3f} {unit_txt} (full {r[f'{q}_full_{unit}']:.3f}, "
                            f"WR-TP {r[f'{q}_wrtp_{unit}']:.3f})",
                            f"|err| <= {r[f'{q}_bound_{unit}']:.3f} {unit_txt}"))
    return out


def long_table(table):
    """The comparison one row a quantity (pattern, line, edge, quantity, full, WR-TP, error, bound,
    unit, ok): what the per-line printout shows."""
    rows = []
    for _, r in table.iterrows():
        for q, unit in (("delay", "ps"), ("slew", "ps"), ("glitch", "mv")):
            full = r.get(f"{q}_full_{unit}")
            if full is None or pd.isna(full):
                continue
            rows.append({"pattern": r["pattern"], "line": r["line"], "edge": r["edge"], "quantity": q,
                         "full": full, "wrtp": r[f"{q}_wrtp_{unit}"], "error": r[f"{q}_err_{unit}"],
                         "bound": r[f"{q}_bound_{unit}"], "unit": unit.replace("mv", "mV"),
                         "ok": bool(r[f"{q}_ok"])})
    return pd.DataFrame(rows)

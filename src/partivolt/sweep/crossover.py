"""Where a path's delay stops rising with temperature, and the supply at which it is flattest.

Crossover (per driver, length, edge and swept supply V): on the model (partivolt.sweep.model) the
temperatures in -40..125 C where dD/dT changes sign, dD/dT taken from the interpolant's own
derivative on a grid of T_STEP and each sign change refined to the root of dD/dT (brentq). A sign
change - to + is a minimum ("min": colder, the delay falls as T rises, the devices' temperature
inversion; hotter, it rises), + to - a maximum ("max": the delay stops rising). Where dD/dT keeps one
sign, the answer is "none in -40..125 C" with that sign. The first sign change is the crossover
(confirmed below); any further one is listed with it.

Confirmation (independent of the model): direct runs (partivolt.sweep.run.direct, one deck a
point) at T_x - CONFIRM_STEP_C, T_x and T_x + CONFIRM_STEP_C (kept inside -40..125 C) give a
slope on each side, (D(T_x) - D(T_x - h)) / h and (D(T_x + h) - D(T_x)) / h; the crossover holds
if each has the model's sign on its side (so they are of opposite sign) and the delay moves by more
than RESOLUTION_PS across each side (a smaller move is not a sign). "None" is confirmed the same
way at -40, 42.5 and 125 C: both slopes of the model's one sign. A model fitted to a table whose
temperature axis was reversed predicts the mirrored slopes and fails this.

Temperature-insensitive supply (per driver, length, edge): the V of the swept range, on a grid of
V_STEP, minimising max_T D(V, T) - min_T D(V, T) over -40..125 C (T on T_STEP): the supply at which
the delay is flattest over temperature.
"""
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from .model import T_MAX, T_MIN

T_STEP = 0.5             # C: the grid dD/dT is scanned on for sign changes (each then refined)
V_STEP = 0.001           # V: the grid the temperature-insensitive supply is searched on
CONFIRM_STEP_C = 15.0    # C: the direct runs' distance either side of a crossover (one grid step)
# ps: a delay change below this between two direct runs is no sign. Direct runs 1 C apart depart
# from a smooth quartic in T by 3e-3 ps at most (four paths and supplies, docs/sweep.md): 17 x that.
RESOLUTION_PS = 0.05


@dataclass(frozen=True)
class Crossover:
    """The model's answer for one (driver, length, edge, supply)."""
    driver: str
    length_um: float
    edge: str
    vdd: float
    temperature: float        # C, the first sign change of dD/dT; nan: none in the range
    kind: str                 # "max" (stops rising), "min" (stops falling) or "none"
    slope_sign: int           # none: the sign of dD/dT over the range; else its sign before T_x
    others: tuple = ()        # further sign changes in the range (C), if any

    @property
    def text(self):
        if self.kind == "none":
            return f"none in {T_MIN:g}..{T_MAX:g} C ({'rising' if self.slope_sign > 0 else 'falling'})"
        more = f" (also {', '.join(f'{t:.1f}' for t in self.others)} C)" if self.others else ""
        return f"{self.temperature:.1f} C ({'max' if self.kind == 'max' else 'min'}){more}"

    def probe_temperatures(self):
        """The temperatures the direct runs confirm it at: (left, middle, right)."""
        if self.kind == "none":
            return T_MIN, 0.5 * (T_MIN + T_MAX), T_MAX
        return (max(T_MIN, self.temperature - CONFIRM_STEP_C), self.temperature,
                min(T_MAX, self.temperature + CONFIRM_STEP_C))

    def expected_signs(self):
        return (self.slope_sign, self.slope_sign) if self.kind == "none" else (self.slope_sign, -self.slope_sign)


@dataclass(frozen=True)
class Confirmation:
    ok: bool
    measured: str
    bound: str
    slopes_ps_per_c: tuple    # direct (left, right)


def find(model, driver, length, edge, vdd):
    """The Crossover of one supply on the model (delay)."""
    s = model.surface(driver, length, edge, "delay_ns")
    t = np.linspace(T_MIN, T_MAX, int(round((T_MAX - T_MIN) / T_STEP)) + 1)
    slope = s.d_dt(vdd, t)
    sign = np.sign(slope)
    roots = []
    for i in np.nonzero(sign[:-1] * sign[1:] < 0)[0]:
        roots.append(brentq(lambda x: float(s.d_dt(vdd, x)), t[i], t[i + 1], xtol=1e-6))
    # a slope exactly 0 on a grid point between signs is a root there
    for i in np.nonzero(sign == 0)[0]:
        if 0 < i < len(t) - 1 and sign[i - 1] * sign[i + 1] < 0:
            roots.append(float(t[i]))
    roots = sorted(roots)
    if not roots:
        return Crossover(driver, float(length), edge, float(vdd), float("nan"), "none",
                         int(np.sign(np.mean(slope))))
    first = int(np.sign(s.d_dt(vdd, roots[0] - T_STEP / 2)))
    return Crossover(driver, float(length), edge, float(vdd), float(roots[0]), "max" if first > 0 else "min",
                     first, tuple(roots[1:]))


def find_all(model, supplies=None):
    """[Crossover] for every (driver, length, edge) of the model and each supply (default: the swept ones)."""
    supplies = model.vdd if supplies is None else supplies
    return [find(model, d, l, e, v) for d, l, e in model.keys for v in supplies]


def confirm(c, delays_ns):
    """Confirmation of a Crossover from the direct delays (ns) at its probe_temperatures, in order."""
    (ta, tm, tb), (da, dm, db) = c.probe_temperatures(), (float(x) for x in delays_ns)
    moves = (1e3 * (dm - da), 1e3 * (db - dm))                     # ps across each side
    slopes = (moves[0] / (tm - ta), moves[1] / (tb - tm))          # ps / C
    want = c.expected_signs()
    got = tuple(int(np.sign(m)) if abs(m) > RESOLUTION_PS else 0 for m in moves)
    ok = got == want
    names = {1: "+", -1: "-", 0: "0"}
    measured = (f"direct: {moves[0]:+.4f} ps over {ta:.1f}..{tm:.1f} C ({slopes[0]:+.4f} ps/C), {moves[1]:+.4f} ps "
                f"over {tm:.1f}..{tb:.1f} C ({slopes[1]:+.4f} ps/C); model's signs {names[want[0]]} {names[want[1]]}")
    bound = (f"each side's slope of the model's sign, |move| > {RESOLUTION_PS:g} ps "
             f"({'none: one sign' if c.kind == 'none' else 'opposite signs'})")
    return Confirmation(ok, measured, bound, slopes)


def flattest(model, driver, length, edge):
    """(V, spread ns, at the range's edge): the swept supply (on V_STEP) minimising the delay's
    spread over -40..125 C."""
    s = model.surface(driver, length, edge, "delay_ns")
    v = np.linspace(model.vdd[0], model.vdd[-1], int(round((model.vdd[-1] - model.vdd[0]) / V_STEP)) + 1)
    t = np.linspace(T_MIN, T_MAX, int(round((T_MAX - T_MIN) / T_STEP)) + 1)
    d = s(v[:, None], t[None, :])
    spread = d.max(axis=1) - d.min(axis=1)
    k = int(np.argmin(spread))
    return float(v[k]), float(spread[k]), k in (0, len(v) - 1)


def confirm_all(crossovers, simulate):
    """[Confirmation] of each Crossover, in order, from direct runs: `simulate(driver, length_um,
    points)` runs [(vdd, T)] and returns their table (partivolt.sweep.run's columns); each path's
    points are asked for once (a probe shared by two edges or crossovers runs once)."""
    need = {}
    for c in crossovers:
        need.setdefault((c.driver, c.length_um), set()).update((c.vdd, t) for t in c.probe_temperatures())
    delay = {}
    for (driver, length), points in need.items():
        got = simulate(driver, length, sorted(points))
        for r in got.itertuples():
            delay[(driver, length, r.edge, round(r.vdd, 9), round(r.temperature, 9))] = r.delay_ns
    return [confirm(c, [delay[(c.driver, c.length_um, c.edge, round(c.vdd, 9), round(t, 9))]
                        for t in c.probe_temperatures()]) for c in crossovers]


def flattest_table(model):
    """The temperature-insensitive supply of every (driver, length, edge) (pandas)."""
    import pandas as pd
    rows = []
    for driver, length, edge in model.keys:
        v, spread, at_edge = flattest(model, driver, length, edge)
        rows.append(dict(driver=driver, length_um=length, edge=edge, vdd=v, spread_ps=1e3 * spread,
                         at_range_edge=at_edge))
    return pd.DataFrame(rows)


def summary(model, crossovers, confirmations=None, names=None):
    """Text: a line a (driver, length, edge) with the crossover at each supply (runs of supplies with
    none in the range, of one slope sign, joined), '!' after one the direct runs did not confirm, and
    the temperature-insensitive supply."""
    names = names or {}
    state = "confirmed by direct runs unless marked !" if confirmations else "not confirmed"
    lines = [f"crossover temperature (dDelay/dT = 0) a supply, section {model.section}, none = none in "
             f"{T_MIN:g}..{T_MAX:g} C ({state}):"]
    for driver, length, edge in model.keys:
        groups = []      # [first vdd, last vdd, text]
        for i, c in enumerate(crossovers):
            if (c.driver, c.length_um, c.edge) != (driver, length, edge):
                continue
            bad = " !" if confirmations is not None and not confirmations[i].ok else ""
            text = (f"none ({'rising' if c.slope_sign > 0 else 'falling'}){bad}" if c.kind == "none"
                    else c.text.replace(" (min)", " min").replace(" (max)", " max") + bad)
            if groups and c.kind == "none" and groups[-1][2] == text:
                groups[-1][1] = c.vdd
            else:
                groups.append([c.vdd, c.vdd, text])
        cells = "; ".join(f"{a:.2f}{'' if a == b else f'-{b:.2f}'} V: {t}" for a, b, t in groups)
        v, spread, at_edge = flattest(model, driver, length, edge)
        lines.append(f"  {driver} {names.get(length, '')} {length:g} um {edge}: {cells}; flattest at {v:.3f} V"
                     f"{' (range end)' if at_edge else ''}, spread {1e3 * spread:.2f} ps")
    return "\n".join(lines)


def table(crossovers, confirmations=None):
    """The crossover table (pandas): one row a (driver, length, edge, supply); `confirmations`:
    [Confirmation] in the same order, if made."""
    import pandas as pd
    rows = []
    for i, c in enumerate(crossovers):
        row = dict(driver=c.driver, length_um=c.length_um, edge=c.edge, vdd=c.vdd,
                   crossover_c=c.temperature, kind=c.kind, slope_sign=c.slope_sign, text=c.text)
        if confirmations is not None:
            k = confirmations[i]
            row.update(confirmed=k.ok, slope_left_ps_per_c=k.slopes_ps_per_c[0],
                       slope_right_ps_per_c=k.slopes_ps_per_c[1])
        rows.append(row)
    return pd.DataFrame(rows)

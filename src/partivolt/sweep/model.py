"""The (V, T) model of a swept path, and its check at points the sweep never used.

One surface a (driver, length, edge, quantity) over the sweep's grid of supplies V and
temperatures T (quantity: delay_ns or slew_ns, the columns of partivolt.sweep.run's table).
The interpolant is a bicubic interpolating spline, s(V, T) = sum_ij c_ij B_i(V) B_j(T) with
cubic B-splines on not-a-knot knots through every grid value (scipy's RectBivariateSpline with
s = 0); an axis of fewer than 4 points takes the highest degree it allows. Why a spline (measured
against direct runs, docs/sweep.md): over 60 held-out points of the full tt box its worst error is
0.015 of the allowance (0.08 %), bilinear interpolation's 0.054 (0.27 %), and on CI's coarse sample
grid 0.09 against 0.73; a least-squares polynomial of degree 4 comes near (0.019) but does not pass
through the swept points. And the spline's dD/dT is continuous, so the crossover (dD/dT = 0,
partivolt.sweep.crossover) is a root, where bilinear interpolation puts every crossover on a grid
line. METHODS are the candidates compared.

Outside the swept box the model still answers, by linear extension from the nearest point of the
box: s(p) = s(p_b) + grad s(p_b) . (p - p_b), p_b the point p clamped into the box (one-sided
derivatives of the spline at the edge). Such an answer is flagged `extrapolated`: outside the swept
supplies or outside the swept temperatures or the specification's -40..125 C (its ends included, not
flagged).

Held-out check: `held_out_points` draws (V, T) points stratified over the box (a Latin
hypercube, fixed seed), each at least MIN_GRID_DISTANCE of a step from every grid line; the
points are simulated directly (partivolt.sweep.run.direct) and `heldout_verdicts` gives the worst
error a (driver, length, edge, quantity) through partivolt.validate.bounds.worst_timing (5 % or
2 ps, the larger).
"""
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import RectBivariateSpline, RegularGridInterpolator

from ..errors import PartivoltError
from ..spec import TEMPERATURE_RANGE
from ..validate.bounds import worst_timing

QUANTITIES = ("delay_ns", "slew_ns")
KEY = ("driver", "length_um", "edge")
T_MIN, T_MAX = TEMPERATURE_RANGE     # C: the specification's range; outside it every answer is extrapolated
EDGE_TOL = 1e-9                      # V or C: a box edge given as 1.95 or 1.9500000000000002 is on it
MIN_GRID_DISTANCE = 0.2              # a held-out coordinate lies >= 0.2 of a step from every grid line
METHODS = ("bicubic", "bilinear", "poly3", "poly4")
DEFAULT_METHOD = "bicubic"


@dataclass(frozen=True)
class Answer:
    delay_ns: float
    slew_ns: float
    extrapolated: bool


class Surface:
    """One quantity over the (V, T) grid; call with arrays of V and T (any shape, broadcast)."""

    def __init__(self, vdd, temperature, values, method=DEFAULT_METHOD):
        self.vdd = np.asarray(vdd, float)
        self.temperature = np.asarray(temperature, float)
        self.values = np.asarray(values, float)      # [i vdd, j temperature]
        self.method = method
        self._box = ((self.vdd[0], self.vdd[-1]), (self.temperature[0], self.temperature[-1]))
        if method == "bicubic":
            kv, kt = (min(3, len(a) - 1) for a in (self.vdd, self.temperature))
            self._spline = RectBivariateSpline(self.vdd, self.temperature, self.values, kx=kv, ky=kt, s=0)
        elif method == "bilinear":
            self._grid = RegularGridInterpolator((self.vdd, self.temperature), self.values, method="linear")
        elif method.startswith("poly"):
            self._poly = _fit_poly(self.vdd, self.temperature, self.values, int(method[4:]), self._box)
        else:
            raise PartivoltError(f"unknown interpolant '{method}' (known: {', '.join(METHODS)})")

    def _inside(self, v, t, dv=0, dt=0):
        """The interpolant (or a first derivative) at points inside the box."""
        if self.method == "bicubic":
            return self._spline.ev(v, t, dx=dv, dy=dt)
        if self.method == "bilinear":
            if dv or dt:   # the slope of the cell the point lies in (one-sided at grid lines)
                h = 1e-6 * np.array([np.ptp(a) for a in (self.vdd, self.temperature)])
                step = np.array([dv, dt]) * h
                lo = self._clamp(v - step[0], t - step[1])
                hi = self._clamp(v + step[0], t + step[1])
                den = (hi[0] - lo[0]) if dv else (hi[1] - lo[1])
                return (self._on_grid(*hi) - self._on_grid(*lo)) / den
            return self._on_grid(v, t)
        return _eval_poly(self._poly, v, t, dv, dt, self._box)

    def _on_grid(self, v, t):
        return self._grid(np.stack([v, t], -1).reshape(-1, 2)).reshape(np.shape(v))

    def _clamp(self, v, t):
        (v0, v1), (t0, t1) = self._box
        return np.clip(v, v0, v1), np.clip(t, t0, t1)

    def __call__(self, vdd, temperature):
        v, t = np.broadcast_arrays(np.asarray(vdd, float), np.asarray(temperature, float))
        vb, tb = self._clamp(v, t)
        out = self._inside(vb, tb)
        # linear extension from the box's edge: value + gradient x distance along each axis
        out = out + np.where(v != vb, self._inside(vb, tb, dv=1) * (v - vb), 0.0)
        out = out + np.where(t != tb, self._inside(vb, tb, dt=1) * (t - tb), 0.0)
        return out

    def d_dt(self, vdd, temperature):
        """dQ/dT (per C) inside the box (the crossover's slope)."""
        v, t = np.broadcast_arrays(np.asarray(vdd, float), np.asarray(temperature, float))
        return self._inside(*self._clamp(v, t), dt=1)


def _scaled(v, t, box):
    """V and T mapped onto [-1, 1] (the polynomial's conditioning)."""
    (v0, v1), (t0, t1) = box
    return (2 * v - v0 - v1) / (v1 - v0), (2 * t - t0 - t1) / (t1 - t0)


def _fit_poly(vdd, temperature, values, degree, box):
    """Least-squares tensor polynomial of `degree` in each of the scaled V and T."""
    degree = min(degree, len(vdd) - 1, len(temperature) - 1)
    x, y = _scaled(*np.meshgrid(vdd, temperature, indexing="ij"), box)
    basis = np.polynomial.polynomial.polyvander2d(x.ravel(), y.ravel(), [degree, degree])
    coef = np.linalg.lstsq(basis, values.ravel(), rcond=None)[0]
    return coef.reshape(degree + 1, degree + 1)


def _eval_poly(coef, v, t, dv, dt, box):
    (v0, v1), (t0, t1) = box
    c = coef
    if dv:
        c = np.polynomial.polynomial.polyder(c, axis=0) * 2 / (v1 - v0)
    if dt:
        c = np.polynomial.polynomial.polyder(c, axis=1) * 2 / (t1 - t0)
    return np.polynomial.polynomial.polyval2d(*_scaled(v, t, box), c)


class Model:
    """The swept path's surfaces; `at` answers one (V, T), `value` arrays of them."""

    def __init__(self, section, surfaces, vdd, temperature, method):
        self.section = section
        self.surfaces = surfaces          # {(driver, length_um, edge, quantity): Surface}
        self.vdd = vdd                    # the swept supplies (sorted)
        self.temperature = temperature    # the swept temperatures (sorted)
        self.method = method

    @property
    def keys(self):
        """[(driver, length_um, edge)] in the table's order."""
        return list(dict.fromkeys(k[:3] for k in self.surfaces))

    @property
    def drivers(self):
        return list(dict.fromkeys(k[0] for k in self.surfaces))

    @property
    def lengths(self):
        return list(dict.fromkeys(k[1] for k in self.surfaces))

    @property
    def edges(self):
        return list(dict.fromkeys(k[2] for k in self.surfaces))

    def surface(self, driver, length, edge, quantity="delay_ns"):
        for (d, l, e, q), s in self.surfaces.items():
            if d == driver and e == edge and q == quantity and abs(l - float(length)) <= 1e-6 * abs(l):
                return s
        raise PartivoltError(f"the sweep has no {quantity} of {driver}, {length} um, {edge} "
                             f"(it has {', '.join(f'{d} {l:g} um {e}' for d, l, e in self.keys)})")

    def extrapolated(self, vdd, temperature):
        """True (elementwise) outside the swept supplies, the swept temperatures or -40..125 C."""
        v, t = np.asarray(vdd, float), np.asarray(temperature, float)
        t_lo, t_hi = max(T_MIN, self.temperature[0]), min(T_MAX, self.temperature[-1])
        return ((v < self.vdd[0] - EDGE_TOL) | (v > self.vdd[-1] + EDGE_TOL)
                | (t < t_lo - EDGE_TOL) | (t > t_hi + EDGE_TOL))

    def value(self, driver, length, edge, quantity, vdd, temperature):
        return self.surface(driver, length, edge, quantity)(vdd, temperature)

    def at(self, driver, length, edge, vdd, temperature):
        """Delay and slew (ns) at one (V, T), flagged if extrapolated."""
        d, s = (float(self.value(driver, length, edge, q, vdd, temperature)) for q in QUANTITIES)
        return Answer(d, s, bool(self.extrapolated(vdd, temperature)))

    def answer_table(self, points):
        """A table of answers at [(vdd, temperature)] for every (driver, length, edge): the sweep's
        columns, `extrapolated` per row (what the CLI's --at writes)."""
        import pandas as pd
        rows = []
        for driver, length, edge in self.keys:
            for v, t in points:
                a = self.at(driver, length, edge, v, t)
                rows.append(dict(driver=driver, length_um=length, section=self.section, vdd=float(v),
                                 temperature=float(t), edge=edge, delay_ns=a.delay_ns, slew_ns=a.slew_ns,
                                 extrapolated=a.extrapolated))
        return pd.DataFrame(rows)


def fit(table, method=DEFAULT_METHOD):
    """The model of a sweep table (partivolt.sweep.run's columns): one section, swept points only,
    a full V x T grid a (driver, length, edge). A missing or repeated point is an error naming it."""
    if "extrapolated" in table and table["extrapolated"].astype(bool).any():
        raise PartivoltError("model.fit takes swept points only: the table has extrapolated rows")
    sections = sorted(set(table["section"]))
    if len(sections) != 1:
        raise PartivoltError(f"model.fit takes one section's sweep, the table has {sections}")
    vdd = np.array(sorted(set(table["vdd"].round(9))), float)
    temperature = np.array(sorted(set(table["temperature"].round(9))), float)
    if len(vdd) < 2 or len(temperature) < 2:
        raise PartivoltError(f"model.fit needs >= 2 supplies and >= 2 temperatures, the table has "
                             f"{len(vdd)} and {len(temperature)}")
    surfaces = {}
    for key, rows in table.groupby(list(KEY), sort=False):
        grid = rows.assign(vdd=rows["vdd"].round(9), temperature=rows["temperature"].round(9))
        dup = grid.duplicated(["vdd", "temperature"])
        if dup.any():
            r = grid[dup].iloc[0]
            raise PartivoltError(f"{key}: the point {r.vdd} V, {r.temperature} C is in the table twice")
        for q in QUANTITIES:
            z = grid.pivot(index="vdd", columns="temperature", values=q).reindex(index=vdd, columns=temperature)
            if z.isna().to_numpy().any():
                i, j = np.argwhere(z.isna().to_numpy())[0]
                raise PartivoltError(f"{key}: no {q} at {vdd[i]:g} V, {temperature[j]:g} C (the grid is not full)")
            surfaces[(key[0], float(key[1]), key[2], q)] = Surface(vdd, temperature, z.to_numpy(), method)
    return Model(sections[0], surfaces, vdd, temperature, method)


def held_out_points(vdd, temperature, count, seed):
    """`count` (V, T) points, one in each of `count` strata of each axis (a Latin hypercube over
    the swept box, fixed seed), each >= MIN_GRID_DISTANCE of a step from every grid line.

    The strata are taken along the part of an axis that is off the grid lines (each step less
    MIN_GRID_DISTANCE of it at both ends, laid end to end), so every draw is off the grid and the
    points still spread evenly over the box."""
    rng = np.random.default_rng(int(seed))
    axes = [np.asarray(sorted(vdd), float), np.asarray(sorted(temperature), float)]
    coords = []
    for a in axes:
        u = (rng.permutation(count) + rng.uniform(size=count)) / count      # one draw a stratum, in [0, 1)
        coords.append([_off_grid(a, x) for x in u])
    return list(zip(*coords))


def _off_grid(a, u):
    """The point a fraction u of the way along the off-grid part of the axis `a` (a sorted grid)."""
    lo = a[:-1] + MIN_GRID_DISTANCE * np.diff(a)
    lengths = (1 - 2 * MIN_GRID_DISTANCE) * np.diff(a)
    s = u * lengths.sum()
    i = min(int(np.searchsorted(np.cumsum(lengths), s, side="right")), len(lengths) - 1)
    return float(lo[i] + s - (np.cumsum(lengths)[i] - lengths[i]))


def heldout_verdicts(model, direct):
    """{(driver, length_um, edge, quantity): Verdict}: the model against direct runs (a table of the
    sweep's columns at held-out points), worst error over the points through worst_timing."""
    out = {}
    for (driver, length, edge), rows in direct.groupby(list(KEY), sort=False):
        where = [f"{v:.4g} V, {t:.4g} C" for v, t in zip(rows["vdd"], rows["temperature"])]
        for q in QUANTITIES:
            predicted = model.value(driver, length, edge, q, rows["vdd"].to_numpy(), rows["temperature"].to_numpy())
            out[(driver, float(length), edge, q)] = worst_timing(predicted, rows[q].to_numpy(), where=where)
    return out

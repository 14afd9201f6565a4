"""The search for each table's largest error inside its grid cells (partivolt.validate.search, issue 38),
on tables whose truth is known: a plane (which bilinear interpolation reproduces) plus a bump of
known height and place inside one grid cell, zero on the cell's edges. No simulation: `simulate`
returns the truth at the points."""
import numpy as np
import pytest

from partivolt.unmet import check_past_limit, record
from partivolt.validate import heldout, search
from partivolt.validate.libread import Table

X = np.array([0.01, 0.04, 0.085, 0.175])     # ns
Y = np.array([0.0005, 0.001, 0.002])          # pF
ALLOW = 0.05                                  # 5 % of the plane's ~1 ns (more than 2 ps)


def plane(s, c):
    return 1.0 + 0.5 * s + 20.0 * c


def bump(s, c, cell, peak, height):
    """height x allowance at linear fractions `peak` of grid cell `cell`, zero on its edges and outside."""
    (i, j), (pu, pv) = cell, peak
    u = (s - X[i]) / (X[i + 1] - X[i])
    v = (c - Y[j]) / (Y[j + 1] - Y[j])
    if not (0 <= u <= 1 and 0 <= v <= 1):
        return 0.0
    # the square of a product of one-sided parabolas, 1 at (pu, pv), 0 on the edges: a hump off the middle
    fu = u / pu * (2 - u / pu) if u <= pu else (1 - u) / (1 - pu) * (2 - (1 - u) / (1 - pu))
    fv = v / pv * (2 - v / pv) if v <= pv else (1 - v) / (1 - pv) * (2 - (1 - v) / (1 - pv))
    return height * ALLOW * (fu * fv) ** 2


def truth_of(bumps):
    def f(s, c):
        return plane(s, c) + sum(bump(s, c, *b) for b in bumps)
    return f


def true_max(bumps):
    """The largest |bump| / allowance over a fine lattice of the table (the figure a perfect search gives)."""
    f = truth_of(bumps)
    best = 0.0
    for a in np.linspace(X[0], X[-1], 601):
        for c in np.linspace(Y[0], Y[-1], 201):
            ref = f(a, c)
            best = max(best, abs(ref - plane(a, c)) / max(0.05 * abs(ref), 0.002))
    return best


def result(f, points):
    d = np.array([f(s, c) for s, c in points])
    edge = {"delay": d, "slew": d, "in_edge": "rise"}
    return {"rise": dict(edge), "fall": dict(edge), "dv_for_rising_input": np.zeros(len(points))}


def run(bumps, sign=1.0):
    """The search on a cell_rise table of the plane, the truth being the plane + sign x bumps."""
    f = truth_of(bumps)
    g = (lambda s, c: plane(s, c) + sign * (f(s, c) - plane(s, c)))
    table = Table(X, Y, np.array([[plane(s, c) for c in Y] for s in X]))
    points = [(float(np.sqrt(a * b)), float(np.sqrt(c * d))) for a, b in zip(X, X[1:]) for c, d in zip(Y, Y[1:])]
    calls = []

    def simulate(pts, name):
        calls.append(len(pts))
        return result(g, pts)
    s = search.ArcSearch({"cell_rise": table}, points, result(g, points), simulate).run()
    return s, calls


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_finds_an_off_centre_hump(sign):
    """A hump of 1.20 of the allowance at (0.65, 0.35) of a grid cell, under the allowance at its
    geometric centre: the search reaches past the allowance, the table above the truth or below it."""
    hump = ((1, 0), (0.65, 0.35), 1.20)
    s, calls = run([hump], sign)
    best = max(b[0] for b in s.best.values())
    centre = abs(bump(np.sqrt(X[1] * X[2]), np.sqrt(Y[0] * Y[1]), *hump)) / ALLOW
    assert centre < 1.0 and best > 1.0
    record(f"search.hump.{'above' if sign > 0 else 'below'}", True,
           f"centre {centre:.2f}, found {best:.2f} of the allowance in {sum(calls)} points", "past 1.0", "inside")


def test_reaches_a_peak_below_the_allowance():
    """A hump just under the allowance at (0.65, 0.35): the search continues while its best is under
    the allowance and ends within 5 % of the peak, near its place."""
    hump = [((1, 1), (0.65, 0.35), 1.03)]
    peak = true_max(hump)
    s, _ = run(hump)
    (key, _), (ratio, u, v, _) = max(s.best.items(), key=lambda kv: kv[1][0])
    assert 0.9 < peak < 1.0 and key == (1, 1) and peak * 0.95 <= ratio <= peak + 1e-9
    assert abs(u - 0.65) < 0.1 and abs(v - 0.35) < 0.1


@pytest.mark.parametrize("order", ["small_first", "large_first"])
def test_worst_of_two_humps_in_either_order(order):
    """Two grid cells with humps of about 0.75 and 0.95 of the allowance, listed in both orders: the
    figure over every point visited is the larger, not the smaller."""
    humps = [((0, 0), (0.5, 0.5), 0.78), ((2, 1), (0.7, 0.3), 1.1)]
    small, large = true_max(humps[:1]), true_max(humps[1:])
    assert small < 0.8 < 0.9 < large < 1.0
    if order == "large_first":
        humps.reverse()
    s, _ = run(humps)
    pts, sim = s.result()
    table = Table(X, Y, np.array([[plane(a, c) for c in Y] for a in X]))
    model = [table.at(a, c) for a, c in pts]
    v = heldout.compare({"rise": {"in_edge": "rise", "delay": model, "slew": model}}, sim, pts)["cell_rise"]
    assert large * 0.95 <= v.value <= large + 1e-9 and v.ok


def test_search_starts_only_where_a_judged_point_errs():
    """No judged point at half the allowance: nothing is simulated. A hump whose centre error is just
    past half the allowance is searched, one just under is not (SEARCH_FROM, both sides)."""
    s, calls = run([])
    assert calls == [] and s.result() is None
    # a centred hump whose error at the grid cell's geometric centre is just past / under SEARCH_FROM
    c = (float(np.sqrt(X[1] * X[2])), float(np.sqrt(Y[0] * Y[1])))

    def at_centre(height):
        f = truth_of([((1, 0), (0.5, 0.5), height)])
        return abs(f(*c) - plane(*c)) / max(0.05 * abs(f(*c)), 0.002)
    lo, hi = 0.1, 2.0
    for _ in range(60):                       # bisection: at_centre grows with the height
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if at_centre(mid) < search.SEARCH_FROM else (lo, mid)
    for factor, searched in ((1.001, True), (0.999, False)):
        s, calls = run([((1, 0), (0.5, 0.5), factor * hi)])
        assert bool(calls) == searched, (factor, at_centre(factor * hi), calls)
    check_past_limit("search.search_from.below", True, f"{at_centre(0.999 * hi):.4f} at the centre: not searched",
                     f"{search.SEARCH_FROM} of the allowance")

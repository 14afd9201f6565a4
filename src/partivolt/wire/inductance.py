"""Partial self and mutual inductance of parallel rectangular bars, two ways coded apart.

Primary: the exact closed form for two parallel bars of rectangular cross-section (Hoer and
Love 1965, eq. 14; the partial-inductance form used by Ruehli 1972). It is a 4 x 4 x 4 signed
sum of one function of the corner offsets; the sum cancels about 12 of 16 digits for a
300 um bar of 0.14 x 0.35 um, so it is evaluated in numpy's extended precision (longdouble).

Second (the independent check): Grover's exact formula for the mutual inductance of two
parallel filaments, taken at the geometric mean distance (GMD) of the two cross-sections
(GMD by Gauss-Legendre quadrature for two bars, Grover's 0.2235 (w + t) for a bar with itself).

All lengths in um, inductances in H. References in docs/wire-model.md.
"""
import itertools

import numpy as np

MU0_OVER_4PI = 1e-7          # H/m
UM = 1e-6                    # m per um
GROVER_SELF_GMD = 0.2235     # GMD of a rectangle with itself, as a fraction of (w + t)


def _hl_f(x, y, z):
    """The function of Hoer and Love's eq. (14), in the precision of its arguments (um^5)."""
    r = np.sqrt(x * x + y * y + z * z)

    def log_term(a, b, c):
        d = np.sqrt(b * b + c * c)
        if a == 0 or d == 0:
            return 0.0          # the term vanishes (a -> 0, or 0 * log for b = c = 0)
        return a * np.log((a + r) / d)

    def atan_term(a, b, c):
        if a == 0 or b == 0 or c == 0:
            return 0.0
        return np.arctan(a * b / (c * r))

    x2, y2, z2 = x * x, y * y, z * z
    out = ((y2 * z2 / 4 - y2 * y2 / 24 - z2 * z2 / 24) * log_term(x, y, z)
           + (x2 * z2 / 4 - x2 * x2 / 24 - z2 * z2 / 24) * log_term(y, x, z)
           + (x2 * y2 / 4 - x2 * x2 / 24 - y2 * y2 / 24) * log_term(z, x, y))
    out += (x2 * x2 + y2 * y2 + z2 * z2 - 3 * x2 * y2 - 3 * y2 * z2 - 3 * x2 * z2) * r / 60
    out -= (x * y * z2 * z / 6 * atan_term(x, y, z) + x * y2 * y * z / 6 * atan_term(x, z, y)
            + x2 * x * y * z / 6 * atan_term(y, z, x))
    return out


def bar_mutual(width, thickness, length, pitch):
    """Exact partial mutual inductance (H) of two equal, aligned bars side by side.

    Parameters
    ----------
    width, thickness, length : float, um (cross-section width x thickness, common length)
    pitch : float, um, centre-to-centre distance along the width; 0 gives the self inductance.
    """
    if min(width, thickness, length) <= 0 or pitch < 0:
        raise ValueError("bar sizes must be positive and the pitch not negative")
    if 0 < pitch < width:
        raise ValueError(f"bars of width {width} um overlap at pitch {pitch} um")
    ld = np.longdouble
    a, b, l, e = ld(width), ld(thickness), ld(length), ld(pitch)
    # corner offsets of bar 2 against bar 1 in x (width), y (thickness), z (length)
    q = (e - a, e, e + a, e)
    r = (-b, ld(0), b, ld(0))
    s = (-l, ld(0), l, ld(0))
    total = ld(0)
    for i, j, k in itertools.product(range(4), repeat=3):
        sign = -1 if (i + j + k) % 2 else 1      # (-1)^(i+j+k+1) with 1-based i, j, k
        total += sign * _hl_f(q[i], r[j], s[k])
    return float(MU0_OVER_4PI * UM * total / (a * b) ** 2)


def bar_self(width, thickness, length):
    """Exact partial self inductance (H) of one bar (Hoer-Love with the bar against itself)."""
    return bar_mutual(width, thickness, length, 0.0)


def partial_matrix(width, thickness, length, pitch, lines):
    """(N, N) partial inductance matrix (H) of N equal bars at a uniform pitch, exact form."""
    m = np.empty((lines, lines))
    for i in range(lines):
        for j in range(i, lines):
            m[i, j] = m[j, i] = bar_mutual(width, thickness, length, abs(i - j) * pitch)
    return m


# --- the second formula, coded apart ---------------------------------------------------

def filament_mutual(length, distance):
    """Grover's exact mutual inductance (H) of two parallel filaments of equal length (um)."""
    u = length / distance
    return 2 * MU0_OVER_4PI * UM * length * (np.arcsinh(u) - np.sqrt(1 + 1 / u ** 2) + 1 / u)


def gmd_bars(width, thickness, pitch, order=24):
    """Geometric mean distance (um) of two equal rectangles side by side, by quadrature."""
    x, w = np.polynomial.legendre.leggauss(order)
    xs, wx = (x + 1) / 2 * width, w / 2 * width
    ys, wy = (x + 1) / 2 * thickness, w / 2 * thickness
    px, py = np.meshgrid(xs, ys, indexing="ij")
    pw = np.outer(wx, wy).ravel()
    dx = px.ravel()[:, None] - (px.ravel()[None, :] + pitch)
    dy = py.ravel()[:, None] - py.ravel()[None, :]
    mean_log = (pw[:, None] * pw[None, :] * 0.5 * np.log(dx * dx + dy * dy)).sum() / (width * thickness) ** 2
    return float(np.exp(mean_log))


def gmd_matrix(width, thickness, length, pitch, lines):
    """(N, N) partial inductance matrix (H): filament formula at the GMD of the cross-sections."""
    m = np.empty((lines, lines))
    for i in range(lines):
        for j in range(i, lines):
            g = (GROVER_SELF_GMD * (width + thickness) if i == j
                 else gmd_bars(width, thickness, abs(i - j) * pitch))
            m[i, j] = m[j, i] = filament_mutual(length, g)
    return m

"""Vector fitting with real poles only (Gustavsen-Semlyen pole relocation; relaxed form optional).

Fits complex samples H(s_k), s_k = j 2 pi f_k, with

    H(s) ~ sum_k c_k / (s - a_k) + d + s e + g / s          (a_k real and negative)

where d, e and g (a fixed pole at the origin) are each switched on or off by the caller.
Each iteration relocates the poles and then fits the residues with the new poles:

  relocation   sigma(s) = 1 + sum_k ct_k / (s - a_k)                         (plain, GS 1999)
               sigma(s) = dt + sum_k ct_k / (s - a_k), Re sum_k sigma(s_k) = K (relaxed, 2006)
               solve  sum c_k/(s-a_k) + d + s e + g/s - H(s) (sigma(s) - [1]) = [H(s)]  (weighted LS)
               new poles = zeros of sigma = eig(diag(a) - 1 ct^T / dt)
  forcing      the eigenvalues may be complex or positive: a pair x +- jy becomes the two real
               poles -|x| and -|x + jy|, a positive pole +x becomes -x, a pole at 0 moves to
               -1e-3 of the lowest band frequency; each iteration counts what it forced
  residues     the same LS with sigma = 1: c, d, e, g for the new poles

Frequencies are normalised by w0 = 2 pi f_max (s_n = s / w0, so |s_n| <= 1) and every LS column
is scaled to unit norm before solving, for conditioning; results are returned in rad/s.
The iteration count is fixed and the start poles are log-spaced over the band: the same data give
the same fit. docs/fd-fit.md has the forms and the weights recommended for R, L tables.

References: B. Gustavsen, A. Semlyen, IEEE Trans. Power Delivery 14(3), 1999,
doi:10.1109/61.772353; B. Gustavsen, IEEE Trans. Power Delivery 21(3), 2006,
doi:10.1109/TPWRD.2005.860281.
"""
from dataclasses import dataclass, field

import numpy as np

from ..errors import PartivoltError

N_ITER = 10            # relocations; exact rational data of the right order settle in 2 or 3
RELAXED_FLOOR = 1e-8   # |dt| below this is held at this value (Gustavsen 2006, Sec. III)


class FitError(PartivoltError):
    """No rational or Foster fit within the error asked for, or a table that cannot be fitted."""


@dataclass
class VFResult:
    poles: np.ndarray          # rad/s, real, negative, ascending magnitude
    residues: np.ndarray       # same units as H times rad/s
    d: float                   # constant term
    e: float                   # s term (H times s)
    g: float                   # 1/s term (H times rad/s); 0 unless origin=True
    history: list = field(default_factory=list)   # max |fit - H| / |H| after each iteration
    forced: list = field(default_factory=list)    # (flipped, complex pairs split) per iteration

    def __call__(self, s):
        s = np.asarray(s, dtype=complex)
        out = self.d + s * self.e + np.zeros_like(s)
        if self.g:
            out = out + self.g / s
        for a, c in zip(self.poles, self.residues):
            out = out + c / (s - a)
        return out


def start_poles(f_hz, n):
    """n real poles log-spaced over the band, in rad/s."""
    return -2 * np.pi * np.logspace(np.log10(f_hz[0]), np.log10(f_hz[-1]), n) if n else np.zeros(0)


def vector_fit(f_hz, h, n_poles, weight=None, n_iter=N_ITER, relaxed=False,
               const=True, slope=True, origin=False):
    """Fit H(j 2 pi f) with n_poles real poles.

    Parameters
    ----------
    f_hz : (N,) ascending frequencies in Hz, all > 0.
    h : (N,) complex samples.
    n_poles : number of real poles (0: only the d, e, g terms).
    weight : None (1), (N,) applied to the real and imaginary rows, or (2, N): the first row
        weights the real parts, the second the imaginary parts. 1/|H| makes the LS relative.
    n_iter : relocations (fixed; no time limit).
    relaxed : the relaxed non-triviality condition in place of sigma's unit constant.
    const, slope, origin : include d, s e, g/s.

    Returns VFResult (rad/s).
    """
    f = np.asarray(f_hz, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape or f.size < 2 or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("vector_fit: frequencies must be positive, ascending and match the samples")
    w0 = 2 * np.pi * f[-1]
    s = 2j * np.pi * f / w0
    wr, wi = _weights(weight, f.size)
    a = start_poles(f, n_poles) / w0
    floor = f[0] / f[-1]
    history, forced = [], []
    for _ in range(n_iter if n_poles else 1):
        if n_poles:
            a, counts = _force_real_stable(_relocate(s, h, a, wr, wi, relaxed, const, slope, origin), floor)
            forced.append(counts)
        c, d, e, g = _residues(s, h, a, wr, wi, const, slope, origin)
        fit = _evaluate(s, a, c, d, e, g)
        history.append(float(np.max(np.abs(fit - h) / np.abs(h))))
    order = np.argsort(-a)
    return VFResult(poles=a[order] * w0, residues=c[order] * w0, d=float(d), e=float(e / w0),
                    g=float(g * w0), history=history, forced=forced)


def _weights(weight, n):
    if weight is None:
        return np.ones(n), np.ones(n)
    w = np.asarray(weight, dtype=float)
    if w.shape == (n,):
        return w, w
    if w.shape == (2, n):
        return w[0], w[1]
    raise ValueError(f"vector_fit: weight must have shape ({n},) or (2, {n}), not {w.shape}")


def _basis(s, a, const, slope, origin):
    cols = [1.0 / (s[:, None] - a[None, :])]
    if const:
        cols.append(np.ones((s.size, 1)))
    if slope:
        cols.append(s[:, None])
    if origin:
        cols.append(1.0 / s[:, None])
    return np.hstack(cols)


def _lstsq(m, rhs):
    """Real LS with unit-norm columns (the columns span decades of frequency)."""
    norms = np.linalg.norm(m, axis=0)
    norms[norms == 0] = 1.0
    x = np.linalg.lstsq(m / norms, rhs, rcond=None)[0]
    return x / norms


def _rows(mc, hc, wr, wi):
    """Complex equations -> weighted real rows (real parts, then imaginary parts)."""
    return (np.vstack([mc.real * wr[:, None], mc.imag * wi[:, None]]),
            np.concatenate([hc.real * wr, hc.imag * wi]))


def _relocate(s, h, a, wr, wi, relaxed, const, slope, origin):
    n = a.size
    phi = 1.0 / (s[:, None] - a[None, :])
    lhs = _basis(s, a, const, slope, origin)
    if not relaxed:
        m, rhs = _rows(np.hstack([lhs, -h[:, None] * phi]), h, wr, wi)
        ct = _lstsq(m, rhs)[-n:]
        return np.linalg.eigvals(np.diag(a) - np.outer(np.ones(n), ct))
    sig = np.hstack([phi, np.ones((s.size, 1))])
    m, rhs = _rows(np.hstack([lhs, -h[:, None] * sig]), np.zeros_like(h), wr, wi)
    # the relaxed condition: Re sum_k sigma(s_k) = K, weighted like the data rows
    beta = np.sqrt(np.sum((np.abs(h) * wr) ** 2 + (np.abs(h) * wi) ** 2) / 2) / s.size
    norm_row = np.concatenate([np.zeros(lhs.shape[1]), beta * sig.real.sum(axis=0)])
    x = _lstsq(np.vstack([m, norm_row]), np.concatenate([rhs, [beta * s.size]]))
    ct, dt = x[-n - 1:-1], x[-1]
    if abs(dt) < RELAXED_FLOOR:
        # sigma's constant held at the floor, and the rest solved again without the condition
        dt = RELAXED_FLOOR if dt >= 0 else -RELAXED_FLOOR
        m2, rhs2 = _rows(np.hstack([lhs, -h[:, None] * phi]), h * dt, wr, wi)
        ct = _lstsq(m2, rhs2)[-n:]
    return np.linalg.eigvals(np.diag(a) - np.outer(np.ones(n), ct) / dt)


def _force_real_stable(z, floor):
    """Real, negative, nonzero poles from sigma's zeros (see the module docstring)."""
    tol = 1e-9 * max(1.0, float(np.max(np.abs(z))))
    out, flipped, split = [], 0, 0
    for x in z:
        if abs(x.imag) > tol:
            if x.imag > 0:           # one of each conjugate pair
                out += [-abs(x.real), -abs(x)]
                split += 1
            continue
        r = x.real
        if r > 0:
            r, flipped = -r, flipped + 1
        out.append(r if r < 0 else -1e-3 * floor)
    return np.sort(np.array(out))[::-1], (flipped, split)


def _residues(s, h, a, wr, wi, const, slope, origin):
    m, rhs = _rows(_basis(s, a, const, slope, origin), h, wr, wi)
    x = _lstsq(m, rhs)
    n = a.size
    c, rest = x[:n], list(x[n:])
    d = rest.pop(0) if const else 0.0
    e = rest.pop(0) if slope else 0.0
    g = rest.pop(0) if origin else 0.0
    return c, d, e, g


def _evaluate(s, a, c, d, e, g):
    out = d + s * e + (g / s if g else 0)
    return out + (c[None, :] / (s[:, None] - a[None, :])).sum(axis=1)

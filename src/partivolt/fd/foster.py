"""Foster networks for frequency-dependent wire parameters: fit, check (Lemmas 1 and 2, passivity), write.

Forms (SI, s in rad/s; docs/fd-fit.md derives them and the checks):

  RLFoster   Z(s) = r0 + s l0 + sum_k R_k || s L_k = r0 + s l0 + sum_k R_k s / (s + R_k/L_k)
             (series impedance per unit length; Re Z = R(w), Im Z / w = L(w))
  RCFoster   Z(s) = R_inf + 1/(s C0) + sum_k R_k / (1 + s R_k C_k)        (C0 absent: no 1/s term)
  RCShunt    Y(s) = g + s c + sum_k s C_k / (1 + s R_k C_k)               (shunt admittance of a line)

Each has the pole-residue form X(s) = d + s e + sum_k c_k / (s - a_k) (`rational()`), from which the
zeros come as the finite eigenvalues of a pencil of size n+1 (`_zeros`): no polynomial is formed.

The fits take the poles from vector fitting (partivolt.fd.vf) and then solve a bounded linear least
squares in the Foster form itself (every element >= 0), so a network that comes out is positive by
construction; sections that come out zero are dropped. The pole count is the smallest in
0..max_poles that meets max_error.
"""
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.linalg import eig
from scipy.optimize import lsq_linear

from ..decks import render
from .vf import N_ITER, FitError, vector_fit

DECKS = Path(__file__).resolve().parent / "decks"
CRIT_RTOL = 1e-6       # lemma1: relative tolerance for "real", "non-positive" and "distinct"
PASSIVE_RTOL = 1e-9    # passive: Re Z >= -this x |Z| (round-off of a lossless high end)
PER_DECADE = 200       # passive: points a decade of the check grid
PRUNE = 1e-6           # a fitted section this small against the largest term is dropped


def _sections(sections):
    return tuple((float(x), float(y)) for x, y in sections)


class _Rational:
    """poles() and zeros() of a network from its rational() form (d, e, a, c)."""

    def poles(self):
        return _by_magnitude(self.rational()[2])

    def zeros(self):
        return _zeros(*self.rational())


@dataclass(frozen=True)
class RLFoster(_Rational):
    """Z(s) = r0 + s l0 + sum_k R_k || s L_k  (ohm, H; per unit length when fitted to p.u.l. tables)."""
    r0: float
    l0: float
    sections: tuple = ()

    def __post_init__(self):
        object.__setattr__(self, "r0", float(self.r0))
        object.__setattr__(self, "l0", float(self.l0))
        object.__setattr__(self, "sections", _sections(self.sections))

    def z(self, s):
        s = np.asarray(s, dtype=complex)
        out = self.r0 + s * self.l0
        for r, l in self.sections:
            out = out + r * s * l / (r + s * l)      # R || sL, and 0 for L = 0
        return out

    def rational(self):
        """(d, e, a, c): R s/(s+p) = R - R p/(s+p), so d = r0 + sum R_k, e = l0, a_k = -p_k, c_k = -R_k p_k."""
        live = [(r, l) for r, l in self.sections if r != 0 and l != 0]
        p = np.array([r / l for r, l in live])
        amp = np.array([r for r, _ in live])
        return self.r0 + sum(r for r, _ in live), self.l0, -p, -amp * p

    def scaled(self, length):
        """The impedance of `length` of line (a per-unit-length network times length): same poles."""
        return RLFoster(self.r0 * length, self.l0 * length, [(r * length, l * length) for r, l in self.sections])

    def elements(self):
        out = [("R0", self.r0), ("L0", self.l0)]
        for k, (r, l) in enumerate(self.sections, 1):
            out += [(f"R{k}", r), (f"L{k}", l)]
        return out


@dataclass(frozen=True)
class RCFoster(_Rational):
    """Z(s) = r_inf + 1/(s c0) + sum_k R_k || 1/(s C_k); c0 None: no series capacitor (a short)."""
    r_inf: float
    c0: float | None
    sections: tuple = ()

    def __post_init__(self):
        object.__setattr__(self, "r_inf", float(self.r_inf))
        object.__setattr__(self, "c0", None if self.c0 is None else float(self.c0))
        object.__setattr__(self, "sections", _sections(self.sections))

    def z(self, s):
        s = np.asarray(s, dtype=complex)
        out = self.r_inf + np.zeros_like(s)
        if self.c0 is not None:
            out = out + 1.0 / (s * self.c0)
        for r, c in self.sections:
            out = out + r / (1 + s * r * c)
        return out

    def rational(self):
        """(d, e, a, c): R/(1+sRC) = (1/C)/(s + 1/(RC)); the series C0 is a pole at 0 with residue 1/C0."""
        a, res = [], []
        if self.c0 is not None:
            a.append(0.0)
            res.append(1.0 / self.c0)
        for r, c in self.sections:
            if r != 0 and c != 0:
                a.append(-1.0 / (r * c))
                res.append(1.0 / c)
        return self.r_inf, 0.0, np.array(a), np.array(res)

    def elements(self):
        out = [("Rinf", self.r_inf), ("C0", self.c0)]
        for k, (r, c) in enumerate(self.sections, 1):
            out += [(f"R{k}", r), (f"C{k}", c)]
        return out


@dataclass(frozen=True)
class RCShunt(_Rational):
    """Y(s) = g + s c + sum_k (R_k in series with C_k): the shunt admittance of a line, S and F."""
    g: float
    c: float
    sections: tuple = ()

    def __post_init__(self):
        object.__setattr__(self, "g", float(self.g))
        object.__setattr__(self, "c", float(self.c))
        object.__setattr__(self, "sections", _sections(self.sections))

    def y(self, s):
        s = np.asarray(s, dtype=complex)
        out = self.g + s * self.c
        for r, c in self.sections:
            out = out + s * c / (1 + s * r * c)
        return out

    def rational(self):
        """(d, e, a, c) of Y: sC/(1+sRC) = 1/R - (q/R)/(s+q), q = 1/(RC): the RL impedance's form."""
        live = [(r, c) for r, c in self.sections if r != 0 and c != 0]
        q = np.array([1.0 / (r * c) for r, c in live])
        gk = np.array([1.0 / r for r, _ in live])
        return self.g + gk.sum(), self.c, -q, -gk * q

    def elements(self):
        out = [("G", self.g), ("C", self.c)]
        for k, (r, c) in enumerate(self.sections, 1):
            out += [(f"R{k}", r), (f"C{k}", c)]
        return out


@dataclass(frozen=True)
class Mutual:
    """Z12(s) = r0 + s l0 + sum_k m_k s / (s + p_k) on poles -p_k taken from the self impedances."""
    r0: float
    l0: float
    terms: tuple = ()          # ((m_k, p_k), ...), p_k > 0 in rad/s

    def z(self, s):
        s = np.asarray(s, dtype=complex)
        out = self.r0 + s * self.l0
        for m, p in self.terms:
            out = out + m * s / (s + p)
        return out


@dataclass
class Fit:
    net: object
    error: float               # the stated max relative error of the returned network
    report: dict               # pole count tried -> its error
    history: list = field(default_factory=list)   # vector fitting's history for the chosen count
    errors: dict = field(default_factory=dict)    # per quantity, e.g. {'r': .., 'l': ..}


# ---------------------------------------------------------------- zeros

def _by_magnitude(x):
    x = np.asarray(x)
    return x[np.argsort(np.abs(x), kind="stable")]


def _zeros(d, e, a, c):
    """Finite zeros of d + s e + sum c_k/(s - a_k).

    det [[A - sI, b], [c^T, d + s e]] = det(A - sI) X(s) with A = diag(a), so the zeros of X are the
    finite generalised eigenvalues of the pencil ([[A, b], [c^T, d]], diag(1, .., 1, -e)); simple
    poles with c_k != 0 cancel. s is scaled by the largest |a_k| and b, c share sqrt|c_k| so that
    every entry is of order one: the sections' own scales are kept, unlike polynomial coefficients.
    The count of finite zeros is the numerator's degree: n + 1 with an s term, n with a constant
    only, n - 1 with neither; the rest of the pencil's eigenvalues are at infinity (beta = 0).
    """
    a = np.asarray(a, dtype=float)
    c = np.asarray(c, dtype=float)
    n = a.size
    count = n + 1 if e else (n if d else max(n - 1, 0))
    if count == 0:
        return np.zeros(0)
    w = float(np.max(np.abs(a))) if n and np.any(a) else (abs(d / e) if e and d else 1.0)
    an, cn, en = a / w, c / w, e * w
    k = max(abs(d), abs(en), float(np.max(np.abs(cn))) if n else 0.0)
    cn, dn, en = cn / k, d / k, en / k
    m0 = np.zeros((n + 1, n + 1))
    m0[:n, :n] = np.diag(an)
    m0[:n, n] = np.sqrt(np.abs(cn))
    m0[n, :n] = np.sign(cn) * np.sqrt(np.abs(cn))
    m0[n, n] = dn
    m1 = np.eye(n + 1)
    m1[n, n] = -en
    alpha, beta = eig(m0, m1, right=False, homogeneous_eigvals=True)
    # the `count` eigenvalues farthest from infinity; with lambda = alpha / beta, |beta| / |alpha|
    # is largest for the finite ones (QZ gives beta exactly 0, or at round-off, at infinity)
    nearness = np.abs(beta) / np.maximum(np.abs(alpha), np.finfo(float).tiny)
    pick = np.argsort(-nearness, kind="stable")[:count]
    z = alpha[pick] / beta[pick] * w
    if z.size and np.max(np.abs(z.imag)) <= 1e-9 * np.max(np.abs(z)):
        z = z.real
    return _by_magnitude(z)


# ---------------------------------------------------------------- checks

def lemma1(poles, zeros, kind):
    """Lemma 1 for a driving-point impedance: (ok, [reasons]).

    poles, zeros: the finite critical frequencies in rad/s; one at the origin is listed as 0 (the
    pole of an RC impedance with C0, the zero of an RL impedance with r0 = 0). Those at infinity
    are not listed: they follow from the finite ones (docs/fd-fit.md). Checks: real, non-positive,
    simple (no repeats, no pole on a zero), alternating, the one nearest the origin a zero ('RL')
    or a pole ('RC').
    """
    if kind not in ("RL", "RC"):
        raise ValueError(f"lemma1: kind must be 'RL' or 'RC', not {kind!r}")
    crit = [(complex(x), "pole") for x in np.atleast_1d(poles)] + [(complex(x), "zero") for x in np.atleast_1d(zeros)]
    if not crit:
        return True, []
    scale = max(abs(x) for x, _ in crit) or 1.0
    tol = CRIT_RTOL * scale
    reasons = []
    for x, what in crit:
        if abs(x.imag) > CRIT_RTOL * max(abs(x), tol):
            reasons.append(f"{what} {x:.6g} is not real")
        if x.real > tol:
            reasons.append(f"{what} {x.real:.6g} is in the right half plane")
    crit.sort(key=lambda t: abs(t[0].real))
    for (x, wx), (y, wy) in zip(crit, crit[1:]):
        if abs(x.real - y.real) <= CRIT_RTOL * max(abs(x.real), abs(y.real), tol):
            reasons.append(f"{wx} {x.real:.6g} and {wy} {y.real:.6g} coincide (not simple)")
        elif wx == wy:
            reasons.append(f"{wx}s {x.real:.6g} and {y.real:.6g} follow each other (no alternation)")
    first = "zero" if kind == "RL" else "pole"
    if crit[0][1] != first:
        reasons.append(f"the critical frequency nearest the origin ({crit[0][0].real:.6g}) is a "
                       f"{crit[0][1]}, {kind} needs a {first}")
    return not reasons, reasons


def elements_positive(net):
    """(ok, [reasons]): every element finite and >= 0 (C0 of an RCFoster > 0 or absent)."""
    reasons = []
    for name, v in net.elements():
        if v is None and name == "C0":
            continue
        if v is None or not np.isfinite(v) or v < 0 or (name == "C0" and v == 0):
            reasons.append(f"{name} = {v}")
    return not reasons, reasons


@dataclass
class Passivity:
    ok: bool
    f_hz: np.ndarray           # the check grid
    worst: float               # min Re Z (scalar) or min eigenvalue of the Hermitian part (matrix)
    f_worst: float
    f_fail: np.ndarray         # grid frequencies where the check fails


def check_grid(f_hz):
    """f_min/10 .. 10 f_max, PER_DECADE points a decade."""
    lo, hi = np.log10(f_hz[0]) - 1, np.log10(f_hz[-1]) + 1
    return np.logspace(lo, hi, int(round((hi - lo) * PER_DECADE)) + 1)


def passive(zfunc, f_hz):
    """Re Z(j w) >= 0 on check_grid(f_hz); zfunc takes an array of s and returns Z there."""
    f = check_grid(np.asarray(f_hz, dtype=float))
    z = np.asarray(zfunc(2j * np.pi * f))
    bad = z.real < -PASSIVE_RTOL * np.abs(z)
    i = int(np.argmin(z.real))
    return Passivity(ok=not bad.any(), f_hz=f, worst=float(z.real[i]), f_worst=float(f[i]), f_fail=f[bad])


def passive_matrix(zmat_func, f_hz):
    """Eigenvalues of (Z + Z^H)/2 >= 0 on check_grid(f_hz); zmat_func maps (N,) s to (N, n, n)."""
    f = check_grid(np.asarray(f_hz, dtype=float))
    z = np.asarray(zmat_func(2j * np.pi * f))
    lam = np.linalg.eigvalsh((z + np.conj(np.swapaxes(z, -1, -2))) / 2)
    low = lam.min(axis=1)
    bad = low < -PASSIVE_RTOL * np.linalg.norm(z, ord=2, axis=(-2, -1))
    i = int(np.argmin(low))
    return Passivity(ok=not bad.any(), f_hz=f, worst=float(low[i]), f_worst=float(f[i]), f_fail=f[bad])


# ---------------------------------------------------------------- fits

def _table(f_hz, *cols, dc=False):
    """Checked float arrays; dc: the first frequency may be 0 (a DC row)."""
    f = np.asarray(f_hz, dtype=float)
    out = [np.asarray(c) for c in cols]
    low = f[1:] if dc and f.size and f[0] == 0 else f
    if f.ndim != 1 or low.size < 3 or np.any(low <= 0) or np.any(np.diff(f) <= 0):
        raise FitError("fit: frequencies must be positive (a first 0 Hz row allowed for R, L and C, G "
                       "tables) and strictly ascending, at least 3")
    if any(c.shape != f.shape for c in out):
        raise FitError("fit: every table column must have one value a frequency")
    return f, out


def _bvls(m, rhs):
    """min |m x - rhs|, x >= 0, on unit-norm columns."""
    norms = np.linalg.norm(m, axis=0)
    norms[norms == 0] = 1.0
    x = lsq_linear(m / norms, rhs, bounds=(0, np.inf), method="bvls").x
    return x / norms


def _series_bvls(w2, p, re, im_w, ref_re, ref_im, base):
    """(top, amps >= 0) of the series form on fixed poles p, by bounded LS on relative residuals."""
    pp = p[None, :] ** 2
    m = np.vstack([np.hstack([np.zeros((w2.shape[0], 1)), w2 / (w2 + pp)]) / ref_re[:, None],
                   np.hstack([np.ones((w2.shape[0], 1)), p[None, :] / (w2 + pp)]) / ref_im[:, None]])
    x = _bvls(m, np.concatenate([(re - base) / ref_re, im_w / ref_im]))
    return x[0], x[1:]


def _series_form(f, re, im_w, ref_re, ref_im, base, max_error, max_poles, relaxed, n_iter, what):
    """Fit re(w) = base + sum A_k w^2/(w^2+p_k^2), im_w(w) = top + sum A_k p_k/(w^2+p_k^2).

    The form of an RL impedance (re = R, im_w = L, A_k = R_k, L_k = A_k/p_k) and of an RC shunt
    admittance (re = G, im_w = C, A_k = 1/R_k, C_k = A_k/p_k). Error: max over the table of
    |d re| / ref_re and |d im_w| / ref_im. Returns (top, amps, poles, err, errs, report, history).
    """
    w = 2 * np.pi * f
    ac = f > 0                 # a DC row enters the bounded LS and the error, not vector fitting
    h = re[ac] + 1j * w[ac] * im_w[ac]
    weight = np.vstack([1 / ref_re[ac], 1 / (w[ac] * ref_im[ac])])
    report = {}
    for n in range(max_poles + 1):
        history = []
        p = np.zeros(0)
        if n:
            vf = vector_fit(f[ac], h, n, weight=weight, n_iter=n_iter, relaxed=relaxed)
            p, history = -vf.poles, vf.history
        w2 = w[:, None] ** 2
        top, amps = _series_bvls(w2, p, re, im_w, ref_re, ref_im, base)
        # A section below PRUNE of the largest term moves no figure: it is a pole cancelled by a zero
        # beside it (a start pole that vector fitting left with a vanishing residue), which would break
        # Lemma 1's simple-and-alternating rule. Drop it and solve again on the poles that remain.
        keep = amps > PRUNE * max(abs(base), float(amps.max(initial=0.0)))
        if not keep.all():
            p = p[keep]
            top, amps = _series_bvls(w2, p, re, im_w, ref_re, ref_im, base)
            keep = amps > 0
            p, amps = p[keep], amps[keep]
        fit_re = base + (amps * w2 / (w2 + p[None, :] ** 2)).sum(axis=1)
        fit_im = top + (amps * p / (w2 + p[None, :] ** 2)).sum(axis=1)
        errs = (float(np.max(np.abs(fit_re - re) / ref_re)), float(np.max(np.abs(fit_im - im_w) / ref_im)))
        report[n] = max(errs)
        if report[n] <= max_error:
            order = np.argsort(p)
            return top, amps[order], p[order], report[n], errs, report, history
    best = min(report, key=report.get)
    raise FitError(f"{what}: no fit within {max_error:g} with up to {max_poles} poles "
                   f"(best {report[best]:.3g} with {best})")


def fit_rl(f_hz, r, l, max_error=0.01, max_poles=8, r0=None, relaxed=False, n_iter=N_ITER):
    """Per-unit-length R (ohm/m) and L (H/m) tables -> Fit with the RLFoster of fewest sections.

    Error: max over the table of |R_fit - R|/R and |L_fit - L|/L. r0 is held at the table's R at its
    lowest frequency unless given: R_dc when the table opens with a 0 Hz row (that row then enters
    the bounded LS and the error, not vector fitting). Vector fitting is weighted (1/R, 1/(w L)) on
    (Re Z, Im Z), which makes its LS the same relative measure as the error.
    """
    f, (r, l) = _table(f_hz, r, l, dc=True)
    r, l = r.astype(float), l.astype(float)
    if np.any(r <= 0) or np.any(l <= 0):
        raise FitError("fit_rl: R and L must be positive at every frequency")
    base = float(r[0]) if r0 is None else float(r0)
    top, amps, p, err, errs, report, history = _series_form(
        f, r, l, r, l, base, max_error, max_poles, relaxed, n_iter, "fit_rl")
    net = RLFoster(base, top, [(a, a / q) for a, q in zip(amps, p)])
    return Fit(net=net, error=err, report=report, history=history, errors={"r": errs[0], "l": errs[1]})


def fit_shunt(f_hz, c, g=None, max_error=0.01, max_poles=8, relaxed=False, n_iter=N_ITER):
    """Per-unit-length C (F/m) and optional G (S/m) tables -> Fit with the RCShunt of fewest sections.

    A constant C (and G) comes out with no section. Error: |C_fit - C|/C and |G_fit - G|/G where
    G > 0, else relative to w C (a line with no conductance).
    """
    f, (c,) = _table(f_hz, c, dc=True)
    c = c.astype(float)
    g = np.zeros_like(c) if g is None else np.asarray(g, dtype=float)
    if g.shape != c.shape or np.any(c <= 0) or np.any(g < 0):
        raise FitError("fit_shunt: C must be positive and G non-negative at every frequency")
    ref_g = np.where(g > 0, g, np.where(f > 0, 2 * np.pi * f * c, 1.0))   # a DC G of 0 is fitted exactly
    top, amps, q, err, errs, report, history = _series_form(
        f, g, c, ref_g, c, float(g[0]), max_error, max_poles, relaxed, n_iter, "fit_shunt")
    net = RCShunt(float(g[0]), top, [(1 / a, a / p) for a, p in zip(amps, q)])
    return Fit(net=net, error=err, report=report, history=history, errors={"g": errs[0], "c": errs[1]})


def fit_rc(f_hz, z_complex, max_error=0.01, max_poles=8, relaxed=False, n_iter=N_ITER):
    """An RC driving-point impedance table -> Fit with the RCFoster of fewest sections.

    Error: max over the table of |Z_fit - Z| / |Z|. Vector fitting carries a fixed pole at the
    origin (for C0) and a constant; the bounded LS gives R_inf, 1/C0 and R_k >= 0. A C0 is kept
    only if the same poles without it miss max_error (a table finite at DC has none).
    """
    f, (z,) = _table(f_hz, z_complex)
    z = z.astype(complex)
    if np.any(z == 0):
        raise FitError("fit_rc: the impedance table has a zero")
    s = 2j * np.pi * f
    report = {}
    for n in range(max_poles + 1):
        history = []
        p = np.zeros(0)
        if n:
            vf = vector_fit(f, z, n, weight=1 / np.abs(z), n_iter=n_iter, relaxed=relaxed, slope=False, origin=True)
            p, history = -vf.poles, vf.history
        net, err = _rc_bounded(s, z, p, origin=False)
        if err > max_error:
            net, err = _rc_bounded(s, z, p, origin=True)
        report[n] = err
        if err <= max_error:
            return Fit(net=net, error=err, report=report, history=history, errors={"z": err})
    best = min(report, key=report.get)
    raise FitError(f"fit_rc: no fit within {max_error:g} with up to {max_poles} poles "
                   f"(best {report[best]:.3g} with {best})")


def _rc_bounded(s, z, p, origin):
    """R_inf, 1/C0 (if origin) and R_k >= 0 on poles -p, weighted 1/|Z|: (RCFoster, max rel error)."""
    weight = 1 / np.abs(z)
    cols = [np.ones((s.size, 1))] + ([1 / s[:, None]] if origin else []) + [p[None, :] / (s[:, None] + p[None, :])]
    cols = np.hstack(cols) * weight[:, None]
    x = _bvls(np.vstack([cols.real, cols.imag]), np.concatenate([(z * weight).real, (z * weight).imag]))
    r_inf, s0, rk = x[0], (x[1] if origin else 0.0), x[1 + origin:]
    keep = rk > 1e-12 * max(1.0, float(rk.max(initial=0.0)))
    net = RCFoster(r_inf, 1 / s0 if s0 > 0 else None,
                   [(r, 1 / (r * q)) for r, q in sorted(zip(rk[keep], p[keep]), key=lambda t: t[1])])
    return net, float(np.max(np.abs(net.z(s) - z) / np.abs(z)))


def fit_mutual(f_hz, z12, poles):
    """Lemma 2: Z12 on the self impedances' poles only -> (Mutual, max |dZ12| / |Z12|).

    poles: rad/s, negative (e.g. RLFoster.poles() of a self impedance; pass the poles the two self
    impedances share). Unbounded linear LS for r0, l0 and one m_k a pole, weighted 1/|Z12|.
    """
    f, (z,) = _table(f_hz, z12)
    z = z.astype(complex)
    p = -np.asarray(poles, dtype=float)
    if np.any(p <= 0):
        raise FitError("fit_mutual: the poles must be negative")
    s = 2j * np.pi * f
    weight = 1 / np.abs(z)
    cols = np.hstack([np.ones((f.size, 1)), s[:, None], s[:, None] / (s[:, None] + p[None, :])]) * weight[:, None]
    m = np.vstack([cols.real, cols.imag])
    norms = np.linalg.norm(m, axis=0)
    x = np.linalg.lstsq(m / norms, np.concatenate([(z * weight).real, (z * weight).imag]), rcond=None)[0] / norms
    mut = Mutual(float(x[0]), float(x[1]), tuple((float(a), float(q)) for a, q in zip(x[2:], p)))
    return mut, float(np.max(np.abs(mut.z(s) - z) / np.abs(z)))


# ---------------------------------------------------------------- SPICE

def _v(x):
    return f"{x:.12g}"


def write_subckt(net, path, name):
    """Write net as `.subckt name a b` from decks/foster_rl.sp or foster_rc.sp; returns the path.

    The elements are in series from a to b: RL: R0, L0, then each R_k || L_k; RC: Rinf, C0, then
    each R_k || C_k. A zero r0 / l0 / Rinf and an absent C0 are shorts and are left out.
    """
    if isinstance(net, RLFoster):
        template, lead = "foster_rl.sp", [("R0", net.r0), ("L0", net.l0)]
        pair = "RL"
    elif isinstance(net, RCFoster):
        template, lead = "foster_rc.sp", [("Rinf", net.r_inf), ("C0", net.c0)]
        pair = "RC"
    else:
        raise ValueError(f"write_subckt: no template for {type(net).__name__}")
    stages = [[f"{tag} {{a}} {{b}} {_v(v)}"] for tag, v in lead if v]
    for k, (x, y) in enumerate(net.sections, 1):
        stages.append([f"R{k} {{a}} {{b}} {_v(x)}", f"{pair[1]}{k} {{a}} {{b}} {_v(y)}"])
    lines = []
    for i, stage in enumerate(stages):
        a = "a" if i == 0 else f"n{i}"
        b = "b" if i == len(stages) - 1 else f"n{i + 1}"
        lines += [t.format(a=a, b=b) for t in stage]
    if not lines:
        lines = ["Vshort a b 0"]
    text = render(DECKS / template, name=name, sections=str(len(net.sections)), elements="\n".join(lines))
    path = Path(path)
    path.write_text(text)
    return path

"""Two and three coupled signals of one geometry (issue 11, item 3; docs/fd-rc.md): the ladder's
converged loop-impedance matrix Z(f) = R(f) + j w L(f) (fd.ladder, returns tied), each self
impedance fitted into an RL Foster network, each mutual fitted on the self impedances' poles only.

    Z_ii(s) ~ RLFoster: r0 + s l0 + sum_k R_k s / (s + p_k)                  (fit_rl, 1 % on R and L)
    Z_ij(s) ~ r0 + s l0 + sum_k m_k s / (s + p_k),  {p_k} = poles(Z_ii) U poles(Z_jj)   (fit_mutual)

Lemma 2 (Sec. II of the WR-TP paper; docs/fd-fit.md): a mutual impedance of a passive RL system holds
no pole that neither self impedance has, so its fit is a linear least squares on the union of the
two selfs' poles (poles within CRIT_RTOL of each other counted once: a symmetric pair's selfs give
the same poles, and a repeated column would only make the LS singular).

The fit band is the ladder's converged one: the 0 Hz row and 1 kHz .. 100 GHz (ladder.BAND_HZ); the
ladder's table above it is not held to 0.1 %. A mutual's error is max over that band of
|Z_ij,fit - Z_ij| / |Z_ij|: relative to the mutual itself, not to the self. With the returns shared,
Z_ij is never small here (R_ij = R_ii / 3 at DC, R_ii / 4 or more at 100 GHz), and |Z_ij| < |Z_ii|,
so this is the stricter of the two; the error relative to sqrt(|Z_ii| |Z_jj|) and those of R_ij and
L_ij apart are reported beside it. The fitted matrix is checked positive-real (eigenvalues of its
Hermitian part >= 0) on passive_matrix's grid, a decade beyond the band each side.
"""
from dataclasses import dataclass

import numpy as np

from ..acceptance import FD_FIT_REL, FD_MUTUAL_REL
from . import ladder
from .foster import CRIT_RTOL, fit_mutual, fit_rl, lemma1, passive_matrix

GEOMETRIES = ("met5_2um", "met1_2um")
MAX_ERROR = FD_FIT_REL        # the self fits
MUTUAL_BOUND = FD_MUTUAL_REL  # the mutuals, relative to |Z_ij| (its reason: partivolt.acceptance)


def union_poles(*pole_sets, rtol=CRIT_RTOL):
    """The poles (rad/s, negative) of all sets, nearest the origin first, close ones counted once."""
    out = []
    for p in sorted(np.concatenate([np.asarray(x, float) for x in pole_sets]), key=abs):
        if not out or abs(p - out[-1]) > rtol * abs(p):
            out.append(p)
    return np.array(out)


@dataclass
class MutualFit:
    i: int
    j: int                   # 0-based signals
    poles: np.ndarray        # rad/s, the union the fit used
    net: object              # foster.Mutual
    error: float             # max |dZ_ij| / |Z_ij| over the band (the figure)
    error_self: float        # max |dZ_ij| / sqrt(|Z_ii| |Z_jj|)
    error_r: float           # max |dR_ij| / |R_ij|
    error_l: float           # max |dL_ij| / |L_ij| (f > 0)
    f_worst: float           # Hz, where `error` is reached


@dataclass
class CoupledStudy:
    name: str
    signals: int
    table: object            # ladder.Table (the whole 0 Hz .. 1 THz table)
    f: np.ndarray            # Hz, the fit band (0 Hz row first)
    selfs: list              # foster.Fit a signal
    lemma1: list             # (ok, reasons) a signal
    mutuals: dict            # (i, j) -> MutualFit, i < j
    passivity: object        # foster.Passivity of the fitted matrix

    def zmat(self, s):
        """(N, n, n): the fitted impedance matrix at the complex frequencies s (rad/s)."""
        s = np.asarray(s, complex)
        z = np.empty(s.shape + (self.signals, self.signals), complex)
        for i, fit in enumerate(self.selfs):
            z[..., i, i] = fit.net.z(s)
        for (i, j), m in self.mutuals.items():
            z[..., i, j] = z[..., j, i] = m.net.z(s)
        return z

    @property
    def worst_mutual(self):
        return max(m.error for m in self.mutuals.values())

    def verdicts(self, max_error=MAX_ERROR, mutual_bound=MUTUAL_BOUND):
        """{check: ok}: the self fits within max_error, Lemma 1 of each, every mutual within
        mutual_bound, the fitted matrix positive-real on the grid."""
        return {"self_fits": all(x.error <= max_error for x in self.selfs),
                "lemma1": all(ok for ok, _ in self.lemma1),
                "mutuals": all(m.error <= mutual_bound for m in self.mutuals.values()),
                "positive_real": bool(self.passivity.ok)}

    def summary(self):
        lines = [f"{self.name}, {self.signals} signals: {self.table.filaments} filaments, band "
                 f"0 Hz and {self.f[1]:.3g} .. {self.f[-1]:.3g} Hz ({len(self.f)} points)"]
        for i, fit in enumerate(self.selfs):
            poles = ", ".join(f"{abs(p) / (2 * np.pi):.4g}" for p in fit.net.poles())
            lines.append(f"  Z{i + 1}{i + 1}: {len(fit.net.sections)} sections (poles {poles} Hz), error "
                         f"{fit.error:.3g}, Lemma 1 {'ok' if self.lemma1[i][0] else self.lemma1[i][1]}")
        for (i, j), m in self.mutuals.items():
            lines.append(f"  Z{i + 1}{j + 1}: on {len(m.poles)} self poles, max |dZ|/|Zij| {m.error:.3g} "
                         f"(at {m.f_worst:.3g} Hz), /sqrt(|Zii||Zjj|) {m.error_self:.3g}, R part "
                         f"{m.error_r:.3g}, L part {m.error_l:.3g}")
        lines.append(f"  positive-real on {self.passivity.f_hz[0]:.3g} .. {self.passivity.f_hz[-1]:.3g} Hz: "
                     f"{self.passivity.ok} (min eigenvalue {self.passivity.worst:.4g} ohm/m at "
                     f"{self.passivity.f_worst:.3g} Hz)")
        lines.append("  verdicts: " + ", ".join(f"{k} {'ok' if v else 'FAILS'}" for k, v in self.verdicts().items()))
        return lines


def mutual_errors(net, f_hz, r, l, z_self_i, z_self_j):
    """(error, error_self, error_r, error_l, f_worst) of a mutual network against the R, L table
    (f_hz may open with 0 Hz: Z = R there, and the L part is taken over f > 0 only)."""
    f = np.asarray(f_hz, float)
    s = 2j * np.pi * f
    z = r + s * l
    fit = net.z(s)
    d = np.abs(fit - z)
    rel = d / np.abs(z)
    ac = f > 0
    l_fit = fit.imag[ac] / (2 * np.pi * f[ac])
    k = int(np.argmax(rel))
    return (float(rel[k]), float(np.max(d / np.sqrt(np.abs(z_self_i) * np.abs(z_self_j)))),
            float(np.max(np.abs(fit.real - r) / np.abs(r))),
            float(np.max(np.abs(l_fit - l[ac]) / np.abs(l[ac]))), float(f[k]))


def fit_pair(f_hz, r, l, poles, z_self_i, z_self_j, i=0, j=1):
    """MutualFit of one mutual entry's R, L table (band with an optional 0 Hz row) on `poles`."""
    f = np.asarray(f_hz, float)
    ac = f > 0
    net, _ = fit_mutual(f[ac], r[ac] + 2j * np.pi * f[ac] * l[ac], poles)
    err, err_self, err_r, err_l, f_worst = mutual_errors(net, f, r, l, z_self_i, z_self_j)
    return MutualFit(i, j, np.asarray(poles, float), net, err, err_self, err_r, err_l, f_worst)


def study(kit, name, signals, freqs_hz=None, max_error=MAX_ERROR):
    """The coupled study of GEOMETRIES-style `name` (a key of ladder.GEOMETRIES) with 2 or 3 signals."""
    layer, width = ladder.GEOMETRIES[name]
    geom = ladder.geometry(kit, layer, width, signals=signals, name=name)
    freqs = ladder.table_freqs() if freqs_hz is None else np.asarray(freqs_hz, float)
    tab = ladder.converged(geom, freqs)
    band = tab.f <= ladder.BAND_HZ
    f, r, l = tab.f[band], tab.r[band], tab.l[band]
    s = 2j * np.pi * f
    selfs = [fit_rl(f, r[:, i, i], l[:, i, i], max_error=max_error) for i in range(signals)]
    z_self = [r[:, i, i] + s * l[:, i, i] for i in range(signals)]
    mutuals = {}
    for i in range(signals):
        for j in range(i + 1, signals):
            poles = union_poles(selfs[i].net.poles(), selfs[j].net.poles())
            mutuals[(i, j)] = fit_pair(f, r[:, i, j], l[:, i, j], poles, z_self[i], z_self[j], i, j)
    out = CoupledStudy(name=name, signals=signals, table=tab, f=f, selfs=selfs,
                       lemma1=[lemma1(x.net.poles(), x.net.zeros(), "RL") for x in selfs],
                       mutuals=mutuals, passivity=None)
    out.passivity = passive_matrix(out.zmat, f[f > 0])
    return out


if __name__ == "__main__":
    from ..kit import Kit
    kit = Kit("sky130A")
    for name in GEOMETRIES:
        for n in (2, 3):
            print("\n".join(study(kit, name, n).summary()))

"""Two and three coupled signals (issue 11, item 3; docs/fd-rc.md): met5 2 um and met1 2 um, the
ladder's converged Z matrix, each self impedance fitted with fit_rl, each mutual with fit_mutual on
the union of its two selfs' poles only (Lemma 2), the fitted matrix positive-real on the grid.
Every figure goes through check_figure; planted cases fail through the same comparators:

- the mutuals with the self poles dropped, and with a term on a pole no self has added to the
  table (which closes again once that pole is given: the failure is the missing pole);
- a coupling larger than the self (Z_ij = 1.1 Z_ii): the fitted matrix not positive-real.
"""
import numpy as np
import pytest

from partivolt.fd import coupled
from partivolt.fd.foster import passive_matrix
from partivolt.unmet import check_figure, check_past_limit

CASES = [(name, n) for name in coupled.GEOMETRIES for n in (2, 3)]
FOREIGN = (1e9, 0.1)           # Hz and share of R_ij(DC): a mutual term on a pole no self has
COUPLING = 1.1                 # the planted mutual: 1.1 x the self impedance
# |Z_ij| / sqrt(|Z_ii| |Z_jj|) at most this over the band: then MUTUAL_BOUND of |Z_ij| is at most
# MUTUAL_BOUND / 2 = the self fits' 1 % of the selfs' scale (coupled.MUTUAL_BOUND's reason)
MUTUAL_SCALE = 0.5


def within(error, bound):
    """The comparator every check here goes through."""
    return error <= bound


@pytest.fixture(scope="module")
def studies(kit):
    out = {}
    for name, n in CASES:
        out[(name, n)] = st = coupled.study(kit, name, n)
        print("\n" + "\n".join(st.summary()))
    return out


def _tag(name, n):
    return f"fd.coupled.{name}.n{n}"


def _entry(st, i, j):
    """(r, l) of entry i, j over the fit band."""
    band = st.table.f <= st.f[-1]
    return st.table.r[band, i, j], st.table.l[band, i, j]


def _z(st, i, j):
    r, l = _entry(st, i, j)
    return r + 2j * np.pi * st.f * l


def test_self_impedances_fit_with_lemma1(studies):
    for (name, n), st in studies.items():
        for i, fit in enumerate(st.selfs):
            tag = f"{_tag(name, n)}.z{i + 1}{i + 1}"
            check_figure(f"{tag}.fit", within(fit.error, coupled.MAX_ERROR),
                         f"{fit.error:.3g} with {len(fit.net.sections)} sections", coupled.MAX_ERROR)
            ok, why = st.lemma1[i]
            check_figure(f"{tag}.lemma1", ok, "; ".join(why) or "zero first, alternating", "RL pattern")


def test_mutuals_on_the_self_poles(studies):
    for (name, n), st in studies.items():
        for (i, j), m in st.mutuals.items():
            tag = f"{_tag(name, n)}.z{i + 1}{j + 1}"
            check_figure(f"{tag}.mutual", within(m.error, coupled.MUTUAL_BOUND),
                         f"{m.error:.3g} of |Zij| at {m.f_worst:.3g} Hz on {len(m.poles)} poles",
                         coupled.MUTUAL_BOUND)
            scale = float(np.max(np.abs(_z(st, i, j)) / np.sqrt(np.abs(_z(st, i, i)) * np.abs(_z(st, j, j)))))
            check_figure(f"{tag}.mutual_scale", within(scale, MUTUAL_SCALE), f"{scale:.3f}", MUTUAL_SCALE)
            # planted: the self poles dropped (r0 + s l0 alone)
            r, l = _entry(st, i, j)
            zi, zj = _z(st, i, i), _z(st, j, j)
            bare = coupled.fit_pair(st.f, r, l, np.zeros(0), zi, zj, i, j)
            check_past_limit(f"{tag}.mutual.no_self_poles", not within(bare.error, coupled.MUTUAL_BOUND),
                             f"{bare.error:.3g}", coupled.MUTUAL_BOUND)
            # planted: a term m s / (s + p) on a pole no self has, added to the table
            fp, share = FOREIGN
            p = 2 * np.pi * fp
            s = 2j * np.pi * st.f
            extra = share * r[0] * s / (s + p)
            l_extra = np.where(st.f > 0, extra.imag / np.where(st.f > 0, 2 * np.pi * st.f, 1.0), 0.0)
            foreign = coupled.fit_pair(st.f, r + extra.real, l + l_extra, m.poles, zi, zj, i, j)
            check_past_limit(f"{tag}.mutual.foreign_pole", not within(foreign.error, coupled.MUTUAL_BOUND),
                             f"{foreign.error:.3g}", coupled.MUTUAL_BOUND)
            given = coupled.fit_pair(st.f, r + extra.real, l + l_extra, np.append(m.poles, -p), zi, zj, i, j)
            check_figure(f"{tag}.mutual.foreign_pole_given", within(given.error, coupled.MUTUAL_BOUND),
                         f"{given.error:.3g}", coupled.MUTUAL_BOUND)


def test_fitted_matrix_is_positive_real(studies):
    for (name, n), st in studies.items():
        pas = st.passivity
        check_figure(f"{_tag(name, n)}.positive_real", pas.ok,
                     f"min eigenvalue {pas.worst:.4g} ohm/m at {pas.f_worst:.3g} Hz",
                     f">= 0 on {pas.f_hz[0]:.3g} .. {pas.f_hz[-1]:.3g} Hz")
        # planted: signal 1 and 2 coupled by more than signal 1's own impedance
        def strong(s, st=st):
            z = st.zmat(s)
            z[..., 0, 1] = z[..., 1, 0] = COUPLING * z[..., 0, 0]
            return z
        bad = passive_matrix(strong, st.f[st.f > 0])
        check_past_limit(f"{_tag(name, n)}.positive_real.coupling_1.1", not bad.ok,
                         f"min eigenvalue {bad.worst:.4g} ohm/m at {bad.f_worst:.3g} Hz", ">= 0")


def test_verdicts_and_summary(studies):
    for (name, n), st in studies.items():
        v = st.verdicts()
        check_figure(f"{_tag(name, n)}.verdicts", all(v.values()), v, "all ok")
        assert st.summary()[0].startswith(f"{name}, {n} signals")

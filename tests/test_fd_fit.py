"""Vector fitting into RL and RC Foster networks, Lemmas 1 and 2, passivity (issue 11, items 2-4;
docs/fd-fit.md). Synthetic tables only: a known 3-section RL network (recovered, with the smallest
pole count), a wire with no skin effect (no section), an open RC line's Z0 coth(gamma l) (an RC
Foster network that passes Lemma 1), a noisy table (relaxed vector fitting), a symmetric coupled
pair (Lemma 2, matrix passivity). Planted failures go through the same checks: a pole flipped
positive, a pole out of order, a negative element, a mutual pole that no self impedance has, a
coupling larger than the self. Last, both subcircuits read back by ngspice in AC analyses.
"""
import numpy as np
import pytest
from scipy.optimize import brentq

from partivolt.acceptance import FD_FIT_REL
from partivolt.fd.foster import (RCFoster, RCShunt, RLFoster, elements_positive, fit_mutual, fit_rc, fit_rl,
                                 fit_shunt, lemma1, passive, passive_matrix, write_subckt)
from partivolt.fd.vf import FitError, vector_fit
from partivolt.sim.ngspice import run

TWO_PI = 2 * np.pi
MAX_ERROR = FD_FIT_REL
F = np.logspace(7, np.log10(2e11), 60)            # Hz: 10 MHz .. 200 GHz, about 12 points a decade
W = TWO_PI * F
# a wide top-metal wire, per metre: R_dc, L at high frequency, three skin sections (ohm, pole in Hz)
R0, L0 = 3000.0, 4e-7
SECTIONS = [(1500.0, 0.5e9), (3000.0, 5e9), (6000.0, 40e9)]
TRUE = RLFoster(R0, L0, [(r, r / (TWO_PI * fp)) for r, fp in SECTIONS])


def rl_table(net, f=F):
    z = net.z(TWO_PI * 1j * f)
    return z.real, z.imag / (TWO_PI * f)


@pytest.fixture(scope="module")
def rl_fit():
    return fit_rl(F, *rl_table(TRUE), max_error=MAX_ERROR)


def relative(a, b):
    return np.abs(np.asarray(a) - np.asarray(b)) / np.abs(np.asarray(b))


# ---------------------------------------------------------------- fits

def test_rl_fit_recovers_three_sections_with_fewest_poles(rl_fit):
    print("\nRL report (poles -> max rel error of R and L):", rl_fit.report, "errors", rl_fit.errors)
    print("vector fitting history (3 poles):", rl_fit.history)
    chosen = len(rl_fit.net.sections)
    assert chosen == 3
    assert sorted(rl_fit.report) == list(range(chosen + 1))
    assert all(rl_fit.report[n] > MAX_ERROR for n in range(chosen))
    assert rl_fit.report[chosen] <= MAX_ERROR and rl_fit.error == rl_fit.report[chosen]
    got = dict(rl_fit.net.elements())
    print("largest element error:", max(relative(got[k], v) for k, v in TRUE.elements()))
    for name, value in TRUE.elements():
        assert relative(got[name], value) < 0.01, name
    np.testing.assert_array_less(relative(rl_fit.net.poles(), TRUE.poles()), 1e-6)
    r, l = rl_table(rl_fit.net)
    tr, tl = rl_table(TRUE)
    assert max(relative(r, tr).max(), relative(l, tl).max()) <= MAX_ERROR


def test_rl_fit_report_error_is_the_table_error(rl_fit):
    """The reported error is max |R_fit-R|/R, |L_fit-L|/L, recomputed here from net.z."""
    r, l = rl_table(rl_fit.net)
    tr, tl = rl_table(TRUE)
    assert rl_fit.errors["r"] == pytest.approx(relative(r, tr).max(), rel=1e-9)
    assert rl_fit.errors["l"] == pytest.approx(relative(l, tl).max(), rel=1e-9)


def test_table_with_a_dc_row_holds_r0_at_r_dc():
    """A 0 Hz first row (as the ladder's tables have): r0 = R_dc exactly, L(0) enters the error."""
    f = np.concatenate([[0.0], F])
    r, l = rl_table(TRUE, f[1:])
    l_dc = TRUE.l0 + sum(x for _, x in TRUE.sections)
    fit = fit_rl(f, np.concatenate([[R0], r]), np.concatenate([[l_dc], l]))
    print("\nwith a DC row:", fit.report)
    assert fit.net.r0 == R0 and len(fit.net.sections) == 3
    got = dict(fit.net.elements())
    assert max(relative(got[k], v) for k, v in TRUE.elements()) < 1e-6
    with pytest.raises(FitError, match="frequencies"):
        fit_rc(f, TRUE.z(TWO_PI * 1j * f) + 1.0)


def test_wire_without_skin_effect_has_no_section():
    r, l = np.full(F.size, R0), np.full(F.size, L0)
    fit = fit_rl(F, r, l)
    print("\nR_dc + sL report:", fit.report)
    assert fit.net.sections == () and fit.report == {0: fit.error}
    assert fit.net.r0 == R0 and relative(fit.net.l0, L0) < 1e-12
    assert fit.error < 1e-12


def test_fit_rl_gives_up_with_a_user_error():
    with pytest.raises(FitError, match="no fit within"):
        fit_rl(F, *rl_table(TRUE), max_error=MAX_ERROR, max_poles=2)


def test_zeros_are_roots_of_z_and_alternate_for_ten_sections():
    """Pencil zeros, checked against Z itself: |Z(z)| vanishes against the size of its terms."""
    poles_hz = np.logspace(6, 12.5, 10)
    net = RLFoster(50.0, 1e-9, [(100.0 * (k + 1), 100.0 * (k + 1) / (TWO_PI * fp)) for k, fp in enumerate(poles_hz)])
    z = net.zeros()
    assert z.size == 11 and np.isrealobj(z)
    terms = abs(net.r0) + np.abs(z) * net.l0 + sum(np.abs(r * z * l / (r + z * l)) for r, l in net.sections)
    assert np.max(np.abs(net.z(z)) / terms) < 1e-9
    assert lemma1(net.poles(), z, "RL") == (True, [])


def test_zeros_agree_with_polynomial_roots_for_three_sections():
    """An independent route for a small network, on s_n = s / 1e10: the numerator
    (r0 + l0 s) prod_j (s + p_j) + sum_k R_k s prod_(j != k) (s + p_j), and numpy's roots."""
    sc = 1e10
    p = [r / l / sc for r, l in TRUE.sections]
    prod = lambda skip: np.poly1d(np.poly([-q for j, q in enumerate(p) if j != skip]))
    num = np.poly1d([TRUE.l0 * sc, TRUE.r0]) * prod(None)
    for k, (r, _) in enumerate(TRUE.sections):
        num = num + np.poly1d([r, 0.0]) * prod(k)
    roots = np.sort(np.roots(num.coeffs).real * sc)[::-1]
    np.testing.assert_allclose(TRUE.zeros(), roots, rtol=1e-9)


def test_open_rc_line_fits_an_rc_foster_network_that_passes_lemma1():
    r, c, length = 2e5, 2e-10, 5e-3              # ohm/m, F/m, m: tau = R C l^2 = 1 ns
    f = np.logspace(6, np.log10(2e10), 60)
    s = TWO_PI * 1j * f
    z = np.sqrt(r / (s * c)) / np.tanh(np.sqrt(s * r * c) * length)
    fit = fit_rc(f, z, max_error=MAX_ERROR)
    net = fit.net
    ok, reasons = lemma1(net.poles(), net.zeros(), "RC")
    print("\nRC line report:", fit.report, "net:", net)
    print("poles", net.poles(), "zeros", net.zeros(), "Lemma 1:", ok, reasons)
    n = len(net.sections)
    assert all(fit.report[k] > MAX_ERROR for k in range(n)) and fit.error <= MAX_ERROR
    assert fit.error == pytest.approx(relative(net.z(s), z).max(), rel=1e-9)
    assert ok, reasons
    assert net.poles()[0] == 0.0                 # C0: the pole at the origin comes first
    assert relative(net.c0, c * length) < 1e-3    # the line's total capacitance
    # the first section is the line's first mode: pole pi^2/tau, C_1 = C l / 2
    tau = r * c * length ** 2
    assert relative(-net.poles()[1], np.pi ** 2 / tau) < 0.02
    assert elements_positive(net) == (True, [])
    assert passive(net.z, f).ok


def test_shorted_rc_line_fits_without_c0():
    """Z0 tanh(gamma l) of a line shorted at the far end: finite at DC (R l), so no C0."""
    r, c, length = 2e5, 2e-10, 5e-3
    f = np.logspace(6, np.log10(2e10), 60)
    s = TWO_PI * 1j * f
    z = np.sqrt(r / (s * c)) * np.tanh(np.sqrt(s * r * c) * length)
    fit = fit_rc(f, z, max_error=MAX_ERROR)
    net = fit.net
    print("\nshorted RC line report:", fit.report, "net:", net)
    assert net.c0 is None and fit.error <= MAX_ERROR
    assert relative(net.z(0j + 1e-3), r * length) < 0.01          # Z(0) = R_inf + sum R_k = R l
    assert lemma1(net.poles(), net.zeros(), "RC") == (True, [])


def test_rc_zero_of_r_and_c_in_series():
    net = RCFoster(50.0, 1e-12)
    assert list(net.poles()) == [0.0]
    assert net.zeros() == pytest.approx([-1 / (50.0 * 1e-12)], rel=1e-12)


def test_noisy_table_relaxed_vector_fitting():
    """0.3 % noise on R and L (seed 11): relaxed VF finds the three poles; the plain form's three do not
meet the error and it takes four (the bounded LS may then drop a section)."""
    rng = np.random.default_rng(11)
    r, l = rl_table(TRUE)
    r = r * (1 + 0.003 * rng.standard_normal(F.size))
    l = l * (1 + 0.003 * rng.standard_normal(F.size))
    relaxed = fit_rl(F, r, l, max_error=MAX_ERROR, relaxed=True)
    plain = fit_rl(F, r, l, max_error=MAX_ERROR, relaxed=False)
    print("\nnoisy: relaxed report", relaxed.report, "history", np.round(relaxed.history, 5))
    print("noisy: plain report", plain.report, "history", np.round(plain.history, 5))
    assert len(relaxed.net.sections) == 3
    assert max(plain.report) > 3 and plain.report[3] > MAX_ERROR
    tz = TRUE.z(TWO_PI * 1j * F)
    assert relative(relaxed.net.z(TWO_PI * 1j * F), tz).max() < 0.01
    assert lemma1(relaxed.net.poles(), relaxed.net.zeros(), "RL")[0]
    # forcing keeps every relocated pole real and negative, even with more poles than the data hold
    for rel in (False, True):
        vf = vector_fit(F, r + 1j * W * l, 8, weight=np.vstack([1 / r, 1 / (W * l)]), relaxed=rel)
        assert np.isrealobj(vf.poles) and np.all(vf.poles < 0)


def test_vector_fitting_is_deterministic():
    z = TRUE.z(TWO_PI * 1j * F)
    a = vector_fit(F, z, 4, weight=1 / np.abs(z), relaxed=True)
    b = vector_fit(F, z, 4, weight=1 / np.abs(z), relaxed=True)
    assert np.array_equal(a.poles, b.poles) and np.array_equal(a.residues, b.residues)
    assert a.history == b.history and len(a.history) == 10


def test_constant_shunt_capacitance_needs_no_pole():
    c = np.full(F.size, 1.5e-10)
    fit = fit_shunt(F, c)
    assert fit.net.sections == () and fit.net.g == 0 and relative(fit.net.c, 1.5e-10) < 1e-12
    # a Debye-like dielectric: one R-C branch; an RC admittance has the RL impedance's pattern
    true = RCShunt(1e-3, 1e-10, [(100.0, 2e-12)])          # branch pole 5e9 rad/s, well inside the band
    y = true.y(TWO_PI * 1j * F)
    fit = fit_shunt(F, y.imag / W, y.real)
    print("\nshunt report:", fit.report, fit.net)
    assert len(fit.net.sections) == 1 and fit.error <= MAX_ERROR
    assert lemma1(fit.net.poles(), fit.net.zeros(), "RL") == (True, [])


# ---------------------------------------------------------------- Lemma 1 and passivity, passing and planted

def test_fitted_rl_network_passes_every_check(rl_fit):
    net = rl_fit.net
    ok, reasons = lemma1(net.poles(), net.zeros(), "RL")
    print("\nRL poles", net.poles(), "zeros", net.zeros(), "Lemma 1:", ok)
    assert (ok, reasons) == (True, [])
    assert elements_positive(net) == (True, [])
    pas = passive(net.z, F)
    assert pas.ok and pas.f_hz[0] == pytest.approx(F[0] / 10) and pas.f_hz[-1] == pytest.approx(F[-1] * 10)


def test_planted_pole_flipped_positive(rl_fit):
    """Section 2's L negative: its pole R/|L| moves to the right half plane."""
    net = rl_fit.net
    (r1, l1), (r2, l2), (r3, l3) = net.sections
    bad = RLFoster(net.r0, net.l0, [(r1, l1), (r2, -l2), (r3, l3)])
    assert bad.poles().max() == pytest.approx(r2 / l2)
    ok, reasons = lemma1(bad.poles(), bad.zeros(), "RL")
    print("\nflipped pole: Lemma 1", reasons, "elements", elements_positive(bad)[1])
    assert not ok and any("right half plane" in x for x in reasons)
    assert elements_positive(bad) == (False, [f"L2 = {-l2}"])
    # Re Z(jw) of R s/(s - p) is R w^2/(w^2 + p^2) >= 0: the real-part check alone cannot see an
    # unstable Foster section, which is why Lemma 1 and the element signs are checked as well
    assert passive(bad.z, F).ok


def test_planted_pole_out_of_order(rl_fit):
    """The second pole moved past the third zero: the pattern z p z z p p z."""
    net = rl_fit.net
    p, z = net.poles(), net.zeros()
    moved = p.copy()
    moved[1] = (z[2] + p[2]) / 2
    ok, reasons = lemma1(moved, z, "RL")
    print("\nout of order:", reasons)
    assert not ok
    assert any("zeros" in x and "no alternation" in x for x in reasons)
    assert any("poles" in x and "no alternation" in x for x in reasons)
    # the same lists as an RC pattern fail on the first critical frequency too
    ok_rc, reasons_rc = lemma1(p, z, "RC")
    assert not ok_rc and any("nearest the origin" in x for x in reasons_rc)


def test_planted_negative_element(rl_fit):
    """r0 = -3000 ohm/m: Re Z(jw) < 0 from the bottom of the grid up to where the sections lift it."""
    net = rl_fit.net
    bad = RLFoster(-3000.0, net.l0, net.sections)
    assert elements_positive(bad) == (False, ["R0 = -3000.0"])
    ok, reasons = lemma1(bad.poles(), bad.zeros(), "RL")
    assert not ok and any("nearest the origin" in x for x in reasons)
    pas = passive(bad.z, F)
    # where: Re Z = r0 + sum R_k w^2/(w^2 + p_k^2) crosses zero, solved here on the element values
    re_z = lambda f: bad.r0 + sum(r * (TWO_PI * f) ** 2 / ((TWO_PI * f) ** 2 + (r / l) ** 2) for r, l in bad.sections)
    f_cross = brentq(re_z, F[0] / 10, F[-1] * 10, xtol=1.0)
    print(f"\nnegative r0: Re Z < 0 on {pas.f_fail.size} grid points, {pas.f_fail[0]:.3g} .. "
          f"{pas.f_fail[-1]:.3g} Hz; crossing at {f_cross:.4g} Hz; worst {pas.worst:.1f} ohm/m at {pas.f_worst:.3g} Hz")
    assert not pas.ok
    assert pas.f_fail[0] == pas.f_hz[0]
    assert pas.f_fail[-1] < f_cross < pas.f_hz[pas.f_fail.size]
    assert pas.worst == pytest.approx(re_z(pas.f_worst))


# ---------------------------------------------------------------- Lemma 2 on a symmetric coupled pair

KAPPA = (0.5, 0.35, 0.2)       # mutual share of each skin section (proximity)
M0 = 2.5e-7                    # H/m, high-frequency mutual inductance


def pair(kappa, extra=None):
    """Z11 = Z22 = TRUE; Z12 = s M0 + sum kappa_k R_k s/(s + p_k) (+ a term on a foreign pole)."""
    def z12(s):
        out = s * M0 + sum(k * r * s / (s + r / l) for k, (r, l) in zip(kappa, TRUE.sections))
        if extra:
            amp, p = extra
            out = out + amp * s / (s + p)
        return out
    def zmat(s):
        a, b = TRUE.z(s), z12(s)
        return np.stack([np.stack([a, b], -1), np.stack([b, a], -1)], -2)
    return z12, zmat


def test_lemma2_mutual_on_self_poles(rl_fit):
    z12, _ = pair(KAPPA)
    s = TWO_PI * 1j * F
    mut, err = fit_mutual(F, z12(s), rl_fit.net.poles())
    print(f"\nmutual on the self poles: max rel error {err:.3g}; terms {mut.terms}")
    assert err <= MAX_ERROR
    got = sorted(mut.terms, key=lambda t: t[1])
    for (m, p), k, (r, l) in zip(got, KAPPA, TRUE.sections):
        assert relative(m, k * r) < 0.01 and relative(p, r / l) < 1e-6
    assert relative(mut.l0, M0) < 0.01 and abs(mut.r0) < 1e-3 * R0
    # the fitted pair is a positive-real matrix
    fz = lambda s: np.stack([np.stack([rl_fit.net.z(s), mut.z(s)], -1), np.stack([mut.z(s), rl_fit.net.z(s)], -1)], -2)
    assert passive_matrix(fz, F).ok


def test_planted_mutual_pole_absent_from_the_selfs(rl_fit):
    """A mutual term on a pole at 2 GHz that neither self impedance has cannot be fitted on theirs."""
    z12, _ = pair(KAPPA, extra=(1000.0, TWO_PI * 2e9))
    mut, err = fit_mutual(F, z12(TWO_PI * 1j * F), rl_fit.net.poles())
    print(f"\nforeign mutual pole: max rel error {err:.3g}")
    assert err > MAX_ERROR
    # with that pole added to the list the same fit closes: the failure is the missing pole
    _, err2 = fit_mutual(F, z12(TWO_PI * 1j * F), np.append(rl_fit.net.poles(), -TWO_PI * 2e9))
    assert err2 <= MAX_ERROR


def test_planted_coupling_larger_than_self():
    """kappa_3 = 2.5: the odd mode r0 + sum (1 - kappa_k) R_k w^2/(w^2+p_k^2) goes negative at the top."""
    kappa = (0.5, 0.35, 2.5)
    _, zmat = pair(kappa)
    assert passive_matrix(pair(KAPPA)[1], F).ok
    pas = passive_matrix(zmat, F)
    odd = lambda f: R0 + sum((1 - k) * r * (TWO_PI * f) ** 2 / ((TWO_PI * f) ** 2 + (r / l) ** 2)
                             for k, (r, l) in zip(kappa, TRUE.sections))
    f_cross = brentq(odd, F[0] / 10, F[-1] * 10, xtol=1.0)
    print(f"\ncoupling > self: Hermitian part negative on {pas.f_fail.size} points from {pas.f_fail[0]:.4g} Hz "
          f"(crossing {f_cross:.4g} Hz), worst {pas.worst:.1f} at {pas.f_worst:.3g} Hz")
    assert not pas.ok
    assert pas.f_fail[-1] == pas.f_hz[-1]
    first = np.searchsorted(pas.f_hz, pas.f_fail[0])
    assert pas.f_hz[first - 1] < f_cross < pas.f_fail[0]
    assert pas.worst == pytest.approx(odd(pas.f_worst))


# ---------------------------------------------------------------- the subcircuits read back by ngspice

AC_DECK = """* Partivolt test: Z(jw) of subcircuit {name} driven by a 1 A AC current into port a, port b grounded;
* one single-point AC analysis a frequency (no interpolation between points), printed with 12 digits.
* Rop gives node a the DC path an operating point needs (an RC network with C0 has none);
* the expected Z is taken in parallel with it.
.include "{sub}"
I1 0 a DC 0 AC 1
X1 a 0 {name}
Rop a 0 {rop:.6e}
.control
set numdgt=12
{analyses}
.endc
.end
"""
ROP = 1e15
F_AC = (1e8, 3e9, 6e10)


def ac_impedance(net, name, folder):
    sub = write_subckt(net, folder / f"{name}.sub", name)
    analyses = "\n".join(f"ac lin 1 {f:.12g} {f:.12g}\nlet zr{i} = real(v(a))\nlet zi{i} = imag(v(a))\n"
                         f"print zr{i} zi{i}" for i, f in enumerate(F_AC))
    deck = folder / f"ac_{name}.sp"
    deck.write_text(AC_DECK.format(name=name, sub=sub.name, rop=ROP, analyses=analyses))
    res = run(deck)
    return np.array([res.measure(f"zr{i}") + 1j * res.measure(f"zi{i}") for i in range(len(F_AC))])


@pytest.mark.parametrize("kind", ["rl", "rc"])
def test_subckt_read_back_by_ngspice(kind, rl_fit, tmp_path):
    if kind == "rl":
        net = rl_fit.net.scaled(1e-3)                       # 1 mm of the fitted wire
    else:
        f = np.logspace(6, np.log10(2e10), 60)
        s = TWO_PI * 1j * f
        net = fit_rc(f, np.sqrt(2e5 / (s * 2e-10)) / np.tanh(np.sqrt(s * 2e5 * 2e-10) * 5e-3)).net
    text = write_subckt(net, tmp_path / "x.sub", f"z{kind}").read_text()
    assert f".subckt z{kind} a b" in text and f".ends z{kind}" in text
    got = ac_impedance(net, f"z{kind}", tmp_path)
    zw = net.z(TWO_PI * 1j * np.array(F_AC))
    want = zw * ROP / (zw + ROP)
    print(f"\n{kind}: ngspice {got}\n    net.z {want}\n    rel {relative(got, want)}")
    np.testing.assert_array_less(relative(got, want), 1e-3)


def test_subckt_values_carry_twelve_digits(tmp_path):
    net = RLFoster(1.234567890123, 0.0, [(2.0 / 3.0, 1e-9 / 3.0)])
    text = write_subckt(net, tmp_path / "d.sub", "zd").read_text()
    lines = text.splitlines()
    assert "R0 a n1 1.23456789012" in lines
    assert not any(x.startswith("L0") for x in lines)                   # a zero L0 is a short
    assert "R1 n1 b 0.666666666667" in lines and "L1 n1 b 3.33333333333e-10" in lines
    with pytest.raises(ValueError):
        write_subckt(RCShunt(0.0, 1e-12), tmp_path / "e.sub", "ze")

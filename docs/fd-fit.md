# Foster fits of frequency-dependent wire parameters

Per-unit-length R(f) and L(f) of a wire are fitted into an RL Foster network, a driving-point RC
impedance into an RC Foster network, a shunt C(f), G(f) into an RC admittance; each fit is checked
against Lemma 1 (pole-zero pattern of a two-element-kind impedance), Lemma 2 (a mutual impedance
holds only poles of the self impedances) and passivity, and written as a SPICE subcircuit. The
frame is Sec. II of "Waveform Relaxation Techniques for Simulation of Coupled Interconnects With Frequency-Dependent Parameters" (Nakhla, Ruehli, Nakhla, Achar, IEEE Trans.
Adv. Packag. 30(2), 2007): vector fitting for the real poles, least squares for the mutual terms on
those poles. The forms and checks below are derived here.

Code: `src/partivolt/fd/vf.py` (vector fitting), `src/partivolt/fd/foster.py` (networks, fits,
checks, subcircuits); decks `src/partivolt/fd/decks/foster_rl.sp`, `foster_rc.sp`; tests
`tests/test_fd_fit.py`.

```python
from partivolt.fd.foster import fit_rl, fit_rc, fit_shunt, fit_mutual, lemma1, elements_positive, passive
fit = fit_rl(f_hz, r, l, max_error=0.01, max_poles=8)      # -> Fit(net, error, report, history, errors)
ok, reasons = lemma1(fit.net.poles(), fit.net.zeros(), "RL")
mut, err = fit_mutual(f_hz, z12, fit.net.poles())
```

## The forms (s in rad/s, SI)

RL (series impedance, `RLFoster(r0, l0, sections)`), with p_k = R_k / L_k:

    Z(s) = r0 + s l0 + sum_k R_k || s L_k = r0 + s l0 + sum_k R_k s / (s + p_k)
         = (r0 + sum_k R_k) + s l0 + sum_k (-R_k p_k) / (s + p_k)          (pole-residue form)
    R_k j w / (j w + p_k) = R_k (w^2 + j w p_k) / (w^2 + p_k^2), so
    R(w) = Re Z = r0 + sum_k R_k w^2 / (w^2 + p_k^2)           rises from r0 to r0 + sum R_k
    L(w) = Im Z / w = l0 + sum_k L_k p_k^2 / (w^2 + p_k^2)     falls from l0 + sum L_k to l0

RC (driving point, `RCFoster(r_inf, c0, sections)`), with p_k = 1 / (R_k C_k); c0 None: no 1/s term:

    Z(s) = R_inf + 1/(s C0) + sum_k R_k / (1 + s R_k C_k) = R_inf + (1/C0)/s + sum_k (1/C_k) / (s + p_k)

RC shunt admittance (`RCShunt(g, c, sections)`: G, C and series R_k-C_k branches), q_k = 1/(R_k C_k):

    Y(s) = g + s c + sum_k s C_k / (1 + s R_k C_k) = g + s c + sum_k (1/R_k) s / (s + q_k)

the RL impedance's form with (R, L, R_k, L_k) -> (G, C, 1/R_k, C_k): `fit_shunt` runs the same
code as `fit_rl`, and a constant C (and G) comes out with no section.

## Vector fitting (`vf.vector_fit`)

    H(s) ~ sum_k c_k / (s - a_k) + d + s e + g / s,    a_k real < 0; d, e, g each on or off

- Samples at s = j 2 pi f; s is normalised by w0 = 2 pi f_max (|s_n| <= 1), every least-squares
  column is scaled to unit norm before solving, and poles and residues are scaled back to rad/s.
- Start poles: n real poles log-spaced between 2 pi f_min and 2 pi f_max.
- Relocation (Gustavsen-Semlyen 1999): with sigma(s) = 1 + sum ct_k/(s - a_k), solve the weighted
  least squares `sum c_k/(s-a_k) + d + s e + g/s - H sum ct_k/(s-a_k) = H`; the new poles are the
  zeros of sigma, eig(diag(a) - 1 ct^T). Relaxed (Gustavsen 2006, `relaxed=True`): sigma's constant
  dt is free, the right side is 0, one more row asks Re sum_k sigma(s_k) = N (weighted by
  |w H|_2 / N), new poles eig(diag(a) - 1 ct^T / dt); |dt| < 1e-8 is held at 1e-8 and solved again.
- Forcing after each relocation: a complex pair x +- jy becomes the real poles -|x| and -|x + jy|
  (distinct, both negative); a positive pole +x is flipped to -x; a pole at 0 moves to -1e-3 of the
  lowest normalised frequency. `VFResult.forced` counts (flipped, pairs split) per iteration.
- Residues: the same least squares with sigma = 1 on the new poles. `VFResult.history` holds
  max_k |H_fit - H| / |H| after each iteration (the complex relative error, whatever the weights).
- A fixed iteration count (10; no time limit) and fixed start poles: the same data, the same fit.

Weights (the caller's): one array weights the real and imaginary rows alike; a (2, N) array weights
them apart. For an R, L table the recommended (and `fit_rl`'s) weight is 1/R on Re Z and 1/(w L) on
Im Z: the acceptance is the relative error of R and of L separately, and these weights make the LS
residual exactly those two relative errors. 1/|Z| would not: above the R = w L crossover R is a
small part of |Z| and could be several percent off while |Z| fits well (below it, L likewise).
For a complex impedance without separate parts (`fit_rc`, `fit_mutual`) the weight is 1/|Z|.

## Fitting a Foster network (`fit_rl`, `fit_shunt`, `fit_rc`)

For n = 0, 1, .. max_poles: vector fitting with n poles gives p_k = -a_k; then a bounded linear
least squares in the Foster form itself (`scipy.optimize.lsq_linear`, BVLS, unit-norm columns),
every unknown >= 0:

    RL: unknowns l0, R_1..R_n (r0 fixed: R at the table's lowest frequency, or the r0 given)
        rows (R_fit - R)/R = 0 and (L_fit - L)/L = 0 with the R(w), L(w) above
    RC: unknowns R_inf, 1/C0, R_1..R_n; rows (Z_fit - Z)/|Z| = 0 (real and imaginary parts)

Sections whose amplitude comes out 0 (at the bound) are dropped, so every element is positive by
construction. The first n whose error meets max_error is returned; `Fit.report` maps each n tried
to its error, `Fit.history` is vector fitting's for that n. Errors: `fit_rl` max over the table of
|R_fit - R|/R and |L_fit - L|/L; `fit_shunt` |C_fit - C|/C and |G_fit - G|/G (relative to w C
where G = 0); `fit_rc` |Z_fit - Z|/|Z|. None within max_poles: `FitError` (one line, best error).
`fit_rc` keeps C0 only when the same poles without the 1/s column miss max_error (a table finite
at DC, e.g. a shorted line, otherwise picks up a huge C0 that mops residue). n counts vector
fitting's poles; the network may have fewer sections after pruning.

A table may open with a 0 Hz row (the ladder's do): r0 is then R_dc exactly, and the row enters the
bounded LS and the error (L(0) = l0 + sum L_k) but not vector fitting. Without one, r0 = R(f_min)
is R_dc only if the table starts well below the first skin pole: there the sections add
R_k w^2/(w^2 + p_k^2) to R, which r0 then holds too (2e-4 of R in the 3-section test, where
f_min = 10 MHz is 50 times below the first pole; with a DC row the same network comes back to 1e-6).

## Zeros (`poles()`, `zeros()`)

Poles are -p_k (and 0 for C0), listed nearest the origin first. Zeros of X(s) = d + s e +
sum c_k/(s - a_k) are the finite generalised eigenvalues of the pencil

    [[diag(a), b], [c^T, d]] - s [[I, 0], [0, -e]],    b_k = sqrt|c_k|, c_k -> sign(c_k) sqrt|c_k|

because det [[A - sI, b], [c^T, d + s e]] = det(A - sI) X(s) (Schur complement) and each simple
pole with a nonzero residue cancels. s is scaled by max |a_k| first, so every entry is of order
one. The numerator's degree fixes how many eigenvalues are finite (n + 1 with an s term, n with a
constant only, n - 1 with neither); the others are at infinity. No polynomial is formed: the
coefficients of prod (s + p_k) for poles spread over decades lose the small roots, the pencil keeps
each pole on its own scale (the test: 10 sections over 6.5 decades, |Z(zero)| < 1e-9 of its terms;
3 sections agree with numpy's roots of the numerator to 1e-9).

## Lemma 1 (`lemma1(poles, zeros, kind)`)

RL: on the real axis dZ/dsigma = l0 + sum R_k p_k / (sigma + p_k)^2 > 0. Just right of -p_k, Z is
-inf, just left +inf, so each gap between poles holds one zero; on (-p_1, 0] Z rises from -inf to
Z(0) = r0, one zero (at 0 iff r0 = 0); left of -p_n Z rises from -inf (l0 > 0) or r0 + sum R_k
(l0 = 0) to +inf, one zero iff l0 > 0. Pattern from the origin: z1 p1 z2 .. p_n [z_(n+1)].
RC: dZ/dsigma = -1/(C0 sigma^2) - sum R_k p_k/(sigma + p_k)^2 < 0; the pattern is p1 z1 p2 .. with
p1 = 0 iff C0, and a last zero left of -p_n iff R_inf > 0.

Origin and infinity: a critical frequency at the origin is listed as 0 in `poles` (RC with C0) or
`zeros` (RL with r0 = 0) and takes part in the ordering as the one nearest the origin. One at
infinity is not listed: it follows from the finite ones (RL: a pole at infinity iff l0 > 0 iff
#zeros = #poles + 1; RC: a zero at infinity iff R_inf = 0 iff #poles = #zeros + 1) and continues the
alternation of a finite list that alternates, so nothing more is checked. An RL impedance with
r0 > 0 has neither at 0; its first critical frequency is the zero in (-p_1, 0).

Checks, each a reason when it fails: real (|Im| <= 1e-6 |x|), non-positive (Re <= 1e-6 of the
largest magnitude), simple (no two within 1e-6 relative, a pole on a zero included), alternating
(sorted by magnitude, no two poles or two zeros in a row), the first a zero (RL) or a pole (RC).
Lemma 1 sees the pattern only, not the sign of the constant: -Z has the same poles and zeros.
That, and stability, is `elements_positive`'s part.

## Lemma 2 (`fit_mutual`)

    Z12(s) = r0 + s l0 + sum_k m_k s / (s + p_k)      on the poles -p_k the self impedances share

linear least squares (unbounded: a mutual term may be of either sign), weighted 1/|Z12|; the error
is max |Z12_fit - Z12|/|Z12|. Whether the pair is passive is `passive_matrix`'s question.

## Passivity

- `elements_positive(net)`: every element finite and >= 0 (C0 > 0 or absent).
- `passive(zfunc, f_hz)`: Re Z(j w) >= -1e-9 |Z| on a log grid from f_min/10 to 10 f_max, 200
  points a decade; returns the grid, the worst value and where, and every failing frequency.
- `passive_matrix(zmat_func, f_hz)`: the eigenvalues of (Z + Z^H)/2 on the same grid, for 2x2 or
  3x3 impedance matrices (a positive-real matrix on the axis).

Re Z(j w) of an unstable section R s / (s - p) is R w^2/(w^2 + p^2) >= 0: the real-part check is
blind to a pole in the right half plane, which Lemma 1 and the element signs catch. A grid check
can miss a violation narrower than its spacing; with real poles every term is monotone in w, so a
violation of a Foster form spans a band, not a spike.

## Subcircuits (`write_subckt(net, path, name)`)

`.subckt name a b` from the template: RL: R0, L0, then each R_k || L_k in series from a to b; RC:
Rinf, C0, then each R_k || C_k. A zero r0, l0 or R_inf, or an absent C0, is a short and left out;
values SI with 12 significant digits. `RLFoster.scaled(length)` turns a per-unit-length network into
a length's. The test drives each subcircuit with 1 A AC into a (b grounded), one single-point AC
analysis a frequency (no interpolation), 12 printed digits, against `net.z`: agreement to 2e-12.

## What the tests show (tests/test_fd_fit.py)

| case | poles tried -> max relative error | result |
|---|---|---|
| 3-section RL network, 10 MHz..200 GHz | 0: 0.77, 1: 0.43, 2: 0.106, 3: 2.0e-4 | 3 sections, every element within 2.1e-4, Lemma 1 ok |
| R_dc + sL | 0: 1.3e-16 | no section |
| open RC line Z0 coth(gamma l), 1 MHz..20 GHz | 0: 0.81, 1: 0.24, 2: 0.030, 3: 1.6e-3 | C0 = C l to 4e-5, first pole pi^2/tau to 0.7 %, Lemma 1 ok |
| shorted RC line Z0 tanh(gamma l) | 3: 7.8e-3 | no C0, Lemma 1 ok |
| 0.3 % noise (seed 11), relaxed | 3: 7.2e-3 | 3 sections, within 0.13 % of the noiseless network |
| same, plain | 3: 0.112, 4: 7.6e-3 | plain relocation stalls at 3 poles |
| mutual of a symmetric pair on the self poles | 7e-16 | m_k = kappa_k R_k recovered |

Planted failures, each through the same checks: section 2's L negated (pole +3.1e10 rad/s):
Lemma 1 (right half plane, no alternation) and elements_positive fail, `passive` passes (see
above). A pole moved past a zero: Lemma 1 (no alternation). r0 = -3000 ohm/m: elements_positive,
Lemma 1 (a pole nearest the origin) and `passive` fail, Re Z < 0 from the grid's bottom (1 MHz) to
4.78 GHz, where the sections lift it. A mutual term on a pole no self has: fit_mutual error 0.036.
A coupling 2.5 x the self section: the odd mode's Hermitian eigenvalue < 0 above 52.4 GHz.

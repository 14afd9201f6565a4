# The RC side, and two or three coupled lines

Issue 11, item 3. Code: `src/partivolt/fd/rc.py`, `src/partivolt/fd/coupled.py`; decks
`src/partivolt/fd/decks/rc_kit.sp`, `rc_line.sp`, `rc_foster_ac.sp`; tests `tests/test_fd_rc.py`,
`tests/test_fd_coupled.py` (12 tests, about 15 s pinned to 2 cores). The fits, Lemmas and passivity
checks are those of `docs/fd-fit.md`; the series impedance tables are the ladder's
(`docs/fd-ladder.md`).

```python
from partivolt.fd import rc, coupled
st = rc.study(kit, workdir)             # the kit's RC line: table, fit, Lemma 1, passivity, read-back
st.summary(); st.verdicts()
c = rc.shunt_c(kit, geom)               # F/m, geom = ladder.geometry(...)
cs = coupled.study(kit, "met5_2um", 3)  # selfs, mutuals (Lemma 2), positive-real verdict
cs.summary(); cs.verdicts(); cs.zmat(s)
```

## 1. An RC network the kit defines

**What is simulated.** `sky130_fd_pr__res_xhigh_po` (the kit's 2 kohm/sq poly resistor, in
`combined/continuous/models_resistors.spice`, section `tt`) is a subcircuit: a head resistor at each
end, the body between them, and `sky130_fd_pr__model__parasitic__cap_p2ps` to the substrate terminal
split in half on the two outer terminals (m = 0.5 each). That is one lumped pi-section of a
distributed RC line. `rc.segmented_subckt` rewrites the kit's own subcircuit, read at run time, into
N pi-sections: the `.param` block, the heads and the model cards as the kit writes them; the body
cut into N resistors, each the kit's body expression / N; each segment carrying the kit's two cap
instances, with multiplicity m / N, at its two ends. N = 1 is the kit's subcircuit.

Not a chain of N kit instances of length L / N: each instance has its own two heads and its cap's
end allowance (the kit's `l + 2.08`), so such a chain is N resistors in series, not the line, and
its C grows with N (+3.1 % at 16 instances) and Z never settles (moves 3.9 % from 16 to 32). The
tests plant it as a patch, `tests/faults/fd_rc_chained.patch` (`rc.segmented_subckt` writing the
chain), applied to a copy of the code and run there in a fresh process (`tests/patched.py`).

W = 0.69 um (one of the kit's fixed widths, its `_0p69` device), L = 1000 um, temp = tnom = 25 C (the
tnom of the subcircuit's own resistor cards, read from them). Substrate terminal at ground.

**Units.** `models_global.spice` sets `.option scale=1.0u`; ngspice applies it to device geometry,
not to subcircuit parameters, and every element inside this subcircuit is an explicit value
(`r = {...}`, `c = {l*w*...}`), so w and l are bare numbers in um, as the kit's own fixed-width
wrappers (`w=0.69`) and its test decks (`l=10`) write them. Checked: R(2 L) / (2 R(L)) - 1 = 4.1e-7
(the length-independent terms, bound 1e-3); written in metres (`l=1000u`,
`tests/faults/fd_rc_length_in_metres.patch` on a copy of the code) ngspice refuses the deck, since
the kit's formulas take log(leff / w) with leff = l - 0.0592 < 0: that case is caught by the
refusal, not by a value of the check outside its bound (the check has no value then).

**Decks.** `rc_kit.sp`, the independent reference: one kit resistor of the whole length, far end
and sub at ground, 1 nA DC (3 mV across it, where the voltage coefficients are far below 1e-12):
R = 3.154572 Mohm; the same with both ends tied, driven by 1 A AC against sub: its two caps,
C = Im(1/v) / w = 67.34 fF exactly (the body carries no current). f_rc = 1 / (2 pi R C) = 749 kHz.
`rc_line.sp`: X1, 1 A AC into the near end, far end open, one single-point `ac lin 1 f f` a
frequency in a `.control` loop printing f and Z with 12 digits; X2, the same line with its far end
at ground, 1 nA DC: its R_dc (op point). A 1e15 ohm resistor gives the open line's near end the DC
path an operating point needs and is taken out exactly (1/Z = 1/v - 1/Rop).

**Band and N.** f_rc / 10^3 .. f_rc x 10^2 = 749 Hz .. 74.9 MHz, 10 points a decade (51). Three
decades below, where 1/(j w Z) is C to 1.3e-7; two above, where Z is already the sqrt(R / j w C)
line (phase -45 degrees; three decades above would need 1024 segments and 17 s). N doubles from 16
until max |Z_2N - Z_N| / |Z_N| < 0.1 %, at most 8 doublings: moves 3.7 %, 0.92 %, 0.23 %, 0.058 %
(32, 64, 128, 256): N = **256**, each move a quarter of the last (pi-sections, error ~ 1/N^2).

| check | reference | bound | measured | planted, caught |
|---|---|---|---|---|
| R_dc of the line (op) | the kit's one resistor (rc_kit.sp) | 1e-6 | 3.8e-12 | chain of 16 instances: 1.3e-5 |
| C = Re 1/(j w Z) at 749 Hz | the kit resistor's two caps | 1e-4 | 1.3e-7 | chain of 16: 3.1e-2 |
| N: Z on doubling, whole band | the specification | 1e-3 | 5.8e-4 (N = 256) | chain 16 -> 32: 3.9e-2 |
| lengths in um | R(2L) / 2R(L) - 1 | 1e-3 | 4.1e-7 | l in metres: ngspice refuses |
| fit_rc, max dZ/Z over the table | | 1e-2 | 6.75e-4 (3 poles) | best with fewer: 2.0e-2 |
| Lemma 1 'RC' | pole at 0 first, alternating | | ok | last section's C negated: pole +8.7e8 rad/s, RHP |
| elements_positive | | | ok | same: C3 < 0 |
| passive, 74.9 Hz .. 749 MHz | Re Z >= 0 | | min 83 kohm at 749 MHz | R_inf lowered by 1.01 x that: -831 ohm |
| subcircuit read back (ngspice, 3 points) | the table's Z | 1e-2 | 6.75e-4 (the fit's own error; ngspice vs net.z 3e-12) | last section left out: 0.39 |

Every value of this table (the chain's and the metres case's from their patches on a copy of the
code) came out the same, to the digits shown, from `PARTIVOLT_JOBS=2 .venv/bin/python -m pytest
tests/test_layout.py tests/test_fd_rc.py` on the issue 32 change that made those two cases patches
(on 0202ddc).

Also seen: Re Z at 749 Hz is R / 3 (0.33333), the open distributed line's value.

**Fit** (fit_rc; poles tried -> max |dZ| / |Z|): 0: 0.78, 1: 0.20, 2: 0.020, **3: 6.75e-4**.
RCFoster: R_inf = 78.03 kohm, C0 = 67.343 fF (the line's C to 1.7e-5), sections (R, C) =
(643.6 kohm, 33.29 fF), (190.2 kohm, 25.41 fF), (139.6 kohm, 8.246 fF).
Poles (Hz): 0, 7.43 MHz, 32.9 MHz, 138 MHz; zeros (Hz): 1.85 MHz, 17.1 MHz, 62.8 MHz, 516 MHz:
p z p z p z p z from the origin, Lemma 1's RC pattern (a last zero since R_inf > 0).

## 2. The metal line's shunt admittance

**The kit has no dielectric to give.** Read for it (`rc.interconnect_files`, scanned by
`rc.dielectric_mentions` in the test for loss tangent, tan delta, permittivity, dielectric, eps,
er =): the six tech LEFs of `libs.ref/sky130_fd_sc_hd/techlef`, the Magic tech file and the nine
OpenRCX rule files of `libs.tech/openlane`: no line. They hold capacitances (CPERSQDIST,
EDGECAPACITANCE, rule tables), constants in frequency; the only permittivity anywhere in the kit is
the MOS models' gate oxide (`epsrox = 3.9`, docs/field-solve.md). So the interconnect has one
permittivity, the field solve's homogeneous eps_r = 3.9 (`fieldsolve.EPS_R_OXIDE`, not the kit's),
no loss: Y(f) = j w C.

`rc.shunt_c(kit, geom)`: C[1, 1] of `fieldsolve.maxwell_matrix` with lines = 3, the ladder's
conductors (effective width W - 2 dw on the drawn centres, LEF thickness), the layer's height from
Magic (`magic_height`), signal at 1 V, the two returns and the substrate plane at 0.

| geometry | C (pF/m) | finer mesh (fine / 2, growth - 1 halved) | fit_shunt |
|---|---|---|---|
| met5_2um | 147.59 | 147.54 (3.7e-4, bound 1 %) | 0 sections, C to 2e-16 |
| met1_2um | 326.75 | 326.44 (9.6e-4) | 0 sections, C to 2e-16 |

Planted: a Debye dielectric, C(f) = C (1 + 0.1 / (1 + (f / 1 GHz)^2)) with its loss
G = 0.1 C w^2 tau / (1 + w^2 tau^2): fit_shunt needs 1 section (0 sections: off by 1.0; 1: 1.8e-6).

## 3. Two and three coupled lines (`coupled.study`)

The ladder's converged table (0 Hz, 1 kHz .. 1 THz; fits and errors over 0 Hz and 1 kHz .. 100 GHz,
the band where the ladder is held to 0.1 %). Self: `fit_rl` (1 % on R and on L). Mutual: `fit_mutual`
on the union of the two selfs' poles (Lemma 2), poles within 1e-6 of each other counted once (a
symmetric pair's selfs have the same poles; two copies would only add a near-singular column, which
in a first try acted as a double pole and lowered the error from 0.91 % to 0.21 %: not Lemma 2).

**The mutual's error** is max over that band of |Z_ij,fit - Z_ij| / |Z_ij|, relative to the mutual
itself. With the returns shared, Z_ij is not small: R_ij = R_ii / 3 at DC, and |Z_ij| / sqrt(|Z_ii|
|Z_jj|) stays between 0.26 and 0.49 over the band; relative to the self it would be 2 to 4 times
smaller and could hide a mutual error. R_ij and L_ij apart are reported, not bounded. The L part
is off most near 1 kHz (up to 2.0 %, met1 Z13), where w L_ij is 1e-7 of R_ij and cannot be seen in
Z; the R part at 100 GHz (up to 1.95 %, the met1 pair, where w L_ij = 2.1 R_ij): that one is real,
it is most of the pair's 0.91 % in |Z_ij|. **Bound 2 %** (twice the fit bound): |Z_ij| <= 0.49 sqrt(|Z_ii| |Z_jj|) (a figure, bound
0.5), so 2 % of |Z_ij| is under 1 % of the selfs' scale, the selfs' own bound; measured at most
0.91 %, and the planted cases sit at 3.4 % and above.

| geometry, signals | self sections (error) | mutual: poles, max dZ/|Zij| (and /self scale, R part, L part) | positive-real (min eigenvalue, ohm/m) |
|---|---|---|---|
| met5_2um, 2 | Z11 = Z22: 3 (1.8e-3), poles 4.33, 34.5, 121 GHz | Z12: 3, 3.3e-3 (1.4e-3, 1.5e-2, 4.7e-3) | ok (1.44e4) |
| met5_2um, 3 | Z11 = Z33: 3 (1.8e-3); Z22: 2 (1.8e-3) | Z12 = Z23: 5, 6.4e-4; Z13: 3, 1.0e-3 | ok (1.44e4) |
| met1_2um, 2 | Z11 = Z22: 2 (3.3e-3), poles 23.1, 141 GHz | Z12: 2, **9.1e-3** (3.9e-3, 1.95e-2, 1.7e-2) | ok (6.32e4) |
| met1_2um, 3 | Z11 = Z33: 2 (3.6e-3); Z22: 1 (7.5e-3) | Z12 = Z23: 3, 3.5e-3; Z13: 2, 4.5e-3 | ok (6.32e4) |

Each worst mutual error is at the band's top, 100 GHz. Positive-real: the eigenvalues of the
fitted matrix's Hermitian part on 100 Hz .. 1 THz, 200 points a decade.

Planted, each caught by the same comparator: the self poles dropped (r0 + s l0 alone): 7.5 % to
18 %; a term 0.1 R_ij(0) s / (s + 2 pi 1 GHz), a pole no self has, added to the table: 3.4 % to
6.8 % on the selfs' poles, and 0.06 % to 0.8 % once that pole is given (the failure is the missing
pole); Z_12 = 1.1 Z_11, a coupling larger than the self: the Hermitian part's smallest eigenvalue
negative (-7.1e3 to -2.5e4 ohm/m at 1 THz).

## Limits and findings

- The RC line is taken at zero bias: the body's voltage coefficients (kept, the kit's expression)
  do not move the small-signal Z. ngspice evaluates them as behavioural resistors, about 5 x slower
  than plain ones at N = 512: one reason for two decades above f_rc.
- fit_shunt cannot fit the same Debye table with its pole at 10 GHz over 1 kHz .. 100 GHz (best
  0.70 with 8 poles, 0.24 relaxed): G ~ f^2 spans 16 decades below the pole, and the 1/G weights of
  vector fitting's real rows with it. With the pole at 1 GHz, or the table starting at fp / 1000, it
  fits one section to 1e-6. A weighting question for `fd.foster`, not met here.
- The shunt C is one permittivity and no loss because the kit has nothing else; a real stack (SiO2
  and low-k layers, nitride) would change C, not its frequency independence at these frequencies.

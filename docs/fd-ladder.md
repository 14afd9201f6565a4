# The skin-effect ladder: Z(f) of sky130 wires from a 2-D filament model

The per-unit-length (p.u.l.) series impedance Z(f) = R(f) + j 2 pi f L(f) of a few sky130 wires
with their return, DC to 1 THz, computed by the project (issue 11, item 1): the table that
`fd.vf` fits and `fd.foster` turns into a ladder (the frame is Sec. II of
"Waveform Relaxation Techniques for Simulation of Coupled Interconnects With Frequency-Dependent Parameters"). Code: `src/partivolt/fd/ladder.py`; deck
`src/partivolt/fd/decks/ladder_rdc.sp`; tests `tests/test_fd_ladder.py` (12 tests, about 13 s
pinned to 2 cores).

```python
from partivolt.fd import ladder
g = ladder.geometry(kit, "met5", 10.0, signals=1)        # or ladder.geometries(kit)["met5_10um"]
tab = ladder.converged(g, ladder.table_freqs())           # 0 Hz, 1 kHz .. 1 THz, 10 points a decade
tab.r, tab.l, tab.mesh, tab.filaments, tab.history        # ohm/m, H/m: (F,) one signal, (F, n, n) for n
tab.to_frame()                                            # f_hz, r_ohm_per_m, l_h_per_m (and i, j)
ladder.frequency_of_rise(tab, 0.10)                       # Hz where R = 1.1 R_dc, None if not to the top
```
`python -m partivolt.fd.ladder` prints the five-geometry table below.

## Geometry

n = 1 to 3 signal wires of drawn width W on one metal layer at the layer's minimum spacing s, and
one return wire of the same width each side at s. The two returns are tied (they share one
voltage drop) and carry minus the sum of the signal currents. Drawn centres at pitch W + s; each
wire is the kit's effective cross-section (W - 2 dw) x t centred on its drawn one, resistivity
rho = rsh t, so one wire's R_dc = rsh / (W - 2 dw). Read at run time: t from the tech LEF
(`wire.geometry.thickness(kit, "nom", layer)`), rsh and dw from `res_generic_m<n>`
(`wire.resistance.kit_resistor(kit, "tt", layer, "nom")`, i.e. at the card's tref, no tc), s and
the minimum W from the Magic rules (`layout.rules.metal_rules`). No ground plane, no dielectric:
the returns are the only return path.

| geometry | W drawn | W - 2 dw | t | s | rho | delta at 100 GHz / 1 THz |
|---|---|---|---|---|---|---|
| met1_min | 0.14 | 0.101 | 0.35 | 0.14 | 4.34e-8 ohm m | 0.33 / 0.105 um |
| met1_2um | 2 | 1.961 | 0.35 | 0.14 | 4.34e-8 | 0.33 / 0.105 |
| met4_2um | 2 | 1.975 | 0.8 | 0.3 | 3.68e-8 | 0.31 / 0.097 |
| met5_2um | 2 | 1.91 | 1.2 | 1.6 | 3.30e-8 | 0.29 / 0.091 |
| met5_10um | 10 | 9.91 | 1.2 | 1.6 | 3.30e-8 | 0.29 / 0.091 |

(um; delta = sqrt(rho / (pi f mu0)).)

## Equations

**Filaments.** The wires are long and uniform in z, currents flow along z, and the fields are
quasi-static (the wires are far smaller than a wavelength up to 1 THz). Split each wire's
cross-section into rectangles k of area A_k with uniform current density I_k / A_k. In a conductor
E_z = rho J_z, and E_z = -j w A_z - d(phi)/dz; the line's cross-sections are transverse
equipotentials, so -d(phi)/dz is one number v_c for all of conductor c: its voltage drop per metre.
The vector potential of a z-directed current in 2-D solves lap A_z = -mu0 J_z:

    A_z(r) = -(mu0 / 2 pi) integral of J_z(r') ln |r - r'| dA' + C.

Averaging rho J + j w A_z = v_c over filament k gives

    R_k I_k + j w sum_l L_kl I_l = v_c(k),    R_k = rho / A_k,
    L_kl = -(mu0 / 2 pi) <ln d>_kl + C,       <ln d>_kl = (1 / A_k A_l) integral_k integral_l ln |r - r'|

(the Galerkin form with one constant a filament). With B (filaments x conductors) the incidence
matrix, (R + j w L) I = B v and B^T I = I_c: Y_c(w) = B^T (R + j w L)^-1 B, I_c = Y_c v.

**The constant C cancels.** Write L = L0 + C 1 1^T. The loop carries no net current:
1^T I = sum of I_c = sum of signal currents + return current = 0. Then C 1 1^T I = 0, so a solution
(I, v) of the system with L0 is a solution with L, and the solution is unique: the currents,
drops and every loop quantity are the same for any C. Equivalently, on the conductors
Z' = Z'_0 + j w C 1 1^T and D 1 = 0 for the loop map D below, so D Z' D^T does not see C. The code
takes d in um (C = 0 in those units), which keeps the entries O(1).

**Mean log distance of two rectangles.** With F such that d^2/dx^2 d^2/dy^2 F = ln sqrt(x^2 + y^2),
the 1-D identity (for H'' = h) integral over [p1, p2] x [q1, q2] of h(x - x') =
H(p2 - q1) - H(p1 - q1) - H(p2 - q2) + H(p1 - q2), taken in x and in y, gives for rectangles
a1 x b1 and a2 x b2 whose centres are (X, Y) apart

    A1 A2 <ln d> = sum over sx, sy of s(sx) s(sy) F(X + sx, Y + sy),
    sx in {+(a1 + a2)/2, -(a1 + a2)/2 (sign +), +(a1 - a2)/2, -(a1 - a2)/2 (sign -)}, likewise sy,

    F(x, y) = -(x^4 - 6 x^2 y^2 + y^4) ln(x^2 + y^2) / 48 + (x^3 y atan(y/x) + x y^3 atan(x/y)) / 6
              - 25 x^2 y^2 / 48.

Derived by integrating ln r twice in x and twice in y, then dropping terms that the operator
annihilates (x^3 y, y^4); of the two ways to write the arctangents, this one is smooth across
both axes (x^3 y atan(x/y) would have a kink at y = 0 whose fourth derivative is a line source:
tried first, it put <ln d> off by pi times the offset). Exact; it reproduces the project's Gauss-Legendre GMD of two bars (`wire.inductance.gmd_bars`) to
1e-9 and its Grover self GMD of a square, 0.2235 (w + t), to the constant's 4 digits.

Far pairs (centres more than FAR = 4 times the larger rectangle's larger side apart) use a series:
with z = X + jY and w the offset of two uniform points about their centres, ln|z + w| = Re log(z + w),
whose odd moments vanish by symmetry:

    <ln d> = Re[ ln z - m2 / (2 z^2) - m4 / (4 z^4) ],   m2 = E[u^2] - E[v^2],
    m4 = E[u^4] - 6 E[u^2] E[v^2] + E[v^4],  E[u^2] = (a1^2 + a2^2) / 12,
    E[u^4] = (a1^4 + a2^4) / 80 + a1^2 a2^2 / 24   (v, b likewise).

At the switch it is within 1.2e-6 of the exact form (random rectangles 0.01 to 1 um), where the
exact form would lose up to 5^4 in rounding.

**Mirror planes.** The cross-section is symmetric in x -> -x (about the bus's middle) and
y -> -y (mid-thickness). A conductor's drop is the same over its whole section, an even function
of y, and the operator commutes with both mirrors, so only y-even currents are excited; the
x-even and x-odd parts decouple. Keep the filaments with x > 0, y > 0 (the mesh has lines on both
planes) with the orthonormal vectors q_i = (e_i + e_i' +- (e_i'' + e_i'''))/2 over the four images:

    L+-_ij = sum over the four images j* of j of (+-1 for the x-mirrored ones) L(i, j*),
    (B+-)_ic = 1 for c the conductor of i, +-1 for its mirror (2 and 0 in the middle conductor).

Two blocks of a quarter of the filaments each: the work (an eigendecomposition, N^3) drops 32-fold.
A test checks the folding against a full dense solve of every filament (n = 1, 2, 3), to 1e-9.

**Modes.** R is diagonal and positive, L symmetric: R^-1/2 L R^-1/2 = U diag(tau) U^T, so
(R + j w L)^-1 = R^-1/2 U diag(1 / (1 + j w tau)) U^T R^-1/2 and, with c_m the rows of U^T R^-1/2 B,

    Y_c(w) = sum_m c_m c_m^T / (1 + j w tau_m):

one decomposition a mesh, then any number of frequencies at O(modes x conductors^2) each. With
C = 0 (d in um) L has one negative direction, near the common mode, so one tau_m is negative: the
loop result is the same for any C, but the modes are not by themselves a passive RL ladder.

**Returns tied, loop.** T (conductors x (n + 1)) maps the signals to themselves and both returns
to one node: Y' = T^T Y_c T. The loop impedance with the return as reference,
v_i - v_r = sum_j Z_ij I_j with I_r = -sum I_j, is

    Z(w) = D Y'(w)^-1 D^T,   D = [1_n | -1_n],   R = Re Z,  L = Im Z / w.

At w = 0: Y' = G0 - j w G1 + O(w^2) with G0 = sum c c^T, G1 = sum tau c c^T, so
Z = G0^-1 + j w G0^-1 G1 G0^-1 + ...: the table's f = 0 row is R_dc and this exact DC limit of L.

## Mesh and convergence

`Mesh(first_um, growth, min_cells)`: in x and in y each conductor's half-extent is cut from its
face to its middle in cells growing geometrically from `first_um`, at least `min_cells` of them,
scaled to fill it exactly; the x and y cuts cross (a tensor grid), so every face is graded. The
start mesh has its first cell half the skin depth at the table's top or the band's (the lower),
growth 1.6, 2 cells; a refinement multiplies the first cell and growth - 1 by 1/sqrt(2) and the
least count by sqrt(2) (rounded up), about sqrt(2) times the cells a direction everywhere.
`converged` refines until R and L move by less than 0.1 % at every frequency up to the fit band,
**100 GHz**, each entry relative to sqrt(X_ii X_jj) (so small mutual entries count at their
share), at most 8 refinements (a count, not a time), and returns the finer table; else
PartivoltError naming the geometry. The moves fall by about 2 a refinement once the mesh resolves
the skin (met5 10 um, R at 100 GHz: +60, +35, +34, +15, +7, +3 ohm/m over six refinements to
12,900 filaments), so the last move is about the error left. Above the band the same mesh is used
and its last move is kept (`history`, `move_to_top` in the summary): 0.2 % to 0.9 % at 1 THz.

## Checks (tests/test_fd_ladder.py)

Each goes through one comparator, `within(error, bound)`, error the largest
|model - ref| / sqrt(ref_ii ref_jj); each has a case just past it that must fail.

| check | reference | bound | measured | past the bound |
|---|---|---|---|---|
| R at 1 kHz, n = 2, five geometries | R11 = r_dc + r_dc / 2, R21 = r_dc / 2 (signal plus the two returns in parallel) | 1e-3 | <= 7e-14 | rho x 1.1: 0.10 |
| same | ngspice, the kit's res_generic_m<n> in the loop (ladder_rdc.sp), temp = tnom = tref | 1e-3 | <= 1.6e-13 | |
| L at 1 kHz, n = 1 and 3, five geometries | Hoer-Love bars (`wire.inductance.partial_matrix`), loop combination, extrapolated to infinite length | 1e-4 | 8e-9 (n = 1) to 4.5e-6 (n = 3) | one length of 90 spans: 1.2e-3 to 1.8e-3; drawn width (dw = 0), met5 10 um: 8.3e-3 |
| R at 1 THz, met5 10 um, met5 2 um, met4 2 um | skin-effect limit R_s / P_eff, P_eff from the perfect-conductor surface currents | 0.1 | 0.055, 0.015, 0.067 | met1 2 um (delta / t = 0.30): 0.169 |
| mesh, met5 2 um to 100 GHz | converged(): last move; one more refinement | 1e-3 | 5.9e-4; 3.1e-4 | two refinements coarser: 1.9e-3 |
| met1 minimum width | R(100 GHz) / R_dc - 1 | 0.10 | +0.020 % (no + 10 % up to 1 THz) | met1 2 um: +30.6 % |

**L against the bars.** With the returns in parallel a DC (or low-frequency) current I in signal i
returns as -I/2 in each return (equal resistances), so with u_i = e_i - (e_left + e_right)/2 over
the n + 2 bars, L_ij = u_i^T Lp u_j / length. A bar of length l has per-length partial inductance
(mu0 / 2 pi)(ln(2 l) - 1 - <ln d>) + O(d / l): the ln(2 l) - 1 terms cancel in u^T Lp u because
each u sums to zero, leaving the 2-D loop L plus an end term c / l. Two lengths a factor 3 apart
remove it: L_2d = (3 L(3 l) - L(l)) / 2, here l = 30 spans of the bus. The specification's 1e5 um cannot be
used: `bar_mutual`'s signed sum cancels more digits than long double holds at that length for
these cross-sections (the loop L at 1e5 um comes out 2,500 times too large for met1_min, -143 % off
for met1 2 um, -0.31 % for met5 10 um; at 1e4 um met1_min is already +20 % off). At 1 kHz the DC current split is
the DC one, so the ladder's L at 1 kHz is its DC limit; the filament L at DC is mesh-independent
(uniform currents and exact rectangle integrals), so this check tests the kernel and the
reduction, not the mesh.

**R against the skin-effect limit.** As delta -> 0 the current flows in a skin of thickness ~delta
with the surface density J_s of the perfect conductor, and the loss per metre is
R_s times the integral of |J_s|^2 over the surface, R_s = rho / delta = sqrt(pi f mu0 rho). So

    R_hf = R_s / P_eff,   P_eff = I^2 / (sum over all conductors' surfaces of J_s^2 ds).

P_eff is the perimeter weighted by how unevenly the current is spread: for a wire alone with
uniform J_s it is the perimeter, here it is smaller because the current crowds onto the faces
that look at the neighbours and into the corners. The test computes J_s by a boundary-element
solve coded apart from the ladder: every side in cosine-spaced straight panels of uniform current,
the 2-D kernel averaged over both panels in closed form (parallel panels: d^2 G / dx^2 = ln r;
perpendicular: d^2 H / dx dy = ln r), A_z the same on all panels of a conductor, the returns tied,
a unit loop current. The corner singularity J_s ~ r^(-1/3) (a 270-degree exterior corner) on
panels whose smallest is ~ 1 / N^2 leaves an error ~ N^(-2/3): the differences of successive
doublings were measured to fall by 0.63 to 0.66 (2^(-2/3) = 0.63), so 40 and 80 panels a side are
extrapolated with that ratio (within 0.07 % of 160/320).
First expectation: the ladder within about delta / t = 8 % of the limit for met5 at 1 THz (the
corner regions and the finite skin round the singular current off). Measured: -5.5 % (met5 10 um),
-1.5 % (met5 2 um), -6.7 % (met4 2 um, delta / t = 0.12); bound 10 %. For met5 10 um the gap falls
as delta^(1/3) (-8.7 %, -6.5 %, -5.6 % at 100 GHz, 300 GHz, 1 THz on a fine mesh: -0.12 to -0.13 x
(delta / um)^(1/3)), the corner law, so the limit is approached slowly. The ladder's mesh for this
check is converged to 1 % at 1 THz (a tenth of the bound).

## The five geometries (one signal, `python -m partivolt.fd.ladder`)

R in ohm/m (loop: the signal plus the returns), L in nH/m; f(R + 10 %) interpolated on the table's
log grid (10 points a decade); mesh as `converged` left it for the 0 Hz, 1 kHz .. 1 THz table;
seconds of `converged` pinned to 2 cores of a shared machine (they vary about 2x with its load).

| geometry | R dc | R 1 GHz | R 10 GHz | R 100 GHz | L dc | L 1 GHz | L 10 GHz | L 100 GHz | f(R + 10 %) | mesh: first um, growth, cells | filaments | s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| met1_min | 1.8416e6 | 1.8416e6 | 1.8416e6 | 1.8420e6 | 272.73 | 272.73 | 272.73 | 272.72 | none to 1 THz | 0.117, 1.42, 3 | 108 | 0.01 |
| met1_2um | 94850 | 94854 | 95330 | 1.2387e5 | 325.28 | 325.27 | 324.62 | 292.59 | 48 GHz | 0.0414, 1.15, 12 | 1,728 | 0.4 |
| met4_2um | 34937 | 34947 | 35892 | 66444 | 301.86 | 301.83 | 298.99 | 241.17 | 20 GHz | 0.0540, 1.21, 8 | 864 | 0.1 |
| met5_2um | 21597 | 21604 | 22313 | 42831 | 418.60 | 418.57 | 416.13 | 373.92 | 18 GHz | 0.0361, 1.15, 12 | 1,728 | 0.4 |
| met5_10um | 4162.5 | 4254.9 | 6792.3 | 18864 | 365.79 | 362.73 | 308.20 | 257.13 | 2.3 GHz | 0.0361, 1.15, 12 | 3,168 | 1.6 |

Minimum-width met1 rises by 0.020 % at 100 GHz and 2.0 % at 1 THz: its 0.10 x 0.35 um section is
thinner than the skin depth (0.33 um at 100 GHz) in both directions, so a frequency-independent R
is right for it up to the band.

## Limits

- Quasi-static and z-invariant: no displacement current, no radiation, no dielectric loss (those
  belong to the shunt Y); valid while the wires are much shorter than a wavelength across.
- The returns are the two neighbours only: no substrate, no ground plane, no other layers.
- One rho from the kit's rsh and t at the card's tref: no temperature, no surface roughness, no
  size effect beyond what rsh already holds.
- Above 100 GHz the table is not held to 0.1 % (0.2 % to 0.9 % moves at 1 THz).

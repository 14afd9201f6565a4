# A 2-D field solve of the bus cross-section

Magic and OpenRCX disagree on the ground capacitance of a line between two neighbours at minimum
pitch by a factor 2.6 (issue 5, item 2), while their totals agree within 2 %. This page gives the
project's own evidence: a finite-volume solve of Laplace's equation over the bus's cross-section.
Code: `src/partivolt/wire/fieldsolve.py`; tests: `tests/test_fieldsolve.py` (13 tests, 8 s).

```python
from partivolt.wire import fieldsolve as fs
xs = fs.bus_cross_section(kit, "met1")        # width, spacing (drc), height, thickness (extract)
res = fs.bus_ground_c(xs, lines=4)            # 4-line bus and one isolated line, eps_r 3.9
res.outer_ground, res.inner_ground, res.isolated_ground, res.coupling_nearest   # fF/um
res.inner_over_isolated, res.inner_over_outer                                   # eps-free ratios
sol = fs.maxwell_matrix(0.14, 0.36, 0.14, 1.3761, lines=4, dielectric=((1.0, 3.9), (math.inf, 2.7)))
sol.c, sol.ground_ff, sol.coupling_ff          # F/um Maxwell matrix; fF/um ground and coupling
```

## Equations

The cross-section (x across the bus, z up) holds N conductors over a ground plane at z = 0 in a
planar layered dielectric eps(z), inside a box. The potential obeys div(eps grad V) = 0.

**Mesh.** Rectilinear lines x_0 < ... < x_{nx-1}, z_0 < ... < z_{nz-1}. Every conductor edge, the
plane, each dielectric interface and the box walls are mesh lines. A cell (between four lines) has
one permittivity.

**Discrete Laplace (box integration).** Around each node the control volume reaches halfway to the
neighbouring nodes. Integrating div(eps grad V) = 0 over it and taking the flux across each of its
four faces as a two-point difference gives, for the edge from node a to its right neighbour b,

    g_ab = (eps_below dz_below / 2 + eps_above dz_above / 2) / dx_ab

(the face is split between the cell below and the cell above the edge, each weighted by the length
of the face inside it; a cell missing at a wall contributes 0), and likewise for vertical edges
with the cells to the left and right. An edge never crosses an interface along its own direction,
so in a layered stack the normal flux is exact (series plates) and the tangential flux is the
length-weighted mean (parallel plates); both are checked exactly below. The system is

    L = sum over edges of g_ab (e_a - e_b)(e_a - e_b)^T,     (L V)_n = 0 at every free node n.

**Boundary conditions.** The plane's nodes are at 0 V. The far walls are either grounded
(Dirichlet) or flux-free (Neumann: the control volumes stop at the wall, no face beyond it). On one
mesh a grounded box gives the larger capacitance, a flux-free box the smaller (more constraints
on the minimum-energy potential); the two bracket the open-space value and meet as the box grows.

**Charge (Gauss's law).** With conductor k at 1 V and all others at 0, the free nodes obey
L_ff V_f = -L_fc V_c. The charge on conductor m is the total flux out through the boundary of the
union of its nodes' control volumes (a surface half a cell outside the conductor):

    Q_m = sum over nodes n of conductor m of (L V)_n,        C[m, k] = Q_m.

Because (L V)_n = 0 at every free node, the flux through any closed surface of control-volume
faces that encloses conductor m alone is the same Q_m. One LU factorisation (scipy's SuperLU) of
L_ff serves all N right-hand sides. C = V^T L V is symmetric to solver rounding.

**Maxwell matrix.** Ground C of line i = sum_j C[i, j] (row sum); coupling between lines i and j =
-C[i, j]. Sign rules: C[i, i] > 0, C[i, j] < 0 (i != j), row sums > 0.

## Mesh

A graded mesh: the cell size at distance d from the nearest conductor edge (in x) or conductor
face (in z) is h(d) = fine + (growth - 1) d. Each interval between mesh breaks gets
ceil(integral dx / h) cells placed at equal steps of that integral. Defaults (module constants):
`FINE` = 0.005 um, `GROWTH` = 1.08, `BOX` = 40 um from the bus's bounding box to the side walls and
to the top wall, grounded walls.

For the 4-line met1 bus that is 296 x 156 = 46,176 nodes; the bus takes **0.3 s** (0.28 to 0.32 s
over runs) and the isolated line 0.17 s (mesh, assembly, factorisation and N solves; 2 BLAS threads, measured on this
machine).

### Convergence (4-line met1 bus, eps_r 3.9, fF/um)

Mesh refinement at box 40 um, grounded walls; "move" is the largest relative change, against the
previous row, of the inner and outer ground C and of the inner and outer couplings
(`fieldsolve.relative_move`):

| fine (um) | growth | nodes | s (bus) | outer ground | inner ground | isolated | coupling 2-3 | next (1-3) | inner/outer | inner/isolated | move |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.02 | 1.32 | 3,198 | 0.03 | 0.03710 | 0.01511 | 0.07181 | 0.12240 | 0.00902 | 0.4072 | 0.2104 | |
| 0.01 | 1.16 | 12,087 | 0.07 | 0.03678 | 0.01506 | 0.07112 | 0.12081 | 0.00897 | 0.4096 | 0.2118 | 1.30 % |
| **0.005** | **1.08** | **46,176** | **0.28** | **0.03668** | **0.01505** | **0.07092** | **0.12028** | **0.00895** | **0.4104** | **0.2123** | 0.43 % |
| 0.0025 | 1.04 | 183,210 | 1.42 | 0.03665 | 0.01505 | 0.07086 | 0.12009 | 0.00895 | 0.4107 | 0.2124 | 0.16 % |
| 0.00125 | 1.02 | 729,858 | 10.2 | 0.03664 | 0.01505 | 0.07084 | 0.12002 | 0.00895 | 0.4108 | 0.2125 | 0.06 % |
| 0.000625 | 1.01 | 2,902,368 | 64.5 | 0.03664 | 0.01505 | 0.07084 | 0.12000 | 0.00895 | 0.4108 | 0.2125 | 0.02 % |

The default (bold) moves 0.16 % on the next refinement, below the 1 % bound; it is within 0.25 %
of the finest row. The move shrinks by 2.7 to 3 per halving (the corner singularities of the
rectangles make it a little better than first order).

Box growth at the default mesh (grounded / flux-free walls):

| box (um) | nodes | outer ground | inner ground | isolated | coupling 2-3 | inner/isolated |
|---|---|---|---|---|---|---|
| 10 | 36,418 | 0.03718 / 0.03603 | 0.01526 / 0.01479 | 0.07160 / 0.06997 | 0.12025 / 0.12032 | 0.2131 / 0.2114 |
| 20 | 41,440 | 0.03679 / 0.03647 | 0.01510 / 0.01497 | 0.07107 / 0.07063 | 0.12028 / 0.12030 | 0.2125 / 0.2120 |
| **40** | 46,176 | **0.03668** / 0.03660 | **0.01505** / 0.01502 | **0.07092** / 0.07080 | **0.12028** / 0.12029 | **0.2123** / 0.2121 |
| 80 | 51,810 | 0.03665 / 0.03663 | 0.01504 / 0.01503 | 0.07088 / 0.07085 | 0.12029 / 0.12029 | 0.2122 / 0.2122 |
| 160 | 57,768 | 0.03664 / 0.03664 | 0.01504 / 0.01504 | 0.07087 / 0.07086 | 0.12029 / 0.12029 | 0.2122 / 0.2122 |

The two boundary conditions bracket the open-space value and meet (to 4 digits) at 160 um. At
40 um the grounded box is 0.10 % above the 160 um value and 0.23 % above the flux-free box
(figures `wire.c.fieldsolve.met1.convergence.{mesh,box,neumann}`, bound 1 %).

## Checks (tests/test_fieldsolve.py)

Each reference is coded in the test, apart from the solver. Each bound is a constant of
`partivolt.acceptance` (`FIELD_*`, kept in `fieldsolve` under the names below); the
test also shows a value just inside the bound passing, just past it on either side failing, and a
factor 2 and 1/2 failing, through the same comparator `fieldsolve.within`.

| check | reference | its accuracy | measured | bound |
|---|---|---|---|---|
| (a) strip w = 10 h, t = 0, eps_r 3.9 | Hammerstad and Jensen, "Accurate models for microstrip computer-aided design", IEEE MTT-S Digest 1980, pp. 407-409: C/eps = 2 pi / ln(f(u)/u + sqrt(1 + 4/u^2)), f(u) = 6 + (2 pi - 6) exp(-(30.666/u)^0.7528) | 0.03 % for u <= 1000 (stated) | +0.050 % | `STRIP_BOUND` 0.5 % |
| (a) line w = t = h (thick) | Sakurai and Tamaru, IEEE Trans. Electron Devices 30(2), 1983, 183-185: C/eps = 1.15 w/h + 2.80 (t/h)^0.222 | about 6 % (fitted, 0.3 < w/h, t/h < 30) | +0.46 % | `THICK_LINE_BOUND` 7 % |
| (b) coax, b/a = 3 (circles as staircases on a uniform 401 x 401 mesh) | exact 2 pi eps / ln(b/a) | exact | -0.78 % | `COAX_BOUND` 2 % |
| (c) met1 bus: C = C^T and line i = line N+1-i | symmetry | exact | 5e-15 of max C | `SYMMETRY_BOUND` 1e-9 |
| (c) met1 bus: diagonal > 0, off-diagonal < 0, row sums > 0 | Maxwell's sign rules | exact | all hold | each rule broken once must fail |
| (d) two layers in series (0.3 um of 3.9, 0.7 um of 7.0) | W eps0 / (d1/eps1 + d2/eps2) | exact | 2e-16 | `LAYERED_BOUND` 1e-6 |
| (d) two dielectrics side by side (0.5 um of 3.9, 1.5 um of 7.0) | eps0 (eps1 W1 + eps2 W2) / d | exact | 1e-16 | `LAYERED_BOUND` 1e-6 |

Notes. (a) The zero-thickness strip is a conductor on one mesh line; its edge field is singular
(r^-1/2), and the error halves with `FINE` (0.05 % at 0.005 um, 0.02 % at 0.0025 um), so the
0.5 % bound is ten times the measured discretisation error plus the formula's 0.03 %. Sakurai and
Tamaru's formula is a fit; it is checked at w/h = 1 where it is best. Measured against this solver
elsewhere: -3.2 % at w/h = 10, t/h = 0.5 and -7.8 % at w/h = 30 (outside its stated 6 % at the
edge of its range), so its 6 % plus 1 % for the mesh is the bound. (b) The staircase makes the
inner circle slightly smaller and the outer larger: -1.65 %, -0.78 %, -0.39 % at 201, 401, 801
points a side (first order), and 2 % is the bound for 401. (d) Interfaces on mesh lines make the
layered plates exact; the bound only allows for rounding. A further test checks that a layer
under the wire raises its ground C and that a stack split at a mesh line with equal permittivities
reproduces the homogeneous result.

## The sky130 met1 bus

**Cross-section, read at run time.** Width 0.14 um and spacing 0.14 um from the Magic tech file's
drc rules `(met1.1)` and `(met1.2)` (`partivolt.layout.rules.metal_rules`); height 1.3761 um and
thickness 0.36 um from the same file's extract section, `height allm1 1.3761 0.36` in
`style ngspice` (`fieldsolve.magic_height`). Height and thickness come from one line of one file;
the tech LEF has no height, and its THICKNESS (0.35 um, used by the wire model's inductance) moves
inner/isolated from 0.2123 to 0.2138 (+0.7 %) and inner/outer from 0.4104 to 0.4133.

**Permittivity.** The kit holds none for the interconnect: `grep -ri "permittivity|dielectric|
epsilon"` over `$PDK_ROOT/sky130A/libs.tech` and `libs.ref` finds only the MOSFET models' gate
oxide (`epsrox = 3.9`, and "Dielectric Tunneling Current Model Parameters" comments) and Tcl
rounding epsilons in `sky130A.tcl`; the tech LEF, Magic's extract section and the OpenRCX rules
give capacitances, not permittivities. The solve therefore uses a **homogeneous eps_r = 3.9**
(silicon dioxide's textbook value, `EPS_R_OXIDE`; not from the kit). For comparison, the tech LEF's
met1 plate capacitance (`CAPACITANCE CPERSQDIST 25.7784E-6` pF/um^2) over the height 1.3761 um
implies eps_r = 4.01 for an ideal plate. In one homogeneous dielectric every capacitance is
proportional to eps_r, so **ratios of capacitances do not depend on it** (a test checks that the
ratio at eps_r = 1 equals the ratio at 3.9 to 1e-9). The ratios are the main result.

**Result** (default mesh, fF/um at eps_r 3.9; Magic and OpenRCX at nominal, from the issue's
scratch study and `partivolt.wire.capacitance.rules_table` / `bus_caps`, where a line's ground C is
its two sides' fringe and an outer side takes the no-neighbour row):

| | outer ground | inner ground | isolated line | coupling, nearest | coupling, next | inner total |
|---|---|---|---|---|---|---|
| field solve | 0.0367 | 0.0151 | 0.0709 | 0.1203 (inner pair), 0.1258 (outer pair) | 0.0090 (line 1-3), 0.0066 (1-4) | 0.2701 |
| OpenRCX rules nom | 0.0562 | 0.0190 | 0.0933 | 0.1055 | none (the rules couple nearest neighbours only) | 0.2300 |
| Magic nom | 0.0461 | 0.0074 | 0.0848 (tech file: 25.78 aF/um^2 x 0.14 um + 2 x 40.57 aF/um) | 0.1128 | none | 0.2330 |

| ratio (no eps in it) | field solve | OpenRCX min / nom / max | Magic nom |
|---|---|---|---|
| inner / isolated ground | **0.212** | 0.203 / **0.204** / 0.207 | **0.087** |
| inner / outer ground | 0.410 | 0.337 / 0.339 / 0.343 | 0.161 |
| outer / isolated ground | 0.517 | 0.601 / 0.602 / 0.603 | 0.544 |

The figure `wire.c.fieldsolve.met1.inner_over_isolated.openrcx_<rc>` holds the solved ratio
against each rules file: +4.6 % (min), +3.9 % (nom), +2.7 % (max), bound `RULES_RATIO_BOUND`
10 %, the specification's bound on extracted values. The ratio's measured sensitivity to the dielectric
stack, which the kit does not give, is larger than that bound; no wider bound is taken, since the
kit's rules agree within 5 %. Hypothetical two-layer stacks (one permittivity up to the wire's bottom, another
above; not the kit's stack) move it as follows:

| eps_r below / above the wire's bottom | outer | inner | isolated | coupling | inner/isolated | inner/outer |
|---|---|---|---|---|---|---|
| 3.9 / 3.9 | 0.0367 | 0.0151 | 0.0709 | 0.1203 | 0.2123 | 0.4104 |
| 3.9 / 2.7 | 0.0313 | 0.0136 | 0.0595 | 0.0879 | 0.2293 | 0.4355 |
| 2.7 / 3.9 | 0.0303 | 0.0118 | 0.0597 | 0.1156 | 0.1975 | 0.3889 |
| 3.9 / 7.0 | 0.0491 | 0.0185 | 0.0976 | 0.2038 | 0.1900 | 0.3780 |
| 7.0 / 3.9 | 0.0517 | 0.0233 | 0.0971 | 0.1323 | 0.2402 | 0.4515 |

So inner/isolated stays within 0.190 to 0.240 (-10.5 % to +13.1 %) for stacks whose permittivities
differ by a factor up to 1.8; Magic's 0.087 is 59 % below the homogeneous value and 54 % below the
lowest of these stacks.

## What it says about which ground C to trust

- **The inner line's ground C.** The field solve keeps 21 % of an isolated line's ground C on a
  line between two neighbours at minimum pitch; OpenRCX's rules keep 20 %; Magic keeps 8.7 %. The
  field solve sides with the rules, within 4 %, and is 2.4 x above Magic. Magic's shortfall is
  its fringe-shielding model (a side keeps (2/pi) atan(m s) of its fringe, 4.6 % at 0.14 um), not
  the physics: the field under and beside a wire between two neighbours still reaches the plane.
  In absolute terms, the solved ratio applied to each tool's own isolated line gives an inner
  ground C of 0.212 x 0.0848 = **0.0180 fF/um** on Magic's scale and 0.212 x 0.0933 = 0.0198 fF/um
  on the rules' scale, against Magic's 0.0074 and the rules' 0.0190.
- **The outer line.** The field solve puts the outer line's ground C between the two tools
  (outer/isolated 0.52 against 0.60 rules and 0.54 Magic): the neighbours pull field lines away
  from the outer line's free side too, which the rules' per-side model does not capture. Inner/
  outer is 0.41 solved, 0.34 rules, 0.16 Magic: again on the rules' side.
- **Coupling and totals.** Ground/coupling splits depend on the stack (the table above: inner
  ground / coupling from 0.09 to 0.18), which the kit does not state; in a homogeneous oxide the
  solve gives inner ground / coupling 0.125, between the rules' 0.180 and Magic's 0.066. To match
  the rules' isolated line a homogeneous oxide would need eps_r 5.1, to match their coupling 3.4:
  the rules were made for a layered stack, which is expected and does not touch the ratios above.
  The second neighbour's coupling, which neither tool models, is 0.009 fF/um (7 % of the nearest).

**Evidence for issue 5, item 2:** the ground C of an inner line should follow the OpenRCX rules
(or, equivalently, 0.21 x the isolated line's ground C of whichever extraction is used), not
Magic's; Magic's totals can stay. The decision and its use in the wire model belong to the wire
model's owner (`docs/wire-model.md`).

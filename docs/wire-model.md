# The bus wire model

The per-unit-length (p.u.l.) R, L and C of the N-line bus, each from the kit or the layout at run
time, each checked against an independent source with a bound that a factor of 2 fails, and the
SPICE deck of the bus built from them. Code: `src/partivolt/wire/` (`model.build`,
`resistance`, `inductance`, `capacitance`, `geometry`, `rcheck`, `case`); decks
`src/partivolt/decks/bus_*.sp`; tests `tests/test_wire.py`.

```python
from partivolt.wire import case, model
wm, buscap, sources = case.fresh_model(kit, spec, corner, workdir)   # draw, extract, build
wm = model.build(kit, spec, corner, buscap)                          # -> WireModel (SI per um)
case.write_case_files(kit, spec, corner, workdir, "tests/cases/bus4_met1.toml",
                      "tests/cases/bus4_met1.sp")                    # refresh the bus case
```

The committed bus case is `tests/cases/bus4_met1.toml` (the matrices) and
`tests/cases/bus4_met1.sp` (the fully coupled deck, pattern `single`). A test rebuilds both from a
fresh drawing and extraction and fails if either is stale.

## Cross-section

| quantity | value | read from |
|---|---|---|
| width | 0.14 um | Magic tech file, drc rule `(met1.1)` (`partivolt.layout.rules.metal_rules`) |
| spacing | 0.14 um | Magic tech file, drc rule `(met1.2)` |
| thickness | 0.35 um | `libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__<rc>.tlef`, `LAYER met1` `THICKNESS` (the RC corner's LEF) |

The Magic tech file's extraction section gives met1 a height of 0.36 um; the LEF of the RC corner
is used because it is the file paired with the corner (min/nom/max); the inductance moves by at
most 0.3 % between the two.

## R

The kit models a metal wire as `sky130_fd_pr__res_generic_m1` in
`libs.tech/combined/continuous/models_resistors.spice` (`.model ... r tc1 tc2 rsh dw tref`), with
`rsh` and `sw_m1_dw` from the `parameters_res_<nom|low|high>.spice` that the corner's section of
`sky130.lib.spice` includes, and `m1_dw` from the `.param` block of `models_resistors.spice`. All
are parsed and evaluated at run time (`wire.spiceparams`: `.param` expressions, SPICE suffixes,
GAUSS/AGAUSS at their mean since MC_PR_SWITCH = 0):

    r(T) = rsh / (W - 2 dw) * (1 + tc1 (T - tref) + tc2 (T - tref)^2)      ohm/um

| section tt | rsh | dw | tc1 | tc2 | tref | W | r at 25 C |
|---|---|---|---|---|---|---|---|
| | 0.124 ohm/sq | 0.0195 um | 3.179e-3 /C | 3.094e-7 /C^2 | 30 C | 0.14 um | **1.20822 ohm/um** (362.47 ohm for 300 um) |

The narrowing `dw` is per side, as ngspice applies it (W - 2 dw; checked: its `show` of the device
gives exactly rsh L / (W - 2 dw)). R is diagonal: no mutual resistance (R_ij = 0).

**Check** (`wire.rcheck.ngspice_r`, deck `bus_res_m1.sp`): ngspice runs the kit's own
`sky130_fd_pr__res_generic_m1` with W = 0.14, L = 300 (um: the kit sets `.option scale=1.0u`) at
the corner temperature; R = 1 V / I at 1 V DC. Measured 365.98 ohm, **+0.97 %** from the formula.
Bound 2 % (a factor of 2 is 100 % / 50 %). The 0.97 % is ngspice's, not the formula's: ngspice 45
warns `unrecognized parameter (tref) - ignored` on this model line and takes TNOM = 27 C as the
reference, so at 25 C its factor is 1 - 2 tc1 + 4 tc2 = 0.99364 against the model's
1 - 5 tc1 + 25 tc2 = 0.98411 (ratio 1.0097). The model's tref is used here because it is what the
kit states.

## L

Partial self and mutual inductance of straight parallel bars of rectangular cross-section, length
= bus length (300 um), pitch = width + spacing:

- **Formula** (`inductance.bar_mutual`, `partial_matrix`): the exact closed form for two parallel
  rectangular bars of C. Hoer and C. Love, "Exact inductance equations for rectangular conductors
  with applications to more complicated geometries", J. Res. NBS 69C(2), 1965, eq. (14) (a signed
  4 x 4 x 4 sum of one function of the corner offsets); the same closed form underlies the partial
  inductances of A. E. Ruehli, "Inductance calculations in a complex integrated circuit
  environment", IBM J. Res. Dev. 16(5), 1972. Self inductance is the bar against itself. The sum
  cancels about 12 of 16 digits for these proportions, so it is evaluated in numpy's extended
  precision (checked against 50-digit arithmetic while developing: 3e-9 relative; plain float64
  is off by up to 1.6e-5).
- **Second formula, coded apart** (`inductance.gmd_matrix`): F. W. Grover, *Inductance
  Calculations* (1946), the exact mutual inductance of two parallel filaments of equal length,
  `M = (mu0 l / 2 pi) (asinh(l/d) - sqrt(1 + d^2/l^2) + d/l)`, taken at the geometric mean
  distance d of the two cross-sections (Gauss-Legendre quadrature, order 24, of ln r over both
  rectangles), and for the self term at Grover's GMD of a rectangle with itself, 0.2235 (w + t).

| pH/um | line 1 | line 2 | line 3 | line 4 |
|---|---|---|---|---|
| line 1 | 1.52169 | 1.31613 | 1.19056 | 1.11245 |
| line 2 | 1.31613 | 1.52169 | 1.31613 | 1.19056 |
| line 3 | 1.19056 | 1.31613 | 1.52169 | 1.31613 |
| line 4 | 1.11245 | 1.19056 | 1.31613 | 1.52169 |

**Check**: worst entry **0.0071 %** from the second formula (`wire.model.check_l`); bound
1 %.

Coupling coefficients K_ij = L_ij / sqrt(L_ii L_jj): 0.8649 (neighbour), 0.7824, 0.7311; the K
matrix is positive definite (eigenvalues 0.096, 0.149, 0.308, 3.447), checked every time a deck is
written (`wrtp.netlist.mutual_k`; a K12 of 1.001 is refused, tested).

## C

From the layout: `partivolt.layout.signoff.extract` of the drawn bus (Magic, plain metal),
ground (N,) and coupling (N, N) in fF/um; `WireModel.from_caps` forms the Maxwell matrix
(diagonal = ground + all couplings, off-diagonal = - coupling).

| fF/um | ground | coupling to each neighbour | total (Maxwell diagonal) |
|---|---|---|---|
| outer lines 1, 4 | 0.046078 | 0.112821 | 0.158899 |
| inner lines 2, 3 | 0.00736917 | 0.112821 | 0.233011 |

Magic couples a line only to its nearest neighbour (TOOLS.md), so lines 1-3 and 1-4 have none.

**Check** against the kit's own RC rules, `libs.tech/openlane/rules.openrcx.sky130A.<rc>.calibre`,
read at run time (`wire.capacitance`). The rules number routing layers as the tech LEF lists them
(li1 = 1, met1 = 2, read from the LEF, not typed); each `DIST` row is `dist cc fringe res`: for
one wire edge whose nearest same-layer neighbour is `dist` um away, the coupling to it (cc) and
that side's capacitance to ground (fringe), in pF/um. Rows used, table `Metal 2 OVER 0` (met1
over the substrate, width 0.14):

| row | dist (um) | cc (pF/um) | fringe (pF/um) | used for |
|---|---|---|---|---|
| 1 | 0.14 | 1.05491e-4 | 9.52417e-6 | an edge with a neighbour at minimum spacing (exact row; linear interpolation between rows otherwise, no extrapolation below the first) |
| 12 | 1.68 | 0 | 4.66363e-5 | an edge with no neighbour (the row without coupling) |

A line's total is its two edges' fringe plus cc per neighbour: outer 0.16165, inner 0.23003 fF/um;
coupling 0.105491 fF/um. Extracted / rules: totals **0.983** (outer) and **1.013** (inner),
coupling **1.069**; worst 6.95 %. Bound 15 % on each total and each neighbour coupling (a factor
of 2 on all caps, or on the coupling alone, fails; tested).

The split of an inner line's small ground capacitance is not compared: Magic gives 0.0074 fF/um,
the rules 2 x 0.0095 = 0.019 fF/um (Magic's sidewall coupling shields more of the fringe); the
totals, which set the delays, agree to 1.3 %.

## The bus deck

`decks/bus_full.sp` with the fragments `bus_ends.sp` (input ramp, INV_X1 driver, INV_X1 receiver,
load), `bus_section.sp` (R, L of a section), `bus_ground_cap.sp`, `bus_coupling_cap.sp`,
`bus_mutual.sp` (K), rendered by `partivolt.wrtp.netlist.full_deck`:

- each line: `spec.bus.segments` (10) uniform **pi** sections of dx = length / segments; section s
  is R = r dx then L = L_ii dx from node s-1 to node s; node capacitance to ground and to each other
  line is the section's C dx times 1/2 at the two end nodes and 1 at inner nodes (as the SPEF
  writer's pi sections);
- the inductors of section s of every pair of lines coupled by K_ij;
- INV_X1 (tests/cases/INV_X1.sp) drivers at node 0, fed by ideal ramps whose 20-80 % time (the
  kit Liberty header's slew thresholds and `slew_derate_from_library`) is `spec.sdc.input_transition`
  (50 ps, so 83.3 ps 0-100 %); INV_X1 receivers at node `segments`, each loaded by
  `spec.sdc.output_load` (5 fF, the SDC's load on the path's outputs);
- VDD = corner.vdd, `.temp` corner.temperature, the kit's section written out by
  `Kit.write_section`, `method=trap`, largest step 2 ps.

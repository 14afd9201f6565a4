# The bus wire model

The per-unit-length (p.u.l.) R, L and C of the N-line bus at a named corner, each from the kit or
the layout at run time, each checked against an independent source with a bound that a factor of 2
fails, and the SPICE deck of the bus built from them. Code: `src/partivolt/wire/` (`model.build`,
`resistance`, `inductance`, `capacitance`, `openrcx`, `geometry`, `rcheck`, `case`);
`src/partivolt/layout/signoff.py` (`extract`, `extract_rc`); decks `src/partivolt/decks/bus_*.sp`;
DEF and OpenROAD Tcl `src/partivolt/wire/templates/`; tests `tests/test_wire.py`,
`tests/test_rc_corners.py`.

```python
from partivolt.layout.signoff import signoff
from partivolt.wire import case, model
signed = signoff(kit, spec, workdir, rc_corners=[corner.rc_corner])  # DRC, LVS once; C per RC corner
wm = model.build(kit, spec, corner, signed["caps"][corner.rc_corner]) # -> WireModel (SI per um)
wm, caps, sources = case.fresh_model(kit, spec, corner, workdir)      # draw, extract at the RC corner, build
case.write_case_files(kit, spec, corner, workdir)                     # refresh the corner's bus case
```

`model.build` refuses capacitance of another RC corner than the one the spec pairs with the corner
(a `_max` SPEF with nominal C cannot come back). The committed bus case of each corner is
`tests/cases/bus4_met1_<corner>.toml` (the matrices) and `tests/cases/bus4_met1_<corner>.sp` (the
fully coupled deck, pattern `single`). A test rebuilds each from a fresh drawing and extraction and
fails if one is stale. The decks take their window and step from `wrtp.patterns.stimulus`: when that
changes, rerun `write_case_files` for every corner.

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

The parameters file follows the RC corner (min -> `parameters_res_low`, nom -> `_nom`, max ->
`_high`: `kit_resistor(kit, section, layer, rc_corner)`), so R at the max corner is 53 % above
nominal and at min 32 % below, before R(T).

**Check**: R(T) against the kit's own `sky130_fd_pr__res_generic_m1` run by ngspice at -40, 25, 100
and 125 C and at every corner's temperature and RC corner, one process a check (deck
`bus_res_m1.sp`), held to **0.1 %**. ngspice ignores the card's `tref = 30` and would use its TNOM
of 27 C (1.2 % off at -40 C); the check deck sets `.options tnom` to the card's tref, which is the
kit's intent (its ngspice-specific model file writes the same device with `tnom = 30.0`). Measured:
model and ngspice agree to 1e-13. Planted tc faults (dropped, x 1.5, x 1000) fail by 28 %, 14 % and
2.8e4 % at -40 C. Everything about R(T): docs/metal-r.md.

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

Two extractions of the same drawn bus (plain metal, minimum width and spacing, 300 um) for each RC
corner, both run once a session:

- **Magic** (`layout.signoff.extract`, `layout/extract.tcl`) in one of the tech file's extraction
  styles, `style ngspice variants (),(orig),(si),(hrhc),(lrhc),(hrlc),(lrlc)` (read from the tech
  file by `signoff.magic_styles`), selected with `extract style ngspice(hrhc)` etc. Magic answers an
  unknown style by keeping its current one, silently, and `[extract style]` returns nothing in
  batch: the style that ran is read from the `.ext` header (`style ngspice(hrhc)`) and must be the
  one asked for (a test asks for `ngspice(nokit)` and is refused).
- **OpenRCX** (`wire.openrcx`, OpenROAD 26Q2): the bus written as a DEF from
  `wire/templates/bus.def` (`bus_pin.def`, `bus_net.def`: each line a `ROUTED met1` path at its
  drawn centre line with extension 0, a pin at each end), `read_lef` of the kit's
  `sky130_fd_sc_hd__<rc>.tlef`, `read_def`, `extract_parasitics -ext_model_file
  rules.openrcx.sky130A.<rc>.calibre -coupling_threshold 0`, `write_spef` (`templates/rcx.tcl`,
  0.2 s). The threshold flag is the one that keeps every coupling: the tool logs `Coupling
  threshhold is 0.0000 fF` with it and `0.1000 fF` without; the log is read and a run fails unless
  it says 0, and on any `[ERROR]`/`[WARNING]` line (none is known to be harmless; a test routes
  line 4 on met2, OpenROAD exits 0 with `[WARNING RCX-0114]`, the gate refuses it). From the SPEF:
  ground C of a line = its 2-field `*CAP` entries (half at each end node), coupling = its 3-node
  entries; each D_NET's total must be their sum. OpenRCX's values are exactly its rules rows at
  0.14 um over exactly 300 um (to 1e-4, tested; a default DEF extension would add 0.05 %).
  OpenRCX's R (its own table, 39 % above the kit's sheet resistance) is not used.

### Every Magic style and OpenRCX rules file at minimum pitch (fF/um, 4-line bus)

| extraction | ground outer | ground inner | coupling (each neighbour) | total outer | total inner |
|---|---|---|---|---|---|
| Magic ngspice() (nominal) | 0.04608 | 0.00737 | 0.11282 | 0.15890 | 0.23301 |
| Magic ngspice(orig) | 0.04608 | 0.00737 | 0.11282 | 0.15890 | 0.23301 |
| Magic ngspice(si) | 0.04608 | 0.00737 | 0.11282 | 0.15890 | 0.23301 |
| Magic ngspice(hrhc) | 0.05778 | 0.01133 | 0.13429 | 0.19206 | 0.27991 |
| Magic ngspice(lrhc) | 0.05778 | 0.01133 | 0.13429 | 0.19206 | 0.27991 |
| Magic ngspice(hrlc) | 0.03851 | 0.00534 | 0.12714 | 0.16565 | 0.25962 |
| Magic ngspice(lrlc) | 0.03851 | 0.00534 | 0.12714 | 0.16565 | 0.25962 |
| OpenRCX min rules | 0.05215 | 0.01759 | 0.09126 | 0.14341 | 0.20011 |
| OpenRCX nom rules | 0.05616 | 0.01905 | 0.10549 | 0.16165 | 0.23003 |
| OpenRCX max rules | 0.05903 | 0.02022 | 0.09880 | 0.15784 | 0.21783 |
| 2-D field solve (`wire.fieldsolve`, homogeneous eps_r 3.9) | 0.03668 | 0.01505 | 0.1256 (outer pair), 0.1201 (inner) | | |

(Measured with `signoff.extract` for each of `signoff.magic_styles(kit)` and `openrcx.extract` for
each RC corner on one drawing.) The variants only change C in pairs: `hr`/`lr` change Magic's own
resistance (not used: R is the kit's) and `orig`/`si` are the nominal C. Neither tool couples a line
to the one behind its neighbour (the field solve gives 0.009 fF/um, 7 % of the nearest coupling):
a limit of both extractors, not checked by either. Neither tool's corners are monotone at
minimum pitch: Magic's low-C variants give **more** coupling than nominal (+12.7 %; their sidewall
law k / (s + offset) has a smaller offset) and more total C on every line; OpenRCX's max rules give
less coupling than nominal (-6.3 %) and less total C on every line.

### Which ground C: OpenRCX's

The ground C sets the delay when the neighbours switch the same way (no current flows in the
coupling): the wire's own term is r c_g L^2 / 2. Magic's inner ground C is 0.00737 fF/um against
OpenRCX's 0.01905: that term would come out **61 % low** with Magic's value. Magic keeps
(2/pi) atan(m s) of a side's fringe next to a neighbour at spacing s (4.6 % at 0.14 um); the 2-D
field solve of the same cross-section (`wire.fieldsolve`, docs/field-solve.md) sides with OpenRCX.
Each line's ground C relative to an isolated line's (a ratio the unknown permittivity drops out of):

| | outer / isolated | inner / isolated | inner / outer |
|---|---|---|---|
| Magic ngspice() | | | 0.160 |
| OpenRCX nom | 0.602 | 0.204 | 0.339 |
| 2-D field solve | 0.517 | 0.212 | 0.410 |

So the wire model takes each line's **ground C from OpenRCX** (the rules of the corner's RC corner)
and the **coupling from Magic** (the style chosen for the RC corner), `capacitance.RcCaps`.

### The checks (each component of every line on its own; none shares what it checks)

- **Coupling** (Magic's) against OpenRCX's extraction of the same RC corner, every pair either
  couples: `wire.c.<rc>.line<k>-<j>.coupling`.
- **Ground** (OpenRCX's) against the 2-D field solve, which has no permittivity from the kit (the
  kit ships none: docs/field-solve.md) and so is compared as a ratio: (g_k / g_iso)_OpenRCX against
  (g_k / g_iso)_field, g_iso the isolated line's ground C of the same source (OpenRCX: both sides'
  no-neighbour fringe of the rules; field solve: one line alone): `wire.c.<rc>.line<k>.ground`.
  The absolute scale of the ground C is therefore not checked independently.

Bound **10 %** (`acceptance.EXTRACTED_C_REL`, the specification's); x2 and x0.5 of every component, at every RC
corner, are caught (planted in the extraction, through `model.check_c`), and x(1 +- 0.1 (1 +- 1e-3))
on each side of the bound. Measured:

| RC corner | component | model | reference | error | |
|---|---|---|---|---|---|
| nom | coupling, each pair | 0.11282 (Magic ngspice()) | 0.10549 (OpenRCX nom) | +6.9 % | met |
| nom | ground, lines 2, 3 | 0.2042 of isolated | 0.2123 | -3.8 % | met |
| nom | ground, lines 1, 4 | 0.6021 of isolated | 0.5172 | +16.4 % | **unmet** |
| max | coupling, each pair | 0.13429 (Magic ngspice(hrhc)) | 0.09880 (OpenRCX max) | +35.9 % | **unmet** |
| max | ground, lines 2, 3 | 0.2066 | 0.2123 | -2.7 % | met |
| max | ground, lines 1, 4 | 0.6033 | 0.5172 | +16.6 % | **unmet** |
| min | coupling, each pair | 0.11282 (Magic ngspice()) | 0.09126 (OpenRCX min) | +23.6 % | **unmet** |
| min | ground, lines 2, 3 | 0.2029 | 0.2123 | -4.4 % | met |
| min | ground, lines 1, 4 | 0.6015 | 0.5172 | +16.3 % | **unmet** |

The outer lines' ground: OpenRCX gives the free side of an outer line the full no-neighbour fringe;
the field solve says the neighbour on the other side takes part of it too (16 % of the ratio). The
min and max couplings: the two tools' RC corners move the coupling in opposite directions (above),
so no Magic style lies within 10 % of OpenRCX's min or max coupling (the nearest, ngspice(), is
+14 % from OpenRCX max). These twelve figures are on the unmet list with their values; no bound was
widened.

### RC corners for sign-off

Each RC corner is defined by what the analysis sees: **max** (setup) has the larger total C and R
on every line, **min** (hold) the smaller; a test holds each line's total C and R of max to >=
nominal and of min to <= (`capacitance.worse_than_nominal`, figures
`wire.rc_corner.<rc>.line<k>.total_c` / `.r`), and catches Magic's plain lrlc taken as min (inner
lines 0.2596 > 0.2447 fF/um), OpenRCX's plain max taken as max (every line below nominal) and a
value a hair past nominal. Chosen by the measurements above (`capacitance.MAGIC_STYLE`):

| RC corner | ground C | coupling | R (kit) | total outer | total inner | R at 25 C |
|---|---|---|---|---|---|---|
| min | OpenRCX min rules | Magic ngspice() | parameters_res_low (rsh 0.105) | 0.16497 (-2.4 %) | 0.24323 (-0.6 %) | 0.82009 ohm/um (-32.1 %) |
| nom | OpenRCX nom rules | Magic ngspice() | parameters_res_nom (rsh 0.124) | 0.16898 | 0.24469 | 1.20822 ohm/um |
| max | OpenRCX max rules | Magic ngspice(hrhc) | parameters_res_high (rsh 0.143) | 0.19332 (+14.4 %) | 0.28880 (+18.0 %) | 1.85169 ohm/um (+53.3 %) |

Max takes Magic's high-C style, the largest coupling and total of every style on every line.
Min cannot take Magic's low-C styles (more C than nominal): it keeps the nominal coupling, and its
C is lower only by OpenRCX's min ground; its coupling stays 23.6 % above OpenRCX's min (unmet,
above), so the min (hold) analysis is less optimistic than OpenRCX's min rules would make it. R
follows the kit's own pairing (`ll`/`tt`/`hh` sections: `parameters_res_low/nom/high`,
`wire.resistance.kit_resistor(..., rc_corner=)`): R's order does not depend on temperature (same
tc1, tc2), so the R figures are taken at the default corner's 25 C.

### The SPEF of each corner

`views.speccheck.spef_capacitance_mismatches` reads the SPEF that `validate.path.write_views`
writes for a corner (`bus_path_<corner>_<rc>.spef`) apart from the writer: its name and its header
line (`// corner ... rc_corner ...`) must carry the corner and the RC corner the spec pairs, and
each line's ground C (its nodes' 2-field entries summed) and its coupling to every other line
(its D_NET's 3-field entries summed) must equal the corner's wire model times the length within
**0.1 %** (`acceptance.SPEF_C_REL`; every C scaled by 1 +- 0.99 x 0.1 % passes, by 1 +- 1.01 x 0.1 %
fails on every line: `views.spef.c.bound.*`). Tested at every corner, with the same corner's SPEF
written with another RC corner's C caught, and a file renamed and re-headed for another RC corner caught.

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

# Metal R with temperature and per RC corner

The bus's p.u.l. resistance at every named corner: the kit's own metal resistor model, its
parameters taken from the file that goes with the corner's RC corner, evaluated at the corner's
temperature, and checked against ngspice's run of the same kit device to 0.1 %. Code:
`src/partivolt/wire/resistance.py` (the model), `src/partivolt/wire/rcheck.py` (the check),
deck `src/partivolt/decks/bus_res_m1.sp`; the SPEF's R: `views/speccheck.spef_r_mismatches`;
tests `tests/test_metal_r.py`.

```python
from partivolt.wire.resistance import kit_resistor
from partivolt.wire import rcheck
res = kit_resistor(kit, "ss", "met1", rc_corner="max")     # WireResistor; res.files: what was read
r = res.r_per_um(0.14, -40.0)                              # ohm/um
ref = rcheck.ngspice_r_t(kit, "max", "met1", 0.14, 300.0, (-40, 25, 100, 125), workdir)  # ref.ohm[T]
```

## The formula

The kit models a metal wire as `sky130_fd_pr__res_generic_m1`
(`libs.tech/combined/continuous/models_resistors.spice`, line 116):

    .model sky130_fd_pr__res_generic_m1 r tc1 = {tc1sky130_fd_pr__res_generic_m1}
        tc2 = {tc2sky130_fd_pr__res_generic_m1} rsh = {sw_sky130_fd_pr__res_generic_m1_rs}
        dw = {"-sw_m1_dw/2-m1_dw/2"} tref = 30

so that a wire W wide (um) has, per um of length,

    r(T) = rsh / (W - 2 dw) * (1 + tc1 (T - tref) + tc2 (T - tref)^2)        ohm/um

`dw` narrows each side (ngspice's `narrow`: W - 2 dw). `tc1`, `tc2` and `m1_dw` are `.param`s of
`models_resistors.spice`; `sw_..._m1_rs` and `sw_m1_dw` come from the `parameters_res_*.spice` file.
Everything is parsed and evaluated at run time (`wire.spiceparams`).

## Parameters per RC corner

The combined library's process sections `tt`, `ss`, `ff` (and `sf`, `fs`) all include
`continuous/parameters_res_nom.spice`; its `ll` and `hh` sections include `parameters_res_low.spice`
and `parameters_res_high.spice` (with `corner_factor = 1`). `kit_resistor(kit, section, layer,
rc_corner)` reads the process section's lines and replaces its one `parameters_res_*` include by the
RC corner's (min -> low, nom -> nom, max -> high), so the section still gives everything else. The
files read are kept in `WireResistor.files`. The values (met1, W = 0.14 um):

| RC corner | files read (besides `sky130.lib.spice` and `models_resistors.spice`) | rsh ohm/sq | dw um | W - 2 dw um | tc1 1/C | tc2 1/C^2 | tref C |
|---|---|---|---|---|---|---|---|
| min | `parameters_res_low.spice` | 0.105 | 0.0070 | 0.126 | 3.179e-3 | 3.094e-7 | 30 |
| nom | `parameters_res_nom.spice` | 0.124 | 0.0195 | 0.101 | 3.179e-3 | 3.094e-7 | 30 |
| max | `parameters_res_high.spice` | 0.143 | 0.0320 | 0.076 | 3.179e-3 | 3.094e-7 | 30 |

The RC corner moves both the sheet resistance (0.124 -/+ 0.019) and the etch (`sw_m1_dw` +/- 0.025
um, on top of `m1_dw` = -0.039 um): at 0.14 um the narrowing does more than rsh, so max R is 1.53 x
nominal and min R 0.68 x. The process section does not move the metal (tt, ss and ff read the same
nominal resistor; a test checks it).

## The reference temperature: tref = 30 C, and ngspice's TNOM

The model card states `tref = 30`. ngspice 45 does not know that name: loading the card it prints
`Warning: Model issue on line 116 : unrecognized parameter (tref) - ignored`, and its resistor then
takes the circuit's TNOM, which is 27 C unless set (its log: `Doing analysis at TEMP = 25.000000 and
TNOM = 27.000000`). ngspice's own name for the parameter is the resistor model's `tnom`
("parameter measurement temperature" in its model parameter table).

**Decision: the kit's intent is 30 C.** Evidence from the kit's own files:

- the card itself says `tref = 30`, as do every metal, diffusion and contact resistor card of the
  file (`tref = 25` only on its two RDL cards): a name HSPICE-style resistor models
  use for the reference temperature of tc1/tc2;
- the kit's older ngspice-specific library writes the same device with ngspice's name and the same
  value: `libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice` line 137,
  `.model sky130_fd_pr__res_generic_m1 r tc1r = ... rsh = {rm1} dw = ... tnom = 30.0`;
- the transistor cards of the same library were extracted at 30 C: `continuous/models_fet.spice`
  states `tnom = 30` 373 times and no other tnom, and its `sky130_fd_pr__nfet_20v0_iso` writes its
  temperature laws as `(temper-30)`;
- the same `models_resistors.spice` uses `tnom = 25` on two poly cards (lines 195, 197), i.e. where
  the authors meant ngspice's name they wrote it; `tref` on the metal cards is the translation gap,
  not a different intent.

The 3 C difference is not small against the 0.1 % bound: left unaccounted, the model (tref 30 C)
against ngspice at TNOM 27 C is off by **1.194 % at -40 C, 0.959 % at 25 C, 0.784 % at 100 C,
0.739 % at 125 C** (test `wire.r_t.tnom_unaccounted`, which must fail the bound, and does).

**How the check accounts for it.** The check deck sets ngspice's reference temperature to the
kit's: `.options tnom=<tref>`, stated in the deck header, where `<tref>` is read by
`rcheck.card_tref` with a regular expression from the `.model` card in the files the written
section includes (not through `wire.spiceparams`, which the model uses). The run's log is then a
gate: every `Doing analysis at TEMP = T and TNOM = X` line must show the asked TNOM at each asked
temperature, or the run is an error naming the deck. This keeps the reference independent:
ngspice evaluates rsh, dw, tc1 and tc2 from the card itself and applies its own temperature law;
the other choice (computing ngspice's expected value with 27 C in Python) would have put the
model's formula on both sides of the comparison. A second figure shows the accounting is the whole
story: ngspice run at its default TNOM of 27 C agrees with the formula taken at tref = 27 C to
1e-13 (relative) at all four temperatures (`wire.r_t.tnom27.*`).

## The check

`rcheck.ngspice_r_t` runs the kit's `sky130_fd_pr__res_generic_m1` (W = 0.14, L = 300 um; the kit
sets `.option scale=1.0u`) in the kit's own section of the RC corner (`ll` / `tt` / `hh`, written out
by `Kit.write_section`, not the model's swap of includes), all temperatures in one process (a
`.control` loop of `option temp=$t` and `op`), R = 1 V over the source current, printed with 12
digits. One process an RC corner: three processes of 0.2 s for the whole table.

The model side is the pipeline: `rcheck.pipeline_r` builds the wire model (`wire.model.build`) at
each temperature and takes `model.r * length`; the SPEF side writes the SPEF from that model and
sums each bus net's `*RES` (`views.speccheck.spef_r_totals`). Bound: `acceptance.RT_REL` = 0.1 %
relative at every temperature (`|r_model / r_ngspice - 1|`, comparator `rcheck.within`); a test pins
it to 0.001 and shows R x 1.000999 / 0.999001 passing and R x 1.001001 / 0.998999 failing; the
SPEF's comparator (`speccheck.spef_r_mismatches`, same bound) is shown the same way on written SPEFs
at R x 1.00099 / 0.99901 (pass) and 1.00101 / 0.99899 (fail on every net): a step of 1 % of the
bound there, because the SPEF's 6-digit numbers move a net's total by up to 1.4e-6.

R of a 0.14 x 300 um met1 wire, ohm (formula = `WireResistor.r_per_um` x 300; ngspice = the kit's
device at TNOM = 30 C); figure ids `wire.r_t.<rc>.<T>`:

| RC corner | T C | formula | ngspice | relative error |
|---|---|---|---|---|
| min | -40 | 194.7465 | 194.7465 | < 1e-15 |
| min | 25 | 246.0282 | 246.0282 | < 1e-15 |
| min | 100 | 306.0115 | 306.0115 | < 1e-15 |
| min | 125 | 326.1993 | 326.1993 | < 1e-15 |
| nom | -40 | 286.9137 | 286.9137 | 1.6e-13 |
| nom | 25 | 362.4653 | 362.4653 | 1.2e-13 |
| nom | 100 | 450.8368 | 450.8368 | 7.7e-14 |
| nom | 125 | 480.5788 | 480.5788 | 8.7e-14 |
| max | -40 | 439.7171 | 439.7171 | 9.5e-14 |
| max | 25 | 555.5057 | 555.5057 | 8.5e-14 |
| max | 100 | 690.9418 | 690.9418 | 3.1e-14 |
| max | 125 | 736.5238 | 736.5238 | 3.6e-14 |

(ngspice prints 12 digits; the agreement is to that precision.) For comparison, ngspice at its
default TNOM 27 C: 290.3795 / 365.9755 / 454.3983 / 484.1574 ohm at -40 / 25 / 100 / 125 C (nom).

At each named corner (its temperature and the RC corner the spec pairs with it); figures
`wire.r_t.corner.<corner>` (the model) and `views.spef.r.<corner>` (each of the 4 bus nets' total R
in the SPEF, written at 6 digits, against ngspice):

| corner | T C | RC corner | model (formula) | ngspice | SPEF, each net |
|---|---|---|---|---|---|
| tt_025C_1v80 | 25 | nom | 362.4653 | 362.4653 | 362.465 |
| tt_100C_1v80 | 100 | nom | 450.8368 | 450.8368 | 450.837 |
| ss_n40C_1v60 | -40 | max | 439.7171 | 439.7171 | 439.717 |
| ss_100C_1v60 | 100 | max | 690.9418 | 690.9418 | 690.942 |
| ff_n40C_1v95 | -40 | min | 194.7465 | 194.7465 | 194.747 |
| ff_100C_1v95 | 100 | min | 306.0115 | 306.0115 | 306.012 |

A SPEF written from a model at the wrong temperature or with the wrong RC corner's R fails the SPEF
figure on every bus net (tests `views.spef.r.<corner>.*`): at another corner's temperature by 21 to
36 %; at the corner's temperature + 1 C by 0.26 to 0.40 %; with another RC corner's R by 35 to 53 %.

## Planted faults

Planted where they would arise, each a patch applied to a copy of the code (tests/faults/: `tc_x1000`
and `tc_x1_5`, `wire.resistance.kit_resistor` returns tc1 and tc2 scaled; `tc_dropped`,
`WireResistor.r_per_um` without its temperature terms), run there in a fresh process through the
pipeline (model.build at each of -40, 25, 100, 125 C at the nominal corner, then the SPEF written
from it and read back) and judged by the R(T) figure against ngspice's run of the kit's resistor in
the same copy (nom, TNOM 30 C); an unpatched copy gives the clean case. Ids `fault.<name>.wire.r_t.nom.<worst
temperature>` (the clean case `wire.r_t.fault.none`), as every planted fault is recorded:

| fault | -40 C | 25 C | 100 C | 125 C | caught by | the old check (25 C only, 2 %) |
|---|---|---|---|---|---|---|
| none (clean) | 1.1e-4 % | 7.9e-5 % | 5.2e-5 % | 3.7e-5 % | passes | passes |
| tc1 = tc2 = 0 | 28.4 % | 1.61 % | 18.3 % | 23.4 % | 28.4 % at -40 C | 1.61 % vs ngspice at TNOM 30; 0.64 % vs its former TNOM-27 reference: passed |
| tc x 1.5 | 14.2 % | 0.81 % | 9.15 % | 11.7 % | 14.2 % at -40 C | 0.81 % (TNOM 30); 1.76 % (TNOM 27): passed |
| tc x 1000 | 2.8e4 % | 1.6e3 % | 1.8e4 % | 2.3e4 % | 2.8e4 % at -40 C (R = -81035 ohm) | failed |

The clean pipeline's residue (1e-4 %) is the SPEF's 6-digit rounding. The old check looked at one
temperature, the corner's, where the tc error is smallest (25 C is 5 C from tref); the faults show
at the far temperatures. With tc x 1000 the model's R goes negative at -40 C: the wire model takes
it (nothing upstream rejects R <= 0); the R(T) figure is what catches it.

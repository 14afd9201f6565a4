# Bus case: 4 lines of met1, 300 um, p.u.l. matrices at corner ff_n40C_1v95.
# Written by partivolt.wire.case.write from partivolt.wire.model.build; docs/wire-model.md.

[bus]
layer = "met1"
lines = 4
length = 300            # um
segments = 10
corner = "ff_n40C_1v95"
rc_corner = "min"
temperature = -40        # C, of r

[sources]
r = "sky130_fd_pr__res_generic_m1 of the kit (sky130.lib.spice, parameters_res_low.spice, models_resistors.spice): rsh 0.105 ohm/sq, dw 0.007 um, tc1 0.003179, tc2 3.094e-07, tref 30 C; W 0.14 um (Magic tech met1.1); RC corner min"
l = "Hoer-Love exact partial inductance of 0.14 x 0.35 um bars (THICKNESS of sky130_fd_sc_hd__min.tlef), pitch 0.28 um, length 300 um"
c = "RC corner min: ground from OpenRCX rules.openrcx.sky130A.min.calibre, coupling from Magic ngspice() (partivolt.layout.signoff.extract_rc), both of the drawn bus, plain metal"

[r]
ohm_per_um = [0.649155, 0.649155, 0.649155, 0.649155]

[l]                      # partial inductance, self on the diagonal
ph_per_um = [
  [1.52169, 1.31613, 1.19056, 1.11245],
  [1.31613, 1.52169, 1.31613, 1.19056],
  [1.19056, 1.31613, 1.52169, 1.31613],
  [1.11245, 1.19056, 1.31613, 1.52169],
]

[c]
ground_ff_per_um = [0.0521515, 0.0175941, 0.0175941, 0.0521515]
coupling_ff_per_um = [
  [0, 0.112821, 0, 0],
  [0.112821, 0, 0.112821, 0],
  [0, 0.112821, 0, 0.112821],
  [0, 0, 0.112821, 0],
]

# Bus case: 4 lines of met1, 300 um, p.u.l. matrices at corner ss_100C_1v60.
# Written by partivolt.wire.case.write from partivolt.wire.model.build; docs/wire-model.md.

[bus]
layer = "met1"
lines = 4
length = 300            # um
segments = 10
corner = "ss_100C_1v60"
rc_corner = "max"
temperature = 100        # C, of r

[sources]
r = "sky130_fd_pr__res_generic_m1 of the kit (sky130.lib.spice, parameters_res_high.spice, models_resistors.spice): rsh 0.143 ohm/sq, dw 0.032 um, tc1 0.003179, tc2 3.094e-07, tref 30 C; W 0.14 um (Magic tech met1.1); RC corner max"
l = "Hoer-Love exact partial inductance of 0.14 x 0.35 um bars (THICKNESS of sky130_fd_sc_hd__max.tlef), pitch 0.28 um, length 300 um"
c = "RC corner max: ground from OpenRCX rules.openrcx.sky130A.max.calibre, coupling from Magic ngspice(hrhc) (partivolt.layout.signoff.extract_rc), both of the drawn bus, plain metal"

[r]
ohm_per_um = [2.30314, 2.30314, 2.30314, 2.30314]

[l]                      # partial inductance, self on the diagonal
ph_per_um = [
  [1.52169, 1.31613, 1.19056, 1.11245],
  [1.31613, 1.52169, 1.31613, 1.19056],
  [1.19056, 1.31613, 1.52169, 1.31613],
  [1.11245, 1.19056, 1.31613, 1.52169],
]

[c]
ground_ff_per_um = [0.0590324, 0.020222, 0.020222, 0.0590324]
coupling_ff_per_um = [
  [0, 0.134286, 0, 0],
  [0.134286, 0, 0.134286, 0],
  [0, 0.134286, 0, 0.134286],
  [0, 0, 0.134286, 0],
]

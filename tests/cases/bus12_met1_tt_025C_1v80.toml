# Bus case: 12 lines of met1, 300 um, p.u.l. matrices at corner tt_025C_1v80.
# Written by partivolt.wire.case.write from partivolt.wire.model.build; docs/wire-model.md.

[bus]
layer = "met1"
lines = 12
length = 300            # um
segments = 10
corner = "tt_025C_1v80"
rc_corner = "nom"
temperature = 25        # C, of r

[sources]
r = "sky130_fd_pr__res_generic_m1 of the kit (sky130.lib.spice, parameters_res_nom.spice, models_resistors.spice): rsh 0.124 ohm/sq, dw 0.0195 um, tc1 0.003179, tc2 3.094e-07, tref 30 C; W 0.14 um (Magic tech met1.1); RC corner nom"
l = "Hoer-Love exact partial inductance of 0.14 x 0.35 um bars (THICKNESS of sky130_fd_sc_hd__nom.tlef), pitch 0.28 um, length 300 um"
c = "RC corner nom: ground from OpenRCX rules.openrcx.sky130A.nom.calibre, coupling from Magic ngspice() (partivolt.layout.signoff.extract_rc), both of the drawn bus, plain metal"

[r]
ohm_per_um = [1.20822, 1.20822, 1.20822, 1.20822, 1.20822, 1.20822, 1.20822, 1.20822, 1.20822, 1.20822, 1.20822, 1.20822]

[l]                      # partial inductance, self on the diagonal
ph_per_um = [
  [1.52169, 1.31613, 1.19056, 1.11245, 1.05612, 1.01216, 0.976146, 0.945661, 0.919244, 0.895944, 0.875109, 0.85627],
  [1.31613, 1.52169, 1.31613, 1.19056, 1.11245, 1.05612, 1.01216, 0.976146, 0.945661, 0.919244, 0.895944, 0.875109],
  [1.19056, 1.31613, 1.52169, 1.31613, 1.19056, 1.11245, 1.05612, 1.01216, 0.976146, 0.945661, 0.919244, 0.895944],
  [1.11245, 1.19056, 1.31613, 1.52169, 1.31613, 1.19056, 1.11245, 1.05612, 1.01216, 0.976146, 0.945661, 0.919244],
  [1.05612, 1.11245, 1.19056, 1.31613, 1.52169, 1.31613, 1.19056, 1.11245, 1.05612, 1.01216, 0.976146, 0.945661],
  [1.01216, 1.05612, 1.11245, 1.19056, 1.31613, 1.52169, 1.31613, 1.19056, 1.11245, 1.05612, 1.01216, 0.976146],
  [0.976146, 1.01216, 1.05612, 1.11245, 1.19056, 1.31613, 1.52169, 1.31613, 1.19056, 1.11245, 1.05612, 1.01216],
  [0.945661, 0.976146, 1.01216, 1.05612, 1.11245, 1.19056, 1.31613, 1.52169, 1.31613, 1.19056, 1.11245, 1.05612],
  [0.919244, 0.945661, 0.976146, 1.01216, 1.05612, 1.11245, 1.19056, 1.31613, 1.52169, 1.31613, 1.19056, 1.11245],
  [0.895944, 0.919244, 0.945661, 0.976146, 1.01216, 1.05612, 1.11245, 1.19056, 1.31613, 1.52169, 1.31613, 1.19056],
  [0.875109, 0.895944, 0.919244, 0.945661, 0.976146, 1.01216, 1.05612, 1.11245, 1.19056, 1.31613, 1.52169, 1.31613],
  [0.85627, 0.875109, 0.895944, 0.919244, 0.945661, 0.976146, 1.01216, 1.05612, 1.11245, 1.19056, 1.31613, 1.52169],
]

[c]
ground_ff_per_um = [0.0561605, 0.0190483, 0.0190483, 0.0190483, 0.0190483, 0.0190483, 0.0190483, 0.0190483, 0.0190483, 0.0190483, 0.0190483, 0.0561605]
coupling_ff_per_um = [
  [0, 0.112821, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0],
  [0.112821, 0, 0.112821, 0, 0, 0, 0, 0, 0, 0, 0, 0],
  [0, 0.112821, 0, 0.112821, 0, 0, 0, 0, 0, 0, 0, 0],
  [0, 0, 0.112821, 0, 0.112821, 0, 0, 0, 0, 0, 0, 0],
  [0, 0, 0, 0.112821, 0, 0.112821, 0, 0, 0, 0, 0, 0],
  [0, 0, 0, 0, 0.112821, 0, 0.112821, 0, 0, 0, 0, 0],
  [0, 0, 0, 0, 0, 0.112821, 0, 0.112821, 0, 0, 0, 0],
  [0, 0, 0, 0, 0, 0, 0.112821, 0, 0.112821, 0, 0, 0],
  [0, 0, 0, 0, 0, 0, 0, 0.112821, 0, 0.112821, 0, 0],
  [0, 0, 0, 0, 0, 0, 0, 0, 0.112821, 0, 0.112821, 0],
  [0, 0, 0, 0, 0, 0, 0, 0, 0, 0.112821, 0, 0.112821],
  [0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0.112821, 0],
]

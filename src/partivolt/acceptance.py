"""Every acceptance bound of Partivolt, once: what a figure must meet to pass its gate.

The specification's bounds come first, each at the specification's value; tests/test_acceptance.py
writes the specification's figures down on its own and compares each constant here with them, so that
widening one fails CI. The project-set bounds follow: each is tighter than the specification's figures
(at most twice one of its kind, where one exists), with the measured reason it is what it is.

Relative bounds are fractions (0.05 is 5 %): a figure passes at |model / reference - 1| <= bound.
Method settings (settle tolerances, the WR-TP stop tolerance and sweep limit, mesh and step sizes)
are not here: they say how a run is made, not what its result must meet.
"""

# --- the specification's bounds ---------------------------------------------------------------------

# delay and slew, Liberty (OpenSTA) vs ngspice at held-out points and WR-TP vs the full run: specification, 5 % ...
TIMING_REL = 0.05
# ... or 2 ps, the larger (below 40 ps, where 5 % is under 2 ps): specification
TIMING_ABS_PS = 2.0
# WR-TP glitch peak of a quiet line vs the full run, a fraction of VDD: specification, 2 % of VDD
GLITCH_VDD = 0.02
# OpenSTA path delay (max and min) vs the path simulated at transistor level: specification, 10 %
PATH_REL = 0.10
# median |error| of our tables vs the kit's (plain netlists, no layout parasitics): specification, 25 %
KIT_MEDIAN_REL = 0.25
# each extracted C component vs its independent reference (and field-solve ratio vs the rules): specification, 10 %
EXTRACTED_C_REL = 0.10
# Liberty pin capacitance vs the second method (AC small signal over the swing): specification, 10 %
PIN_CAP_REL = 0.10
# the (V, T) sweep deck's delay and slew vs the direct-run deck at a grid point: issue 7, 0.5 %
SWEEP_MEASURE_REL = 0.005

# two-level WR-TP: sweeps to a 1 mV change, N = 4 and 12, both patterns: issue 8, at most 6
TWO_LEVEL_SWEEPS = 6
# two-level WR-TP's whole relaxation against the full run, wall time (scripts/bench_wrtp.py): issue 8,
# faster from N = 24 lines, at least 10 x faster at N = 48
TWO_LEVEL_SPEEDUP = {24: 1.0, 48: 10.0}
# a wire's Foster network, step response against the one from its tabulated Z(f), of the final value:
# issue 11, 5 %
FD_STEP_REL = 0.05
# the skin-effect ladder's mesh: refined until R and L move less than this up to the fit band: issue 11, 0.1 %
FD_MESH_REL = 0.001

# --- project-set bounds: tighter than the specification's, each with its measured reason --------------

# a Foster fit's max relative error of R and of L over the table (the pole count is the smallest that
# meets it): the scratch study met 1 % with 0 to 3 poles; a fit 5 % off would move the step
# response by as much as the bound it is checked against
FD_FIT_REL = 0.01
# the FFT step response from a table against the exact (lsim) ramp response of the same rational Z:
# the machinery's own error, a tenth of the step bound it serves (measured below 0.1 %, docs/fd-step.md)
FD_STEP_REF_REL = 0.005
# the Foster mutual of coupled lines on the self poles (Lemma 2), of |Z_ij|: twice the fit bound.
# |Z_ij| / sqrt(|Z_ii| |Z_jj|) is at most 0.49 over the band, so 2 % of |Z_ij| is under 1 % of the
# selfs' scale; measured at most 0.91 %; the self poles dropped give 7.5 to 18 %, a foreign pole 3.4 %
FD_MUTUAL_REL = 0.02
# a Foster subcircuit in ngspice AC against the table it was fitted to, of |Z|: the fit bound (ngspice
# matches the network to 3e-12; what is left is the fit's own error, 6.8e-4 on the kit's RC line)
FD_READ_BACK_REL = 0.01
# the ladder's R at DC vs rsh / (W - 2 dw) and vs the kit's resistor in ngspice: measured 2e-15, 1e-12
FD_RDC_REL = 1e-3
# the ladder's L at 1 kHz vs the bar formulas (wire.inductance) extrapolated to infinite length:
# measured 8e-9 to 4.5e-6; one bar length of 90 spans is 1.2e-3 off, the drawn width for met5 10 um 0.83 %
FD_L_LF_REL = 1e-4
# the ladder's R at 1 THz vs the skin-effect limit R_s / P_eff: first expected 8 % (the corners and
# the rounded surface-current singularity); measured -1.5 % (met5 2 um), -5.5 % (met5 10 um), -6.7 %
# (met4 2 um); -17 % for met1 2 um, where delta / t = 0.3 (the case past the limit)
FD_R_HF_REL = 0.1
# the ladder's mesh at 1 THz, for the check above: converged to a tenth of FD_R_HF_REL
FD_HF_MESH_REL = 0.01
# minimum-width met1 below R + 10 % up to the band: the specification's "no skin effect worth modelling"
FD_NO_EFFECT_RISE = 0.10
# the kit's RC line: its R_dc vs the kit's one resistor (the same elements summed; ngspice's 12 digits
# part them, measured 4e-12; a head left out or doubled is 3e-5); its low-frequency C vs the kit
# resistor's caps (C (1 - (2/15)(w R C)^2), 1.3e-7 at f_rc / 1000; one segment's caps are 1 / N off);
# R(2 l) / 2 R(l) - 1 with l in um (4e-7 measured; l in metres breaks the kit's formulas)
FD_RC_RDC_REL = 1e-6
FD_RC_CLF_REL = 1e-4
FD_RC_UM_REL = 1e-3

# wire R(T), model and SPEF, vs ngspice's kit resistor: measured 1.6e-13; a TNOM left at 27 C is 0.74 % off
RT_REL = 0.001
# wire L vs the filament formula at the GMD: measured about 1e-4; a factor of 2 is 100 x past it
L_REL = 0.01
# a line's C in the SPEF vs its wire model: the same numbers, apart only by the SPEF's 6-digit rounding
SPEF_C_REL = 1e-3
# a SPEF's RC network played back against the full run's bus (partivolt.validate.spef_playback), the
# largest node voltage difference, of VDD: the SPEF's C and R checks' own bound (SPEF_C_REL, RT_REL) taken
# of VDD. Every C or every R of the SPEF 1e-3 off, which those checks pass, moves a node by at most
# 2.7e-4 or 2.5e-4 of VDD (six corners), so no SPEF that they pass for its values is refused for them
# here; the SPEF as written is at most 5e-7 off (its 6-digit rounding), its coupling mirrored along the
# lines 5.4e-3 to 3.4e-2 (docs/validation.md, "The SPEF played back")
SPEF_PLAYBACK_VDD = 1e-3
# function and sense: a logic level within 10 % of VDD of its rail; DC outputs measured within 2.4e-4 VDD
LOGIC_MARGIN_VDD = 0.10
# field solve, inner ground C and coupling on mesh refinement and box growth: measured 0.16 % and 0.11 %
FIELD_CONVERGENCE_REL = 0.01
# field solve, thin strip over a plane vs Hammerstad-Jensen (their 0.03 %): measured +0.05 %
FIELD_STRIP_REL = 0.005
# field solve, thick line over a plane vs Sakurai-Tamaru (a fit, their 6 %, + 1 % mesh): measured +0.46 %
FIELD_THICK_LINE_REL = 0.07
# field solve, staircase coax vs 2 pi eps / ln(b/a): measured -0.78 % at 401 points a side (first order)
FIELD_COAX_REL = 0.02
# field solve, dielectrics in series and side by side, exact on the mesh: measured 2e-16 (rounding)
FIELD_LAYERED_REL = 1e-6
# field solve, C - C^T and line i vs line N+1-i, of the largest entry: measured 5e-15 (rounding)
FIELD_SYMMETRY_REL = 1e-9

# an lvt cell's table vs its standard-Vt twin simulated (the kit has no lvt cells): the median of
# lvt / twin an entry type must lie in (low, high). The lvt PMOS 1.0/0.35 carries 2.4x the twin's
# current (rising outputs much faster), the lvt NMOS 1.17x (falling outputs a little); measured
# medians at tt_025C_1v80: cell_rise 0.40-0.48, rise_transition 0.49-0.73, cell_fall 0.58-0.86,
# fall_transition 0.82-1.01 (partivolt.validate.lvtref), with the kit cells' widths. At the widths of
# the sizing rule (docs/cells.md) the cells' saturation currents lvt / twin are within 3 % of those
# with the kit's widths (pull-up 2.37-2.66x, pull-down 1.17-1.24x). Each low end lies above half the
# largest measured median and each high end below twice the smallest: a table x 2 or / 2 leaves its range.
LVT_TWIN_RATIO = {"cell_rise": (0.30, 0.60), "rise_transition": (0.40, 0.85),
                  "cell_fall": (0.45, 1.00), "fall_transition": (0.70, 1.30)}

# a standard-Vt cell's saturation current of each network (mean over its arcs) vs the kit cell's, by
# the second measure (validate.satcurrent: its own deck, our committed netlist, the kit's plain one):
# the rule makes them equal before the widths are rounded to 0.01 um a finger; the rounding moves them
# by -0.43 % to +0.94 % (docs/cells.md), so one 0.01 um step the other way can pass (NAND2_X1 at
# 0.72 um: +0.98 %); two steps fail (0.73 um: +2.4 %), as do the kit's widths with pfet_01v8 (+37 %).
SIZING_CURRENT_REL = 0.01

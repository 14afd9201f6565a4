* Partivolt noise: the fully coupled bus ({{lines}} lines of {{layer}}, {{length}} um, {{segments}} pi sections
* a line, as bus_full.sp builds it: partivolt.wrtp.netlist.bus_body) with quiet lines and aggressors.
* Corner {{corner}}: section {{section}}, {{vdd}} V, {{temperature}} C. Case '{{case}}'.
*
* Quiet lines {{quiet}}: input held at {{quiet_input}} V, their {{quiet_cell}} drivers holding the line at the
* other rail. Aggressors {{aggressors}}: {{driver}} drivers (the bus's) from the ramps of
* partivolt.wrtp.patterns (each aggressor's input rises at 50 ps and falls one window ({{window}} s)
* later, or the reverse for one switching opposite), so one run holds both aggressor edges. Every line
* ends in an {{receiver}} receiver loaded by the SDC output load: a quiet line's glitch arrives at its
* receiver's input (the far end) and, if large enough, passes to its output. Window and step
* ({{tstep}} s) as the bus's (partivolt.wrtp.patterns, from the bus's {{driver}} drivers; the settle
* proof checks every line whatever holds it).
* Nothing is measured in the deck: partivolt.validate.noise first proves that every line settled
* within {{settle_pct}} % of VDD of its rail at the end of each window, then reads the glitches.

.include "{{kit_section}}"
{{cell_includes}}
.temp {{temperature}}
.options method={{method}}

VPWR vdd 0 {{vdd}}
VGND vss 0 0

* --- drivers, receivers, inputs ----------------------------------------------
{{ends}}
* --- series R and L of each section ------------------------------------------
{{sections}}
* --- capacitance of each node to ground --------------------------------------
{{ground_caps}}
* --- coupling capacitance between lines ----------------------------------------
{{coupling_caps}}
* --- mutual inductance between the lines' section inductors ------------------
{{mutuals}}

.tran {{tstep}} {{tstop}} 0 {{tmax}}
.save {{saves}}
.end

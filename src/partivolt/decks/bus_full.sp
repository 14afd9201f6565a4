* Partivolt bus, fully coupled: {{lines}} lines of {{layer}}, {{length}} um, {{segments}} pi sections a line.
* Corner {{corner}}: section {{section}}, {{vdd}} V, {{temperature}} C. Pattern '{{pattern}}'.
*
* Line k has nodes l<k>_0 (driver output) .. l<k>_{{segments}} (far end, receiver input).
* A section s of line k: R<k>_<s> from l<k>_<s-1> to a<k>_<s>, L<k>_<s> from a<k>_<s> to l<k>_<s>.
* Pi sections: each node holds half of each adjacent section's C (ground and coupling), so the
* end nodes hold half a section's C and the inner nodes a whole one. The inductors of section s of
* every line are coupled by K = L_ij / sqrt(L_ii L_jj) (p.u.l. partial inductances).
* Drivers: INV_X1 from ideal input ramps; receivers: INV_X1 loaded by the SDC output load.
* Values are written per element (ohm, H, F); the p.u.l. matrices are in the bus case file.
* {{kit_section}}: the kit's section {{section}} written out beside the deck (partivolt.kit.Kit.write_section);
* {{cell_file}}: the project's cell (tests/cases/INV_X1.sp).

.include "{{kit_section}}"
.include "{{cell_file}}"
.temp {{temperature}}
.options method={{method}}

VPWR vdd 0 {{vdd}}
VGND vss 0 0

* --- drivers, receivers, input ramps -----------------------------------------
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

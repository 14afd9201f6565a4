* Partivolt bus, fully coupled: {{lines}} lines of {{layer}}, {{length}} um, {{segments}} pi sections a line.
* Corner {{corner}}: section {{section}}, {{vdd}} V, {{temperature}} C. Pattern '{{pattern}}'.
*
* Line k has nodes l<k>_0 (driver output) .. l<k>_{{segments}} (far end, receiver input).
* A section s of line k: R<k>_<s> from l<k>_<s-1> to a<k>_<s>, L<k>_<s> from a<k>_<s> to l<k>_<s>.
* Pi sections: each node holds half of each adjacent section's C (ground and coupling), so the
* end nodes hold half a section's C and the inner nodes a whole one. The inductors of section s of
* every line are coupled by K = L_ij / sqrt(L_ii L_jj) (p.u.l. partial inductances).
* Drivers: {{driver}} from ideal input ramps; receivers: {{receiver}} loaded by the SDC output load.
* Values are written per element (ohm, H, F); the p.u.l. matrices are in the bus case file.
* {{kit_section}}: the kit's section {{section}} written out beside the deck (partivolt.kit.Kit.write_section);
* {{driver}}.sp, {{receiver}}.sp: the project's cells (tests/cases/).
*
* Stimulus (partivolt.wrtp.patterns): input ramps of the SDC input transition; the victim's input
* rises at 50 ps and falls one window ({{window}} s) later, and the run ends a window after that.
* The window is the ramp plus ln(1/tol) slowest time constants of the bus linearised (drivers as
* {{driver}}'s settling resistance measured at this corner by partivolt.char.drive, the Maxwell C and
* R of the lines), with a margin: every line settles in it, whatever the pattern. The step
* ({{tstep}} s, also the largest) is the fastest edge at the corner (input ramp or receiver output)
* over a fixed count. Nothing is measured in the deck: partivolt.wrtp.accuracy measures the saved
* waveforms and first proves, per line and edge, that the far end and the receiver output are
* within {{settle_pct}} % of VDD of their rails (a quiet line: its rest level) at the end of the window.

.include "{{kit_section}}"
{{cell_includes}}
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

* Partivolt path at transistor level: in{{victim}} -> {{driver}} -> bus line {{victim}} -> INV_X1 -> NAND2_X1 (B = VDD)
* -> BUF_X1 -> out, on the fully coupled RLC bus ({{lines}} lines, {{length}} um, {{segments}} pi sections).
* Corner {{corner}}: section {{section}}, {{vdd}} V, {{temperature}} C.
* The other lines are quiet (inputs low, drivers holding them high) and loaded as the SDC loads
* the design's outputs, as OpenSTA sees them: their coupling caps act as caps to a still node.
* The victim input rises, then falls: one run gives both edges of the path.
* Window ({{window}} s from one input edge to the next and from the last to the end) and step
* ({{tstep}} s) as the bus's (partivolt.wrtp.patterns: the slowest time constant of the bus
* linearised, from the cells' drive measured at this corner) plus the settling of NAND2_X1 and
* BUF_X1 (partivolt.validate.path.path_tail). Saved: the victim's input, receiver output rx, NAND2
* output and path output, from which partivolt.validate.path measures the in -> out delay of each
* edge after proving that rx, n_nand and out are within {{settle_pct}} % of VDD of a rail before the
* falling edge and at the end; and the quiet neighbours' middle and far ends, for their excursion.

.include "{{kit_section}}"
{{cell_includes}}
.temp {{temperature}}
.options method=trap

VPWR vdd 0 {{vdd}}
VGND vss 0 0

* --- drivers and receivers of every line ----------------------------------------
{{ends}}
* --- the rest of the path: NAND2_X1 with B tied high, BUF_X1, the SDC output load --
XNAND rx{{victim}} vdd n_nand vdd vss vdd vss NAND2_X1
XBUF n_nand out vdd vss vdd vss BUF_X1
CLOAD out 0 {{c_load}}

* --- the bus -------------------------------------------------------------------
{{sections}}
{{ground_caps}}
{{coupling_caps}}
{{mutuals}}

.tran {{tstep}} {{tstop}} 0 {{tmax}}
.save v(in{{victim}}) v(out) v(rx{{victim}}) v(n_nand) {{neighbour_saves}}
.end

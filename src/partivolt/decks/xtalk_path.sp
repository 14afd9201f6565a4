* Partivolt crosstalk reference: in{{victim}} -> {{driver}} -> bus line {{victim}} -> INV_X1 -> NAND2_X1 (B = VDD)
* -> BUF_X1 -> out, on the fully coupled RLC bus ({{lines}} lines, {{length}} um, {{segments}} pi sections),
* with every other line driven as an aggressor (partivolt.validate.xtalk).
* Corner {{corner}}: section {{section}}, {{vdd}} V, {{temperature}} C.
* Each aggressor's input is a PWL of the parameters alo (its level before the victim's input rises
* and after it falls), ahi (its level in between) and toff (its edges' offset from the victim's).
* The .control block runs one transient a case (quiet high: alo = ahi = 0, the driver holds the line
* high; quiet low: alo = ahi = VDD; same: 0 -> VDD; opposite: VDD -> 0; see xtalk_run.sp), each
* written to its own raw file, from which partivolt.validate.xtalk measures the in -> out delay of
* both victim edges after proving that rx, n_nand and out settle (partivolt.validate.path.settle_proof)
* and counts the output's crossings of its 50 % level after each edge: more than one is a false
* pulse, and that case's delay is not bounded.
* Window ({{window}} s an edge, with room for the largest offset) and step ({{tstep}} s) as path_tran.sp.

.include "{{kit_section}}"
{{cell_includes}}
.temp {{temperature}}
.options method=trap
.param alo=0 ahi=0 toff=0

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

.control
save {{saves}}
{{runs}}
quit
.endc
.end

* Partivolt: the loop DC resistance of the skin-effect ladder's geometry from the kit's own
* {{device}}, the independent check of the ladder's R at DC (tests/test_fd_ladder.py).
* Wires: two signals s1, s2 and two returns ra, rb, each W = {{width}} um, L = {{length}} um
* (W and L in um: the kit's models_global.spice sets .option scale=1.0u), the kit's section
* {{section}} written out ({{kit_section}}: RC corner nom, {{parameters_file}}).
* Loop: every far end is tied to node far; both returns run from far back to ground, the near end
* of the loop. {{amps}} A is driven into signal 1's near end; signal 2 floats, so it carries no
* current and its near end sits at v(far).
*   r11 = v(s1) / I: signal 1 plus the two returns in parallel, the ladder's loop R11 at DC
*         (a third signal, or none, changes nothing: a floating wire carries no DC current);
*   r21 = v(s2) / I: the returns in parallel alone, the ladder's mutual R21 at DC.
* Temperature: temp = tnom = the card's tref ({{tnom}} C), so tc1 and tc2 drop out and each wire
* is rsh L / (W - 2 dw), as the ladder takes it. One operating point; printed with 12 digits.

.include "{{kit_section}}"
.options tnom={{tnom}} temp={{tnom}}

I1 0 s1 {{amps}}
RS1 s1 far {{device}} w={{width}} l={{length}}
RS2 s2 far {{device}} w={{width}} l={{length}}
RRA far 0 {{device}} w={{width}} l={{length}}
RRB far 0 {{device}} w={{width}} l={{length}}

.control
set numdgt=12
op
let r11 = v(s1) / {{amps}}
let r21 = v(s2) / {{amps}}
print r11
print r21
.endc
.end

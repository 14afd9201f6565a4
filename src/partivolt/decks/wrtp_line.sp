* Partivolt WR-TP, line {{k}} of {{lines}} alone, sweep {{sweep}}: {{layer}}, {{length}} um, {{segments}} pi sections.
* Corner {{corner}}: section {{section}}, {{vdd}} V, {{temperature}} C. Pattern '{{pattern}}', split '{{split}}', capacitive form '{{cap_form}}'.
*
* The line's own R, inductance and capacitance (C_kk, the Maxwell diagonal: ground plus every
* coupling, in one of two forms below) as pi sections, driver, receiver and load as in bus_full.sp. The other lines act only through
* relaxation sources holding the previous sweep's waveforms (docs/wrtp.md); section s is
*   l<k>_<s-1> -R- a -VL(0 V sense)- b -L- c -VE- l<k>_<s>,   IL from a to c (across VL and L)
* split 'voltage' (Sec. IV): L = L_kk dx, VE = sum_j (L_kj/L_jj) vL_j,s, IL = 0;
* split 'current' (inverse inductance G = L^-1): L = dx / G_kk, IL = sum_j (G_kj/G_jj) iL_j,s, VE = 0.
* Node n, capacitive form '{{cap_form}}':
*   'plain' (Sec. IV): VS<k>_<n> (0 V) senses the current into C<k>_<n> = C_kk dx w_n, and
*     IJ<k>_<n> from the node to ground carries sum_j (C_kj/C_jj) iC_j,n;
*   'rewrite' (Sec. V-B as read in docs/wrtp.md): C<k>_<n> = Cg_k dx w_n to ground (sensed by VS),
*     CC<k>_<n> = (sum_j Cc_kj) dx w_n from the node to r<k>_<n>, held by VR<k>_<n> at
*     sum_j (Cc_kj / sum_i Cc_ki) v_j,n of the previous sweep.
* Saved for the other lines' next sweep: vL = v(b)-v(c), iL = i(VL), iC = i(VS), v(l).
* Stimulus, window ({{window}} s) and step ({{tstep}} s) are the fully coupled run's (bus_full.sp):
* the relaxation sources are PWL on that same grid, and the same settle proof applies.

.include "{{kit_section}}"
{{cell_includes}}
.temp {{temperature}}
.options method={{method}}

VPWR vdd 0 {{vdd}}
VGND vss 0 0

{{ends}}
* --- sections: R, inductance, relaxation sources --------------------------------
{{sections}}
* --- nodes: capacitor, its sense source, relaxation current source -------------
{{nodes}}

.tran {{tstep}} {{tstop}} 0 {{tmax}}
.save {{saves}}
.end

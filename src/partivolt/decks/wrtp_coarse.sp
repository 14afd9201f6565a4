* Partivolt two-level WR-TP, coarse circuit of sweep {{sweep}}: {{groups}} groups of the {{lines}}-line bus
* ({{layer}}, {{length}} um, {{segments}} sections). Corner {{corner}}, pattern '{{pattern}}'.
*
* What it simulates: the error equation of the bus after a red-black sweep, restricted to one
* waveform u_g a group of adjacent lines (docs/wrtp.md, "Two-level WR-TP"). Group g is a chain of
* nodes u<g>_0 (drivers) .. u<g>_{{segments}} (far ends):
*   CG<g>_<n>   the group's ground capacitance dx w_n sum_{i in g} Cg_i (plus, at n = 0, the drivers'
*               output capacitance and, at the far end, the receivers' input capacitance);
*   R<g>_<s>    section resistance R dx over the group size (its lines in parallel); no inductance;
*   CC<g>_<n>   the boundary coupling dx w_n Cc between the last line of a group and the first of
*               the next (the only coupling the group sum leaves);
*   IR<g>_<n>   the group's summed capacitive residual, drawn from the node to ground (PWL);
*   BG<g>       the drivers linearised along their trajectories: current g(t) v(u<g>_0) to ground,
*               g(t) (siemens, as the voltage of node gd<g>) from the cached DC table;
*   RLEAK<g>    a large resistance at the driver node: without it the operating point is singular;
*   EU/VD/CD    a copy of u on a reference capacitor CREF ({{cref}} F): i(VD<g>_<n>) / CREF is du/dt,
*               taken from the circuit, not by differencing samples.
* No source acts at t = 0 (the residuals start at 0): the operating point is u = 0.
* Trapezoidal rule, largest step the common grid's ({{tstep}} s), to {{tstop}} s.

.temp {{temperature}}
.options method={{method}}

{{chains}}
{{couplings}}

.tran {{tstep}} {{tstop}} 0 {{tmax}}
.save {{saves}}
.end

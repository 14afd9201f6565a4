* Partivolt direct run of path {{name}} at one point: {{vdd}} V, {{temperature}} C, section {{section}}.
* {{driver}} -> met1 line {{length}} um -> {{receiver}}: the same netlist part as the sweep
* ({{net}}), but this point alone in its own process, its temperature set by `.temp` and its supply
* by `.param`, and nothing measured here: the deck saves the input and the far end, and
* partivolt.sweep.run.direct measures delay and slew on the raw waveforms with partivolt.measure
* (header thresholds), a route apart from the sweep deck's `meas` lines, so that the two agreeing
* at a grid point is a check of each. The settle proof is made on the same waveforms (the far end
* within SETTLE_TOL of VDD of its rail before the next edge and at the end).
* Stimulus, windows and step as the sweep deck of the same path and box: input edges at t1 =
* {{t1}} s and t2 = {{t2}} s, ramps {{ramp_r}} s / {{ramp_f}} s (0-100 %), end {{tstop}} s, largest
* step {{tmax}} s. TNOM = the kit's tref {{tnom}} C (the line's tc1 / tc2 are taken against it).

.param vdd={{vdd}}
.param t1={{t1}} t2={{t2}} ramp_r={{ramp_r}} ramp_f={{ramp_f}}
.include "{{models}}"
.include "{{net}}"
.options tnom={{tnom}}
.temp {{temperature}}

.tran {{tmax}} {{tstop}} 0 {{tmax}}
.save v(in) v(far)
.end

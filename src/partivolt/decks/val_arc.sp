* Partivolt validation: {{cell}} {{related_pin}} -> {{output}} at held-out (slew, load) points.
* Corner {{corner}}: section {{section}}, {{vdd}} V, {{temperature}} C. Side inputs: {{side_text}}.
*
* An independent deck, not the characteriser's: each point is one transient in which
* {{related_pin}} rises at t1 and falls at t2 (ideal ramps, driver_model ramp); every threshold
* crossing is measured on its own with `meas ... when`, and delay and transition are formed
* afterwards in Python (partivolt.validate.heldout): delay = t(out at {{out_pct}} %) - t(in at
* {{in_pct}} %), transition = (t(upper) - t(lower)) / slew_derate. The ramp's 0-100 % time is
* the point's slew x {{ramp_per_slew}}, so that its {{lower_pct}}-{{upper_pct}} % time is the Liberty slew
* times slew_derate_from_library.
* vo0, vo1, vo2 sample the output at rest before t1, before t2 and at the end: they give the
* output's direction for a rising input (timing_sense) and prove the output settled (within
* {{settle_pct}} % of VDD of a rail, else partivolt.validate.heldout fails naming this deck).
* Window after each edge: the ramp plus {{settle_base}} s + {{settle_r}} ohm x load, the arc's settling
* time to {{settle_pct}} % into a lumped load measured at this corner (partivolt.char.drive), with a
* margin (partivolt.validate.heldout.window_rule). Largest step: 1/60 of the input ramp, and
* 1/{{steps_per_edge}} of the fastest output edge of the arc at the point's load, {{edge_base}} s +
* {{edge_per_load}} s/F x load (measured with the drive), whichever is smaller.
* All points run in this one process (.control loop, alterparam + reset).

.include "{{models}}"
.include "{{cell_file}}"
.temp {{temperature}}

.param vdd={{vdd}}
.param tramp=1e-10 cl=1e-15 twin=1e-9
.param t1=50p
.param t2={t1+tramp+twin}

VPWR vpwr 0 {vdd}
VPB vpb 0 {vdd}
VGND vgnd 0 0
VNB vnb 0 0
VIN {{related_pin}} 0 PWL(0 0 {t1} 0 {t1+tramp} {vdd} {t2} {vdd} {t2+tramp} 0)
{{side_sources}}
XCELL {{ports}} {{cell}}
CL {{output}} 0 {cl}

.control
compose pslew values {{slews}}
compose pload values {{loads}}
let k = 0
while k < length(pslew)
  let tramp = pslew[k] * {{ramp_per_slew}}
  let cl = pload[k]
  * window after each edge: the ramp and the arc's settling time at this load, with a margin
  let twin = tramp + {{settle_base}} + {{settle_r}} * cl
  alterparam tramp = $&tramp
  alterparam cl = $&cl
  alterparam twin = $&twin
  reset
  let t2 = 50e-12 + tramp + twin
  let tstop = t2 + tramp + twin
  let tq1 = t2 - 5e-12
  let tq2 = tstop - 5e-12
  * largest step: 1/60 of the input ramp, and 1/{{steps_per_edge}} of the output edge: with a slow
  * input and a small load the output edge is fast.
  let tmax = tramp / 60
  let tedge = ({{edge_base}} + {{edge_per_load}} * cl) / {{steps_per_edge}}
  if tedge < tmax
    let tmax = tedge
  end
  tran $&tmax $&tstop 0 $&tmax
  meas tran vo0 find v({{output}}) at=45e-12
  meas tran vo1 find v({{output}}) at=$&tq1
  meas tran vo2 find v({{output}}) at=$&tq2
  meas tran tin_r when v({{related_pin}})={{vin_r}} rise=1
  meas tran tin_f when v({{related_pin}})={{vin_f}} fall=1
  meas tran tout_a when v({{output}})={{vout_a}} {{edge_a}}=1
  meas tran tlo_a when v({{output}})={{vlo_a}} {{edge_a}}=1
  meas tran thi_a when v({{output}})={{vhi_a}} {{edge_a}}=1
  meas tran tout_b when v({{output}})={{vout_b}} {{edge_b}}=1
  meas tran tlo_b when v({{output}})={{vlo_b}} {{edge_b}}=1
  meas tran thi_b when v({{output}})={{vhi_b}} {{edge_b}}=1
  let k = k + 1
end
.endc
.end

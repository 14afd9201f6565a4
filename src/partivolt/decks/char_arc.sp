* Partivolt NLDM characterisation of one arc: {{cell}} {{related_pin}} -> {{output}} ({{timing_sense}}),
* side inputs {{side_text}}. Corner {{corner}}: section {{section}}, {{vdd}} V, {{temperature}} C.
*
* One ngspice process for the whole grid: the control loops (slews in s, loads in F) set each
* point with alterparam + reset, rerun the transient and measure both output edges:
*   edge a: {{related_pin}} rises from t1 (ramp rr), {{output}} goes {{out_a}};
*   edge b: {{related_pin}} falls from t2 (ramp rf), {{output}} goes {{out_b}}.
* The input is an ideal ramp (the kit's header has driver_model ramp); its 0-100% duration is the
* Liberty slew times {{ramp_per_slew_rise}} (rise) / {{ramp_per_slew_fall}} (fall), from the header's slew
* thresholds and slew_derate_from_library. Each half window lasts both ramps plus a settling time
* {{settle_base}} s + {{settle_r}} ohm x load: the arc's settling time into a lumped load, measured at
* this corner (partivolt.char.drive, decks/drive.sp), with a margin (partivolt.char.nldm.window_rule).
* vend_a / vend_b (the output just before the next edge and at the end) prove that the output
* settled: partivolt.char.nldm.read_arc fails, naming this deck, unless each is within SETTLE_TOL
* of VDD of its rail. q_a / q_b integrate the input source's current over each half: the charge the
* pin takes, steady state to steady state, for its capacitance.
* Largest time step {{step_base}} s + {{step_per_load}} s/F x load: fractions of the fastest cell
* output edge measured at this corner (partivolt.char.nldm.step_rule), to follow the output edge.
* Measures print with full precision: partivolt.char reads them from the log in loop order.

.include "{{models}}"
.include "{{cell_file}}"
.temp {{temperature}}

.param vdd={{vdd}}
.param rr=1e-10 rf=1e-10 cl=1e-15 th=1e-9
.param t1={{t_start}}
.param t2={t1+rr+th}

VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
VIN {{related_pin}} 0 PWL(0 0 {t1} 0 {t1+rr} {vdd} {t2} {vdd} {t2+rf} 0)
{{side_sources}}
XDUT {{ports}} {{cell}}
CLOAD {{output}} 0 {cl}

.control
foreach s {{slews}}
  foreach c {{loads}}
    let rr = $s * {{ramp_per_slew_rise}}
    let rf = $s * {{ramp_per_slew_fall}}
    let th = {{settle_base}} + rr + rf + {{settle_r}} * $c
    alterparam rr = $&rr
    alterparam rf = $&rf
    alterparam cl = $c
    alterparam th = $&th
    reset
    let t2 = {{t_start}} + rr + th
    let tstop = t2 + rf + th
    let ta = t2 - {{t_guard}}
    let tb = tstop - {{t_guard}}
    let tmax = {{step_base}} + {{step_per_load}} * $c
    tran $&tmax $&tstop 0 $&tmax
    meas tran dly_a trig v({{related_pin}}) val={{vin_rise}} rise=1 targ v({{output}}) val={{vout_a}} {{out_a}}=1
    meas tran tr_a trig v({{output}}) val={{tr_a_from}} {{out_a}}=1 targ v({{output}}) val={{tr_a_to}} {{out_a}}=1
    meas tran dly_b trig v({{related_pin}}) val={{vin_fall}} fall=1 targ v({{output}}) val={{vout_b}} {{out_b}}=1
    meas tran tr_b trig v({{output}}) val={{tr_b_from}} {{out_b}}=1 targ v({{output}}) val={{tr_b_to}} {{out_b}}=1
    meas tran vend_a find v({{output}}) at=$&ta
    meas tran vend_b find v({{output}}) at=$&tb
    meas tran q_a integ i(VIN) from={{t_start}} to=$&ta
    meas tran q_b integ i(VIN) from=$&ta to=$&tb
  end
end
.endc
.end

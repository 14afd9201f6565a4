* Partivolt (V, T) sweep of path {{name}}: {{driver}} -> met1 line {{length}} um -> {{receiver}},
* process section {{section}}, every supply of {{vdds}} V at every temperature of {{temperatures}} C,
* in this one process.
*
* How the points change inside the process: the outer loop runs over temperatures, the inner over
* supplies; each point sets the supply with `alterparam vdd` and `reset` (supplies and the input
* ramp follow vdd), then the temperature with `option temp` (devices through the kit's models, the
* line's R through its tc1 / tc2 against TNOM = the kit's tref {{tnom}} C, set below), then reruns
* the transient. The order matters: `reset` drops an `option temp` set before it (measured: every
* transient then ran at 27 C). ngspice logs
* "Doing analysis at TEMP = .. and TNOM = .." for every transient: partivolt.sweep.run reads these
* lines and fails, naming this deck, unless each point ran at its temperature and at TNOM {{tnom}} C.
* That a temperature set this way gives what a separate process with `.temp` gives is measured and
* stated in docs/sweep.md.
*
* Stimulus: the input rises at t1 = {{t1}} s and falls at t2 = {{t2}} s, ideal ramps of
* {{ramp_r}} s / {{ramp_f}} s (0-100 %): the spec's input transition {{input_transition}} ns in Liberty's
* sense (the kit header's slew thresholds and slew_derate_from_library). Each half window ({{window}} s
* after each edge's start) is the ramp plus {{window_margin}} x (t0 + ln(1/SETTLE_TOL) tau): t0 the
* driver's intrinsic settling time and tau the far end's Elmore time constant with the driver's
* settling resistance, both of the slowest corner of the box (partivolt.char.drive at the lowest
* supply, coldest and hottest), the line's R at the hottest temperature (partivolt.sweep.run.timing).
* Largest step {{tmax}} s: the fastest edge of the box over {{steps_per_edge}}.
*
* What each measure proves, per point (printed in loop order; partivolt.sweep.run reads the log):
*   pt_t, pt_v            the point's temperature (C) and supply (V), so each row is labelled by the run
*   dly_{{edge_a}} / dly_{{edge_b}}   input 50 % to far end 50 % (header thresholds) of the far end's {{edge_a}} /
*                         {{edge_b}} edge (edges named by the far end, as Liberty names an output's)
*   slew_{{edge_a}} / slew_{{edge_b}} far end lower-to-upper slew threshold time (20-80 by the header), s
*   vend_a, vend_b        the far end {{t_guard}} s before the next edge and before the end: it must lie
*                         within SETTLE_TOL of VDD of its rail, or the window was too short and the
*                         run is a SimulationError naming this deck
*   i_line                the current of a second copy of the line (XPROBE) held at {{probe_volts}} V: the
*                         line's R at this temperature in this deck, checked against the kit's own
*                         resistor in ngspice (partivolt.wire.rcheck) at -40 and 125 C

.param vdd={{vdd0}}
.param t1={{t1}} t2={{t2}} ramp_r={{ramp_r}} ramp_f={{ramp_f}}
.include "{{models}}"
.include "{{net}}"
.options tnom={{tnom}}

VPROBE probe 0 {{probe_volts}}
XPROBE probe 0 sweep_line

.control
foreach t {{temperatures}}
  foreach v {{vdds}}
    alterparam vdd = $v
    reset
    option temp=$t
    tran {{tmax}} {{tstop}} 0 {{tmax}}
    let pt_t = $t
    let pt_v = $v
    print pt_t
    print pt_v
    let vin_a = $v * {{in_a}}
    let vin_b = $v * {{in_b}}
    let vout_a = $v * {{out_a}}
    let vout_b = $v * {{out_b}}
    let vs_a0 = $v * {{slew_a0}}
    let vs_a1 = $v * {{slew_a1}}
    let vs_b0 = $v * {{slew_b0}}
    let vs_b1 = $v * {{slew_b1}}
    meas tran dly_{{edge_a}} trig v(in) val=$&vin_a rise=1 targ v(far) val=$&vout_a {{edge_a}}=1
    meas tran slew_{{edge_a}} trig v(far) val=$&vs_a0 {{edge_a}}=1 targ v(far) val=$&vs_a1 {{edge_a}}=1
    meas tran dly_{{edge_b}} trig v(in) val=$&vin_b fall=1 targ v(far) val=$&vout_b {{edge_b}}=1
    meas tran slew_{{edge_b}} trig v(far) val=$&vs_b0 {{edge_b}}=1 targ v(far) val=$&vs_b1 {{edge_b}}=1
    meas tran vend_a find v(far) at={{t_end_a}}
    meas tran vend_b find v(far) at={{t_end_b}}
    meas tran i_line find i(VPROBE) at={{t_end_b}}
  end
end
.endc
.end

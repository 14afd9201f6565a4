* Partivolt drive of the cells at corner {{corner}}: section {{section}}, {{vdd}} V, {{temperature}} C.
*
* What it simulates: every arc of every cell (side inputs tied to the rail that sensitises it),
* all side by side in one circuit, each driving its own load capacitor CL<i> = cl. Each input
* rises at t1 = {{t_start}} s and falls at t2 = {{t_second}} s through a {{ramp}} s ramp (a near
* step), so each arc shows both output edges. The .control loop reruns the transient at each
* load ({{loads}} F): alterparam cl, reset, tran.
*
* Window and step: each half window ({{half_window}} s) is a fixed bound on how long an X1 cell
* may take to settle into the largest load; a cell weaker than that never crosses its settle
* level, the `meas` fails and partivolt.char.drive raises SimulationError naming this deck. The
* largest step is {{tmax}} s, fine against the fastest edge (the smallest load).
*
* What each measure proves, per arc i (edge a: input rises; edge b: input falls):
*   ts_a<i>, ts_b<i>  input at 50 % of VDD to the output's first crossing of {{settle_pct}} % of VDD
*                     from its final rail: the settling time t_s(cl) of a lumped load. It is
*                     t0 + cl x integral dV / I(V) over the swing, linear in cl: two loads give the
*                     cell's settling resistance and intrinsic settling time (partivolt.char.drive).
*   tr_a<i>, tr_b<i>  the output's slew-threshold (lower-upper) time: the fastest edge at a load,
*                     from which time steps are chosen.
*   q_a<i>            charge the input source gives over edge a: the input capacitance q / VDD.
* Measures print with full precision; partivolt.char.drive reads them from the log in loop order.

.include "{{models}}"
{{cell_includes}}
.temp {{temperature}}

.param vdd={{vdd}} cl=1e-15

VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0

{{instances}}

.control
foreach c {{loads}}
  alterparam cl = $c
  reset
  tran {{tmax}} {{tstop}} 0 {{tmax}}
{{measures}}
end
.endc
.end

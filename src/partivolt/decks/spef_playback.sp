* Partivolt: the RC network of a SPEF played back against the full coupled run of the same bus.
* SPEF: {{spef}} ({{lines}} bus nets; its nodes keep the SPEF's names behind the prefix s_,
* its resistors and capacitors are the SPEF's *RES and *CAP entries, couplings between the nodes
* the SPEF names, a coupling listed in both nets placed once).
* Full run: the bus of partivolt.wrtp.netlist.bus_body, the wire model at corner {{corner}}
* ({{segments}} pi sections a line, {{inductance}} its inductance, coupling x {{coupling_scale}}),
* nodes l<k>_0 (driver side) .. l<k>_{{segments}} (far end).
* Both driven alike: line k's input in<k> is an ideal ramp to {{vdd}} V ({{ramp}} s, 0-100 %)
* starting at {{t_first}} + (k-1) x {{window}} s, the others held low, so that each line rises alone
* in turn; through {{r_source}} ohm into each net's driver pin; {{c_load}} F on each receiver pin.

.options method=trap

* --- inputs, source resistors, loads ----------------------------------------
{{ends}}
* --- the SPEF's bus nets ------------------------------------------------------
{{spef_elements}}
* --- the full run's bus: series R and L of each section ------------------------
{{sections}}
* --- capacitance of each node to ground --------------------------------------
{{ground_caps}}
* --- coupling capacitance between lines ----------------------------------------
{{coupling_caps}}
* --- mutual inductance between the lines' section inductors ------------------
{{mutuals}}

.tran {{tstep}} {{tstop}} 0 {{tmax}}
.save {{saves}}
.end

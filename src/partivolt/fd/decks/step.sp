* Partivolt: step response of the Foster network {{name}} ({{kind}} circuit, {{pieces}} piece(s)).
*
* What it simulates: a 0 -> 1 V source with a {{rise}} s linear edge at t = 0, a source resistance
* Rs, the wire as {{pieces}} copies of the fitted RL Foster network of its length / {{pieces}} (each
* followed by its share of the line's shunt C on a 'line'), and the load C at the far end
* (partivolt.fd.step, docs/fd-step.md). The same circuit, edge and sections as the table's FFT
* response it is compared with.
* Step: the FFT's own time step (the edge / 16), as the maximum step, so both sample the edge alike;
* the run lasts the comparison window; v(far) goes to the raw file (ngspice -r) and is compared point by point.
.include {{sub}}
Vs src 0 PWL(0 0 {{rise}} 1)
Rs src near {{rs}}
{{chain}}
Cload far 0 {{c_load}}
.options method=gear reltol=1e-6 abstol=1e-12 vntol=1e-9
.save v(far)
.tran {{step}} {{window}} 0 {{step}}
.end

"""Frequency-dependent line parameters (issue 11).

ladder   the per-unit-length series impedance Z(f) = R(f) + j 2 pi f L(f) of sky130 wires with their
         return, by a 2-D filament model (skin and proximity effect, DC to 1 THz; docs/fd-ladder.md)
vf       real-pole vector fitting (Gustavsen-Semlyen relocation, relaxed form; docs/fd-fit.md)
foster   RL and RC Foster networks from the fits, Lemma 1 and 2, passivity, SPICE subcircuits
rc       an RC network the kit defines (its xhigh poly resistor) and the metal line's shunt C (docs/fd-rc.md)
coupled  two and three coupled lines: self fits and mutuals on their poles (Lemma 2)
step     step responses of a circuit from the table (FFT) and from the network (ngspice; docs/fd-step.md)
study    a geometry end to end (`partivolt fd`); report: reports/fd-wires.md; plots
"""

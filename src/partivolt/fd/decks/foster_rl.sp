* Partivolt RL Foster network {{name}}: the series impedance of a wire, {{sections}} skin-effect sections.
*
*   Z(s) = R0 + s L0 + sum_k R_k || s L_k        (partivolt.fd.foster.RLFoster, docs/fd-fit.md)
*
* Two ports, a and b, the elements in series from a to b: R0, L0, then each section R_k || L_k
* (R_k and L_k between the same two nodes). A zero R0 or L0 is a short and is left out. Values
* are SI (ohm, H), 12 significant digits: ngspice reads back the fitted network, not a rounding
* of it (tests/test_fd_fit.py runs it in an AC analysis against RLFoster.z). A per-unit-length
* network is scaled to a length first (RLFoster.scaled).
.subckt {{name}} a b
{{elements}}
.ends {{name}}

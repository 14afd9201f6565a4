* Partivolt RC Foster network {{name}}: a driving-point impedance, {{sections}} sections.
*
*   Z(s) = Rinf + 1/(s C0) + sum_k R_k || 1/(s C_k)    (partivolt.fd.foster.RCFoster, docs/fd-fit.md)
*
* Two ports, a and b, the elements in series from a to b: Rinf, C0, then each section R_k || C_k
* (R_k and C_k between the same two nodes). A zero Rinf is a short and is left out, and so is an
* absent C0 (no 1/s term). With C0 present, the network has no DC path from a to b: a deck that
* needs an operating point gives node a one. Values are SI (ohm, F), 12 significant digits
* (tests/test_fd_fit.py runs it in an AC analysis against RCFoster.z).
.subckt {{name}} a b
{{elements}}
.ends {{name}}

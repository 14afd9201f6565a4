# Step response: the Foster network against its table (issue 11, item 5)

`partivolt.fd.step`, `partivolt.fd.study`. Frame: the paper's Sec. II (rational approximation of the
p.u.l. parameters, realised as RL / RC networks); the checks below are the project's.

## The two circuits

Both are driven by the same source: 0 to 1 V with a linear edge of `EDGE` = 2 ps (0-100 %), through a
source resistance Rs. The wire has the geometry's p.u.l. Z(s) = R(s) + s L(s) and shunt C (the field
solve's C[1,1] of the signal between its two returns over the substrate, `study.shunt_c`).

- **lumped** (the network alone): Rs, then Z(s) of the whole length, then the load C_load = C x length:

      H(s) = V_far / V_src = 1 / (1 + s C_load (Rs + Z(s) len))

- **line** (the far end of a distributed line): Rs, then N = 40 sections, each the series Z(s) len / N
  followed by the shunt C len / N, then C_load = 10 fF. With the chain matrix of a section
  [[1, Zs], [0, 1]] [[1, 0], [Yp, 1]], and [A B; C D] = [[1, Rs], [0, 1]] x (section)^N,

      H(s) = 1 / (A + B s C_load)

Length: Z0 / R_dc, Z0 = sqrt(L_top / C) (L at the table's top, the external inductance): there the
line's DC resistance equals its characteristic impedance, so both its loss and its inductance shape
the far-end edge and a change of R(f) shows. Rs = Z0 / 2. Window: `SETTLE` = 10 times the sum of the
RC time constant (Rs + R_dc len)(C len + C_load) and the time of flight, plus 5 edges.

## The table's response (FFT)

The source is made periodic: rising at 0, falling at the window, period 2 x window, sampled at
EDGE / 16 on a power-of-two grid. Its rfft times H(j 2 pi f_k), then irfft, is the periodic response;
its first half is the step response as long as the falling edge's response has settled within the
window (the window rule above; a window too short is a case that must fail, below). H is built from
the table: R and L interpolated linearly in log f; below the first positive frequency, the DC row;
above the table's top (1 THz), R grows as sqrt(f) (the skin asymptote) and L keeps its last value.

**Exact reference.** For a rational Z(s) (an RLFoster), H(s) of the lumped circuit is rational; its
response to the piecewise-linear source by `scipy.signal.lsim` is exact. The FFT way applied to that
network's Z tabulated on the ladder's frequencies (so interpolation and extrapolation are exercised)
is held to `FD_STEP_REF_REL` = 0.5 % of the final value; measured 0.008 to 0.11 % on the five
geometries and 0.01 % on the synthetic network of the test. Past the limit: a window of 12 ps on a
circuit that settles in about 100 ps.

## The network's response (ngspice)

`decks/step.sp`: the fitted RLFoster scaled to the circuit's piece (the whole length, or length / N)
written by `foster.write_subckt`, the pieces chained with their shunt C, the same source, Rs and load;
`.tran` with the FFT's time step as the maximum step, gear, reltol 1e-6. Compared with the table's
response point by point: max |v_net - v_table| over the window, as a fraction of the final value (1 V),
within `FD_STEP_REL` = 5 % (the specification).

## The model with no skin effect

R_dc + s L_dc (the table's DC row, as an RLFoster with no section), the same deck. The specification's 5 %
must tell it from the table where the effect is real: on the lumped network it does not (measured
0.6 to 2.6 %, the issue's warning), at the far end of the line it does (met1 2 um 10.5 %, met4 2 um
29 %, met5 2 um 25 %, met5 10 um 51 %); on minimum-width met1 it is 0.06 %. Numbers: reports/fd-wires.md.

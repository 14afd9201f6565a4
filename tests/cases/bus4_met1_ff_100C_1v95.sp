* Partivolt bus, fully coupled: 4 lines of met1, 300 um, 10 pi sections a line.
* Corner ff_100C_1v95: section ff, 1.95 V, 100 C. Pattern 'single'.
*
* Line k has nodes l<k>_0 (driver output) .. l<k>_10 (far end, receiver input).
* A section s of line k: R<k>_<s> from l<k>_<s-1> to a<k>_<s>, L<k>_<s> from a<k>_<s> to l<k>_<s>.
* Pi sections: each node holds half of each adjacent section's C (ground and coupling), so the
* end nodes hold half a section's C and the inner nodes a whole one. The inductors of section s of
* every line are coupled by K = L_ij / sqrt(L_ii L_jj) (p.u.l. partial inductances).
* Drivers: INV_X4 from ideal input ramps; receivers: INV_X1 loaded by the SDC output load.
* Values are written per element (ohm, H, F); the p.u.l. matrices are in the bus case file.
* kit_section.spice: the kit's section ff written out beside the deck (partivolt.kit.Kit.write_section);
* INV_X4.sp, INV_X1.sp: the project's cells (tests/cases/).
*
* Stimulus (partivolt.wrtp.patterns): input ramps of the SDC input transition; the victim's input
* rises at 50 ps and falls one window (1.161939e-09 s) later, and the run ends a window after that.
* The window is the ramp plus ln(1/tol) slowest time constants of the bus linearised (drivers as
* INV_X4's settling resistance measured at this corner by partivolt.char.drive, the Maxwell C and
* R of the lines), with a margin: every line settles in it, whatever the pattern. The step
* (1.818e-12 s, also the largest) is the fastest edge at the corner (input ramp or receiver output)
* over a fixed count. Nothing is measured in the deck: partivolt.wrtp.accuracy measures the saved
* waveforms and first proves, per line and edge, that the far end and the receiver output are
* within 0.5 % of VDD of their rails (a quiet line: its rest level) at the end of the window.

.include "kit_section.spice"
.include "INV_X4.sp"
.include "INV_X1.sp"
.temp 100
.options method=trap

VPWR vdd 0 1.95
VGND vss 0 0

* --- drivers, receivers, input ramps -----------------------------------------
VIN1 in1 0 PWL(0.000000e+00 0.000000e+00 2.373878e-09 0.000000e+00)
XDRV1 in1 l1_0 vdd vss vdd vss INV_X4
XRCV1 l1_10 out1 vdd vss vdd vss INV_X1
CLOAD1 out1 0 5e-15
VIN2 in2 0 PWL(0.000000e+00 0.000000e+00 5.000000e-11 0.000000e+00 1.333333e-10 1.950000e+00 1.211939e-09 1.950000e+00 1.295272e-09 0.000000e+00 2.373878e-09 0.000000e+00)
XDRV2 in2 l2_0 vdd vss vdd vss INV_X4
XRCV2 l2_10 out2 vdd vss vdd vss INV_X1
CLOAD2 out2 0 5e-15
VIN3 in3 0 PWL(0.000000e+00 0.000000e+00 2.373878e-09 0.000000e+00)
XDRV3 in3 l3_0 vdd vss vdd vss INV_X4
XRCV3 l3_10 out3 vdd vss vdd vss INV_X1
CLOAD3 out3 0 5e-15
VIN4 in4 0 PWL(0.000000e+00 0.000000e+00 2.373878e-09 0.000000e+00)
XDRV4 in4 l4_0 vdd vss vdd vss INV_X4
XRCV4 l4_10 out4 vdd vss vdd vss INV_X1
CLOAD4 out4 0 5e-15

* --- series R and L of each section ------------------------------------------
R1_1 l1_0 a1_1 30.6012
L1_1 a1_1 l1_1 4.56507e-11
R1_2 l1_1 a1_2 30.6012
L1_2 a1_2 l1_2 4.56507e-11
R1_3 l1_2 a1_3 30.6012
L1_3 a1_3 l1_3 4.56507e-11
R1_4 l1_3 a1_4 30.6012
L1_4 a1_4 l1_4 4.56507e-11
R1_5 l1_4 a1_5 30.6012
L1_5 a1_5 l1_5 4.56507e-11
R1_6 l1_5 a1_6 30.6012
L1_6 a1_6 l1_6 4.56507e-11
R1_7 l1_6 a1_7 30.6012
L1_7 a1_7 l1_7 4.56507e-11
R1_8 l1_7 a1_8 30.6012
L1_8 a1_8 l1_8 4.56507e-11
R1_9 l1_8 a1_9 30.6012
L1_9 a1_9 l1_9 4.56507e-11
R1_10 l1_9 a1_10 30.6012
L1_10 a1_10 l1_10 4.56507e-11
R2_1 l2_0 a2_1 30.6012
L2_1 a2_1 l2_1 4.56507e-11
R2_2 l2_1 a2_2 30.6012
L2_2 a2_2 l2_2 4.56507e-11
R2_3 l2_2 a2_3 30.6012
L2_3 a2_3 l2_3 4.56507e-11
R2_4 l2_3 a2_4 30.6012
L2_4 a2_4 l2_4 4.56507e-11
R2_5 l2_4 a2_5 30.6012
L2_5 a2_5 l2_5 4.56507e-11
R2_6 l2_5 a2_6 30.6012
L2_6 a2_6 l2_6 4.56507e-11
R2_7 l2_6 a2_7 30.6012
L2_7 a2_7 l2_7 4.56507e-11
R2_8 l2_7 a2_8 30.6012
L2_8 a2_8 l2_8 4.56507e-11
R2_9 l2_8 a2_9 30.6012
L2_9 a2_9 l2_9 4.56507e-11
R2_10 l2_9 a2_10 30.6012
L2_10 a2_10 l2_10 4.56507e-11
R3_1 l3_0 a3_1 30.6012
L3_1 a3_1 l3_1 4.56507e-11
R3_2 l3_1 a3_2 30.6012
L3_2 a3_2 l3_2 4.56507e-11
R3_3 l3_2 a3_3 30.6012
L3_3 a3_3 l3_3 4.56507e-11
R3_4 l3_3 a3_4 30.6012
L3_4 a3_4 l3_4 4.56507e-11
R3_5 l3_4 a3_5 30.6012
L3_5 a3_5 l3_5 4.56507e-11
R3_6 l3_5 a3_6 30.6012
L3_6 a3_6 l3_6 4.56507e-11
R3_7 l3_6 a3_7 30.6012
L3_7 a3_7 l3_7 4.56507e-11
R3_8 l3_7 a3_8 30.6012
L3_8 a3_8 l3_8 4.56507e-11
R3_9 l3_8 a3_9 30.6012
L3_9 a3_9 l3_9 4.56507e-11
R3_10 l3_9 a3_10 30.6012
L3_10 a3_10 l3_10 4.56507e-11
R4_1 l4_0 a4_1 30.6012
L4_1 a4_1 l4_1 4.56507e-11
R4_2 l4_1 a4_2 30.6012
L4_2 a4_2 l4_2 4.56507e-11
R4_3 l4_2 a4_3 30.6012
L4_3 a4_3 l4_3 4.56507e-11
R4_4 l4_3 a4_4 30.6012
L4_4 a4_4 l4_4 4.56507e-11
R4_5 l4_4 a4_5 30.6012
L4_5 a4_5 l4_5 4.56507e-11
R4_6 l4_5 a4_6 30.6012
L4_6 a4_6 l4_6 4.56507e-11
R4_7 l4_6 a4_7 30.6012
L4_7 a4_7 l4_7 4.56507e-11
R4_8 l4_7 a4_8 30.6012
L4_8 a4_8 l4_8 4.56507e-11
R4_9 l4_8 a4_9 30.6012
L4_9 a4_9 l4_9 4.56507e-11
R4_10 l4_9 a4_10 30.6012
L4_10 a4_10 l4_10 4.56507e-11

* --- capacitance of each node to ground --------------------------------------
CG1_0 l1_0 0 7.822725e-16
CG1_1 l1_1 0 1.564545e-15
CG1_2 l1_2 0 1.564545e-15
CG1_3 l1_3 0 1.564545e-15
CG1_4 l1_4 0 1.564545e-15
CG1_5 l1_5 0 1.564545e-15
CG1_6 l1_6 0 1.564545e-15
CG1_7 l1_7 0 1.564545e-15
CG1_8 l1_8 0 1.564545e-15
CG1_9 l1_9 0 1.564545e-15
CG1_10 l1_10 0 7.822725e-16
CG2_0 l2_0 0 2.639115e-16
CG2_1 l2_1 0 5.27823e-16
CG2_2 l2_2 0 5.27823e-16
CG2_3 l2_3 0 5.27823e-16
CG2_4 l2_4 0 5.27823e-16
CG2_5 l2_5 0 5.27823e-16
CG2_6 l2_6 0 5.27823e-16
CG2_7 l2_7 0 5.27823e-16
CG2_8 l2_8 0 5.27823e-16
CG2_9 l2_9 0 5.27823e-16
CG2_10 l2_10 0 2.639115e-16
CG3_0 l3_0 0 2.639115e-16
CG3_1 l3_1 0 5.27823e-16
CG3_2 l3_2 0 5.27823e-16
CG3_3 l3_3 0 5.27823e-16
CG3_4 l3_4 0 5.27823e-16
CG3_5 l3_5 0 5.27823e-16
CG3_6 l3_6 0 5.27823e-16
CG3_7 l3_7 0 5.27823e-16
CG3_8 l3_8 0 5.27823e-16
CG3_9 l3_9 0 5.27823e-16
CG3_10 l3_10 0 2.639115e-16
CG4_0 l4_0 0 7.822725e-16
CG4_1 l4_1 0 1.564545e-15
CG4_2 l4_2 0 1.564545e-15
CG4_3 l4_3 0 1.564545e-15
CG4_4 l4_4 0 1.564545e-15
CG4_5 l4_5 0 1.564545e-15
CG4_6 l4_6 0 1.564545e-15
CG4_7 l4_7 0 1.564545e-15
CG4_8 l4_8 0 1.564545e-15
CG4_9 l4_9 0 1.564545e-15
CG4_10 l4_10 0 7.822725e-16

* --- coupling capacitance between lines ----------------------------------------
CC1_2_0 l1_0 l2_0 1.692315e-15
CC1_2_1 l1_1 l2_1 3.38463e-15
CC1_2_2 l1_2 l2_2 3.38463e-15
CC1_2_3 l1_3 l2_3 3.38463e-15
CC1_2_4 l1_4 l2_4 3.38463e-15
CC1_2_5 l1_5 l2_5 3.38463e-15
CC1_2_6 l1_6 l2_6 3.38463e-15
CC1_2_7 l1_7 l2_7 3.38463e-15
CC1_2_8 l1_8 l2_8 3.38463e-15
CC1_2_9 l1_9 l2_9 3.38463e-15
CC1_2_10 l1_10 l2_10 1.692315e-15
CC2_3_0 l2_0 l3_0 1.692315e-15
CC2_3_1 l2_1 l3_1 3.38463e-15
CC2_3_2 l2_2 l3_2 3.38463e-15
CC2_3_3 l2_3 l3_3 3.38463e-15
CC2_3_4 l2_4 l3_4 3.38463e-15
CC2_3_5 l2_5 l3_5 3.38463e-15
CC2_3_6 l2_6 l3_6 3.38463e-15
CC2_3_7 l2_7 l3_7 3.38463e-15
CC2_3_8 l2_8 l3_8 3.38463e-15
CC2_3_9 l2_9 l3_9 3.38463e-15
CC2_3_10 l2_10 l3_10 1.692315e-15
CC3_4_0 l3_0 l4_0 1.692315e-15
CC3_4_1 l3_1 l4_1 3.38463e-15
CC3_4_2 l3_2 l4_2 3.38463e-15
CC3_4_3 l3_3 l4_3 3.38463e-15
CC3_4_4 l3_4 l4_4 3.38463e-15
CC3_4_5 l3_5 l4_5 3.38463e-15
CC3_4_6 l3_6 l4_6 3.38463e-15
CC3_4_7 l3_7 l4_7 3.38463e-15
CC3_4_8 l3_8 l4_8 3.38463e-15
CC3_4_9 l3_9 l4_9 3.38463e-15
CC3_4_10 l3_10 l4_10 1.692315e-15

* --- mutual inductance between the lines' section inductors ------------------
K1_2_1 L1_1 L2_1 0.864913353
K1_2_2 L1_2 L2_2 0.864913353
K1_2_3 L1_3 L2_3 0.864913353
K1_2_4 L1_4 L2_4 0.864913353
K1_2_5 L1_5 L2_5 0.864913353
K1_2_6 L1_6 L2_6 0.864913353
K1_2_7 L1_7 L2_7 0.864913353
K1_2_8 L1_8 L2_8 0.864913353
K1_2_9 L1_9 L2_9 0.864913353
K1_2_10 L1_10 L2_10 0.864913353
K1_3_1 L1_1 L3_1 0.78239326
K1_3_2 L1_2 L3_2 0.78239326
K1_3_3 L1_3 L3_3 0.78239326
K1_3_4 L1_4 L3_4 0.78239326
K1_3_5 L1_5 L3_5 0.78239326
K1_3_6 L1_6 L3_6 0.78239326
K1_3_7 L1_7 L3_7 0.78239326
K1_3_8 L1_8 L3_8 0.78239326
K1_3_9 L1_9 L3_9 0.78239326
K1_3_10 L1_10 L3_10 0.78239326
K1_4_1 L1_1 L4_1 0.731062174
K1_4_2 L1_2 L4_2 0.731062174
K1_4_3 L1_3 L4_3 0.731062174
K1_4_4 L1_4 L4_4 0.731062174
K1_4_5 L1_5 L4_5 0.731062174
K1_4_6 L1_6 L4_6 0.731062174
K1_4_7 L1_7 L4_7 0.731062174
K1_4_8 L1_8 L4_8 0.731062174
K1_4_9 L1_9 L4_9 0.731062174
K1_4_10 L1_10 L4_10 0.731062174
K2_3_1 L2_1 L3_1 0.864913353
K2_3_2 L2_2 L3_2 0.864913353
K2_3_3 L2_3 L3_3 0.864913353
K2_3_4 L2_4 L3_4 0.864913353
K2_3_5 L2_5 L3_5 0.864913353
K2_3_6 L2_6 L3_6 0.864913353
K2_3_7 L2_7 L3_7 0.864913353
K2_3_8 L2_8 L3_8 0.864913353
K2_3_9 L2_9 L3_9 0.864913353
K2_3_10 L2_10 L3_10 0.864913353
K2_4_1 L2_1 L4_1 0.78239326
K2_4_2 L2_2 L4_2 0.78239326
K2_4_3 L2_3 L4_3 0.78239326
K2_4_4 L2_4 L4_4 0.78239326
K2_4_5 L2_5 L4_5 0.78239326
K2_4_6 L2_6 L4_6 0.78239326
K2_4_7 L2_7 L4_7 0.78239326
K2_4_8 L2_8 L4_8 0.78239326
K2_4_9 L2_9 L4_9 0.78239326
K2_4_10 L2_10 L4_10 0.78239326
K3_4_1 L3_1 L4_1 0.864913353
K3_4_2 L3_2 L4_2 0.864913353
K3_4_3 L3_3 L4_3 0.864913353
K3_4_4 L3_4 L4_4 0.864913353
K3_4_5 L3_5 L4_5 0.864913353
K3_4_6 L3_6 L4_6 0.864913353
K3_4_7 L3_7 L4_7 0.864913353
K3_4_8 L3_8 L4_8 0.864913353
K3_4_9 L3_9 L4_9 0.864913353
K3_4_10 L3_10 L4_10 0.864913353


.tran 1.818e-12 2.373878e-09 0 1.818e-12
.save v(in1) v(out1) v(l1_0) v(l1_1) v(l1_2) v(l1_3) v(l1_4) v(l1_5) v(l1_6) v(l1_7) v(l1_8) v(l1_9) v(l1_10) v(a1_1) v(a1_2) v(a1_3) v(a1_4) v(a1_5) v(a1_6) v(a1_7) v(a1_8) v(a1_9) v(a1_10) i(l1_1) i(l1_2) i(l1_3) i(l1_4) i(l1_5) i(l1_6) i(l1_7) i(l1_8) i(l1_9) i(l1_10) @cg1_0[i] @cg1_1[i] @cg1_2[i] @cg1_3[i] @cg1_4[i] @cg1_5[i] @cg1_6[i] @cg1_7[i] @cg1_8[i] @cg1_9[i] @cg1_10[i] v(in2) v(out2) v(l2_0) v(l2_1) v(l2_2) v(l2_3) v(l2_4) v(l2_5) v(l2_6) v(l2_7) v(l2_8) v(l2_9) v(l2_10) v(a2_1) v(a2_2) v(a2_3) v(a2_4) v(a2_5) v(a2_6) v(a2_7) v(a2_8) v(a2_9) v(a2_10) i(l2_1) i(l2_2) i(l2_3) i(l2_4) i(l2_5) i(l2_6) i(l2_7) i(l2_8) i(l2_9) i(l2_10) @cg2_0[i] @cg2_1[i] @cg2_2[i] @cg2_3[i] @cg2_4[i] @cg2_5[i] @cg2_6[i] @cg2_7[i] @cg2_8[i] @cg2_9[i] @cg2_10[i] v(in3) v(out3) v(l3_0) v(l3_1) v(l3_2) v(l3_3) v(l3_4) v(l3_5) v(l3_6) v(l3_7) v(l3_8) v(l3_9) v(l3_10) v(a3_1) v(a3_2) v(a3_3) v(a3_4) v(a3_5) v(a3_6) v(a3_7) v(a3_8) v(a3_9) v(a3_10) i(l3_1) i(l3_2) i(l3_3) i(l3_4) i(l3_5) i(l3_6) i(l3_7) i(l3_8) i(l3_9) i(l3_10) @cg3_0[i] @cg3_1[i] @cg3_2[i] @cg3_3[i] @cg3_4[i] @cg3_5[i] @cg3_6[i] @cg3_7[i] @cg3_8[i] @cg3_9[i] @cg3_10[i] v(in4) v(out4) v(l4_0) v(l4_1) v(l4_2) v(l4_3) v(l4_4) v(l4_5) v(l4_6) v(l4_7) v(l4_8) v(l4_9) v(l4_10) v(a4_1) v(a4_2) v(a4_3) v(a4_4) v(a4_5) v(a4_6) v(a4_7) v(a4_8) v(a4_9) v(a4_10) i(l4_1) i(l4_2) i(l4_3) i(l4_4) i(l4_5) i(l4_6) i(l4_7) i(l4_8) i(l4_9) i(l4_10) @cg4_0[i] @cg4_1[i] @cg4_2[i] @cg4_3[i] @cg4_4[i] @cg4_5[i] @cg4_6[i] @cg4_7[i] @cg4_8[i] @cg4_9[i] @cg4_10[i]
.end

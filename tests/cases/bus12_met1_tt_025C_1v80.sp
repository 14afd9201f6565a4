* Partivolt bus, fully coupled: 12 lines of met1, 300 um, 10 pi sections a line.
* Corner tt_025C_1v80: section tt, 1.8 V, 25 C. Pattern 'single'.
*
* Line k has nodes l<k>_0 (driver output) .. l<k>_10 (far end, receiver input).
* A section s of line k: R<k>_<s> from l<k>_<s-1> to a<k>_<s>, L<k>_<s> from a<k>_<s> to l<k>_<s>.
* Pi sections: each node holds half of each adjacent section's C (ground and coupling), so the
* end nodes hold half a section's C and the inner nodes a whole one. The inductors of section s of
* every line are coupled by K = L_ij / sqrt(L_ii L_jj) (p.u.l. partial inductances).
* Drivers: INV_X4 from ideal input ramps; receivers: INV_X1 loaded by the SDC output load.
* Values are written per element (ohm, H, F); the p.u.l. matrices are in the bus case file.
* kit_section.spice: the kit's section tt written out beside the deck (partivolt.kit.Kit.write_section);
* INV_X4.sp, INV_X1.sp: the project's cells (tests/cases/).
*
* Stimulus (partivolt.wrtp.patterns): input ramps of the SDC input transition; the victim's input
* rises at 50 ps and falls one window (1.612083e-09 s) later, and the run ends a window after that.
* The window is the ramp plus ln(1/tol) slowest time constants of the bus linearised (drivers as
* INV_X4's settling resistance measured at this corner by partivolt.char.drive, the Maxwell C and
* R of the lines), with a margin: every line settles in it, whatever the pattern. The step
* (2.075e-12 s, also the largest) is the fastest edge at the corner (input ramp or receiver output)
* over a fixed count. Nothing is measured in the deck: partivolt.wrtp.accuracy measures the saved
* waveforms and first proves, per line and edge, that the far end and the receiver output are
* within 0.5 % of VDD of their rails (a quiet line: its rest level) at the end of the window.

.include "kit_section.spice"
.include "INV_X4.sp"
.include "INV_X1.sp"
.temp 25
.options method=trap

VPWR vdd 0 1.8
VGND vss 0 0

* --- drivers, receivers, input ramps -----------------------------------------
VIN1 in1 0 PWL(0.000000e+00 0.000000e+00 3.274166e-09 0.000000e+00)
XDRV1 in1 l1_0 vdd vss vdd vss INV_X4
XRCV1 l1_10 out1 vdd vss vdd vss INV_X1
CLOAD1 out1 0 5e-15
VIN2 in2 0 PWL(0.000000e+00 0.000000e+00 3.274166e-09 0.000000e+00)
XDRV2 in2 l2_0 vdd vss vdd vss INV_X4
XRCV2 l2_10 out2 vdd vss vdd vss INV_X1
CLOAD2 out2 0 5e-15
VIN3 in3 0 PWL(0.000000e+00 0.000000e+00 3.274166e-09 0.000000e+00)
XDRV3 in3 l3_0 vdd vss vdd vss INV_X4
XRCV3 l3_10 out3 vdd vss vdd vss INV_X1
CLOAD3 out3 0 5e-15
VIN4 in4 0 PWL(0.000000e+00 0.000000e+00 3.274166e-09 0.000000e+00)
XDRV4 in4 l4_0 vdd vss vdd vss INV_X4
XRCV4 l4_10 out4 vdd vss vdd vss INV_X1
CLOAD4 out4 0 5e-15
VIN5 in5 0 PWL(0.000000e+00 0.000000e+00 3.274166e-09 0.000000e+00)
XDRV5 in5 l5_0 vdd vss vdd vss INV_X4
XRCV5 l5_10 out5 vdd vss vdd vss INV_X1
CLOAD5 out5 0 5e-15
VIN6 in6 0 PWL(0.000000e+00 0.000000e+00 5.000000e-11 0.000000e+00 1.333333e-10 1.800000e+00 1.662083e-09 1.800000e+00 1.745416e-09 0.000000e+00 3.274166e-09 0.000000e+00)
XDRV6 in6 l6_0 vdd vss vdd vss INV_X4
XRCV6 l6_10 out6 vdd vss vdd vss INV_X1
CLOAD6 out6 0 5e-15
VIN7 in7 0 PWL(0.000000e+00 0.000000e+00 3.274166e-09 0.000000e+00)
XDRV7 in7 l7_0 vdd vss vdd vss INV_X4
XRCV7 l7_10 out7 vdd vss vdd vss INV_X1
CLOAD7 out7 0 5e-15
VIN8 in8 0 PWL(0.000000e+00 0.000000e+00 3.274166e-09 0.000000e+00)
XDRV8 in8 l8_0 vdd vss vdd vss INV_X4
XRCV8 l8_10 out8 vdd vss vdd vss INV_X1
CLOAD8 out8 0 5e-15
VIN9 in9 0 PWL(0.000000e+00 0.000000e+00 3.274166e-09 0.000000e+00)
XDRV9 in9 l9_0 vdd vss vdd vss INV_X4
XRCV9 l9_10 out9 vdd vss vdd vss INV_X1
CLOAD9 out9 0 5e-15
VIN10 in10 0 PWL(0.000000e+00 0.000000e+00 3.274166e-09 0.000000e+00)
XDRV10 in10 l10_0 vdd vss vdd vss INV_X4
XRCV10 l10_10 out10 vdd vss vdd vss INV_X1
CLOAD10 out10 0 5e-15
VIN11 in11 0 PWL(0.000000e+00 0.000000e+00 3.274166e-09 0.000000e+00)
XDRV11 in11 l11_0 vdd vss vdd vss INV_X4
XRCV11 l11_10 out11 vdd vss vdd vss INV_X1
CLOAD11 out11 0 5e-15
VIN12 in12 0 PWL(0.000000e+00 0.000000e+00 3.274166e-09 0.000000e+00)
XDRV12 in12 l12_0 vdd vss vdd vss INV_X4
XRCV12 l12_10 out12 vdd vss vdd vss INV_X1
CLOAD12 out12 0 5e-15

* --- series R and L of each section ------------------------------------------
R1_1 l1_0 a1_1 36.2466
L1_1 a1_1 l1_1 4.56507e-11
R1_2 l1_1 a1_2 36.2466
L1_2 a1_2 l1_2 4.56507e-11
R1_3 l1_2 a1_3 36.2466
L1_3 a1_3 l1_3 4.56507e-11
R1_4 l1_3 a1_4 36.2466
L1_4 a1_4 l1_4 4.56507e-11
R1_5 l1_4 a1_5 36.2466
L1_5 a1_5 l1_5 4.56507e-11
R1_6 l1_5 a1_6 36.2466
L1_6 a1_6 l1_6 4.56507e-11
R1_7 l1_6 a1_7 36.2466
L1_7 a1_7 l1_7 4.56507e-11
R1_8 l1_7 a1_8 36.2466
L1_8 a1_8 l1_8 4.56507e-11
R1_9 l1_8 a1_9 36.2466
L1_9 a1_9 l1_9 4.56507e-11
R1_10 l1_9 a1_10 36.2466
L1_10 a1_10 l1_10 4.56507e-11
R2_1 l2_0 a2_1 36.2466
L2_1 a2_1 l2_1 4.56507e-11
R2_2 l2_1 a2_2 36.2466
L2_2 a2_2 l2_2 4.56507e-11
R2_3 l2_2 a2_3 36.2466
L2_3 a2_3 l2_3 4.56507e-11
R2_4 l2_3 a2_4 36.2466
L2_4 a2_4 l2_4 4.56507e-11
R2_5 l2_4 a2_5 36.2466
L2_5 a2_5 l2_5 4.56507e-11
R2_6 l2_5 a2_6 36.2466
L2_6 a2_6 l2_6 4.56507e-11
R2_7 l2_6 a2_7 36.2466
L2_7 a2_7 l2_7 4.56507e-11
R2_8 l2_7 a2_8 36.2466
L2_8 a2_8 l2_8 4.56507e-11
R2_9 l2_8 a2_9 36.2466
L2_9 a2_9 l2_9 4.56507e-11
R2_10 l2_9 a2_10 36.2466
L2_10 a2_10 l2_10 4.56507e-11
R3_1 l3_0 a3_1 36.2466
L3_1 a3_1 l3_1 4.56507e-11
R3_2 l3_1 a3_2 36.2466
L3_2 a3_2 l3_2 4.56507e-11
R3_3 l3_2 a3_3 36.2466
L3_3 a3_3 l3_3 4.56507e-11
R3_4 l3_3 a3_4 36.2466
L3_4 a3_4 l3_4 4.56507e-11
R3_5 l3_4 a3_5 36.2466
L3_5 a3_5 l3_5 4.56507e-11
R3_6 l3_5 a3_6 36.2466
L3_6 a3_6 l3_6 4.56507e-11
R3_7 l3_6 a3_7 36.2466
L3_7 a3_7 l3_7 4.56507e-11
R3_8 l3_7 a3_8 36.2466
L3_8 a3_8 l3_8 4.56507e-11
R3_9 l3_8 a3_9 36.2466
L3_9 a3_9 l3_9 4.56507e-11
R3_10 l3_9 a3_10 36.2466
L3_10 a3_10 l3_10 4.56507e-11
R4_1 l4_0 a4_1 36.2466
L4_1 a4_1 l4_1 4.56507e-11
R4_2 l4_1 a4_2 36.2466
L4_2 a4_2 l4_2 4.56507e-11
R4_3 l4_2 a4_3 36.2466
L4_3 a4_3 l4_3 4.56507e-11
R4_4 l4_3 a4_4 36.2466
L4_4 a4_4 l4_4 4.56507e-11
R4_5 l4_4 a4_5 36.2466
L4_5 a4_5 l4_5 4.56507e-11
R4_6 l4_5 a4_6 36.2466
L4_6 a4_6 l4_6 4.56507e-11
R4_7 l4_6 a4_7 36.2466
L4_7 a4_7 l4_7 4.56507e-11
R4_8 l4_7 a4_8 36.2466
L4_8 a4_8 l4_8 4.56507e-11
R4_9 l4_8 a4_9 36.2466
L4_9 a4_9 l4_9 4.56507e-11
R4_10 l4_9 a4_10 36.2466
L4_10 a4_10 l4_10 4.56507e-11
R5_1 l5_0 a5_1 36.2466
L5_1 a5_1 l5_1 4.56507e-11
R5_2 l5_1 a5_2 36.2466
L5_2 a5_2 l5_2 4.56507e-11
R5_3 l5_2 a5_3 36.2466
L5_3 a5_3 l5_3 4.56507e-11
R5_4 l5_3 a5_4 36.2466
L5_4 a5_4 l5_4 4.56507e-11
R5_5 l5_4 a5_5 36.2466
L5_5 a5_5 l5_5 4.56507e-11
R5_6 l5_5 a5_6 36.2466
L5_6 a5_6 l5_6 4.56507e-11
R5_7 l5_6 a5_7 36.2466
L5_7 a5_7 l5_7 4.56507e-11
R5_8 l5_7 a5_8 36.2466
L5_8 a5_8 l5_8 4.56507e-11
R5_9 l5_8 a5_9 36.2466
L5_9 a5_9 l5_9 4.56507e-11
R5_10 l5_9 a5_10 36.2466
L5_10 a5_10 l5_10 4.56507e-11
R6_1 l6_0 a6_1 36.2466
L6_1 a6_1 l6_1 4.56507e-11
R6_2 l6_1 a6_2 36.2466
L6_2 a6_2 l6_2 4.56507e-11
R6_3 l6_2 a6_3 36.2466
L6_3 a6_3 l6_3 4.56507e-11
R6_4 l6_3 a6_4 36.2466
L6_4 a6_4 l6_4 4.56507e-11
R6_5 l6_4 a6_5 36.2466
L6_5 a6_5 l6_5 4.56507e-11
R6_6 l6_5 a6_6 36.2466
L6_6 a6_6 l6_6 4.56507e-11
R6_7 l6_6 a6_7 36.2466
L6_7 a6_7 l6_7 4.56507e-11
R6_8 l6_7 a6_8 36.2466
L6_8 a6_8 l6_8 4.56507e-11
R6_9 l6_8 a6_9 36.2466
L6_9 a6_9 l6_9 4.56507e-11
R6_10 l6_9 a6_10 36.2466
L6_10 a6_10 l6_10 4.56507e-11
R7_1 l7_0 a7_1 36.2466
L7_1 a7_1 l7_1 4.56507e-11
R7_2 l7_1 a7_2 36.2466
L7_2 a7_2 l7_2 4.56507e-11
R7_3 l7_2 a7_3 36.2466
L7_3 a7_3 l7_3 4.56507e-11
R7_4 l7_3 a7_4 36.2466
L7_4 a7_4 l7_4 4.56507e-11
R7_5 l7_4 a7_5 36.2466
L7_5 a7_5 l7_5 4.56507e-11
R7_6 l7_5 a7_6 36.2466
L7_6 a7_6 l7_6 4.56507e-11
R7_7 l7_6 a7_7 36.2466
L7_7 a7_7 l7_7 4.56507e-11
R7_8 l7_7 a7_8 36.2466
L7_8 a7_8 l7_8 4.56507e-11
R7_9 l7_8 a7_9 36.2466
L7_9 a7_9 l7_9 4.56507e-11
R7_10 l7_9 a7_10 36.2466
L7_10 a7_10 l7_10 4.56507e-11
R8_1 l8_0 a8_1 36.2466
L8_1 a8_1 l8_1 4.56507e-11
R8_2 l8_1 a8_2 36.2466
L8_2 a8_2 l8_2 4.56507e-11
R8_3 l8_2 a8_3 36.2466
L8_3 a8_3 l8_3 4.56507e-11
R8_4 l8_3 a8_4 36.2466
L8_4 a8_4 l8_4 4.56507e-11
R8_5 l8_4 a8_5 36.2466
L8_5 a8_5 l8_5 4.56507e-11
R8_6 l8_5 a8_6 36.2466
L8_6 a8_6 l8_6 4.56507e-11
R8_7 l8_6 a8_7 36.2466
L8_7 a8_7 l8_7 4.56507e-11
R8_8 l8_7 a8_8 36.2466
L8_8 a8_8 l8_8 4.56507e-11
R8_9 l8_8 a8_9 36.2466
L8_9 a8_9 l8_9 4.56507e-11
R8_10 l8_9 a8_10 36.2466
L8_10 a8_10 l8_10 4.56507e-11
R9_1 l9_0 a9_1 36.2466
L9_1 a9_1 l9_1 4.56507e-11
R9_2 l9_1 a9_2 36.2466
L9_2 a9_2 l9_2 4.56507e-11
R9_3 l9_2 a9_3 36.2466
L9_3 a9_3 l9_3 4.56507e-11
R9_4 l9_3 a9_4 36.2466
L9_4 a9_4 l9_4 4.56507e-11
R9_5 l9_4 a9_5 36.2466
L9_5 a9_5 l9_5 4.56507e-11
R9_6 l9_5 a9_6 36.2466
L9_6 a9_6 l9_6 4.56507e-11
R9_7 l9_6 a9_7 36.2466
L9_7 a9_7 l9_7 4.56507e-11
R9_8 l9_7 a9_8 36.2466
L9_8 a9_8 l9_8 4.56507e-11
R9_9 l9_8 a9_9 36.2466
L9_9 a9_9 l9_9 4.56507e-11
R9_10 l9_9 a9_10 36.2466
L9_10 a9_10 l9_10 4.56507e-11
R10_1 l10_0 a10_1 36.2466
L10_1 a10_1 l10_1 4.56507e-11
R10_2 l10_1 a10_2 36.2466
L10_2 a10_2 l10_2 4.56507e-11
R10_3 l10_2 a10_3 36.2466
L10_3 a10_3 l10_3 4.56507e-11
R10_4 l10_3 a10_4 36.2466
L10_4 a10_4 l10_4 4.56507e-11
R10_5 l10_4 a10_5 36.2466
L10_5 a10_5 l10_5 4.56507e-11
R10_6 l10_5 a10_6 36.2466
L10_6 a10_6 l10_6 4.56507e-11
R10_7 l10_6 a10_7 36.2466
L10_7 a10_7 l10_7 4.56507e-11
R10_8 l10_7 a10_8 36.2466
L10_8 a10_8 l10_8 4.56507e-11
R10_9 l10_8 a10_9 36.2466
L10_9 a10_9 l10_9 4.56507e-11
R10_10 l10_9 a10_10 36.2466
L10_10 a10_10 l10_10 4.56507e-11
R11_1 l11_0 a11_1 36.2466
L11_1 a11_1 l11_1 4.56507e-11
R11_2 l11_1 a11_2 36.2466
L11_2 a11_2 l11_2 4.56507e-11
R11_3 l11_2 a11_3 36.2466
L11_3 a11_3 l11_3 4.56507e-11
R11_4 l11_3 a11_4 36.2466
L11_4 a11_4 l11_4 4.56507e-11
R11_5 l11_4 a11_5 36.2466
L11_5 a11_5 l11_5 4.56507e-11
R11_6 l11_5 a11_6 36.2466
L11_6 a11_6 l11_6 4.56507e-11
R11_7 l11_6 a11_7 36.2466
L11_7 a11_7 l11_7 4.56507e-11
R11_8 l11_7 a11_8 36.2466
L11_8 a11_8 l11_8 4.56507e-11
R11_9 l11_8 a11_9 36.2466
L11_9 a11_9 l11_9 4.56507e-11
R11_10 l11_9 a11_10 36.2466
L11_10 a11_10 l11_10 4.56507e-11
R12_1 l12_0 a12_1 36.2466
L12_1 a12_1 l12_1 4.56507e-11
R12_2 l12_1 a12_2 36.2466
L12_2 a12_2 l12_2 4.56507e-11
R12_3 l12_2 a12_3 36.2466
L12_3 a12_3 l12_3 4.56507e-11
R12_4 l12_3 a12_4 36.2466
L12_4 a12_4 l12_4 4.56507e-11
R12_5 l12_4 a12_5 36.2466
L12_5 a12_5 l12_5 4.56507e-11
R12_6 l12_5 a12_6 36.2466
L12_6 a12_6 l12_6 4.56507e-11
R12_7 l12_6 a12_7 36.2466
L12_7 a12_7 l12_7 4.56507e-11
R12_8 l12_7 a12_8 36.2466
L12_8 a12_8 l12_8 4.56507e-11
R12_9 l12_8 a12_9 36.2466
L12_9 a12_9 l12_9 4.56507e-11
R12_10 l12_9 a12_10 36.2466
L12_10 a12_10 l12_10 4.56507e-11

* --- capacitance of each node to ground --------------------------------------
CG1_0 l1_0 0 8.424075e-16
CG1_1 l1_1 0 1.684815e-15
CG1_2 l1_2 0 1.684815e-15
CG1_3 l1_3 0 1.684815e-15
CG1_4 l1_4 0 1.684815e-15
CG1_5 l1_5 0 1.684815e-15
CG1_6 l1_6 0 1.684815e-15
CG1_7 l1_7 0 1.684815e-15
CG1_8 l1_8 0 1.684815e-15
CG1_9 l1_9 0 1.684815e-15
CG1_10 l1_10 0 8.424075e-16
CG2_0 l2_0 0 2.857245e-16
CG2_1 l2_1 0 5.71449e-16
CG2_2 l2_2 0 5.71449e-16
CG2_3 l2_3 0 5.71449e-16
CG2_4 l2_4 0 5.71449e-16
CG2_5 l2_5 0 5.71449e-16
CG2_6 l2_6 0 5.71449e-16
CG2_7 l2_7 0 5.71449e-16
CG2_8 l2_8 0 5.71449e-16
CG2_9 l2_9 0 5.71449e-16
CG2_10 l2_10 0 2.857245e-16
CG3_0 l3_0 0 2.857245e-16
CG3_1 l3_1 0 5.71449e-16
CG3_2 l3_2 0 5.71449e-16
CG3_3 l3_3 0 5.71449e-16
CG3_4 l3_4 0 5.71449e-16
CG3_5 l3_5 0 5.71449e-16
CG3_6 l3_6 0 5.71449e-16
CG3_7 l3_7 0 5.71449e-16
CG3_8 l3_8 0 5.71449e-16
CG3_9 l3_9 0 5.71449e-16
CG3_10 l3_10 0 2.857245e-16
CG4_0 l4_0 0 2.857245e-16
CG4_1 l4_1 0 5.71449e-16
CG4_2 l4_2 0 5.71449e-16
CG4_3 l4_3 0 5.71449e-16
CG4_4 l4_4 0 5.71449e-16
CG4_5 l4_5 0 5.71449e-16
CG4_6 l4_6 0 5.71449e-16
CG4_7 l4_7 0 5.71449e-16
CG4_8 l4_8 0 5.71449e-16
CG4_9 l4_9 0 5.71449e-16
CG4_10 l4_10 0 2.857245e-16
CG5_0 l5_0 0 2.857245e-16
CG5_1 l5_1 0 5.71449e-16
CG5_2 l5_2 0 5.71449e-16
CG5_3 l5_3 0 5.71449e-16
CG5_4 l5_4 0 5.71449e-16
CG5_5 l5_5 0 5.71449e-16
CG5_6 l5_6 0 5.71449e-16
CG5_7 l5_7 0 5.71449e-16
CG5_8 l5_8 0 5.71449e-16
CG5_9 l5_9 0 5.71449e-16
CG5_10 l5_10 0 2.857245e-16
CG6_0 l6_0 0 2.857245e-16
CG6_1 l6_1 0 5.71449e-16
CG6_2 l6_2 0 5.71449e-16
CG6_3 l6_3 0 5.71449e-16
CG6_4 l6_4 0 5.71449e-16
CG6_5 l6_5 0 5.71449e-16
CG6_6 l6_6 0 5.71449e-16
CG6_7 l6_7 0 5.71449e-16
CG6_8 l6_8 0 5.71449e-16
CG6_9 l6_9 0 5.71449e-16
CG6_10 l6_10 0 2.857245e-16
CG7_0 l7_0 0 2.857245e-16
CG7_1 l7_1 0 5.71449e-16
CG7_2 l7_2 0 5.71449e-16
CG7_3 l7_3 0 5.71449e-16
CG7_4 l7_4 0 5.71449e-16
CG7_5 l7_5 0 5.71449e-16
CG7_6 l7_6 0 5.71449e-16
CG7_7 l7_7 0 5.71449e-16
CG7_8 l7_8 0 5.71449e-16
CG7_9 l7_9 0 5.71449e-16
CG7_10 l7_10 0 2.857245e-16
CG8_0 l8_0 0 2.857245e-16
CG8_1 l8_1 0 5.71449e-16
CG8_2 l8_2 0 5.71449e-16
CG8_3 l8_3 0 5.71449e-16
CG8_4 l8_4 0 5.71449e-16
CG8_5 l8_5 0 5.71449e-16
CG8_6 l8_6 0 5.71449e-16
CG8_7 l8_7 0 5.71449e-16
CG8_8 l8_8 0 5.71449e-16
CG8_9 l8_9 0 5.71449e-16
CG8_10 l8_10 0 2.857245e-16
CG9_0 l9_0 0 2.857245e-16
CG9_1 l9_1 0 5.71449e-16
CG9_2 l9_2 0 5.71449e-16
CG9_3 l9_3 0 5.71449e-16
CG9_4 l9_4 0 5.71449e-16
CG9_5 l9_5 0 5.71449e-16
CG9_6 l9_6 0 5.71449e-16
CG9_7 l9_7 0 5.71449e-16
CG9_8 l9_8 0 5.71449e-16
CG9_9 l9_9 0 5.71449e-16
CG9_10 l9_10 0 2.857245e-16
CG10_0 l10_0 0 2.857245e-16
CG10_1 l10_1 0 5.71449e-16
CG10_2 l10_2 0 5.71449e-16
CG10_3 l10_3 0 5.71449e-16
CG10_4 l10_4 0 5.71449e-16
CG10_5 l10_5 0 5.71449e-16
CG10_6 l10_6 0 5.71449e-16
CG10_7 l10_7 0 5.71449e-16
CG10_8 l10_8 0 5.71449e-16
CG10_9 l10_9 0 5.71449e-16
CG10_10 l10_10 0 2.857245e-16
CG11_0 l11_0 0 2.857245e-16
CG11_1 l11_1 0 5.71449e-16
CG11_2 l11_2 0 5.71449e-16
CG11_3 l11_3 0 5.71449e-16
CG11_4 l11_4 0 5.71449e-16
CG11_5 l11_5 0 5.71449e-16
CG11_6 l11_6 0 5.71449e-16
CG11_7 l11_7 0 5.71449e-16
CG11_8 l11_8 0 5.71449e-16
CG11_9 l11_9 0 5.71449e-16
CG11_10 l11_10 0 2.857245e-16
CG12_0 l12_0 0 8.424075e-16
CG12_1 l12_1 0 1.684815e-15
CG12_2 l12_2 0 1.684815e-15
CG12_3 l12_3 0 1.684815e-15
CG12_4 l12_4 0 1.684815e-15
CG12_5 l12_5 0 1.684815e-15
CG12_6 l12_6 0 1.684815e-15
CG12_7 l12_7 0 1.684815e-15
CG12_8 l12_8 0 1.684815e-15
CG12_9 l12_9 0 1.684815e-15
CG12_10 l12_10 0 8.424075e-16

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
CC4_5_0 l4_0 l5_0 1.692315e-15
CC4_5_1 l4_1 l5_1 3.38463e-15
CC4_5_2 l4_2 l5_2 3.38463e-15
CC4_5_3 l4_3 l5_3 3.38463e-15
CC4_5_4 l4_4 l5_4 3.38463e-15
CC4_5_5 l4_5 l5_5 3.38463e-15
CC4_5_6 l4_6 l5_6 3.38463e-15
CC4_5_7 l4_7 l5_7 3.38463e-15
CC4_5_8 l4_8 l5_8 3.38463e-15
CC4_5_9 l4_9 l5_9 3.38463e-15
CC4_5_10 l4_10 l5_10 1.692315e-15
CC5_6_0 l5_0 l6_0 1.692315e-15
CC5_6_1 l5_1 l6_1 3.38463e-15
CC5_6_2 l5_2 l6_2 3.38463e-15
CC5_6_3 l5_3 l6_3 3.38463e-15
CC5_6_4 l5_4 l6_4 3.38463e-15
CC5_6_5 l5_5 l6_5 3.38463e-15
CC5_6_6 l5_6 l6_6 3.38463e-15
CC5_6_7 l5_7 l6_7 3.38463e-15
CC5_6_8 l5_8 l6_8 3.38463e-15
CC5_6_9 l5_9 l6_9 3.38463e-15
CC5_6_10 l5_10 l6_10 1.692315e-15
CC6_7_0 l6_0 l7_0 1.692315e-15
CC6_7_1 l6_1 l7_1 3.38463e-15
CC6_7_2 l6_2 l7_2 3.38463e-15
CC6_7_3 l6_3 l7_3 3.38463e-15
CC6_7_4 l6_4 l7_4 3.38463e-15
CC6_7_5 l6_5 l7_5 3.38463e-15
CC6_7_6 l6_6 l7_6 3.38463e-15
CC6_7_7 l6_7 l7_7 3.38463e-15
CC6_7_8 l6_8 l7_8 3.38463e-15
CC6_7_9 l6_9 l7_9 3.38463e-15
CC6_7_10 l6_10 l7_10 1.692315e-15
CC7_8_0 l7_0 l8_0 1.692315e-15
CC7_8_1 l7_1 l8_1 3.38463e-15
CC7_8_2 l7_2 l8_2 3.38463e-15
CC7_8_3 l7_3 l8_3 3.38463e-15
CC7_8_4 l7_4 l8_4 3.38463e-15
CC7_8_5 l7_5 l8_5 3.38463e-15
CC7_8_6 l7_6 l8_6 3.38463e-15
CC7_8_7 l7_7 l8_7 3.38463e-15
CC7_8_8 l7_8 l8_8 3.38463e-15
CC7_8_9 l7_9 l8_9 3.38463e-15
CC7_8_10 l7_10 l8_10 1.692315e-15
CC8_9_0 l8_0 l9_0 1.692315e-15
CC8_9_1 l8_1 l9_1 3.38463e-15
CC8_9_2 l8_2 l9_2 3.38463e-15
CC8_9_3 l8_3 l9_3 3.38463e-15
CC8_9_4 l8_4 l9_4 3.38463e-15
CC8_9_5 l8_5 l9_5 3.38463e-15
CC8_9_6 l8_6 l9_6 3.38463e-15
CC8_9_7 l8_7 l9_7 3.38463e-15
CC8_9_8 l8_8 l9_8 3.38463e-15
CC8_9_9 l8_9 l9_9 3.38463e-15
CC8_9_10 l8_10 l9_10 1.692315e-15
CC9_10_0 l9_0 l10_0 1.692315e-15
CC9_10_1 l9_1 l10_1 3.38463e-15
CC9_10_2 l9_2 l10_2 3.38463e-15
CC9_10_3 l9_3 l10_3 3.38463e-15
CC9_10_4 l9_4 l10_4 3.38463e-15
CC9_10_5 l9_5 l10_5 3.38463e-15
CC9_10_6 l9_6 l10_6 3.38463e-15
CC9_10_7 l9_7 l10_7 3.38463e-15
CC9_10_8 l9_8 l10_8 3.38463e-15
CC9_10_9 l9_9 l10_9 3.38463e-15
CC9_10_10 l9_10 l10_10 1.692315e-15
CC10_11_0 l10_0 l11_0 1.692315e-15
CC10_11_1 l10_1 l11_1 3.38463e-15
CC10_11_2 l10_2 l11_2 3.38463e-15
CC10_11_3 l10_3 l11_3 3.38463e-15
CC10_11_4 l10_4 l11_4 3.38463e-15
CC10_11_5 l10_5 l11_5 3.38463e-15
CC10_11_6 l10_6 l11_6 3.38463e-15
CC10_11_7 l10_7 l11_7 3.38463e-15
CC10_11_8 l10_8 l11_8 3.38463e-15
CC10_11_9 l10_9 l11_9 3.38463e-15
CC10_11_10 l10_10 l11_10 1.692315e-15
CC11_12_0 l11_0 l12_0 1.692315e-15
CC11_12_1 l11_1 l12_1 3.38463e-15
CC11_12_2 l11_2 l12_2 3.38463e-15
CC11_12_3 l11_3 l12_3 3.38463e-15
CC11_12_4 l11_4 l12_4 3.38463e-15
CC11_12_5 l11_5 l12_5 3.38463e-15
CC11_12_6 l11_6 l12_6 3.38463e-15
CC11_12_7 l11_7 l12_7 3.38463e-15
CC11_12_8 l11_8 l12_8 3.38463e-15
CC11_12_9 l11_9 l12_9 3.38463e-15
CC11_12_10 l11_10 l12_10 1.692315e-15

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
K1_5_1 L1_1 L5_1 0.694044122
K1_5_2 L1_2 L5_2 0.694044122
K1_5_3 L1_3 L5_3 0.694044122
K1_5_4 L1_4 L5_4 0.694044122
K1_5_5 L1_5 L5_5 0.694044122
K1_5_6 L1_6 L5_6 0.694044122
K1_5_7 L1_7 L5_7 0.694044122
K1_5_8 L1_8 L5_8 0.694044122
K1_5_9 L1_9 L5_9 0.694044122
K1_5_10 L1_10 L5_10 0.694044122
K1_6_1 L1_1 L6_1 0.665155189
K1_6_2 L1_2 L6_2 0.665155189
K1_6_3 L1_3 L6_3 0.665155189
K1_6_4 L1_4 L6_4 0.665155189
K1_6_5 L1_5 L6_5 0.665155189
K1_6_6 L1_6 L6_6 0.665155189
K1_6_7 L1_7 L6_7 0.665155189
K1_6_8 L1_8 L6_8 0.665155189
K1_6_9 L1_9 L6_9 0.665155189
K1_6_10 L1_10 L6_10 0.665155189
K1_7_1 L1_1 L7_1 0.641488082
K1_7_2 L1_2 L7_2 0.641488082
K1_7_3 L1_3 L7_3 0.641488082
K1_7_4 L1_4 L7_4 0.641488082
K1_7_5 L1_5 L7_5 0.641488082
K1_7_6 L1_6 L7_6 0.641488082
K1_7_7 L1_7 L7_7 0.641488082
K1_7_8 L1_8 L7_8 0.641488082
K1_7_9 L1_9 L7_9 0.641488082
K1_7_10 L1_10 L7_10 0.641488082
K1_8_1 L1_1 L8_1 0.621454436
K1_8_2 L1_2 L8_2 0.621454436
K1_8_3 L1_3 L8_3 0.621454436
K1_8_4 L1_4 L8_4 0.621454436
K1_8_5 L1_5 L8_5 0.621454436
K1_8_6 L1_6 L8_6 0.621454436
K1_8_7 L1_7 L8_7 0.621454436
K1_8_8 L1_8 L8_8 0.621454436
K1_8_9 L1_9 L8_9 0.621454436
K1_8_10 L1_10 L8_10 0.621454436
K1_9_1 L1_1 L9_1 0.604094132
K1_9_2 L1_2 L9_2 0.604094132
K1_9_3 L1_3 L9_3 0.604094132
K1_9_4 L1_4 L9_4 0.604094132
K1_9_5 L1_5 L9_5 0.604094132
K1_9_6 L1_6 L9_6 0.604094132
K1_9_7 L1_7 L9_7 0.604094132
K1_9_8 L1_8 L9_8 0.604094132
K1_9_9 L1_9 L9_9 0.604094132
K1_9_10 L1_10 L9_10 0.604094132
K1_10_1 L1_1 L10_1 0.588782209
K1_10_2 L1_2 L10_2 0.588782209
K1_10_3 L1_3 L10_3 0.588782209
K1_10_4 L1_4 L10_4 0.588782209
K1_10_5 L1_5 L10_5 0.588782209
K1_10_6 L1_6 L10_6 0.588782209
K1_10_7 L1_7 L10_7 0.588782209
K1_10_8 L1_8 L10_8 0.588782209
K1_10_9 L1_9 L10_9 0.588782209
K1_10_10 L1_10 L10_10 0.588782209
K1_11_1 L1_1 L11_1 0.575090196
K1_11_2 L1_2 L11_2 0.575090196
K1_11_3 L1_3 L11_3 0.575090196
K1_11_4 L1_4 L11_4 0.575090196
K1_11_5 L1_5 L11_5 0.575090196
K1_11_6 L1_6 L11_6 0.575090196
K1_11_7 L1_7 L11_7 0.575090196
K1_11_8 L1_8 L11_8 0.575090196
K1_11_9 L1_9 L11_9 0.575090196
K1_11_10 L1_10 L11_10 0.575090196
K1_12_1 L1_1 L12_1 0.562709882
K1_12_2 L1_2 L12_2 0.562709882
K1_12_3 L1_3 L12_3 0.562709882
K1_12_4 L1_4 L12_4 0.562709882
K1_12_5 L1_5 L12_5 0.562709882
K1_12_6 L1_6 L12_6 0.562709882
K1_12_7 L1_7 L12_7 0.562709882
K1_12_8 L1_8 L12_8 0.562709882
K1_12_9 L1_9 L12_9 0.562709882
K1_12_10 L1_10 L12_10 0.562709882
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
K2_5_1 L2_1 L5_1 0.731062174
K2_5_2 L2_2 L5_2 0.731062174
K2_5_3 L2_3 L5_3 0.731062174
K2_5_4 L2_4 L5_4 0.731062174
K2_5_5 L2_5 L5_5 0.731062174
K2_5_6 L2_6 L5_6 0.731062174
K2_5_7 L2_7 L5_7 0.731062174
K2_5_8 L2_8 L5_8 0.731062174
K2_5_9 L2_9 L5_9 0.731062174
K2_5_10 L2_10 L5_10 0.731062174
K2_6_1 L2_1 L6_1 0.694044122
K2_6_2 L2_2 L6_2 0.694044122
K2_6_3 L2_3 L6_3 0.694044122
K2_6_4 L2_4 L6_4 0.694044122
K2_6_5 L2_5 L6_5 0.694044122
K2_6_6 L2_6 L6_6 0.694044122
K2_6_7 L2_7 L6_7 0.694044122
K2_6_8 L2_8 L6_8 0.694044122
K2_6_9 L2_9 L6_9 0.694044122
K2_6_10 L2_10 L6_10 0.694044122
K2_7_1 L2_1 L7_1 0.665155189
K2_7_2 L2_2 L7_2 0.665155189
K2_7_3 L2_3 L7_3 0.665155189
K2_7_4 L2_4 L7_4 0.665155189
K2_7_5 L2_5 L7_5 0.665155189
K2_7_6 L2_6 L7_6 0.665155189
K2_7_7 L2_7 L7_7 0.665155189
K2_7_8 L2_8 L7_8 0.665155189
K2_7_9 L2_9 L7_9 0.665155189
K2_7_10 L2_10 L7_10 0.665155189
K2_8_1 L2_1 L8_1 0.641488082
K2_8_2 L2_2 L8_2 0.641488082
K2_8_3 L2_3 L8_3 0.641488082
K2_8_4 L2_4 L8_4 0.641488082
K2_8_5 L2_5 L8_5 0.641488082
K2_8_6 L2_6 L8_6 0.641488082
K2_8_7 L2_7 L8_7 0.641488082
K2_8_8 L2_8 L8_8 0.641488082
K2_8_9 L2_9 L8_9 0.641488082
K2_8_10 L2_10 L8_10 0.641488082
K2_9_1 L2_1 L9_1 0.621454436
K2_9_2 L2_2 L9_2 0.621454436
K2_9_3 L2_3 L9_3 0.621454436
K2_9_4 L2_4 L9_4 0.621454436
K2_9_5 L2_5 L9_5 0.621454436
K2_9_6 L2_6 L9_6 0.621454436
K2_9_7 L2_7 L9_7 0.621454436
K2_9_8 L2_8 L9_8 0.621454436
K2_9_9 L2_9 L9_9 0.621454436
K2_9_10 L2_10 L9_10 0.621454436
K2_10_1 L2_1 L10_1 0.604094132
K2_10_2 L2_2 L10_2 0.604094132
K2_10_3 L2_3 L10_3 0.604094132
K2_10_4 L2_4 L10_4 0.604094132
K2_10_5 L2_5 L10_5 0.604094132
K2_10_6 L2_6 L10_6 0.604094132
K2_10_7 L2_7 L10_7 0.604094132
K2_10_8 L2_8 L10_8 0.604094132
K2_10_9 L2_9 L10_9 0.604094132
K2_10_10 L2_10 L10_10 0.604094132
K2_11_1 L2_1 L11_1 0.588782209
K2_11_2 L2_2 L11_2 0.588782209
K2_11_3 L2_3 L11_3 0.588782209
K2_11_4 L2_4 L11_4 0.588782209
K2_11_5 L2_5 L11_5 0.588782209
K2_11_6 L2_6 L11_6 0.588782209
K2_11_7 L2_7 L11_7 0.588782209
K2_11_8 L2_8 L11_8 0.588782209
K2_11_9 L2_9 L11_9 0.588782209
K2_11_10 L2_10 L11_10 0.588782209
K2_12_1 L2_1 L12_1 0.575090196
K2_12_2 L2_2 L12_2 0.575090196
K2_12_3 L2_3 L12_3 0.575090196
K2_12_4 L2_4 L12_4 0.575090196
K2_12_5 L2_5 L12_5 0.575090196
K2_12_6 L2_6 L12_6 0.575090196
K2_12_7 L2_7 L12_7 0.575090196
K2_12_8 L2_8 L12_8 0.575090196
K2_12_9 L2_9 L12_9 0.575090196
K2_12_10 L2_10 L12_10 0.575090196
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
K3_5_1 L3_1 L5_1 0.78239326
K3_5_2 L3_2 L5_2 0.78239326
K3_5_3 L3_3 L5_3 0.78239326
K3_5_4 L3_4 L5_4 0.78239326
K3_5_5 L3_5 L5_5 0.78239326
K3_5_6 L3_6 L5_6 0.78239326
K3_5_7 L3_7 L5_7 0.78239326
K3_5_8 L3_8 L5_8 0.78239326
K3_5_9 L3_9 L5_9 0.78239326
K3_5_10 L3_10 L5_10 0.78239326
K3_6_1 L3_1 L6_1 0.731062174
K3_6_2 L3_2 L6_2 0.731062174
K3_6_3 L3_3 L6_3 0.731062174
K3_6_4 L3_4 L6_4 0.731062174
K3_6_5 L3_5 L6_5 0.731062174
K3_6_6 L3_6 L6_6 0.731062174
K3_6_7 L3_7 L6_7 0.731062174
K3_6_8 L3_8 L6_8 0.731062174
K3_6_9 L3_9 L6_9 0.731062174
K3_6_10 L3_10 L6_10 0.731062174
K3_7_1 L3_1 L7_1 0.694044122
K3_7_2 L3_2 L7_2 0.694044122
K3_7_3 L3_3 L7_3 0.694044122
K3_7_4 L3_4 L7_4 0.694044122
K3_7_5 L3_5 L7_5 0.694044122
K3_7_6 L3_6 L7_6 0.694044122
K3_7_7 L3_7 L7_7 0.694044122
K3_7_8 L3_8 L7_8 0.694044122
K3_7_9 L3_9 L7_9 0.694044122
K3_7_10 L3_10 L7_10 0.694044122
K3_8_1 L3_1 L8_1 0.665155189
K3_8_2 L3_2 L8_2 0.665155189
K3_8_3 L3_3 L8_3 0.665155189
K3_8_4 L3_4 L8_4 0.665155189
K3_8_5 L3_5 L8_5 0.665155189
K3_8_6 L3_6 L8_6 0.665155189
K3_8_7 L3_7 L8_7 0.665155189
K3_8_8 L3_8 L8_8 0.665155189
K3_8_9 L3_9 L8_9 0.665155189
K3_8_10 L3_10 L8_10 0.665155189
K3_9_1 L3_1 L9_1 0.641488082
K3_9_2 L3_2 L9_2 0.641488082
K3_9_3 L3_3 L9_3 0.641488082
K3_9_4 L3_4 L9_4 0.641488082
K3_9_5 L3_5 L9_5 0.641488082
K3_9_6 L3_6 L9_6 0.641488082
K3_9_7 L3_7 L9_7 0.641488082
K3_9_8 L3_8 L9_8 0.641488082
K3_9_9 L3_9 L9_9 0.641488082
K3_9_10 L3_10 L9_10 0.641488082
K3_10_1 L3_1 L10_1 0.621454436
K3_10_2 L3_2 L10_2 0.621454436
K3_10_3 L3_3 L10_3 0.621454436
K3_10_4 L3_4 L10_4 0.621454436
K3_10_5 L3_5 L10_5 0.621454436
K3_10_6 L3_6 L10_6 0.621454436
K3_10_7 L3_7 L10_7 0.621454436
K3_10_8 L3_8 L10_8 0.621454436
K3_10_9 L3_9 L10_9 0.621454436
K3_10_10 L3_10 L10_10 0.621454436
K3_11_1 L3_1 L11_1 0.604094132
K3_11_2 L3_2 L11_2 0.604094132
K3_11_3 L3_3 L11_3 0.604094132
K3_11_4 L3_4 L11_4 0.604094132
K3_11_5 L3_5 L11_5 0.604094132
K3_11_6 L3_6 L11_6 0.604094132
K3_11_7 L3_7 L11_7 0.604094132
K3_11_8 L3_8 L11_8 0.604094132
K3_11_9 L3_9 L11_9 0.604094132
K3_11_10 L3_10 L11_10 0.604094132
K3_12_1 L3_1 L12_1 0.588782209
K3_12_2 L3_2 L12_2 0.588782209
K3_12_3 L3_3 L12_3 0.588782209
K3_12_4 L3_4 L12_4 0.588782209
K3_12_5 L3_5 L12_5 0.588782209
K3_12_6 L3_6 L12_6 0.588782209
K3_12_7 L3_7 L12_7 0.588782209
K3_12_8 L3_8 L12_8 0.588782209
K3_12_9 L3_9 L12_9 0.588782209
K3_12_10 L3_10 L12_10 0.588782209
K4_5_1 L4_1 L5_1 0.864913353
K4_5_2 L4_2 L5_2 0.864913353
K4_5_3 L4_3 L5_3 0.864913353
K4_5_4 L4_4 L5_4 0.864913353
K4_5_5 L4_5 L5_5 0.864913353
K4_5_6 L4_6 L5_6 0.864913353
K4_5_7 L4_7 L5_7 0.864913353
K4_5_8 L4_8 L5_8 0.864913353
K4_5_9 L4_9 L5_9 0.864913353
K4_5_10 L4_10 L5_10 0.864913353
K4_6_1 L4_1 L6_1 0.78239326
K4_6_2 L4_2 L6_2 0.78239326
K4_6_3 L4_3 L6_3 0.78239326
K4_6_4 L4_4 L6_4 0.78239326
K4_6_5 L4_5 L6_5 0.78239326
K4_6_6 L4_6 L6_6 0.78239326
K4_6_7 L4_7 L6_7 0.78239326
K4_6_8 L4_8 L6_8 0.78239326
K4_6_9 L4_9 L6_9 0.78239326
K4_6_10 L4_10 L6_10 0.78239326
K4_7_1 L4_1 L7_1 0.731062174
K4_7_2 L4_2 L7_2 0.731062174
K4_7_3 L4_3 L7_3 0.731062174
K4_7_4 L4_4 L7_4 0.731062174
K4_7_5 L4_5 L7_5 0.731062174
K4_7_6 L4_6 L7_6 0.731062174
K4_7_7 L4_7 L7_7 0.731062174
K4_7_8 L4_8 L7_8 0.731062174
K4_7_9 L4_9 L7_9 0.731062174
K4_7_10 L4_10 L7_10 0.731062174
K4_8_1 L4_1 L8_1 0.694044122
K4_8_2 L4_2 L8_2 0.694044122
K4_8_3 L4_3 L8_3 0.694044122
K4_8_4 L4_4 L8_4 0.694044122
K4_8_5 L4_5 L8_5 0.694044122
K4_8_6 L4_6 L8_6 0.694044122
K4_8_7 L4_7 L8_7 0.694044122
K4_8_8 L4_8 L8_8 0.694044122
K4_8_9 L4_9 L8_9 0.694044122
K4_8_10 L4_10 L8_10 0.694044122
K4_9_1 L4_1 L9_1 0.665155189
K4_9_2 L4_2 L9_2 0.665155189
K4_9_3 L4_3 L9_3 0.665155189
K4_9_4 L4_4 L9_4 0.665155189
K4_9_5 L4_5 L9_5 0.665155189
K4_9_6 L4_6 L9_6 0.665155189
K4_9_7 L4_7 L9_7 0.665155189
K4_9_8 L4_8 L9_8 0.665155189
K4_9_9 L4_9 L9_9 0.665155189
K4_9_10 L4_10 L9_10 0.665155189
K4_10_1 L4_1 L10_1 0.641488082
K4_10_2 L4_2 L10_2 0.641488082
K4_10_3 L4_3 L10_3 0.641488082
K4_10_4 L4_4 L10_4 0.641488082
K4_10_5 L4_5 L10_5 0.641488082
K4_10_6 L4_6 L10_6 0.641488082
K4_10_7 L4_7 L10_7 0.641488082
K4_10_8 L4_8 L10_8 0.641488082
K4_10_9 L4_9 L10_9 0.641488082
K4_10_10 L4_10 L10_10 0.641488082
K4_11_1 L4_1 L11_1 0.621454436
K4_11_2 L4_2 L11_2 0.621454436
K4_11_3 L4_3 L11_3 0.621454436
K4_11_4 L4_4 L11_4 0.621454436
K4_11_5 L4_5 L11_5 0.621454436
K4_11_6 L4_6 L11_6 0.621454436
K4_11_7 L4_7 L11_7 0.621454436
K4_11_8 L4_8 L11_8 0.621454436
K4_11_9 L4_9 L11_9 0.621454436
K4_11_10 L4_10 L11_10 0.621454436
K4_12_1 L4_1 L12_1 0.604094132
K4_12_2 L4_2 L12_2 0.604094132
K4_12_3 L4_3 L12_3 0.604094132
K4_12_4 L4_4 L12_4 0.604094132
K4_12_5 L4_5 L12_5 0.604094132
K4_12_6 L4_6 L12_6 0.604094132
K4_12_7 L4_7 L12_7 0.604094132
K4_12_8 L4_8 L12_8 0.604094132
K4_12_9 L4_9 L12_9 0.604094132
K4_12_10 L4_10 L12_10 0.604094132
K5_6_1 L5_1 L6_1 0.864913353
K5_6_2 L5_2 L6_2 0.864913353
K5_6_3 L5_3 L6_3 0.864913353
K5_6_4 L5_4 L6_4 0.864913353
K5_6_5 L5_5 L6_5 0.864913353
K5_6_6 L5_6 L6_6 0.864913353
K5_6_7 L5_7 L6_7 0.864913353
K5_6_8 L5_8 L6_8 0.864913353
K5_6_9 L5_9 L6_9 0.864913353
K5_6_10 L5_10 L6_10 0.864913353
K5_7_1 L5_1 L7_1 0.78239326
K5_7_2 L5_2 L7_2 0.78239326
K5_7_3 L5_3 L7_3 0.78239326
K5_7_4 L5_4 L7_4 0.78239326
K5_7_5 L5_5 L7_5 0.78239326
K5_7_6 L5_6 L7_6 0.78239326
K5_7_7 L5_7 L7_7 0.78239326
K5_7_8 L5_8 L7_8 0.78239326
K5_7_9 L5_9 L7_9 0.78239326
K5_7_10 L5_10 L7_10 0.78239326
K5_8_1 L5_1 L8_1 0.731062174
K5_8_2 L5_2 L8_2 0.731062174
K5_8_3 L5_3 L8_3 0.731062174
K5_8_4 L5_4 L8_4 0.731062174
K5_8_5 L5_5 L8_5 0.731062174
K5_8_6 L5_6 L8_6 0.731062174
K5_8_7 L5_7 L8_7 0.731062174
K5_8_8 L5_8 L8_8 0.731062174
K5_8_9 L5_9 L8_9 0.731062174
K5_8_10 L5_10 L8_10 0.731062174
K5_9_1 L5_1 L9_1 0.694044122
K5_9_2 L5_2 L9_2 0.694044122
K5_9_3 L5_3 L9_3 0.694044122
K5_9_4 L5_4 L9_4 0.694044122
K5_9_5 L5_5 L9_5 0.694044122
K5_9_6 L5_6 L9_6 0.694044122
K5_9_7 L5_7 L9_7 0.694044122
K5_9_8 L5_8 L9_8 0.694044122
K5_9_9 L5_9 L9_9 0.694044122
K5_9_10 L5_10 L9_10 0.694044122
K5_10_1 L5_1 L10_1 0.665155189
K5_10_2 L5_2 L10_2 0.665155189
K5_10_3 L5_3 L10_3 0.665155189
K5_10_4 L5_4 L10_4 0.665155189
K5_10_5 L5_5 L10_5 0.665155189
K5_10_6 L5_6 L10_6 0.665155189
K5_10_7 L5_7 L10_7 0.665155189
K5_10_8 L5_8 L10_8 0.665155189
K5_10_9 L5_9 L10_9 0.665155189
K5_10_10 L5_10 L10_10 0.665155189
K5_11_1 L5_1 L11_1 0.641488082
K5_11_2 L5_2 L11_2 0.641488082
K5_11_3 L5_3 L11_3 0.641488082
K5_11_4 L5_4 L11_4 0.641488082
K5_11_5 L5_5 L11_5 0.641488082
K5_11_6 L5_6 L11_6 0.641488082
K5_11_7 L5_7 L11_7 0.641488082
K5_11_8 L5_8 L11_8 0.641488082
K5_11_9 L5_9 L11_9 0.641488082
K5_11_10 L5_10 L11_10 0.641488082
K5_12_1 L5_1 L12_1 0.621454436
K5_12_2 L5_2 L12_2 0.621454436
K5_12_3 L5_3 L12_3 0.621454436
K5_12_4 L5_4 L12_4 0.621454436
K5_12_5 L5_5 L12_5 0.621454436
K5_12_6 L5_6 L12_6 0.621454436
K5_12_7 L5_7 L12_7 0.621454436
K5_12_8 L5_8 L12_8 0.621454436
K5_12_9 L5_9 L12_9 0.621454436
K5_12_10 L5_10 L12_10 0.621454436
K6_7_1 L6_1 L7_1 0.864913353
K6_7_2 L6_2 L7_2 0.864913353
K6_7_3 L6_3 L7_3 0.864913353
K6_7_4 L6_4 L7_4 0.864913353
K6_7_5 L6_5 L7_5 0.864913353
K6_7_6 L6_6 L7_6 0.864913353
K6_7_7 L6_7 L7_7 0.864913353
K6_7_8 L6_8 L7_8 0.864913353
K6_7_9 L6_9 L7_9 0.864913353
K6_7_10 L6_10 L7_10 0.864913353
K6_8_1 L6_1 L8_1 0.78239326
K6_8_2 L6_2 L8_2 0.78239326
K6_8_3 L6_3 L8_3 0.78239326
K6_8_4 L6_4 L8_4 0.78239326
K6_8_5 L6_5 L8_5 0.78239326
K6_8_6 L6_6 L8_6 0.78239326
K6_8_7 L6_7 L8_7 0.78239326
K6_8_8 L6_8 L8_8 0.78239326
K6_8_9 L6_9 L8_9 0.78239326
K6_8_10 L6_10 L8_10 0.78239326
K6_9_1 L6_1 L9_1 0.731062174
K6_9_2 L6_2 L9_2 0.731062174
K6_9_3 L6_3 L9_3 0.731062174
K6_9_4 L6_4 L9_4 0.731062174
K6_9_5 L6_5 L9_5 0.731062174
K6_9_6 L6_6 L9_6 0.731062174
K6_9_7 L6_7 L9_7 0.731062174
K6_9_8 L6_8 L9_8 0.731062174
K6_9_9 L6_9 L9_9 0.731062174
K6_9_10 L6_10 L9_10 0.731062174
K6_10_1 L6_1 L10_1 0.694044122
K6_10_2 L6_2 L10_2 0.694044122
K6_10_3 L6_3 L10_3 0.694044122
K6_10_4 L6_4 L10_4 0.694044122
K6_10_5 L6_5 L10_5 0.694044122
K6_10_6 L6_6 L10_6 0.694044122
K6_10_7 L6_7 L10_7 0.694044122
K6_10_8 L6_8 L10_8 0.694044122
K6_10_9 L6_9 L10_9 0.694044122
K6_10_10 L6_10 L10_10 0.694044122
K6_11_1 L6_1 L11_1 0.665155189
K6_11_2 L6_2 L11_2 0.665155189
K6_11_3 L6_3 L11_3 0.665155189
K6_11_4 L6_4 L11_4 0.665155189
K6_11_5 L6_5 L11_5 0.665155189
K6_11_6 L6_6 L11_6 0.665155189
K6_11_7 L6_7 L11_7 0.665155189
K6_11_8 L6_8 L11_8 0.665155189
K6_11_9 L6_9 L11_9 0.665155189
K6_11_10 L6_10 L11_10 0.665155189
K6_12_1 L6_1 L12_1 0.641488082
K6_12_2 L6_2 L12_2 0.641488082
K6_12_3 L6_3 L12_3 0.641488082
K6_12_4 L6_4 L12_4 0.641488082
K6_12_5 L6_5 L12_5 0.641488082
K6_12_6 L6_6 L12_6 0.641488082
K6_12_7 L6_7 L12_7 0.641488082
K6_12_8 L6_8 L12_8 0.641488082
K6_12_9 L6_9 L12_9 0.641488082
K6_12_10 L6_10 L12_10 0.641488082
K7_8_1 L7_1 L8_1 0.864913353
K7_8_2 L7_2 L8_2 0.864913353
K7_8_3 L7_3 L8_3 0.864913353
K7_8_4 L7_4 L8_4 0.864913353
K7_8_5 L7_5 L8_5 0.864913353
K7_8_6 L7_6 L8_6 0.864913353
K7_8_7 L7_7 L8_7 0.864913353
K7_8_8 L7_8 L8_8 0.864913353
K7_8_9 L7_9 L8_9 0.864913353
K7_8_10 L7_10 L8_10 0.864913353
K7_9_1 L7_1 L9_1 0.78239326
K7_9_2 L7_2 L9_2 0.78239326
K7_9_3 L7_3 L9_3 0.78239326
K7_9_4 L7_4 L9_4 0.78239326
K7_9_5 L7_5 L9_5 0.78239326
K7_9_6 L7_6 L9_6 0.78239326
K7_9_7 L7_7 L9_7 0.78239326
K7_9_8 L7_8 L9_8 0.78239326
K7_9_9 L7_9 L9_9 0.78239326
K7_9_10 L7_10 L9_10 0.78239326
K7_10_1 L7_1 L10_1 0.731062174
K7_10_2 L7_2 L10_2 0.731062174
K7_10_3 L7_3 L10_3 0.731062174
K7_10_4 L7_4 L10_4 0.731062174
K7_10_5 L7_5 L10_5 0.731062174
K7_10_6 L7_6 L10_6 0.731062174
K7_10_7 L7_7 L10_7 0.731062174
K7_10_8 L7_8 L10_8 0.731062174
K7_10_9 L7_9 L10_9 0.731062174
K7_10_10 L7_10 L10_10 0.731062174
K7_11_1 L7_1 L11_1 0.694044122
K7_11_2 L7_2 L11_2 0.694044122
K7_11_3 L7_3 L11_3 0.694044122
K7_11_4 L7_4 L11_4 0.694044122
K7_11_5 L7_5 L11_5 0.694044122
K7_11_6 L7_6 L11_6 0.694044122
K7_11_7 L7_7 L11_7 0.694044122
K7_11_8 L7_8 L11_8 0.694044122
K7_11_9 L7_9 L11_9 0.694044122
K7_11_10 L7_10 L11_10 0.694044122
K7_12_1 L7_1 L12_1 0.665155189
K7_12_2 L7_2 L12_2 0.665155189
K7_12_3 L7_3 L12_3 0.665155189
K7_12_4 L7_4 L12_4 0.665155189
K7_12_5 L7_5 L12_5 0.665155189
K7_12_6 L7_6 L12_6 0.665155189
K7_12_7 L7_7 L12_7 0.665155189
K7_12_8 L7_8 L12_8 0.665155189
K7_12_9 L7_9 L12_9 0.665155189
K7_12_10 L7_10 L12_10 0.665155189
K8_9_1 L8_1 L9_1 0.864913353
K8_9_2 L8_2 L9_2 0.864913353
K8_9_3 L8_3 L9_3 0.864913353
K8_9_4 L8_4 L9_4 0.864913353
K8_9_5 L8_5 L9_5 0.864913353
K8_9_6 L8_6 L9_6 0.864913353
K8_9_7 L8_7 L9_7 0.864913353
K8_9_8 L8_8 L9_8 0.864913353
K8_9_9 L8_9 L9_9 0.864913353
K8_9_10 L8_10 L9_10 0.864913353
K8_10_1 L8_1 L10_1 0.78239326
K8_10_2 L8_2 L10_2 0.78239326
K8_10_3 L8_3 L10_3 0.78239326
K8_10_4 L8_4 L10_4 0.78239326
K8_10_5 L8_5 L10_5 0.78239326
K8_10_6 L8_6 L10_6 0.78239326
K8_10_7 L8_7 L10_7 0.78239326
K8_10_8 L8_8 L10_8 0.78239326
K8_10_9 L8_9 L10_9 0.78239326
K8_10_10 L8_10 L10_10 0.78239326
K8_11_1 L8_1 L11_1 0.731062174
K8_11_2 L8_2 L11_2 0.731062174
K8_11_3 L8_3 L11_3 0.731062174
K8_11_4 L8_4 L11_4 0.731062174
K8_11_5 L8_5 L11_5 0.731062174
K8_11_6 L8_6 L11_6 0.731062174
K8_11_7 L8_7 L11_7 0.731062174
K8_11_8 L8_8 L11_8 0.731062174
K8_11_9 L8_9 L11_9 0.731062174
K8_11_10 L8_10 L11_10 0.731062174
K8_12_1 L8_1 L12_1 0.694044122
K8_12_2 L8_2 L12_2 0.694044122
K8_12_3 L8_3 L12_3 0.694044122
K8_12_4 L8_4 L12_4 0.694044122
K8_12_5 L8_5 L12_5 0.694044122
K8_12_6 L8_6 L12_6 0.694044122
K8_12_7 L8_7 L12_7 0.694044122
K8_12_8 L8_8 L12_8 0.694044122
K8_12_9 L8_9 L12_9 0.694044122
K8_12_10 L8_10 L12_10 0.694044122
K9_10_1 L9_1 L10_1 0.864913353
K9_10_2 L9_2 L10_2 0.864913353
K9_10_3 L9_3 L10_3 0.864913353
K9_10_4 L9_4 L10_4 0.864913353
K9_10_5 L9_5 L10_5 0.864913353
K9_10_6 L9_6 L10_6 0.864913353
K9_10_7 L9_7 L10_7 0.864913353
K9_10_8 L9_8 L10_8 0.864913353
K9_10_9 L9_9 L10_9 0.864913353
K9_10_10 L9_10 L10_10 0.864913353
K9_11_1 L9_1 L11_1 0.78239326
K9_11_2 L9_2 L11_2 0.78239326
K9_11_3 L9_3 L11_3 0.78239326
K9_11_4 L9_4 L11_4 0.78239326
K9_11_5 L9_5 L11_5 0.78239326
K9_11_6 L9_6 L11_6 0.78239326
K9_11_7 L9_7 L11_7 0.78239326
K9_11_8 L9_8 L11_8 0.78239326
K9_11_9 L9_9 L11_9 0.78239326
K9_11_10 L9_10 L11_10 0.78239326
K9_12_1 L9_1 L12_1 0.731062174
K9_12_2 L9_2 L12_2 0.731062174
K9_12_3 L9_3 L12_3 0.731062174
K9_12_4 L9_4 L12_4 0.731062174
K9_12_5 L9_5 L12_5 0.731062174
K9_12_6 L9_6 L12_6 0.731062174
K9_12_7 L9_7 L12_7 0.731062174
K9_12_8 L9_8 L12_8 0.731062174
K9_12_9 L9_9 L12_9 0.731062174
K9_12_10 L9_10 L12_10 0.731062174
K10_11_1 L10_1 L11_1 0.864913353
K10_11_2 L10_2 L11_2 0.864913353
K10_11_3 L10_3 L11_3 0.864913353
K10_11_4 L10_4 L11_4 0.864913353
K10_11_5 L10_5 L11_5 0.864913353
K10_11_6 L10_6 L11_6 0.864913353
K10_11_7 L10_7 L11_7 0.864913353
K10_11_8 L10_8 L11_8 0.864913353
K10_11_9 L10_9 L11_9 0.864913353
K10_11_10 L10_10 L11_10 0.864913353
K10_12_1 L10_1 L12_1 0.78239326
K10_12_2 L10_2 L12_2 0.78239326
K10_12_3 L10_3 L12_3 0.78239326
K10_12_4 L10_4 L12_4 0.78239326
K10_12_5 L10_5 L12_5 0.78239326
K10_12_6 L10_6 L12_6 0.78239326
K10_12_7 L10_7 L12_7 0.78239326
K10_12_8 L10_8 L12_8 0.78239326
K10_12_9 L10_9 L12_9 0.78239326
K10_12_10 L10_10 L12_10 0.78239326
K11_12_1 L11_1 L12_1 0.864913353
K11_12_2 L11_2 L12_2 0.864913353
K11_12_3 L11_3 L12_3 0.864913353
K11_12_4 L11_4 L12_4 0.864913353
K11_12_5 L11_5 L12_5 0.864913353
K11_12_6 L11_6 L12_6 0.864913353
K11_12_7 L11_7 L12_7 0.864913353
K11_12_8 L11_8 L12_8 0.864913353
K11_12_9 L11_9 L12_9 0.864913353
K11_12_10 L11_10 L12_10 0.864913353


.tran 2.075e-12 3.274166e-09 0 2.075e-12
.save v(in1) v(out1) v(l1_0) v(l1_1) v(l1_2) v(l1_3) v(l1_4) v(l1_5) v(l1_6) v(l1_7) v(l1_8) v(l1_9) v(l1_10) v(a1_1) v(a1_2) v(a1_3) v(a1_4) v(a1_5) v(a1_6) v(a1_7) v(a1_8) v(a1_9) v(a1_10) i(l1_1) i(l1_2) i(l1_3) i(l1_4) i(l1_5) i(l1_6) i(l1_7) i(l1_8) i(l1_9) i(l1_10) @cg1_0[i] @cg1_1[i] @cg1_2[i] @cg1_3[i] @cg1_4[i] @cg1_5[i] @cg1_6[i] @cg1_7[i] @cg1_8[i] @cg1_9[i] @cg1_10[i] v(in2) v(out2) v(l2_0) v(l2_1) v(l2_2) v(l2_3) v(l2_4) v(l2_5) v(l2_6) v(l2_7) v(l2_8) v(l2_9) v(l2_10) v(a2_1) v(a2_2) v(a2_3) v(a2_4) v(a2_5) v(a2_6) v(a2_7) v(a2_8) v(a2_9) v(a2_10) i(l2_1) i(l2_2) i(l2_3) i(l2_4) i(l2_5) i(l2_6) i(l2_7) i(l2_8) i(l2_9) i(l2_10) @cg2_0[i] @cg2_1[i] @cg2_2[i] @cg2_3[i] @cg2_4[i] @cg2_5[i] @cg2_6[i] @cg2_7[i] @cg2_8[i] @cg2_9[i] @cg2_10[i] v(in3) v(out3) v(l3_0) v(l3_1) v(l3_2) v(l3_3) v(l3_4) v(l3_5) v(l3_6) v(l3_7) v(l3_8) v(l3_9) v(l3_10) v(a3_1) v(a3_2) v(a3_3) v(a3_4) v(a3_5) v(a3_6) v(a3_7) v(a3_8) v(a3_9) v(a3_10) i(l3_1) i(l3_2) i(l3_3) i(l3_4) i(l3_5) i(l3_6) i(l3_7) i(l3_8) i(l3_9) i(l3_10) @cg3_0[i] @cg3_1[i] @cg3_2[i] @cg3_3[i] @cg3_4[i] @cg3_5[i] @cg3_6[i] @cg3_7[i] @cg3_8[i] @cg3_9[i] @cg3_10[i] v(in4) v(out4) v(l4_0) v(l4_1) v(l4_2) v(l4_3) v(l4_4) v(l4_5) v(l4_6) v(l4_7) v(l4_8) v(l4_9) v(l4_10) v(a4_1) v(a4_2) v(a4_3) v(a4_4) v(a4_5) v(a4_6) v(a4_7) v(a4_8) v(a4_9) v(a4_10) i(l4_1) i(l4_2) i(l4_3) i(l4_4) i(l4_5) i(l4_6) i(l4_7) i(l4_8) i(l4_9) i(l4_10) @cg4_0[i] @cg4_1[i] @cg4_2[i] @cg4_3[i] @cg4_4[i] @cg4_5[i] @cg4_6[i] @cg4_7[i] @cg4_8[i] @cg4_9[i] @cg4_10[i] v(in5) v(out5) v(l5_0) v(l5_1) v(l5_2) v(l5_3) v(l5_4) v(l5_5) v(l5_6) v(l5_7) v(l5_8) v(l5_9) v(l5_10) v(a5_1) v(a5_2) v(a5_3) v(a5_4) v(a5_5) v(a5_6) v(a5_7) v(a5_8) v(a5_9) v(a5_10) i(l5_1) i(l5_2) i(l5_3) i(l5_4) i(l5_5) i(l5_6) i(l5_7) i(l5_8) i(l5_9) i(l5_10) @cg5_0[i] @cg5_1[i] @cg5_2[i] @cg5_3[i] @cg5_4[i] @cg5_5[i] @cg5_6[i] @cg5_7[i] @cg5_8[i] @cg5_9[i] @cg5_10[i] v(in6) v(out6) v(l6_0) v(l6_1) v(l6_2) v(l6_3) v(l6_4) v(l6_5) v(l6_6) v(l6_7) v(l6_8) v(l6_9) v(l6_10) v(a6_1) v(a6_2) v(a6_3) v(a6_4) v(a6_5) v(a6_6) v(a6_7) v(a6_8) v(a6_9) v(a6_10) i(l6_1) i(l6_2) i(l6_3) i(l6_4) i(l6_5) i(l6_6) i(l6_7) i(l6_8) i(l6_9) i(l6_10) @cg6_0[i] @cg6_1[i] @cg6_2[i] @cg6_3[i] @cg6_4[i] @cg6_5[i] @cg6_6[i] @cg6_7[i] @cg6_8[i] @cg6_9[i] @cg6_10[i] v(in7) v(out7) v(l7_0) v(l7_1) v(l7_2) v(l7_3) v(l7_4) v(l7_5) v(l7_6) v(l7_7) v(l7_8) v(l7_9) v(l7_10) v(a7_1) v(a7_2) v(a7_3) v(a7_4) v(a7_5) v(a7_6) v(a7_7) v(a7_8) v(a7_9) v(a7_10) i(l7_1) i(l7_2) i(l7_3) i(l7_4) i(l7_5) i(l7_6) i(l7_7) i(l7_8) i(l7_9) i(l7_10) @cg7_0[i] @cg7_1[i] @cg7_2[i] @cg7_3[i] @cg7_4[i] @cg7_5[i] @cg7_6[i] @cg7_7[i] @cg7_8[i] @cg7_9[i] @cg7_10[i] v(in8) v(out8) v(l8_0) v(l8_1) v(l8_2) v(l8_3) v(l8_4) v(l8_5) v(l8_6) v(l8_7) v(l8_8) v(l8_9) v(l8_10) v(a8_1) v(a8_2) v(a8_3) v(a8_4) v(a8_5) v(a8_6) v(a8_7) v(a8_8) v(a8_9) v(a8_10) i(l8_1) i(l8_2) i(l8_3) i(l8_4) i(l8_5) i(l8_6) i(l8_7) i(l8_8) i(l8_9) i(l8_10) @cg8_0[i] @cg8_1[i] @cg8_2[i] @cg8_3[i] @cg8_4[i] @cg8_5[i] @cg8_6[i] @cg8_7[i] @cg8_8[i] @cg8_9[i] @cg8_10[i] v(in9) v(out9) v(l9_0) v(l9_1) v(l9_2) v(l9_3) v(l9_4) v(l9_5) v(l9_6) v(l9_7) v(l9_8) v(l9_9) v(l9_10) v(a9_1) v(a9_2) v(a9_3) v(a9_4) v(a9_5) v(a9_6) v(a9_7) v(a9_8) v(a9_9) v(a9_10) i(l9_1) i(l9_2) i(l9_3) i(l9_4) i(l9_5) i(l9_6) i(l9_7) i(l9_8) i(l9_9) i(l9_10) @cg9_0[i] @cg9_1[i] @cg9_2[i] @cg9_3[i] @cg9_4[i] @cg9_5[i] @cg9_6[i] @cg9_7[i] @cg9_8[i] @cg9_9[i] @cg9_10[i] v(in10) v(out10) v(l10_0) v(l10_1) v(l10_2) v(l10_3) v(l10_4) v(l10_5) v(l10_6) v(l10_7) v(l10_8) v(l10_9) v(l10_10) v(a10_1) v(a10_2) v(a10_3) v(a10_4) v(a10_5) v(a10_6) v(a10_7) v(a10_8) v(a10_9) v(a10_10) i(l10_1) i(l10_2) i(l10_3) i(l10_4) i(l10_5) i(l10_6) i(l10_7) i(l10_8) i(l10_9) i(l10_10) @cg10_0[i] @cg10_1[i] @cg10_2[i] @cg10_3[i] @cg10_4[i] @cg10_5[i] @cg10_6[i] @cg10_7[i] @cg10_8[i] @cg10_9[i] @cg10_10[i] v(in11) v(out11) v(l11_0) v(l11_1) v(l11_2) v(l11_3) v(l11_4) v(l11_5) v(l11_6) v(l11_7) v(l11_8) v(l11_9) v(l11_10) v(a11_1) v(a11_2) v(a11_3) v(a11_4) v(a11_5) v(a11_6) v(a11_7) v(a11_8) v(a11_9) v(a11_10) i(l11_1) i(l11_2) i(l11_3) i(l11_4) i(l11_5) i(l11_6) i(l11_7) i(l11_8) i(l11_9) i(l11_10) @cg11_0[i] @cg11_1[i] @cg11_2[i] @cg11_3[i] @cg11_4[i] @cg11_5[i] @cg11_6[i] @cg11_7[i] @cg11_8[i] @cg11_9[i] @cg11_10[i] v(in12) v(out12) v(l12_0) v(l12_1) v(l12_2) v(l12_3) v(l12_4) v(l12_5) v(l12_6) v(l12_7) v(l12_8) v(l12_9) v(l12_10) v(a12_1) v(a12_2) v(a12_3) v(a12_4) v(a12_5) v(a12_6) v(a12_7) v(a12_8) v(a12_9) v(a12_10) i(l12_1) i(l12_2) i(l12_3) i(l12_4) i(l12_5) i(l12_6) i(l12_7) i(l12_8) i(l12_9) i(l12_10) @cg12_0[i] @cg12_1[i] @cg12_2[i] @cg12_3[i] @cg12_4[i] @cg12_5[i] @cg12_6[i] @cg12_7[i] @cg12_8[i] @cg12_9[i] @cg12_10[i]
.end

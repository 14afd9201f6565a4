* bus4: the schematic of a 4-line met1 bus for LVS against its layout.
* Each wire carries one sky130_fd_pr__res_generic_m1 (the layout's rmetal1 marker,
* W = 0.14 um, L = 0.5 um) so that Netgen compares the wiring; ports as labelled.
.subckt bus4 in1 in2 in3 in4 out1 out2 out3 out4
R1 in1 out1 sky130_fd_pr__res_generic_m1 w=0.14 l=0.5
R2 in2 out2 sky130_fd_pr__res_generic_m1 w=0.14 l=0.5
R3 in3 out3 sky130_fd_pr__res_generic_m1 w=0.14 l=0.5
R4 in4 out4 sky130_fd_pr__res_generic_m1 w=0.14 l=0.5
.ends

* bus12: the schematic of a 12-line met1 bus for LVS against its layout.
* Each wire carries one sky130_fd_pr__res_generic_m1 (the layout's rmetal1 marker,
* W = 0.14 um, L = 0.5 um) so that Netgen compares the wiring; ports as labelled.
.subckt bus12 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12
R1 in1 out1 sky130_fd_pr__res_generic_m1 w=0.14 l=0.5
R2 in2 out2 sky130_fd_pr__res_generic_m1 w=0.14 l=0.5
R3 in3 out3 sky130_fd_pr__res_generic_m1 w=0.14 l=0.5
R4 in4 out4 sky130_fd_pr__res_generic_m1 w=0.14 l=0.5
R5 in5 out5 sky130_fd_pr__res_generic_m1 w=0.14 l=0.5
R6 in6 out6 sky130_fd_pr__res_generic_m1 w=0.14 l=0.5
R7 in7 out7 sky130_fd_pr__res_generic_m1 w=0.14 l=0.5
R8 in8 out8 sky130_fd_pr__res_generic_m1 w=0.14 l=0.5
R9 in9 out9 sky130_fd_pr__res_generic_m1 w=0.14 l=0.5
R10 in10 out10 sky130_fd_pr__res_generic_m1 w=0.14 l=0.5
R11 in11 out11 sky130_fd_pr__res_generic_m1 w=0.14 l=0.5
R12 in12 out12 sky130_fd_pr__res_generic_m1 w=0.14 l=0.5
.ends

# {{title}}
# Written by partivolt from {{spec}} (corner {{corner}}). Units: ns, pF.
create_clock -name {{clock}} -period {{clock_period}}
set_input_delay {{input_delay}} -clock {{clock}} [all_inputs]
set_output_delay {{output_delay}} -clock {{clock}} [all_outputs]
set_input_transition {{input_transition}} [all_inputs]
set_load {{output_load}} [all_outputs]
set_timing_derate -early {{derate_early}}
set_timing_derate -late {{derate_late}}
set_max_transition {{max_transition}} [current_design]
# No set_max_capacitance: each output's limit is its own Liberty max_capacitance, which grows with
# the cell's drive; one design-wide value would hold an X4 driver to an X1's limit.

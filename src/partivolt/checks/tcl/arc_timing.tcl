# Delay and output transition of one timing arc of one cell at many (slew, load) points,
# from OpenSTA's own delay calculation (report_dcalc) on a one-instance netlist.
# Parameters from the preamble:
#   pv_lib      the Liberty file
#   pv_verilog  one-instance netlist, pv_top its top module, pv_inst the instance name
#   pv_related  the input port (same name as the cell's related pin)
#   pv_out      the output port (same name as the cell's output pin)
#   pv_side     list of {port value} for the side inputs, held by case analysis
#   pv_points   list of {input_net_transition_ns total_output_net_capacitance_pF}

read_liberty $pv_lib
read_verilog $pv_verilog
link_design $pv_top
foreach pv_sv $pv_side {
  set_case_analysis [lindex $pv_sv 1] [get_ports [lindex $pv_sv 0]]
}
set pv_i 0
foreach pv_pt $pv_points {
  set_input_transition [lindex $pv_pt 0] [get_ports $pv_related]
  set_load [lindex $pv_pt 1] [get_ports $pv_out]
  puts "PV_POINT $pv_i [lindex $pv_pt 0] [lindex $pv_pt 1]"
  report_dcalc -from [get_pins $pv_inst/$pv_related] -to [get_pins $pv_inst/$pv_out] -digits 8
  incr pv_i
}
puts "PV_ARC_TIMING_DONE"

# The design's limits with one SPEF: every pin past its Liberty max_capacitance or max_transition
# (report_check_types), and the slew and load of every pin on the path, for the caller to compare
# with each cell's table indices (a timer extrapolates past them with no message).
# Parameters from the preamble: pv_libs, pv_verilog, pv_top, pv_spef, pv_sdc, pv_from, pv_to (ports).

foreach lib $pv_libs {
  read_liberty $lib
}
read_verilog $pv_verilog
link_design $pv_top
read_spef $pv_spef
read_sdc $pv_sdc
puts "PV_LIMITS_BEGIN"
report_check_types -max_capacitance -max_slew -violators -digits 6
puts "PV_LIMITS_END"
foreach kind {max min} {
  puts "PV_PATH_PINS $kind"
  report_checks -path_delay $kind -from [get_ports $pv_from] -to [get_ports $pv_to] \
    -fields {slew cap input_pins} -digits 6
}
puts "PV_PATH_PINS end"
puts "PV_PATH_LIMITS_DONE"

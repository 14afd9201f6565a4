# Worst late (max) and early (min) data arrival of a design's paths, with its SPEF and SDC.
# Parameters from the preamble: pv_libs, pv_verilog, pv_top, pv_spef ("" for none), pv_sdc,
# pv_from and pv_to (port names, "" for any); pv_spef_min ("" for none): a second SPEF, then
# pv_spef is read with -max for the max analysis and pv_spef_min with -min for the min analysis.

foreach lib $pv_libs {
  read_liberty $lib
}
read_verilog $pv_verilog
link_design $pv_top
if {$pv_spef_min ne ""} {
  read_spef -max $pv_spef
  read_spef -min $pv_spef_min
} elseif {$pv_spef ne ""} {
  read_spef $pv_spef
}
read_sdc $pv_sdc
set ends {}
if {$pv_from ne ""} { lappend ends -from [get_ports $pv_from] }
if {$pv_to ne ""} { lappend ends -to [get_ports $pv_to] }
puts "PV_PATH max"
report_checks -path_delay max -digits 8 -fields {slew cap} {*}$ends
puts "PV_PATH min"
report_checks -path_delay min -digits 8 -fields {slew cap} {*}$ends
puts "PV_PATH_DELAYS_DONE"

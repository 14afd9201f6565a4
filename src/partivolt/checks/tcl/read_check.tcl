# Read Liberty files, and optionally a design with its SPEF and SDC; report what
# OpenSTA thinks of them. Parameters come from the preamble the caller sources first:
#   pv_libs     list of Liberty files
#   pv_verilog  Verilog netlist ("" for none), pv_top its top module
#   pv_spef     SPEF of the design ("" for none)
#   pv_sdc      SDC of the design ("" for none)
# OpenSTA exits 0 on warnings: the caller fails on any Warning/Error line.

foreach lib $pv_libs {
  read_liberty $lib
}
# every cell OpenSTA now knows, with its timing arcs: the caller compares them with the files'
foreach cell [get_lib_cells */*] {
  puts "PV_CELL [get_full_name $cell] [llength [$cell timing_arc_sets]]"
}
if {$pv_verilog ne ""} {
  read_verilog $pv_verilog
  link_design $pv_top
  if {$pv_spef ne ""} {
    read_spef $pv_spef
  }
  if {$pv_sdc ne ""} {
    read_sdc $pv_sdc
    # unconstrained endpoints, loops, missing clocks: each prints a Warning
    check_setup -verbose
  }
  if {$pv_spef ne ""} {
    # prints "Found N unannotated drivers." and "Found N partially unannotated drivers."
    report_parasitic_annotation -report_unannotated
  }
}
puts "PV_READ_CHECK_DONE"

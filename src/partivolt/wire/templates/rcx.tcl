# OpenRCX extraction of a DEF with the kit's rules (run by partivolt.wire.openrcx.extract as
# `openroad -no_init -exit rcx.tcl` in its run folder). params.tcl sets:
#   lef   the kit's technology LEF of the RC corner (layers, widths; no cells needed)
#   def   the bus DEF (nets as routed met1 with a pin at each end)
#   rules the kit's rules.openrcx.<kit>.<rc>.calibre (the only usable flavour: TOOLS.md)
#   coupling_threshold  fF; couplings below it are grounded (default 0.1): 0 keeps them all,
#                       and the tool logs the threshold it used (read back by the caller)
#   spef  the SPEF to write
# OpenROAD exits 0 after most errors: the caller reads the log for [ERROR] and [WARNING].
source params.tcl
read_lef $lef
read_def $def
extract_parasitics -ext_model_file $rules -coupling_threshold $coupling_threshold
write_spef $spef

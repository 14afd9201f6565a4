# Extract one of the kit's standard-cell layouts to SPICE with Magic, parasitic capacitors included.
# Run by partivolt.layout.cellext.extract in batch Magic with the kit's magicrc; params.tcl names the
# cell (cell_name, its .mag copied into this folder). The kit's extraction style as the magicrc sets it.
# `ext2spice lvs` resets cthresh: `ext2spice cthresh 0` comes after it, or the netlist has no capacitor.
# Writes <cell_name>.ext and <cell_name>.spice (the subcircuit in the layout's port order).
source params.tcl
# a missing .mag would load as a new empty cell and extract nothing: stop without output instead
if {![file exists $cell_name.mag]} {
    puts "partivolt: no $cell_name.mag in [pwd]"
    quit -noprompt
}
load $cell_name
select top cell
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $cell_name.spice
quit -noprompt

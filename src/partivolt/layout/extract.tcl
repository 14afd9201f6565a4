# Extract one cell to SPICE with Magic. Run by partivolt.layout.signoff;
# params.tcl names the cell (ext_cell, its .mag copied into this folder) and ext_caps:
#   0: devices and connectivity only (LVS);
#   1: also every capacitance, coupling included (cthresh 0; set after `ext2spice lvs`,
#      which resets it). Ground caps go to the substrate node VSUBS.
# Writes <ext_cell>.spice.
source params.tcl
# a missing .mag would load as a new empty cell and pass: stop without output instead
if {![file exists $ext_cell.mag]} {
    puts "partivolt: no $ext_cell.mag in [pwd]"
    quit -noprompt
}
load $ext_cell
select top cell
extract do capacitance
extract do coupling
extract all
ext2spice lvs
if {$ext_caps} {
    ext2spice cthresh 0
}
ext2spice -o $ext_cell.spice
quit -noprompt

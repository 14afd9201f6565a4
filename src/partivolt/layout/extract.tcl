# Extract one cell to SPICE with Magic. Run by partivolt.layout.signoff;
# params.tcl names the cell (ext_cell, its .mag copied into this folder), ext_style and ext_caps:
#   ext_style: one of the tech file's extraction styles, e.g. ngspice() (nominal) or
#      ngspice(hrhc). An unknown name leaves the current style in place without an error, and
#      `extract style` returns nothing in batch: the caller reads the style from the .ext header.
#   ext_caps 0: devices and connectivity only (LVS);
#   ext_caps 1: also every capacitance, coupling included (cthresh 0; set after `ext2spice lvs`,
#      which resets it). Ground caps go to the substrate node VSUBS.
# Writes <ext_cell>.ext and <ext_cell>.spice.
source params.tcl
# a missing .mag would load as a new empty cell and pass: stop without output instead
if {![file exists $ext_cell.mag]} {
    puts "partivolt: no $ext_cell.mag in [pwd]"
    quit -noprompt
}
load $ext_cell
select top cell
extract style $ext_style
extract do capacitance
extract do coupling
extract all
ext2spice lvs
if {$ext_caps} {
    ext2spice cthresh 0
}
ext2spice -o $ext_cell.spice
quit -noprompt

# Magic DRC of one cell, full rule set. Run by partivolt.layout.signoff.magic_drc;
# params.tcl names the cell (drc_cell, its .mag copied into this folder).
# Writes drc_count.txt (the error count) and drc_why.txt (each rule broken, with its boxes).
source params.tcl
# a missing .mag would load as a new empty cell and pass: stop without output instead
if {![file exists $drc_cell.mag]} {
    puts "partivolt: no $drc_cell.mag in [pwd]"
    quit -noprompt
}
load $drc_cell
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set count [drc list count total]
set f [open drc_why.txt w]
foreach {why boxes} [drc listall why] {
    puts $f "$why: [llength $boxes] box(es): [lrange $boxes 0 4]"
}
close $f
set f [open drc_count.txt w]
puts $f $count
close $f
quit -noprompt

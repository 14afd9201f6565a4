# Draw an N-line metal bus at the given width and spacing.
# Run by partivolt.layout.bus.draw in batch Magic with the kit's magicrc; the values
# come from params.tcl in the run folder (width and spacing read from the kit's tech file):
#   bus_cell bus_lines bus_width bus_spacing bus_length bus_grid   (um)
#   bus_metal bus_marker bus_marker_length                     (Magic types, um)
# Writes <bus_cell>.mag and .gds (each wire with a resistor marker in its middle, so
# that LVS compares the wiring) and <bus_cell>_plain.mag (the same metal, no markers,
# for capacitance extraction).
source params.tcl
drc off
snap internal

# a length in um, on the manufacturing grid, as Magic reads it
proc um {x} {
    format "%.4fum" [expr {round($x / $::bus_grid) * $::bus_grid}]
}

proc rect {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
}

proc draw_bus {cell with_markers} {
    global bus_lines bus_width bus_spacing bus_length bus_metal bus_marker \
        bus_marker_length
    load $cell
    set pitch [expr {$bus_width + $bus_spacing}]
    for {set i 1} {$i <= $bus_lines} {incr i} {
        set y1 [expr {($i - 1) * $pitch}]
        set w $bus_width
        set y2 [expr {$y1 + $w}]
        rect 0 $y1 $bus_length $y2
        paint $bus_metal
        if {$with_markers} {
            set xm [expr {($bus_length - $bus_marker_length) / 2.0}]
            rect $xm $y1 [expr {$xm + $bus_marker_length}] $y2
            paint $bus_marker
        }
        rect 0 $y1 $w $y2
        label in$i c $bus_metal
        port make $i
        rect [expr {$bus_length - $w}] $y1 $bus_length $y2
        label out$i c $bus_metal
        port make [expr {$bus_lines + $i}]
    }
    select top cell
    save $cell
}

draw_bus ${bus_cell}_plain 0
draw_bus $bus_cell 1
gds write $bus_cell.gds
quit -noprompt

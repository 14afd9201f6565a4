# Draw an N-line metal bus at the given width and spacing, with optional faults.
# Run by partivolt.layout.bus.draw in batch Magic with the kit's magicrc; the values
# come from params.tcl in the run folder (width and spacing read from the kit's tech file):
#   bus_cell bus_lines bus_width bus_spacing bus_length bus_grid   (um)
#   bus_metal bus_marker bus_marker_length                     (Magic types, um)
#   bus_fault (none narrow_width narrow_gap short open) bus_fault_line bus_delta (um)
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
        bus_marker_length bus_fault bus_fault_line bus_delta
    load $cell
    set pitch [expr {$bus_width + $bus_spacing}]
    for {set i 1} {$i <= $bus_lines} {incr i} {
        set y1 [expr {($i - 1) * $pitch}]
        set w $bus_width
        if {$i == $bus_fault_line && $bus_fault eq "narrow_width"} {
            set w [expr {$w - $bus_delta}]
        }
        if {$i == $bus_fault_line && $bus_fault eq "narrow_gap"} {
            # the line moves towards the one below: that gap shrinks, the one above grows
            set y1 [expr {$y1 - $bus_delta}]
        }
        set y2 [expr {$y1 + $w}]
        rect 0 $y1 $bus_length $y2
        paint $bus_metal
        if {$with_markers} {
            set xm [expr {($bus_length - $bus_marker_length) / 2.0}]
            rect $xm $y1 [expr {$xm + $bus_marker_length}] $y2
            paint $bus_marker
        }
        if {$i == $bus_fault_line && $bus_fault eq "open"} {
            # a cut as long as the minimum spacing is DRC-clean: only LVS can see it
            set xc [expr {$bus_length / 4.0}]
            rect $xc $y1 [expr {$xc + $bus_spacing}] $y2
            erase $bus_metal
        }
        rect 0 $y1 $w $y2
        label in$i c $bus_metal
        port make $i
        rect [expr {$bus_length - $w}] $y1 $bus_length $y2
        label out$i c $bus_metal
        port make [expr {$bus_lines + $i}]
    }
    if {$bus_fault eq "short"} {
        # a bridge of minimum width across the gap below the fault line: DRC-clean, LVS sees it
        set y2 [expr {($bus_fault_line - 1) * $pitch}]
        set xs [expr {3.0 * $bus_length / 4.0}]
        rect $xs [expr {$y2 - $bus_spacing}] [expr {$xs + $bus_width}] $y2
        paint $bus_metal
    }
    select top cell
    save $cell
}

draw_bus ${bus_cell}_plain 0
draw_bus $bus_cell 1
gds write $bus_cell.gds
quit -noprompt

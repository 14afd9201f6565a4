# The drawn bus as a DEF for OpenRCX (partivolt.wire.openrcx.write_def).
# Each line is one net: a ROUTED met1 path from x = 0 to x = length at its centre line, the third
# coordinate of each point an explicit extension of 0 (DEF extends a path by half its width at
# each end otherwise), and a pin at each end (in<k>, out<k>) so that the net has two terminals.
# No cell, no row: OpenRCX extracts routed wires only. Coordinates in database units ({{dbu}} a um).
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN {{design}} ;
UNITS DISTANCE MICRONS {{dbu}} ;
DIEAREA ( {{die_x0}} {{die_y0}} ) ( {{die_x1}} {{die_y1}} ) ;
PINS {{pin_count}} ;
{{pins}}
END PINS
NETS {{net_count}} ;
{{nets}}
END NETS
END DESIGN

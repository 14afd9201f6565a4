* Partivolt noise margins: the DC transfer curve of {{cell}} (the bus's receiver), the cell the
* quiet lines' glitches arrive at. Corner {{corner}}: section {{section}}, {{vdd}} V, {{temperature}} C.
* The input is swept 0 .. VDD in {{vstep}} V steps with the output unloaded (a DC curve: a load
* capacitor draws no current). partivolt.validate.noise reads v(y) and finds the two unity-gain
* points (dVout/dVin = -1): VIL, VOH at the lower one and VIH, VOL at the upper one, and from them
* NML = VIL - VOL, NMH = VOH - VIH. Nothing is measured in the deck.

.include "{{kit_section}}"
.include "{{cell_file}}"
.temp {{temperature}}

VPWR vdd 0 {{vdd}}
VGND vss 0 0
VIN a 0 0
X1 a y vdd vss vdd vss {{cell}}

.dc VIN 0 {{vstop}} {{vstep}}
.save v(a) v(y)
.end

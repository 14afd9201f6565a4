* Partivolt validation: input capacitance of {{cell}} pin {{pin}} by AC small signal.
* Corner {{corner}}: section {{section}}, {{vdd}} V, {{temperature}} C. Side inputs: {{side_text}}.
*
* A second method, apart from the characteriser's transient charge integration: the pin is
* biased at {{nbias}}+1 DC levels from 0 to VDD (the output and the internal nodes follow at
* their DC operating point) and at each level a small-signal AC analysis at {{freq}} Hz gives
* C(V) = -Im(I)/(2 pi f V_ac), Miller feedback through the output included. Python integrates
* C(V) over the swing and divides by VDD: the large-signal capacitance of a full transition.
* {{freq}} Hz is far below every pole of the cell, so C(V) is the quasi-static one.

.include "{{models}}"
.include "{{cell_file}}"
.temp {{temperature}}

VPWR vpwr 0 {{vdd}}
VPB vpb 0 {{vdd}}
VGND vgnd 0 0
VNB vnb 0 0
VIN {{pin}} 0 DC 0 AC 1
{{side_sources}}
XCELL {{ports}} {{cell}}

.control
let k = 0
while k <= {{nbias}}
  let vb = {{vdd}} * k / {{nbias}}
  alter VIN dc = $&vb
  ac lin 1 {{freq}} {{freq}}
  let cpin = -imag(VIN#branch) / (2 * pi * {{freq}})
  print cpin
  let k = k + 1
end
.endc
.end

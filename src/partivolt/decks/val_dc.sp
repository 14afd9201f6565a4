* Partivolt validation: DC truth table of {{cell}} ({{inputs_text}} -> {{output}}).
* Corner {{corner}}: section {{section}}, {{vdd}} V, {{temperature}} C.
*
* One operating point for every combination of the inputs: row k sets each input source to
* its vector's k-th value (0 or VDD) and prints `vout = ...`, read by partivolt.validate.logic
* in loop order.

.include "{{models}}"
.include "{{cell_file}}"
.temp {{temperature}}

VPWR vpwr 0 {{vdd}}
VPB vpb 0 {{vdd}}
VGND vgnd 0 0
VNB vnb 0 0
{{input_sources}}
XCELL {{ports}} {{cell}}

.control
{{input_vectors}}
let k = 0
while k < {{nrows}}
{{alters}}
  op
  let vout = v({{output}})
  print vout
  let k = k + 1
end
.endc
.end

* Operating point of one cell: {{cell}} with inputs {{input_text}}, corner {{corner}}.
* Proves that the cell file parses and its subcircuit instantiates with the kit's models.
.include "{{models}}"
.include "{{cell_file}}"
.temp {{temperature}}
VPWR VPWR 0 {{vdd}}
VPB VPB 0 {{vdd}}
VGND VGND 0 0
VNB VNB 0 0
{{input_sources}}
XDUT {{ports}} {{cell}}
.control
op
let vout = v({{output}})
print vout
.endc
.end

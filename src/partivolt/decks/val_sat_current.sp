* Partivolt validation: saturation currents of {{cell}} ({{netlist_kind}}), arc {{related_pin}} -> {{output}},
* side inputs {{side_text}}. Corner {{corner}}: section {{section}}, {{vdd}} V, {{temperature}} C.
*
* A second measure of what partivolt.char.sizing solves for, written apart from its deck
* (sizing_dc.sp) and simulating the netlist the characteriser reads (ours: tests/cases/<cell>.sp) or
* the kit's shipped plain netlist, not a netlist written from cells.toml. The output is held by
* VOUT: at 0 V with the input at {{vin_up}} V (the level at which the output would be high: the
* pull-up conducts), then at VDD with the input at {{vin_down}} V (the pull-down conducts).
*   i_up    the current the cell drives into VOUT held at 0 V (A, positive when it sources);
*   i_down  the current it draws from VOUT held at VDD (A, positive when it sinks).

.include "{{models}}"
.include "{{cell_file}}"
.temp {{temperature}}

VPWR vpwr 0 {{vdd}}
VPB vpb 0 {{vdd}}
VGND vgnd 0 0
VNB vnb 0 0
VIN {{related_pin}} 0 {{vin_up}}
{{side_sources}}
VOUT {{output}} 0 0
XCELL {{ports}} {{cell}}

.control
set numdgt=12
op
let i_up = i(VOUT)
print i_up
alter VIN dc = {{vin_down}}
alter VOUT dc = {{vdd}}
op
let i_down = -i(VOUT)
print i_down
.endc
.end

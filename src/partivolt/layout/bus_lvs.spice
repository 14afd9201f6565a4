* {{cell}}: the schematic of a {{lines}}-line {{layer}} bus for LVS against its layout.
* Each wire carries one {{device}} (the layout's {{marker}} marker,
* W = {{width}} um, L = {{marker_length}} um) so that Netgen compares the wiring; ports as labelled.
.subckt {{cell}} {{ports}}
{{devices}}
.ends

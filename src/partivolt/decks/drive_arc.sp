* arc {{i}}: {{cell}} {{related_pin}} -> {{output}}, side inputs {{side_text}}
VIN{{i}} in{{i}} 0 PWL(0 0 {{t_start}} 0 {{t_start_end}} {vdd} {{t_second}} {vdd} {{t_second_end}} 0)
X{{i}} {{ports}} {{cell}}
CL{{i}} out{{i}} 0 {cl}

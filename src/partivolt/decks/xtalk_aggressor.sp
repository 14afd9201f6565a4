PWL(0 {alo} {{{t_rise}}+toff} {alo} {{{t_rise_end}}+toff} {ahi}
+ {{{t_fall}}+toff} {ahi} {{{t_fall_end}}+toff} {alo} {{tstop}} {alo})

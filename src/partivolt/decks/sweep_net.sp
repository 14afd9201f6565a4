* Partivolt sweep path {{name}}: the netlist part that sweep_path.sp (the sweep) and sweep_point.sp
* (one direct point) both include, written into the run folder by partivolt.sweep.run.
*   in (ideal ramp) -> {{driver}} -> near == met1 line {{length}} um == far -> {{receiver}} -> rx
* The line: {{segments}} pi sections of {{r_section}} ohm (at TNOM, which each deck sets to the
* kit's tref {{tref}} C, with the kit's tc1 {{tc1}} and tc2 {{tc2}}: R follows the analysis
* temperature) and {{c_per_um}} F/um to ground (its ground C and both couplings, the quiet neighbours
* grounded), half a section's C at each end. No inductance (docs/sweep.md gives its measured effect).
* {{line_sources}}
* The receiver's input pin is the far end's load; its output rx is left unloaded.
* The decks define the parameters vdd (V), t1 and t2 (s, the input's rising and falling edge) and
* ramp_r / ramp_f (s, 0-100 % ramp times: the input transition in Liberty's sense, from the kit
* header's slew thresholds and slew_derate_from_library).
{{cell_includes}}

.subckt sweep_line near far
{{c_near}}
{{sections}}
.ends sweep_line

VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VIN in 0 PWL(0 0 {t1} 0 {t1+ramp_r} {vdd} {t2} {vdd} {t2+ramp_f} 0)
XDRV {{driver_ports}} {{driver}}
XLINE near far sweep_line
XRCV {{receiver_ports}} {{receiver}}

* Partivolt: the kit's own {{device}}, W = {{width}} um, L = {{length}} um, at {{temperature}} C:
* the independent check of the bus's p.u.l. R. Its resistance is {{volts}} V over the current
* measured at that DC voltage. W and L are in um: the kit's models_global.spice sets .option scale=1.0u.
* (ngspice 45 warns that the model's tref is an unrecognized parameter and uses TNOM instead.)

.include "{{kit_section}}"
.temp {{temperature}}

VR a 0 {{volts}}
RW a 0 {{device}} w={{width}} l={{length}}

.dc VR 0 {{volts}} {{volts}}
.meas dc i_wire find i(VR) at={{volts}}
.end

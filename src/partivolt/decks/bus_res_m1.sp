* Partivolt: the kit's own {{device}}, W = {{width}} um, L = {{length}} um, in the kit's section
* {{section}} (the one that includes {{parameters_file}}: RC corner {{rc_corner}}), at each of
* {{temperatures}} C in this one process: the independent check of the wire model's r(T).
* Each temperature is one operating point (`option temp` before `op`, as separate .temp runs give);
* R = {{volts}} V over the current the source delivers. W and L are in um: the kit's
* models_global.spice sets .option scale=1.0u.
* Reference temperature: the model card says `tref`, a name ngspice 45 does not know (it warns
* "unrecognized parameter (tref) - ignored"); ngspice's name for it is the model's `tnom`, and a
* model without one takes the option TNOM (27 C unless set). `.options tnom` below is {{tnom}} C:
* {{tnom_source}}.
* The log's "Doing analysis at TEMP = ... and TNOM = ..." lines confirm it (rcheck reads them).
* Printed once a temperature, 12 digits: t_wire (C), then r_wire (ohm).

.include "{{kit_section}}"
.options tnom={{tnom}}

VR a 0 {{volts}}
RW a 0 {{device}} w={{width}} l={{length}}

.control
set numdgt=12
foreach t {{temperatures}}
  option temp=$t
  op
  let t_wire = $t
  let r_wire = {{volts}} / abs(i(VR))
  print t_wire
  print r_wire
end
.endc
.end

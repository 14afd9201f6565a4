* Partivolt: the kit's own {{device}} as one resistor of the whole length, the independent
* reference of the segmented RC line (partivolt.fd.rc, docs/fd-rc.md).
* W = {{width}} um, L = {{length}} um: bare numbers in um. The kit's models_global.spice sets
* .option scale=1.0u, which scales device geometry, not the subcircuit's parameters, and the
* subcircuit's own formulas (leff = l - ..., weff = w - ...) take um; the check is X2, twice the
* length: r2 / r1 is 2 to a few 1e-5 in um, far from it if l were read in metres.
* Kit section {{section}} written out ({{kit_section}}); temp = tnom = {{temp}} C, the tnom of the
* subcircuit's own resistor cards, so their tc1 and tc2 drop out.
*   r1: X1, far end and sub at ground, {{amps}} A DC into the near end (a few mV across it, where
*       the kit's voltage coefficients move R by far less than 1e-12): its DC resistance;
*   r2: X2, the same with twice the length;
*   ctot: X3 with both ends tied, driven against sub by 1 A AC: its two parasitic caps (the
*       body carries no current), Im(1 / v) / (2 pi f) exactly; Rop only gives the node the
*       DC path an operating point needs and adds to the real part alone.
* One operating point, one single-point AC analysis, printed with 12 digits.

.include "{{kit_section}}"
.options temp={{temp}} tnom={{temp}}

I1 0 a DC {{amps}}
X1 a 0 0 {{device}} w={{width}} l={{length}}
I2 0 b DC {{amps}}
X2 b 0 0 {{device}} w={{width}} l={{length2}}
I3 0 t DC 0 AC 1
X3 t t 0 {{device}} w={{width}} l={{length}}
Rop t 0 {{rop}}

.control
set numdgt=12
op
let r1 = v(a) / {{amps}}
let r2 = v(b) / {{amps}}
print r1
print r2
ac lin 1 {{f_c}} {{f_c}}
let ctot = imag(1 / v(t)) / (2 * pi * {{f_c}})
print ctot
.endc
.end

* Partivolt: driving-point impedance Z(f) of the kit's {{device}}, W = {{width}} um,
* L = {{length}} um, as {{subckt}} ({{segments}} pi-sections; partivolt.fd.rc, docs/fd-rc.md).
* X1: 1 A AC into the near end, far end open, substrate terminal at ground: v(near) = Z in ohm.
*     Rop gives the open line the DC path an operating point needs; Z || Rop is what ngspice
*     sees, and partivolt.fd.rc takes Rop out exactly (1 / Z = 1 / v - 1 / Rop).
* X2: the same line, far end at ground, {{amps}} A DC: rdc, its DC resistance (an op point).
* One single-point AC analysis a frequency (no interpolation between points), the frequency
* and Z printed with 12 digits; the frequencies are the table's, {{points}} of them.
* Kit section {{section}} ({{kit_section}}); temp = tnom = {{temp}} C, the tnom of the kit
* resistor's own cards.

.include "{{kit_section}}"
.include "{{sub}}"
.options temp={{temp}} tnom={{temp}}

I1 0 near DC 0 AC 1
X1 near far 0 {{subckt}} w={{width}} l={{length}}
Rop near 0 {{rop}}
I2 0 near2 DC {{amps}}
X2 near2 0 0 {{subckt}} w={{width}} l={{length}}

.control
set numdgt=12
op
let rdc = v(near2) / {{amps}}
print rdc
foreach f {{freqs}}
  ac lin 1 $f $f
  let fr = real(frequency)
  let zr = real(v(near))
  let zi = imag(v(near))
  print fr
  print zr
  print zi
end
.endc
.end

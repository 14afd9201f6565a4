* Partivolt: the fitted RC Foster network {{name}} read back by ngspice (partivolt.fd.rc,
* docs/fd-rc.md): Z(jw) of the subcircuit written by foster.write_subckt ({{sub}}), 1 A AC into
* port a, port b at ground, so v(a) = Z in ohm.
* Rop gives node a the DC path an operating point needs (a network with C0 has none); it is
* taken out exactly (1 / Z = 1 / v - 1 / Rop).
* One single-point AC analysis a frequency ({{points}} of them, the table's own), the frequency
* and Z printed with 12 digits, compared with the tabulated Z of the kit's line.

.include "{{sub}}"
I1 0 a DC 0 AC 1
X1 a 0 {{name}}
Rop a 0 {{rop}}

.control
set numdgt=12
foreach f {{freqs}}
  ac lin 1 $f $f
  let fr = real(frequency)
  let zr = real(v(a))
  let zi = imag(v(a))
  print fr
  print zr
  print zi
end
.endc
.end

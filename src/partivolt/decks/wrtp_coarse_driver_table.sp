* Partivolt two-level WR-TP: the bus driver {{cell}} tabulated for the coarse circuit's linearised drivers.
* Corner {{corner}}: section {{section}}, {{vdd}} V, {{temperature}} C.
*
* What it simulates: one driver, its input held by VIN and its output by VOUT.
*   dc    the output current i(VOUT) (into VOUT, i.e. what the driver delivers to its node) on a
*         grid of output voltages ({{vout_lo}} V up, step {{vout_step}}, to below {{vout_hi}}, beyond the rails:
*         coupling pushes a node past them) for each input voltage (0 .. {{vdd}} V step {{vin_step}}; the
*         stops lie half a step past the last point so that rounding cannot drop it);
*         written to {{table_raw}}. partivolt.wrtp.twolevel takes the output conductance
*         -dI/dVout from it along each driver's trajectory.
*   ac    at VOUT = VDD / 2 and the input at each rail ({{vin_rails}}): cout = Im(i(VOUT)) / (2 pi f)
*         at f = {{freq}} Hz, the driver's output capacitance (a constant in the coarse circuit).
* Measures print as `cout = value` (read from the log); a missing one is an error naming this deck.

.include "{{kit_section}}"
.include "{{cell_file}}"
.temp {{temperature}}

VPWR vdd 0 {{vdd}}
VGND vss 0 0
VIN in 0 0
VOUT out 0 {{vmid}} ac 1
XDRV in out vdd vss vdd vss {{cell}}

.control
dc VOUT {{vout_lo}} {{vout_hi}} {{vout_step}} VIN 0 {{vin_hi}} {{vin_step}}
write {{table_raw}} i(vout)
foreach vi {{vin_rails}}
  alter VIN dc = $vi
  ac lin 1 {{freq}} {{freq}}
  let cout = imag(i(vout)) / (2 * pi * {{freq}})
  print cout
end
.endc
.end

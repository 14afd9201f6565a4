* Partivolt sizing: saturation currents of the standard-Vt cells against the kit's cells, DC.
* Corner {{corner}}: section {{section}}, {{vdd}} V, {{temperature}} C.
*
* Each probe is one cell instance with its output held by a voltage source: at 0 V for the
* pull-up (the arc's input at the level that turns the pull-up on, side inputs at their
* sensitising values), at VDD for the pull-down (the input the other way); VPWR and VPB at VDD.
* The source's current is the network's saturation current with VDS = VGS = VDD across it.
* Probes of the kit's cells use its shipped plain netlists; probes of ours use a subcircuit
* written from cells.toml whose widths (and junctions, rescaled with them) are those of the
* table times one factor a device type a cell: sp_<cell> every pfet, sn_<cell> every nfet.
*
* The loop solves, by secant, each cell's factors so that its mean pull-up (pull-down) current
* over its arcs equals the kit cell's within {{tolerance}} of the kit's current; at most
* {{max_iterations}} secant steps, then converged = 0 (partivolt.char.sizing refuses the run).
* Each step sets every factor (alterparam, reset) and reruns the operating point.
* What each printed value proves:
*   start_<probe>   every probe's current (A) at the table's widths, before any step: the kit's
*                   current and our current as the table stands;
*   iteration, worst  the largest |ours / kit - 1| over the cells after each operating point;
*   converged       1 when every cell's mean is within the tolerance at the same operating point;
*   factor_<param>  the factor each parameter had at the last operating point (as applied);
*   end_<probe>     every probe's current (A) at those factors.
* With max_iterations 0 the deck only measures: start_ and end_ are the table's widths.
* Values print with 12 digits (numdgt); partivolt.char.sizing reads them from the log.

.include "{{models}}"
.include "{{netlists}}"
.temp {{temperature}}

{{params}}

VPWR vpwr 0 {{vdd}}
VPB vpb 0 {{vdd}}
VGND vgnd 0 0
VNB vnb 0 0

{{probes}}

.control
set numdgt=12
let tol = {{tolerance}}
let s1 = unitvec({{items}})
let s0 = s1
let f0 = s1 * 0
let f1 = s1 * 0
let have0 = s1 * 0
let target = s1 * 0
let mine = s1 * 0
let iteration = 0
let converged = 0
op
{{print_start}}
{{targets}}
while iteration <= {{max_iterations}}
  if iteration > 0
{{alters}}
    reset
    op
  end
{{means}}
  let f1 = mine / target - 1
  let worst = vecmax(abs(f1))
  print iteration
  print worst
  if worst <= tol
    let converged = 1
    break
  end
  if iteration >= {{max_iterations}}
    break
  end
  let j = 0
  while j < {{items}}
    if abs(f1[j]) > tol
      if have0[j] > 0
        let snew = s1[j] - f1[j] * (s1[j] - s0[j]) / (f1[j] - f0[j])
      else
        let snew = s1[j] / (1 + f1[j])
      end
      let s0[j] = s1[j]
      let f0[j] = f1[j]
      let have0[j] = 1
      let s1[j] = snew
    end
    let j = j + 1
  end
  let iteration = iteration + 1
end
print converged
{{print_factors}}
{{print_end}}
.endc
.end

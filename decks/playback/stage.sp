* playback of stage {{stage}}, {{way}}, corner {{corner}}
.include "{{header}}"
.include "{{driver_netlist}}"
{{includes}}

vsupply vpwr 0 {{vdd}}
vin in 0 pulse(0 {{vdd}} 0 1p 1p 1n 2n)
{{circuit}}

* chgtol as in the net references: the default is more than the whole charge
* of a femtofarad node
.option noinit chgtol=1e-20

.control
set numdgt=12

* ngspice cannot index a scalar, so a trailing 0 keeps one slew a vector
compose ramps values {{ramps}} 0
compose holds values {{holds}} 0
compose max_steps values {{max_steps}} 0
let point = 0

* the input rises after start, holds, falls and holds again
foreach slew {{slews}}
  let ramp = ramps[point]
  let hold = holds[point]
  let max_step = max_steps[point]
  let start = {{start}}
  let period = 2 * (ramp + hold)
  let stop = start + period
  let rise_end = start + ramp + hold
  let fall_end = stop - {{end_margin}}
  alter @vin[pulse] = [ 0 {{vdd}} $&start $&ramp $&ramp $&hold $&period ]
  tran $&max_step $&stop 0 $&max_step
  echo "slew = $slew"
{{measures}}
  destroy all
  let point = point + 1
end
quit
.endc
.end

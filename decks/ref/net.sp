* reference net {{name}}
.include "{{netlist}}"

* rising and falling copies, each with its own sink loads
* (alter sets both pulses before every tran)
vrise rise_{{driver}} 0 pulse(0 1 0 1p 1p 1n 2n)
vfall fall_{{driver}} 0 pulse(1 0 0 1p 1p 1n 2n)
xrise {{rise_ports}} {{subcircuit}}{{parameters}}
xfall {{fall_ports}} {{subcircuit}}{{parameters}}
{{loads}}

* The default chgtol of 1e-14 C is more than the whole charge of a femtofarad
* node, so the step control would never see the net. chgtol and trtol are
* tightened for that reason. rshunt gives pinless islands and pins held only
* by capacitors a DC level, which the operating point needs.
.option noinit chgtol=1e-20 trtol=1 rshunt=1e12

.control
set numdgt=12

* ngspice cannot index a scalar, so a trailing 0 keeps one slew a vector
compose rise_ramps values {{rise_ramps}} 0
compose fall_ramps values {{fall_ramps}} 0
compose stops values {{stops}} 0
compose max_steps values {{max_steps}} 0
let point = 0

* slew 0 is the step response, driven as a ramp of {{step_ramp}} s
foreach slew {{slews}}
  let rise_ramp = rise_ramps[point]
  let fall_ramp = fall_ramps[point]
  let stop = stops[point]
  let max_step = max_steps[point]
  let width = 2 * stop
  let period = 4 * stop
  alter @vrise[pulse] = [ 0 1 0 $&rise_ramp $&rise_ramp $&width $&period ]
  alter @vfall[pulse] = [ 1 0 0 $&fall_ramp $&fall_ramp $&width $&period ]
  tran $&max_step $&stop 0 $&max_step
  echo "slew = $slew"
{{measures}}
  destroy all
  let point = point + 1
end
quit
.endc
.end

* {{title}}
{{models}}
.include "{{netlist}}"
.option scale=1e-6
.temp {{temperature}}
.param cl = 1e-15
{{params}}

vvpwr VPWR 0 {{vdd}}
vvpb VPB 0 {{vdd}}
vvgnd VGND 0 0
vvnb VNB 0 0
{{sources}}
xdut {{ports}} {{cell}}
cload {{load_node}} 0 {cl}

.control
* the bisection's vectors live in the const plot, which destroy all keeps
let pass = 0
let fail = 0
let mid = 0
let off = 0
let ok = 0
let n = 0
let reference = 0
let reference_band = 0
let pass_ok = 0
let fail_ok = 0
let short_stop = 0
let short_forced = 0
{{points}}
quit
.endc
.end

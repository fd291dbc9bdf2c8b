* {{title}}
{{models}}
.include "{{netlist}}"
.option scale=1e-6 {{options}}
.temp {{temperature}}

vvpwr VPWR 0 {{vdd}}
vvpb VPB 0 {{vdd}}
vvgnd VGND 0 0
vvnb VNB 0 0
{{sources}}
xdut {{ports}} {{cell}}
cload {{load_node}} 0 1e-15

.control
{{blocks}}
quit
.endc
.end

Charge drawn by a pi model from a 1 V step
.include "{{include}}"
V1 drv 0 PWL(0 0 1p 1 {{stop}} 1)
X1 drv {{subcircuit}}
.tran 0.01p {{stop}} 0 0.01p
.control
run
meas tran charge integ i(V1) from=0 to={{stop}}
echo "q = $&charge"
quit
.endc
.end

* one fault per subcircuit

* pins: drv:X s:A
.subckt good drv_X s_A k=1
R1 drv_X s_A 1k
C1 s_A 0 {k*10f}
.ends

.subckt no_pins drv_X s_A k=1
R1 drv_X s_A 1k
.ends

* pins: drv:X s:A
* a comment between the pins and the subcircuit
.subckt comment_between drv_X s_A k=1
R1 drv_X s_A 1k
.ends

* pins: drv:X s:A t:A
.subckt one_pin_more drv_X s_A k=1
R1 drv_X s_A 1k
.ends

* pins: drv:X s:A
.subckt bad_value drv_X s_A k=1
R1 drv_X s_A 1k
C1 s_A 0 1.2x3
.ends

* pins: drv:X s:A
.subckt bad_coupling drv_X s_A k=1
R1 drv_X s_A 1k
C1 s_A 0 {2*k*10f}
.ends

* pins: drv:X s:A
.subckt hex_value drv_X s_A k=1
R1 drv_X s_A 0x10
.ends

* pins: drv:X s:A
.subckt negative_resistor drv_X s_A k=1
R1 drv_X s_A -1k
.ends

* pins: drv:X s:A
.subckt negative_capacitor drv_X s_A k=1
R1 drv_X s_A 1k
C1 s_A 0 -1f
.ends

* pins: drv:X s:A
.subckt inductor drv_X s_A k=1
L1 drv_X s_A 1n
.ends

* pins: drv:X s:A
.subckt live_source drv_X s_A k=1
V1 drv_X s_A 0.1
.ends

* pins: drv:X s:A
.subckt continued drv_X s_A k=1
R1 drv_X s_A
+ 1k
.ends

* pins: drv:X s:A
.subckt twice drv_X s_A k=1
R1 drv_X s_A 1k
.ends

* pins: drv:X s:A
.subckt twice drv_X s_A k=1
R1 drv_X s_A 2k
.ends

* pins: drv:X s:A
.subckt no_capacitance drv_X s_A k=1
R1 drv_X s_A 1k
.ends

* pins: drv:X s:A
.subckt open drv_X s_A k=1
R1 drv_X s_A 1k

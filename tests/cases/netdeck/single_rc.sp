* one resistor from the driver to one sink; the sink capacitance is the deck's load

* pins: drv:X s:A
.subckt rc drv_X s_A k=1
R1 drv_X s_A 1k
.ends

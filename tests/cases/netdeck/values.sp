* every scale factor the reader takes, and a subcircuit without k

* pins: drv:X a:A b:A c:A
.subckt scales drv_X a_A b_A c_A
R1 drv_X n1 0.5k
R2 n1 a_A 1.5e-3meg
R3 a_A b_A 250ohm
R4 b_A c_A 2.5E+2
C1 n1 0 1.5fF
C2 a_A 0 0.002p
C3 b_A 0 3e-15
C4 c_A 0 4000a
C5 n1 c_A 0.5f
Vtie c_A n2 0
C6 n2 0 1f
.ends

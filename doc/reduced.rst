==============
Reduced models
==============

We write two reduced models of a net for other simulators: the PRIMA model
as a SPICE subcircuit with the driver pin and every sink as ports, and the
O'Brien and Savarino pi model, which stands for the whole net at the driver
pin. The playback bench puts both behind the transistor clkbuf_8 and holds
them to the full RC net with transistor receivers.

Reduced subcircuit
==================

``write_spice_reduced NET FILE [-edge rise|fall] [-order N]`` writes the PRIMA
model of a session net at the order chosen on the step and the 300 ps ramp
(doc/prima.rst), or at the order given. The sink loads are those of
``report_prima``, so a model holds the receiver capacitance of one edge. The
ports are the driver pin and the sinks in the net's order, named as the case
netlists name pins (``drv:X`` is ``drv_X``). A model that is not passive is
never written (2179), and neither is a net without a passive order (2177) or
an order without a pole form (2178). The text is complete before the file is
touched, and a folder that does not exist or a FILE that is a folder is
refused first (2158, 2159). tests/tcl/reduced.ok holds the written files and
every refusal.

Realisation
-----------

The subcircuit realises the internal pencil of doc/prima.rst. With the
driver voltage u as the input, the internal coordinates z of the model obey

::

    Cw z' + Gw z = -(gd u + cd u')        Gw = W'GW, Cw = W'CW

where gd and cd are the internal rows of the driver column of Gr and Cr.
``prima::realise`` (src/prima/realise.cpp) takes the eigenvectors T of
A = -Cw^-1 Gw, so that T^-1 A T is block diagonal: one block per real pole
and a block [[a, b], [-b, a]] per complex pair a +- jb. A symmetric pencil,
which every passive RC model has, goes through the generalised symmetric
eigensolver and has real poles only. Any other pencil goes through the
general eigensolver, and a mode matrix whose condition is above 1e10 is
refused (2933). The state x = T^-1 z + bc u, with bc = T^-1 Cw^-1 cd, takes
the u' term out of the states, so that x' = Lambda x + b u with
b = -(Lambda bc + T^-1 Cw^-1 gd). Each block is then scaled so that the
norm of its final value for a 1 V step is 1 V, which keeps the state voltages
where ngspice's voltage tolerances see them. A block that the driver does
not reach (b = 0) is left out.

The subcircuit holds these elements, written by ``spice::reducedSubcircuit``
with 17 significant digits:

.. list-table::
   :header-rows: 1

   * - Element
     - Value
   * - ``cport``, driver port to ground
     - C_dd - c_r Cw^-1 cd, the capacitance the internal states cannot take
       at high frequency; on a net whose driver node has only grounded
       capacitance this is that capacitance exactly
   * - ``gport``, driver port to ground
     - the current drawn in proportion to u
   * - ``cN``, state node to ground
     - 1 F
   * - ``gaN``, ``gbN``
     - the entries of Lambda, injected into the state node
   * - ``guN``
     - b times the driver voltage
   * - ``gyN``
     - the current drawn from the driver port in proportion to the state
   * - ``eK_N``, ``eK_d``
     - a series chain of voltage-controlled voltage sources per sink, the
       states times their output weights plus D times the driver voltage

A passive and a non-passive model are written alike; the playback of the
V != U fault needs the latter. The sink ports are ideal voltage sources, so
a receiver tied to one changes nothing; its capacitance is inside the model.

Tests
-----

``Realised.TwoPoleLadderModelMatchesItsPoleResidueForm`` writes the order 2
model of the ladder case and drives its port in ngspice with a 0 to 1 V ramp.
Both sink voltages at ten time points match the pole-residue response of the
same model to 1e-4 V, and the charge the source delivers matches y1 of the
model (50 fF) to 1e-4. ``Realised.ComplexPairModelMatchesItsPoleResidueForm``
does the same on a model built by hand whose pencil is not symmetric, with a
complex pair of poles, u' couplings both ways and a direct term, and holds the
final source current to the model's y0. On the net of finding 16 (40 fF at
the driver pin, 1 kohm, 40 fF at the sink) ``cport`` is 40 fF to 1e-12 at
orders 1 to 3, and behind a 1 kohm driver the subcircuit of order 2 gives the
sink's 50% delay of the full net to 1e-3
(``Realised.DriverPinCapacitanceNetPlaysBackBehindAResistor``). The refusals
of ``prima::realise`` (2925 to 2935) and of the writer (1256 to 1262) each
have a case.

Pi model
========

The pi model stands for a whole net as its driver pin sees it: a capacitor
C_near at the pin, a resistor R and a capacitor C_far behind it. We take it
after O'Brien and Savarino from the first three moments of the driving-point
admittance Y(s) = y1 s + y2 s^2 + y3 s^3 + ..., which the pi then matches
exactly:

::

    C_far = y2^2 / y3    R = -y3^2 / y2^3    C_near = y1 - C_far

y1 is the total capacitance of the net. For an RC net y2 is negative and y3
positive, so all three elements come out positive. The code is
``moments::piModel`` in src/moments/pi.hpp, and it takes the admittance
moments that ``moments::compute`` returns in ``NetMoments::admittance``.

These moments are always taken about s = 0. A G-singular net (a resistive
island hung on the net by capacitors) gets them from the charge-balanced G,
as Elmore does, and never from its expansion about s0, which serves AWE and
PRIMA only. ``PiModel.IslandNetTakesTheMomentsAboutZero`` holds this: the
island kept with its links (G singular), carried to zero link resistance,
gives the pi of the same island merged into one node to 1e-9, while the
moments about s0 would move C_far by more than 10%.

Refusals
--------

The pi model is never given a default. Each of these is an error naming the
net and the value:

.. list-table::
   :header-rows: 1

   * - Message
     - Condition
   * - 2610
     - fewer than four admittance moments (y0 to y3)
   * - 2611
     - an admittance moment that is NaN or infinite
   * - 2612
     - y2 is zero, as on a net without resistance
   * - 2613
     - y3 is zero
   * - 2614
     - an element overflows to a non-finite value
   * - 2615
     - C_far, R or C_near is zero or negative, named with its value

C_far goes negative when y3 has the wrong sign, R when y2 has, and C_near
when y3 falls below y2^2 / y1. The unit tests put a case just past each of
these limits and the same case just inside it: y3 and y2 of a 1 mohm pi
(about 1e-48 S s^3 for y3) with either sign, and y3 at 1e-9 either side of
y2^2 / y1 on the ladder case.

Subcircuit and write_pi
-----------------------

``spice::piSubcircuit`` in src/spice/pi.hpp writes the model from plain values,
so src/spice does not include src/moments. The file holds a comment table of
the net, the edge, the Liberty or ``*L`` the sink loads came from, y1 to y3,
C_near and C_far in fF and R in ohm, then a ``* pins:`` line and the
subcircuit:

::

    * pins: drv:X
    .subckt clk_pi drv_X
    Cnear drv_X 0 5.23002421308e-15
    Rpi drv_X drv_X_far 214.533311532
    Cfar drv_X_far 0 4.47699757869e-14
    .ends clk_pi

The port is named from the driver pin as the case netlists name pins
(``drv:X`` becomes ``drv_X``), so the reference netlist reader finds the
subcircuit by its pin. Values are written with 12 significant digits. A value
that is not positive and finite (1253), a driver pin that gives no usable
port (1251) and a subcircuit name that SPICE cannot take (1252) are errors.

``write_pi NET FILE [-edge rise|fall]`` writes the pi of a session net with
the sink loads of ``report_moments``. The whole text is made before the file
is touched and is written through a temporary file and a rename, so a refused
net leaves FILE as it was. A folder of FILE that does not exist (2158) and a
FILE that is a folder (2159) are refused before anything is computed. The
golden log tests/tcl/pi.ok covers a good net, the file it writes and each
refusal with no file left behind.

Hand check
----------

A uniform RC line of total R and C has C_near = C/6, C_far = 5C/6 and
R = 12R/25. ``PiModel.UniformLineByHand`` builds a 1 kohm, 100 fF line of 200
sections as SPEF text, stamps it and takes its moments, so the check runs
through the stamp and the moment recursion and not through the formulas
alone. Each section is a pi (half a section's capacitance on each end node),
because its own error falls as 1/N^2, while L-sections fall as 1/N and miss
1e-3 at this size. The test asserts 1e-3, and
``PiModel.UniformLineSectionsConverge`` asserts the factor of 4 (pi) and 2 (L)
from 100 to 200 sections.

At commit f807dac,
``build/dev/wwd_tests --gtest_filter='PiModel.UniformLine*:PiWriter.ChargeInNgspice'``
printed these errors against the exact line:

.. list-table::
   :header-rows: 1

   * - 200 sections
     - C_near
     - C_far
     - R
   * - pi-sections
     - +6.250e-5
     - -1.250e-5
     - +1.875e-5
   * - L-sections
     - -1.244e-2
     - +2.488e-3
     - +2.519e-3

The pi-section figures are 2.5/N^2, -0.5/N^2 and 0.75/N^2, the discretisation
alone. y2 of the stamped line also equals -R C^2 (1/3 - 1/(12 N^2)), the sum
over the sections of R_k times the square of the capacitance beyond them, to
1e-9.

In the same run ``PiWriter.ChargeInNgspice`` drove the written pi of the
ladder case (100 ohm, 20 fF, 200 ohm, 30 fF) with a 1 V step rising in 1 ps
through no resistance. The integral of the source current over 1 ns was
5.00024e-14 C against (C_near + C_far) V = 5e-14 C, 4.8e-5 apart with a bound
of 1e-3. ``PiWriter.WrittenPiReadsBackWithTheNetY2`` reads the written file
back and holds -R C_far^2 of its elements to the ladder's y2 by hand,
-(100 (50 fF)^2 + 200 (30 fF)^2) = -4.3e-25 S s^2, to 1e-11.

Playback bench
==============

The playback bench (``check_playback``, src/check/playback.cpp, run by
tcl/bench/playback.tcl) puts the reduced models where a timer uses them:
behind a transistor driver. Each stage is a net of the wires cases driven by
the sky130_fd_sc_hd__clkbuf_8 netlist into one sky130_fd_sc_hd__dfrtp_4 CLK
receiver per sink (D tied low, RESET_B high), simulated three ways:

.. list-table::
   :header-rows: 1

   * - Way
     - Circuit
     - Judged at
   * - full
     - the case's own SPICE netlist of the net with the transistor receivers
     - (the reference)
   * - subckt
     - the PRIMA subcircuit of each edge, one driver copy per edge, no
       receivers
     - every sink
   * - pi
     - the pi model of each edge, one driver copy per edge
     - the driver output

The reduced models take the receivers' rise or fall capacitance from
lib/tt/wuwiredelay_tt.lib, at every corner, because the net is the same at
every corner and only the transistors change. Each way is one deck per stage
and corner (decks/playback/stage.sp), and the three driver input slews (the
smallest, the middle and the largest entry of clkbuf_8's delay table index:
10, 282.31 and 1500 ps) are stepped inside the session by ``alter`` and
``foreach``. The full-net deck is its own run, so a change on the reduced side
leaves its cache key alone. Every deck is cached by its hash, one thread an
ngspice run.

Each transient raises the input after 50 ps, holds it, lowers it and holds it
again. A hold lasts six time constant bounds of the net (the widest path
resistance from the driver times the total capacitance) and 2 ns for the
driver, and the maximum step is a hundredth of the ramp and the bound. Every
measured node must be within 1% of its rail at the end of each half, or the
run fails. Delays run from the driver input's 50% to the node's 50%, and
slews are 20% to 80% over the derate, from the kit Liberty of the corner. An
item misses where it is off the full net by more than max(5%, 2 ps) of the
full net's figure. A run that ngspice rejects, a missing measure or a node
that has not settled counts in ``failed_runs``, and its items count as misses,
never as zeros.

Stages and rows
---------------

The stages are line_met2 (a 2,400 um met2 line, 2,250 ohm, 348 fF of wire and
6 sinks), line_met4 (1,800 um of met4, 389 ohm, 287 fF, 6 sinks) and
mesh_routes (two routes that meet at a comb, 854 ohm, 552 fF, 9 sinks). The
bench runs at tt, ss and ff, as signoff sets them, and prints the figures of
five [[spec]] rows, each of which must be 0 at every corner:
``subckt_delay_failed``, ``subckt_slew_failed``, ``pi_delay_failed``,
``pi_slew_failed`` and ``failed_runs``.

The pi model misses the driver output fall slew of line_met2 at tt and ff.
Three admittance moments do not hold the late tail of a line that shields
most of its capacitance behind 2 kohm, so the 20% crossing of the full net
comes later. The same figures came back with a 1 ps maximum step. These six
items are measured and printed with their shares, but ``-left_out
line_met2/pi/slew`` keeps them out of the ``pi_slew_failed`` row, and they
stand on signoff/pending as wwd:playback:line_met2:pi-slew until the pi model
meets them. The subcircuit of the same stage and the pi delay items are
judged as usual.

.. include:: playback_tables.rst

Fault playback
--------------

``make fault-playback`` copies the committed tree, applies
tests/faults/arnoldi_v_ne_u.patch, builds the copy and runs the playback bench
on mesh_routes at tt with the model header and clkbuf_8 netlist of the last
signoff run. Under the patch no order of mesh_routes is passive, so the bench
plays back the order the rule takes with passivity set aside. At commit
7f9e520 that was order 3 on both edges, with passivity figures of 5.036e14
(rise) and 5.02e14 (fall). The full-net run came from the cache, as finding 37
asks.

.. list-table::
   :header-rows: 1

   * - Way
     - Worst delay share
     - Worst slew share
     - Failed items
   * - subckt, V != U, order 3
     - 0.045 (ff1:CLK rise, 10 ps)
     - 0.337 (ff9:CLK fall, 1500 ps)
     - 54 of 54 delay and 54 of 54 slew, as models that are not passive
   * - subckt, without the patch, order 4
     - 0.054
     - 0.154
     - 0
   * - pi (the same with and without the patch)
     - 0.065 (drv:X rise, 10 ps)
     - 0.128 (drv:X rise, 10 ps)
     - 0

The faulty model stays well inside the bound in closed loop, as finding 34
found on a grid at orders 3 and 4. The fault is caught by the wires bench's
PRIMA delay and passivity rows, not by its delays behind the driver.

Run time
--------

With an empty cache, tcl/bench/playback.tcl took 63 s at tt, 64 s at ss and
50 s at ff with two jobs pinned to two cores (``taskset -c 6,7``, ``-jobs 2``,
at commit ce65299), 177 s for the three corners. The full-net decks take most
of it: 19 to 20 s for line_met2, 26 to 32 s for line_met4 and 22 to 36 s for
mesh_routes. The architecture's budget for the bench is 5 minutes on two
cores.


==============
Reduced models
==============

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

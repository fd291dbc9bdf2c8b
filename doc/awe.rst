===
AWE
===

AWE fits a Padé form to the moments of each sink (doc/moments.rst) and times
it with the response code that PRIMA will share. The fit is per sink and per
edge, because the rise and fall pin capacitances of the sinks differ. Orders
1 to 8 are fitted to every sink, each order is given an outcome, and one
order is chosen against ngspice on the step and one 300 ps ramp.

Fit of one order
================

The moments are taken in scaled time, m(k) / tau^k, with tau the net's total
resistance times its total capacitance, so that they are all near unity. For
order q the Hankel system

    M b = -m(q..2q-1),  M(i,j) = m(i+j),  i, j = 0 .. q-1

gives the coefficients of the denominator x^q + b(q-1) x^(q-1) + ... + b(0),
whose roots x are the reciprocals of the poles in scaled time. M is scaled to
a unit diagonal before it is solved (pivoted QR), and the 2-norm condition of
that scaled matrix is the figure judged against 1e8. The scaled Hankel
matrix is symmetric, so its condition is the ratio of its largest and
smallest eigenvalue in size.

The roots are the eigenvalues of the companion matrix of the denominator.
The companion is balanced first by powers of 2 (Parlett and Reinsch),
because the coefficients of a denominator whose time constants span several
decades span as many decades themselves. Without the balancing the small
roots lost their digits. Orders 3 to 5 of random_12 and random_24 whose
condition was below 1e8 then gave their moments back only to 1e-10 to 2e-9,
and ff4 of random_12 at order 4 and ff15 of random_24 at order 5 read as
mismatch. With it every order below the ill-conditioned one gives its moments back
to about 1e-15.

The residues c solve the Vandermonde system sum c(i) x(i)^j = m(j) for
j < q, and the form is H = sum c(i) / (1 - s x(i)). The poles and residues
are then taken back to seconds. A root of exactly 0 is a direct term, which
only the lumped net (no resistance, so every moment above m(0) is 0) gives.

A G-singular net (a resistive island hung by capacitors) is fitted to its
moments about s0, and each term c / (1 - (s - s0) x) is rewritten as
c' / (1 - s x') with x' = x / (1 + s0 x) and c' = c / (1 + s0 x). Its DC gain
is then no longer held to 1. On island_mesh the order 1 fit has a DC gain of
1.218 and settles above the supply, while orders 2 and 3 are at 0.9998 and
1.0000.

Outcomes
========

.. list-table::
   :header-rows: 1

   * - Outcome
     - When
     - Effect
   * - ill-conditioned
     - the scaled Hankel condition is above 1e8
     - the first such order is the sink's ill-conditioned order, and no
       order from it up is a candidate
   * - unstable
     - a pole has a non-negative real part
     - not a candidate, and the search goes on (AWE often gives this at one
       order and not the next)
   * - mismatch
     - a moment m(0..2q-1) given back by the poles and residues differs from
       the net's by more than 1e-9 of itself
     - not a candidate
   * - admissible
     - none of the above
     - a candidate when below the ill-conditioned order

The moment reproduction is a residual test. It fails only on an error in the
Hankel, root or residue code, not on conditioning, so it is reported as its
own row of the wires bench over the orders below the ill-conditioned one.

Response
========

src/delay times a pole-residue form H(s) = D + sum r(i) / (s - p(i)) for a
step or for a straight ramp at the driver pin. A Liberty slew S is a ramp
whose full swing lasts S times the derate over the slew threshold span, as
the reference decks drive it, and the thresholds are those of the kit
Liberty's header. The delay is taken from the driver ramp crossing its
output threshold to the sink crossing its input threshold, and the slew
between the sink's lower and upper slew thresholds, divided by the derate.
A falling edge is timed on 1 - v with the fall thresholds. The response of
each mode is closed form, during the ramp through (e^z - 1 - z) / z^2 and
after it through (e^z - 1) / z, each by its series where z is small.

Each crossing is bracketed on a grid of samples and then bisected a fixed 60
times. The grid is geometric over every time constant (16 points a decade
from a hundredth of the fastest), uniform over the whole window (64 points)
and over the ramp (16 points), and finer where a complex pair rings (eight
points a half period). The window ends 40 slowest time constants after the
ramp. A level crossed more than once marks the timing as non-monotone, and
the last crossing counts. A model with a pole that is not stable, or whose
final value does not pass the top threshold, is refused with a numbered
error (2804, 2808), never timed.

Order selection
===============

For each sink and edge the candidates are the admissible orders below the
ill-conditioned one. Each is timed at the step and at a 300 ps ramp, and the
order whose worst delay or slew error over its bound max(5%, 2 ps) against
the ngspice reference of the same two inputs is least is chosen. A tie goes
to the lower order. A candidate that the response code refuses is never
chosen, and a sink with no candidate has no AWE model, which the wires bench
counts as a failed item. A reference value that is not a finite number is
error 2710, and a reference slew that is not positive is error 2711. The
judging slews of the bench (10, 60, 150, 600 and 1200 ps) take no part in
the choice.

``report_awe`` (doc/moments.rst) prints the whole fit of a session net, and
with ``-netlist`` runs the ngspice reference and prints the chosen order.

Results on the wires bench
==========================

The wires bench (doc/wires.rst) fits every sink of tests/cases/wires (with
the Liberty pin capacitances) and of tests/cases/nets (with their own ``*L``
loads), 440 sinks on 37 nets, on both edges, and judges the chosen order at
the five judging slews against the ngspice run of the full RC net.

In the signoff run of be7caa9 (``signoff run signoff/wuwiredelay.toml --only
spec``) every sink had a chosen order and no item missed. The same run at
7e37781, after the changes for speed of doc/performance.rst, printed the same
figures and the same tables.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Bound
     - Run of be7caa9
   * - awe_delay
     - delay items that miss max(5%, 2 ps) or have no model, of 4400 (880
       sink edges at five judging slews)
     - at most 0
     - 0; worst 3.156 ps (4.91%, 0.98 of its bound)
   * - awe_slew
     - slew items that miss or have no model, of 4400
     - at most 0
     - 0; worst -0.303 ps (0.14 of its bound)
   * - awe_moments
     - worst relative moment error over the orders below the
       ill-conditioned one, per sink and moment
     - at most 1e-9
     - 1.448e-11
   * - awe_control
     - delay and slew items on which q = 1 misses, of 8800
     - at least 1
     - 2315; worst -177.3 ps (88.7 of its bound)

The chosen orders run from 1 (the lumped net) to 5, most often 4, and the
first ill-conditioned order from 2 (the lumped net) to 6. On
tests/cases/wires the q = 1 fit misses on 238 of 280 sink edges, and on
tests/cases/nets on 408 of 600, 384 of them on random_200. The tables at
the end give every case and sink.

The tightest item is ff1 of line_met1, the near sink of the 3600 um met1
line, at 0.98 of its bound. Its order 4 has an unstable pole and its order 5
is ill-conditioned (condition 1.3e10), so order 3 is the best it may take.
In a trial with a scratch program (not kept) that timed the exact response
of the full pencil, its order 5 came within 0.013 of the bound. The limit on
the condition costs accuracy there.

The q = 1 fit misses on most nets of tests/cases/wires and on few of
tests/cases/nets, where the 2 ps floor covers it. Its largest errors are on
island_mesh and island_link_1p1, whose order 1 fit about s0 has the DC gain
of 1.218 above, so part of the q = 1 misses there measure that gain and not
the order.

Above the ill-conditioned order
===============================

The bench also times tests/cases/wires/mesh_grid at every order from each
sink's ill-conditioned order up to 8 (``-above_limit``). Acceptance A6 asks
for a mesh on which AWE above its stable limit loses accuracy. We have not
found one.

In the signoff run of be7caa9 every sink of mesh_grid had its first
ill-conditioned order at 4, so orders 4 to 8 were timed on 16 sinks and both
edges:

.. list-table::
   :header-rows: 1

   * - Order
     - Sink edges
     - With an unstable pole
     - Worst share of the bound, stable ones
     - Worst moment error
   * - 4
     - 32
     - 4
     - 0.001
     - 2.7e-15
   * - 5
     - 32
     - 8
     - 0.001
     - 3.1e-15
   * - 6
     - 32
     - 30
     - below 0.001
     - 2.6e-14
   * - 7
     - 32
     - 31
     - 0.001
     - 8.1e-9
   * - 8
     - 32
     - 32
     - none stable
     - 3.2e-6

Above the limit the moments are given back less and less exactly (3.2e-6 at
order 8, against 1e-9 for the orders that are judged), and the poles turn
unstable, but a stable order stays as accurate as the chosen one.

The orders above the limit either have an unstable pole, so they give no
delay at all, or they stay as accurate as the chosen order. The same held on
every other net of the bench without islands in the trial against the exact
response of the full pencil: the worst stable order at or above the limit
came to 0.24 of its bound (shield_tree, order 4). A6 stands in signoff/pending with these
figures.

Faults
======

The two faults of the moments part are aimed at the AWE delay row as well,
as two more [[fault]] entries with the same patches (``odd_moment_sign_awe``
and ``spef_kohm_awe``). To record which rows each fault fails, each patch was
also applied by hand to a copy of be7caa9, built, and ``signoff run
--only spec`` run there over every row:

.. list-table::
   :header-rows: 1

   * - Row
     - odd_moment_sign
     - spef_kohm
   * - ladder_elmore (11 ps)
     - fails, -11 ps
     - fails, 11000 ps
   * - failed_references (at most 0)
     - passes, 0
     - passes, 0
   * - elmore_control (at least 1)
     - passes, 4220
     - passes, 4020
   * - awe_delay (at most 0)
     - fails, 4380 of 4400
     - fails, 3940 of 4400
   * - awe_slew (at most 0)
     - fails, 4380 of 4400
     - fails, 3922 of 4400
   * - awe_moments (at most 1e-9)
     - passes, 1.448e-11
     - passes, 1.448e-11
   * - awe_control (at least 1)
     - passes, 8760
     - passes, 7886

Under the odd-moment fault every pole of every sink is positive, so no sink
has an admissible order and every AWE item fails except those of the lumped
net, whose moments above m(0) are 0 and do not change. The q = 1 control
counts a sink without a model as a miss. The moment reproduction still
passes, because the fit gives back the moments it was given.

Tests
=====

.. list-table::
   :header-rows: 1

   * - Test
     - What it holds
   * - ``Awe.LadderOfThreeGivesEveryPoleAtOrderThree``,
       ``SmallTreeGivesEveryPoleAtOrderFourAtBothSinks``,
       ``SmallMeshGivesEveryPoleAtOrderFour``,
       ``LadderDominantPoleAtTheHighestCandidate``,
       ``IslandDominantPoleAboutS0``
     - forward accuracy: the AWE poles against the eigenvalues of the full
       pencil G v = lambda C v to 1e-6 (every pole where the order equals
       the number of internal nodes, the dominant pole otherwise)
   * - ``Awe.TwoPoleLadderByHand``
     - the poles and residues of the 100 ohm, 20 fF, 200 ohm, 30 fF ladder
       from the quadratic formula and partial fractions, against order 2
       fitted from its four moments, to 1e-12
   * - ``Awe.RandomTreeIllConditionedOrder``,
       ``RandomTreeUnstableOrderThenAdmissible``,
       ``RandomTreePlantedMismatch``
     - the three outcomes apart on a 200-node tree: the first order above
       1e8, a sink whose order 3 is unstable and order 4 admissible, and a
       planted moment error of 1e-6 in a test copy of the moments
   * - ``Awe.ConditionLimit``, ``ReproductionLimit``
     - each limit just inside and just past it (1e8 times 1 -/+ 1e-6, and
       1e-9 times 1 -/+ 1e-3)
   * - ``Awe.SpreadTimeConstantsGiveTheirMomentsBackBelowTheLimit``
     - every order below the limit of random_12 and random_24 gives its
       moments back to 1e-12, which fails without the balancing
   * - ``Awe.Choose*``, ``CandidatesStopAtTheIllConditionedOrder``,
       ``CandidateRefusedByTheResponseCode``
     - order selection: unequal errors with the better order first and
       last, the worst of the four figures, a tie to the lower order, a
       refused candidate never chosen, and a NaN or infinite reference
       value or a slew that is not positive failing
   * - ``Awe.FitOrderErrors``, ``FitSinkErrors``
     - too few or non-finite moments, and orders out of range
   * - ``Response.SinglePole*``, ``DirectTermStepAndRamp``
     - a single pole's step delay (T ln 2) and slew (T ln 4), and its ramp
       delay at 5 to 300 ps against the closed form to 1e-18 s, with and
       without a direct term
   * - ``Response.RingingPairReportsTheLastCrossing``,
       ``RingingAboveTheSinkLevelIsNonMonotone``,
       ``DipBelowTheLowerSlewLevelIsNonMonotone``
     - a lightly damped pair that crosses 50% three times, reported as
       non-monotone with its last crossing
   * - ``Response.LevelsOfBothEdges``, ``FallingEdgeWithUnequalThresholds``
     - the falling edge with eight different thresholds, so a swapped edge
       or sense shows
   * - ``Response.LevelOutsideTheSupplyFails``,
       ``ModelSettlingBelowTheTopLevelFails``, ``GarbledModelOrRampFails``
     - every numbered error of the response code but 2805, which no model
       that passes the final-value check reaches except by rounding
   * - ``WiresBench.AweMeetsWhereTheFirstOrderMisses``
     - the AWE rows through the whole bench with ngspice on a short and a
       1 ns line, in both orders of the cases
   * - ``AweReport.*``, golden log tests/tcl/awe.ok
     - ``report_awe`` with and without a reference, and its errors

Tables
======

.. include:: awe_tables.rst

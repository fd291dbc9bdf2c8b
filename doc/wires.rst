=====================
Wire delay bench nets
=====================

The wire-delay models (Elmore, AWE, PRIMA) are judged against ngspice at
Liberty slews of 10 to 1200 ps by max(5%, 2 ps). On the nets of
``tests/cases/nets`` every model passes, because their wire delays stay
below 40 ps and the 2 ps floor covers any miss. The nets here are built so
that Elmore and a one-pole model miss: far sinks with wire delays of 40 ps
to 1 ns, meshes, and near sinks behind resistive shielding.

``tests/cases/wires/generate.tcl`` writes one net per case as ``NAME.spef``
and ``NAME.sp``, and one row per net in ``cases.tsv``. It shares the random
numbers, the exact decimals, the graph and the SPEF and SPICE writers with
the nets generator through ``tests/cases/graph.tcl``. After a change to
either generator, run it and commit its files with it. The top-level
``.gitignore`` drops ``*.spef``, so a new case is added with ``git add -f``.

Wires
=====

Every wire is cut into pi segments of 10 to 24 um with half of the segment
capacitance on either end. Lengths are even, so resistance is held exactly
in micro-ohm and capacitance in zeptofarad. The values per um are those of
the sky130hd platform's layer RC table of OpenROAD-flow-scripts, which gives
them in kohm/um and pF/um.

.. list-table::
   :header-rows: 1

   * - Layer
     - Resistance (ohm/um)
     - Capacitance (fF/um)
   * - met1
     - 0.8929
     - 0.172375
   * - met2
     - 0.8929
     - 0.136233
   * - met3
     - 0.1567
     - 0.214962
   * - met4
     - 0.1567
     - 0.148128

Vias are not modelled. A layer change is a shared node.

The SPEF is in PS, FF and OHM. The driver is ``*I drv:X O *D
sky130_fd_sc_hd__clkbuf_8`` and every sink ``*I ffN:CLK I *D
sky130_fd_sc_hd__dfrtp_4``, with no ``*L``, because the loads come from the
project's Liberty at read time. The SPICE netlists follow the format of the
nets cases and carry no load capacitors. The reference deck adds the Liberty
pin capacitance at the sink ports.

Estimates
=========

``elmore_ps`` in ``cases.tsv`` is the Elmore delay of the slowest sink
(``far_sink``) from the driver pin, with the wire capacitance and a nominal
2 fF at every sink. For a tree it is the sum over the resistors of the path
of each resistance times the capacitance below it. For a mesh it comes from
the DC system G t = C with the driver node at zero, solved by conjugate
gradients to a residual of 1e-9 relative to C. The generator solves every
tree both ways and stops when the two differ by more than 1e-6 relative at
any sink.

The generator also stops when no net is above 40 ps, when the largest
estimate is below 500 ps or above 1200 ps, when a net it calls a tree has a
loop or one it calls a mesh has none, and when a node is not joined to the
driver by resistors.

Cases
=====

Each case is one net named ``clk``. There are 140 sinks in all.

.. list-table::
   :header-rows: 1

   * - Case
     - Shape
     - Sinks
     - Nodes
     - Estimate (ps)
     - Purpose
   * - line_met1
     - tree
     - 6
     - 187
     - 1058.7
     - 3600 um met1 line with a sink every 600 um, the slowest net
   * - line_met2
     - tree
     - 6
     - 127
     - 391.3
     - 2400 um met2 line, a sink every 400 um
   * - line_met3
     - tree
     - 6
     - 157
     - 160.6
     - 3000 um met3 line, a sink every 500 um
   * - line_met4
     - tree
     - 6
     - 97
     - 43.0
     - 1800 um met4 line, a sink every 300 um, just above the floor
   * - htree_16
     - tree
     - 16
     - 397
     - 142.3
     - balanced H-tree with a met4 trunk, met3 and met4 levels and 20 um
       met1 leaves, so that every sink sees the same path
   * - fishbone_16
     - tree
     - 16
     - 219
     - 133.4
     - met3 spine with pairs of 150 um met1 ribs, a low-resistance trunk
       feeding resistive branches
   * - random_12
     - tree
     - 12
     - 243
     - 74.8
     - seeded random tree over met1 to met4
   * - random_24
     - tree
     - 24
     - 527
     - 429.3
     - seeded random tree over met1 to met4, the largest net
   * - shield_line
     - tree
     - 9
     - 165
     - 779.3
     - near sink ff1 300 um down a met2 trunk, ahead of 2000 um of met2
       and an 8-sink met3 comb
   * - shield_tree
     - tree
     - 14
     - 191
     - 752.7
     - near sinks ff1 and ff2 200 um down a met1 trunk, ahead of 1500 um
       of met2 and a 12-sink met3 and met4 tree
   * - mesh_grid
     - mesh
     - 16
     - 263
     - 58.9
     - 4x4 grid of met3 rows and met4 columns at a 200 um pitch, fed at an
       inner crossing, a sink on a met1 stub at every crossing
   * - mesh_routes
     - mesh
     - 9
     - 155
     - 80.0
     - routes of 600 um met3 and 1400 um met4 in parallel to an 8-sink met1
       comb, and ff1 on a stub ahead of the loop

The lines spread the far-sink delay from about 40 ps to about 1 ns on one
layer each. In the shielded cases the near sinks see the far capacitance
only through a long resistive line, but Elmore counts all of it at full
weight. Its estimate for ff1 is 137.2 ps in shield_line and 108.6 ps in
shield_tree, several times the delay of the sink. In mesh_routes the path to
ff1 holds no loop, so one sink of a mesh net can be judged like a tree
sink.

Checks
======

.. list-table::
   :header-rows: 1

   * - Test
     - Check
   * - wires_generated
     - ``generate.tcl -check``: the committed cases equal a fresh run
   * - ref_wires_cases
     - converter ``-totals`` of every SPEF and the sums of the R and C
       lines of every netlist equal ``cases.tsv`` exactly, the driver and
       sink lines carry no ``*L``, trees have one resistor fewer than
       nodes, the converter's netlist equals the committed one, and
       ngspice ``op`` puts every sink at 1.8 V. ``-check`` must fail on a
       changed SPEF, a changed row, a missing and a stale file. The
       generator's limits, length rules and shape checks are run just
       past each limit, and the estimates against hand values.

Wires bench
===========

``tcl/bench/wires.tcl`` is the ``wires`` bench of the sign-off configuration,
run as a command by ``signoff run`` with no corner, because a linear RC net
has no process, supply or temperature. It calls ``check_wires``, which reads
every net of tests/cases/wires with the dfrtp_4 CLK pin capacitance of
lib/tt as sink loads (rise and fall apart), and every net of
tests/cases/nets with its own ``*L`` loads. Each net gets one reference deck
from its generator's netlist (doc/nets.rst, Reference decks), run at the
step and at Liberty slews of 10, 60, 150, 300, 600 and 1200 ps through the
runner and its cache. The delay and slew thresholds come from the header of
the kit's tt Liberty. Every net of both folders is judged by every row. The
bench prints its figures as ``name = value`` and writes
build/bench/wires/report.txt (the worst Elmore, AWE and PRIMA errors per
sink and edge, and any PRIMA order that is not passive with its
eigenvalues), awe.tsv and prima.tsv (the orders and errors per sink and
edge, from which ``tcl/bench/awe_tables.tcl`` and
``tcl/bench/prima_tables.tcl`` make the tables of doc/awe.rst and
doc/prima.rst), elmore_steps.tsv and elmore_histogram.png.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Bound
   * - ladder_elmore
     - ``ladder_elmore_ps``, Elmore at the far node of the 100 ohm, 20 fF,
       200 ohm, 30 fF ladder read from tests/cases/nets/ladder.spef (OHM)
     - 11.0 ps to a relative 1e-12
   * - failed_references
     - ``failed_references``, reference runs rejected by the runner
     - at most 0
   * - elmore_control
     - ``elmore_control_misses``, items (sink, edge and judging slew) on
       which Elmore taken as the 50% delay misses max(5%, 2 ps)
     - at least 1
   * - awe_delay
     - ``awe_delay_failed``, delay items of the chosen AWE order that miss
       max(5%, 2 ps), or whose sink has no AWE model
     - at most 0
   * - awe_slew
     - ``awe_slew_failed``, the same for the sink slew
     - at most 0
   * - awe_moments
     - ``awe_moment_error``, the worst relative error of the moments given
       back by the AWE poles and residues, per sink and moment, over the
       orders below the ill-conditioned one
     - at most 1e-9
   * - awe_control
     - ``awe_q1_misses``, delay and slew items on which AWE fixed at q = 1
       misses max(5%, 2 ps) or has no model
     - at least 1
   * - prima_delay
     - ``prima_delay_failed``, delay items of the PRIMA order chosen for the
       net and edge that miss max(5%, 2 ps), or whose net has no passive
       order
     - at most 0
   * - prima_slew
     - ``prima_slew_failed``, the same for the sink slew
     - at most 0
   * - prima_moments
     - ``prima_moment_error``, the worst moment error of PRIMA of order q
       over m(0..q-1), relative to the largest moment of each order over the
       sinks, and of the admittance from y1, over every order of every net
       and edge
     - at most 1e-9
   * - prima_passivity
     - ``prima_passivity_ratio``, the worst passivity figure over every
       order of every net and edge (doc/prima.rst, Passivity)
     - at most 1

The control rows guard the bench itself. If Elmore or AWE at q = 1 met the
rule on every item, the nets could not tell a reduced model from the first
moment, and the bench fails. Their misses are the point of the rows and
stand in no list. The judging slews are 10, 60, 150, 600 and 1200 ps. The
AWE order is chosen on the step and the 300 ps ramp (doc/awe.rst), which are
run in the same decks and take no part in judging. The PRIMA order is chosen
on the step and the 300 ps ramp of the models alone (doc/prima.rst). Each
net's G is factored once for the PRIMA of both edges. ``WiresRule.*`` holds the rule
just either side of the 2 ps floor and of 5%, and ``WiresBench.*`` runs the
bench on two short lines (the control row fails) and on a short and a long
line in both orders (it passes).

In the signoff run of be7caa9 (``signoff run signoff/wuwiredelay.toml
--only spec``) the bench ran 37 reference decks, none rejected. The ladder
read 11.000000000000 ps. Elmore missed on 2180 of the 4400 items of both
folders, and AWE at q = 1 on 2315 of 8800. The chosen AWE orders missed on
none of the 4400 delay and 4400 slew items (doc/awe.rst). In the signoff run
of 02b18aa the PRIMA orders missed on none either, with the worst delay item
at 0.23 of its bound, a moment figure of 3.964e-11 and a passivity figure of
0.2137 (doc/prima.rst). The Elmore figures
of tests/cases/wires alone, from the signoff run of 663de52, when only that
folder was judged (908 of its 1400 items missed), per case and rising
transitions:

.. list-table::
   :header-rows: 1

   * - Case
     - Sinks
     - Sinks missed
     - Worst sink
     - Worst error
     - At slew (ps)
   * - line_met1
     - 6
     - 6
     - ff1
     - 258.0 ps (400%)
     - 10
   * - line_met2
     - 6
     - 6
     - ff1
     - 94.6 ps (390%)
     - 10
   * - line_met3
     - 6
     - 6
     - ff2
     - 49.8 ps (127%)
     - 10
   * - line_met4
     - 6
     - 6
     - ff2
     - 12.1 ps (104%)
     - 10
   * - htree_16
     - 16
     - 16
     - ff1
     - 41.3 ps (41%)
     - 10
   * - fishbone_16
     - 16
     - 16
     - ff3
     - 41.2 ps (132%)
     - 10
   * - random_12
     - 12
     - 8
     - ff9
     - 15.9 ps (95%)
     - 10
   * - random_24
     - 24
     - 24
     - ff19
     - 57.4 ps (325%)
     - 10
   * - shield_line
     - 9
     - 9
     - ff1
     - 123.2 ps (874%)
     - 10
   * - shield_tree
     - 14
     - 14
     - ff1
     - 98.7 ps (983%)
     - 10
   * - mesh_grid
     - 16
     - 16
     - ff6
     - 17.5 ps (61%)
     - 10
   * - mesh_routes
     - 9
     - 9
     - ff1
     - 21.3 ps (81%)
     - 10

The worst item of every case is at the 10 ps slew, where the 50% delay is
furthest from the first moment. The near sinks behind resistive shielding
carry the largest relative errors.

Faults
======

Both faults of the moments part are patches under tests/faults, applied by
``signoff`` to a copy of the project, which is then rebuilt in a fresh
build/cmake. Each patch has two [[fault]] entries, one aimed at the ladder
row and one at ``awe_delay`` (doc/awe.rst, Faults, records every row each
fails). In the run of 663de52 each was caught by the ladder row:

.. list-table::
   :header-rows: 1

   * - Fault
     - Ladder row under the fault
   * - odd_moment_sign (odd moments of the sinks negated in the recursion)
     - -11 ps
   * - spef_kohm (OHM read as KOHM)
     - 11000 ps

The ctest ``faults_apply`` checks that each patch still applies to the
sources and opens with the words that mark it as a deliberate test bug.

Elmore histogram
================

build/bench/wires/elmore_histogram.png plots the Elmore error against the
ngspice 50% delay of the step response, rising transitions, over every sink
of tests/cases/wires and tests/cases/nets. In the run of 663de52 it held 438
sinks. Two sinks of the lumped case have no delay and are left out. The
error ran from 25.7% to 1194.6%, with a median of 43.0%, and no sink had an
Elmore delay below its step delay.

.. list-table::
   :header-rows: 1

   * - Elmore error
     - Tree sinks
     - Mesh sinks
   * - 20 to 30%
     - 14
     - 4
   * - 30 to 40%
     - 146
     - 15
   * - 40 to 50%
     - 67
     - 14
   * - 50 to 100%
     - 106
     - 1
   * - 100 to 200%
     - 45
     - 0
   * - 200% and above
     - 26
     - 0

On a uniform line the step delay tends to 0.38 RC against an Elmore delay of
0.5 RC, which puts the bulk of the sinks near 30%. A single pole gives
ln 2 against 1, or 44%. The sinks past 100% are the near sinks of the
shielded cases and the early sinks of long lines. The ctest
``elmore_histogram`` runs the gnuplot script on a small step table with an
error in each outer bin.

=========================
Clock net reference cases
=========================

The wire-delay models must be compared with ngspice on netlists that have
not passed through our own SPEF reader. We get such netlists in two ways.
Synthetic nets are written by ``tests/cases/nets/generate.tcl``, which keeps
one graph per case and writes the SPEF, the SPICE netlist, a Verilog netlist
and the row of ``cases.tsv`` from it, through the graph and writer
procedures of ``tests/cases/graph.tcl`` that the wires generator shares. Nets of a placed design are converted
by ``tcl/ref/spef_to_spice.tcl``, a plain tclsh script that shares no code
with src/parasitics or with the generator.

Both write the same netlist format. Each net is one subcircuit whose ports
are the driver pin and then the other pins in ``*CONN`` order, with a
``* pins:`` comment above it that gives their SPEF names:

::

   * pins: drv:X f1:CLK f2:CLK
   .subckt clk drv_X f1_CLK f2_CLK k=1
   R1 drv_X f1_CLK 100
   R2 f1_CLK f2_CLK 200
   C1 f1_CLK 0 20f
   C2 f2_CLK 0 30f
   .ends

- Element names carry the SPEF id (``R2`` is ``*RES`` entry 2).
- A SPICE node name is the SPEF name with ``:`` and ``/`` turned into ``_``,
  brackets and backslashes removed, and any other character outside
  ``[A-Za-z0-9_]`` turned into ``_``. Two nodes of one net that map to the
  same name are an error.
- Ground and same-net capacitors are written as they are. A coupling
  capacitor to another net's node is grounded with the value ``{k*VALUE}``.
- Every value is the SPEF text with the unit suffix (``f``, ``p``, ``k``).
  A value with a sign or an exponent, or in a unit with a multiplier other
  than 1, is written as its exact plain decimal instead.
- A net without ``*RES`` is one lumped node, so its other nodes are tied to
  the driver node by 0 V sources (``Vlump_...``).
- The generator adds the sink loads as ``Cload_...`` capacitors. The
  converter writes none, because a design's loads come from Liberty in the
  deck.

Cases
=====

Loads of the sinks are drawn per case between 1.7 and 2.1 fF, except where
the table says otherwise. Units are OHM, FF and PS unless given.

.. list-table::
   :header-rows: 1

   * - Case
     - Nets
     - Sinks
     - Nodes
     - Shape
   * - ladder, ladder_kohm
     - 1
     - 2
     - 3
     - 100 ohm, 20 fF, 200 ohm, 30 fF, no load (Elmore 5.0 and 11.0 ps).
       ladder_kohm is in KOHM, PF and NS.
   * - chain_10, chain_100
     - 1
     - 1
     - 11, 101
     - uniform lines of 10 x 25 ohm, 2 fF and 100 x 2.5 ohm, 0.2 fF
   * - balanced_1, balanced_4, balanced_16
     - 1
     - 1, 4, 16
     - 3, 12, 48
     - binary trees, segments halving at every level, equal loads
   * - random_1, random_5, random_40, random_200
     - 1
     - 1, 5, 40, 200
     - 6, 18, 123, 603
     - random trees, 1 to 50 ohm and 0.1 to 5 fF. random_40 is in KOHM, PF
       and NS, and random_40 and random_200 use a name map.
   * - mesh_grid
     - 1
     - 4
     - 21
     - 4x4 grid of 10 ohm, sinks at the corners, OHM, PF and NS, name map
   * - mesh_loops
     - 1
     - 8
     - 25
     - random tree closed into two loops by extra resistors
   * - island_mesh, island_link_0p9, island_link_1p1
     - 1
     - 1
     - 24
     - 20-node line closed into one loop by a 45 ohm resistor, with a
       three-node pinless resistive island hung by capacitors only
       (G singular). Island links of 2 and 3 ohm, 0.0009 ohm and 0.0011 ohm.
   * - island_driver
     - 1
     - 1
     - 12
     - one-node island hung on the driver node, a sink-side node and ground
   * - driver_coupling
     - 1
     - 1
     - 30
     - 50 ohm line, 10 fF on the driver, 8 fF same-net coupling from the
       driver to node 15
   * - milliohm
     - 1
     - 1
     - 13
     - line with 0.0005 ohm resistors in series, in parallel and as a stub
   * - lumped
     - 1
     - 2
     - 3
     - no ``*RES`` section
   * - coupled_pair
     - 2
     - 1 each
     - 7 each
     - bus bits clk[0] and clk[1] coupled to each other, every coupling
       capacitor listed in both nets, KOHM, name map
   * - coupled_other
     - 1
     - 1
     - 9
     - coupling to nodes and a pin of nets that are not in the file
   * - open_pin
     - 1
     - 2
     - 4
     - error:open_pin. Sink f2 is held only by a 10 fF same-net capacitor
       from the driver and 5 fF to ground, no load.
   * - floating_part
     - 1
     - 1
     - 9
     - pinless two-node resistive part joined to nothing
   * - port_tap
     - 1
     - 3
     - 6
     - the net of an output port, which is a sink, with ``*PORTS``

``cases.tsv`` holds the totals of every net. All cases but open_pin expect
``ok``. The islands and the floating part are legal nets whose pinless parts
the reader must fold or drop.

Converter
=========

::

   tclsh tcl/ref/spef_to_spice.tcl [-coupling_factor K] [-nets A,B] [-totals] [-out FILE] SPEF

It reads the name map, the units (FF, PF, OHM, KOHM, PS, NS, with any
multiplier), ``*PORTS`` and each ``*D_NET`` with ``*CONN``, ``*CAP``,
``*RES`` and ``*END``. A coupling capacitor may name the other net's node
first or second. The driver is the ``*I`` pin of direction O or the ``*P``
port of direction I. With ``-totals`` it prints one line per net with its
resistance in ohm, ground capacitance, coupling to other nets and same-net
coupling in F, the counts of pins and nodes, and the ``*D_NET`` total. Sums
are exact decimals.

It exits 1 with ``FILE:LINE:`` and a message on a garbled line, an unknown
unit, a negative, zero-ohm or non-finite value, a file that ends inside a
net, a node that does not belong to the net, a name missing from the name
map, and a converted net without exactly one driver. A zero-ohm resistor is
refused because ngspice would replace it by 1e-12 ohm.

Checks
======

The ctests below are run with ``ctest -R 'nets_|ref_'`` from the build
folder.

.. list-table::
   :header-rows: 1

   * - Test
     - Check
   * - nets_generated
     - ``generate.tcl -check``: the committed cases equal a fresh run
   * - ref_generator_check
     - -check on a copy with a changed value, a missing file and a stale
       file, each of which must fail
   * - ref_cases_totals
     - converter totals of every net equal ``cases.tsv`` exactly, and the
       ``*D_NET`` total is the sum of the net's capacitors
   * - ref_hand_totals
     - ladder and ladder_kohm give 300 ohm and 50 fF, driver_coupling gives
       1450 ohm, 39 fF and 8 fF same-net, and the ladder netlists match
       hand-written ones line for line
   * - ref_round_trip
     - for every case the converter's netlist equals the generator's without
       its Cload lines, and -coupling_factor, -nets and -out do what they say
   * - ref_errors
     - the broken inputs of tests/ref/cases each fail with their file, line
       and message, and inputs just inside the limits (a zero capacitor, a
       1 micro-ohm resistor, an exponent, unit multipliers, an openrcx-style
       file) give hand-written netlists
   * - ref_sta_totals
     - OpenSTA ``report_net -digits 6`` wire capacitance against the
       converter's totals on random_40, coupled_pair and driver_coupling
   * - ref_sta_elmore
     - ``sta::find_elmore`` at rise and max against a tree sum over the
       converter's netlist, to a relative 1e-6, on ladder, random_40,
       balanced_16, random_200 and coupled_pair. Every resistance times 1000
       or 0.001 must fail at every sink, and one resistor times 1.1 or 0.9
       at exactly the sinks below it.
   * - ref_ladder_ngspice
     - the converter's ladder on a 2 ns ramp gives 50% delays within 1% of
       5.0 ps and 11.0 ps
   * - ref_ngspice_cases
     - every generated netlist on a driver step. Every sink ends within 1%
       of 1.8 V, except the open pin of open_pin, which ends within 1% of
       1.2 V.

OpenSTA
=======

``report_net`` prints no resistance. Of the commands that ``help`` and
``info commands sta::*`` list in OpenSTA 3.1.0, those on parasitics either
set values or give Elmore delays and pi models (``sta::find_elmore``,
``sta::find_pi_elmore``), and none returns the total resistance of a net.
The resistance totals are therefore checked against ``cases.tsv`` and the
hand totals, and the resistors themselves against OpenSTA through its Elmore
delays on the tree cases (ladder, random_40, balanced_16, random_200 and
coupled_pair). Nets with same-net capacitors or resistor loops are not
covered by that check, because the tree sum has no term for them.

``sta::find_elmore DRIVER_PIN LOAD_PIN RISE_FALL MIN_MAX`` returns the delay
in seconds from the pi-Elmore model that the dmp_ceff_elmore calculator
reduces from the SPEF network. It returns 0.0 without an error until the
delays have been calculated (``sta::find_delays``), so ref_sta_elmore counts
a zero as a missing figure. The reduction adds the Liberty pin capacitance
of each load for the given transition and grounds coupling capacitors at the
coupling factor. The test therefore sums over the converter's netlist with
the rise_capacitance of dfrtp_4 CLK (2.014239 fF) at every sink. OpenSTA's
interfaces for parasitic values and delays take single-precision floats,
so the test allows 1e-6 relative, and the largest difference in our runs
was 7e-8. On the ladder find_elmore gives
5.4028479 ps and 11.8056953 ps, which are the 5.0 ps and 11.0 ps of the wire
plus 0.4028478 ps and 0.8056956 ps from the pin capacitance.

"Wire capacitance" was read with::

   sta -no_init -no_splash -exit SCRIPT

where SCRIPT runs ``read_liberty lib/tt/wuwiredelay_tt.lib``,
``read_verilog NAME.v``, ``link_design NAME``, ``read_spef NAME.spef`` and
``report_net -digits 6 NET`` for every case. In these runs it matched the
capacitance reached from the driver through resistors, less the pin
capacitance of every load pin:

- A coupling capacitor to another net counts once. With the default
  coupling factor of 1, coupled_pair gives 8.6 fF and 8.0 fF, the ground
  capacitance plus 1.4 fF.
- A same-net capacitor counts once for each of its ends that is joined to
  the driver by resistors. driver_coupling gives 55 fF (39 fF plus twice
  8 fF), and island_driver 21 fF (15 fF plus 4 fF and 2 fF, each with one
  end on the island).
- Nodes that no resistor joins to the driver are left out. island_mesh gives
  25 fF (the line's 20 fF and the island's 3 fF and 2 fF coupling
  capacitors) without the island's 1 fF to ground, and floating_part gives
  6 fF of its 9 fF.
- A load pin that no resistor reaches loses its pin capacitance from the
  figure. lumped gives 0.972 to 1.460 fF, which is the 5 fF of the driver
  node less both pins' capacitance, and open_pin gives 37.986 to 38.230 fF,
  which is 40 fF less the pin capacitance of f2.
- coupled_other reads with warning 1650 (net not found) for each node of a
  net that is not in the design.
- random_200 gives 1.479575 to 1.479576 pF against an exact 1.479575 pF.

For these reasons ref_sta_totals uses three cases whose nodes are all on the
resistor tree, and compares the printed value with the converter's ground
plus coupling plus twice the same-net capacitance, exactly at six decimals.

Reference decks
===============

The reference of a net is one ngspice run of ``decks/ref/net.sp``, filled
by ``spice::netReferenceRequest`` and read back by
``spice::parseNetReference``. The deck includes the net's netlist and places
its subcircuit twice, one copy for rising and one for falling transitions.
Each copy has its own load capacitor at every measured sink port, outside
the subcircuit, because the Liberty rise and fall pin capacitances differ.
The driver port of each copy is driven by a 1 V straight PULSE ramp whose
full swing time is ``Header::rampTime(slew)``. No device model is loaded.

The control block runs a ``foreach`` over the slews. For each slew it sets
both pulses with ``alter @vrise[pulse]`` and ``alter @vfall[pulse]``, runs
one ``tran`` with that slew's own stop time and maximum step, and measures
every sink at the library thresholds. Slew 0 stands for the step and is
driven as a 2 fs ramp. Sink ``N`` counts from 0 in the order of the setup's
sink pins, and every figure is printed once per slew, in seconds:

.. list-table::
   :header-rows: 1

   * - Name
     - Figure
   * - ``slew``
     - the Liberty slew of the iteration, checked against the setup
   * - ``rise_delay_N``, ``fall_delay_N``
     - sink crossing its input threshold less the driver port crossing its
       output threshold
   * - ``rise_slew_N``, ``fall_slew_N``
     - time between the slew thresholds at the sink, divided by the slew
       derate

A run is accepted only under the runner's usual rules, so a sink that never
crosses a threshold rejects the whole net. ``Runner::runEach`` returns one
outcome per request and raises nothing for a rejected run, so a caller can
count failed references. ``run()`` is built on it and still raises one
error naming every rejected run. Note that ngspice keeps seven significant
digits of a meas result.

Stop time and maximum step
--------------------------

The deck reader sums the C elements of the subcircuit itself, with
``{k*VALUE}`` taken at the setup's coupling factor, and finds the least
resistance of a path from the driver port to each node through the R
elements and 0 V ties. The widest such path times the total capacitance,
with the larger of the rise and fall load sums added, is a bound on every
Elmore delay of the net, because the transfer resistance to a node is at
most its effective resistance and that is at most the least path resistance
to it. We call it T. On a line it equals total R times total C. On a tree of
many branches it is far smaller, and the total R of a 10,000-node tree made
a stop time of 3.33 us for a largest Elmore delay of 130 ps
(``NetSubcircuit.WidestPathFromTheDriverPortInEitherOrder``).

For a net with grounded capacitors the step response of a node behaves like
a distribution function whose mean is the node's Elmore delay. Markov's
inequality then gives ``1 - v(t) <= T / (t - ramp)`` after the ramp, so each
threshold f is crossed by ``ramp + T / (1 - f)``. With f the highest
threshold that a measurement waits for (0.8 in our library), the rule is:

- stop time = 1.25 x (ramp + T / (1 - f))
- maximum step = (ramp + T) / 300

Same-net capacitors and pinless islands fall outside that argument. For
them the stop time is only likely, not certain, to be long enough, and a
short one shows as a failed meas and a rejected run.

The deck sets ``chgtol=1e-20`` and ``trtol=1``. The default charge tolerance
of 1e-14 C exceeds the whole charge of a femtofarad node, so ngspice's step
control would otherwise never see the net. ``rshunt=1e12`` gives islands
and capacitor-only pins a DC level for the operating point.

Study
-----

``NetDeckTest.MaximumStepStudyOnThreeHundredNodeLine`` runs a line of 300
segments of 10 ohm and 1 fF, with sinks at nodes 3, 30, 150 and 300, for
the step and six of the library's table slews from 10 ps to 1500 ps. It runs
at the maximum step of the rule, at half of it and at a quarter of it. No delay or slew may move by
more than 0.1% or 0.05 ps, whichever is looser. The largest change was 0.28
of that limit, 0.041 ps on the 145.1 ps rise slew of node 30 at the 122 ps
slew. In runs of the same study with the options line changed, the default
options gave 1.51 of the limit (11.97 ps against 11.89 ps, the rise delay
of node 30 at the 10 ps slew) and ``chgtol=1e-20`` alone gave 1.36.

``NetDeckTest.StopCutTooShortIsRejected`` takes the step on the same line.
The rule's stop time is 5790 ps, the far sink's 50% crossing is at 349.5 ps,
and every crossing of every sink comes before 872.2 ps. A stop 2% short of
the far sink's 50% crossing is rejected, and one 2% past 872.2 ps passes.

``NetDeckTest.FourHundredNodeTreeWithSevenSlews`` runs a 400-node tree with
four sinks and seven slews. It took 1.4 to 2.0 s of ngspice CPU time in our
runs and must stay under 10 s. The three runs of the maximum-step study took
7.1 to 8.4 s together.

Checks
------

.. list-table::
   :header-rows: 1

   * - Test
     - Check
   * - ``NetDeckTest.SingleRcStepMatchesHandFigures``
     - 1 kohm with 100 fF loads, 50 fF rise and 100 fF fall, and the reverse,
       give ``ln 2 RC`` delays and ``ln 4 RC`` slews within 0.1%
   * - ``NetDeckTest.SingleRcRampMatchesSinglePole``
     - 100, 400 and 1500 ps slews against the single-pole ramp response
       within 0.1%
   * - ``NetDeckTest.LadderAtSlowRampGivesElmore``
     - the ladder at a 1200 ps slew gives 5.0 and 11.0 ps within 1%, rise
       and fall, and a second runner takes it from the cache
   * - ``NetDeckTest.LumpedNetFollowsItsDriver``
     - lumped gives zero delays and the driver's slew
   * - ``NetDeckTest.SinkThatNeverCrossesIsRejected``
     - open_pin is rejected by ``runEach`` with its run named while the
       other run of the list is accepted, and ``run()`` raises error 1200
   * - ``NetSubcircuit.*``, ``NetReferenceRequest.*``,
       ``ParseNetReference.*``
     - totals and scale factors, and errors 1220 to 1248 on the garbled
       subcircuits of ``tests/cases/netdeck/garbled.sp`` and bad setups

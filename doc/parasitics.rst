=========================
SPEF nets and MNA systems
=========================

Every clock net reaches the reduction core as one MNA system
(G + sC) x = B u, with the driver pin as a voltage source. The SPEF reader
(src/parasitics/spef.cpp) reads each ``*D_NET`` in ohms and farads, the
connectivity pass (src/parasitics/net.cpp) decides what each part of the net
becomes, and the stamp (src/mna/mna.cpp) writes the Eigen sparse matrices.
The reference netlists of the same nets never pass through this code. They
come from the case generator or from the Tcl converter described in the note
on clock net reference cases.

Reading
=======

The reader takes the header with its divider and delimiter, the unit lines,
``*NAME_MAP``, ``*PORTS`` and every ``*D_NET`` with ``*CONN``, ``*CAP``,
``*RES`` and ``*END``. ``*POWER_NETS`` and ``*GROUND_NETS`` are passed over.
Names are resolved through the name map (``*12:CLK``, ``*3:4``) before any
other use.

.. list-table::
   :header-rows: 1

   * - Line
     - Units read
   * - ``*T_UNIT``
     - NS, PS
   * - ``*C_UNIT``
     - PF, FF
   * - ``*R_UNIT``
     - OHM, KOHM
   * - ``*L_UNIT``
     - HENRY, MH, UH

Each unit takes a positive multiplier. A value is a decimal number or a
min:typ:max triplet, of which typ is taken. A ground capacitor has one node of
the net. A coupling capacitor has one node of the net and one of another net,
in either order, and is kept apart from a same-net capacitor, whose two nodes
are both on the net. A node belongs to the net when it is a pin of its
``*CONN`` section or an internal node named NET:N. The driver is the
instance pin of direction O or the input port. ``*D`` gives the cell of a pin
and ``*L`` its own load. ``*R_NET``, ``*D_PNET``, ``*DEFINE`` and ``*INDUC``
are refused rather than read in part.

Every reading error names the file and the line, and its number is listed in
the message table:

.. list-table::
   :header-rows: 1

   * - Error
     - Number
     - Test
   * - negative value
     - 2308
     - ``SpefReader.NegativeValueIsAnError``
   * - non-finite value (1e999, inf, nan)
     - 2306, 2307, 2309
     - ``SpefReader.NonFiniteValueIsAnError``
   * - garbled value or line
     - 2305, 2306, 2313, 2314, 2344, 2345
     - ``SpefReader.GarbledValueIsAnError``, ``SpefReader.StructureErrors``
   * - unknown unit, multiplier not positive
     - 2317, 2316
     - ``SpefReader.UnknownUnitIsAnError``, ``SpefReader.TimeUnitIsNsOrPs``
   * - net with no driver, or with two
     - 2350, 2349
     - ``SpefReader.NetWithoutDriverIsAnError``,
       ``SpefReader.NetWithTwoDriversIsAnError``
   * - file ending inside a net, ``*D_NET`` before ``*END``
     - 2301, 2336
     - ``SpefReader.FileEndingInsideNetIsAnError``,
       ``SpefReader.SecondNetBeforeEndIsAnError``
   * - element on a node that is not the net's
     - 2346, 2347, 2348
     - ``SpefReader.ElementOnUndeclaredNodeIsAnError``
   * - name map index not in ``*NAME_MAP``
     - 2311
     - ``SpefReader.UnknownNameMapIndexIsAnError``
   * - element index used twice, resistor from a node to itself
     - 2369, 2368
     - ``SpefReader.RepeatedIndexAndSelfResistorAreErrors``
   * - pin without a resistive path to the driver
     - 2352
     - ``Connectivity.PinHeldByCapacitorAloneIsAnError``,
       ``Connectivity.PinOnAnotherResistivePartIsAnError``

The 32 broken and 7 good inputs that the converter's tests use
(tests/ref/cases) are read by this reader too
(``SpefReader.ConverterCasesFailOrReadAlike``). Three inputs that the
converter refuses are read here on purpose. A 0 ohm resistor joins its two
nodes like any resistor below 1 mohm, a capacitance of 1e-400 reads as 0 F,
and two node names that collide only as SPICE names are distinct here.

Connectivity
============

Before stamping, nodes joined by a resistor below 1 mohm are merged, and the
resistors left form the net's resistive parts. A pin outside the driver's
part is a reading error that names the pin, even where a capacitor ties it to
the net, because such a pin would follow the driver and be timed near 0 ps.
A part without pins is treated by its shape:

.. list-table::
   :header-rows: 1

   * - Pinless part
     - Treatment
   * - not reached from the driver's part through same-net capacitors
     - dropped with a note
   * - one node (after merging), reached through capacitors
     - removed by the star-mesh transform: with C_T the sum of its
       capacitors, a capacitor c_i c_j / C_T joins each pair of its
       neighbours and c_i c_g / C_T goes to ground at each, where c_g is its
       ground capacitance including grounded coupling
   * - several nodes joined by resistors, reached through capacitors
     - kept as an island, so G is singular

A coupling capacitor to another net is grounded and scaled by the coupling
factor k (0 to 2, default 1). A same-net capacitor is stamped between its two
nodes. A net without resistors is one lumped node with no wire delay. A net
whose resistors close a loop after merging is marked as a mesh. The notes of
the pass are printed as warning 2150 by ``read_spef`` and listed by
``report_net``.

MNA system
==========

With n nodes, node 0 the driver node and the last unknown the current i from
the driver node into the source:

::

   G = [ Gn  e ]    C = [ Cn  0 ]    B = [  0 ]
       [ -e' 0 ]        [ 0   0 ]        [ -1 ]

L has one column per sink selecting its node, and the driving-point
admittance uses L = B. On the 100 ohm, 20 fF, 200 ohm, 30 fF ladder the
stamped G, C, B and L equal the hand-written matrices, and G x = B gives 1 V
at every node with i = 0 (``Stamping.LadderMatricesByHand``,
``Stamping.LadderDcSolveGivesOneVoltEverywhere``). Over every readable
synthetic case the DC solve puts 1 V on every sink
(``SyntheticCases.DcSolveGivesOneVoltAtEverySink``).

For a net with islands the system also holds the charge-balanced G: one KCL
row of each island is replaced by the sum of the island's rows of C, that row
of C is cleared, and its right side stays zero. We scale that row by the
largest conductance of its island. Unscaled, its entries are farads (1e-15)
beside island links of up to 1 kS when the links lie just above the merge
limit, and a pivoting LU then reads the row as rank loss. On the 0.0011 ohm
island variant the unscaled row gave a sink response 10% off at 1 MHz; the
scaled one agrees with the merged 0.0009 ohm variant to 1e-9 at 1 GHz
(``Stamping.IslandLinksJustBelowAndAboveTheMergeGiveOneDcSolve``). The
balanced pencil equals the plain one at 1 and 100 GHz to 1e-12
(``Stamping.IslandChargeBalance``), and at DC the island takes the voltage
of its charge balance, 5/6 V for 5 fF to nodes at 1 V and 1 fF to ground.

Sink loads are given to the stamp per edge. With a Liberty read by
``read_liberty``, each sink takes rise_capacitance or fall_capacitance of its
``*D`` cell and pin. Without one, each sink takes its own ``*L``, which the
synthetic cases carry. A sink with neither is an error (2365 to 2367).

Commands
========

.. list-table::
   :header-rows: 1

   * - Command
     - Use
   * - ``read_liberty FILE``
     - pin capacitances of a Liberty file for the sink loads
   * - ``read_spef [-coupling_factor K] FILE``
     - every net of a SPEF file through the connectivity pass
   * - ``report_net NET``
     - nodes, resistance, capacitance by kind, sinks and the notes

Nets read
=========

The golden log tests/tcl/nets.ok (ctest ``tcl_nets``) holds ``report_net``
of these nets, read from tests/cases/nets and tests/cases/spef:

.. list-table::
   :header-rows: 1

   * - Case
     - Nodes read, stamped
     - Shape and notes
   * - ladder, ladder_kohm
     - 3, 3
     - tree, 300 ohm and 50 fF in both unit sets
   * - island_mesh
     - 24, 24
     - mesh, G singular with one three-node island
   * - island_link_0p9
     - 24, 21
     - mesh, island merged by two 0.9 mohm links and star-meshed
   * - island_link_1p1
     - 24, 24
     - mesh, G singular with one island
   * - island_driver
     - 12, 11
     - tree, one-node island on the driver node star-meshed
   * - driver_coupling
     - 30, 30
     - tree, 8 fF same-net coupling from the driver node
   * - milliohm
     - 13, 9
     - tree, four resistors below 1 mohm merged
   * - lumped
     - 3, 1
     - one lumped node
   * - floating_part
     - 9, 7
     - tree, a two-node part joined by nothing dropped
   * - mesh_loops
     - 25, 25
     - mesh
   * - coupled_pair at k = 0, 1, 2
     - 7, 7 each
     - 1.4 fF of coupling grounded as 0, 1.4 and 2.8 fF
   * - openrcx_style
     - 3, 4 and 8
     - three nets with a name map, ports and Liberty loads
   * - open_pin, and the seven files of tests/cases/spef/errors
     - none
     - each a numbered reading error with its line

Every readable case's totals equal those of its generator's graph in
cases.tsv (``SyntheticCases.ReaderTotalsMatchTheGraph``).

We also read the SPEF that openrcx writes for a routed design. The flow's
own example was run with
``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$FLOW_HOME/designs/sky130hd/gcd/config.mk``,
and its 6_final.spef (504 nets, name map, coupling to other nets by either
end) was read by ``read_spef`` without an error or a note. For every net the
resistance, ground, coupling and same-net totals of ``report_net`` agreed
with those of ``tcl/ref/spef_to_spice.tcl -totals`` to 4.9e-6, which is the
six digits that ``report_net`` prints. The file is not committed, and CI
does not run the flow.

Fuzzing
=======

``make fuzz`` builds tests/fuzz/spef_fuzz.cpp with clang 14, libFuzzer,
AddressSanitizer and UndefinedBehaviorSanitizer (no recovery), seeds it with
every SPEF under tests/cases, and runs a fixed count of executions with seed
1 and the keyword dictionary tests/fuzz/spef.dict. Each input is read, and
each net is built at k = 0, 1 and 2 and stamped. A reading error is the
expected answer to a bad input, and anything else (another exception, a
sanitizer report, a hang) is a finding, which becomes a committed case under
tests/cases/fuzz. ``make check`` runs 200,000 executions.

.. list-table::
   :header-rows: 1

   * - Run
     - Executions
     - Findings
   * - ``make fuzz FUZZ_RUNS=3000000`` at commit c4a4881, 534 s on one
       core
     - 3,000,000
     - none
   * - ``make fuzz`` (200,000) in every ``make check``, 26 s on one core
     - 200,000
     - none at commit c4a4881

Inputs are cut at 4 kB (``-max_len=4096``), because the largest seeds
(random_200 at 37 kB) slowed the run from about 7,700 to 3,400 executions a
second. A cut seed still reaches the reader's end-of-file paths.

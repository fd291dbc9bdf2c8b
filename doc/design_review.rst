=============
Design review
=============

This note keeps the findings of the review of the first architecture. Each
row gives the case that failed, its severity, the fix made in the plan (or the
reason for it) and the test or run that covers it. Only the first part of the
design is built so far: the reference runner, the characterisation of
clkbuf_8 and dfrtp_4 at tt with table refinement, the interpolation check at
the unseen points and the timing checks of dfrtp_4, the Liberty and Verilog
writers, the sign-off configuration, the SPEF reader with its connectivity
pass, the MNA stamp, the moments and Elmore delay of each sink, the
reference decks of nets, the wires bench, and AWE with its response code
and order selection. Rows for the other parts name the part that will
carry the test, and the item stands in signoff/pending until that part is
built.

Review of the first architecture
================================

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - 1
     - OpenSTA ``write_path_spice`` on clkbuf_8 driving dfrtp_4 and
       dlclkp_2 takes ``l=0.15`` on the extracted transistor lines for a
       subcircuit name (Error 1605) and ties RESET_B and GATE to 0 V, so Q
       and GCLK never switch.
     - high
     - Reference netlists of design nets come from our own Tcl SPEF
       converter, whose totals per net are compared with OpenSTA
       ``report_net``. Stage decks are our own templates with side inputs
       held at non-controlling levels.
     - Partly. The converter tcl/ref/spef_to_spice.tcl is built. Its
       capacitance per net is held to OpenSTA ``report_net`` (ctest
       ``ref_sta_totals``), its resistors to OpenSTA's Elmore delays at every
       sink of five tree cases (``ref_sta_elmore``), its totals to a hand
       figure (``ref_hand_totals``), and its ladder netlist to 5.0 and
       11.0 ps in ngspice (``ref_ladder_ngspice``). The stage decks are
       carried by the stages bench when built; listed in signoff/pending.
   * - 2
     - On the dfrtp_4 RESET_B to Q path OpenSTA finds no path unless
       ``sta_preset_clear_arcs_enabled`` is 1, ``write_path_spice`` crashes
       on it, and no deck sets Q high before RESET_B falls.
     - high
     - Every OpenSTA script sets the variable, and the RESET_B templates
       clock D = 1 before RESET_B falls.
     - Partly. The RESET_B clear arc deck of dfrtp_4 clocks D = 1 before
       RESET_B falls (characterisation). The OpenSTA and stage parts are
       carried by the OpenSTA scripts and the stages bench when built;
       listed in signoff/pending.
   * - 3
     - With the last row -e' and B = +1 the stamp forces v(driver) = -u. On
       the 100 ohm, 20 fF, 200 ohm, 30 fF ladder this gives m(0) = -1 and an
       Elmore delay of -11 ps. Setting B = -1 alone makes the source-current
       column give a pi model with C_far = -44.8 fF.
     - medium
     - B = [0; -1], and the admittance uses L = B so that it reads the
       current delivered into the net. Unit tests assert m(0) = 1,
       m(1) < 0 and y1 > 0.
     - Partly. The stamp is built with B = [0; -1] and L = B for the
       admittance: GoogleTest ``Stamping.LadderMatricesByHand`` holds G, C,
       B and L of the ladder to hand-written matrices, and
       ``Stamping.LadderDcSolveGivesOneVoltEverywhere`` gives v = +1 at every
       node. The Elmore ladder hand check (11.0 ps), m(0) = 1, y1 > 0 and the
       uniform-line pi check are carried by the moments and pi-model parts
       when built; listed in signoff/pending.
   * - 4
     - A 300 ohm, 50 fF net with 20 CLK pins gets AWE q = 1 when the order
       is chosen on 30 ps and 300 ps ramps. Its slew then misses by 2.81 ps
       at the 10 ps judging slew against a 2 ps bound.
     - medium
     - The order is chosen on the step response and one 300 ps ramp only.
       The judging slews (10 to 1200 ps) take no part in the choice.
     - The wires bench rows ``awe_delay`` and ``awe_slew`` at the five
       judging slews, with the order chosen on the step and the 300 ps ramp
       (``awe::choose``, doc/awe.rst). In the signoff run of be7caa9 no item of
       the 4400 missed.
   * - 5
     - The odd-moment fault turns the q = 1 pole positive, so AWE writes no
       model and the bench has nothing to compare. Under V != U the
       passivity gate rejects the model, so nothing is played back.
     - medium
     - A sink with no admissible AWE order and a non-passive model are both
       printed as failing figures. The playback bench plays back rejected
       models as well.
     - Partly. A sink with no admissible AWE order counts as a failed item
       of ``awe_delay`` and ``awe_slew``, and the fault
       ``odd_moment_sign_awe`` is aimed at ``awe_delay`` (doc/awe.rst,
       Faults). The playback half is carried by the playback bench when
       built; listed in signoff/pending.
   * - 6
     - A one-sink net with a 1 fF node held only by a coupling capacitor.
       Grounding that capacitor makes G singular, Elmore is called undefined
       although it is 2 ps, and the pi model about s0 gives C_far = 5.25 fF
       instead of 20 fF. A SPEF cut inside ``*RES`` reads as a silent mesh,
       and a net without ``*RES`` gives tau = 0.
     - high
     - A connectivity pass runs before stamping. A pin with no link and a
       truncated file are errors, pinless islands are dropped with a note,
       and a net without ``*RES`` is one lumped node. Same-net coupling
       stamped between its nodes is the one case taken about s0, and there
       Elmore and the pi model are reported undefined.
     - The connectivity pass is built (doc/parasitics.rst). A pin with no
       resistive path is an error (``Connectivity.PinHeldByCapacitorAloneIsAnError``),
       a truncated file is an error (``SpefReader.FileEndingInsideNetIsAnError``),
       an unjoined part is dropped with a note
       (``Connectivity.UnjoinedPartIsDroppedWithANote``), a one-node part
       such as the 1 fF node of this case is removed by the star-mesh
       transform, so G stays regular
       (``Connectivity.OneNodePartTakesTheStarMeshTransform``), and a net
       without ``*RES`` is one lumped node
       (``Connectivity.NetWithoutResistorsIsOneLumpedNode``). The plan has
       since changed the undefined case: a resistive island gets the
       charge-balanced G, so Elmore and the pi model stay defined (row 26).
       The synthetic island_mesh case carries the island. Elmore on these
       nets is carried by the moments part when built; listed in
       signoff/pending.
   * - 7
     - The odd-moment fault gives no AWE delay out of tolerance, and PRIMA
       does not see it at all.
     - high
     - As for 5, with the Elmore ladder hand check added as a gated wires
       row.
     - Partly. The odd-moment fault is caught by ``ladder_elmore`` and by
       ``awe_delay`` (two [[fault]] entries); in a run of the whole bench
       under it every AWE item but those of the lumped net failed. PRIMA
       takes no moment recursion, so the fault does not reach it, as the
       finding says; its own fault (V != U) waits for the playback bench and
       is listed in signoff/pending.
   * - 8
     - On a 500-node line with three 1.1 mohm resistors, PRIMA at q = 8
       gives a smallest eigenvalue ratio of -1.8e-12 for sym(Gr), so a
       passive model fails a -1e-12 gate. Under V != U, Cr is not
       symmetric.
     - medium
     - sym(Gr) and Cr are formed as Gram matrices, the tolerance is q eps
       times the norm of abs(V)'abs(G)abs(V), Cr is checked for symmetry and
       the worst ratio is printed.
     - GoogleTest ``Prima.MilliohmLineIsPassive`` (that line, every order
       passive), ``Prima.IndefiniteGrInACopyOfAModelFails``,
       ``Prima.PassivityJustPastItsTolerance``,
       ``Prima.PassivityTakesTheWorseMatrix`` (an asymmetric Cr fails) and
       ``Prima.GarbledReducedMatricesFail``. The wires row
       ``prima_passivity`` prints the worst figure (0.2137 in the signoff
       run of 02b18aa, doc/prima.rst).
   * - 9
     - A slew index ends at 0.5 and 1.5 ns with a check point at 1.0 ns.
       Inserting a point there turns an unseen point into a fitted one, and
       inserting at 0.8 ns leaves [0.5, 0.8] unchecked.
     - medium
     - Refinement points (log-midpoints, renewed after every insertion,
       every table of the template retested, at most four insertions) are
       kept apart from the judging points at 30% and 70% of every final
       interval, the last one included.
     - GoogleTest ``Refinement.*`` (refinement loop), and the interpolation
       check of the characterisation run (charz report, GoogleTest
       ``InterpolationCheck.*``).
   * - 10
     - A cache keyed on the path of the model library reuses stale runs
       after a kit change. A ``meas`` that fails inside a ``foreach`` loop
       prints an empty value while ngspice exits 0.
     - medium
     - The cache key hashes the contents of the model library and of
       everything it includes. A run is accepted only when every expected
       name is finite for every iteration and the log holds no failed or
       Error line.
     - GoogleTest ``RunnerTest.*``, in particular
       ``RunnerTest.MeasFailingInLoopIsRejectedAndNotCached`` and
       ``RunnerTest.ChangedIncludeMissesCache``. The net reference decks
       run through the same runner: ``runEach`` rejects the open_pin net,
       whose sink never crosses, by name while the other run of the list
       is kept, and a stop time cut short of the last crossing is rejected
       (GoogleTest ``NetDeck*``, doc/nets.rst). The wires bench prints the
       count of rejected reference runs as a gated row
       (``wires.failed_references``, at most 0), and
       ``WiresBench.RejectedReferenceIsCounted`` holds that count to a run
       whose sink is held at ground.
   * - 11
     - Characterising the six cells on 7 by 7 constraint grids takes about
       31,000 transients, 72 minutes or more on two cores against a
       15 minute line. A bisection step run as its own deck pays the 5 s
       model load every time.
     - high
     - Constraint grids start 3 by 3 and are refined (C14), whole
       bisections run inside one ngspice session with a stop time per
       table, and CI rebuilds a fixed sample (clkbuf_8 and dfrtp_4 at tt).
     - Characterisation decks loop whole bisections in one ngspice session,
       and the CI sample is clkbuf_8 and dfrtp_4 at tt. CI time is recorded
       in the characterisation notes.
   * - 12
     - The ss and ff libraries were named as built files, which CI never
       builds.
     - high
     - The configuration names the committed library of every corner, and
       ``[[rebuilt]]`` covers the CI sample only.
     - signoff run in CI. The configuration names the committed libraries
       per corner, and ss and ff stand in signoff/pending until they are
       built.
   * - 13
     - Benches at three corners and four fault reruns put the signoff step
       at 55 to 85 minutes, and pure RC decks pay the 5 s model load.
     - medium
     - Wire rows run at tt only, with the reason given, and load no device
       models. Stage and playback rows use two stages, each fault is aimed
       at one small row, and the benches are not run again outside signoff.
     - Carried by the wires, stages and playback benches when built (CI
       time on two cores); listed in signoff/pending.
   * - 14
     - AWE moment reproduction is a residual near 1e-16 at every order, so
       the 1e-9 test never trips on conditioning. A condition limit of 1e6
       caps AWE at q = 3, an unstable pole at q = 2 was counted as
       ill-conditioning, and the admittance m(0) of 7.8e-16 was compared
       with 0.
     - medium
     - The three outcomes are recorded apart (condition number above 1e8,
       unstable pole, moment mismatch). Pole accuracy is checked against
       the full pencil, and the admittance is compared from y1 onward.
     - The moments give y(k) from y1 onward, and the tests compare the
       admittance from y1 (``Moments.LadderByHand`` holds y1 = 50 fF and y0
       below 1e-12 of y1 over tau). AWE records the three outcomes apart
       for every order and sink, and ``Awe.RandomTreeIllConditionedOrder``,
       ``RandomTreeUnstableOrderThenAdmissible`` and
       ``RandomTreePlantedMismatch`` hold them on a 200-node tree, with the
       poles against the full pencil in ``Awe.*GivesEveryPole*``. The
       moment reproduction is the wires
       row ``awe_moments`` (at most 1e-9 over the orders below the
       ill-conditioned one, 1.448e-11 in the signoff run of be7caa9).

Second review of the plan
=========================

A second review of the plan raised three cases (issue 6). For each we ran the
shortest simulation that shows it. None of the parts concerned is built yet,
so the rule is written into the part's description and the case is listed as
pending. All three cases held in our runs.

.. list-table::
   :header-rows: 1
   :widths: 3 24 7 24 30 12

   * - No.
     - Failing case
     - Severity
     - Rule the part must follow
     - Evidence run and figure
     - Outcome
   * - 1
     - dlclkp_2 with GATE falling just too late before CLK rises. GCLK gives
       a pulse and returns low, so its final value is the new one. A
       bisection that checks only the final value (and a 10% push-out of an
       output edge that does not occur here) accepts that offset.
     - high
     - Every check has its own pass rule. Where the output must stay still,
       the check bounds the peak excursion of the output (10% of the supply)
       as well as its final value. For dlxtp_1 the D to Q push-out is
       bounded and Q must hold after GATE falls.
     - ``dlclkp_2_glitch.sp`` at tt. GCLK ends low from an offset of
       140.45 ps but peaks above 0.18 V up to 151 ps (1.21 V at 140.45 ps,
       0.184 V at 151 ps, 0.150 V at 152 ps). A final-value bisection stops
       between 140.40 and 140.45 ps, about 11 ps short of the peak bound.
     - Not built yet. Rule written into the part's description and the case
       listed as pending.
   * - 2
     - PRIMA on a short net with capacitance at the driver pin (40 fF at the
       driver node, 1 kohm, 40 fF at the sink, T = 40 ps), with the driver
       node inside the reduced MNA system.
     - high
     - The driver node stays unreduced. The congruence is diag(1, V) on the
       nodal G and C, with V built on the other nodes, and the driver-node
       capacitance is written as a real capacitor in the subcircuit.
     - ``prima_driver_cap.py``. Order 1 gives Gr = 0 (6.7e-37) and Br = 0.
       Order 2 gives a 50% step delay of 42.05 ps against 27.73 ps and loses
       the s * 40 fF term. Order 3 is exact but Cr has rank 2 of 3. With the
       driver node kept, order 1 gives 27.73 ps and keeps 40 fF.
     - Not built yet. Rule written into the part's description and the case
       listed as pending.
   * - 3
     - An open clock pin timed through a coupling capacitor. Sink B has lost
       its resistor and hangs on the driver by a 10 fF same-net coupling
       capacitor with 5 fF to ground, so a driver step puts 10/15 of the
       supply on B at once.
     - high
     - A pin without a resistive path to the driver is a reading error.
       Pinless parts hung by capacitance are replaced by their equivalent
       capacitance before stamping, so that moments about s = 0 exist.
     - ``open_pin_coupling.sp``. B follows the driver to 0.667 of the supply
       and stays there. Its 50% delay is 0.25 ps for a 1 ps ramp and
       12.5 ps (a quarter of the ramp) for a 50 ps ramp, against 5.08 ps and
       6.95 ps at sink A.
     - Built in the SPEF reader: the pin is reading error 2352 and pinless
       parts are star-meshed or kept as islands (row 17 below).

Cases found after the first landing
===================================

These rows come from the first characterisation run, from a second reading
of the plan and from the review of the changed plan. A row whose part is not
built yet names the part that will carry it, and the item stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - 15
     - dlclkp_2 at tt with GATE falling 140 to 151 ps before CLK rises: GCLK
       ends low, so a bisection on the final value passes, but it peaks at
       1.21 V.
     - high
     - Each timing check has its own pass rule. Where the output must hold,
       its excursion from the rail stays within 10% of the supply over the
       whole window. dfrtp_4 removal takes this rule. At tt and 122 ps
       slews dfrtp_4 itself shows no such glitch: released 335.6146181 ps
       after the clock Q rises to the supply, and 1e-8 ps later it stays at
       3 mV.
     - For dfrtp_4 removal: the stand-in of
       tests/cases/constraints/glitch_flop.spice, whose Q glitches and ends
       low, in GoogleTest ``GlitchFlop.GlitchThatEndsLowFailsThePeakRule``
       (a passing bound at 150 ps fails the rule) and
       ``GlitchFlop.RemovalLimitIsWhereTheGlitchPassesATenthOfTheSupply``
       (197.87 ps against 197.89 ps by hand), the ctest
       ``removal_glitch_case`` (Q peaks at 1.63 V and ends at 0 V at 150 ps),
       and ``Judge.PeakJustPastTenthOfTheSupplyFails``. The dlclkp_2 test at
       the glitch offset is carried by the characterisation of dlclkp_2 when
       built; listed in signoff/pending.
   * - 16
     - 40 fF at the driver pin, 1 kohm, 40 fF at the sink: PRIMA at order 1
       gives Gr = Br = 0, order 2 a step delay of 42.05 ps against 27.73 ps,
       and order 3 a singular Cr (numpy).
     - high
     - The driver node and the source current stay unreduced, and the driver
       pin capacitance is a real capacitor in the subcircuit.
     - GoogleTest ``Prima.DriverCapacitanceNetAtOrdersOneToThree``
       (Gr and Br not zero, the step delay R C ln 2 to 1e-6 and W'CW
       regular at orders 1 to 3),
       ``Realised.DriverPinCapacitanceIsARealCapacitorAtTheDriverPort``
       (``cport`` 40 fF to 1e-12 at orders 1 to 3) and
       ``Realised.DriverPinCapacitanceNetPlaysBackBehindAResistor`` (the
       order 2 subcircuit behind 1 kohm gives the full net's 50% delay to
       1e-3 in ngspice).
   * - 17
     - Sink B joined to the net only by a 10 fF same-net coupling capacitor
       and 5 fF to ground jumps to 67% of the supply with the driver
       (ngspice), so an open pin is timed at about 0 ps.
     - high
     - A pin without a resistive path to the driver is a reading error. A
       one-node pinless part is removed by the exact star-mesh transform. A
       resistive pinless part is kept, and the net takes the s0 path for AWE
       and PRIMA.
     - GoogleTest ``Connectivity.PinHeldByCapacitorAloneIsAnError`` (this
       case, error 2352 naming the pin and its line) and
       ``Connectivity.OneNodePartTakesTheStarMeshTransform`` (capacitances
       of the transform by hand). The golden log tests/tcl/nets.ok reads the
       synthetic open_pin case and tests/cases/spef/errors/open_pin.spef
       with the same error. The ctest ``ref_ngspice_cases`` runs the
       generated open_pin netlist, whose open pin ends at 1.2 V of a 1.8 V
       step. The wires bench runs the island mesh through AWE and PRIMA
       against ngspice (tests/cases/nets/island_mesh, doc/prima.rst).
   * - 18
     - The two-cell CI sample took 4132 CPU s (881 s on eight cores). Every
       point ran for the settling time of the heaviest load of its deck at a
       5 ps maximum step, and every deck loaded the whole FET model file.
     - high
     - Each deck includes a reduced model file of the corner that holds
       only the devices the extracted netlists use, written under
       build/models. Each point has its own transient, whose stop time
       allows the cell's internal settling time, the ramp and 6 R C of that
       point's load, with a maximum step of max(5 ps, R C / 25). The sample
       is its own library under lib/sample, and the full libraries carry a
       committed report.
     - GoogleTest ``DeckSettings.FullAndReducedModelsPrintTheSameValues``
       (identical printed values, one point of each arc) and
       ``DeckSettings.EnergyOfAHeavyLoadPointKeepsItsValue``. The settings
       study in doc/characterisation.rst. CI time on two cores in the same
       note.
   * - 19
     - clkbuf_8 leakage read 46 pW against the kit's 7 pW. ngspice's default
       gmin of 1e-12 S sits across every reverse-biased junction and adds
       1.8 pA each at 1.8 V.
     - high
     - Leakage decks set gmin to 1e-16 S. ``gmin_clkbuf_8.sp`` gives the
       supply current of clkbuf_8 with A high as 21.25 pA at 1e-12 S,
       3.269 pA at 1e-15 S, 3.252 pA at 1e-16 S and 3.251 pA at 1e-17 S, so
       1e-15 S still sits 0.5% above the settled value. clkbuf_8 now reads
       21.8 pW and 5.9 pW in its two states.
     - GoogleTest ``DeckSettings.LeakageMovesLessThanOnePercentWhenGminFallsTenfold``
       (every state of both cells at 1e-16 and 1e-17 S, at most 0.05%
       apart) and ``KnownCell.LeakageOfAReverseBiasedDiodeIsItsSaturationCurrent``
       (a 10 fA diode reads 18 fW within 10%, and over a hundred times that
       at 1e-12 S).
   * - 20
     - Pin capacitance integrated from one edge to the next is equal for
       rise and fall by charge conservation, where the kit shows 5% to 13%
       asymmetry.
     - medium
     - The input charge of each edge is integrated over its ramp and a fixed
       50 ps tail, rise and fall apart. At 50 ps slew the dfrtp_4 CLK pin
       now reads 2.01 fF rising and 1.77 fF falling, where the old window
       gave 2.07 fF for both.
     - GoogleTest ``KnownCell.RiseAndFallCapacitanceDifferByTheMillerCharge``:
       a node coupled to the input by 1 fF follows its rise at once and its
       fall only 400 ps later, and the deck reads 4 fF and 3 fF (4 fF for
       both with a tail past the delay).
   * - 21
     - A clock edge that does not move Q cost nothing, because CLK had no
       internal_power, and adding it would have counted the clock edge
       twice in the CLK to Q tables.
     - medium
     - CLK, D and RESET_B have rise and fall energy of their own, measured
       with Q held, 1-D on slew. The output arc tables carry the supply
       energy of the event less the related pin's own edge energy at the
       same slew. Power tables of an arc that is left out are left out too.
     - The energy of two dfrtp_4 clock periods simulated as one run against
       the sum of the written energies, within 5% (``tcl/cycle_energy.tcl``
       in ``make sample`` and the ctest ``cycle_energy_tt``; -0.94% at
       122 ps and 15.8 fF). GoogleTest ``KnownCell.PinEnergyIsTheSupplyEnergyOfEachEdge``
       and ``PinEnergy.*``.
   * - 22
     - A 30-node 50 ohm line with 10 fF at the driver and 8 fF of same-net
       coupling from the driver node to node 15: with each Arnoldi vector
       orthogonalised against e_d and e_i before the next step, m1 at the
       sink is off by 1.4e-2 at q = 2 and 1.8e-4 at q = 8 (numpy).
     - high
     - Arnoldi runs on the plain Krylov chain, and V is the orthonormal
       basis of [e_d, e_i, K_q].
     - The shape is the synthetic case driver_coupling (tests/cases/nets).
       GoogleTest ``Prima.DriverNodeCouplingKeepsTheFirstMoment`` holds m1
       within the A1 figure at q = 2 and q = 8 on driver_coupling and on
       island_driver (an island star-meshed onto the driver node).
   * - 23
     - A committed library built by older decks keeps its hash and its
       passing verdicts, and sign-off simulates again only delays and
       slews closely, so stale leakage, energy or constraint values could
       stay committed.
     - high
     - The report of each full library records the cache key of every deck
       that was run. ``make libcheck`` fills every deck again from the
       library's cells and recorded insertions, without simulating, and
       fails on a key that differs or is missing. The check keys paths
       below the checkout relative to it, so a clone in another folder gets
       the same keys.
     - GoogleTest ``CommittedLibrary.*``: a changed deck template, a changed
       gmin option, a stale hash, a table without a verdict, a verdict past
       its bound, a garbled report line, a missing report and a sample cell
       that differs each fail.
   * - 24
     - dlxtp_1 setup at tt into 5 fF: the GATE to Q delay is -746 ps at a
       1000 ps setup and +54 ps at 200 ps. It moves one for one with the
       offset because GATE falling causes no Q edge, so a push-out rule on
       it ends where the bisection starts.
     - high
     - Push-out of the D to Q delay against its value at a large setup
       (254 ps), then the peak rule on Q after GATE closes.
     - Carried by the characterisation of dlxtp_1 when built (its setup at
       one point against a second bisection, as ``tcl/second_bisection.tcl``
       does for dfrtp_4); listed in signoff/pending.
   * - 25
     - sedfxtp_1 DE falling before CLK and rising after it, and sdlclkp_4
       SCE: the output holds, so there is no edge to measure push-out on,
       and SCE had no rule.
     - medium
     - The rule of each table comes from the cell's clear and next_state on
       both sides of the edge, and the characterisation report names every
       (cell, pin, sense) with its rule. Built for dfrtp_4, where removal
       comes out as the peak rule and the other eight tables as push-out or
       change then hold.
     - GoogleTest ``ConstraintRules.FromNextStateAndClear`` (every dfrtp_4
       table), ``ConstraintRules.RecoveryWithDataLowHolds`` (the recovery
       stimulus with D low turns to the peak rule), ``Judge.*`` (a test per
       rule kind just past each limit) and ``InterpolationCheck.TimingCheckNeedsItsRuleInTheReport``.
       The hold cases of sedfxtp_1 DE and sdlclkp_4 SCE are carried by the
       characterisation of those cells when built; listed in
       signoff/pending.
   * - 26
     - A 20-node line with a three-node pinless island has G of rank 23 of
       24, yet H(0) = 1 and -m1 = 62.280 ps, the same as with the island
       merged. "Undefined" flipped with the 1 mohm merge threshold (numpy).
     - medium
     - One KCL row of each island is replaced by its charge balance for
       Elmore and the pi model. AWE and PRIMA keep the s0 expansion, with
       the DC solution in the PRIMA basis.
     - The charge-balanced G is built (doc/parasitics.rst).
       ``Stamping.IslandChargeBalance`` (plain G of rank n, balanced G
       regular, DC island voltage 5/6 V by hand, the balanced pencil equal
       to the plain one at 1 and 100 GHz to 1e-12) and
       ``Stamping.IslandLinksJustBelowAndAboveTheMergeGiveOneDcSolve``
       (0.9 mohm links merged and star-meshed, 1.1 mohm links kept, the
       same sink voltage at DC and at 1 GHz). The synthetic cases
       island_mesh, island_link_0p9 and island_link_1p1 carry the shape.
       The moments take the charge-balanced G for Elmore, and the two
       variants give the same Elmore at the sink to 1e-9
       (``Moments.IslandLinksEitherSideOfTheMergeGiveOneElmore``), with the
       series about 0 and about s0 held to dense solves
       (``Moments.IslandBalancedMomentsAgainstDenseSolves``). GoogleTest
       ``Prima.IslandNetKeepsDcGainOne`` holds the PRIMA DC gain of
       island_mesh to 1e-12 at every order.
   * - 27
     - Icarus -g2012, RESET_B low from ``reg reset_n = 1'b0``: the dfrtp_4
       model's Q stays X, held and after release.
     - low
     - The clearing block also waits on a net of RESET_B at 0.
     - ``tests/cases/verilog/reset_from_declaration.sh``.

Review after a peer run of OpenSTA against ngspice
==================================================

A run of OpenSTA's calculators against ngspice on a routed clock-gated design
and on a synthetic 10,000-node tree changed three paragraphs of the plan.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - 27
     - 128 dfrtp_4 behind two dlclkp_2 and two sdlclkp_4 on a 104 um die:
       TritonCTS stops at 15 sinks a net whatever its cluster settings, so
       the leaf nets carry 6 to 11 sinks and the worst Elmore delay is
       1.2 ps.
     - high
     - The design rules on sinks and delay are dropped, and the design note
       reports sinks and Elmore per net as the flow gives them.
     - Carried by the clock-gated design when built (its note's table from
       the committed SPEF); listed in signoff/pending.
   * - 28
     - A uniform 100-segment line of 80.9 ohm with 65 fF of wire and 29 fF
       at the end has an Elmore delay of 5.000 ps. At a 10 ps slew the exact
       delay is 4.761 ps, a one-pole model gives 4.626 ps, and both meet the
       2 ps floor eightfold, so the bench cannot tell models apart below
       40 ps (numpy).
     - high
     - The wires bench holds synthetic nets from sky130 wire R and C with
       far-sink delays of 40 ps to 1 ns, near sinks behind resistive
       shielding and meshes. Elmore taken as a delay, and AWE at q = 1, are
       judged by the rule of the reduced models, and the bench fails unless
       each misses on at least one sink.
     - Partly. The 12 nets of tests/cases/wires (doc/wires.rst) and the
       Elmore control row ``elmore_control`` of the wires bench are built.
       In the signoff run of 663de52 Elmore missed on 908 of 1400 items.
       ``WiresBench.ControlRowNeedsANetOnWhichElmoreMisses`` fails the row
       on two short lines and passes it with a 1 ns line added, in both
       orders, and ``WiresRule.*`` holds the rule either side of its
       limits. The AWE q = 1 control row ``awe_control`` is built: in the
       signoff run of be7caa9 AWE at q = 1 missed on 2315 of 8800 items.
       ``WiresBench.AweMeetsWhereTheFirstOrderMisses`` runs it on a short
       and a 1 ns line in both orders.
   * - 29
     - OpenSTA 3.1 on the 10,000-node tree read the SPEF in 75 to 82 ms and
       took 29 to 39 ms for the first ``report_dcalc`` with arnoldi, 9 to
       11 ms for repeated calls. The plan's "about 16 ms" matched none of
       them, and Eigen SparseLU with eight Arnoldi steps took 20 to 22 ms,
       so the plan failed its own line.
     - medium
     - The compared quantity is defined: the net already read, every sink
       and both edges, no reduced model kept, the median of repeated runs,
       and the SPEF read reported apart. The LU may take its symmetric LDL'
       form where G is symmetric.
     - Partly. The moments take LDL' of the node block without the driver
       node where G is symmetric (doc/moments.rst), equal to SparseLU to
       1e-12 on a 40-sink tree (``Moments.LdltAndSparseLuAgreeOnATree``).
       ``make bench-moments`` times both factors on a 10,000-node tree
       with the SPEF read apart (doc/performance.rst). ``make bench-awe``
       times AWE at q = 8 beside OpenSTA's arnoldi on that tree, with the
       quantity defined as above (doc/performance.rst). AWE took 1.38
       times OpenSTA's time, so the budget stands in signoff/pending
       (wwd:budget:awe-opensta).
   * - 30
     - The flow's global placement with timing on removes buffers
       (RSZ-0026), which takes the root clkbuf_8 out of the routed netlist.
     - medium
     - The root is marked dont_touch before placement, and the design note
       lists the stages that exist.
     - Carried by the clock-gated design when built (a check that the
       routed netlist holds the root clkbuf_8); listed in signoff/pending.

Review of the moments on held-out nets, and of the plans that follow
====================================================================

Two later readings of the plan ran the landed moments on held-out nets and
worked the PRIMA, playback and clock-gate plans with small numpy and ngspice
runs. The parts concerned are not built yet, so each rule is written into the
part's description and the item stands in signoff/pending under that part.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - 31
     - On a 200-node tree with 40 sinks the moments agree with a dense solve
       to 1e-11 at every sink and order up to 7, except m7 of the sink
       nearest the driver, 1.4e-14 of the net's largest m7, where two
       double-precision solves differ by 1e-3 relative. A per-sink relative
       1e-9 cannot be met there by any reduction.
     - high
     - The PRIMA A1 figure is each order's moment error over the sinks
       relative to the largest entry of that order (infinity norm), gated at
       1e-9, with the per-sink error printed beside it. AWE, one Padé form
       per sink, keeps the per-sink relative error.
     - GoogleTest ``Prima.NearSinkMomentBelowTheScaleOfItsOrder`` (a near
       sink whose m7 is below 1e-12 of the largest passes the normwise
       figure at q = 8, and the per-sink figure is reported beside it) and
       ``Prima.MomentFigureIsNormwisePerOrder``; the wires row
       ``prima_moments``. The AWE half: ``awe_moments`` is per sink.
   * - 32
     - A PRIMA model built with U != V has an indefinite Gr = U'GV, but a
       check that forms the symmetric part again from V alone reads a
       semidefinite matrix and passes it.
     - high
     - The check takes the eigenvalues of the symmetric part of the very Gr
       and Cr the model is written from.
     - ``passivity`` reads the model's own Gr and Cr and takes V only for its
       tolerances; ``Prima.IndefiniteGrInACopyOfAModelFails`` writes an
       indefinite Gr into a copy of a model. The [[fault]] entry
       arnoldi_v_ne_u_passivity (tests/faults/arnoldi_v_ne_u.patch) makes
       the passivity figure 2.128e15 against 1.
   * - 33
     - V holds e_i, whose row of C is zero, so Cr is singular at every
       order, and capacitance at the driver node adds an infinite eigenvalue
       of index 2, so (Gr, Cr) has no pole-residue form. A same-net coupling
       at the driver node gives the reduced far sink a direct term of 0.146
       at q = 2.
     - high
     - Poles come from the internal pencil (W'GW, W'CW) with the driver
       voltage as input. Each sink carries a direct term D, and the shared
       response code takes D.
     - The response code (src/delay) takes a direct term D
       (``Response.DirectTermStepAndRamp``). GoogleTest
       ``Prima.DriverCapacitanceNetAtOrdersOneToThree`` (W'CW regular),
       ``Prima.DirectTermAgainstTheHighFrequencyLimit`` (D is the reduced
       model's own limit at q = 2 and 8, 0.246 on the far sink of
       driver_coupling at q = 2, and the full net's 0 at the order that
       exhausts the space) and ``Prima.PoleFormGivesBackTheReducedTransfer``.
       ``prima::realise`` writes the internal pencil in real block-diagonal
       form with D at every sink port, and
       ``Realised.TwoPoleLadderModelMatchesItsPoleResidueForm`` and
       ``Realised.ComplexPairModelMatchesItsPoleResidueForm`` hold its
       ngspice response to the pole form to 1e-4 V.
   * - 34
     - On a 16-sink grid with a 1 kohm driver, U from the transposed Krylov
       space gives a plainly non-passive model whose closed-loop delay error
       stays within 0.001 of the bound at q = 3 and 4, while at q = 6 the
       closed loop has a pole at +95/tau.
     - high
     - Order selection takes passive orders only; a net with no passive
       order has no PRIMA model and its sinks count as failed delay items.
       The V != U fault has a second entry on the passivity row.
     - Order selection skips orders that are not passive and a net
       without one has its sinks counted as failed items
       (``Prima.ChooseSkipsOrdersThatAreNotPassive``). The [[fault]] entries
       arnoldi_v_ne_u_delay and arnoldi_v_ne_u_passivity are caught by the
       PRIMA delay row (4,380 of 4,400 items failed) and the passivity row.
       ``make fault-playback`` plays the faulty model of mesh_routes back at
       tt, recorded in doc/reduced.rst.
   * - 35
     - The dfrtp_4 constraint tables' neighbours differ by 35 to 505 ps, so
       a bracket from the neighbour needs 10 to 13 steps against 16 now, and
       the sample without any timing check already took 1,231 s on two
       cores.
     - high
     - The clock-gate work profiles the sample's decks by kind and cuts
       where it measures a saving.
     - Carried by the clock-gate part when built; listed in signoff/pending
       (wwd:budget:sample).
   * - 36
     - On a 2,000-node line at q = 8 single-pass modified Gram-Schmidt
       loses orthogonality by 2e-14 to 6e-14 and the repeated one by 5e-15,
       so a test asking single-pass to exceed 1e-12 fails whatever the code
       does.
     - medium
     - The PRIMA test keeps the 1e-12 bound on the repeated process only.
     - GoogleTest ``Prima.LongLineKeepsItsBasisOrthonormal`` (2,000-node
       line, q = 8, loss of orthogonality of V below 1e-12).
   * - 37
     - One transient of clkbuf_8 driving a 16-sink grid into 16 dfrtp_4
       receivers took 19.6 s, and the three ways in one deck project the
       playback bench to about 8 minutes on two cores, which the V != U
       patch would repeat in full.
     - medium
     - The full-net reference is its own cached deck, receivers are left
       off the subcircuit's sink ports, and the playback-side fault reruns
       one stage at tt.
     - The playback bench plays back line_met2, line_met4 and mesh_routes
       (6 to 9 sinks) at three corners in 177 s on two cores from an empty
       cache (doc/reduced.rst, Run time). The V != U faults rerun only the
       wires rows, and the fault playback takes the full net from the
       cache.

Changes to the architecture
===========================

Building the characterisation moved the design in ten places (C1 to C10),
building the MNA stamp in one more (C11), building AWE in two (C12 and
C13), and judging the timing checks between their grid points in one (C14). Each row gives the case that showed
the need, the change and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - No.
     - Failing case
     - Severity
     - Change
     - Covering test or run
   * - C1
     - The plan drew a Liberty slew S as a ramp of S / (upper - lower) /
       derate. Liberty reads the threshold-to-threshold time as S times the
       derate, so with a derate of 0.5 the plan's ramp is four times too long.
       The kit's derate is 1, so no sky130 figure changed.
     - low
     - The full swing of the ramp is S * derate / (upper - lower).
     - GoogleTest ``LibertyHeader.SmallHeaderUnitsAndDefaults`` (80 ps with
       derate 0.5 and 10% to 90% thresholds gives a 50 ps ramp).
   * - C2
     - dfrtp_4 RESET_B to Q with CLK high and low: at slow RESET_B edges the
       delays cross as the load grows, while the transitions still differ
       there. At 1.5 ns into 5 fF the delays are 938.3 ps with CLK high and
       937.7 ps with CLK low, and the transitions 65.5 ps and 94.5 ps
       (``make lib CORNER=tt`` run that wrote lib/tt). Taking the transition
       of the slowest-delay state made the fall_transition table jump where
       the delays cross, and after four insertions per index it still missed
       its unseen points by 14.9 ps (ratio 4.47).
     - medium
     - Each table takes its own worst side state, so a written delay and
       transition may come from different states. Each is an upper bound
       over the side states, not a lower one.
     - Interpolation check of ``make sample``: fall_transition of RESET_B to Q
       now passes with ratio 0.27. GoogleTest ``SideState.*``.
   * - C3
     - Leakage as the supply current 0.5 ns after the state is set gave
       13.6 nA for dfrtp_4 with RESET_B low and CLK high, against 84 pA once
       settled. Floating internal nodes settle for tens of microseconds, and
       the trapezoidal rule rings on the long steps needed to get there.
     - medium
     - Each state is held for 100 us with gear integration, and the current
       is averaged over the last 10 us. At 20 us and 100 us the state
       RESET_B&CLK&D&Q gave 84.3 pW and 83.0 pW; sign-off simulated 82.9 pW.
     - Sign-off arcs leakage items; GoogleTest
       ``KnownCell.LeakageIsSupplyPowerPerState`` (3.24 uW by hand).
   * - C4
     - A timing group with a table left out makes OpenSTA warn (Warning 1210,
       missing fall_transition), which fails sign-off's liberty check.
     - medium
     - An arc with any table past its bound is left out whole, and the
       interpolation check accepts the arc's passing tables as left out
       with it.
     - GoogleTest ``InterpolationCheck.MissJustPastTheBoundMustBeLeftOutAndListed``.
   * - C5
     - With the stop time taken from each point's own load, the supply
       current of dfrtp_4 still stood at 1.38 uA, 1.6% of its 84 uA peak,
       1 ns after a Q fall into 0.5 fF. The quiet current taken before each
       measured edge was not quiet either: D fell 0.7 ns before the second
       CLK edge and left 1.76 uA flowing (26 nA once settled), and RESET_B
       rose 0.5 ns before the first CLK edge, so the CLK to Q rise energy
       grew by 0.13 fJ for every nanosecond of window.
     - medium
     - Each delay point checks that the supply current at the start and at
       the end of its energy window is within 1% of its peak, and fails the
       run otherwise. A side input moves at least 2 ns before a measured
       edge. The fixed part of the stop time is the cell's own internal
       settling time, 1 ns for clkbuf_8 and 2 ns for dfrtp_4. R of dfrtp_4
       is 2000 ohm rather than the plan's 1500 ohm, because the slope of its
       own Q rise transition over the last load interval gives 1886 ohm.
     - GoogleTest ``DeckSettings.EnergyOfAHeavyLoadPointKeepsItsValue``
       (CLK to Q rise energy at 150 ps and 158 fF within 0.5% of a run that
       settles for 500 fF), ``EnergyWindow.*`` for the 1% limit, and
       ``DriveResistance.RecipeBoundsTheWeakerEdgeOfTheCommittedLibrary``;
       the window check runs on every point of ``make sample``.

   * - C6
     - The own energy of CLK taken as the worst of every side state with Q
       held came from reset with D high, where each clock edge drives the
       master's 1 against the cleared slave: 38.3 fJ rising against 17.8 fJ
       out of reset at 122 ps. The written energies of two clock periods
       then exceeded their own simulation by 11.3%.
     - medium
     - The own energies of CLK and D are taken out of reset, each slew from
       the worst of those states. The reset case is described in
       doc/characterisation.rst and not written, because one table without
       a when condition cannot carry both.
     - GoogleTest ``DeckSettings.ClockEdgesInResetWithDataHighCostMore``
       and the cycle energy check of ``make sample`` (-0.94% after the
       change).
   * - C7
     - The plan's pass rules name no rule for a minimum pulse width, and a
       pulse narrower than the full ramp of its edges never reaches the
       rail, so a bisection below that width times another waveform than
       the table's slew describes.
     - medium
     - A pulse width must change the output by the push-out rule and then
       hold the new level within 10% of the supply. Its bracket starts at
       the full ramp plus 1 ps, and where the cell works there the table
       takes that width (dfrtp_4 at 1.5 ns, 2.501 ns for all three pulses).
       The report counts such points per table.
     - GoogleTest ``Judge.HeldLevelJustPastTenthOfTheSupplyFails``,
       ``Decode.FailingBoundThatPassesIsAnErrorUnlessAtTheFloor``, and the
       second bisection of ``make sample``.
   * - C8
     - Yosys ``read_verilog -specify`` stops with an error on ``$width`` and
       on a notifier argument of ``$setuphold`` (``Unsupported specify rule
       type``, ``syntax error``).
     - low
     - The timing checks of the Verilog models sit in an ``ifndef YOSYS`` block, so
       Yosys reads the delays and the other simulators read the checks.
     - ``tests/map/sta_models.sh`` on the committed models (fails on any
       Yosys warning) and GoogleTest ``VerilogModel.TimingChecksAtTheSpecifyPoint``.
   * - C9
     - The first commands read ``-jobs`` with ``std::stoi`` and ``-points``
       with ``std::stoul``, so ``characterise_cells -points -3`` asked for
       18446744073709551613 points, ``-jobs abc`` failed with the bare word
       "stoi" and ``-jobs 4x`` was taken as 4. Later checks of their own
       covered those two options only. Errors carried no number, and file
       errors had no common form.
     - medium
     - Every command has a table of its options, and one check per kind of
       value (count, number, time or capacitance with its unit, existing
       file or folder, kit, corner, cells, flag) runs before the command
       does anything. Every error has a number in its module's range, and a
       file error names the file and line.
     - Golden logs ``tests/tcl/commands.ok``, ``flows.ok`` and
       ``file_errors.ok``; GoogleTest ``CommandArguments.*`` and
       ``Reporter.*``; the ctest ``messages_doc``.
   * - C10
     - The interpolation check judged the tables of whatever library it was
       given. The report of lib/tt against the sample library passed every
       verdict, because the two hold the same tables.
     - low
     - The check by paths (``check_interpolation``) compares the library's
       SHA-256 with the one its report records, as the library check did.
     - GoogleTest ``InterpolationCheck.ReportOfAnotherLibraryFails``.
   * - C11
     - The charge-balance row of an island is in farads and the other rows
       of G in siemens. With island links of 1.1 mohm (909 S) the row's
       entries are about 1e-18 of the largest pivot, a pivoting LU reads the
       row as rank loss, and the sink response of the 1.1 mohm island
       variant came out 10% off that of the merged 0.9 mohm variant at
       1 MHz.
     - medium
     - The balance row is scaled by the largest conductance of its island.
       Its right side is zero, so the solution does not change.
     - GoogleTest ``Stamping.IslandLinksJustBelowAndAboveTheMergeGiveOneDcSolve``,
       which failed before the change.

   * - C12
     - The plan takes the denominator's roots as the eigenvalues of its
       companion matrix. Unbalanced, the companion of a denominator whose
       time constants span several decades lost the small roots. Orders 3
       to 5 of random_12 and random_24 whose Hankel condition was below 1e8
       gave their moments back only to 1e-10 to 2e-9, and two of them read
       as mismatch (ff4 of random_12 at order 4, ff15 of random_24 at
       order 5).
     - medium
     - The companion is balanced by powers of 2 before its eigenvalues are
       taken (a similarity, so the roots are the same). Every order below
       the ill-conditioned one then gives its moments back to about 1e-15
       on the bench's nets.
     - The wires row ``awe_moments`` (1.448e-11 in the signoff run of be7caa9) and
       the AWE unit tests.
   * - C13
     - The wires bench judged only the nets of tests/cases/wires, and the
       nets of tests/cases/nets fed the Elmore histogram alone, while the
       AWE rows are asked over every net of the bench.
     - low
     - Every case folder is judged by every row. The folders differ only in
       where the sink loads come from (``-judged`` with the Liberty,
       ``-loaded`` with the cases' own ``*L``).
     - The wires bench (doc/wires.rst).
   * - C14
     - On 3 by 3 grids seven timing checks missed their unseen points by
       up to 67 ps.
     - high
     - Grids refined as delay tables and judged at unseen points; failing
       tables are left out and listed.
     - Interpolation check of ``make sample``.

Review after building AWE
=========================

Building AWE and judging it on the wires bench showed three things the plan
does not say. None of them changes a bound.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - No.
     - Case
     - Severity
     - What was done, or the reason
     - Covering test or run
   * - A1
     - Acceptance A6 asks for a mesh on which AWE above its stable limit
       loses accuracy. On tests/cases/wires/mesh_grid the orders at and
       above each sink's ill-conditioned order either have an unstable
       pole (105 of 160 sink edges and orders) or stay within 0.001 of the
       bound, in the signoff run of be7caa9. Every other net of the bench
       without islands behaved the same in a trial against the exact
       response of the full pencil (worst 0.24 of the bound, shield_tree
       order 4).
     - medium
     - The bench times the mesh above its limit (``-above_limit``) and
       prints the figures, and A6 stands in signoff/pending with them. No
       mesh that shows the loss has been found.
     - The wires bench figures ``above_limit_*`` (doc/awe.rst, Above the
       ill-conditioned order); wwd:a6:mesh_grid.
   * - A2
     - The near sink ff1 of the 3600 um met1 line has an unstable pole at
       order 4 and its order 5 is ill-conditioned (condition 1.3e10), so
       order 3 is the highest it may take, and it meets the delay bound at
       0.98 of it. In the trial against the exact response its order 5 came
       within 0.013 of the bound.
     - medium
     - Kept as the plan has it. The limit of 1e8 costs accuracy on this
       sink, and the margin of the ``awe_delay`` row rests on it.
     - ``awe_delay`` (worst share in the figures); doc/awe.rst.
   * - A3
     - An island net is fitted about s0, and its order 1 fit has a DC gain
       of 1.218 on island_mesh. It is admissible, so the q = 1 control
       times it, and its largest misses (177 ps) measure that gain more than
       the order.
     - low
     - Kept: the plan fits G-singular nets about s0 and holds no DC gain.
       The chosen orders of the island nets meet the bound. The q = 1
       control still misses on every long net of tests/cases/wires.
     - ``awe_control``; ``report_awe`` prints the DC gain of every order.

Review after building PRIMA
===========================

Building PRIMA and judging it on the wires bench settled four points that
the plan leaves open or gets only partly right. None of them changes a bound.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - No.
     - Case
     - Severity
     - What was done, or the reason
     - Covering test or run
   * - P1
     - A sink 2 mohm off the driver: the DC direction of V, orthogonal to
       e_d, jumps by 1 across 500 S, and its Gram entries cancel against the
       e_d column in the reduced solve. The reduced moments lose about
       5e-10 of their scale per order, and the A1 figure misses 1e-9 from
       order 3 (3.5e-9 at order 8).
     - medium
     - Kept as a listed miss. The basis is the plan's orthonormal
       [e_d, e_i, K_q], and no net of the bench has such a resistor at the
       driver (worst figure 3.964e-11 in the signoff run of 02b18aa). The
       same tree with 10 ohm meets the figure.
     - ``PrimaMiss.StiffNearSinkMomentFigure``, an expected failure in
       ctest; wwd:prima:stiff-near-sink.
   * - P2
     - The plan chooses the PRIMA order "on the step response and one
       300 ps ramp" and states the rule on the step alone.
     - low
     - The rule is held at both: the step and the ramp delay and slew of
       every sink must each change by less than a quarter of the bound to
       the next candidate. The bound is taken of the next candidate's value.
     - ``Prima.ChooseQuarterBoundEdge`` (the ramp alone moving blocks an
       order).
   * - P3
     - The plan's tolerance is q eps times the norm of ``|V|'|G||V|``. The
       source entries of G are +1 and -1, which cancel in the symmetric part
       that is checked but would add about 1 siemens to that norm, a
       thousandfold widening on a net of kilohm resistors.
     - low
     - The G tolerance takes the symmetric part of G, diag(Gn, 0), the
       matrix whose projection is checked.
     - ``Prima.PassivityJustPastItsTolerance``; doc/prima.rst, Passivity.
   * - P4
     - The rule needs a next order. The highest candidate has none, and a
       net whose candidates never settle would have no order.
     - low
     - Orders that are not passive or cannot be timed are skipped, so the
       next order is the next candidate. Where none settles the highest
       candidate is taken and the net and edge count in
       ``prima_unconverged``, which was 0 of 74 in the signoff run of
       02b18aa.
     - ``Prima.ChooseSkipsOrdersThatAreNotPassive``,
       ``Prima.ChooseQuarterBoundEdge``.

Review after building the reduced writers and the playback bench
================================================================

Writing the reduced models and playing them back behind the transistor
driver settled five points. None of them changes a bound.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - No.
     - Case
     - Severity
     - What was done, or the reason
     - Covering test or run
   * - W1
     - The pi model of line_met2 (2,250 ohm of met2) behind clkbuf_8 gives
       a driver output fall slew of 206.10 ps against the full net's
       219.09 ps at tt (1.19 of the bound) and 100.97 ps against 115.91 ps
       at ff (2.58); a 1 ps maximum step gives the same. Three admittance
       moments do not hold the late tail of a strongly shielded line.
     - medium
     - The six pi slew items of line_met2 are measured and printed but
       left out of the pi slew row, and stand on the list by name until the
       pi model meets them, as a missed arc is left out of a library. The
       stage stays; line_met4 was added so that two stages are judged on
       every pi row.
     - wwd:playback:line_met2:pi-slew; ``PlaybackLeftOut.*``;
       doc/reduced.rst, Stages and rows.
   * - W2
     - The plan aims the V != U fault at a small mesh. U'CV is not
       symmetric for any U != V, so the passivity figure condemns every
       order of every net with more than one internal direction (2.0e14 to
       2.1e15), and 36 of the 37 nets of the wires bench lose every order.
     - low
     - The patch stays general; both entries are caught. The lumped net
       keeps its one model because U and V are both [e_d, e_i] there.
     - [[fault]] arnoldi_v_ne_u_delay and arnoldi_v_ne_u_passivity.
   * - W3
     - A state written as a bare eigencoordinate can settle at 1e-12 V or
       1e3 V, far from where ngspice's voltage tolerances act, and the u'
       coupling of the driver node has no plain SPICE element.
     - medium
     - The state is shifted by bc u, which takes the u' term out, and each
       block is scaled so that its final value for a 1 V step has norm 1.
       The driver port keeps C_dd - c' Cw^-1 cd as a real capacitor.
     - ``Realised.TwoPoleLadderModelMatchesItsPoleResidueForm``,
       ``Realised.ComplexPairModelMatchesItsPoleResidueForm`` (1e-4 V at
       ten times, and the source charge or current).
   * - W4
     - A transient window that ends before the net settles leaves the next
       edge starting off the rail, and the error would show on both ways
       alike.
     - low
     - Every measured node must be within 1% of its rail at the end of each
       half, or the run fails. A hold is six time constant bounds and 2 ns.
     - ``PlaybackReader.ANodeThatHasNotSettledFailsTheRun``.
   * - W5
     - A model that is not passive, played back, can still meet the bound
       (finding 34), so a row that judges only its delay would pass a model
       that is never written.
     - medium
     - The playback bench plays back the order the rule would take with
       passivity set aside and keeps its shares, but its items count as
       failed items of the subcircuit rows.
     - ``PlaybackItems.AModelThatIsNotPassiveFailsWithItsShareKept``;
       ``make fault-playback`` (doc/reduced.rst).

Evidence runs
=============

The decks and the script are kept in tests/cases/review/. The folder holds a
.spiceinit with ``set num_threads=1``, so the ngspice decks are run from
inside it.

Leakage against gmin
--------------------

``gmin_clkbuf_8.sp`` holds clkbuf_8 with A low and with A high for 100 us
with gear integration at each gmin from 1e-12 S to 1e-18 S and prints the
mean supply current (VPWR and VPB) of the last 10 us. It takes 9 s.

.. list-table::
   :header-rows: 1

   * - gmin (S)
     - A low (pA)
     - A high (pA)
   * - 1e-12
     - 30.09
     - 21.25
   * - 1e-15
     - 12.11
     - 3.269
   * - 1e-16
     - 12.09
     - 3.252
   * - 1e-17
     - 12.09
     - 3.251
   * - 1e-18
     - 12.09
     - 3.251

Glitch on a gated clock
-----------------------

The deck needs the extracted netlist of dlclkp_2 (kit layout with its
capacitance), which the first command writes. From the top of the tree::

   signoff extract signoff/wuwiredelay.toml sky130_fd_sc_hd__dlclkp_2 --to build/extracted
   cd tests/cases/review
   ngspice -b dlclkp_2_glitch.sp

The models are the combined tt section at 25 C with VPWR = VPB = 1.8 V.
``.option scale=1e-6`` is set because the extracted lines give w and l in
microns. GATE starts high and CLK low. CLK rises at 1.5 ns and GATE falls the
offset before it, both as 50 ps ramps, and GCLK drives 5 fF. One session
sweeps 17 offsets by ``alter`` of the GATE source and prints the GCLK peak
from 1.2 ns to 3.5 ns and GCLK at 3.5 ns, 1.95 ns after the CLK rise. The
offset is taken between the 50% points. The run takes 21 s.

.. list-table::
   :header-rows: 1

   * - Offset (ps)
     - GCLK peak (V)
     - Peak / VDD
     - GCLK at 3.5 ns (V)
     - GCLK at 0.9 V
   * - 0
     - 1.800
     - 1.000
     - 1.800
     - rises 140.3 ps after CLK
   * - 100
     - 1.800
     - 1.000
     - 1.800
     - rises 140.0 ps after CLK
   * - 140
     - 1.800
     - 1.000
     - 1.800
     - rises 205.3 ps after CLK
   * - 140.40
     - 1.800
     - 1.000
     - 1.800
     - rises 211.2 ps after CLK
   * - 140.45
     - 1.212
     - 0.673
     - 4.7e-9
     - pulse 263 ps wide
   * - 141
     - 0.996
     - 0.553
     - 4.6e-9
     - pulse 94 ps wide
   * - 142
     - 0.807
     - 0.449
     - 4.6e-9
     -
   * - 144
     - 0.582
     - 0.323
     - 4.6e-9
     -
   * - 146
     - 0.430
     - 0.239
     - 4.6e-9
     -
   * - 148
     - 0.314
     - 0.174
     - 4.6e-9
     -
   * - 150
     - 0.222
     - 0.123
     - 4.6e-9
     -
   * - 151
     - 0.184
     - 0.102
     - 4.6e-9
     -
   * - 152
     - 0.150
     - 0.084
     - 4.6e-9
     -
   * - 155
     - 0.079
     - 0.044
     - 4.6e-9
     -
   * - 160
     - 0.031
     - 0.017
     - 4.6e-9
     -
   * - 200
     - 0.004
     - 0.002
     - 4.6e-9
     -
   * - 300
     - 0.002
     - 0.001
     - 4.6e-9
     -

The glitch window, where GCLK ends low but peaks above 10% of the supply,
runs from 140.45 ps to 151 ps. At the final-value boundary the pulse reaches
67% of the supply and stays above 0.9 V for 263 ps, so a setup found by a
final-value bisection lets a real clock pulse through. Near the boundary the
enabled GCLK edge is pushed out by about 50% (205 to 211 ps against 140 ps),
which a 10% push-out rule rejects, but that rule has no edge to judge on the
disabled side. With the maximum step set to 0.25 ps on both ``tran`` lines
the peaks moved by less than 1% and the boundary stayed between 140.40 and
140.45 ps.

PRIMA with capacitance at the driver pin
----------------------------------------

::

   python3 tests/cases/review/prima_driver_cap.py

The script stamps the net in the MNA form of the architecture's "Net model"
section (G = [Gn e; -e' 0], C = [Cn 0; 0 0], B = [0; -1], L selecting the sink
voltage) and runs Arnoldi on A = -G^-1 C and r = G^-1 B with two passes of
modified Gram-Schmidt. The reduced models are Gr = V'GV and Cr = V'CV. Step
responses come from backward Euler at a 0.01 ps step, which copes with a
singular Cr, and from the pole-residue form where Cr is nonsingular. The
scaling of time by tau is left out because it does not change the Krylov
space. The exact 50% step delay is ln 2 * 40 ps = 27.73 ps.

.. list-table::
   :header-rows: 1

   * - Model
     - Gr and Br
     - Cr rank
     - Poles (per ns)
     - 50% step delay (ps)
     - s term of Y(s) (fF)
   * - full MNA
     - as stamped
     - 2 of 3
     - -25
     - 27.73
     - 40
   * - PRIMA order 1
     - Gr = -6.7e-37, Br = 0
     - 1 of 1
     - 0
     - none (no response)
     - 0
   * - PRIMA order 2
     - nonsingular
     - 2 of 2
     - -25 ± 43.3j
     - 42.05 (both methods)
     - 2e-9
   * - PRIMA order 3
     - nonsingular
     - 2 of 3 (1.9e-34 against 4e-14)
     - -25 and one infinite
     - 27.73
     - 40
   * - driver node kept, V of order 1
     - as stamped
     - 2 of 3
     - -25
     - 27.73
     - 40

The first Arnoldi vector is the DC solution [1, 1, 0], on which G gives only
the source row, so Gr and Br vanish at order 1. Order 2 matches m(0) = 1,
m(1) = -40 ps and y1 = 80 fF, yet an RC net gets a complex pole pair and the
step delay is 52% long. Its admittance is strictly proper, so the 40 fF at
the driver pin is lost. Order 3 spans the whole space and is exact, but its Cr
is singular, so the pole-residue form and the subcircuit with one capacitor
per pole cannot hold it without an infinite eigenvalue. Note that on this net
V covers the whole of the other nodes when the driver node is kept, so that
row is exact by construction. It shows the form of the rule, not its accuracy
on longer nets.

Open pin hung by coupling
-------------------------

::

   cd tests/cases/review
   ngspice -b open_pin_coupling.sp

The deck loads no device models. An ideal source ramps the driver node from
0 to 1.8 V at 100 ps. Sink A is reached through 100 ohm to a node with 10 fF
and 200 ohm to 20 fF. Sink B is joined to the driver node only by a 10 fF
capacitor and has 5 fF to ground. The transient uses ``uic`` because B has no
DC path, and one session runs a 50 ps and a 1 ps ramp by ``alter``.

.. list-table::
   :header-rows: 1

   * - Ramp (ps)
     - 50% delay to A (ps)
     - 50% delay to B (ps)
     - B at ramp end / VDD
     - B at 1 ns / VDD
   * - 50
     - 6.95
     - 12.50
     - 0.667
     - 0.667
   * - 1
     - 5.08
     - 0.25
     - 0.667
     - 0.667

B moves with the driver through the 10/15 divider, so its delay is a quarter
of the ramp and tends to 0 ps for a step, whatever the wire. It never rises
above 67% of the supply, so its 80% slew threshold is never crossed.

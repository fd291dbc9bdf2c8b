=====================
Cell characterisation
=====================

We characterise the netlists that sign-off simulates. ``signoff extract``
writes each cell's kit layout with its capacitance (``parasitics = "c"``) to
build/extracted, and the decks load the devices of the combined sky130
models at the corner's section, temperature and supply. Units, delay thresholds, slew
thresholds and the slew derate come from the header of the kit's Liberty of
the same corner. No table value is read from any kit Liberty.

The CI sample is sky130_fd_sc_hd__clkbuf_8 and sky130_fd_sc_hd__dfrtp_4 at tt
(1.80 V, 25 C). The other corners and cells are listed in signoff/pending.

Decks
=====

Every deck is filled from the templates in decks/charz:

.. list-table::
   :header-rows: 1

   * - Template
     - Contents
   * - cell.sp
     - models, the extracted cell, supplies, one PWL source per input and the load
   * - block.sp
     - one point: the PWL vectors, the load, the transient and its measurements
   * - delay.sp
     - delay and transition per output edge
   * - energy.sp
     - supply charge over an edge's window, the quiet current before it, and
       the least, greatest and final supply current in the window
   * - capacitance.sp
     - input charge over the ramp and tail of the rising and of the falling
       edge
   * - leakage.sp
     - mean supply current of a held state
   * - level.sp
     - output levels that show each expected edge occurred
   * - constraint.sp
     - a timing check table: models, the cell, PWL sources whose corners are
       parameters, and the load
   * - bisection.sp
     - one point of a timing check: the passing and failing bounds and the
       bisection loop
   * - push_out.sp, peak.sp, settle.sp
     - the figure of one run under each pass rule
   * - push_out_decide.sp, peak_decide.sp, settle_decide.sp
     - whether that run passes its rule

A deck holds one side state of one arc and runs a whole batch of points in
one ngspice session, so the models are loaded once. Each point has its own
PWL vectors, stop time and maximum step, because its edges are spaced for the
settling of its own load. The runner checks every printed name for every
point, and a level check that fails (Q not high before RESET_B falls, say) is
an error for the whole run. Each run prints one line on stderr when it ends,
with the count of runs finished and submitted, the cell, arc and side state,
and the time it took.

The decks include a reduced model file of the corner, build/models/tt.spice,
instead of the kit's whole library. It is written before every run from the
corner's section of libs.tech/combined/sky130.lib.spice and holds every
parameter, option and function statement of that section, and only the
subcircuits of the devices that the extracted netlists instantiate
(sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt and
sky130_fd_pr__special_nfet_01v8), with what they call. The file is
0.69 MB, where continuous/models_fet.spice alone is 2.0 MB. In the runs of ``tcl/study_settings.tcl`` a deck of clkbuf_8
A to X at four points took 7.4 s with the old settings and 0.7 s with the
new, and the dfrtp_4 decks 7.6 s to 10.4 s against 1.5 s to 2.0 s.
The GoogleTest ``DeckSettings.FullAndReducedModelsPrintTheSameValues`` runs
one point of each arc with both and requires identical printed values. A
netlist that names a device the file lacks is an error naming the device.

Edges are straight ramps of S * derate / (upper - lower) full swing for a
Liberty slew S. The delay is from the input's 50% crossing to the output's,
and the transition is the 20% to 80% time divided by the derate. The edges of
a point are spaced by its settling time, which is the cell's internal
settling time, the longest ramp and 6 R C of the point's load, with R the
drive resistance of the cell's weaker edge:

.. list-table::
   :header-rows: 1

   * - Cell
     - R (ohm)
     - Internal settling (ns)
   * - clkbuf_8
     - 1000
     - 1
   * - dfrtp_4
     - 2000
     - 2

R bounds the weaker output edge. The 20% to 80% transition of the committed
tt library grows over its last load interval at the fastest slew as an R of
945 ohm for the clkbuf_8 rise and 1886 ohm for the dfrtp_4 Q rise (slope
divided by ln 4), and the GoogleTest
``DriveResistance.RecipeBoundsTheWeakerEdgeOfTheCommittedLibrary`` holds each
recipe's R between 1 and 1.25 times that figure. The transient uses a 1 ps
step and a maximum step of max(5 ps, R C / 25).
dfrtp_4 needs the longer internal settling because its supply current stood
at 1.6% of its peak 1 ns after a Q fall into 0.5 fF. A side input moves at
least 2 ns before a measured edge, so that the quiet current taken just
before the edge is the cell's leakage. Each delay point checks that the
supply current at the start and at the end of its energy window lies within
1% of its peak in the window, and a point that fails stops the run.

.. list-table::
   :header-rows: 1

   * - Arc
     - Sequence
     - Side states
   * - clkbuf_8 A to X
     - A rises, X settles, A falls
     - none
   * - dfrtp_4 CLK to Q (rising_edge)
     - reset released, D = 1, CLK rises (Q rises), D falls while CLK is low,
       CLK rises again (Q falls)
     - RESET_B high
   * - dfrtp_4 RESET_B to Q (clear)
     - reset released, CLK rises with D = 1 so Q is high, CLK and D move to
       the side state once Q has settled, then RESET_B falls with the
       table's slew
     - CLK high or low, D high or low

Each table takes its own worst side state, so a delay and its transition can
come from different states. On the clear arc both the delay and the
transition depend on the CLK level, most at slow RESET_B edges, and a
transition taken from the slowest-delay state jumps wherever the delays cross.
In the clear-arc decks of the ``make lib CORNER=tt`` run that wrote lib/tt,
the delays with CLK high and low differ by more than 1 ps at 502 of the 685
points. At 1.5 ns into 158 fF they are 1113.7 ps with CLK high and 1164.2 ps
with CLK low, and at 1.5 ns into 28 fF the transitions are 79.7 ps with CLK
high and 130.2 ps with CLK low. The level of D moves the delay by at most
0.63 ps. The written cell_fall follows the slower state at each point, so a
min-delay analysis must allow for a clear delay with CLK high up to 50.5 ps
shorter.

Deck settings
-------------

The reduced model file, the stop time per point and the maximum step were
compared with the settings they replace (the kit's whole library, settling
for the heaviest load of 0.5 pF, and a fixed 5 ps maximum step) on every arc
of the sample, at 10 ps and 0.5 fF, at the middle of the first grid
(122 ps and 15.8 fF), at 1.5 ns and 0.5 pF, and at 1.5 ns and 0.5 fF. Both
columns use the stimulus sequences above. Every delay and transition agreed
within 0.5% or 0.3 ps. The largest change was 3.67 ps (0.31%) on the CLK to Q
cell_fall at 1.5 ns and 0.5 pF, where the new maximum step is 40 ps. Energy
moved by at most 0.69% (CLK to Q rise_power at the same point) and pin
capacitance not at all. The table is made by
``wuwiredelay tcl/study_settings.tcl``, which fails when a delay or
transition moves by more than that.

.. include:: settings_study.rst

Tables and refinement
=====================

Delay and transition tables start at 7 by 7: input slews from 10 ps to
1.5 ns and loads from 0.5 fF to 0.5 pF, both log spaced. Bilinear
interpolation on linear axes, as a timer reads the table, is tested at
refinement points, the log-midpoints of every interval on the grid lines and
at the cell centres. Where a point misses by more than half the arc bound
(half of the larger of 5% and 2 ps), the log-midpoint of the worst interval is
added to that index, at most one per index a round and four per index in all.
Every table of the arc is tested again after each round.

The unseen points are the cross product of the 30% and 70% positions of every
final interval in both axes, the last included. They are simulated after the
grid is final and take no part in any decision of the fit. A table passes when
its worst unseen error is within the larger of 5% and 2 ps. An arc with any
table past that bound is left out of the written library whole, and each
missed table is listed in signoff/pending as
``wwd:charz:LIBRARY:CELL/ARC/TABLE``. The interpolation check
(``tcl/interpolation.tcl``, run by ``make sample`` and ``make lib``) fails when a passing arc is missing from
the library, a missed table is written or not listed, or a written table has
no unseen verdict.

Other figures
=============

- Pin capacitance is the charge from the input source over the edge's ramp
  and a fixed 50 ps tail, divided by the swing, at a 50 ps slew into a 5 fF
  load, rise and fall apart. Charge integrated up to the next edge would make
  rise and fall equal by charge conservation. The tail takes in the Miller
  charge of the first stage, which is still moving when the ramp ends. The
  dfrtp_4 CLK pin reads 2.01 fF rising and 1.77 fF falling in lib/tt.
- Leakage is the mean supply current (VPWR and VPB) times the supply, over the
  last 10 us of a state held for 100 us with gear integration and gmin at
  1e-16 S. Floating internal nodes of dfrtp_4 settle for tens of
  microseconds. ngspice's default gmin of 1e-12 S across each reverse-biased
  junction would add 1.8 pA per junction, more than the cells' own leakage.
  Every state of both cells moves by at most 0.05% when gmin falls to
  1e-17 S.
- The own energy of an input is measured with the output held, on its rise
  and on its fall, 1-D on slew. CLK and D are taken with RESET_B high (Q at
  either level, and D with CLK high and low), and RESET_B with Q low and
  every level of CLK and D. Each slew takes the worst of these side states,
  as the delay tables do. Its slews are those of the arcs the pin starts
  (CLK to Q for CLK, RESET_B to Q for RESET_B) or the first 7 log-spaced
  slews where it starts none (D). clkbuf_8 A has none, because X always
  follows it.
- Internal energy of an output arc on each grid point is the supply charge
  times the supply over the window of the output edge, less the quiet
  current before the edge over that window, less C V^2 of the load on a
  rising output, less the related pin's own energy for the same edge at the
  same slew. A timer adds the pin's own energy on every edge, so the arc
  keeps only what the output transition adds. An arc left out of the library
  takes its power tables with it.
- Area is the LEF SIZE of the cell, and cell_footprint and the name of the
  operating conditions (tt_025C_1v80) are read from the kit's Liberty of the
  corner.
- Every pin has max_transition and the header has default_max_transition,
  all 1.5 ns, the end of the characterised slew range. OpenSTA then reports
  an input slew of 3 ns as a violation instead of reading the tables beyond
  their range (``tests/sta/input_slew_limit.tcl``, run on the sample by
  ``make sample`` and on lib/tt by ctest).

In reset with D high, each CLK edge drives the master latch's 1 against the
cleared slave and costs about twice the normal figure (38.3 fJ rising and 37.7
fJ falling at 122 ps slew, against the 17.8 fJ and 25.9 fJ written out of
reset, in the GoogleTest
``DeckSettings.ClockEdgesInResetWithDataHighCostMore``, which runs the CLK
energy deck in the state !RESET_B&D&!Q and in the two states kept). A table
without a when condition cannot carry both, and the library keeps the states
out of reset, so a power analysis that holds RESET_B low with the clock
running reads CLK energy low by about half.

Verilog models
--------------

Each cell has a behavioural model with a specify block, under
`timescale 1ps / 1ps. Its ports are in the order of the kit's Verilog model
(output first), so positional instances connect the same pins, and VPWR,
VGND, VPB and VNB follow under `ifdef USE_POWER_PINS. The specify delays are
the table entries whose index values lie nearest, on a log scale, to 0.1 ns
input slew and 0.01 pF load, rounded to whole picoseconds. Fractional
nanoseconds were read by Yosys as strings. RESET_B at X or Z makes Q unknown
unless it is 0 already, and a clock edge with RESET_B at X gives 0 only when
D is 0. RESET_B at 0 clears Q also when a SystemVerilog declaration
initializer holds it there from time zero, which gives no event of RESET_B:
the block that clears the state also waits on a net of RESET_B at 0, whose
continuous assignment Icarus evaluates at time zero. ``make sample`` reads
the models with ``read_verilog -specify`` and times clkbuf_8 into dfrtp_4
with Yosys ``sta`` (``tests/map/sta_models.sh``, which requires the arrival
to equal the sum of the two specify entries and fails on any Yosys
warning), and simulates the RESET_B cases in Icarus
(``tests/cases/verilog/reset_x.sh``, and
``tests/cases/verilog/reset_from_declaration.sh`` under -g2005 and -g2012
with a toggle flop).

Timing checks
-------------

dfrtp_4 has setup and hold of D, recovery and removal of RESET_B, all to the
rising CLK, and minimum pulse widths of CLK (high and low) and RESET_B (low).
Each table is on the related pin's transition (index_1) and the constrained
pin's (index_2). Pulse widths are 1-D on the pulsed pin's transition. The
offset is taken between the 50% crossings of the two edges, with the Liberty
sign (setup and recovery count the constrained edge before the clock, hold
and removal after it). Q carries 5 fF.

Every table starts at 10 ps, 122 ps and 1.5 ns on each axis and is refined
as the delay tables are (Tables and refinement): the log-midpoints of every
interval on the grid lines and at the cell centres are bisected, and where
one misses the bilinear look-up by more than half of max(5%, 2 ps), the
log-midpoint of the worst interval is added to that index, at most one per
index a round and four per index in all. A pulse width refines its one axis.

The unseen points of a table are the cross product of the 30% and 70%
positions of every final interval on both transitions, the last included,
and two fixed points, 35 ps on the related pin with 430 ps on the
constrained one and the other way round (35 ps and 430 ps for a pulse
width), where interpolation across a 3 by 3 grid was first seen to be
optimistic. Each is bisected under the table's own rule after the grid is
final and takes no part in any decision of the fit. A table passes when its worst error there is within
max(5%, 2 ps). A table past that bound is left out of the written library
on its own, its timing group keeping the other table where that one passes,
and is listed in signoff/pending as ``wwd:charz:LIBRARY:CELL/CHECK/TABLE``
(CHECK as ``D_setup_rise``). The interpolation check fails when a passing
table is missing, a missed table is written or not listed, or a written
timing check has no verdict.

One ngspice session runs up to four points of a table
(decks/charz/constraint.sp and bisection.sp), so that a table's points run
side by side. The PWL corners of every edge are parameters, and each step
sets the offset with ``alterparam`` and runs ``reset`` and a transient inside
a ``while`` loop. At each point the deck first runs the passing bound, which
leaves 1 ns between the two ramps and gives the reference figure, then the
failing bound, which puts the constrained ramp wholly on the wrong side of
the clock ramp. Both must come out as expected, or the run is an error. The
14 steps of the bisection then halve the bracket, and the table takes the
passing side. A bracket of 1.9 ns (122 ps slews) ends within 0.12 ps. Under
the push-out rule the failing bound and every step end at the clock edge
plus 1.1 times the reference delay plus 20 ps, with Q forced 5 ps before
that end (``push_out_window.sp``): a Q later than the limit fails there as
it would over the whole window, and the reference run alone keeps the whole
window and its level checks.

The rule of each table comes from the cell's clear and next_state with the
pin levels on the clock edge at the passing bound. Where Q must change there,
the rule is push-out; where it must hold, the peak rule.

.. list-table::
   :header-rows: 1

   * - Pin and table
     - Stimulus
     - Rule
   * - D setup_rising, rise and fall
     - Q at the opposite of the new D (loaded by a clock pulse for the fall),
       D moves before CLK rises
     - push-out
   * - D hold_rising, rise and fall
     - D at the old level on the edge and Q at the new one, D moves after
       CLK rises
     - push-out
   * - RESET_B recovery_rising, rise
     - D high, Q cleared, RESET_B released before CLK rises
     - push-out
   * - RESET_B removal_rising, rise
     - D high, Q cleared, RESET_B released after CLK rises
     - peak
   * - CLK min_pulse_width, rise (high)
     - D high, Q low, CLK high for the width
     - change then hold
   * - CLK min_pulse_width, fall (low)
     - D rises while CLK is high, CLK low for the width, Q rises on the
       closing edge
     - change then hold
   * - RESET_B min_pulse_width, fall (low)
     - Q high, RESET_B low for the width
     - change then hold

- Push-out passes when the CLK to Q delay (50% to 50%) is at most 1.1 times
  its value at the passing bound. Q is forced to its new level 5 ps before
  the stop in a copy of the waveform, so a Q that never moves reads as a
  delay of the whole window and fails, and no measurement can fail.
- The peak rule passes when Q stays within 10% of the supply of its rail
  from 0.3 ns to the stop, that is the whole window.
- Change then hold passes when the delay meets the push-out rule and Q stays
  within 10% of the supply of its new level from the edge plus 1.1 times the
  time that the long pulse took to get there, to the stop.
- A pulse width is bisected between the full ramp of its edges plus 1 ps and
  that plus 1.5 ns. A narrower pulse no longer reaches the rail, so where
  the cell works at the narrowest pulse the table takes that width. At 1.5 ns
  this is the case for every pulse of dfrtp_4.

The report names each table with its rule, its step count, its grid and
insertions, the count of grid points taken at the narrowest pulse, its
unseen points with the worst and median error there, and its verdict
(``constraint`` lines). The interpolation check fails on a written timing
check that the report does not name.

Removal on dfrtp_4 fails cleanly. At 122 ps slews, released 335.6146181 ps
after the clock Q rises to the supply, and 1e-8 ps later it stays at 3 mV, so
there is no offset where Q glitches and ends low. The peak rule on such a
glitch is therefore shown on a stand-in with dfrtp_4's ports
(tests/cases/constraints/glitch_flop.spice), which drives Q to the supply
through 20 ps while RESET_B is released but CLK delayed by 200 ps is not yet
high. Its Q ends low at every offset, so a final-value rule finds no removal
at all, while ours must give 200 - 20 ln(1/0.9) = 197.89 ps.
``removal_glitch.sh`` runs the case at 150 ps (Q peaks at 1.63 V and ends at
0 V).

The Verilog models carry a check for each timing check table in the library,
with a notifier that sets the state to X, at the table entries nearest
0.1 ns on both transitions (122 ps, 122 ps), in whole picoseconds: a setup
and hold pair as ``$setuphold``, a recovery and removal pair as ``$recrem``,
a half whose partner is left out as ``$setup``, ``$hold``, ``$recovery`` or
``$removal``, and a pulse width as ``$width``. With the tables of lib/tt
these are ``$width`` of both CLK levels and of RESET_B low, and
``$removal`` of RESET_B. Yosys refuses a
notifier argument and ``$width``, so the checks sit in an ``ifndef YOSYS`` block and
Yosys reads the delays alone. Icarus parses the checks but does not run
them, so no simulation here reaches the notifier.

Checks of the measurement code
------------------------------

A second simulation or a hand figure checks each kind of figure at one
point:

.. list-table::
   :header-rows: 1

   * - Figure
     - Check
     - Result
   * - pin capacitance
     - ``KnownCell.PinCapacitanceIsChargeOverSwing``: a 2 fF input capacitor
     - 2 fF within 1%
   * - rise and fall capacitance apart
     - ``KnownCell.RiseAndFallCapacitanceDifferByTheMillerCharge``: 2 fF to
       ground and 1 fF to a node that follows the rise at once and the fall
       400 ps late
     - 4 fF and 3 fF within 1%
   * - leakage
     - ``KnownCell.LeakageIsSupplyPowerPerState``: 1 Mohm across 1.8 V
     - 3.24 uW
   * - leakage of a junction
     - ``KnownCell.LeakageOfAReverseBiasedDiodeIsItsSaturationCurrent``: a
       10 fA diode reverse-biased across the supply
     - 18 fW within 10%
   * - own energy of an input
     - ``KnownCell.PinEnergyIsTheSupplyEnergyOfEachEdge``: 10 fF from VPWR
       to a node that follows the input
     - -32.4 fJ rising and 32.4 fJ falling within 1%
   * - every energy of dfrtp_4 together
     - ``tcl/cycle_energy.tcl``: two clock periods in one run (CLK rises and
       Q rises, CLK falls, D falls, CLK rises and Q falls, CLK falls, D
       rises) at the CLK to Q power entry nearest 0.1 ns and 0.01 pF, its
       supply energy less leakage and the load's C V^2 against the sum of
       the written Q rise and fall energies and the own energies of CLK
       (twice) and D
     - within 5% of the simulated energy

Timing checks are checked at the point nearest 0.1 ns on both transitions:

.. list-table::
   :header-rows: 1

   * - Figure
     - Check
     - Result
   * - each timing check table of dfrtp_4 in the library
     - ``tcl/second_bisection.tcl``: the written entry against a second
       bisection of 18 steps over the same bracket. Both keep the passing
       side, so they agree within the step of the 14-step bisection plus the
       18-step one and the six digits that ngspice echoes. A table missing
       from the library fails unless signoff/pending lists it as left out,
       and the check fails when no table is left to bisect.
     - within that bound (0.13 ps to 0.18 ps)
   * - the short step window of the push-out rule
     - ``DeckSettings.PushOutStepsOverTheWholeWindowGiveTheSameLimit``: D
       setup rise at CLK 35 ps and D 430 ps, and D hold fall at 430 ps and
       35 ps, with every step over the whole window instead
     - 164.188 ps and 53.352 ps both ways, within the 14-step bound
   * - the peak rule on a glitch
     - ``GlitchFlop.RemovalLimitIsWhereTheGlitchPassesATenthOfTheSupply``
     - 197.87 ps against 197.89 ps by hand
   * - the pass limits
     - ``Judge.*``: the decide lines of each rule in ngspice, with push-out
       of 9.9% and 10.1%, a peak of 0.09 and 0.11 of the supply, and a dip
       after the change to 0.91 and 0.89 of the supply
     - the first of each pair passes, the second fails

The cycle check runs in ``make sample`` on the sample and as the ctest
``cycle_energy_tt`` on lib/tt. On the sample it read 191.9 fJ written against
193.7 fJ simulated (-0.94%) at 122 ps and 15.8 fF. The 5% bound allows for
the side states: the written own energies are each the worst state, while
the cycle passes through one state each (CLK falls once with D and Q low,
25.4 fJ against the written 25.9 fJ).

Libraries and reports
=====================

The CI sample is its own library. ``make sample`` characterises clkbuf_8 and
dfrtp_4 at tt into build/sample/wuwiredelay_sample_tt.lib, with its report
beside it and the Verilog models in build/verilog. Sign-off's ``[[rebuilt]]``
entries hold it and the models to the committed lib/sample/ and verilog/.

A full library is made by ``make lib CORNER=tt`` and committed as
lib/tt/wuwiredelay_tt.lib with lib/tt/report.txt. At tt the same command
refreshes the committed sample and Verilog models from the same cached runs.
The report gives:

.. list-table::
   :header-rows: 1

   * - Line
     - Contents
   * - library, corner, cells
     - what was characterised
   * - command, commit
     - the make command and the commit it ran on, marked when the tree
       differed from it
   * - liberty_sha256
     - SHA-256 of the library file the report judges
   * - runs, cpu_s, wall_s
     - ngspice runs started (cached runs are not counted) and their time
   * - table
     - per table its grid, insertions, unseen points, worst and median
       unseen error and verdict
   * - insertion
     - each index value added by each refinement round of each arc (axis
       slew or load) and of each timing check (related or constrained)
   * - constraint
     - per timing check its rule, bisection steps, grid, insertions, points
       at the narrowest pulse, unseen points, worst and median unseen error
       and verdict
   * - deck
     - the name and cache key of every deck

``make libcheck`` (``tcl/check_library.tcl``) holds every committed full
library to its report without simulating. It fails when the library's
SHA-256 differs from the recorded one, when a written table has no passing
verdict, when a deck filled again from the recorded cells and insertions has
another key or is missing, or when a cell of lib/sample differs from its
entry in lib/tt. A library built by older decks, pass rules or options
therefore cannot stay committed. The cache key holds the filled deck, the
ngspice version and the contents of every included file. Paths below the
checkout enter it relative to the checkout, so a clone in another folder
gets the same keys. The GoogleTest cases ``CommittedLibrary.*`` damage a copy
of the committed files (a changed deck template, a gmin option added to the
deck, the library, a report line, a verdict, the sample) and each must fail.

Results at tt
=============

The tables below are from lib/tt/report.txt, made by ``make lib CORNER=tt``
on commit c8cd6ee with an empty cache on the eight-core development machine
(497 ngspice runs, 12,450 CPU s, 1594 s wall). The 457 decks of timing
checks, four bisections a deck, took 11,039 CPU s of it, from 16 s to 50 s a
deck. The other 40 decks are those of the previous build, and against the
library of commit e1bd438 every delay, transition, energy, capacitance and
leakage value is unchanged; only the timing checks moved.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - Table
     - Grid
     - Insertions (slew, load)
     - Unseen points
     - Worst (ps)
     - Worst / bound
     - Median (ps)
     - Median (%)
   * - clkbuf_8
     - A_X
     - cell_rise
     - 9 x 10
     - 2, 3
     - 288
     - 2.71
     - 0.38
     - 1.20
     - 0.46
   * - clkbuf_8
     - A_X
     - rise_transition
     - 9 x 10
     - 2, 3
     - 288
     - 0.70
     - 0.35
     - 0.16
     - 0.23
   * - clkbuf_8
     - A_X
     - cell_fall
     - 9 x 10
     - 2, 3
     - 288
     - 3.15
     - 0.12
     - 1.00
     - 0.33
   * - clkbuf_8
     - A_X
     - fall_transition
     - 9 x 10
     - 2, 3
     - 288
     - 0.96
     - 0.48
     - 0.18
     - 0.28
   * - dfrtp_4
     - CLK_Q
     - cell_rise
     - 7 x 7
     - 0, 0
     - 144
     - 9.04
     - 0.29
     - 2.25
     - 0.38
   * - dfrtp_4
     - CLK_Q
     - rise_transition
     - 7 x 7
     - 0, 0
     - 144
     - 1.92
     - 0.16
     - 0.27
     - 0.26
   * - dfrtp_4
     - CLK_Q
     - cell_fall
     - 7 x 7
     - 0, 0
     - 144
     - 12.00
     - 0.30
     - 4.10
     - 0.62
   * - dfrtp_4
     - CLK_Q
     - fall_transition
     - 7 x 7
     - 0, 0
     - 144
     - 1.26
     - 0.27
     - 0.65
     - 0.58
   * - dfrtp_4
     - RESET_B_Q
     - cell_fall
     - 10 x 10
     - 3, 3
     - 324
     - 4.96
     - 0.14
     - 1.09
     - 0.18
   * - dfrtp_4
     - RESET_B_Q
     - fall_transition
     - 10 x 10
     - 3, 3
     - 324
     - 1.12
     - 0.27
     - 0.57
     - 0.45

Every delay and transition table passed, so no arc is left out at tt. Against the library of
commit d10f86b every delay and transition is unchanged to the last written
digit. Leakage fell to 14 pW for clkbuf_8 and 23 pW for dfrtp_4 (46 pW and
78 pW at ngspice's default gmin), the rise and fall capacitances now differ
by up to 14% (CLK of dfrtp_4), and the CLK to Q and RESET_B to Q energies no
longer hold the own energy of the CLK or RESET_B edge.

The timing checks of dfrtp_4 in lib/tt/report.txt, each at its unseen
points against its own bisections (grid as related by constrained
transitions, insertions in the same order):

.. list-table::
   :header-rows: 1

   * - Pin
     - Check
     - Table
     - Grid
     - Insertions
     - Unseen points
     - Worst (ps)
     - Worst / bound
     - Median (ps)
     - Verdict
   * - D
     - setup_rising
     - rise_constraint
     - 7 x 7
     - 4, 4
     - 146
     - 4.47
     - 1.76
     - 1.37
     - miss, left out
   * - D
     - setup_rising
     - fall_constraint
     - 7 x 7
     - 4, 4
     - 146
     - 2.44
     - 1.22
     - 1.21
     - miss, left out
   * - D
     - hold_rising
     - rise_constraint
     - 7 x 7
     - 4, 4
     - 146
     - 3.63
     - 1.82
     - 1.05
     - miss, left out
   * - D
     - hold_rising
     - fall_constraint
     - 7 x 7
     - 4, 4
     - 146
     - 2.20
     - 1.10
     - 1.06
     - miss, left out
   * - RESET_B
     - recovery_rising
     - rise_constraint
     - 7 x 7
     - 4, 4
     - 146
     - 4.00
     - 2.00
     - 1.76
     - miss, left out
   * - RESET_B
     - removal_rising
     - rise_constraint
     - 5 x 5
     - 2, 2
     - 66
     - 7.89
     - 0.31
     - 3.90
     - pass
   * - CLK
     - min_pulse_width
     - rise_constraint (high)
     - 3
     - 0
     - 6
     - 2.41
     - 0.24
     - 1.24
     - pass
   * - CLK
     - min_pulse_width
     - fall_constraint (low)
     - 7
     - 4
     - 14
     - 4.58
     - 0.44
     - 0.00
     - pass
   * - RESET_B
     - min_pulse_width
     - fall_constraint (low)
     - 4
     - 1
     - 8
     - 10.63
     - 0.43
     - 3.18
     - pass

Five of the nine tables miss max(5%, 2 ps) after four insertions per index
and are left out of lib/tt and lib/sample, each listed in signoff/pending
with its worst error. Their misses are curvature within an interval, not
scatter: for D setup rise every related slew from 0.29 ns to 0.74 ns misses
by 3.7 ps to 4.7 ps at a constrained slew of 214 ps, in the interval from
122 ps to 429 ps, while the bisections along each grid line change
smoothly. A trial with up to six insertions per index (9 by 9 grids, 747
decks, 18,857 CPU s and 2380 s on eight cores) met the bound for D hold
rise (0.82) and D hold fall (0.71) but not for D setup rise (1.26), D setup
fall (1.23) or RESET_B recovery (1.01), and costs more than CI can carry.

The timing checks written in lib/tt, at 122 ps on both transitions and over
the whole table:

.. list-table::
   :header-rows: 1

   * - Pin
     - Check
     - Table
     - At 122 ps (ps)
     - Least (ps)
     - Greatest (ps)
   * - RESET_B
     - removal_rising
     - rise_constraint
     - 335.7
     - 275.6
     - 899.4
   * - CLK
     - min_pulse_width
     - rise_constraint (high)
     - 206.7
     - 199.6
     - 2501.0
   * - CLK
     - min_pulse_width
     - fall_constraint (low)
     - 245.8
     - 194.5
     - 2501.0
   * - RESET_B
     - min_pulse_width
     - fall_constraint (low)
     - 417.9
     - 336.9
     - 2501.0

Sign-off's arcs check simulates one point of each timing check that the
library holds. In the run ``signoff run signoff/wuwiredelay.toml --only
liberty,arcs,reference,rebuilt,logic`` on the libraries of commit c8cd6ee it
passed all four (the removal and the three pulse widths): the cell worked
at the written value (with its own margin) and was disturbed 30% short of
it. It noted the setup and hold of D as arcs that the library leaves out.
Its reference check put the written constraints 4.78% from the kit's at the
median (figure ``kit_median_error_tt_constraints_pct``) and judges them no
further.

In the same run sign-off gave a kit median error of 3.62% for delays and
slews at tt (figure ``kit_median_error_tt_extracted_pct``, bound 10%), its
arcs check passed all 40 items, with leakage, capacitance and the rise plus
fall energy of every pin, and its rebuilt check all 3. Its leakage items read, for
example, 5.88 pW at a gmin of 1e-15 S for clkbuf_8 with A high, where the
library gives 5.85 pW.

Cost
====

The build of lib/tt above is also the cost of the CI sample, which runs the
same decks for the same two cells: 497 ngspice runs, 12,450 CPU s and
1594 s wall with eight workers on the eight-core development machine, of
which the 457 decks of timing checks took 11,039 CPU s. Each table's
refinement rounds run one after the other, but a round's points go out four
to a deck and the nine tables run side by side, so the eight workers stay
busy and the wall time is the CPU time over eight within 3%. On two cores
the same CPU time would take about 104 minutes for the sample alone; that
was not run. The nine decks of 3 by 3 grids of the previous build took
758 CPU s (commit 923d3a6). The sample stands in signoff/pending as
``wwd:budget:sample`` against the 15 minutes planned for it.

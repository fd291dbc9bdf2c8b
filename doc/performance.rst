==========================
Performance of the moments
==========================

The moments of a net come from one factorization of its MNA system and one
solve per order (src/moments/moments.cpp). We time that path on a generated
RC tree of 10,000 nodes, with both factors the code offers, and time one
reference run of the same net in ngspice. Two more trees of 40,000 and
160,000 nodes show how the time grows with the net.

Benchmark
=========

tests/bench/tree.tcl writes the tree as SPEF and as a SPICE subcircuit in
the format of tests/cases/nets. It draws from the 64-bit LCG of the nets
cases with a fixed seed, so every host gets the same net. Internal node k
hangs on a node drawn from 1 to k - 1, and each of the 50 sinks
(``*I ffN:CLK I *D sky130_fd_sc_hd__dfrtp_4``, no ``*L``) hangs on a drawn
internal node. The driver is ``drv:X`` of sky130_fd_sc_hd__clkbuf_8. Every
segment is 5 to 20 um of met3 at 0.157 ohm/um and 0.215 fF/um, with its
capacitance on its far node. The 10,000-node tree has 9,949 internal nodes,
9,999 resistors and 26,977 fF of wire.

tests/bench/moments_bench.cpp reads the SPEF and the pin capacitances of
lib/tt/wuwiredelay_tt.lib (CLK of dfrtp_4: 2.014 fF rise, 1.770 fF fall),
stamps the rise and fall systems, and times every step as the median of 21
repeats. The steps are:

.. list-table::
   :header-rows: 1

   * - Step
     - What is timed
   * - read SPEF
     - ``parasitics::readSpef``
   * - connectivity pass
     - ``parasitics::buildNets``
   * - stamp
     - ``sinkLoads`` and ``mna::stamp`` of one edge, or of both
   * - factor
     - construction of one ``moments::Expansion`` of G, SparseLU (COLAMD,
       whole MNA matrix) or LDL' (AMD, node block without the driver node)
   * - solves
     - the 17 solves of the moment recursion on a built factor, with the
       products by C
   * - mesh marking
     - ``moments::sinksOnMesh``
   * - moments
     - ``moments::compute`` to order 16 with the factor forced, one edge or
       the sum of both
   * - moments, one factor
     - one LDL' factor of G and ``moments::compute`` to order 16 of both
       edges with it

The benchmark then compares the Elmore delay of every sink from the two
factors, on both edges. It exits 1 when they differ by more than 1e-12
relative at any sink of any net. It also prints the worst difference of each
factor from a tree sum of resistance times downstream capacitance accumulated
in long double, as a reference for both.

For the reference run the benchmark fills the project's reference deck
(decks/ref/net.sp through ``spice::netReferenceRequest``) for the generated
tree.sp, with the same Liberty loads as the moments. The deck drives a rising
and a falling copy of the net from ideal sources in one ngspice run, at a
step (a 2 fs ramp) and at a Liberty slew of 300 ps (a 500 ps full-swing
ramp), and measures the delay and slew of every sink on both edges. The run
folder holds the deck and a .spiceinit with ``set num_threads=1``, as
``spice::Runner`` sets it up, but ngspice is started by the benchmark itself,
because the runner's cache would answer every run after the first. The deck
is run 3 times. The wall time and the CPU time of the ngspice process are
taken as medians, and each output is read with ``spice::parseOutput`` and
``spice::parseNetReference``, so a missing or failed figure stops the
benchmark.

Running
=======

::

    make bench-moments BENCH_CPUS=6,7 JOBS=2

builds ``moments_bench`` (CMake option ``WWD_BENCH``, not a ctest), writes the
trees into build/bench/n10000, n40000 and n160000, and writes
build/bench/moments.txt with the commit, the host and the load average.
BENCH_CPUS pins the timed runs with taskset, which is advised on a shared
host. BENCH_NODES and BENCH_REPEATS change the sweep and the repeat count.
The first tree of BENCH_NODES is the one run in ngspice. By hand:

::

    tclsh tests/bench/tree.tcl -nodes 10000 build/bench/n10000
    taskset -c 6,7 build/cmake/moments_bench -repeats 21 -ngspice build/bench/n10000/tree.spef

Host
====

The figures below come from commit 8c341f0 and
``make bench-moments CMAKE_DIR=build/benchcmake JOBS=4 BENCH_CPUS=6,7``, built
Release with -O2 by g++ 12.4 against Eigen 3.4.0, and from ngspice-45. The
host has 8 cores (``nproc``) of an "Intel(R) Xeon(R) Processor @ 2.60GHz" and
is a virtual machine shared with other jobs. Every timed run was pinned to
cores 6 and 7 with taskset, and no other job of ours ran during it. The
output is build/bench/moments.txt, which is not committed.

Results
=======

10,000-node tree, 10,001 unknowns, median, min and max of 21 repeats:

.. list-table::
   :header-rows: 1

   * - Step
     - Median ms
     - Min ms
     - Max ms
   * - read SPEF
     - 19.010
     - 18.109
     - 21.707
   * - connectivity pass
     - 15.235
     - 14.428
     - 16.472
   * - stamp, rise
     - 1.518
     - 1.431
     - 2.131
   * - stamp, both edges
     - 2.977
     - 2.598
     - 3.631
   * - factor SparseLU
     - 13.843
     - 9.706
     - 15.054
   * - factor LDL'
     - 2.673
     - 2.579
     - 3.036
   * - solves SparseLU
     - 3.784
     - 3.579
     - 4.427
   * - solves LDL'
     - 3.376
     - 3.292
     - 3.765
   * - mesh marking
     - 2.410
     - 2.306
     - 2.729
   * - moments SparseLU, rise
     - 17.673
     - 16.792
     - 19.641
   * - moments LDL', rise
     - 10.078
     - 9.602
     - 10.957
   * - moments SparseLU, both edges
     - 35.760
     - 33.906
     - 38.248
   * - moments LDL', both edges
     - 19.371
     - 18.748
     - 20.854

The Elmore delays of the rise edge run from 24.1 to 130.4 ps. LDL' and
SparseLU agree to 3.7e-13 relative at every sink, and against the tree sum
SparseLU is within 2.9e-13 and LDL' within 1.8e-13.

The reference run of the same net, median, min and max of 3 runs:

.. list-table::
   :header-rows: 1

   * - ngspice
     - Median ms
     - Min ms
     - Max ms
   * - wall
     - 37519.5
     - 35707.1
     - 43339.2
   * - CPU
     - 37512.3
     - 35699.7
     - 43333.4

The step runs to 7.6 ns with a largest step of 4.0 ps, and the 300 ps slew
to 8.2 ns with 5.7 ps. The 50% delays of the rising step run from 1.6 to
99.7 ps. Ratios of the medians, ngspice wall time over the moments to order
16 of both edges, since one reference run covers both:

.. list-table::
   :header-rows: 1

   * - Moments side
     - Ratio
   * - LDL' moments
     - 1937
   * - SparseLU moments
     - 1049
   * - read SPEF, connectivity pass, stamp and LDL' moments
     - 663

The figure to carry is the order of these ratios, about a thousand. The
moments medians of the same steps moved by up to half between runs on this
shared host, and the ngspice runs spread by a fifth within this one.

Earlier runs of this benchmark, at e0e5407, used a deck whose stop time came
from total R times total C. On this tree that bound is 533 ns against a
largest Elmore delay of 130 ps, so both slews ran to 3.33 us with steps of
up to 1.78 ns, and ngspice took 46 to 60 s. The deck now takes the widest
path resistance from the driver instead (doc/nets.rst), which gives the
stop times above and smaller steps.

One run at 92d7f1f stopped with error 1193: the ngspice log ended inside the
second transient, with one value of ``slew`` printed where two were
expected, while ngspice had exited 0. The same deck ran to its end by hand
and in every other run. The parse refused the output, so the run gave no
figure.

Notes on the 10,000-node figures:

- LDL' factors G about 5 times faster than SparseLU, and its moments of one
  edge take a little over half the time.
- The moments of both edges cost twice one edge, because each edge is
  computed on its own and G is factored again for each, although G does not
  depend on the sink loads. Later commits time both edges on one factor as
  well (One factor for both edges, below).

Growth with nodes
=================

Median microseconds per 1,000 nodes, from the same run:

.. list-table::
   :header-rows: 1

   * - Step
     - 10,000
     - 40,000
     - 160,000
   * - read SPEF
     - 1901.0
     - 1409.7
     - 1445.1
   * - factor SparseLU
     - 1384.3
     - 1298.1
     - 1723.2
   * - factor LDL'
     - 267.3
     - 298.2
     - 363.4
   * - moments SparseLU, both edges
     - 3576.0
     - 4678.2
     - 7043.7
   * - moments LDL', both edges
     - 1937.1
     - 2498.9
     - 4256.9

At 160,000 nodes the factor takes 276 ms with SparseLU and 58 ms with LDL',
and the moments of both edges 1127 ms and 681 ms. Over 16 times the nodes,
the LDL' factor grows 22 times and the moments of both edges 31 to 35 times.
Mesh marking (2.4 ms, 16.6 ms and 154 ms) and the connectivity pass
(15.2 ms, 65.0 ms and 467 ms) are the steps furthest from linear.

Elmore agreement of the larger trees
====================================

On the 40,000 and 160,000-node trees the two factors do not agree to
1e-12, so ``moments_bench`` and ``make bench-moments`` exit 1 on the default
sweep. The limit was not changed.

.. list-table::
   :header-rows: 1

   * - Nodes
     - LDL' against SparseLU
     - SparseLU against tree sum
     - LDL' against tree sum
   * - 10,000
     - 3.7e-13
     - 2.9e-13
     - 1.8e-13
   * - 40,000
     - 1.2e-12
     - 7.5e-13
     - 5.9e-13
   * - 160,000
     - 4.9e-12
     - 2.8e-12
     - 2.3e-12

Both factors move away from the long double tree sum by similar amounts that
grow with the node count, so the disagreement is the rounding of each solve
over more nodes and not one factor going wrong. The figures were the same in
every run of the benchmark at e0e5407 and at 8c341f0, and in the run at
5291e28 below.

One factor for both edges
=========================

The G of the rise and fall systems is the same matrix, so
``moments::compute`` can take one factor of it for both edges ("Factorization"
in Moments and Elmore). From 5291e28 on the benchmark times that path as
``moments LDL', one factor``. One run of ``make bench-moments
CMAKE_DIR=build/bench BENCH_CPUS=6,7 JOBS=3`` at 5291e28 gave the medians
below. The host was loaded more heavily than in the run of the results
above (one-minute load average 11.16 at the start), so every step took
longer and ngspice took 116 s where it took 38 s. Only the rows of this one
run are set against each other here.

.. list-table::
   :header-rows: 1

   * - Nodes
     - Factor LDL' ms
     - Moments LDL', both edges, ms
     - Moments LDL', one factor, ms
   * - 10,000
     - 7.0
     - 34.0
     - 28.1
   * - 40,000
     - 31.0
     - 153.9
     - 126.6
   * - 160,000
     - 213.2
     - 904.9
     - 806.1

The one factor saves 5.9 ms and 27.3 ms on the two smaller trees, close to
the time of one factor there, and 98.8 ms at 160,000 nodes, where one factor
took 213 ms. The Elmore delays of LDL' and SparseLU differed by 3.7e-13,
1.2e-12 and 4.9e-12 relative, so the run exited 1 on the two larger trees as
before, and the recipe stopped before it wrote the closing load average.

Not timed
=========

- OpenSTA's arnoldi reduction, which is the comparison of the AWE issue and
  is not part of this benchmark.
- The AWE or pi-model reduction and any delay calculation after the moments.
- Reading the Liberty file.
- The nets of 40,000 and 160,000 nodes in ngspice.
- ngspice with KLU or with more than one thread.

The delays of the reference run are not compared with the moments here.

AWE against OpenSTA's arnoldi calculator
========================================

The budgets of the architecture ("Budgets" in wuwiredelay architecture) ask
that the reduction of a 10,000-node net at order 8 take no more time than OpenSTA's arnoldi calculator on the same SPEF net,
measured side by side in one run. ``make bench-awe`` runs both on the
10,000-node tree of the moments benchmark above. Each side runs as a whole
process that reads the net, then computes the delay and slew of every sink
for both edges with nothing kept from an earlier call, and prints its own
times. The runner starts 11 processes of each kind, taking turns, and
compares the medians.

OpenSTA's arnoldi is a tree Lanczos of at most order 5 with no LU, while AWE
factors the MNA system and fits orders 1 to 8, so the OpenSTA time is a peer
figure and not a like-for-like one. The delays of the two sides are not
compared here.

What each side times
--------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - What is timed
   * - OpenSTA read_spef
     - ``read_spef`` of tree.spef, after the netlist is linked and its
       timing graph is built
   * - OpenSTA first report_dcalc
     - the first ``report_dcalc -from drv/A -to drv/X`` after read_spef, the
       figure the architecture names
   * - OpenSTA find_delays alone
     - ``sta::find_delays`` after read_spef, in processes of its own
   * - AWE readSpef
     - ``parasitics::readSpef``
   * - AWE buildNets
     - ``parasitics::buildNets``
   * - AWE from the built net
     - ``sinkLoads`` and ``mna::stamp`` of both edges, one LDL' factor of G,
       ``moments::compute`` to order 15 on each edge with that factor,
       ``awe::fitNet`` on each edge, and ``awe::candidates`` for every sink
       on each edge, each step over both edges before the next

The OpenSTA side is tests/bench/sta_arnoldi.tcl, run as ``sta -no_init
-no_splash -threads 1 -exit``. Its netlist is written by the runner from the
``*CONN`` section of the SPEF: ``drv`` (sky130_fd_sc_hd__clkbuf_8) with A on
the port clk_in, and the 50 dfrtp_4 flops with D and RESET_B on top-level
inputs and Q open. OpenSTA takes the cells from the kit's
sky130_fd_sc_hd__tt_025C_1v80 Liberty, and ``set_delay_calculator arnoldi``
is set before the SPEF is read. Every time is taken with ``clock
microseconds`` inside the script, and any warning or error of OpenSTA fails
the run.

In OpenSTA 3.1.0 the first ``report_dcalc`` from the driver's input to its
output runs the delay calculation of the whole design before it reports.
That calculation reduces the net and gives every load its wire delay and
slew on both edges, at the min and the max analysis point of the default
corner. The report then computes the two arcs of the driver once more.
``report_dcalc`` from drv/X to a sink reports a wire edge, which prints
nothing and starts no delay calculation, so it cannot stand for the
figure. After the timed call every process prints the wire delay and slew of
each load at max on both edges, read from OpenSTA's timing graph, and the
runner requires four positive figures for each of the 50 sinks.

OpenSTA's report for the arnoldi calculator prints the driver's lumped
table and does not name the calculator. The runner therefore makes one
untimed run with ``sta::set_debug arnoldi 1`` and requires at least two
reductions of drv/X over every node of the net, each of order 1 to 5, and
the arnoldi delay calculation at two different total capacitances, those of
the rise and the fall pin loads. A first report_dcalc holds 6 reductions of
order 5 (4 in the delay calculation and 2 in the report) and 4 arnoldi delay
calculations.

The AWE side is tests/bench/awe_bench.cpp. It reads the pin capacitances
and thresholds of lib/tt/wuwiredelay_tt.lib before any timing. The rise and
fall systems differ in C only, so one LDL' factor of G serves the moments of
both edges ("Factorization" in Moments and Elmore); that factor is timed with
the moments. ``awe::fitNet`` fits
orders 1 to 8 at every sink, each with its condition and outcome.
``awe::candidates`` then measures the step and a 300 ps Liberty slew (a
500 ps full-swing ramp) for every admissible order below the first
ill-conditioned one. The product chooses one of those orders against its
ngspice reference, which is not timed here, so the timed work covers order
selection and gives the delay and slew of every candidate order at two
driver ramps. That is more than one delay and slew per sink and edge, which
is what OpenSTA computes. A sink without a timed order fails the run.

We take the built net, after ``buildNets``, as the net already read on the
AWE side, because OpenSTA's read_spef also builds its parasitic network with
its node connections. The ratio with ``buildNets`` counted on the AWE side
is given as well.

Running
-------

::

    make bench-awe CMAKE_DIR=build/bench BENCH_CPUS=6,7 JOBS=2

builds ``awe_bench``, which every build makes, and runs the runner's cases in
tests/bench/side_by_side_cases.tcl, which are also the ctest
``awe_side_by_side_cases``. The same runs time PRIMA (next section). The timed runs are not a test. It then writes the
tree into build/bench/n10000 and runs tests/bench/side_by_side.tcl, which
prints one progress line per process on stderr and writes
build/bench/awe.txt with the commit, the host and the load average.
AWE_RUNS sets the number of processes of each kind (11). BENCH_CPUS pins
every timed process with taskset. The runner exits 1 when a tool, file or
figure is missing, when any run fails or prints a line it does not read, or
when the AWE or PRIMA notes of one run differ from the first's.

Results
-------

The figures below come from ``make bench-awe CMAKE_DIR=build/bench
BENCH_CPUS=6,7 JOBS=3`` at commit 5291e28, built Release with -O2 by g++ 12.4
against Eigen 3.4.0, beside OpenSTA 3.1.0. The host has 8 cores (``nproc``)
of an "Intel(R) Xeon(R) Processor @ 2.00GHz" and is a virtual machine shared
with other jobs. Every timed process was pinned to cores 6 and 7 with
taskset, while other jobs ran on the remaining cores. The one-minute load
average was 4.07 at the start and 4.86 at the end. The output is
build/bench/awe.txt, which is not committed.

Median, min and max of 11 processes of each kind:

.. list-table::
   :header-rows: 1

   * - Figure
     - Median ms
     - Min ms
     - Max ms
   * - OpenSTA read_spef
     - 92.381
     - 83.728
     - 130.940
   * - OpenSTA first report_dcalc
     - 72.806
     - 65.434
     - 119.040
   * - OpenSTA find_delays alone
     - 46.868
     - 44.446
     - 105.100
   * - AWE readSpef
     - 46.455
     - 40.790
     - 95.333
   * - AWE buildNets
     - 35.905
     - 32.562
     - 59.273
   * - AWE stamps, both edges
     - 8.535
     - 7.914
     - 24.280
   * - AWE one factor, moments to order 15, both edges
     - 25.930
     - 23.222
     - 67.246
   * - AWE fitNet, both edges
     - 22.853
     - 19.226
     - 27.795
   * - AWE candidates, both edges
     - 31.662
     - 27.478
     - 49.340
   * - AWE from the built net
     - 89.716
     - 78.123
     - 156.381

Ratios of the medians:

.. list-table::
   :header-rows: 1

   * - Ratio
     - Value
   * - AWE from the built net over OpenSTA's first report_dcalc
     - 1.232
   * - AWE with buildNets over OpenSTA's first report_dcalc
     - 1.725
   * - AWE from the built net over OpenSTA's find_delays alone
     - 1.914
   * - AWE readSpef over OpenSTA read_spef
     - 0.503
   * - AWE readSpef and buildNets over OpenSTA read_spef
     - 0.892

The compared ratio, AWE from the built net over OpenSTA's first
report_dcalc, is 1.23, so AWE at order 8 takes more than OpenSTA's time on
this net and the requirement is not met. It stands as a budget row of the
sign-off pending list. An earlier run of the same command at 5291e28, at a
load average of 9.33 at the start and 9.32 at the end, gave 1.41 (98.1 ms
against 69.4 ms).

The first runs of the benchmark, at 6de84ee, gave 3.71 (and 4.17 and 3.72
in two more runs), and later runs gave 1.88 at 0af3e1f, 1.66 at 25a5fb2 and
1.38 at 7e37781 (93.4 ms against 67.7 ms). Between them:

- the response code takes each mode's constants once per ramp, evaluates
  real poles in real arithmetic, and samples fewer points (16 a decade from
  a hundredth of the fastest time constant where it took 64 from a
  thousandth, 64 uniform points where it took 256);
- the fit takes the Hankel condition from the eigenvalues of the symmetric
  scaled matrix instead of a singular value decomposition, and works in
  matrices of at most eight square, which allocate nothing;
- the moments read the driver row down column 0 of the symmetric node block
  instead of one binary search per column, and mark the mesh sinks from
  compressed neighbour rows instead of a std::set per node (10 ms down to
  under 1 ms a call on this tree);
- one factor of G serves both edges, from 5291e28 on.

The candidates fell from 148 to 32 ms, the fits from 28 to 23 ms and the
moments from 51 to 26 ms. Of the fit's instructions about 90% are the
eigenvalues of the companion matrices (callgrind of one edge). Between
7e37781 and 5291e28 the moments fell from 31.2 to 25.9 ms with the one
factor. The rest of the change in the ratio, from 1.38 to 1.23, is the
spread between runs, because OpenSTA's median moved from 67.7 to 72.8 ms
and the run at the higher load gave 1.41.

Notes on these figures:

- The speed of the host moves by up to a factor of two during a run, and
  the kinds of process slow and speed up together, so the min and max of
  each figure are far apart while the ratio of the medians stays closer.
- On each edge 191 candidate orders are timed at the step and at the ramp,
  764 calls of ``delay::measure`` in all. Each call brackets every crossing
  on a sample grid of the response and then bisects it 60 times. No
  candidate was refused, and the highest timed order of every sink is 3 or
  4.
- The 800 fits of ``awe::fitNet`` (8 orders, 50 sinks, 2 edges) take 23 ms.
- OpenSTA's first report_dcalc takes about 26 ms more than find_delays
  alone. Both are medians of separate processes, and we read the difference
  as the report with its two further reductions of the net.

Not timed on either side: reading the Liberty files, reading and linking
the netlist, OpenSTA's timing graph, the ngspice reference and
``awe::choose`` of order selection, and the runner's confirming OpenSTA run.

PRIMA against OpenSTA's arnoldi calculator
==========================================

PRIMA at q = 8 is held to the same budget as AWE, and ``make bench-awe``
times it in the same runs. The PRIMA process is ``awe_bench -method
prima``. It takes its turn after the AWE process of each round, so the four
kinds of process alternate. Like the AWE side it reads the Liberty and the
net first, and then times the path from the built net to the delay and slew
of every sink on both edges, each step over both edges before the next:

.. list-table::
   :header-rows: 1

   * - Figure
     - What is timed
   * - PRIMA stamps, both edges
     - ``sinkLoads`` and ``mna::stamp`` of each edge
   * - PRIMA one factor, moments to order 7, both edges
     - one LDL' factor of G, and ``moments::compute`` to order 7 on each
       edge with that factor; order 7 is the highest the moment figure of
       q = 8 compares, and the moments also give the time scale
   * - PRIMA reduce at q = 8, both edges
     - ``prima::reduce`` on each edge with the same factor: the Krylov
       space, the basis, the congruence, the passivity figure, poles and
       residues, and the moment figure of every order from 1 to 8
   * - PRIMA candidates and choice, both edges
     - ``prima::candidates`` at the step and at the 300 ps Liberty slew (a
       500 ps full-swing ramp) for every order, and ``prima::choose``, on
       each edge
   * - PRIMA from the built net
     - the four steps above as one span

The process prints the step delay and slew of the chosen order for every
sink on both edges, and one note per edge with the factor (shared or own),
the orders reached, the passive and refused orders, the chosen order and
the moment figure at it. An edge without a chosen order, or a figure that is
not a positive number, fails the process. The runner reads the PRIMA times
under their own names (``reduce_us`` and ``prima_us`` where AWE prints
``fit_us`` and ``awe_us``) and fails the run when a PRIMA process exits
non-zero, prints a line it does not read, lacks a time, or prints notes that
differ from its first run's. The cases of side_by_side_cases.tcl hold each
of these with a wrapper that runs the real awe_bench for AWE.

Results
-------

From the run at 5291e28 of the AWE results above, median, min and max of 11
processes of each kind:

.. list-table::
   :header-rows: 1

   * - Figure
     - Median ms
     - Min ms
     - Max ms
   * - OpenSTA first report_dcalc
     - 72.806
     - 65.434
     - 119.040
   * - OpenSTA find_delays alone
     - 46.868
     - 44.446
     - 105.100
   * - PRIMA buildNets
     - 36.192
     - 33.842
     - 66.476
   * - PRIMA stamps, both edges
     - 9.028
     - 7.915
     - 20.473
   * - PRIMA one factor, moments to order 7, both edges
     - 19.925
     - 17.325
     - 40.059
   * - PRIMA reduce at q = 8, both edges
     - 54.539
     - 47.573
     - 94.474
   * - PRIMA candidates and choice, both edges
     - 93.561
     - 79.448
     - 146.952
   * - PRIMA from the built net
     - 190.113
     - 152.922
     - 287.315

Ratios of the medians:

.. list-table::
   :header-rows: 1

   * - Ratio
     - Value
   * - PRIMA from the built net over OpenSTA's first report_dcalc
     - 2.611
   * - PRIMA with buildNets over OpenSTA's first report_dcalc
     - 3.108
   * - PRIMA from the built net over OpenSTA's find_delays alone
     - 4.056
   * - PRIMA from the built net over AWE from the built net
     - 2.119

The compared ratio, PRIMA from the built net over OpenSTA's first
report_dcalc, is 2.61, so PRIMA at order 8 takes more than OpenSTA's time on
this net and the requirement is not met. The earlier run at the higher load
gave 2.71 (187.9 ms against 69.4 ms).

Both edges reached order 8, every order was passive and none was refused.
Order 6 was chosen on both edges, by the convergence rule, with a moment
figure of 4.6e-13 on the rise edge and 4.5e-13 on the fall edge.

Where the time goes
-------------------

One ``awe_bench -method prima`` process under callgrind, built with
``-O2 -g`` (``cmake -S . -B build/prof -G Ninja
-DCMAKE_BUILD_TYPE=RelWithDebInfo -DCMAKE_CXX_FLAGS_RELWITHDEBINFO="-O2
-g"``) at 5291e28 and run as ``valgrind --tool=callgrind
build/prof/awe_bench -method prima build/bench/n10000/tree.spef``, executes
619 million instructions:

.. list-table::
   :header-rows: 1

   * - Part
     - Instructions, millions
     - Share
   * - ``prima::candidates``, both edges
     - 256.5
     - 41.4%
   * - ``prima::reduce``, both edges
     - 113.2
     - 18.3%
   * - ``parasitics::readSpef``
     - 99.9
     - 16.1%
   * - ``parasitics::buildNets``
     - 67.0
     - 10.8%
   * - ``moments::compute``, both edges
     - 34.9
     - 5.6%
   * - the shared LDL' factor
     - 19.6
     - 3.2%

Almost all of the candidates is ``delay::measure``, 1,600 calls (8 orders,
50 sinks, two ramps, two edges), whose cost grows with the number of poles
of the order. Within ``prima::reduce``, ``absoluteCongruence`` (the bounds
of the passivity tolerance, 29%) and ``arnoldi`` (29%) lead, then the
congruence (13%) and the basis (9%). The work per order after the
congruence (passivity, poles and residues, reduced moments and the moment
check) is 4.5% of the reduction.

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

The benchmark then compares the Elmore delay of every sink from the two
factors, on both edges. It exits 1 when they differ by more than 1e-12
relative at any sink of any net. It also prints the worst difference of each
factor from a tree sum of resistance times downstream capacitance accumulated
in long double, as a reference for both.

For the reference run, tests/bench/step.sp and tests/bench/ramp.sp include
the generated tree.sp, put 2 fF on every sink and drive ``drv`` from an ideal
source with a 1 ps step or a 300 ps ramp, rising only. Each runs a
transient of 2 ns at 1 ps steps with ``set num_threads=1``, saves the driver
and the sinks only, and measures the 50% delay of every sink. ngspice uses its
default solver (Sparse 1.3). Each deck is run 3 times, and the wall time of
the process and the transient analysis time that ngspice reports are taken
as medians. A run fails on any error, warning or failed measurement and on a
missing delay.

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
    taskset -c 6,7 build/cmake/moments_bench -repeats 21 \
      -ngspice tests/bench/step.sp -ngspice tests/bench/ramp.sp build/bench/n10000/tree.spef

Host
====

The figures below come from commit 6b292fa and
``make bench-moments CMAKE_DIR=build/h3 JOBS=2 BENCH_CPUS=6,7``, built Release
with -O2 by g++
12.4 against Eigen 3.4.0, and from ngspice-45. The host has 8 cores
(``nproc``) of an "Intel(R) Xeon(R) Processor @ 2.60GHz" and is a virtual
machine shared with other jobs. Every timed run was pinned to cores 6 and 7
with taskset. A sampler of /proc/stat and ps once a second found compiler
processes of other jobs on cores 6 and 7 in 14 of the 122 seconds of the run
below.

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
     - 12.710
     - 12.307
     - 24.628
   * - connectivity pass
     - 12.844
     - 12.368
     - 14.415
   * - stamp, rise
     - 1.145
     - 1.084
     - 1.546
   * - stamp, both edges
     - 2.327
     - 2.198
     - 2.761
   * - factor SparseLU
     - 11.162
     - 10.750
     - 13.060
   * - factor LDL'
     - 2.669
     - 2.600
     - 3.316
   * - solves SparseLU
     - 7.583
     - 4.327
     - 7.962
   * - solves LDL'
     - 4.695
     - 3.426
     - 6.994
   * - mesh marking
     - 2.391
     - 2.318
     - 2.717
   * - moments SparseLU, rise
     - 18.886
     - 18.348
     - 27.952
   * - moments LDL', rise
     - 10.253
     - 9.989
     - 15.472
   * - moments SparseLU, both edges
     - 39.085
     - 36.858
     - 51.513
   * - moments LDL', both edges
     - 20.151
     - 19.501
     - 29.715

The Elmore delays of the rise edge run from 24.1 to 130.4 ps. LDL' and
SparseLU agree to 3.7e-13 relative at every sink, and against the tree sum
SparseLU is within 2.9e-13 and LDL' within 1.8e-13.

ngspice on the same net, median, min and max of 3 runs, 2,012 time points
for the step and 2,011 for the ramp:

.. list-table::
   :header-rows: 1

   * - Deck
     - Wall median ms
     - Min
     - Max
     - Transient median ms
     - Min
     - Max
   * - step.sp
     - 5723.1
     - 5260.4
     - 5873.4
     - 5591.2
     - 5128.8
     - 5724.9
   * - ramp.sp
     - 5556.7
     - 5413.3
     - 5800.3
     - 5424.0
     - 5266.2
     - 5655.4

Ratios of the medians, ngspice over the moments to order 16 of the rise
edge. The last column sets the whole ngspice process against reading,
connectivity, stamping and LDL' moments of the rise edge together.

.. list-table::
   :header-rows: 1

   * - Deck
     - Wall / LDL'
     - Wall / SparseLU
     - Transient / LDL'
     - Transient / SparseLU
     - Wall / read to LDL' moments
   * - step.sp
     - 558
     - 303
     - 545
     - 296
     - 154.9
   * - ramp.sp
     - 542
     - 294
     - 529
     - 287
     - 150.4

The same target was run three times in a row at this commit. The run above
is the fastest. In the two others most steps of both programs were 1.3 to 1.8
times slower, while the spread within each run stayed small, so we read the
difference as the speed of the shared host rather than of the code. Over the three runs the 10,000-node medians were:

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
   * - factor LDL', ms
     - 2.669
     - 3.876
   * - factor SparseLU, ms
     - 11.162
     - 18.799
   * - moments LDL', rise, ms
     - 10.253
     - 15.908
   * - moments SparseLU, rise, ms
     - 18.886
     - 30.523
   * - ngspice step, wall ms
     - 5723.1
     - 7856.0
   * - ngspice ramp, wall ms
     - 5556.7
     - 8112.3
   * - step wall / LDL' moments
     - 465
     - 558
   * - ramp wall / LDL' moments
     - 461
     - 542

The ratios move less than the times because both programs slow down
together.

Notes on the 10,000-node figures:

- LDL' factors G about 4 times faster than SparseLU, and its moments of one
  edge take about half the time.
- Of the 10.3 ms of LDL' moments, the factor takes 2.7 ms, the 17 solves
  4.7 ms and the mesh marking 2.4 ms. The remaining 0.5 ms covers the time
  scale, the scaled copy of C and the scaling back of the moments.
- The moments of both edges cost twice one edge, because each edge is
  computed on its own and G is factored again for each.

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
     - 1271.0
     - 1484.4
     - 1464.9
   * - factor SparseLU
     - 1116.2
     - 1362.4
     - 1496.0
   * - factor LDL'
     - 266.9
     - 304.4
     - 360.7
   * - moments SparseLU, both edges
     - 3908.5
     - 5164.7
     - 7148.3
   * - moments LDL', both edges
     - 2015.1
     - 2871.3
     - 4304.9

At 160,000 nodes the factor takes 239 ms with SparseLU and 58 ms with LDL',
and the moments of both edges 1144 ms and 689 ms. Reading and factoring grow
close to linearly, with 16 times the nodes costing 18 to 22 times the time.
The moments grow faster, 29 to 34 times over the same range. Mesh marking
is the step furthest from linear (2.4 ms, 18.7 ms and 134 ms per edge), and
the solves follow (4.7 ms, 17.4 ms and 114 ms for LDL').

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
all three runs.

Not timed
=========

- OpenSTA's arnoldi reduction, which is the comparison of the AWE issue and
  is not part of this benchmark.
- The AWE or pi-model reduction and any delay calculation after the moments.
- Reading the Liberty file.
- The fall edge and nets of 40,000 and 160,000 nodes in ngspice.
- ngspice with KLU or with more than one thread.

The ngspice decks load every sink with 2 fF, while the moments take the
Liberty pin capacitances. The run is a timing reference, and its delays are
not compared with the moments here.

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

The figures below come from commit e0e5407 and
``make bench-moments CMAKE_DIR=build/h3 JOBS=2 BENCH_CPUS=6,7``, built Release
with -O2 by g++ 12.4 against Eigen 3.4.0, and from ngspice-45. The host has 8
cores (``nproc``) of an "Intel(R) Xeon(R) Processor @ 2.60GHz" and is a
virtual machine shared with other jobs. Every timed run was pinned to cores 6
and 7 with taskset. A sampler of /proc/stat and ps once a second found no
process of another job on cores 6 and 7 in any of the 249 seconds of the run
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
     - 12.758
     - 12.210
     - 14.532
   * - connectivity pass
     - 12.193
     - 11.964
     - 12.695
   * - stamp, rise
     - 1.027
     - 1.011
     - 1.294
   * - stamp, both edges
     - 2.065
     - 2.016
     - 2.373
   * - factor SparseLU
     - 9.969
     - 9.680
     - 10.644
   * - factor LDL'
     - 2.554
     - 2.507
     - 2.853
   * - solves SparseLU
     - 3.648
     - 3.590
     - 4.276
   * - solves LDL'
     - 3.311
     - 3.266
     - 3.467
   * - mesh marking
     - 2.216
     - 2.188
     - 2.436
   * - moments SparseLU, rise
     - 17.415
     - 16.493
     - 18.608
   * - moments LDL', rise
     - 9.758
     - 9.155
     - 10.654
   * - moments SparseLU, both edges
     - 35.120
     - 33.325
     - 36.924
   * - moments LDL', both edges
     - 18.972
     - 18.210
     - 20.363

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
     - 59835.3
     - 47885.3
     - 63733.7
   * - CPU
     - 59822.6
     - 47877.6
     - 63725.1

Both slews run to 3.33 us with a largest step of 1.78 ns. The deck bounds
every Elmore delay by total R times total C, which on this net is 533 ns
against a largest Elmore delay of 130 ps, and the stop time follows from
that bound. The 50% delays of the rising step run from 1.6 to 100.0 ps.

Ratios of the medians, ngspice wall time over the moments to order 16 of both
edges, since one reference run covers both:

.. list-table::
   :header-rows: 1

   * - Moments side
     - Ratio
   * - LDL' moments
     - 3154
   * - SparseLU moments
     - 1704
   * - read SPEF, connectivity pass, stamp and LDL' moments
     - 1301

The same target was run three times in a row at this commit. The run above
has the lowest moments figures. The medians of the three runs were:

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
   * - factor LDL', ms
     - 2.554
     - 2.800
   * - factor SparseLU, ms
     - 9.969
     - 11.905
   * - moments LDL', both edges, ms
     - 18.972
     - 29.253
   * - moments SparseLU, both edges, ms
     - 35.120
     - 56.747
   * - ngspice wall, ms
     - 45943.4
     - 59835.3
   * - ngspice over LDL' moments
     - 1571
     - 3154
   * - ngspice over SparseLU moments
     - 810
     - 1704
   * - ngspice over read to LDL' moments
     - 793
     - 1301

The low ratios come from one run in which the moments medians rose by half,
and in which other jobs ran on cores 6 and 7 for 18 of its 263 seconds. In
the run above, with cores 6 and 7 free, the three ngspice runs still spread
by a third. The ratios are therefore good to a factor of two on this host,
and the figure to carry is their order, about a thousand.

Notes on the 10,000-node figures:

- LDL' factors G about 4 times faster than SparseLU, and its moments of one
  edge take a little over half the time.
- Of the 9.8 ms of LDL' moments of one edge, the factor takes 2.6 ms, the 17
  solves 3.3 ms and the mesh marking 2.2 ms. The remaining 1.7 ms covers the
  time scale, the scaled copy of C and the scaling back of the moments.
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
     - 1275.8
     - 1409.3
     - 1379.8
   * - factor SparseLU
     - 996.9
     - 1188.9
     - 1516.2
   * - factor LDL'
     - 255.4
     - 283.0
     - 353.6
   * - moments SparseLU, both edges
     - 3512.0
     - 4298.7
     - 6447.7
   * - moments LDL', both edges
     - 1897.2
     - 2312.8
     - 3896.8

At 160,000 nodes the factor takes 243 ms with SparseLU and 57 ms with LDL',
and the moments of both edges 1032 ms and 623 ms. Over 16 times the nodes,
reading grows 17 times, the factors 22 to 24 times and the moments 29 to 33
times. Mesh marking is the step furthest from linear (2.2 ms, 13.7 ms and
125 ms per edge). The connectivity pass (12.2 ms, 63.8 ms and 413 ms) and
the LDL' solves (3.3 ms, 16.5 ms and 109 ms) follow.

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
- The nets of 40,000 and 160,000 nodes in ngspice.
- ngspice with KLU or with more than one thread.

The delays of the reference run are not compared with the moments here.

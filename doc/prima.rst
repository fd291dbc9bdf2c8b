=====
PRIMA
=====

PRIMA projects the MNA system of a net (doc/moments.rst) onto an orthonormal
basis V of a Krylov space by congruence, Gr = V'GV, Cr = V'CV, Br = V'B and
Lr = V'L, so the reduced model is passive by construction and matches the
first q moments of every sink. We reduce each net per edge, because the rise
and fall pin capacitances of the sinks differ, at orders 1 to 8, check each
order's passivity and moments, and choose one order per net and edge on the
step and one 300 ps ramp of the models alone. The code is src/prima.

Krylov space and basis
======================

The Arnoldi chain is the plain Krylov space K_q(A, r) with A = -G^-1 C and
r = G^-1 B, on the net's own factor of G from src/moments (LDL' where G is
symmetric, SparseLU otherwise). Time is scaled by tau, as for the moments,
which leaves the space unchanged. Each new vector is orthogonalised against
all earlier ones twice by modified Gram-Schmidt, because a single pass loses
orthogonality after a few vectors on long lines. A vector whose norm after
orthogonalisation falls below 1e-12 of its norm before ends the chain, and
the order reached is reported. A net with one internal node reaches order 3
whatever is asked, because its Krylov space then spans all three unknowns.

V is the orthonormal basis of [e_d, e_i, K_q]: the driver node and the source
current come first as unit vectors, and each Krylov vector is orthogonalised
against them and the columns before it, again twice. A Krylov vector that adds
no direction to V (below 1e-12 of its norm) is left out of V, and the chain
goes on. Keeping e_d and e_i whole keeps the driver pin capacitance exact
and every Krylov vector in V. Orthogonalising the chain itself against e_d
and e_i would drop A e_d, and a net with a floating capacitor at the driver
node (same-net coupling from the driver, or an island star-meshed onto it)
would lose its first moment.

A G-singular net (a resistive island hung by capacitors) takes its Krylov
space about s0, on the factor of G + s0 C, and its DC solution, solved with
the charge-balanced G, joins V ahead of the Krylov columns. The reduced
model then keeps a DC gain of exactly 1.

V of order q is the leading columns of V of the highest order, so each order
is a leading block of one reduction.

Congruence
==========

Rounding in V'GV grows with the largest conductance of the net, and the
symmetric part of the result need not be semidefinite. We therefore form the
symmetric part of Gr as the Gram matrix (A V)' diag(g) (A V) of the resistor
incidence A and conductances g, and Cr as (C^1/2 V)'(C^1/2 V) of the
capacitor branches (to ground, same-net coupling and sink loads), both
semidefinite by construction and exactly symmetric. The skew part of Gr
comes from the source entries of G, a b' - b a' with a and b the rows of V at
the driver node and the source current. The branches are listed by
``mna::incidence`` from the same net and loads as ``mna::stamp``, and a unit
test assembles them into G and C again.

Passivity
=========

The check takes the eigenvalues of (Gr + Gr')/2 and of (Cr + Cr')/2 of the
very Gr and Cr that the model is timed from, and never forms them again from
V, so a projection with U != V would show. The tolerance of each is q eps
times the 2-norm of ``|V|'|M||V|``, with M the symmetric part of G, diag(Gn, 0),
or C. The source entries of G cancel in its symmetric part, so they take no
part in the tolerance. The figure of an order is the worst of the negated
smallest eigenvalue of either matrix over its tolerance and the largest
asymmetry of Cr over the C tolerance. An order is passive when the figure is
at most 1. An order that is not passive is no candidate and is written to
no output, and the wires report lists it with its eigenvalues.

Poles, residues and the direct term
===================================

The reduced pencil (Gr, Cr) is singular, because the row of C for the source
current is zero. The poles therefore come from the internal pencil
(W'GW, W'CW), with W the columns of V after e_d and e_i and the driver
voltage as the input:

    H_k(s) = l_d(k) - l_W(k)' (W'GW + s W'CW)^-1 (W'G e_d + s W'C e_d)

where l_d and l_W are the rows of Lr. Where W'GW and W'CW are symmetric, as
the Gram forms make them, the generalized symmetric-definite eigensolver
gives the modes, and otherwise the eigenvectors of (W'CW)^-1 W'GW do. Each
mode gives a pole, a residue and a share of the direct term D, which src/delay
takes (doc/awe.rst, Response). D is the reduced model's own value at high
frequency. On driver_coupling (8 fF same-net coupling from the driver to node
15) the far sink has D = 0.246 at order 2 and 0.0068 at order 8, and at the
order that exhausts its Krylov space (31) it is 0 to 1e-17, as in the full
net.

Moments
=======

The moments of the reduced model come from the recursion on Gr and Cr (about
s0 on a G-singular net, with Gr + s0 Cr) and are held to those of the full
net for k below q. Per order k the figure is the largest error over the
sinks relative to the largest moment of that order over the sinks, because
a sink near the driver can have an m(q-1) far below the others, where two
double-precision solves of the same net already differ in their leading
digits. The relative error of each sink's own moment is printed beside it
and not gated. The admittance moments are compared from y1, since y0 is
zero. The figure of an order is the worst over k and the admittance, and
the wires bench gates the worst over every order of every net at 1e-9.

Order selection
===============

The candidates are the passive orders whose every sink could be timed. Each
is timed at the step and at the 300 ps ramp, and the lowest candidate whose
step and ramp delay and slew change by less than a quarter of the bound
max(5%, 2 ps) to the next candidate, at every sink, is chosen. The bound is
taken of the next candidate's value. Where no candidate meets the rule the
highest is taken and the net and edge count as unconverged. A net with no
passive order has no PRIMA model, and its sinks count as failed items of the
PRIMA delay and slew rows. No ngspice run takes part in the choice, and the
judging slews of the bench take no part either.

Results on the wires bench
==========================

The wires bench (doc/wires.rst) reduces every net of tests/cases/wires and
tests/cases/nets, 37 nets with 440 sinks, on both edges, and judges the
chosen order at the five judging slews against the ngspice run of the full
RC net. In the signoff run of 02b18aa (``signoff run
signoff/wuwiredelay.toml --only spec``), whose prima.tsv and awe.tsv the
clean-clone ``.ci/run`` of 88b7421 gave again line for line:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Bound
     - Run of 02b18aa
   * - prima_delay
     - delay items that miss max(5%, 2 ps) or have no model, of 4400
     - at most 0
     - 0; worst -0.461 ps (0.23 of its bound), f1 of nets/coupled_pair
   * - prima_slew
     - slew items that miss or have no model, of 4400
     - at most 0
     - 0; worst -0.232 ps (0.10 of its bound)
   * - prima_moments
     - worst normwise moment error over every order of every net and edge
     - at most 1e-9
     - 3.964e-11, island_link_1p1 rise at order 7
   * - prima_passivity
     - worst passivity figure over every order of every net and edge
     - at most 1
     - 0.2137, balanced_1 rise at order 2

Every net and edge converged, and every order of every net was passive. The
chosen orders run from 1 to 7 (424 of 880 sink edges at 6), and the order
reached was 8 except on the small nets of tests/cases/nets, whose Krylov
spaces end sooner (2 on lumped, 3 on the ladders and balanced_1, 6 on
port_tap, 7 on random_1, coupled_pair and floating_part). The worst per-sink moment error,
printed only, was 5.6e-4. Where AWE came within 0.98 of its bound (ff1 of
line_met1, limited to order 3 by its Hankel condition), PRIMA at order 5
was at 0.18. The tables at the end give every case and sink beside AWE.

On driver_coupling the rule chose order 2, whose direct term of 0.246 makes
the far sink jump with the driver, so its step response crosses a level more
than once and is timed at the last crossing (``report_prima`` marks it). Its
worst delay item is 0.233 ps, 0.12 of the bound.

Speed
=====

The wires bench factors each net's G once for the moments and the PRIMA of
both edges. On the 10,000-node tree of the benchmark, PRIMA at q = 8 from the
built net to the delay and slew of every sink on both edges, with order
selection, took 2.61 times OpenSTA's first arnoldi ``report_dcalc`` (190.1 ms
against 72.8 ms in the run of 5291e28, doc/performance.rst). The timing of
the candidate orders takes half of it. The budget of at most 1 is not met
and stands in signoff/pending.

Known misses
============

A sink 2 mohm off the driver (tests/unit/test_prima.cpp,
``PrimaMiss.StiffNearSinkMomentFigure``) misses the moment figure from order
3, at 1.03e-9 rising to 3.5e-9 at order 8. Orthogonal to e_d, the DC
direction of V jumps by 1 across the 500 S resistor, and its Gram entries
cancel against the e_d column in the reduced solve, which costs about 5e-10
of the scale of each order. The same tree with 10 ohm there gives its
moments back within the figure (``Prima.NearSinkMomentBelowTheScaleOfItsOrder``).
The case runs in ctest as an expected failure and stands in signoff/pending.
No net of the bench has such a resistor at the driver.

Tables
======

.. include:: prima_tables.rst

==================
Moments and Elmore
==================

Each net read from SPEF is stamped into its MNA form (doc/parasitics.rst) and
then factored once. The moments of every sink and of the driving-point
admittance come from that one factorization by the recursion

    x(0) = G^-1 B,  x(k+1) = -G^-1 C x(k),  m(k) = L' x(k),  y(k) = B' x(k)

which gives m(k) = (-1)^k L'(G^-1 C)^k G^-1 B. Elmore is -m(1) at every sink.
The recursion runs to order 16 by default, twice the highest AWE order, and
``report_moments -order N`` prints up to 64.

Factorization
=============

.. list-table::
   :header-rows: 1

   * - Net
     - About s = 0
     - About s0
   * - every node reaches the driver through resistors
     - LDL' (Eigen SimplicialLDLT, AMD) of the node block without the driver
       node
     - none
   * - a resistive island hangs on the net by capacitors (G singular)
     - SparseLU (Eigen SparseLU, COLAMD) of the charge-balanced G
     - LDL' of G + s0 C without the driver node

The stamped G is [Gn e; -e' 0], which is not symmetric as written. The
driver node is the source, so its voltage is known and the other rows of Gn
form a symmetric positive definite matrix. The LDL' path solves those rows
and then takes the source current from the driver row. SparseLU of the whole
MNA matrix is kept as an option (``moments::Options::factor``), and the two
give the same moments to a relative 1e-12 on a 40-sink tree at orders 0 to
16 (``Moments.LdltAndSparseLuAgreeOnATree``). The charge-balanced G of an
island net is not symmetric, so it always takes SparseLU, and asking for LDL'
there is error 2605. ``report_moments`` names the factor used.

The sink loads of the rise and fall edges enter C only, so the G of both
edges is the same matrix and one factor of it about s = 0 can serve both.
``moments::compute`` takes such a factor as an optional last argument. It
must have the net's unknown count (error 2607), the factor the call would
take (error 2608) and exactly the net's G without a shift (error 2609,
checked entry by entry). The moments are then those of a factor made in the
call, to 1e-15 relative on both edges of a tree and a mesh
(``Moments.SharedFactorGivesTheOwnMomentsOnBothEdges``). On a G-singular net
the factor is ignored, because the moments about s = 0 take the
charge-balanced G there, and ``NetMoments::sharedFactor`` tells which way a
call went. ``prima::reduce`` takes the same factor for its Krylov space.

Time is scaled by tau, the net's total resistance times its total
capacitance (ground, coupling counted once, and sink loads), before the
recursion, and the moments are returned in s^k. A net without resistance or
capacitance is not scaled. Scaling every resistor by 1000 scales m(k) by
1000^k to 1e-12 (``Moments.EveryResistorTimesThousandScalesMomentK``).

Nets with islands
=================

For an island net the moments about s = 0 come from the charge-balanced G,
and Elmore is reported for every sink as on any other net. The island
variants with 0.9 mohm links (merged into one node) and 1.1 mohm links (kept
as an island) give the same Elmore to 1e-9
(``Moments.IslandLinksEitherSideOfTheMergeGiveOneElmore``). The moments
about s0 are kept for AWE and PRIMA, with s0 the reciprocal of the largest
first moment of the nodes that reach the driver through resistors. Both
series are held to a dense solve of (G + sC) at two small s and at s0 -5% and
+5% to 1e-12 (``Moments.IslandBalancedMomentsAgainstDenseSolves``). An island
net whose driven part has no resistive delay has no s0 and is error 2606.

Sinks on a mesh
===============

A sink is marked as on a mesh when a resistor loop lies on a path from the
driver to it, because the tree sum of Elmore and its bound on the 50% delay do
not exist there. The mark comes from the bridges of the resistor graph: a
sink is on a mesh when any branch of its path from the driver is not a
bridge. Parallel resistors count as one branch, and a loop hung beside the
path leaves the sink a tree sink (``Moments.SinksOnAMeshAreMarked``,
``Moments.ParallelResistorsAreNoMesh``). On a mesh, -m(1) is still reported
as the Elmore delay and is held to a dense solve
(``Moments.MeshFirstMomentAgainstDenseSolve``).

Hand checks
===========

.. list-table::
   :header-rows: 1

   * - Case
     - Figure
     - Test
   * - 100 ohm, 20 fF, 200 ohm, 30 fF ladder
     - m(0) = 1, Elmore 5.0 and 11.0 ps, y1 = 50 fF, to 1e-12 with both
       factors
     - ``Moments.LadderByHand``
   * - random tree of 200 sinks
     - Elmore equal to the tree sum at every sink to 1e-12
     - ``Moments.RandomTreeElmoreEqualsTreeSum``
   * - every synthetic case
     - m(0) = 1 and m(1) < 0 at every sink, y1 > 0
     - ``Moments.SignsOnEveryCase``

The admittance is compared from y1 onward, because y0 is zero and a relative
test on it means nothing.

Commands
========

``report_elmore NET [-edge rise|fall]`` lists the Elmore delay of each sink
with its path (tree or mesh). ``report_moments NET [-edge rise|fall] [-order
N]`` prints the factor, the time scale and m(k) of each sink and y(k) of the
admittance, about 0 and, for an island net, about s0. The sink loads are the
Liberty pin capacitances of the edge when ``read_liberty`` was run, else the
``*L`` values of the SPEF. The golden log is tests/tcl/moments.ok.

report_awe
==========

``report_awe NET [-edge rise|fall] [-highest N] [-netlist FILE]`` fits AWE
orders 1 to N (8 by default) to every sink of a session net and prints the
whole fit (doc/awe.rst). The moments are
computed to order 15 with the sink loads of ``report_moments``, and a
G-singular net is fitted about s0 with its poles shifted back to s = 0,
which the heading says. For each sink the report gives:

- every order with every outcome that holds (an order can be ill-conditioned
  and unstable at once), the condition of the scaled Hankel matrix,
  the worst relative moment error and the DC gain of the model; a condition
  above 1e12 is shown as ``>1e12`` and a moment error below 1e-12 as
  ``<1e-12``, because their digits there are rounding and change with the
  order of the arithmetic
- the first ill-conditioned order and the candidate orders
- the poles in 1/s with their time constants in ps, and the residues in 1/s
  (real for a real pole)
- the step and 300 ps ramp delay and slew of every candidate order

The thresholds are read from the header of the kit Liberty of ``-kit`` and
``-corner``, as in ``check_wires``. The DC gain of an order fitted about s0
need not be 1, and the response code still times it against levels set for a
final value of 1.

Without ``-netlist`` no order is chosen, because order selection is defined
against ngspice, and the report says so once. With ``-netlist`` the net's
subcircuit is found by its ``* pins:`` line, and one ngspice run through the
reference runner and its cache gives the step and 300 ps ramp figures of
every sink. The report then shows those figures under the candidates with the
share of the bound of each candidate, and the chosen order. When a Liberty
was read its sink loads are added to the netlist, and otherwise none are,
because the netlist then holds the ``*L`` loads. A net whose sinks carry
``*L`` loads after ``read_liberty`` is therefore error 2155, since its
netlist would count the loads twice. A rejected ngspice run is error 2154.
The golden log is tests/tcl/awe.ok. It stops each net at an order whose
poles are not yet rounding (``-highest``), so that its digits hold from one
build to the next.

report_prima
============

``report_prima NET [-edge rise|fall] [-highest N] [-order N]`` reduces a
session net by PRIMA at orders 1 to N (8 by default, error 2157 above 8) and
prints every order with the figures that decide whether it may be used. The sink loads are those of ``report_moments``, the
moments are computed to order 8, and the thresholds are read from the kit
Liberty of ``-kit`` and ``-corner`` as in ``report_awe``. No ngspice run is
made, because PRIMA chooses its order by the convergence of its own timings.

The heading names the net, the origin of the sink loads, the factor that the
Krylov space is built on, and the time scale. A G-singular net gives s0 and
says that the DC solution joins the basis. The heading then gives the order
asked and the order reached, which is lower where the Krylov space ended
early (the ladder case ends at order 3), and the loss of orthogonality of V
as the largest entry of V'V - I.

Each order has the lines below.

.. list-table::
   :header-rows: 1

   * - Line
     - Meaning
   * - ``Order q, V of n columns``
     - n counts e_d, e_i, the DC solution of a G-singular net and the Krylov
       columns that added a direction; the line ends in ``passive`` or
       ``not passive``
   * - ``Eigenvalues of sym(Gr)``, ``Eigenvalues of Cr``
     - every eigenvalue in S, ascending (Cr holds C / tau)
   * - ``Tolerance``
     - q eps times the 2-norm of \|V\|'\|G + G'\|/2 \|V\| for Gr and of
       \|V\|'\|C / tau\|\|V\| for Cr, the largest entry of \|Cr - Cr'\|, and
       the worst ratio: -lambda_min over the tolerance for both matrices and
       the asymmetry over the tolerance of Cr. The order is passive when the
       ratio is at most 1.
   * - ``Moment error``
     - the normwise error of each moment m0 to m(q-1) over the sinks relative
       to the largest of that order (gated at 1e-9), the worst per-sink
       relative error, and the admittance error from y1 on
   * - ``Smallest eigenvalue of W'CW``
     - over its largest, which shows how near the internal pencil is to
       losing its pole form
   * - sink rows
     - the direct term D, the DC gain, and the step and 300 ps ramp delay and
       slew in ps, with a note where a level is crossed more than once
   * - ``No pole and residue form``, ``No timing``
     - the refusal of the pencil or of the response code, in place of the
       figures

The report ends with the order selection. Each order gives its worst change
of a step or ramp delay or slew to the next passive order, over the bound
max(5%, 2 ps) of that next order, or says that it was skipped as not passive
or not timed. The rule takes the lowest passive order whose change is below
0.25. Where none is, the highest passive order is taken and the report says
that it did not converge, and with no passive order the net has no PRIMA
model. With ``-order N`` the report says that order N is used as given and
not chosen, and it still names the order that the rule chooses. An N above
the order reached is error 2954, and ``-order 0`` is refused by the option
parser.

Some figures are rounding and their digits change with the order of the
arithmetic, so they are printed bounded:

- an eigenvalue whose magnitude is at most its tolerance is printed as
  ``<tol``. sym(Gr) has two such zeros on every net (the source current and
  the common node voltage), and Cr has one, or two where the driver node has
  no capacitance.
- a worst ratio below 0.5 is printed as ``<0.5``, because on a passive model
  it is the ratio of one of those zeros and takes either sign.
- moment errors, the loss of orthogonality, the W'CW ratio and \|D\| below
  1e-12 are printed as ``<1e-12``.

The golden log is tests/tcl/prima.ok, with the ladder, the same-net coupling
at the driver on both edges, the grid mesh and the island mesh. It stops the
island mesh at order 6 (``-highest``). From order 7 on, the last Krylov
columns of that net carry the rounding of the earlier ones, so its reduced
eigenvalues differ in the third digit between a gcc build and a clang build
with FMA, while the moments still match to 1e-12 and the timings agree.

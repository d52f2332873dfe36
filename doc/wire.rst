katrace wire solver datasheet
=============================

The wire solver computes the response of an RC tree to a voltage ramp from 0 to VDD
behind a driver resistor. It reports each node's waveform, its 50% delay from the
driven node and from the source, the Elmore delay, the second moment, the delay of
the gamma fit of "Estimation of Delay, Power, and Bandwidth for On-Chip VLSI Global
Interconnects" (section RC Delay Model Based on Gamma Distribution), and the energy
dissipated in each resistor over the event. It is held to ngspice on the same
netlists by an own check that signoff runs as a bench.

1. Trees
--------

A tree is read from a SPICE netlist of R elements and grounded C elements, the same
file that the check's ngspice deck includes, or from one ``*D_NET`` of a SPEF in the
units that its header gives. The driven node is given by name. In a SPEF it defaults
to the net's driver in ``*CONN`` (an output pin of an instance or an input port).
Coupling capacitance in a SPEF is taken to ground at the node of the net that is read.
Pin capacitance (``*L``) is not part of the tree.

The reader refuses the inputs below with an error that names the element or line.

.. list-table::
   :header-rows: 1

   * - Input
     - Refused as
   * - resistor that closes a loop (two in parallel included)
     - ``resistor R closes a loop between A and B``
   * - node with no path to the driven node
     - ``node N of resistor R has no path to the driven node``
   * - resistor of zero ohm or less
     - ``resistor R has 0 ohm``
   * - negative capacitor
     - ``capacitor C is negative``
   * - resistor to ground, capacitor between two nodes, any other element
     - named with its line
   * - SPEF ``*RES`` or ``*CAP`` naming a node that is neither a ``*CONN`` pin nor a node of the net
     - ``*RES N names X, which is neither a pin in *CONN nor a node of NET``
   * - SPEF header without ``*T_UNIT``, ``*C_UNIT`` or ``*R_UNIT``
     - ``the header gives no *C_UNIT``

2. Solution
-----------

The nodal matrices G and C are built with the driver resistor on the root's
diagonal, or, with no driver resistance, with the root fixed to the source and left
out. Nodes without capacitance (a SPEF pin that appears only in ``*RES``) are removed
by Kron reduction, which is exact because they hold no charge, and their voltages are
recovered as fixed blends of their neighbours'. The reduced pencil is made symmetric
by C^(1/2), and its eigenvectors are the tree's modes. Each mode's response to the
ramp is written in closed form, so the waveform at any time follows without a time
step. The 50% crossing of each node is found by Newton steps on the closed form,
started from the Elmore delay and kept inside a bracket, to 1e-12 of the bracket.

Trees of more than 2,000 nodes are solved by trapezoidal steps on sparse matrices:
400 steps over the ramp and 8,000 over 12 times the largest Elmore delay after it,
the first four after each corner of the input by backward Euler to damp the stiff
modes that the corner starts. Crossings are read between steps by linear
interpolation. On the test tree of ``tests/test_wire.py::test_steps_agree_with_modes``
(seven nodes, two without capacitance) the two methods agree within 0.02 ps for a
step, a ramp and a root with no driver resistance.

Each node has two delays. The delay from the root is the node's 50% crossing less the
root's: this is the wire delay, as OpenSTA reports it from a driver pin to a load pin.
The delay from the source is the node's crossing less the source's 50% point, half the
ramp. Behind a strong resistance the second is mostly the driver. For fa_1's COUT at
tt_025C_1v80 (9.7 kohm and a 913 ps slew, taken as the library's 20% to 80% time, so a
1,522 ps ramp) into 500 um of met1 (446 ohm and 86 fF in 50 segments) and 4.5 fF, the
solver gives 730 ps from the source, 709 ps of it at the driven node, and 21.1 ps from
the root, the wire's Elmore delay
(``tests/test_wire.py::test_heavy_driver_delay_is_mostly_the_driver``).

3. Moments and the gamma fit
----------------------------

The moments m1 and m2 of each node's transfer from the source are computed by a walk
down and up the tree, m(j+1) at a node being m(j+1) at its parent less the branch
resistance times the subtree's sum of C m(j). The Elmore delay is -m1. The walk
equals the matrix form -G^(-1) C m(j) to 1e-12
(``tests/test_wire.py::test_tree_walk_moments_equal_the_matrix_form``).

The document's equations lost their layout in the extracted text. They were read as
listed below.

.. list-table::
   :header-rows: 1

   * - Equation
     - Extracted text
     - Read as
   * - (8)
     - ``1mn−=λ``
     - mean n/lambda = -m1
   * - (9)
     - ``( )2 212 2mmn−−=λ``
     - variance n/lambda^2 = 2 m2 - m1^2
   * - (10)
     - ``221 21 221 1 2 2 mmmnand mmm −− = − =λ``
     - lambda = -m1/(2 m2 - m1^2) and n = m1^2/(2 m2 - m1^2)
   * - (11)
     - ``Mode=3*Median-2* Mean`` and the bracketed forms
     - with mode (n - 1)/lambda, median = (3n - 1)/(3 lambda) = (n/lambda)(1 - 1/(3n))
   * - (12)
     - ``32 34- %) (50Delay`` with ``m1`` and ``m2``
     - delay = -(4/3) m1 + (2/3) m2/m1, the same median written in the moments

For a ramp of time T the ramp's own mean T/2 and variance T^2/12 are added before the
fit, since the response is the impulse response convolved with the ramp's slope, and
the delay is the median less T/2. The fit works in ps. A negative mean or variance is
an error that names the node, because it means that the moments are wrong. Below
n = 1/3 the document's median is negative and the fit is reported invalid at that
node; ``test_fit_is_invalid_just_under_a_third_and_valid_just_over`` holds the limit at
n = 0.3332 and 0.3334.

The document's median is Pearson's approximation. Against
``scipy.stats.gamma(n, scale=1/lambda).median()`` it lies low by between 0.019/n and
0.033/n of 1/lambda for every n from 0.2 to 50, which
``test_document_median_against_scipy_within_the_bound_in_n`` checks at 25 shapes. The
gap is 0.0265/lambda at n = 1 (ln 2 against 2/3).

The fit is poor for ramps much slower than the tree. A slow ramp's slope convolved
with a short impulse response is nearly uniform, so Pearson's median falls below the
mean and the gamma delay goes negative. The 10 ps single RC under a 1 ns ramp gives
n = 3.12 and a gamma delay of -44.5 ps, where the solver gives 10.0 ps (``katrace wire
tests/cases/wire/single_rc.sp --input in --resistance 0 --ramp 1 --vdd 1.8``). The
command prints the fit for every node, and the path correlation is to take the
solver's delays, not the fit.

4. Energy
---------

On the ramp each node's voltage is the source voltage plus a constant and a sum of
decaying exponentials of the modes, and after the ramp it is VDD plus another such
sum. Across a resistor the source term cancels, so each resistor's energy, the driver's
included, is a quadratic form in the integrals of products of exponentials, in closed
form. The energy drawn from the source is the integral of the source voltage times the
charge that it delivers. The sum over the resistors equals the energy from the source
less C VDD^2/2 left in the capacitors to 1e-9 of the source's energy on the test trees
(``tests/test_wire.py::test_energy_of_every_resistor_adds_to_the_balance``). The stepped
method integrates the same powers by the trapezoidal rule.

The single RC by hand (1 kohm, 10 fF, 1.8 V, ``tests/test_wire.py``) is listed below.

.. list-table::
   :header-rows: 1

   * - Case
     - Hand value
     - Solver
   * - step, 50% delay
     - ln 2 RC = 6.931 ps
     - 6.931 ps
   * - ramp of T = RC, 50% crossing
     - RC ln(2 (RC/T)(e^(T/RC) - 1)) = 12.345 ps
     - 12.345 ps
   * - step, energy in R
     - C VDD^2/2 = 16.2 fJ
     - 16.2 fJ
   * - ramp of 100 RC, energy in R
     - C VDD^2 (RC/T)(1 - (RC/T)(1 - e^(-T/RC))) = 0.3208 fJ
     - 0.3208 fJ

5. The seven-node tree
----------------------

Figure 6 of the document shows an RC tree driven by a source through a resistor, and
its Table 1 gives the 50% delays of SPICE and of the gamma fit at its seven nodes. The
figure survives in the extracted text only as its labels: the node numbers (1) to (7),
six resistors of 60 ohm and one of 80 ohm, capacitors of 0.5 pF, twice 1.2 pF and four
times 1 pF, and the source Vin.

The values were read from the labels. The 80 ohm resistor was read as the driver's,
as the document's set-up says that each source is followed by a resistor, which leaves
six resistors for seven nodes. The connections and the place of each capacitor could
not be read. The table's text runs its header from right to left ("Proposed Model (ns)
SPICE (ns) Node") and holds seven pairs of a three-decimal and a four-decimal number
with the node numbers lost. Each pair was read as (gamma, SPICE), and the rows as nodes
7 down to 1, since in that order the delays rise along two branches from node 1, the
chain 1-2-3-4-5 and the branch 1-6-7. With that chain, node 7 on node 1 or node 6 and
the capacitors in any of their 105 places, 210 candidates remain. The committed tree
(``tests/cases/wire/seven_node.sp``) is the one whose solved delays lie nearest the
document's SPICE column, within 1.5 ps at every node, where every other candidate
misses some node by more than 10 ps
(``tests/test_check_wire.py::test_seven_node_reading_is_the_nearest_of_the_candidates``).
Its capacitors are 0.5 pF at node 1, 1.2 pF at nodes 5 and 7 and 1 pF elsewhere. The
SPICE column therefore chose the reading and is no independent check of the solver.
The check is the agreement of ngspice and the solver on the rebuilt tree.

The table below is printed by the wire check at commit 5eca5fc (80 ohm and a 1 ps
ramp, delays from the source's 50% point, in ns). The document's gamma column is
printed beside the fit of section 3 and is never a pass mark. It lies above the fit at
the nodes near the driver, by 0.10 ns at node 1, and no reading of the inputs used for
it was found.

.. list-table::
   :header-rows: 1

   * - Node
     - Document SPICE
     - ngspice
     - Solver
     - Elmore
     - Document gamma
     - Gamma fit
     - n
   * - 1
     - 0.1961
     - 0.1968
     - 0.1968
     - 0.5520
     - 0.234
     - 0.1339
     - 0.441
   * - 2
     - 0.4772
     - 0.4765
     - 0.4765
     - 0.8040
     - 0.493
     - 0.4413
     - 0.739
   * - 3
     - 0.7003
     - 0.7008
     - 0.7008
     - 0.9960
     - 0.697
     - 0.6757
     - 1.037
   * - 4
     - 0.8454
     - 0.8451
     - 0.8451
     - 1.1280
     - 0.828
     - 0.8370
     - 1.293
   * - 5
     - 0.9195
     - 0.9194
     - 0.9194
     - 1.2000
     - 0.923
     - 0.9250
     - 1.455
   * - 6
     - 0.3756
     - 0.3742
     - 0.3742
     - 0.6840
     - 0.373
     - 0.3330
     - 0.650
   * - 7
     - 0.4527
     - 0.4527
     - 0.4527
     - 0.7560
     - 0.451
     - 0.4361
     - 0.788

6. Check against ngspice
------------------------

The own check (``python -m katrace.check.wire``) solves a fixed set of trees and
simulates each in ngspice with the kit's start-up settings, the driver a PWL source
behind a resistor, at reltol 1e-5 and a largest step of 1/20,000 of the run, which
lasts the ramp and 12 times the largest Elmore delay. ngspice's 50% crossings come
from ``.meas ... when`` and each resistor's energy from the integral of its power. The
set is listed below, each tree at driver resistances of 100 ohm, 1 kohm and 10 kohm and
ramps of 10 ps, 100 ps and 1 ns, 207 runs and one of the seven-node table.

.. list-table::
   :header-rows: 1

   * - Class
     - Trees
     - Values
   * - single RC
     - 1
     - 1 kohm into 10 fF
   * - ladder
     - 1
     - 50 segments of 10 um of met1, 8.929 ohm and 1.724 fF each (the sky130hd platform's layer table)
   * - random
     - 20
     - 5 to 200 nodes, each hung on one of the last few, 2 to 200 ohm, 0.2 to 5 fF, one node in ten without capacitance, seed 15
   * - seven-node
     - 1
     - section 5

The bounds are 5% or 2 ps, whichever is larger, on every node's delay from the root
and from the source, and 3% of the event's energy on the total energy of the
resistors, the driver's included. The worst resistor's error is printed as a share of
the event's energy. signoff judges the worst shares in the rows ``wire_delay_root``,
``wire_delay_source`` and ``wire_energy``. The bench states ``no_corners``, since an
RC tree holds no device.

The table below gives the worst errors of each class as printed by the wire check at
commit 5eca5fc (8 workers, 40 s), where a delay count is nodes times drives.

.. list-table::
   :header-rows: 1

   * - Class
     - Runs
     - Node delays
     - From the root (ps)
     - From the source (ps)
     - Total energy (%)
     - Worst resistor (% of total)
   * - single RC
     - 9
     - 18
     - 0.0001
     - 0.0004
     - 0.0003
     - 0.0003
   * - ladder
     - 9
     - 459
     - 0.0096
     - 0.0049
     - 0.0002
     - 0.0002
   * - random
     - 180
     - 18,630
     - 0.0098
     - 0.0084
     - 0.0005
     - 0.0004
   * - seven-node
     - 9
     - 63
     - 0.0441
     - 0.0456
     - 0.0004
     - 0.0004

The worst shares of the bounds were 0.0049 (from the root), 0.0033 (from the source)
and 0.0002 (energy).

7. Planted fault
----------------

The patch ``tests/faults/gamma_moments_swapped.patch`` exchanges m1 and m2 in the
gamma fit. The check prints the single RC's fitted n and its mean over RC before the
fit's validity screen, and the rows ``gamma_single_rc_shape`` and
``gamma_single_rc_mean`` hold them to 1 within 0.1%. Exchanged, the moments of the
10 ps RC give n = -1.0 and a mean of -100 ps, which the screen would refuse, so two
faults of signoff's configuration name these two rows. Under a ramp of 100 RC the
exchanged fit is valid and wrong, with a mean of 400 ps against 510 ps.
``test_slow_ramp_fit_adds_the_ramps_mean_and_variance`` holds the clean fit to the
hand values, and ``test_exchanged_moments_are_caught_on_the_single_rc_and_the_slow_ramp``
applies the patch to a copy and finds n = -1.0 and -100 ps on the single RC and the
valid fit of 400 ps under the slow ramp.

8. Time
-------

The solver and ngspice were timed once on the same random tree of 1,000 nodes (seed
15, 1 kohm and a 100 ps ramp) by ``python -m katrace.check.wire --benchmark`` at commit
51bc9ba, each on one thread (``OPENBLAS_NUM_THREADS=1``), once the one-minute load
average of the machine had fallen to 2.8 after earlier jobs.
Each side computed every node's crossing and every resistor's energy.

.. list-table::
   :header-rows: 1

   * - Solver (s)
     - ngspice (s)
     - ngspice over solver
   * - 1.699
     - 7.959
     - 4.7

Two other runs of the same benchmark on this machine, one at commit fea61a6 and one at
51bc9ba while other jobs were ending, gave ratios of 5.8 and 3.9, so the ratio moves
by about a quarter from run to run.

The crossing search evaluates every mode at every node's own time, and the
eigen-decomposition grows with the cube of the node count, which is why trees of more
than 2,000 nodes are stepped.

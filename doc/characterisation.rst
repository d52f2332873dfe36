katrace characterisation datasheet
==================================

katrace characterises sky130_fd_sc_hd__inv_1, inv_4, inv_8, nand2_1, nor2_1, a22oi_1,
mux2_1, fa_1, einvp_1 and dfxtp_1 on the sky130_fd_pr devices of the sky130A kit and writes one
Liberty library for each corner. Each cell's netlist has the devices of its twin in
sky130_fd_sc_hd, connected as the twin's except in mux2_1 (section 9.1), with the twin's
widths and lengths and with drain and source area and perimeter by the kit's schematic
convention (ad = as = 0.29 W, pd = ps = 2 (W + 0.29), in um). The device models are the
kit's continuous FET models of the corner's section in ``libs.tech/combined``, the same
ones that signoff loads. The section's legacy discrete models (RF, vpp capacitors,
SONOS, SRAM) are left out, since no cell uses them, except the corner's special FET
models (``sky130_fd_pr__special_nfet_01v8`` and ``special_pfet_01v8_hvt``), which the
section reaches only through its corner file and which the four 0.36 um pass devices of
dfxtp_1 need. A deck that only loads the tt models
took 7.5 s with the whole section and 0.3 s without them, timed once on this machine,
and ``tests/test_cell.py`` finds the same inv_1 delay to the last digit with both.

1. Corners
----------

Each corner takes its thresholds, units and slew derate from the kit Liberty header
of the same process, and its twins' index of slews and loads from the same file.

.. csv-table::
   :header: Corner, Process, VDD (V), Temperature (C), Header read from, Kit tables compared
   :widths: 12 7 4 11 29 8

   tt_025C_1v80, tt, 1.80, 25,  sky130_fd_sc_hd__tt_025C_1v80, same
   ss_125C_1v62, ss, 1.62, 125, sky130_fd_sc_hd__ss_100C_1v60, none
   ff_n40C_1v95, ff, 1.95, -40, sky130_fd_sc_hd__ff_n40C_1v95, same

125 C is the upper edge of the device models' range. Nothing beyond it was
simulated. The three corners are the specification's, and no other crossing of
process, supply and temperature was characterised. They do not bound delay or energy
between them: slow devices at 1.62 V are slower at -40 C than at 125 C, and fast
devices at 1.95 V take more energy at 125 C than at -40 C. The kit ships no slow
library at 125 C, so the ss corner has no kit table to be compared with.

The three headers give the same values, listed below as read by the kit reader.

.. csv-table::
   :header: Attribute, Value
   :widths: 46 17

   "time, voltage, current, leakage power units",    "1ns, 1V, 1mA, 1nW"
   capacitive load unit,                             1 pf
   "input and output thresholds, rise and fall",     50%
   "slew lower and upper thresholds, rise and fall", 20% and 80%
   slew_derate_from_library,                         1.0

2. Method
---------

An input is a straight ramp from rail to rail whose 20% to 80% time is the table's
slew, so a slew s lasts s / 0.6 from rail to rail. One transient carries both output
edges. The related pin rises, the output settles, and the pin falls. Delay is taken
between the 50% crossings of input and output, and slew between the 20% and 80%
crossings of the output divided by slew_derate_from_library. Each edge waits
2 ramps + 200 kohm x (C_load + 20 fF) + 0.3 ns before the next, and the output must
then lie within 0.1% of the swing from its rail and the supplies must have settled
(section 2.2), or the run is an error. A failed
measure, a non-zero exit of ngspice or a missing value is an error that names the
deck and its log, and no library is written. An integral whose window misses the run,
which ngspice prints as zero with a bound of nan, counts as a failed measure.

Every transient runs with ``method=trap reltol=3e-3 chgtol=1e-16 trtol=1e-3``, a first
step of 1/2000 and a largest step of 1/5 of the transient, and is set up by ``alter`` on
the input sources and the loads. The options were chosen for delay in the first part
and hold energy too (section 5). Each ngspice process runs on one thread, in a run
folder for each worker, and the pool has as many workers as the cores the process may
use.

Every side state that lets the related pin switch the output is simulated on the base
grid, and the written timing table holds the slowest state at each point. At a point
that refinement inserts, only the states that were slowest at the grid points around
it, in any of the four tables, are simulated. The inverters, nand2_1 and nor2_1 have
one state an arc, and each arc of a22oi_1 has three.

A floating stack node keeps the charge that the previous event left, which a transient
that starts from the operating point does not have. Each arc and state is therefore
simulated once more at the middle slew and the lightest load with a rise and fall
before the measured pair. Where that moves either energy by more than 0.5% or 0.1 fJ,
whichever is larger, every run of that arc and state carries the leading pair, which
costs twice the transient. Section 5.2 gives the states that needed it. The same node
moves the timing of the second edge of a transient, which section 2.1 deals with.

The work is cut into chunks of at most 64 transients of one cell at one corner. Each
cell and corner advances round by round (the leading-event study with the capacitance,
leakage and first hidden-power runs, then the base grid, then each refinement round),
and a round's chunks go to the pool as soon as the round before has been judged. When
a worker is free it takes a chunk of the cell and corner with the fewest chunks running,
the largest chunk first among equals, so a large cell spreads over every core while the
small ones keep advancing. katrace prints each round of each cell and corner with its
transients done of those planned.

2.1 Edge history
~~~~~~~~~~~~~~~~

Each edge is timed from the state that the operating point gives, as signoff and
OpenSTA's tables assume. In a transient that carries both edges, the falling edge of
the related pin follows the rising one, and a stack node that floats after the rise
keeps the charge that the rise left, so the fall can start from another state. In
nor2_1 with B low, for instance, the node between the two pull-up devices discharges
through B's device towards the low Y once A has risen, and ever more slowly as it nears
a threshold voltage. When A falls one settle later the node still holds 0.74 V, where the
operating point with A high gives 0.48 V, so Y's rise comes out about 3% fast (tt_025C_1v80
at the study point below, read in one run of both transients at commit b2ebb39).

Each arc and state is therefore simulated once more at the point of the leading-event
study, the middle slew and the lightest load, with the related pin falling once in a
transient of its own that starts from the operating point. Where that fall's delay or
slew differs from the one timed after the rise by more than 0.5% or 0.1 ps, whichever is
larger, every point of that arc and state times the fall in such a transient, which
costs about half a transient more. The energies of both edges still come from the
transient that carries them, with its leading pair where section 5.2 asks for one. The
enable edge of a three-state arc is the first edge of its transient, also where a
leading pair follows it for the energies, and the disable edge is the one edge of a
transient that starts from the operating point with the driver on against the pull, so
neither follows another edge.

The table gives the arcs and states whose fall is timed apart, with the delay and the
slew of the fall after the rise against the fall from the operating point, as
differences in percent, at each corner, from the whole-set run of section 8. A pair in
parentheses is a corner at which that state stayed within the bound and is timed after
the rise. The negative figures are the node's charge at work: the fall after the rise
comes out early, by up to 31 ps (fa_1's CIN to SUM at ss_125C_1v62).

.. csv-table::
   :header: Cell, Arc, State, tt_025C_1v80, ss_125C_1v62, ff_n40C_1v95
   :widths: 7 21 10 17 15 17

   nor2_1,  A to Y,                !B,         -2.69% / +1.70%,   -3.10% / +2.54%, -2.19% / +2.10%
   a22oi_1, A1 to Y,               A2&!B1&!B2, -4.21% / +1.97%,   -4.29% / +3.23%, -3.52% / +3.01%
   a22oi_1, A1 to Y,               A2&!B1&B2,  -4.40% / +1.53%,   -4.43% / +2.48%, -3.58% / +2.53%
   a22oi_1, A1 to Y,               A2&B1&!B2,  -3.65% / +0.27%,   -3.68% / +1.02%, -2.75% / +1.11%
   a22oi_1, A2 to Y,               A1&!B1&!B2, -3.58% / +0.51%,   -3.54% / +1.51%, -2.59% / +1.54%
   a22oi_1, A2 to Y,               A1&!B1&B2,  -3.66% / +0.30%,   -3.70% / +1.08%, -2.75% / +1.13%
   a22oi_1, A2 to Y,               A1&B1&!B2,  -3.14% / +0.07%,   -3.23% / +0.20%, -2.35% / +0.56%
   fa_1,    A to COUT,             !B&CIN,     -1.11% / +0.00%,   -1.17% / +0.00%, -0.96% / -0.02%
   fa_1,    A to COUT,             B&!CIN,     -1.65% / -0.01%,   -1.71% / -0.00%, -1.45% / -0.01%
   fa_1,    B to COUT,             A&!CIN,     -4.02% / -0.65%,   -3.87% / -0.60%, -2.91% / -0.74%
   fa_1,    CIN to COUT,           A&!B,       +0.38% / -1.13%,   +0.30% / -1.05%, +0.41% / -1.60%
   fa_1,    A to SUM (positive),   !B&!CIN,    -2.58% / +0.01%,   -2.67% / -0.01%, -2.35% / -0.00%
   fa_1,    A to SUM (positive),   B&CIN,      -2.16% / +0.00%,   -2.20% / -0.01%, -1.91% / +0.01%
   fa_1,    A to SUM (negative),   !B&CIN,     -1.20% / -1.91%,   -1.18% / -4.01%, -0.99% / -0.53%
   fa_1,    A to SUM (negative),   B&!CIN,     -1.20% / +0.00%,   -1.24% / +0.03%, -1.05% / -0.00%
   fa_1,    B to SUM (positive),   !A&!CIN,    -1.78% / -0.46%,   -1.57% / -0.07%, -2.63% / -0.93%
   fa_1,    B to SUM (positive),   A&CIN,      -2.98% / -0.13%,   -3.11% / -0.15%, -2.58% / -0.12%
   fa_1,    B to SUM (negative),   A&!CIN,     -3.87% / +0.68%,   -3.83% / +0.83%, -2.92% / +0.63%
   fa_1,    CIN to SUM (positive), A&B,        -6.26% / -0.44%,   -6.16% / -0.54%, -4.70% / -0.56%
   fa_1,    CIN to SUM (negative), A&!B,       -4.34% / +1.94%,   -4.73% / +2.63%, -3.60% / +1.91%
   fa_1,    B to SUM (negative),   !A&CIN,     (-0.14% / -0.14%), -0.22% / -1.06%, (-0.04% / +0.04%)

Every other arc and state moved by 0.03% or less: the inverters, nand2_1, mux2_1, einvp_1's
A and the other states of nor2_1 and a22oi_1. fa_1's remaining states moved by 0.14% or
less, except CIN to COUT and CIN to SUM (negative) with A low and B high, whose delay or
slew moved by 0.35% to 0.47% at every corner, close to the bound and timed after the rise.

2.2 Settle check
~~~~~~~~~~~~~~~~

Every measurement window must end settled in its new state. The window's settle runs
from the end of the input ramp to the end of the window, and the supply current of VPWR
and VPB over its last tenth, read from the charge meter of section 5, is set against the
current over the tenth before it. Both tenths lie in the new state, so a cell that leaks
more after an event than before it passes, as a22oi_1 at ss_125C_1v62 does when A1 rises
with A2 high and B1, B2 low (0.055 nW before and 0.132 nW after in the design review's
case R22). The energy that the difference of the two currents carries over the whole
settle must stay under 0.1 fJ. That figure is the error that the last tenth's current
would make as the standing current of the next window, the way einvp_1's enable once
cost its disable energy 1.1 fJ (section 9.3), and it bounds the tail that the window
leaves for a decay whose time constant is up to a third of the settle. A window that
does not settle is an error that names the arc and state (or the input of a hidden or
capacitance run), the point where it has one, the input edge, the deck and both currents,
and no value is written. The timing and output energy windows, the fall
timed from the operating point, the hidden, enable and disable energy windows and the
capacitance windows all carry the check. The transient of a disable delay carries none,
because Z is meant to be still moving under the pull when it stops, and the delay ends
at the crossing before that.

The settle of 100 kohm x (C_load + 20 fF) of the earlier parts failed this check. The
study below (``.venv/bin/python tools/settle_study.py``, run at commit 9214966) simulates
one transient of every timing and enable arc in every side state, at the fastest and the
slowest slew of the index and its largest load, at each corner and under settles of 100,
200, 300 and 400 kohm x (C_load + 20 fF), and prints the largest settle figure of each.
At 100 kohm a rising output through stacked pull-up devices at ss_125C_1v62 had not
settled. a22oi_1 still drew 83 to 90 nA as its window closed, against 215 to 228 nA over
the tenth before, for figures of 4.7 to 4.9 fJ, and nor2_1 and einvp_1's A came to 3.7 and
3.1 fJ. At 200 kohm every cell lies under
0.036 fJ, and 300 and 400 kohm lower no figure by more than 0.012 fJ. Every transient
therefore settles 200 kohm x (C_load + 20 fF), the settle that einvp_1's enable transients
alone had before. The table gives the largest figure of each cell in fJ, over the three
corners at 100 kohm and at each corner at 200 kohm.

.. csv-table::
   :header: Cell, "100 kohm, largest", "200 kohm, tt_025C_1v80", "200 kohm, ss_125C_1v62", "200 kohm, ff_n40C_1v95"
   :widths: 7 7 12 12 12

   inv_1,   0.0097, 0.0000, 0.0016, 0.0000
   inv_4,   0.0195, 0.0000, 0.0000, 0.0000
   inv_8,   0.0180, 0.0180, 0.0162, 0.0195
   nand2_1, 0.0194, 0.0090, 0.0097, 0.0058
   nor2_1,  3.7490, 0.0097, 0.0097, 0.0082
   a22oi_1, 4.9247, 0.0233, 0.0356, 0.0170
   mux2_1,  0.0081, 0.0018, 0.0016, 0.0020
   fa_1,    0.0210, 0.0144, 0.0129, 0.0156
   einvp_1, 3.1303, 0.0018, 0.0016, 0.0019

The meter's printed digits resolve 1e-18 C or better while it holds less than 10 pC, so the
figure moves in steps of up to VDD x 10 x 1e-18 C, 0.016 to 0.0195 fJ, which is what the
inverters show at 200 kohm. A
window whose reads could err by more than half the bound for their digits is an error in
its own right (``test_settle.py::test_meter_too_coarse_to_resolve_the_figure_fails``). The
largest settled figures, a22oi_1's, are a slow tail of 2.7 to 3.3 nA falling by about a
seventh every tenth, whose source was not traced. The bound of 0.1 fJ lies near
three times the largest figure at 200 kohm, in the study and in the whole set below, and two
steps of the digits above it, and 31 times below the smallest figure of the windows that
100 kohm left unsettled.

The table gives the largest settle figure among the windows of each kind in fJ, over every
cell and point of the whole-set run of section 8, with the count of transients checked, each
with two windows but for a fall timed apart. The largest, 0.0372 fJ, is a22oi_1's A2 to Y in
state A1&B1&!B2, its fall timed from the operating point at ss_125C_1v62, slew 10 ps and the
largest load, 196 fF.

.. list-table::
   :header-rows: 1

   * - Windows
     - tt_025C_1v80
     - ss_125C_1v62
     - ff_n40C_1v95
   * - timing and output energy windows, and falls timed apart
     - 0.0234 (18,596 runs)
     - 0.0372 (24,882 runs)
     - 0.0195 (23,213 runs)
   * - enable and disable energy windows of einvp_1
     - 0.0018 (884 runs)
     - 0.0032 (1,244 runs)
     - 0.0020 (1,460 runs)
   * - hidden energy windows
     - 0.0017 (403 runs)
     - 0.0023 (403 runs)
     - 0.0017 (403 runs)
   * - capacitance windows
     - 0.0223 (73 runs)
     - 0.0256 (73 runs)
     - 0.0174 (73 runs)

3. Grids
--------

Each table starts on its twin's 7 by 7 index. In each round the characteriser
simulates the midpoint of every interval along each axis and the centre of every
cell, and inserts the midpoint wherever bilinear interpolation misses by more than
2% or 0.8 ps, whichever is larger. A centre that misses while both of its axis
midpoints hold splits the axis along which the centre bends most. Refinement ends
after at most four rounds, and a table that still misses is an error. The four tables
of an arc share one index.

The grids below were written by the whole-set run of section 8. The slew ranges are the
twins' own (0.01 to 1.5 ns at tt and ff, 0.01 to 5.0 ns at ss), and every load range
starts at 0.5 fF and ends at the twin's largest load. Only points inside them were
added. Where a cell has several arcs, the sizes give the smallest and largest of its
timing tables, and the rounds the most that any of them took. The transients include the
leading-event and edge-history studies, the falls timed apart, the capacitance runs and
the hidden-power runs of each cell and corner.

.. csv-table::
   :header: Corner, Cell, Slews, Loads, Largest load (pF), Rounds, Transients
   :widths: 12 7 8 8 7 6 10

   tt_025C_1v80, inv_1,   13,       16,       0.1813, 2, 778
   tt_025C_1v80, inv_4,   13,       16,       0.5631, 2, 778
   tt_025C_1v80, inv_8,   14,       16,       1.0355, 2, 840
   tt_025C_1v80, nand2_1, 13,       11 to 12, 0.1666, 2, "1,134"
   tt_025C_1v80, nor2_1,  13 to 14, 11 to 12, 0.0861, 2, "1,704"
   tt_025C_1v80, a22oi_1, 10 to 12, 9 to 12,  0.0888, 2, "5,478"
   tt_025C_1v80, mux2_1,  9 to 10,  7,        0.1730, 1, "1,454"
   tt_025C_1v80, fa_1,    7 to 9,   7 to 8,   0.1566, 1, "6,402"
   tt_025C_1v80, einvp_1, 7 to 12,  7 to 11,  0.0788, 2, "1,726"
   ss_125C_1v62, inv_1,   16,       19,       0.4097, 3, "1,150"
   ss_125C_1v62, inv_4,   19,       19,       1.2169, 3, "1,372"
   ss_125C_1v62, inv_8,   19,       18,       2.2293, 3, "1,298"
   ss_125C_1v62, nand2_1, 14 to 17, 12 to 14, 0.3197, 2, "1,522"
   ss_125C_1v62, nor2_1,  17,       11 to 14, 0.1755, 3, "2,310"
   ss_125C_1v62, a22oi_1, 12 to 15, 10 to 12, 0.1961, 2, "6,552"
   ss_125C_1v62, mux2_1,  10 to 11, 7 to 9,   0.3685, 2, "1,798"
   ss_125C_1v62, fa_1,    8 to 13,  7 to 9,   0.3410, 3, "8,714"
   ss_125C_1v62, einvp_1, 7 to 14,  7 to 12,  0.1599, 2, "2,224"
   ff_n40C_1v95, inv_1,   14,       16,       0.2371, 2, 840
   ff_n40C_1v95, inv_4,   14,       19,       0.7343, 3, "1,002"
   ff_n40C_1v95, inv_8,   14,       18,       1.3513, 3, 948
   ff_n40C_1v95, nand2_1, 14,       15 to 16, 0.2216, 2, "1,654"
   ff_n40C_1v95, nor2_1,  15,       14 to 16, 0.1209, 3, "2,498"
   ff_n40C_1v95, a22oi_1, 12 to 14, 10 to 13, 0.1199, 2, "6,812"
   ff_n40C_1v95, mux2_1,  10 to 12, 7 to 9,   0.2307, 2, "1,937"
   ff_n40C_1v95, fa_1,    8 to 11,  7 to 9,   0.2051, 2, "7,302"
   ff_n40C_1v95, einvp_1, 7 to 14,  7 to 14,  0.1099, 3, "2,494"

The power tables of each side state of a22oi_1, mux2_1, fa_1 and the einvp_1 enable arc
(sections 5.1 and 9) and every hidden-power table (section 5.3) held on their 7-point
base index at every corner, so none was refined. The disable tables of einvp_1 held on
the base grid too.

4. Capacitance and leakage
--------------------------

Input capacitance is the charge that the input's source delivers over each edge
divided by the swing, at the middle slew and load of the twin's index, rising and
falling apart, in every state of the other inputs. The larger state is written, and
``capacitance`` holds the larger of rise and fall. Leakage is a DC operating point at
gmin 1e-15 in every input state, as the power drawn from all four supplies.
``cell_leakage_power`` is the mean of the states. A 2 fF capacitor and a 1 Mohm
resistor, measured the same way in ``tests/test_linear.py``, give their hand values
within 0.5% and 0.1%.

The tables below give the values written by the same runs. The first holds the rise
and fall capacitance of each input in fF, the larger over the states of the other
inputs, and that of einvp_1's Z with the driver off (section 9.3).

.. csv-table::
   :header: Cell, Pin, tt_025C_1v80, ss_125C_1v62, ff_n40C_1v95
   :widths: 7 3 13 13 13

   inv_1,   A,   2.056 / 2.056, 2.035 / 2.034, 2.096 / 2.096
   inv_4,   A,   8.225 / 8.225, 8.138 / 8.138, 8.385 / 8.385
   inv_8,   A,   16.45 / 16.45, 16.28 / 16.28, 16.77 / 16.77
   nand2_1, A,   2.056 / 2.056, 2.035 / 2.035, 2.096 / 2.096
   nand2_1, B,   2.022 / 2.002, 2.002 / 1.982, 2.058 / 2.043
   nor2_1,  A,   2.027 / 2.027, 2.008 / 2.008, 2.066 / 2.066
   nor2_1,  B,   2.056 / 2.056, 2.035 / 2.034, 2.096 / 2.096
   a22oi_1, A1,  2.027 / 2.027, 2.008 / 2.008, 2.066 / 2.066
   a22oi_1, A2,  1.992 / 1.972, 1.975 / 1.955, 2.027 / 2.013
   a22oi_1, B1,  2.056 / 2.056, 2.034 / 2.034, 2.096 / 2.096
   a22oi_1, B2,  2.022 / 2.002, 2.002 / 1.982, 2.058 / 2.043
   mux2_1,  A0,  1.09 / 1.09,   1.056 / 1.056, 1.128 / 1.128
   mux2_1,  A1,  1.09 / 1.09,   1.056 / 1.056, 1.128 / 1.128
   mux2_1,  S,   2.18 / 2.18,   2.112 / 2.112, 2.257 / 2.257
   fa_1,    A,   3.917 / 3.894, 3.794 / 3.772, 4.054 / 4.035
   fa_1,    B,   3.719 / 3.728, 3.606 / 3.628, 3.843 / 3.852
   fa_1,    CIN, 2.816 / 2.846, 2.74 / 2.769,  2.907 / 2.943
   einvp_1, A,   2.056 / 2.056, 2.035 / 2.035, 2.096 / 2.096
   einvp_1, TE,  1.949 / 1.906, 1.853 / 1.847, 2.016 / 1.97
   einvp_1, Z,   2.553 / 2.397, 2.791 / 2.621, 2.363 / 2.249

The second holds the leakage in pW of the least and the most leaky input state, and
``cell_leakage_power``, the mean over every state.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt_025C_1v80
     - ss_125C_1v62
     - ff_n40C_1v95
   * - inv_1
     - 0.2082 to 2.711, mean 1.46
     - 25.83 to 29.82, mean 27.83
     - 0.009928 to 9.448, mean 4.729
   * - inv_4
     - 0.8328 to 10.84, mean 5.838
     - 103.3 to 119.3, mean 111.3
     - 0.03955 to 37.79, mean 18.91
   * - inv_8
     - 1.665 to 21.69, mean 11.68
     - 206.7 to 238.6, mean 222.6
     - 0.07869 to 75.58, mean 37.83
   * - nand2_1
     - 0.02234 to 5.422, mean 1.455
     - 25.06 to 56.7, mean 40.81
     - 0.004252 to 18.9, mean 4.731
   * - nor2_1
     - 0.1346 to 2.711, mean 1.492
     - 25.29 to 66.02, mean 44.2
     - 0.01984 to 9.448, mean 4.788
   * - a22oi_1
     - 0.0449 to 5.422, mean 1.897
     - 50.11 to 132.4, mean 79.5
     - 0.008442 to 18.9, mean 6.018
   * - mux2_1
     - 2.903 to 20.49, mean 11.72
     - 107.8 to 129.2, mean 119.1
     - 9.482 to 46.45, mean 27.97
   * - fa_1
     - 5.59 to 12.94, mean 8.735
     - 144.1 to 171.4, mean 155
     - 18.93 to 28.57, mean 22.49
   * - einvp_1
     - 0.07519 to 6.767, mean 2.803
     - 36.99 to 44.7, mean 39.9
     - 0.0096 to 18.73, mean 7.014

5. Internal power
-----------------

The internal energy of an output edge is the energy drawn from VPWR and VPB over the
edge's window, less the energy delivered to the load of each output that rises and less
the standing current over the window.

::

    E_int = VDD (Q_VPWR + Q_VPB - Q_load) - VDD I_standing t_window

Q_load is C_load (V_end - V_start) for an output that rises and zero for one that falls,
since a falling output returns its load's charge to VGND. The load energy is the net's
switching power, which OpenSTA adds itself. The gate charge of the input comes from the
input's driver and is not counted.

Energies come from the timing transients, so they cost no extra runs. The window of an
edge opens as the input ramp starts and closes at the end of the settle that the
transient waits for before the next edge (section 2), where every output must lie
within 0.1% of its rail. A window that closes before its ramp has ended is an error.
I_standing is the mean supply current over the last tenth of the settle before the
edge, or from the operating point to the first edge, so the transient's gmin floor
cancels (1.92 pA for inv_1 at tt, against 0.125 pA of leakage at gmin 1e-15, in fault R1
of the design review). These times are
breakpoints of the input sources. The meters are read a picosecond before each of them,
because ngspice's ``meas ... find ... at`` at a breakpoint where a ramp starts, or 1 fs
before it, returns a value from after the ramp has begun. In refinement decks of inv_4 at
ff_n40C_1v95 (slew 10 ps, 605 fF) and inv_8 at tt_025C_1v80 (slew 23 ps, 663 fF) the read at
the next edge's start held 0.011 fC and 0.008 fC of that edge, which moves charge from one
window to the other and, through the standing current, ten times as much into the next
edge's energy (``test_settle.py::test_window_end_read_before_the_next_ramp``). The
standing current is taken over the time from settled to that read. The capacitance
integrals of section 4 are not reads of the meter and keep the edges' own times, where
the 2 fF capacitor of ``tests/test_linear.py`` gives its hand value within 0.5%.

The charges are read from two meters in the deck. Current-controlled sources copy the
currents of VPWR and VPB into one small capacitor, and the currents of every source into
another, so each reads 1 V for each pC. ngspice integrates a meter with the same method
and step as the devices' own charges, so the meter keeps their charge exactly. In an
earlier version of the study below, which integrated the saved supply current after the
run instead, the rising edge of inv_8 at ss_125C_1v62 (slew 0.01 ns, 2.23 pF) came out
46.09 fJ against 41.86 fJ. The meters' gain of 1e-6 into 1e-18 F keeps their own charge
far below chgtol, so they do not shorten a time step. The meters, the energy measures
and the extra breakpoints add 4.3% to the instructions of a transient, counted with
callgrind on every eighth transient (34) of the second-round deck of inv_4 at
ff_n40C_1v95 from the 2-core characterisation at commit d6eb84f, against the same deck
with them taken out.

Every load capacitor returns to VGND behind its zero-volt source. The charge into VPWR and
VPB must equal the charge out of VGND, VNB and every input source within 1% or 0.01 fC,
or the run is an error that names the deck, the point and both charges. A 200 fF load
returned to node 0 instead fails this balance (``tests/test_power.py``).

Each output pin carries an internal_power group for each related pin and side state,
with rise_power and fall_power, in a template ``katrace_power_NxM``
(input_transition_time, total_output_net_capacitance) of the table's own size. Every
template carries the index of its first table, because ABC's Liberty reader fails on a
template without an index or with one of another size. The unit is time_unit x
voltage_unit x current_unit, 1 pJ for the kit's units. An arc with one side state writes
its energy on its timing index, refined with the timing tables at 2.5% or 2.5 fJ, half
of the power bound. An arc with several side states writes each state's energy on its
own index (section 5.1).

The kit's tables carry the load's energy as +1/2 C VDD^2 on rise_power and -1/2 C VDD^2
on fall_power, and katrace's carry none of it. Only the sum of rise and fall can be
compared with the kit.

The transient options were chosen by the study below. It simulates inv_1 and inv_8 at
ff_n40C_1v95 and ss_125C_1v62, at the slowest slew with the lightest load and at the
fastest slew with the heaviest load, under the chosen options and under variants of
reltol (1e-3 to 1e-5), abstol (1e-13), chgtol (1e-18) and the largest step (1/50 of the
transient). The reference run has reltol 1e-6, chgtol 1e-18, ngspice's own trtol of 7
and a largest step of 1/50, since reltol 1e-6 with a smaller abstol or trtol stopped on
a time step too small. The table gives the reference energies and how far the chosen
options lie from them, from one run of the study on 2026-12-19 with the code of commit
9766f21 (``.venv/bin/python tools/energy_convergence.py``).

.. csv-table::
   :header: Corner, Cell, Slew (ns), Load (pF), Reference rise / fall (fJ), "Chosen, difference (fJ)", Delay difference
   :widths: 12 5 4 6 16 15 10

   ff_n40C_1v95, inv_1, 1.5,  0.0005, 14.525 / 6.618,   0.001 / 0.001,   0.005%
   ff_n40C_1v95, inv_1, 0.01, 0.2371, 7.220 / -0.629,   0.000 / -0.017,  0.030%
   ff_n40C_1v95, inv_8, 1.5,  0.0005, 119.891 / 56.834, 0.012 / 0.011,   0.002%
   ff_n40C_1v95, inv_8, 0.01, 1.351,  57.711 / -5.031,  -0.001 / -0.734, 0.007%
   ss_125C_1v62, inv_1, 5.0,  0.0005, 10.732 / 5.451,   -0.005 / -0.004, 0.042%
   ss_125C_1v62, inv_1, 0.01, 0.4097, 5.233 / -0.171,   0.000 / 0.000,   0.019%
   ss_125C_1v62, inv_8, 5.0,  0.0005, 87.780 / 45.203,  -0.041 / -0.029, 0.003%
   ss_125C_1v62, inv_8, 0.01, 2.229,  41.862 / -1.373,  -0.002 / 0.000,  0.038%

The chosen options, the first part's ``method=trap reltol=3e-3 chgtol=1e-16 trtol=1e-3``,
lie within 0.05 fJ of the reference on every edge but one, and every delay within
0.05%. The falling edge of inv_8 at ff_n40C_1v95 into 1.351 pF, an energy of -5.03 fJ,
is 0.73 fJ low, which is 15% of the 5 fJ floor of the power bound. reltol 1e-3 removes
it, at a higher run time, and chgtol 1e-18 does not. abstol 1e-13 and the shorter
largest step move no energy by more than 0.002 fJ. reltol 1e-5 lies within 0.08 fJ of
the reference everywhere.

5.1 Side states
~~~~~~~~~~~~~~~

Each arc of a22oi_1 has three side states, and each state's energy is written under its
own ``when`` (such as ``A2&!B1&!B2`` for A1). A state's power table starts on the base
index and is refined on that state's own energies wherever bilinear interpolation misses
2.5% or 2.5 fJ, so a table never takes a value from another state's run
(``tests/test_cell.py::test_each_when_takes_only_its_own_states_energy``). The timing
table holds the slowest state. The table below gives, for each arc at tt_025C_1v80, the
state that was slowest at the points of the written timing table, in the whole-set run of
section 8. The same states were slowest at ss_125C_1v62 and ff_n40C_1v95, except that a
few rise_transition points (up to 10 of 130) went to the state of cell_fall.

.. list-table::
   :header-rows: 1

   * - Arc
     - Points
     - cell_rise and rise_transition
     - cell_fall
     - fall_transition
     - Slowest nowhere
   * - A1 to Y
     - 110
     - A2&B1&!B2 (rise_transition 107, A2&!B1&!B2 3)
     - A2&!B1&!B2
     - A2&B1&!B2
     - A2&!B1&B2
   * - A2 to Y
     - 90
     - A1&B1&!B2
     - A1&!B1&!B2
     - A1&B1&!B2
     - A1&!B1&B2
   * - B1 to Y
     - 144
     - A1&!A2&B2
     - A1&!A2&B2
     - A1&!A2&B2
     - !A1&!A2&B2, !A1&A2&B2
   * - B2 to Y
     - 110
     - A1&!A2&B1
     - A1&!A2&B1
     - A1&!A2&B1
     - !A1&!A2&B1, !A1&A2&B1

5.2 Leading event
~~~~~~~~~~~~~~~~~

The study of section 2 ran every arc and state with and without a leading rise and
fall. The states below moved by more than 0.5% or 0.1 fJ at one corner or more and are
measured with the leading pair there. The table gives the energy moved in fJ at each
corner from the whole-set run of section 8, in parentheses where it stayed under the bound
and the state is measured without the pair.

.. csv-table::
   :header: Cell, Arc, State, tt_025C_1v80, ss_125C_1v62, ff_n40C_1v95
   :widths: 7 21 9 12 12 12

   a22oi_1, A2 to Y,               A1&B1&!B2, 0.134,   0.177, 0.102
   a22oi_1, B2 to Y,               A1&!A2&B1, 0.127,   0.167, (0.089)
   fa_1,    B to COUT,             !A&CIN,    0.149,   0.172, (0.069)
   fa_1,    B to COUT,             A&!CIN,    (0.097), 0.100, (0.090)
   fa_1,    CIN to COUT,           !A&B,      0.611,   0.638, 0.458
   fa_1,    CIN to COUT,           A&!B,      0.149,   0.140, 0.116
   fa_1,    A to SUM (positive),   !B&!CIN,   0.135,   0.156, 0.105
   fa_1,    A to SUM (positive),   B&CIN,     0.106,   0.133, (0.081)
   fa_1,    B to SUM (positive),   !A&!CIN,   1.167,   1.102, 1.183
   fa_1,    B to SUM (negative),   !A&CIN,    0.149,   0.172, (0.069)
   fa_1,    B to SUM (negative),   A&!CIN,    (0.097), 0.100, (0.090)
   fa_1,    CIN to SUM (positive), !A&!B,     1.799,   1.656, 1.842
   fa_1,    CIN to SUM (negative), !A&B,      0.611,   0.638, 0.458
   fa_1,    CIN to SUM (negative), A&!B,      0.149,   0.140, 0.116
   einvp_1, TE to Z (enable),      !A,        0.198,   0.195, 0.173

Every other state moved by less than 0.1 fJ, at most 0.095 fJ for einvp_1's enable with A
high at ff_n40C_1v95, nand2_1 by at most 0.078 fJ, and the inverters, nor2_1 and mux2_1 by
at most 0.002 fJ. In a22oi_1's two arcs the lower pull-down device is the related one, so
the node between the stacked nFETs is left by the previous event at a level that the
operating point does not give. fa_1's mirror adder has such nodes in both of its carry
and sum stacks, and with A and B low the rise of CIN draws up to 1.84 fJ less after a
leading pair. The earlier parts' datasheet listed only the a22oi_1 states. A run of the
code of commit 09ea318 on fa_1's CIN to SUM states at tt_025C_1v80, at the study point,
moves their energies by the same 1.79, 0.60 and 0.16 fJ, so fa_1 carried the leading pair
in those states before as well.

5.3 Hidden power
~~~~~~~~~~~~~~~~

An input toggle that leaves every output still draws energy through the gate-drain and
gate-bulk coupling of the input's devices and through the stack nodes that it connects.
For each input and each state of the other inputs in which no output follows the input,
katrace simulates the input rising and falling twice in one transient and measures the
second pair, so that a floating node starts from the level the same event leaves. The
output must lie within 0.1% of its held rail as each window opens and closes. The energy
is written under the input pin as internal_power with a ``when`` of that state alone,
with rise_power and fall_power over input_transition_time in a template
``katrace_power_input_N``, on the twin's 7 slews and refined at 2.5% or 0.25 fJ, half of
the project's own hidden bound. A ``when`` that admits a state in which an output
follows the pin is refused with an error, because OpenSTA adds an input pin's power on
every toggle of the pin, weighted by the duty of its ``when``, and would count the output
event twice.

nand2_1 and nor2_1 have one hidden group on each input (A when !B, B when !A for
nand2_1, A when B, B when A for nor2_1), a22oi_1 five on each input, mux2_1 two on each
input (section 9.1) and einvp_1 one, on A while TE is low (section 9.3). fa_1 has none.
The table gives the range of each cell's hidden energies over its groups and slews, in
fJ.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt_025C_1v80 rise / fall
     - ss_125C_1v62 rise / fall
     - ff_n40C_1v95 rise / fall
   * - nand2_1
     - -3.74 to -3.25 / 3.25 to 3.75
     - -3.02 to -2.66 / 2.66 to 3.04
     - -4.44 to -3.84 / 3.84 to 4.45
   * - nor2_1
     - -3.22 to -1.29 / 1.29 to 3.22
     - -2.64 to -1.05 / 1.05 to 2.64
     - -3.80 to -1.48 / 1.48 to 3.80
   * - a22oi_1
     - -3.74 to -1.28 / 1.28 to 3.75
     - -3.03 to -1.05 / 1.05 to 3.04
     - -4.45 to -1.47 / 1.47 to 4.45
   * - mux2_1
     - -0.472 to 1.43 / 3.78 to 6.09
     - -0.317 to 2.03 / 3.25 to 5.59
     - -0.598 to 4.56 / 4.21 to 9.74
   * - einvp_1
     - -2.42 to -2.40 / 1.55 to 1.65
     - -2.46 to -2.45 / 1.42 to 1.57
     - -2.92 to -2.91 / 1.79 to 1.92

Rise and fall of each group of the gates nearly cancel, because the coupled charge that
the rising input pushes into VPWR and VPB comes back as it falls. mux2_1's inputs drive
inverters of their own, which switch on every toggle, so their groups add up to 4 to 9
fJ a rise and fall. On einvp_1 the floating Z follows A through the input devices'
coupling, and the pair adds up to -0.8 fJ at tt_025C_1v80, so over a rise and fall the
supplies take back more than they give, and the input's driver makes up the difference.
A switch-level NAND whose input sees 10 fF to VPWR gives -32.4 fJ and +32.4 fJ, C VDD^2
with the sign of the edge, within 0.2% at slews of 0.05 and 0.6 ns
(``tests/test_linear.py``).

5.4 Own check
~~~~~~~~~~~~~

The own check of internal power is a bench that signoff runs at each corner
(``python -m katrace.check.power``). For every output internal_power table of the
written library it draws four points with a fixed seed, off the grid in both axes and
away from the midpoints that refinement simulated: two anywhere, one in the last slew
interval and one in the last load interval. For every hidden table it draws three slews
the same way, one of them in the last interval, and simulates each state that the
group's ``when`` admits. At each point it interpolates the table as OpenSTA does and runs
the same event afresh from its own deck (``decks/power_check.sp``) with signoff's model
header of the corner, a longer settle and its own window. Each transient holds three
edges, and the last is measured, so that it follows one unmeasured event of the same
kind.

The output and hidden figures are the largest error as a share of 5% or 5 fJ, whichever
is larger, and the hidden energies are also held to the project's own 5% or 0.5 fJ,
because they lie under 5 fJ, where the specification's floor alone would pass a table
of zeros or of twice the true energy. The 0.5 fJ floor rests on the scatter between two
runs of the same event. The check runs each hidden event again at one slew of its own
grid, where the table holds the characteriser's run, and the largest difference is held
to 0.25 fJ, half the floor. The check also evaluates the function in every state that
each hidden ``when`` admits and counts the groups in which an output would switch, which
must be none. A switch-level inverter whose rising output draws 9.72 fJ passes with a
share below 0.01 and the switch-level NAND above within 0.01 fJ, and tables of twice or
half the energy or with the edges swapped fail (``tests/test_check_power.py``).

The check follows the new cells' groups in the same way. Where the checked event switches
two outputs of fa_1, its fresh energy is divided between them as the characteriser
divides it, and the load charge of every rising output is taken out. A three-state
output is not driven in the states where its ``three_state`` function holds, so A's
hidden group of einvp_1 has no held level to check on Z, and TE has no hidden group. An
enable or disable point of einvp_1 runs in its own deck with its own preset of Z, a
conductance to the opposite rail that goes off 5 ps before each enable ramp, and its three
edges are enable, disable, enable for an enable point and disable, enable, disable for a
disable point. Each power group runs as a deck of its own, so a large cell spreads over
the workers. The table gives the figures of the signoff step of the runs named in
section 8.

.. csv-table::
   :header: Figure, tt_025C_1v80, ss_125C_1v62, ff_n40C_1v95, Bound
   :widths: 49 12 12 12 5

   "output, share of 5% or 5 fJ",                     0.027, 0.051, 0.259, 1
   "hidden, share of 5% or 5 fJ",                     0.023, 0.042, 0.028, 1
   "hidden, share of 5% or 0.5 fJ",                   0.228, 0.420, 0.281, 1
   "hidden, repeat at a grid slew (fJ)",              0.115, 0.199, 0.128, 0.25
   hidden groups whose when admits a switching state, 0,     0,     0,     0

The worst output points are inv_8's rising output at tt (48.49 fJ against 48.35 fJ at
slew 1.43 ns, 404 fF), a22oi_1 A1 to Y falling in state A2&B1&!B2 at ss (6.38 fJ against
6.13 fJ at slew 3.95 ns, 41 fF), and the falling edge of inv_8 at ff into 1.204 pF (-6.38 fJ
against -5.09 fJ), where the convergence study above found the chosen options 0.73 fJ off
at 1.351 pF. The same point read -5.73 fJ against -4.83 fJ in the previous part, whose
settle was half as long. The cause of the larger difference was not traced. Every
other output group lies within 0.32 fJ of the check at every corner, fa_1's within 0.26 fJ.
The worst hidden point at tt is a22oi_1 B2 falling in state A1&A2&B1 (1.29 fJ against
1.40 fJ), and its repeat at a grid slew differs by the same 0.11 fJ. In that state the node between the pull-up stacks floats while B2 is high and
drifts towards the VDD that the operating point gives, so its level at the next edge
depends on how long the input was held, and the check's settle is longer than the
characteriser's. At ss and ff the worst hidden point is einvp_1's A falling while TE is
low (1.48 fJ against 1.27 fJ at ss), for the same reason: Z floats, and the repeat at a
grid slew differs by 0.20 fJ at ss, the closest of any figure to its bound.

5.5 Against the twins
~~~~~~~~~~~~~~~~~~~~~

The second bench (``python -m katrace.check.twins``) compares rise plus fall internal
energy with the twin's tables at the twin's own index points, 49 points for each output
pin and related pin, and takes the median of the errors as a share of the twin's sum.
Where katrace writes a group for each side state and the twin one group with no
``when``, the mean of katrace's states is compared. Where the twin writes a group for
each state too, as for einvp_1's TE, the groups are compared ``when`` by ``when``. The
limit of 40% holds for the median over every point of the library. The kit ships no
tables at ss_125C_1v62, so that corner is not compared. The table gives the medians of
the CI run of section 8, for all cells and for each cell.

.. csv-table::
   :header: Cells, tt_025C_1v80, ff_n40C_1v95
   :widths: 7 12 12

   all,     18.6%, 22.1%
   inv_1,   15.7%, 19.7%
   inv_4,   10.8%, 20.5%
   inv_8,   7.2%,  14.5%
   nand2_1, 17.7%, 24.0%
   nor2_1,  7.3%,  9.1%
   a22oi_1, 15.2%, 9.1%
   mux2_1,  5.3%,  9.8%
   fa_1,    52.8%, 52.9%
   einvp_1, 39.6%, 43.2%

fa_1 and einvp_1 lie furthest from their twins. The twin's rise plus fall energy of fa_1
grows with the load, from 2.8 fJ at 0.5 fF to 47.8 fJ at 157 fF for COUT from A at slew
10 ps, where katrace's stays near 21 fJ, so the errors change sign across the load
index and their median is large while their signed median is -14% to -20% for every
pin. signoff's own run of the same event gives 41.08 fJ for the whole event, twice
katrace's split group, at 0.5 fF (section 5.6). The cause of the twin's growth was not
traced.

5.6 signoff's energy items
~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff's own arcs check compares the rise plus fall energy of one group of each pin
at slew 10 ps and load 0.5 fF, within a factor of 1.35, for input pins too. On the output
pins the tables lie within 1.1% of its ngspice figures (at most a22oi_1 at tt_025C_1v80,
17.54 fJ against 17.72 fJ). signoff starts each edge from a DC operating point and measures it
with no event before it. Where the input's devices leave a node floating, that node
sits at the level the operating point gives, and the first event differs from the
repeated one that katrace writes. On most hidden groups the difference lies under
1.7 fJ and within signoff's floor. On a22oi_1 B1 at ff_n40C_1v95 in state A1&A2&B2 the
node between the pull-up stacks starts at VDD, and as B1 falls it drops to 0.86 V and
draws 2.6 fC through VPB, so signoff finds 3.508 fJ where the table gives 0.0003 fJ. In
the previous part's run, its own rising edge, which starts with the node low, gave
-1.476 fJ against the table's -1.477 fJ. That item stands in ``signoff/pending`` as a fault of the tool, with the own
hidden check of section 5.4 in its place. The table's value holds for an input that
toggles often. After an idle time long enough for leakage to recharge the node, which
was not measured, the first fall of B1 in that state costs about 3.6 fJ more at
ff_n40C_1v95 (signoff's deck of that fall gives 5.126 fJ against the table's 1.478 fJ),
drawn through VPB.

On the new cells' output pins the tables lie within 0.4% of signoff's figures, except
where fa_1 splits an event. There signoff's run gives the whole event, 41.08 fJ at
tt_025C_1v80 for A with B high and CIN low, twice the 20.52 fJ of COUT's group, and
signoff passes the item.

einvp_1's hidden group of A while TE is low fails signoff's item at every corner for the
same reason. signoff toggles A once from the operating point, where the floating Z sits
at the level that leakage gives, and finds 1.386, 1.21 and 1.439 fJ for rise plus fall at
tt_025C_1v80, ss_125C_1v62 and ff_n40C_1v95, where the tables give -0.773, -0.881 and
-1.002 fJ. In the previous part, katrace's own bench at tt_025C_1v80 gave +0.481 fJ when
started from the operating point, and -0.775 fJ and -0.796 fJ after one and three leading
pairs, so the table holds the repeated event. These items stand in ``signoff/pending`` as a fault of
the tool too, and the own hidden check stands in.

6. Accuracy against signoff's runs
----------------------------------

signoff simulates each table again at one grid point and at one point between grid
points, within 5% or 2 ps. Refinement takes 2% or 0.8 ps of that for interpolation.
The rest is left for the difference between katrace's run and signoff's run of the
same point, which is measured at signoff's grid points, where the table holds
katrace's own run. ``python -m katrace.report build/signoff/katrace/report.json``
lists them.

The figures below come from the signoff step of the 2-core CI run named in section 8,
read with that command and with signoff's items between grid points. The share is the
difference as a part of the 5% or 2 ps bound at that point. Where a table holds the
slowest of several side states, signoff gives the fastest and the slowest, and the table
is set against the slowest.

.. list-table::
   :header-rows: 1

   * - Points
     - Largest difference
     - Largest share of the bound
     - Median difference
   * - 312 grid points, katrace's run against signoff's
     - 3.02% (einvp_1 tt_025C_1v80 delay TE-Z fall, 3.98 ps of 131.54 ps), 23.8 ps (fa_1
       ss_125C_1v62 delay CIN-SUM rise, 0.58%)
     - 60.5% (einvp_1 tt_025C_1v80 delay TE-Z fall)
     - 0.17%
   * - 312 points between grid points, the table against signoff's run
     - 20.1% (nor2_1 ff_n40C_1v95 delay B-Y fall, 0.61 ps of 3.01 ps), 23.6 ps (fa_1
       ss_125C_1v62 delay CIN-SUM rise, 0.63%)
     - 45.8% (fa_1 tt_025C_1v80 slew B-SUM fall)
     - 0.40%

In the previous part's run the largest share at a grid point was 100%, fa_1's SUM rise
from A at ss_125C_1v62 with B low and CIN high (slew 28.2 ps, 0.5 fF), which katrace timed
after A's rise in the same transient: 52.27 ps in the table against 55.02 ps in signoff's
run, 0.001 ps inside the bound. That fall is now timed from the operating point
(section 2.1), and the table reads 54.82 ps. A deck of the test's own, which starts from
the operating point with A high and lets it fall once, gives 54.82 ps too
(``tests/test_history.py::test_sum_rise_from_the_operating_point_against_a_second_deck``,
within 1%). The largest share at a grid point is now einvp_1's enable fall at
tt_025C_1v80 (61%), where signoff too starts Z at the opposite rail from the operating
point, and between grid points fa_1's B-SUM fall at tt_025C_1v80 (46%).

The transient options were chosen by a study on the first-round decks of inv_1 at
tt_025C_1v80 and inv_8 at ss_125C_1v62, 169 transients each, against runs at reltol
1e-6 with a forced step of 1/200 of each edge. Every delay and slew lay within 0.1% or
0.05 ps of those runs, at most 0.86 of that bound. The same study found signoff's own
options up to 1.8% (45.8 ps) from them on the inv_8 deck.

The median error of the tables against the kit's own, from signoff's reference
check of the CI run of section 8, is 7.0% at tt_025C_1v80 over 11,000 entries and 17.3%
at ff_n40C_1v95 over 14,328, against a limit of 25% for plain netlists. mux2_1, whose
core is not the twin's, lies furthest at tt_025C_1v80 (14.3%), and einvp_1 at
ff_n40C_1v95 (27.9%). With the first six cells alone the figures were 5.1% and 17.3%,
and the three inverters alone gave 9.8% at ff_n40C_1v95 in the first part.

7. Mapping
----------

A small design of the project's own (``tests/cases/mapping/random_logic.v``, five
inputs, three outputs, among them (a & b) ^ c) is read by Yosys and mapped by ABC onto
the written library of each corner with the script ``yosys/map.ys``, inside signoff as
the bench ``python -m katrace.check.mapping``. The check fails on any warning or error
line of the Yosys log, on a mapped cell that the library lacks or that Yosys left
unmapped, and on any line of the netlist that it cannot read. ABC's default mapper
(``&nf``) crashes on a library without a buffer cell, so the script maps with ABC's
older ``map``, and it then proves the mapped netlist equivalent to the design through
the cells' Liberty functions. Two ABC notes are accepted. The genlib reader warns that it
cannot detect a buffer gate, which every read of a library of this set prints, since the
set has no buffer, and it notes that fa_1 is a multi-output cell, which its mapper
leaves out. In the runs named in section 8 every corner mapped the design onto 10 cells
(6 nand2_1, 3 inv_1, 1 a22oi_1), with no other warning and the equivalence proven.
mux2_1 and einvp_1 are not chosen for this design. A second design
(``tests/cases/mapping/registered_logic.v``, four flops on one clock with no reset, one of
them in a feedback loop, with logic before and after them) is mapped with
``yosys/map_registered.ys``: generic synthesis, ``dfflibmap`` onto the library's flop, then
the same ``abc`` recipe. The proof cuts every register open by name with ``expose
-evert-dff -shared`` in both the design and the netlist, so that each register's state is
an input and its next state and clock are outputs, refuses a register that stays uncut or
has no partner, and proves outputs and next states equal over every input and state with
``equiv_simple``, so the two agree on every cycle from matching start states. The check
fails where a register stays an internal Yosys cell, where the netlist's count of
registers differs from the design's, and where the library's flop lacks its ff group or
names a pin that the cell lacks. On every corner's library the design mapped onto 4
dfxtp_1, 9 inv_1, 12 nand2_1 and 4 nor2_1, with the proof passing and no warning beyond
the two accepted notes. The adder of the path correlation (``tests/cases/adder4/adder4.v``)
is the third design, mapped with ``yosys/map_adder.ys`` (``extract_fa`` and a techmap onto
fa_1, then ``dfflibmap`` and the same ``abc`` recipe) and proven in the same way. In the CI
run of commit b919fdc every corner's library took it onto 4 fa_1 and 14 dfxtp_1 with no
warning, and the correlation datasheet describes it. A library of the inverters alone
fails, because ABC cannot cover an AND with them (``tests/test_mapping.py``). ABC hangs
where TERM is unset and TMPDIR is long, which a first CI run of this part with an empty
environment met, so the check gives each run a TMPDIR directly under ``/tmp``.

8. Run time
-----------

The figures of this datasheet come from the runs below, all on this machine on 2026-12-20,
except where a paragraph names its own run. The nine cells' tables in ``libs/`` were first
written by one run of ``katrace`` with no arguments on a clean clone at commit 9214966, on
8 cores: it characterised the nine cells at three corners in 72,721 transients, 1141.6 s
of wall time and 8834.1 s of one core, and the cells' grids, the edge-history and
leading-event decisions and the settle figures of sections 2 to 5 are its own. The whole
set had taken 54,975 transients in the run of section 8.2 at commit 0031e1a, so this run
took 32% more, the falls timed apart and the edge-history study among them. Every table
in ``libs/`` was written again by the whole-set run of ten cells at commit db7e748 on
2026-12-21 (section 8.2), whose nine cells' tables equal those of 9214966 byte for byte
and whose dfxtp_1 tables are those of section 7 of the flop datasheet (katrace flop
dfxtp_1 datasheet).
The figures of the checks in sections 5.4, 5.5, 5.6, 6, 7 and 9.4 come from the 2-core run
of ``.ci/run`` at commit b2ebb39, before the flop joined the libraries (810 s in all). The
figures of the flop datasheet and the step times below come from the 2-core run of
``.ci/run`` on a clean clone at commit 1693c08 with an empty HOME, held to 2 cores with
``taskset -c 6,7`` while other runs used the remaining cores, which ended SIGNOFF OPEN
with only the tool's rows of section 5.6 open and caught all four planted faults. Its
``rebuilt`` check found the sample's fresh tables, the flop's among them, equal to
``libs/``. In that run the power check's worst rows at every corner and the disable
check's figures were those of the b2ebb39 run to the digits given, and the median energy
error against the twins, which now holds the flop's Q, was 19.7% at tt_025C_1v80 and 24.6%
at ff_n40C_1v95. The step times are the ones that ``.ci/run`` printed.

.. csv-table::
   :header: Step, 2 cores (s)
   :widths: 50 5

   installs,                                             25
   "unit tests, with the set-up check",                  87
   "characterisation of the sample, with the read-back", 462
   signoff with the four planted faults,                 720
   total,                                                1294

The CI total of 21.6 minutes stays under the 60 minutes allowed on 2 cores, and under the
45 minutes to which the sample may grow. Once the wire solver had joined, with its bench
and two more planted faults, the 2-core run of ``.ci/run`` at commit 31b88fa (clean
clone, empty HOME, ``taskset -c 6,7``) took 1,967 s: 34 s of installs, 86 s of unit
tests, 464 s of characterisation and 1,383 s of signoff. It ended SIGNOFF OPEN with the
same rows open and caught all six planted faults. The run at b2ebb39 took 810 s, 337 s of it for
the sample's characterisation. This machine's speed drifts by up to 40% within a day, so
the two totals say little of the cost of the flop, which the transient counts of section
8.1 give.

Four planted faults once ran a whole bench to read one figure that needs no simulation:
each gamma fault the wire bench, and the wrong-pin and widened-when faults the power
bench at three corners. Their figures now also come from two benches that simulate
nothing (``katrace.check.groups`` reads the written libraries and ``katrace.check.gamma``
fits one RC), and those faults name the rows of these benches. The table below sets the
2-core runs of ``.ci/run`` before and after this change side by side, each on a clean clone
with an empty HOME held to 2 cores with ``taskset -c 6,7``. The run before is that of
commit fab6b15, during which other runs of this session used the remaining six cores for
part of the time. It ended SIGNOFF FAIL on the lock check alone, since the locked limits
had moved on, and its signoff time is the total less the other steps. The run after is
that of commit 50577ba, with nothing else running on the machine, which also holds the
adder's path bench and ended SIGNOFF OPEN with only the tool's rows of section 5.6 open,
all six planted faults caught and ``rebuilt`` passing.

.. csv-table::
   :header: Step, fab6b15 (s), 50577ba (s)
   :widths: 50, 15, 15

   installs,                                              35,   39
   "unit tests, with the set-up check",                   109,  164
   "characterisation of the sample, with the read-back",  589,  528
   signoff,                                               1581, 900
   "of which the planted faults",                         982,  62
   total,                                                 2314, 1631

The faults step fell from 982 s to 62 s. The unit tests grew by the path's tests, two of
which run the whole adder in ngspice, and signoff by the path bench, which took 184 s,
169 s and 139 s at tt_025C_1v80, ss_125C_1v62 and ff_n40C_1v95 in the run after (section 7
of the correlation datasheet). The total of 27.2 minutes stays under the 45 minutes to
which the sample may grow.

The flop's setup and hold part made each constraint probe start from a real capture, cut
the own constraint check's search and added the plain deck to it. The 2-core run of
``.ci/run`` at commit 89b1ab2 (clean clone, empty HOME, ``taskset -c 6,7``, nothing else
running on the machine) took 2,336 s: 45 s of installs, 264 s of unit tests, 653 s of
characterisation and 1,374 s of signoff, 73 s of it the planted faults. It ended SIGNOFF
OPEN with only the tool's rows of section 5.6 open, caught all six planted faults and
passed ``rebuilt``. The plain deck took 270.9, 317.5 and 237.8 s of one core at
tt_025C_1v80, ss_125C_1v62 and ff_n40C_1v95 (section 6.1 of the flop datasheet). The
total of 38.9 minutes stays under the 45 minutes, with about 6 minutes to spare, so a new
part must buy back the minutes it adds.

The path energy part added the energy bench and the driver stages of the adder. The
2-core run at commit 9d7ec74 (same conditions) took 2,525 s, of which signoff took
1,615 s: the energy bench ran 117 s, 119 s and 160 s at tt_025C_1v80, ss_125C_1v62 and
ff_n40C_1v95, and the path bench, whose deck had grown from 18 to 38 instances, 212 s,
284 s and 204 s. The path's decks then took the energy run's truncation tolerance of 0.1,
which moves no figure of the path by more than 0.25 ps (section 11 of the correlation
datasheet). The 2-core run at commit 9ceb90a took 2,495 s: 54 s of installs, 269 s of unit
tests, 803 s of characterisation and 1,369 s of signoff, 74 s of it the planted faults,
with the path bench at 48 s, 59 s and 58 s and the energy bench at 104 s, 95 s and 118 s.
It ended SIGNOFF OPEN with only the tool's rows of section 5.6 open, caught all six
planted faults and passed ``rebuilt``. Its characterisation, whose code and sample had
not changed, took 803 s against 592 s in the run at 9d7ec74 and 653 s at 89b1ab2, so the
machine's speed varies by about a third from run to run. The total of 41.6 minutes stays
under the 45 minutes, and with the characterisation of the run before it would have been
38.1 minutes.

8.1 CI sample
~~~~~~~~~~~~~

CI characterises the cell-corners listed in ``.ci/sample`` afresh and reads every other
one back from the committed libraries in ``libs/``, timing, power, capacitance, leakage
and every ``when`` alike, into the same stored tables, so the written libraries hold
every cell at every corner (``katrace --sample .ci/sample``). signoff's ``rebuilt``
check compares the sample's fresh tables with the committed ones, and signoff and the
own checks judge every cell of the written libraries, the read-back ones too, so a
method change that leaves ``libs/`` stale fails CI. A committed library read back and
written again equals its source byte for byte, and a library that lacks a table or a
``when``, or whose functions differ from ``cells/cells.toml``, is an error
(``tests/test_readback.py``).

The sample holds inv_1 at every corner, because the supply and load-charge faults build
it, and one cell of each method at tt_025C_1v80: a22oi_1 for side states, leading events
and hidden power, einvp_1 for the three-state arcs, and mux2_1 for the transmission-gate
core that differs from its twin. nand2_1 and nor2_1 at tt_025C_1v80 were added because
they cost little. dfxtp_1 at tt_025C_1v80 joins with its CLK to Q, power, capacitance and
leakage, its constraints read back from ``libs/`` (``read-back-constraints`` in the sample
file), because their searches took 4,889.7 s of one core at tt in the whole-set run at
commit db7e748 (section 7 of the flop datasheet), about 41 minutes of the 2 cores, which
would take CI past 45 minutes. The own constraint check and signoff judge the read-back
constraints at every corner. The table gives each cell-corner's cost in the 2-core CI run
of section 8, as the one-core seconds of its chunks.

.. csv-table::
   :header: Cell-corner, Transients, One-core seconds
   :widths: 43 10 8

   inv_1 tt_025C_1v80,                            778,      16.6
   inv_1 ss_125C_1v62,                            "1,150",  23.5
   inv_1 ff_n40C_1v95,                            840,      17.6
   a22oi_1 tt_025C_1v80,                          "5,478",  242.8
   einvp_1 tt_025C_1v80,                          "1,726",  95.4
   mux2_1 tt_025C_1v80,                           "1,454",  113.7
   nand2_1 tt_025C_1v80,                          "1,134",  29.1
   nor2_1 tt_025C_1v80,                           "1,704",  36.3
   "dfxtp_1 tt_025C_1v80, constraints read back", 502,      285.8
   all nine,                                      "14,766", 860.8

Their wall time on 2 cores was 458.8 s, against 334.0 s for the first eight in the
previous part's CI run. A flop transient costs more than any other cell's, 0.57 s on
average, since every capture follows a leading capture of seven edges in all.

The sample may grow only while the CI total on 2 cores stays under 45 minutes, and fa_1
stays outside it. In the whole-set run its three corners took 1810.5 s, 2504.0 s and
1880.3 s of one core in 6,402, 8,714 and 7,302 transients, 6195 s in all, so fa_1 alone
would add about 52 minutes of the 2 cores.

8.2 Whole set on 2 cores
~~~~~~~~~~~~~~~~~~~~~~~~

``katrace`` with no arguments characterises every cell at every corner. Its run time on
2 cores is a benchmark, not a CI step. A run at commit 62251c8 on a clean clone, held to
2 cores with ``taskset -c 6,7`` while other runs used the remaining cores, took 4538.6 s
of wall time, 76 minutes, and 9043.9 s of one core for 72,721 transients, so the wall
time lies 0.4% above half of the single-core total. It wrote the three libraries equal
byte for byte to ``libs/``. The same benchmark at commit 0031e1a, before the falls timed
apart and the longer settle, took 5353.9 s of wall time and 10,669.8 s of one core for
54,975 transients. This machine's speed drifts by up to 40% within a day, so the two
times compare the methods only roughly, while the counts of transients are exact. The
table gives each cell's transients and one-core seconds over its three corners in both
runs, and its share of the later run's single-core total.

.. list-table::
   :header-rows: 1

   * - Cell
     - Transients at 0031e1a
     - One-core seconds at 0031e1a
     - Transients at 62251c8
     - One-core seconds at 62251c8
     - Share at 62251c8
   * - inv_1
     - 2,691
     - 65.8
     - 2,768
     - 57.3
     - 0.6%
   * - inv_4
     - 3,149
     - 180.6
     - 3,152
     - 158.9
     - 1.8%
   * - inv_8
     - 3,083
     - 337.3
     - 3,086
     - 278.4
     - 3.1%
   * - nand2_1
     - 4,304
     - 191.1
     - 4,310
     - 156.7
     - 1.7%
   * - nor2_1
     - 4,442
     - 188.5
     - 6,512
     - 168.5
     - 1.9%
   * - a22oi_1
     - 12,750
     - 1,103.9
     - 18,842
     - 939.3
     - 10.4%
   * - mux2_1
     - 5,171
     - 729.0
     - 5,189
     - 394.6
     - 4.4%
   * - fa_1
     - 12,998
     - 7,419.3
     - 22,418
     - 6,535.3
     - 72.3%
   * - einvp_1
     - 6,387
     - 454.5
     - 6,444
     - 354.7
     - 3.9%

The table and the paragraphs of this section before the flop's below hold the nine cells
of the previous part. The whole set of ten cells was run at commit db7e748, on a clean
clone with ``katrace`` and no arguments, on all 8 cores of this machine with nothing else
running, on 2026-12-21. It took 4,717.3 s of wall time (1 hour 19 minutes) and 33,525.6 s
of one core for 132,389 transients, of which 58,110 were the flop's constraint probes, and
wrote the three libraries in ``libs/``. The nine cells took 72,721 transients, the same
count as in the runs above, and 9,972.2 s of one core, 10% more than the 2-core benchmark
at 62251c8, which lies within this machine's drift, and their tables equal the committed
ones byte for byte. The flop took 59,668 transients and 23,553.3 s of one core, 70.3% of
the whole (section 7 of the flop datasheet). The table gives each cell's figures over its
three corners in this run.

.. csv-table::
   :header: Cell, Transients, One-core seconds, Share
   :widths: 20, 12, 14, 10

   inv_1,   "2,768",   62.6,      0.2%
   inv_4,   "3,152",   174.7,     0.5%
   inv_8,   "3,086",   281.4,     0.8%
   nand2_1, "4,310",   154.7,     0.5%
   nor2_1,  "6,512",   178.9,     0.5%
   a22oi_1, "18,842",  "1,126.0", 3.4%
   mux2_1,  "5,189",   569.1,     1.7%
   fa_1,    "22,418",  "7,052.3", 21.0%
   einvp_1, "6,444",   372.5,     1.1%
   dfxtp_1, "59,668",  "23,553.3", 70.3%
   all ten, "132,389", "33,525.6", 100%

The wall time is 1.13 times the one-core total over 8 cores: once the nine cells had
ended, the flop's constraint rounds, each waiting for the last of its decks, kept fewer
than 8 cores busy. On 2 cores the same one-core total would take about 4.7 hours, from
half of it as the 2-core runs above found within 1%, an estimate and not a run.

fa_1 takes 72% of the whole, and its transients grew by 72%, since thirteen of its
eighteen arcs and states (fourteen at ss_125C_1v62) time their fall apart. a22oi_1's grew
by 48% and nor2_1's by 47% for the same reason, and the other cells' by 3% or less, from
the edge-history study and a few points that refinement placed differently.

In the previous part's 2-core run at d091259 the characterisation of the first six cells
simulated 30,419 transients in 533 decks. Its wall time was 1215.7 s, and the chunks it
ran took 2407.6 s of one core in all, so the wall time lies 1.0% above the single-core
total divided by two, within the 15% allowed. The same commit run with ``--jobs 1`` on a
third core (``taskset -c 2``), at the same time as the 2-core run, took 2312.9 s, so the
wall time on 2 cores lies 5.1% above half of the single-core wall time. On 8 cores the
wall time was 279.7 s against 2198.9 s of one core, 1.7% above an eighth. In the 2-core
run one transient of a22oi_1 took 88 to 97 ms, one of inv_1 34 ms and one of inv_8 136
to 147 ms, counting the model load of each chunk. a22oi_1 took 49% of the single-core
total, since each of its three side states is simulated on the whole base grid with its
midpoints and cell centres.

The planted faults took 184 s of the signoff step in the 2-core CI run of section 8,
295 s in the run at commit c722d35 and 159 s before the libraries held mux2_1, fa_1 and
einvp_1. The supply fault
characterises inv_1 at ss_125C_1v62 alone and writes a library of that one cell, which
signoff judges with its fails item on inv_1. It took 27 s on 8 cores, where the three
inverters at the corner had taken 132 s in the first part.

Energy costs no transient of its own. The three inverters at three corners were
characterised on the same 2 cores (``taskset -c 0,1``), back to back, by the first
part's code (commit c0fe4aa) and by the code of commit 9766f21, on 2026-12-19. The first
took 320.6 s and the second 321.9 s, 0.4% longer, within the 10% allowed for energy.
Both simulated the same 8,914 transients.

The speed target of the three inverters at three corners in under 2 minutes on
2 cores was not met on 2026-12-19, when that run took 321 s, 2.7 times the target. The
refined grids need about four times as many transients as they have points, since
every axis midpoint and cell centre of the final grid is simulated.

9. MUX2, full adder and three-state inverter
--------------------------------------------

9.1 MUX2 core
~~~~~~~~~~~~~

mux2_1 is built on the project's own transmission-gate core, X = S ? A1 : A0. A0 and A1
each drive an input inverter, two transmission gates pass the inverted inputs under S
and its complement, and an output inverter restores the level, so no input drives a
pass gate. The core differs from the twin's, so ``cells.toml`` marks it
``topology = "differs"``, and each of its twelve devices takes the width of the twin's
device of the same role, as the table below gives. The builder refuses a template that
maps two devices onto one twin device, and it refuses a template marked ``same`` whose
nets cannot be renamed onto the twin's, gate, body and the drain and source pair of every
device alike (``tests/test_netlist.py``).

.. csv-table::
   :header: Device, Role, Twin device, W (um)
   :widths: 10 40 7 10

   "XPS, XNS",   select inverter,                            "X3, X10", "0.42, 0.42"
   "XPA0, XNA0", A0 input inverter,                          "X6, X1",  "0.42, 0.42"
   "XPA1, XNA1", A1 input inverter,                          "X4, X5",  "0.42, 0.42"
   "XPT0, XNT0", "A0 transmission gate, on while S is low",  "X0, X11", "0.42, 0.42"
   "XPT1, XNT1", "A1 transmission gate, on while S is high", "X2, X9",  "0.42, 0.42"
   "XPX, XNX",   output inverter,                            "X8, X7",  "1.0, 0.65"

A0 and A1 to X are positive unate, each with two side states. S to X is written as two
timing groups, positive with ``when`` !A0&A1 and negative with ``when`` A0&!A1, each with
one state. Hidden power is written for A0 while S is high, A1 while S is low and S while
A0 and A1 are equal, a group for each state.

9.2 Full adder
~~~~~~~~~~~~~~

fa_1 is the twin's mirror adder, device for device. COUT's arcs are positive unate.
SUM's arcs from A, B and CIN are positive in the states where the other two inputs are
equal and negative where they differ, so each is written as two timing groups, each with
its ``when`` and its own sense, nine timing groups in all. While one output is timed, the
other carries the lightest load of the index. No input toggle leaves both outputs still,
so fa_1 has no hidden power.

An input event that switches both outputs (A, B or CIN to COUT, and to SUM where the
other two inputs differ) draws its supply charge once. Its internal energy is split
equally between the two outputs' groups of that state, so OpenSTA, which adds the
internal power of every output that switches, counts it once. A second simulation of
one such event at tt_025C_1v80 (A rising with B high and CIN low, slew 0.1225 ns, both
outputs at 0.5 fF), integrating the supply currents with ngspice's own ``integ`` at
reltol 1e-5, gives the sum of COUT's rise_power and SUM's fall_power within 3%
(``tests/test_split.py``, which gives 13.45 fJ against the tables' 13.58 fJ on the
committed library).
Without the split the two tables would add up to twice the event.

9.3 Three-state inverter
~~~~~~~~~~~~~~~~~~~~~~~~

einvp_1 drives Z = !A while TE is high, and Z has ``three_state : "!TE"``. Its arcs are
A to Z (negative unate, with TE high as its only side state), TE to Z
three_state_enable (positive unate) and TE to Z three_state_disable (negative unate).
Each TE arc has two side states, A low, in which the driver drives Z high, and A high,
in which it drives Z low.

The enable arc is timed like any other, with Z starting at the rail opposite to the
level it is driven to. Before each enable edge Z is held there by a preset, a 1 mS
conductance to that rail, which comes on in the gap before the edge and goes off between
97% and 99% of it, just before the ramp. In a first trial at tt_025C_1v80 the preset
went off at 60% of the gap, and Z had drifted 13 mV from its rail by the edge, because the
stack node between the enable device and the input device leaks onto it, so the preset
now holds Z until the last moment. The preset and the pull are
current sources set to act as conductances by control sources, so that a control at
zero takes them out of the circuit exactly. The enable edge gives cell_rise and
rise_transition in state A low and cell_fall and fall_transition in state A high. The
stacked pull-up is weak at ss_125C_1v62. With the settle of 100 kohm x (C_load + 20 fF)
that the transients had in the earlier parts, the tail of the enable's charge into
141 fF was still flowing as the disable window opened, the standing current took it for
leakage, and the disable energy came out 1.25 fJ against 2.37 fJ with twice the settle
(2.38 and 2.40 fJ with four and eight times, in the same run of one enable transient at
0.12 ns). The own check found it in a signoff run on the first libraries of the previous
part, at 1.17 fJ against 2.37 fJ, and the enable transients were given twice the settle.
The settle check of section 2.2 now refuses that window
(``test_settle.py::test_enable_with_the_earlier_short_settle_is_refused``), and every
transient settles 200 kohm x (C_load + 20 fF).

The disable arcs are measured against a pull resistor. Z is pulled towards the rail
opposite its driven level through 1 Mohm, and the transient starts from the operating
point with TE high and the driver on against the pull, which TE then turns off. The
delay runs from TE's 50% crossing to where Z has left its driven rail by 10% of the
swing. Before the disable edge the driven level must lie within
2% of the swing from its rail, or the run is an error. cell_fall holds the delay of
state A low (1 to Z) and cell_rise that of state A high (0 to Z). Z floats after a
disable, and the next driver sets its slew, so rise_transition and fall_transition of
the disable arc are written as scalar zeros, which OpenSTA asks for. Most of the delay is
the pull's own time, 0.105 R (C_load + C_Z), so the tables grow with the load from
about 0.8 ns to 8.7 ns at tt_025C_1v80. The resistor is a compromise between the sag it
causes in the driven level and the delay it adds. Operating points of einvp_1 driving
against the pull, run once at each corner, gave the sags below as shares of the swing.

.. csv-table::
   :header: Pull, "Z driven high, tt / ss / ff", "Z driven low, tt / ss / ff"
   :widths: 8 22 21

   100 kohm, 8.27% / 11.05% / 7.04%, 2.80% / 4.78% / 1.84%
   1 Mohm,   0.83% / 1.11% / 0.71%,  0.28% / 0.48% / 0.18%
   10 Mohm,  0.08% / 0.11% / 0.07%,  0.03% / 0.05% / 0.02%

100 kohm would eat most of the 10% swing that the delay is read at, and 10 Mohm would
make the delay ten times longer again, so 1 Mohm is used. The disable check prints the
largest sag of its own runs (section 9.4).

The pull serves the disable delay only. The design review's case R17 found that a 10
Mohm pull inside the enable window adds 4.8 fJ to an 11.1 fJ enable event, so the enable
and disable energies come from the enable transients, which have no pull. In state A low
the enable energy is rise_power and the disable energy fall_power of the group with
``when`` !A, and in state A high the enable energy is fall_power and the disable energy
rise_power of the group with ``when`` A, since the disable leaves Z floating at the
level it had. The energies are unchanged to the last digit when the pull is made ten
times larger, while the disable delay grows more than fivefold
(``tests/test_tristate.py``).

Z's capacitance is measured with TE low, the driver off, as the charge that an outside
source delivers to Z over each edge divided by the swing, with the load taken out, in
both states of A. The larger is written. Hidden power of A is written for TE low, with Z
floating on the lightest load, since no driver holds it. A linear three-state inverter
of switches (``tests/cases/linear/einv.spice``) checks the method by hand: its disable
delay against the pull into 50 fF and the cell's 3 fF matches
R C ln((V0 - V_pull) / (V_end - V_pull)) within 1% for both states, a pull that stops
Z at 9.5% of the swing gives no crossing and an error while one at 10.5% gives a delay,
its enable delay matches 2 kohm x 13 fF x ln 2 within 5%, and its Z capacitance
with the driver off is the 3 fF within 1%.

9.4 Disable check
~~~~~~~~~~~~~~~~~

signoff does not simulate three_state_disable arcs, so the bench
``python -m katrace.check.disable`` holds them, at each corner. For every disable table
it draws four points with a fixed seed, off the grid in both axes, one of them in the last
slew interval and one in the last load interval, interpolates the table as OpenSTA does,
and measures the same delay afresh from its own deck (``decks/disable_check.sp``), with a
plain 1 Mohm resistor for the pull where the characteriser uses a controlled source, and
with signoff's model header of the corner. Its transient turns the driver on against the
pull and, one settle later, off, where the characteriser starts from the operating point
(section 9.3), so its figure also holds any difference between the two starts. The figure
is the largest error as a share of
5% or 2 ps, whichever is larger, and a run whose driven level sags more than 2% or whose
output never crosses the 10% level is an error. A switch-level three-state inverter gives
its hand RC value within 0.5% in the check's tests, and tables 10% high fail
(``tests/test_check_disable.py``). The table gives the figures of the CI run of section 8.

.. csv-table::
   :header: Figure, tt_025C_1v80, ss_125C_1v62, ff_n40C_1v95, Bound
   :widths: 52 12 12 12 5

   "disable delay, share of 5% or 2 ps",                 0.095, 0.242, 0.138, 1
   largest sag of the driven level (share of the swing), 0.83%, 1.11%, 0.71%, 2%

The worst point at every corner is the 0 to Z delay (cell_rise) at the lightest loads,
0.783 ns in the table against 0.786 ns at tt_025C_1v80 and 0.963 ns against 0.952 ns at
ss_125C_1v62 (slew 3.06 ns, 2.7 fF).

10. Flop
--------

The flop dfxtp_1 has its own datasheet, katrace flop dfxtp_1 datasheet. It gives the
flop's pins, its stored value and CLK to Q, the setup and hold search and tables, the power
of its clock and data events, its capacitance and leakage, its own checks and signoff's
items, and the runs that wrote its tables.

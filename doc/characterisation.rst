katrace characterisation datasheet
==================================

katrace characterises sky130_fd_sc_hd__inv_1, inv_4 and inv_8 on the sky130_fd_pr
devices of the sky130A kit and writes one Liberty library for each corner. Each cell's
netlist has the devices of its twin in sky130_fd_sc_hd, with the twin's widths and
lengths and with drain and source area and perimeter by the kit's schematic convention
(ad = as = 0.29 W, pd = ps = 2 (W + 0.29), in um). The device models are the kit's
continuous FET models of the corner's section in ``libs.tech/combined``, the same ones
that signoff loads. The section's legacy discrete models (RF, vpp capacitors, SONOS,
SRAM) are left out, since no cell uses them. A deck that only loads the tt models took
7.5 s with the whole section and 0.3 s without them, timed once on this machine, and
``tests/test_cell.py`` finds the same inv_1 delay to the last digit with both.

1. Corners
----------

Each corner takes its thresholds, units and slew derate from the kit Liberty header
of the same process, and its twins' index of slews and loads from the same file.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Header read from
     - Kit tables compared
   * - tt_025C_1v80
     - tt
     - 1.80
     - 25
     - sky130_fd_sc_hd__tt_025C_1v80
     - same
   * - ss_125C_1v62
     - ss
     - 1.62
     - 125
     - sky130_fd_sc_hd__ss_100C_1v60
     - none
   * - ff_n40C_1v95
     - ff
     - 1.95
     - -40
     - sky130_fd_sc_hd__ff_n40C_1v95
     - same

125 C is the upper edge of the device models' range. Nothing beyond it was
simulated. The kit ships no slow library at 125 C, so the ss corner has no kit table
to be compared with.

The three headers give the same values, listed below as read by the kit reader.

.. list-table::
   :header-rows: 1

   * - Attribute
     - Value
   * - time, voltage, current, leakage power units
     - 1ns, 1V, 1mA, 1nW
   * - capacitive load unit
     - 1 pf
   * - input and output thresholds, rise and fall
     - 50%
   * - slew lower and upper thresholds, rise and fall
     - 20% and 80%
   * - slew_derate_from_library
     - 1.0

2. Method
---------

An input is a straight ramp from rail to rail whose 20% to 80% time is the table's
slew, so a slew s lasts s / 0.6 from rail to rail. One transient carries both output
edges. The related pin rises, the output settles, and the pin falls. Delay is taken
between the 50% crossings of input and output, and slew between the 20% and 80%
crossings of the output divided by slew_derate_from_library. Each edge waits
2 ramps + 100 kohm x (C_load + 20 fF) + 0.3 ns before the next, and the output must
then lie within 0.1% of the swing from its rail, or the run is an error. A failed
measure, a non-zero exit of ngspice or a missing value is an error that names the
deck and its log, and no library is written. An integral whose window misses the run,
which ngspice prints as zero with a bound of nan, counts as a failed measure.

Every transient runs with ``method=trap reltol=3e-3 chgtol=1e-16 trtol=1e-3``, a first
step of 1/2000 and a largest step of 1/5 of the transient, and is set up by ``alter`` on
the input sources and the loads. The options were chosen for delay in the first part
and hold energy too (section 5). Each ngspice process runs on one thread, in a run
folder for each worker, and the pool has as many workers as the cores the process may
use.

Every side state that lets the related pin switch the output is simulated, and the
written table holds the slowest state at each point. The inverters have one state.

3. Grids
--------

Each table starts on its twin's 7 by 7 index. In each round the characteriser
simulates the midpoint of every interval along each axis and the centre of every
cell, and inserts the midpoint wherever bilinear interpolation misses by more than
2% or 0.8 ps, whichever is larger. A centre that misses while both of its axis
midpoints hold splits the axis along which the centre bends most. Refinement ends
after at most four rounds, and a table that still misses is an error. The four tables
of an arc share one index.

The grids below were written by the runs named in section 7. The ranges are the
twins' own, so only points inside them were added.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell
     - Slews x loads
     - Slew range (ns)
     - Load range (pF)
     - Rounds
     - Transients
   * - tt_025C_1v80
     - inv_1
     - 13 x 16
     - 0.01 to 1.5
     - 0.0005 to 0.1813
     - 2
     - 776
   * - tt_025C_1v80
     - inv_4
     - 13 x 16
     - 0.01 to 1.5
     - 0.0005 to 0.5631
     - 2
     - 776
   * - tt_025C_1v80
     - inv_8
     - 14 x 16
     - 0.01 to 1.5
     - 0.0005 to 1.0355
     - 2
     - 838
   * - ss_125C_1v62
     - inv_1
     - 15 x 19
     - 0.01 to 5.0
     - 0.0005 to 0.4097
     - 3
     - 1074
   * - ss_125C_1v62
     - inv_4
     - 19 x 19
     - 0.01 to 5.0
     - 0.0005 to 1.2169
     - 3
     - 1370
   * - ss_125C_1v62
     - inv_8
     - 19 x 18
     - 0.01 to 5.0
     - 0.0005 to 2.2293
     - 3
     - 1296
   * - ff_n40C_1v95
     - inv_1
     - 14 x 16
     - 0.01 to 1.5
     - 0.0005 to 0.2371
     - 2
     - 838
   * - ff_n40C_1v95
     - inv_4
     - 14 x 19
     - 0.01 to 1.5
     - 0.0005 to 0.7343
     - 3
     - 1000
   * - ff_n40C_1v95
     - inv_8
     - 14 x 18
     - 0.01 to 1.5
     - 0.0005 to 1.3513
     - 3
     - 946

The transients include the capacitance run, one for each cell and corner.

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

The table below gives the values written by the same runs, capacitance in fF and
leakage in pW.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell
     - Rise capacitance
     - Fall capacitance
     - Leakage, A low
     - Leakage, A high
   * - tt_025C_1v80
     - inv_1
     - 2.056
     - 2.056
     - 0.208
     - 2.711
   * - tt_025C_1v80
     - inv_4
     - 8.225
     - 8.226
     - 0.833
     - 10.84
   * - tt_025C_1v80
     - inv_8
     - 16.45
     - 16.45
     - 1.665
     - 21.69
   * - ss_125C_1v62
     - inv_1
     - 2.035
     - 2.034
     - 29.82
     - 25.83
   * - ss_125C_1v62
     - inv_4
     - 8.138
     - 8.138
     - 119.3
     - 103.3
   * - ss_125C_1v62
     - inv_8
     - 16.28
     - 16.28
     - 238.6
     - 206.7
   * - ff_n40C_1v95
     - inv_1
     - 2.096
     - 2.096
     - 0.00993
     - 9.448
   * - ff_n40C_1v95
     - inv_4
     - 8.385
     - 8.385
     - 0.0396
     - 37.79
   * - ff_n40C_1v95
     - inv_8
     - 16.77
     - 16.77
     - 0.0787
     - 75.58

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
breakpoints of the input sources.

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
ff_n40C_1v95 from the 2-core characterisation of section 7, against the same deck with
them taken out.

Every load capacitor returns to VGND behind its zero-volt source. The charge into VPWR and
VPB must equal the charge out of VGND, VNB and every input source within 1% or 0.01 fC,
or the run is an error that names the deck, the point and both charges. A 200 fF load
returned to node 0 instead fails this balance (``tests/test_power.py``).

Each output pin carries an internal_power group per related pin with rise_power and
fall_power on the arc's timing index, in the template ``katrace_power``
(input_transition_time, total_output_net_capacitance). The unit is time_unit x
voltage_unit x current_unit, 1 pJ for the kit's units. The energy tables are refined
with the timing tables, at 2.5% or 2.5 fJ, half of the power bound. In the runs named in
section 7 they inserted no point, and every table has the transient count of the first
part.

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

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell
     - Slew (ns)
     - Load (pF)
     - Reference rise / fall (fJ)
     - Chosen, difference (fJ)
     - Delay difference
   * - ff_n40C_1v95
     - inv_1
     - 1.5
     - 0.0005
     - 14.525 / 6.618
     - 0.001 / 0.001
     - 0.005%
   * - ff_n40C_1v95
     - inv_1
     - 0.01
     - 0.2371
     - 7.220 / -0.629
     - 0.000 / -0.017
     - 0.030%
   * - ff_n40C_1v95
     - inv_8
     - 1.5
     - 0.0005
     - 119.891 / 56.834
     - 0.012 / 0.011
     - 0.002%
   * - ff_n40C_1v95
     - inv_8
     - 0.01
     - 1.351
     - 57.711 / -5.031
     - -0.001 / -0.734
     - 0.007%
   * - ss_125C_1v62
     - inv_1
     - 5.0
     - 0.0005
     - 10.732 / 5.451
     - -0.005 / -0.004
     - 0.042%
   * - ss_125C_1v62
     - inv_1
     - 0.01
     - 0.4097
     - 5.233 / -0.171
     - 0.000 / 0.000
     - 0.019%
   * - ss_125C_1v62
     - inv_8
     - 5.0
     - 0.0005
     - 87.780 / 45.203
     - -0.041 / -0.029
     - 0.003%
   * - ss_125C_1v62
     - inv_8
     - 0.01
     - 2.229
     - 41.862 / -1.373
     - -0.002 / 0.000
     - 0.038%

The chosen options, the first part's ``method=trap reltol=3e-3 chgtol=1e-16 trtol=1e-3``,
lie within 0.05 fJ of the reference on every edge but one, and every delay within
0.05%. The falling edge of inv_8 at ff_n40C_1v95 into 1.351 pF, an energy of -5.03 fJ,
is 0.73 fJ low, which is 15% of the 5 fJ floor of the power bound. reltol 1e-3 removes
it, at a higher run time, and chgtol 1e-18 does not. abstol 1e-13 and the shorter
largest step move no energy by more than 0.002 fJ. reltol 1e-5 lies within 0.08 fJ of
the reference everywhere.

The own check of internal power is a bench that signoff runs at each corner
(``python -m katrace.check.power``). For every internal_power table of the written
library it draws four points with a fixed seed, off the grid in both axes and away from
the midpoints that refinement simulated: two anywhere, one in the last slew interval
and one in the last load interval. At each it interpolates the table as OpenSTA does and
runs the same event afresh, one edge a transient, from its own deck
(``decks/power_check.sp``) with signoff's model header of the corner, a longer settle
and its own window. The figure of each arc class is the largest error as a share of 5%
or 5 fJ, whichever is larger, and must not exceed 1, or signoff fails. A switch-level
linear cell whose rising output draws 3 fF x 1.8 V x 1.8 V = 9.72 fJ passes the check
with a share below 0.01, and a table of twice the energy, of the edges swapped or of the
load's charge kept fails it (``tests/test_check_power.py``). The table gives the
figures of the signoff step of the runs named in section 7.

.. list-table::
   :header-rows: 1

   * - Arc class
     - Corner
     - Points
     - Worst share
     - Worst point
   * - output
     - tt_025C_1v80
     - 24
     - 0.027
     - inv_8 rise_power, slew 1.427 ns, 404 fF: table 48.49 fJ, ngspice 48.35 fJ
   * - output
     - ss_125C_1v62
     - 24
     - 0.040
     - inv_8 rise_power, slew 4.461 ns, 101 fF: table 64.12 fJ, ngspice 63.92 fJ
   * - output
     - ff_n40C_1v95
     - 24
     - 0.126
     - inv_8 fall_power, slew 0.0205 ns, 1.204 pF: table -5.73 fJ, ngspice -6.36 fJ

The worst point lies where the study found the chosen options 0.73 fJ off.

The second bench (``python -m katrace.check.twins``) compares rise plus fall internal
energy with the twin's tables at the twin's own index points, 49 points for each pin and
related pin, and takes the median of the errors as a share of the twin's sum. The limit
is 40%. The kit ships no tables at ss_125C_1v62, so that corner is not compared. The
table gives the figures of the same runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - All cells
     - inv_1
     - inv_4
     - inv_8
   * - tt_025C_1v80
     - 10.9%
     - 15.7%
     - 10.8%
     - 7.2%
   * - ff_n40C_1v95
     - 18.1%
     - 19.7%
     - 20.8%
     - 15.0%

signoff's own arcs check compares rise plus fall energy of each pin at one grid point,
slew 10 ps and load 0.5 fF, within a factor of 1.35. In the same runs the tables lie
within 0.5% of its ngspice figures (inv_1 at tt_025C_1v80: 4.929 fJ against 4.916 fJ).

6. Accuracy against signoff's runs
----------------------------------

signoff simulates each table again at one grid point and at one point between grid
points, within 5% or 2 ps. Refinement takes 2% or 0.8 ps of that for interpolation.
The rest is left for the difference between katrace's run and signoff's run of the
same point, which is measured at signoff's grid points, where the table holds
katrace's own run. ``python -m katrace.report build/signoff/katrace/report.json``
lists them.

The figures below come from the signoff step of the runs named in section 7, read
with that command. The share is the difference as a part of the 5% or 2 ps bound at
that point.

.. list-table::
   :header-rows: 1

   * - Points
     - Largest difference
     - Largest share of the bound
     - Median difference
   * - 36 grid points, katrace's run against signoff's
     - 0.72% (inv_8 ss_125C_1v62 delay A-Y fall, 0.14 ps), 2.74 ps (inv_4
       tt_025C_1v80 slew A-Y rise, 0.28%)
     - 13.6% (inv_4 ss_125C_1v62 slew A-Y rise)
     - 0.27%
   * - 36 points between grid points, the table against signoff's run
     - 7.2% (inv_4 ff_n40C_1v95 delay A-Y fall, 0.33 ps of 4.63 ps), 5.48 ps
       (inv_1 tt_025C_1v80 delay A-Y fall, 1.53%)
     - 32.3% (inv_1 tt_025C_1v80 slew A-Y fall)
     - 0.44%

katrace's slews read 0.1% to 0.7% below signoff's at the grid points, so most of the
difference is a small bias of signoff's coarser step. The difference at grid points
takes at most 14% of the bound, and the 2% or 0.8 ps of refinement leaves 60% for it.

The transient options were chosen by a study on the first-round decks of inv_1 at
tt_025C_1v80 and inv_8 at ss_125C_1v62, 169 transients each, against runs at reltol
1e-6 with a forced step of 1/200 of each edge. Every delay and slew lay within 0.1% or
0.05 ps of those runs, at most 0.86 of that bound. The same study found signoff's own
options up to 1.8% (45.8 ps) from them on the inv_8 deck.

The median error of the tables against the kit's own, from signoff's reference
check of the same runs, is 4.9% at tt_025C_1v80 and 9.8% at ff_n40C_1v95, against a
limit of 25% for plain netlists.

7. Run time
-----------

Except where a paragraph names its own run, every figure of this datasheet comes from
two runs of ``.ci/run`` on clean clones of main, with an empty HOME, on 2026-12-19. One
ran at commit 9766f21 on the machine's 8 cores, the other at commit d6eb84f, which
changes tests only, held to 2 of them with ``taskset -c 0,1``. Both wrote libraries
equal byte for byte to those in ``libs/`` and ended SIGNOFF PASS. The step times below
are the ones that ``.ci/run`` printed.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores (s)
     - 2 cores (s)
   * - installs
     - 36
     - 37
   * - unit tests, with the set-up check
     - 24
     - 26
   * - characterisation, 3 cells at 3 corners
     - 141
     - 321
   * - signoff with the two planted faults
     - 202
     - 235
   * - total
     - 403
     - 618

Energy costs no transient of its own. The three inverters at three corners were
characterised on the same 2 cores (``taskset -c 0,1``), back to back, by the first
part's code (commit c0fe4aa) and by the code of commit 9766f21. The first took 320.6 s
and the second 321.9 s, 0.4% longer, within the 10% allowed for energy. Both simulated
the same 8,914 transients. The first part recorded 227 s for the same characterisation
on 2 cores, so the machine ran about 40% slower on this day, which is why the two were
timed back to back.

The speed target of the three inverters at three corners in under 2 minutes on
2 cores is not met. The run took 321 s on this day, 2.7 times the target. In the
2-core run one transient of inv_8 took 117 to 126 ms and one of inv_1 25 to 28 ms, and
the refined grids need about four times as many transients as they have points, since
every axis midpoint and cell centre of the final grid is simulated. The pool starts
the largest cells first.

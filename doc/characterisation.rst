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
deck and its log, and no library is written.

Every transient runs with ``method=trap reltol=3e-3 chgtol=1e-16 trtol=1e-3``, a first
step of 1/2000 and a largest step of 1/5 of the transient, and is set up by ``alter`` on
the input sources and the loads. Each ngspice process runs on one thread, in a run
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

The grids below were written by the runs named in section 6. The ranges are the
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

5. Accuracy against signoff's runs
----------------------------------

signoff simulates each table again at one grid point and at one point between grid
points, within 5% or 2 ps. Refinement takes 2% or 0.8 ps of that for interpolation.
The rest is left for the difference between katrace's run and signoff's run of the
same point, which is measured at signoff's grid points, where the table holds
katrace's own run. ``python -m katrace.report build/signoff/katrace/report.json``
lists them.

The figures below come from the signoff step of the runs named in section 6, read
with that command. The share is the difference as a part of the 5% or 2 ps bound at that point.

.. list-table::
   :header-rows: 1

   * - Points
     - Largest difference
     - Largest share of the bound
     - Median difference
   * - 36 grid points, katrace's run against signoff's
     - 0.72% (inv_8 ss_125C_1v62 delay A-Y fall, 0.14 ps), 2.71 ps (inv_4
       tt_025C_1v80 slew A-Y rise, 0.28%)
     - 13.7% (inv_4 ss_125C_1v62 slew A-Y rise)
     - 0.27%
   * - 36 points between grid points, the table against signoff's run
     - 1.61% (inv_1 tt_025C_1v80 slew A-Y fall)
     - 32.3% (the same point)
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

6. Run time
-----------

Except where a paragraph names its own run, every figure of this datasheet comes from
two runs of ``.ci/run`` on clean clones of main at commit 9d44dd5, with an empty HOME,
on 2026-12-19. One ran on the machine's 8 cores, the other was held to 2 of them with
``taskset -c 0,1``. Both wrote the same
libraries, equal to those in ``libs/``, and ended SIGNOFF PASS. The step times below
are the ones that ``.ci/run`` printed.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores (s)
     - 2 cores (s)
   * - installs
     - 27
     - 29
   * - unit tests, with the set-up check
     - 17
     - 19
   * - characterisation, 3 cells at 3 corners
     - 115
     - 227
   * - signoff with the planted fault
     - 132
     - 148
   * - total
     - 291
     - 423

The speed target of the three inverters at three corners in under 2 minutes on
2 cores is not met. The run took 227 s, 1.9 times the target. It simulates 8,914
transients. One transient of inv_8 takes about 87 ms and one of inv_1 about 16 ms,
and the refined grids need about four times as many transients as they have points,
since every axis midpoint and cell centre of the final grid is simulated. The pool
starts the largest cells first.

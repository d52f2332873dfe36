katrace characterisation datasheet
==================================

katrace characterises sky130_fd_sc_hd__inv_1, inv_4 and inv_8 on the sky130_fd_pr
devices of the sky130A kit and writes one Liberty library for each corner. Each cell's
netlist has the devices of its twin in sky130_fd_sc_hd, with the twin's widths and
lengths and with drain and source area and perimeter by the kit's schematic convention
(ad = as = 0.29 W, pd = ps = 2 (W + 0.29), in um). The device models are the kit's
continuous FET models of the corner's section in ``libs.tech/combined``, the same ones
that signoff loads. The section's legacy discrete models (RF, vpp capacitors, SONOS,
SRAM) are left out, since no cell uses them, which cuts a model load from 7.5 s to
0.3 s and leaves every result unchanged.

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

Every transient runs with ``method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15`` and a
largest step of 1/200 of the transient, on one thread for each ngspice process, in a
run folder for each worker. The pool has as many workers as the cores the process may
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

The grids below were written by the CI run named in section 6.

GRIDS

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

CAPLEAK

5. Accuracy against signoff's runs
----------------------------------

signoff simulates each table again at one grid point and at one point between grid
points, within 5% or 2 ps. Refinement takes 2% or 0.8 ps of that for interpolation.
The rest is left for the difference between katrace's run and signoff's run of the
same point, which is measured at signoff's grid points, where the table holds
katrace's own run. ``python -m katrace.report build/signoff/katrace/report.json``
lists them.

RUNTORUN

6. Run time
-----------

RUNTIME

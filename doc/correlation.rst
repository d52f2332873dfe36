katrace path correlation datasheet
==================================

A 4-bit ripple adder between flops is mapped onto katrace's cells, placed, routed
into a SPEF, and timed by OpenSTA on katrace's Liberty at each corner. The same
netlist and SPEF are simulated in ngspice with katrace's transistor netlists, and
OpenSTA's worst path is set against the crossings of the same pins. The path bench
(``python -m katrace.check.path``) does this at one corner, and signoff runs it at
every corner. The energy bench (``python -m katrace.check.energy``) runs the same netlist
and SPEF under a fixed activity vector and sets OpenSTA's ``report_power`` against
ngspice in its internal, switching and leakage parts (sections 8 to 11).

1. Design
---------

The design (``tests/cases/adder4/adder4.v``) registers A, B and CIN, adds them in a
ripple of four full adders, and registers SUM and COUT. Every bit is a port and a
register of its own, so that no bus index reaches the SPEF, the deck or the report
names. The clock and every input port reach the design through two library inverters,
because OpenSTA counts switching only on a net that an instance drives and an ideal
source returns most of its energy on the falling edge (case R23 of the design review).
The ideal sources of the deck and the testbench drive only the ports, and their energy
lies outside the design. Its instances are listed below.

.. csv-table::
   :header: "Instance", "Cell", "Connection"
   :widths: 30, 25, 45

   "clk_drive0, clk_drive1", "sky130_fd_sc_hd__inv_1, inv_4", "port clk to clk_n, clk_n to clk_d, the 14 CLK pins"
   "P_drive0, P_drive1 for each data port P", "sky130_fd_sc_hd__inv_1", "port P to P_n, P_n to P_d, the D of P_q_reg"
   "a0_q_reg to a3_q_reg, b0_q_reg to b3_q_reg", "sky130_fd_sc_hd__dfxtp_1", "D from aN_d or bN_d, Q to adderN"
   "cin_q_reg", "sky130_fd_sc_hd__dfxtp_1", "D from cin_d, Q (cin_q) to adder0 CIN"
   "adder0 to adder3", "sky130_fd_sc_hd__fa_1", "COUT of adderN (c1 to c4) to CIN of the next"
   "sum0_reg to sum3_reg", "sky130_fd_sc_hd__dfxtp_1", "D from SUM of adderN, Q to port sumN"
   "cout_reg", "sky130_fd_sc_hd__dfxtp_1", "D from c4, Q to port cout"

Yosys maps the design once onto the tt_025C_1v80 library (``yosys/map_adder.ys``):
generic synthesis, ``extract_fa`` with a techmap onto fa_1 (``yosys/fa_map.v``),
``dfflibmap`` onto dfxtp_1, and ABC's older ``map`` for any logic that remains, which
here is none. The driver inverters are instances of the design itself and pass through
unchanged. The flops take the names of the nets they drive and the full adders the
names of their bits. The mapped netlist is proven equal to the design with every
register cut open and paired by name, as in the mapping check, and the mapping check
maps the adder onto the library of every corner besides its other two designs. The same
netlist and SPEF are timed and simulated at every corner, so the corners differ only in
their libraries and devices.

2. Placement and routing
------------------------

The placement (``tests/cases/adder4/placement.csv``) puts every instance at its cell
centre on the unithd grid and every port on the die edge, in two groups 644 um apart:
the flops and adders of bits 0 and 1 in the west and those of bits 2 and 3 in the
east, with cout_reg in the west. Each data port's two inverters stand between the port
and its flop, and the clock's two near the clock port, midway between the groups. Two nets of the carry chain therefore cross the die,
c2 (adder1 COUT to adder2 CIN) and c4 (adder3 COUT to cout_reg D). Every pin of an
instance lies at the instance's point.

Each net is routed as a rectilinear tree: a met1 trunk at the driver's y from the
least to the greatest x of the net's pins, a met2 branch at each pin that lies off the
trunk, and a via where a branch leaves the trunk. Every wire is cut into sections of
at most 20 um, each section's resistance between its end nodes and its capacitance
split equally onto them. The SPEF holds wire parasitics only, and OpenSTA, the wire
solver and the deck add the pins' Liberty capacitance themselves. The layer values are
those of the sky130hd platform of OpenROAD-flow-scripts (its ``setRC.tcl``, the
``set_layer_rc`` lines), which a test reads on this machine and compares with the
constants of ``katrace/correlate/spef.py``.

.. csv-table::
   :header: "Layer", "Resistance (ohm/um)", "Capacitance (fF/um)"
   :widths: 30, 35, 35

   "met1", "0.8929", "0.172375"
   "met2", "0.8929", "0.136233"
   "via (met1 to met2)", "4.5 ohm each", ""

The routed nets of the path are listed below, with the Elmore delay from the driver
pin with the receivers' tt pin capacitance added, computed from the SPEF that the path
bench wrote in the CI run of commit b919fdc (``tests/test_spef.py`` holds the bounds
below, not these values). Every net that an instance drives carries at most 0.9 of its
driver's last load index at tt, wire and pins together (156.6 fF for fa_1), and the nets
off the path and the clock are under 15 um. The clock net clk_d, driven by clk_drive1
near the middle of the flops, is 740.6 um long (680.8 um of met1 and 14 branches of
met2) with 125.5 fF of wire, in the SPEF that the energy bench wrote in the 2-core CI run
of commit 9ceb90a.

.. csv-table::
   :header: "Net", "Routed", "Elmore delay (ps)"
   :widths: 20, 50, 30

   "cin_q", "9.20 um met1", "0.03"
   "c1", "9.20 um met1", "0.03"
   "c2", "644.00 um met1", "33.55"
   "c3", "9.20 um met1, 2.72 um met2, 1 via", "0.05"
   "c4", "644.00 um met1, 2.72 um met2, 1 via", "32.77"

OpenSTA reads the SPEF with no warning and finds no unannotated driver
(``tests/test_spef.py``), and the wire solver reads every net of it.

3. Timing
---------

OpenSTA (``tcl/path.tcl``) defines one corner named as katrace names it, reads the
corner's library, the mapped netlist and the SPEF, and defines a 10 ns clock on
``clk`` with propagated clock latency and a 0.1 ns transition on every input. It
reports the worst max path from a flop's CLK pin to a flop's D pin with the arrival,
slew and load at every pin, and for each cell stage the timing group used, found by
``report_edges`` (which names each group's ``when``) and ``report_dcalc`` (which gives
the slew and effective load of the lookup). It writes an SDF, which a second run
(``tcl/read_sdf.tcl``) reads back with no warning. The bench fails where a cell arc is
left without an annotation, and in the CI run of commit 21fa99f all 135 arcs of the design
(70 cell arcs and 65 net arcs) were annotated at every corner. A warning or error line in either log, or a report that
OpenSTA did not write, fails the bench.

4. Whole-path simulation
------------------------

The deck (``decks/path.sp``, filled by ``katrace/correlate/deck.py``) holds every
instance as katrace's transistor netlist (``build/netlists``), every net's RC tree from
the SPEF, one zero-volt source in series with each instance's VPWR and VPB, one between
each driver pin and its net's root, and a straight ramp on every input port, as the
characteriser drives its cells. It includes the model
header that signoff gives for the corner and runs with the kit's start-up settings
and the characteriser's transient options, with a truncation tolerance of 0.1 in place
of 1e-3 (section 11). The clock rises in the middle of each
cycle. The first rising edge loads the first cycle's inputs, so the state at time zero
does not matter, and the second launches the path's first edge.

The vector (``katrace/correlate/vector.py``) toggles the D port of the launching flop
and holds every other port. At each logic stage it sets the side pins to a state that
lets the stage's input switch its output in the sense of the timing group that OpenSTA
used. The fa_1 COUT arcs have no ``when``, so their tables hold the slower of two side
states. The bench therefore runs two vectors, one with the first state of each arc and
one with the last, and compares the slower path, as the tables assume. A crossing
that never comes fails the run.

Each path point is measured at its 50% crossing after the launching edge. A wire's
delay is taken three ways, each from the driver pin's 50% crossing to the load pin's:
OpenSTA's, ngspice's, and the wire solver's on the SPEF tree with the receivers' pin
capacitance added. The solver's root is driven by a ramp through ngspice's 20% and
80% crossings of the driver pin, with no driver resistance, as OpenSTA drives its wire
model from the driver pin (case R20 of the design review).

5. Results
----------

The figures below come from the path bench in the CI run of commit 21fa99f (a clean clone
with an empty HOME, on the 8-core machine), the first with the driver stages. At every
corner OpenSTA's worst path runs from a0_q_reg's CLK through adder0 (A to COUT) and the
carry chain to cout_reg's D, and every slew and load of it lies inside the library's
index. The whole path is listed first, with the delay of the slower vector that was
compared and that of the other vector.

.. csv-table::
   :header: "Corner", "OpenSTA (ns)", "ngspice (ns)", "Other vector (ns)", "Error (%)"
   :widths: 22, 18, 18, 22, 20

   "tt_025C_1v80", "2.72379", "2.73198", "2.73174", "-0.30"
   "ss_125C_1v62", "4.16701", "4.21137", "4.07395", "-1.05"
   "ff_n40C_1v95", "2.16640", "2.17496", "2.17221", "-0.39"

Each stage is listed below with the side state that the compared vector set. Every
fa_1 COUT group that OpenSTA used has no ``when``, and the flop's CLK to Q group is its
rising_edge arc. The clock now reaches the flops through clk_drive1 with a slew of about
0.4 ns at tt, against 0.1 ns from the port before, which moves each CLK to Q stage and at
tt makes the rising carry the slower path.

.. csv-table::
   :header: "Corner", "Stage", "Arc", "Side state", "OpenSTA (ps)", "ngspice (ps)", "Error (%)"
   :widths: 14, 10, 22, 14, 13, 13, 14

   "tt_025C_1v80", "a0_q_reg", "CLK rise to Q rise", "none", "319.25", "324.82", "-1.71"
   "tt_025C_1v80", "adder0", "A rise to COUT rise", "B=1, CIN=0", "151.54", "153.76", "-1.44"
   "tt_025C_1v80", "adder1", "CIN rise to COUT rise", "A=1, B=0", "942.10", "943.24", "-0.12"
   "tt_025C_1v80", "adder2", "CIN rise to COUT rise", "A=1, B=0", "303.52", "303.71", "-0.06"
   "tt_025C_1v80", "adder3", "CIN rise to COUT rise", "A=1, B=0", "941.13", "938.82", "+0.25"
   "ss_125C_1v62", "a0_q_reg", "CLK rise to Q fall", "none", "465.32", "476.75", "-2.40"
   "ss_125C_1v62", "adder0", "A fall to COUT fall", "B=0, CIN=1", "540.65", "537.92", "+0.51"
   "ss_125C_1v62", "adder1", "CIN fall to COUT fall", "A=0, B=1", "1137.99", "1133.72", "+0.38"
   "ss_125C_1v62", "adder2", "CIN fall to COUT fall", "A=0, B=1", "823.48", "865.07", "-4.81"
   "ss_125C_1v62", "adder3", "CIN fall to COUT fall", "A=0, B=1", "1133.53", "1131.51", "+0.18"
   "ff_n40C_1v95", "a0_q_reg", "CLK rise to Q rise", "none", "207.96", "210.69", "-1.30"
   "ff_n40C_1v95", "adder0", "A rise to COUT rise", "B=1, CIN=0", "108.78", "109.85", "-0.97"
   "ff_n40C_1v95", "adder1", "CIN rise to COUT rise", "A=1, B=0", "814.92", "816.87", "-0.24"
   "ff_n40C_1v95", "adder2", "CIN rise to COUT rise", "A=1, B=0", "156.54", "157.22", "-0.43"
   "ff_n40C_1v95", "adder3", "CIN rise to COUT rise", "A=1, B=0", "811.93", "812.24", "-0.04"

The largest stage error, -4.81% at ss_125C_1v62, is adder2 from CIN falling to COUT
falling, the one stage whose input is the far end of a long net (c2, driven by adder1's
COUT). The same stage read -3.51% at tt_025C_1v80 on its falling path before the driver
stages were added (CI run of commit b919fdc), and reads -0.06% on the rising path that
is now the slower one there. Its cause has not been traced. The table is indexed by the
20% to 80% slew of a straight ramp, and the waveform at the end of c2 is no ramp, which
is one candidate. The other stages lie within 2.5%, and the whole path within 1.1%.

The wires of the path are listed below three ways, in ps, each from the driver pin's 50%
crossing to the load pin's, with the solver's error against ngspice.

.. csv-table::
   :header: "Corner", "Net", "OpenSTA", "ngspice", "Solver", "Solver error (%)"
   :widths: 16, 12, 16, 16, 16, 24

   "tt_025C_1v80", "a0_q", "0.07", "0.08", "0.07", "-11.25"
   "tt_025C_1v80", "c1", "0.03", "0.03", "0.03", "-0.36"
   "tt_025C_1v80", "c2", "33.42", "33.87", "33.55", "-0.94"
   "tt_025C_1v80", "c3", "0.06", "0.05", "0.05", "+9.55"
   "tt_025C_1v80", "c4", "32.66", "33.60", "32.77", "-2.48"
   "ss_125C_1v62", "a0_q", "0.07", "0.07", "0.07", "-1.25"
   "ss_125C_1v62", "c1", "0.03", "0.02", "0.03", "+46.31"
   "ss_125C_1v62", "c2", "33.32", "33.49", "33.51", "+0.06"
   "ss_125C_1v62", "c3", "0.05", "0.05", "0.05", "+7.22"
   "ss_125C_1v62", "c4", "32.56", "32.77", "32.75", "-0.07"
   "ff_n40C_1v95", "a0_q", "0.08", "0.09", "0.07", "-18.81"
   "ff_n40C_1v95", "c1", "0.03", "0.03", "0.03", "+2.31"
   "ff_n40C_1v95", "c2", "33.46", "34.12", "33.61", "-1.50"
   "ff_n40C_1v95", "c3", "0.05", "0.06", "0.06", "-6.25"
   "ff_n40C_1v95", "c4", "32.66", "33.79", "32.79", "-2.96"

Nets c2 and c4 carry 32.8 to 34.1 ps of wire delay in ngspice at every corner, and the
other nets under 0.1 ps, where the solver's percentage errors stand on hundredths of a
ps. The solver's worst share of its 5% or 2 ps bound is 0.50, on c4 at ff_n40C_1v95
(1.00 ps), and OpenSTA's wire delays lie within 1.13 ps of ngspice. The run times of the
bench are in section 7.

6. Bounds and tests
-------------------

The rows below are held by signoff at every corner. The path bound is the
specification's 10%, and the wire bound is that of the wire solver, 5% or 2 ps.

.. csv-table::
   :header: "Row", "Figure", "Bound"
   :widths: 25, 40, 35

   "path_delay", "path.delay_share", "at most 1, a share of 10% of the ngspice delay"
   "path_wire_nets", "path.wire_nets_20ps", "at least 2 nets of 20 ps or more"
   "path_wire_solver", "path.wire_solver_share", "at most 1, a share of 5% or 2 ps"
   "path_index", "path.outside_index", "0 slews or loads outside the index"

The tests hold each bound just past its limit (``tests/test_path.py``), pick the worst
stage in both orders, and refuse a SPEF net that names a pin the netlist lacks, a path
report that OpenSTA did not write, a failed measure, a vector that does not sensitise
the path, and a mapped netlist with a cell that is not in the library. The SPEF writer
is compared at net c4 with a hand sum of its wire's resistance and capacitance
(``tests/test_spef.py``). One stage, adder2 from CIN to COUT without parasitics, is
replayed by hand from the tt table at its slew and load
(``test_path.py::test_one_stage_replayed_from_the_liberty_table``).

7. Run time
-----------

The path bench runs inside signoff at each corner and maps, routes and times the design
afresh before it runs its two decks side by side. In the 2-core run of ``.ci/run`` at
commit 9ceb90a (clean clone, empty HOME, ``taskset -c 6,7`` with nothing else running)
it took 48 s at tt_025C_1v80, 59 s at ss_125C_1v62 and 58 s at ff_n40C_1v95, beside
signoff's other checks. In the 2-core run at commit 9d7ec74, whose decks ran at the
characteriser's truncation tolerance of 1e-3, it took 212 s, 284 s and 204 s. The deck
holds 232 resistors and 245 capacitors from the SPEF and 38 instances of 494 transistors
in all (19 inv_1 of 2, one inv_4 of 8, 4 fa_1 of 28 and 14 dfxtp_1 of 24), and runs two
clock cycles and half a period of settle.

8. Energy method
----------------

The energy bench runs the mapped netlist and its SPEF three times under one activity
vector and sets the energies of the runs against each other over one window of whole
cycles. The clock period is 10 ns at every corner, which the ss path of 4.1 ns meets
with margin.

.. csv-table::
   :header: "Run", "Tool", "Activity", "Gives"
   :widths: 16, 30, 18, 36

   "gate level", "Icarus on models that Yosys writes from the library's functions (``yosys/models.ys``)", "zero delay", "a VCD of every net"
   "transistor level", "ngspice on the path's deck, with a supply meter on every instance and a zero-volt source at every driver pin", "with glitches", "each instance's supply charge, each net's charge on each edge, and the 50% crossings of every pin"
   "power", "OpenSTA ``report_power`` (``tcl/power.tcl``) on the gate-level VCD and on one that katrace writes from ngspice's crossings", "as read", "internal, switching and leakage power of each instance and of the design"

The activity vectors (``tests/cases/adder4/activity.txt``, 36 cycles, and
``activity_short.txt``, 12 cycles, both of seed 23) are written by
``python -m katrace.correlate.activity``. Each opens with three cycles at rest
(a = 0000, b = 1111, cin = 0), then carries up through all four bits (cin = 1) and back
down, then holds random cycles, and closes with three more cycles at rest. The first two
cycles load the input and output flops, so the window runs from a quarter period into
the third cycle to a quarter period past the last, N - 2 cycles of a vector of N. Each
cycle of it holds one clock rise, the adder's evaluation, one clock fall and, except the
last, one data change. The window opens and closes in the same state, so every net has
as many rising as falling edges and the energy stored on the wires is the same at both
ends. In the last cycle no flop moves, which gives the flops' clock energy on its own.

The ngspice run writes every pin's voltage and every source's current into a raw file.
Each edge is a 50% crossing, with its slew read between the library's slew thresholds
and divided by the slew derate. An edge whose swing turns back before it passes both
thresholds is a partial edge, and it takes the slew of a straight ramp with its slope at
the crossing. The charge of an edge is that of its net's driver-pin source from halfway
after the edge before to halfway before the edge after. The run uses the characteriser's
transient options with a truncation tolerance of 0.1 in place of 1e-3 (section 11).

katrace writes the VCD of the ngspice run from the crossings of each net's driver pin,
with every instance pin declared on its net's code in a scope named after its instance,
since OpenSTA 3.1.0 matches a VCD to the netlist by pin and reads nothing from a
variable named after an internal net. The gate-level VCD is written the same way from
Icarus's dump. Each ``read_vcd`` is followed by ``report_activity_annotation``. Every
pin of the netlist must carry an activity read from the VCD, or from the clock's
definition on the clock network, where OpenSTA takes two transitions a period whatever
the VCD holds. The toggles that OpenSTA reads on each net must equal ngspice's edges
within half a toggle, and a VCD whose scope matches nothing, a net renamed or a net read
with no toggles fails the bench (case R26 of the design review). OpenSTA averages a VCD
over its first to last timestamp, which are the window's ends, so its power times the
window's length is its energy.

The parts are defined as in the table below. VDD times the charge delivered on the
rising edges of an instance's output nets leaves its supply as switching energy, so the
internal part of ngspice is what remains after that charge and the leakage are taken
off. Over the window every net's rising and falling edges pair up, so that charge and
half of VDD times the charge of every edge agree.

.. csv-table::
   :header: "Part", "ngspice", "Replay", "OpenSTA"
   :widths: 13, 33, 29, 25

   "internal", "each instance's supply energy, less VDD times the charge of its nets' rising edges and its leakage", "Liberty energies of the events that ngspice shows", "``report_power`` internal"
   "switching", "half of VDD times the charge of every edge of every net", "as ngspice", "``report_power`` switching"
   "leakage", "operating points of each instance in each state it visits, times the time spent there", "Liberty leakage of the same states and times", "``report_power`` leakage, from state probabilities"
   "total", "the supply energy of every instance", "the sum of the three", "``report_power`` total"

The replay (``katrace/correlate/replay.py``) reads each output edge at the slew of the
input edge that caused it, the load of its net (wire from the SPEF and the receivers'
Liberty pin capacitance) and the levels of the other inputs. The cause is the latest
input edge that can move the output to the level it enters, because the A and B of an
adder arrive a few ps apart from flops of one clock and the later of two can leave
COUT still. An fa_1 edge that switches both outputs reads both outputs' groups, since
the characteriser split its energy between them. An input edge that moves no output
reads the pin's hidden power under the other pins' levels, and where the cell has no
such group (fa_1 and the inverters, whose every lone input edge moves an output) it is
counted as uncovered. The flop's events are read as in the flop sequence check. The
leakage of ngspice comes from operating points (``decks/state_leakage.sp``), because the
transient's standing current at tt and ff is the solver's gmin floor (case R27).

The flop's clock energy is read in the last cycle of the window, in which no flop
moves: ngspice's internal part of the 14 flops there, against OpenSTA on a VCD cut to
that cycle and the replay of the same cycle.

9. Energy results
-----------------

The figures below come from ``python -m katrace.check.energy --full`` at commit 7e8a6b5,
which ran the 36-cycle vector at the three corners side by side on the committed
libraries and the kit's models, on the 8-core machine with nothing else running, in
347 s. Each is in fJ a cycle of the window (34 cycles), which is the energy per
operation. The error is that of the comparison that the bench bounds: OpenSTA with
ngspice's activity against ngspice for the total and switching, and the replay against
ngspice for the internal part and leakage.

.. csv-table::
   :header: "Corner", "Part", "ngspice", "Replay", "OpenSTA, ngspice's activity", "OpenSTA, zero delay", "Error (%)", "Bound (%)"
   :widths: 14, 10, 11, 11, 14, 13, 10, 9

   "tt_025C_1v80", "internal", "552.52", "538.78", "576.54", "554.78", "-2.49", "5"
   "tt_025C_1v80", "switching", "757.80", "757.80", "768.56", "743.28", "+1.42", "10"
   "tt_025C_1v80", "leakage", "0.0028", "0.0028", "0.0028", "0.0028", "0.00", "10"
   "tt_025C_1v80", "total", "1310.33", "1296.59", "1345.11", "1298.07", "+2.66", "10"
   "ss_125C_1v62", "internal", "455.98", "443.58", "474.80", "456.51", "-2.72", "5"
   "ss_125C_1v62", "switching", "613.45", "613.45", "620.26", "599.85", "+1.11", "10"
   "ss_125C_1v62", "leakage", "0.0446", "0.0446", "0.0446", "0.0446", "0.00", "10"
   "ss_125C_1v62", "total", "1069.47", "1057.08", "1095.11", "1056.40", "+2.40", "10"
   "ff_n40C_1v95", "internal", "659.85", "632.73", "675.12", "651.31", "-4.11", "5"
   "ff_n40C_1v95", "switching", "880.02", "880.02", "881.53", "876.71", "+0.17", "10"
   "ff_n40C_1v95", "leakage", "0.0075", "0.0075", "0.0075", "0.0075", "0.00", "10"
   "ff_n40C_1v95", "total", "1539.88", "1512.76", "1556.66", "1528.03", "+1.09", "10"

The energy per operation that the users budget is therefore 1310 fJ at tt_025C_1v80,
1069 fJ at ss_125C_1v62 and 1540 fJ at ff_n40C_1v95 by ngspice, and OpenSTA with
ngspice's activity reads 1.1% to 2.7% high. The replay misses the internal part by
2.5% to 4.1%, on the low side. The glitches that never reach 50% account for it: the
drivers deliver charge beyond their nets' edges worth 22.3, 19.1 and 34.6 fJ a cycle at
the supply (tt, ss, ff), which stays in ngspice's internal part and which neither the
replay nor OpenSTA sees. The replay also reads nothing for 68 or 69 input edges that no
group covers, the near-simultaneous A and B edges of an adder that leave its outputs
still, and no lookup fell outside a table's index. OpenSTA's internal part reads 6.7% to
7.0% above the replay and 2.3% to 4.3% above ngspice. OpenSTA and the replay read the
same tables under the same activity, so that difference is OpenSTA's own averaging of
slews and side states. The leakage of the
replay and of the operating points agree to better than 0.001%, since both read the same
states for the same times, and OpenSTA's leakage from state probabilities lies within
0.23% of them.

The clock net and the flops' clock energy are listed below, in fJ a cycle.

.. csv-table::
   :header: "Corner", "Clock net, ngspice", "Clock net, OpenSTA", "Flop clock, ngspice", "Flop clock, replay", "Flop clock, OpenSTA"
   :widths: 16, 16, 16, 16, 16, 20

   "tt_025C_1v80", "467.02", "467.02", "264.39", "264.76", "264.65"
   "ss_125C_1v62", "377.37", "377.37", "214.30", "214.34", "214.34"
   "ff_n40C_1v95", "549.94", "549.95", "318.06", "318.65", "318.22"

The clock net (clk_d, 125.5 fF of wire and 14 CLK pins) takes 36% of the energy per
operation at every corner, and the flops' own clock energy another 20%, so the clock
costs the adder more than its logic. OpenSTA's clock net agrees with ngspice's delivered
charge to 0.002% and its flop clock energy to 0.1%.

The zero-delay activity reads the total 1.8% to 3.5% lower than ngspice's activity in
OpenSTA, which is what the missing glitches cost. The glitch edges of the ngspice run,
beyond those of the zero-delay run, are listed below for each net that has any. The sum
outputs of the upper bits glitch while the carry ripples, as expected of a ripple adder.

.. csv-table::
   :header: "Corner", "Net", "ngspice edges", "Zero-delay edges", "Glitch edges", "Share (%)"
   :widths: 18, 10, 18, 18, 16, 20

   "tt_025C_1v80", "c3", "18", "14", "4", "22"
   "tt_025C_1v80", "c4", "20", "16", "4", "20"
   "tt_025C_1v80", "s1", "24", "18", "6", "25"
   "tt_025C_1v80", "s2", "32", "14", "18", "56"
   "tt_025C_1v80", "s3", "28", "16", "12", "43"
   "ss_125C_1v62", "c3", "18", "14", "4", "22"
   "ss_125C_1v62", "c4", "20", "16", "4", "20"
   "ss_125C_1v62", "s1", "24", "18", "6", "25"
   "ss_125C_1v62", "s2", "32", "14", "18", "56"
   "ss_125C_1v62", "s3", "28", "16", "12", "43"
   "ff_n40C_1v95", "c3", "18", "14", "4", "22"
   "ff_n40C_1v95", "s1", "24", "18", "6", "25"
   "ff_n40C_1v95", "s2", "34", "14", "20", "59"
   "ff_n40C_1v95", "s3", "28", "16", "12", "43"

Over all nets 44 of 978 edges at tt and ss, and 42 of 976 at ff, are glitch edges
(4.5% and 4.3%).

10. Energy bounds and tests
---------------------------

The rows below are held by signoff at every corner, on the short vector of 12 cycles
(10 in the window), and each fails CI when it is missed. The total, internal and
switching bounds are the specification's, and leakage is held to 10% of itself, because
at ss and 125 C it is some 0.004% of the total and a share of the total would pass a
tenfold error (case R27).

.. csv-table::
   :header: "Row", "Figure", "Bound"
   :widths: 28, 32, 40

   "path_energy_total", "energy.total_share", "at most 1, a share of 10% of ngspice's total"
   "path_energy_internal", "energy.internal_share", "at most 1, a share of 5% of ngspice's internal part"
   "path_energy_switching", "energy.switching_share", "at most 1, a share of 10% of ngspice's switching"
   "path_energy_leakage", "energy.leakage_share", "at most 1, a share of 10% of ngspice's leakage"
   "path_energy_index", "energy.outside_lookups", "0 replayed slews or loads outside the index"

In the 2-core CI run of commit 9ceb90a the short vector gave the shares below, and no
replayed lookup fell outside an index.

.. csv-table::
   :header: "Corner", "Total", "Internal", "Switching", "Leakage", "Energy per operation (fJ)"
   :widths: 20, 14, 14, 14, 14, 24

   "tt_025C_1v80", "0.1006", "0.4795", "0.0163", "0.0000", "1162.84"
   "ss_125C_1v62", "0.0882", "0.5609", "0.0167", "0.0000", "946.92"
   "ff_n40C_1v95", "0.1028", "0.4106", "0.0173", "0.0000", "1370.10"

The short vector's energy per operation lies about 11% under the full vector's, because
6 of its 10 window cycles are the rest cycles, the ripple and the idle end, against 6 of
34 in the full vector, and a cycle at rest moves little but the clock.

The tests (``tests/test_energy.py``) hold each bound just inside and just past its limit
on both sides, pick the worst part in both orders, and refuse a net that OpenSTA reads
with other toggles than ngspice shows, a net that closes the window at another level
than it opened, a zero-delay run that opens it at other levels, and a flop that moves
in the idle cycle. ``tests/test_sta_power.py`` refuses a VCD whose scope matches
nothing, a VCD with one net renamed, a power report with a section removed and parts
that do not sum, and holds OpenSTA's switching of one net to half of its capacitance
times VDD squared per toggle. ``tests/test_waves.py`` refuses a raw file that is cut
short, an instance without a supply source and a supply source whose current is
missing, and works out two figures by hand on a short chain of inverters at tt: the
charge into a net on its rising edge against its SPEF wire and its receiver's Liberty
pin capacitance times VDD (within 10%), and the first inverter's supply energy less that
charge against the replay of its two events from the tables. The replay of one fa_1
event is worked out from the four table values around it
(``tests/test_replay.py``), and inv_1's leakage in each state from a lone device of its
size (``tests/test_state_leakage.py``).

11. Energy run time and tolerance
---------------------------------

The ngspice run uses a truncation tolerance of 0.1 in place of the characteriser's
1e-3. ``tools/energy_tolerance.py`` ran the short vector at 1e-3, 0.1 and 1 at each
corner, the three tolerances side by side, with the code of commit 8921ff3 and other runs sharing the
machine. The table below gives the change of each part at 0.1 and at 1
from its value at 1e-3, and the wall seconds of each run on its own core.

.. csv-table::
   :header: "Corner", "trtol", "Seconds", "Internal (%)", "Switching (%)", "Total (%)", "Flop clock (%)"
   :widths: 16, 10, 12, 15, 15, 14, 18

   "tt_025C_1v80", "1e-3", "451.9", "0", "0", "0", "0"
   "tt_025C_1v80", "0.1", "122.4", "+0.072", "0.000", "+0.029", "+0.106"
   "tt_025C_1v80", "1", "73.1", "+0.434", "+0.001", "+0.176", "+0.855"
   "ss_125C_1v62", "1e-3", "459.9", "0", "0", "0", "0"
   "ss_125C_1v62", "0.1", "125.0", "+0.063", "0.000", "+0.026", "+0.083"
   "ss_125C_1v62", "1", "63.8", "+0.324", "+0.003", "+0.135", "+0.436"
   "ff_n40C_1v95", "1e-3", "477.7", "0", "0", "0", "0"
   "ff_n40C_1v95", "0.1", "136.7", "+0.103", "0.000", "+0.042", "+0.142"
   "ff_n40C_1v95", "1", "70.3", "+0.683", "+0.001", "+0.279", "+0.918"

At 0.1 every part moves by 0.11% or less and the flop clock line by 0.15% or less, a
fiftieth of the internal bound, at a quarter of the cost. The seconds are those of the
whole bench, with the mapping, the gate-level run, three OpenSTA runs, the operating
points and the replay.

The path's two decks take the same tolerance. ``tools/path_tolerance.py`` ran the path
bench at 1e-3 and at 0.1 at each corner, on the kit's models and with the code of commit
9ceb90a, the other corners' runs sharing the machine, and the table gives the wall seconds of each
bench, its two decks side by side, and the largest change of the path, of a stage and of
a wire from 1e-3.

.. csv-table::
   :header: "Corner", "Seconds at 1e-3", "Seconds at 0.1", "Path (ps)", "Stage (ps)", "Wire (ps)", "Solver share"
   :widths: 16, 14, 14, 12, 12, 12, 20

   "tt_025C_1v80", "141.6", "47.7", "+0.02", "-0.13", "+0.01", "0.4168 to 0.4218"
   "ss_125C_1v62", "165.4", "57.6", "+0.13", "-0.25", "+0.04", "0.0116 to 0.0266"
   "ff_n40C_1v95", "143.5", "50.5", "+0.01", "+0.05", "-0.01", "0.5007 to 0.4957"

Every figure of the path moves by 0.25 ps or less, a tenth of a ps or less on the wires,
against bounds of 10% of the path and 5% or 2 ps of a wire, and the decks run in about a
third of the time. The path figures of section 5 were taken at 1e-3.

In the same CI run the energy bench took 104 s at tt_025C_1v80, 95 s at ss_125C_1v62 and
118 s at ff_n40C_1v95 beside signoff's other checks. The full vector at the three
corners takes 347 s of wall time on 8 cores (section 9).

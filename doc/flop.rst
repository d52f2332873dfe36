katrace flop dfxtp_1 datasheet
==============================

dfxtp_1 is a positive-edge D flop of 24 devices, connected as the twin's: a clock
inverter and buffer, a data inverter, a master latch (a pass gate open while CLK is low,
an inverter and a clocked feedback), a slave latch of the same form open while CLK is
high, and the output inverter. Four of its pass devices are special_nfet_01v8 of
0.36 um, which keep the twin's model name. The flop is characterised with the same models,
corners and transient options as the other cells, which the characterisation datasheet
(katrace characterisation datasheet) describes in its opening and in sections 1 and 2.

1. Pins
-------

In Liberty the cell has ``ff ("IQ", "IQ_N") { next_state : "D"; clocked_on : "CLK"; }``, Q
has ``function : "IQ"`` and CLK has ``clock : true``. Its pins are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Tables
   * - CLK
     - input, clock
     - capacitance, hidden power of the clock's events that leave Q still
   * - D
     - input
     - capacitance, setup_rising and hold_rising related to CLK, hidden power in each
       clock phase
   * - Q
     - output
     - rising_edge arc from CLK (non_unate), output power related to CLK

2. Stored value and CLK to Q
----------------------------

With CLK low the master follows D and the slave holds the stored value. The design
review had found that the operating point gives Q equal to the inverse of D, which holds
at tt_025C_1v80 only: at ss_125C_1v62 the operating point gave Q low for either D, and
at ff_n40C_1v95 it gave Q high for either D, because the idle slave latch settles in
whichever state Newton's method reaches first. Every flop transient therefore starts from
an operating point with the stored value preset. A 1 mS conductance, set by a control
source, holds the slave node s1 at the wanted rail for the operating point and is taken
out between 20 and 25 ps, 75 ps before the first edge. Since the latch holds the same
level, the release moves nothing, and the charge balance and settle check of every
window confirm it. The standing current of a first edge is read from 40 ps on.

CLK to Q is timed on the clock's rise storing D, with Q starting at the other level: D = 1
gives cell_rise and rise_transition, and D = 0 gives cell_fall and fall_transition, both
measured at every point of the timing index, which is refined as the other cells' are. The
same transients give Q's rise_power and fall_power related to CLK. The leading-event study
of section 5.2 of the characterisation datasheet found that a capture following an
unmeasured capture of the same kind moves the energy by 0.29 fJ (rise) and 0.23 fJ (fall)
at tt_025C_1v80, more than 0.5%, so every capture is measured after one, and its delay and
slew are read at its first clock edge, which starts from the preset operating point.
Neither edge follows another, so no edge-history study is needed.

3. Setup and hold
-----------------

3.1 Search
~~~~~~~~~~

Setup and hold are found by bisection on the offset between the data's and the clock's
50% crossings, positive for data before the clock in setup and for data after the clock
in hold. Each probe is one short transient that starts from a real capture: the preset of
section 2 holds the slave at Q's first level for the operating point only, then a first
clock pulse (1 ns high, 1 ns low after its fall, at the probe's clock slew) captures that
level from D. A setup probe then moves D to the new level at the offset and raises the
clock. A hold probe first moves D to the level to be stored (1 ns before the bracket
opens, at the probe's data slew), then raises the clock and moves D away at the offset.
The probe is judged as follows, a fixed window after the probed clock's 50% crossing.

* Q must lie within 0.1% of the swing of its first level just before the probed clock
  edge, else the probe is an error.
* Q stored if it lies within 10% of the swing of its new rail as the window closes. A
  probe whose Q never crosses, or still lies between the two levels, is not stored and
  fails, never an error.
* A stored probe passes if its CLK to Q delay, to Q's last crossing of 50%, is at most
  10% longer than the reference.
* Windows close at three times the reference delay after the clock's crossing.

The limit is the offset at which either criterion first fails, since a probe passes only
where both hold. The full bracket reaches half of each ramp and 1.5 ns beyond, on either
side of the clock's crossing. Each search ends once its bracket is no wider than 0.2 ps,
a tenth of the 2 ps floor, and writes the bracket's passing end. The probes carry the
lightest load of the timing index (0.5 fF).

* **Reference.** The points of a table at one clock slew share one reference probe: the
  data edge at the far end of the full bracket of the index's slowest data slew, at the
  fastest data slew, with a window of 5 ns. It must store. It is never an end of a narrow
  bracket. ``tools/reference_study.py`` puts the data edge at the far end of each data
  slew's own bracket and finds that CLK to Q moves with the data slew by 0.36 ps (0.11%)
  or less at every corner (table below).
* **Full bracket.** A point of a table's first round is bisected on the full bracket:
  its far end, the near end (which must fail), then halvings, 16 to 19 probes a point.
* **Narrow bracket.** A point of a later round lies between bisected points, and starts
  from a narrow bracket around the value that the table interpolates there. The bracket
  reaches the largest miss of the table's last judgement, at least 1 ps, on either side.
  Both ends are probed first, in one round. Where the near end passes or the far end
  fails, the search takes up the full bracket, so that a bad guess costs probes and
  never changes a value.

Refinement keeps arithmetic midpoints (case R28 of the katrace design review, section 5).

The table gives the reference study's figures, from ``tools/reference_study.py --corner``
run with the code of commit db7e748 on the libraries that commit 89b1ab2 holds, at clock
slews of 0.01 and 1.0 ns and five data slews of each index, its ends among them.

.. csv-table::
   :header: "Corner", "Table", "Clock slew (ns)", "CLK to Q, fastest data slew (ps)", "CLK to Q, slowest data slew (ps)", "Spread over five (ps)"
   :widths: 14, 26, 10, 14, 14, 12

   "tt_025C_1v80", "setup_rising rise_constraint", 0.01, 199.510, 199.402, 0.108
   "tt_025C_1v80", "setup_rising rise_constraint", 1, 320.141, 320.154, 0.013
   "tt_025C_1v80", "setup_rising fall_constraint", 0.01, 175.389, 175.385, 0.006
   "tt_025C_1v80", "setup_rising fall_constraint", 1, 287.821, 287.834, 0.012
   "tt_025C_1v80", "hold_rising rise_constraint", 0.01, 175.391, 175.383, 0.008
   "tt_025C_1v80", "hold_rising rise_constraint", 1, 287.823, 287.833, 0.010
   "tt_025C_1v80", "hold_rising fall_constraint", 0.01, 199.511, 199.402, 0.109
   "tt_025C_1v80", "hold_rising fall_constraint", 1, 320.140, 320.155, 0.015
   "ss_125C_1v62", "setup_rising rise_constraint", 0.01, 326.244, 325.917, 0.327
   "ss_125C_1v62", "setup_rising rise_constraint", 1, 564.473, 564.249, 0.223
   "ss_125C_1v62", "setup_rising fall_constraint", 0.01, 286.023, 285.979, 0.049
   "ss_125C_1v62", "setup_rising fall_constraint", 1, 516.242, 516.209, 0.032
   "ss_125C_1v62", "hold_rising rise_constraint", 0.01, 286.026, 285.970, 0.056
   "ss_125C_1v62", "hold_rising rise_constraint", 1, 516.239, 516.203, 0.036
   "ss_125C_1v62", "hold_rising fall_constraint", 0.01, 326.221, 325.866, 0.355
   "ss_125C_1v62", "hold_rising fall_constraint", 1, 564.448, 564.203, 0.245
   "ff_n40C_1v95", "setup_rising rise_constraint", 0.01, 131.465, 131.401, 0.064
   "ff_n40C_1v95", "setup_rising rise_constraint", 1, 161.938, 162.057, 0.119
   "ff_n40C_1v95", "setup_rising fall_constraint", 0.01, 122.804, 122.809, 0.006
   "ff_n40C_1v95", "setup_rising fall_constraint", 1, 144.399, 144.431, 0.032
   "ff_n40C_1v95", "hold_rising rise_constraint", 0.01, 122.804, 122.808, 0.006
   "ff_n40C_1v95", "hold_rising rise_constraint", 1, 144.404, 144.432, 0.032
   "ff_n40C_1v95", "hold_rising fall_constraint", 0.01, 131.464, 131.401, 0.063
   "ff_n40C_1v95", "hold_rising fall_constraint", 1, 161.940, 162.058, 0.118

3.2 Tables
~~~~~~~~~~

Each table starts on the twin's constraint index (three points an axis, 0.01, 0.5 and
1.5 ns at tt and ff, 0.01, 2.5 and 5 ns at ss, from the ss_100C_1v60 header) and is
refined on its own bisected values to 2% or 0.8 ps, at axis midpoints and cell centres,
with up to eight rounds. index_1 is the clock's slew and index_2 the data's, as the kit's
template has them. The tables in ``libs/`` come from the whole-set run of section 7 at
commit db7e748, where each probe starts from a real capture and the search is that of
section 3.1. The tables before it come from the runs at commit 613ff33 of the same section,
whose probes started from the latch preset and took 18 probes a point.

Each cell of the table gives, for the run before and the run after, the table's size
(clock by data slews), the rounds of refinement it took, its points, its probes and the
one-core seconds of its probes. The runs before did not count seconds by table: their
figures are each corner's one-core total less the 306.4, 329.6 and 311.0 s of the rest of
the cell-corner in the run after, shared among the tables by probes (0.157, 0.162 and
0.156 s a probe at tt, ss and ff), an estimate and not a count. The run after counts each
deck's seconds to its probes by transients. The last two columns give the range of the
table after, and the points of the table that started from a narrow bracket and, of those,
the ones that fell back to the full bracket. The references are among the probes (17 to
39 a table).

.. csv-table::
   :header: "Corner", "Table", "613ff33: size, rounds, points, probes, s", "db7e748: size, rounds, points, probes, s", "Range (ps)", "Narrow, fell back"
   :widths: 12, 22, 22, 22, 12, 10

   "tt_025C_1v80", "setup_rising rise_constraint", "10 x 9, 4, 323, 5,814, 914", "10 x 9, 4, 323, 3,052, 1,209", "19.4 to 207.1", "298, 0"
   "tt_025C_1v80", "setup_rising fall_constraint", "11 x 5, 3, 189, 3,402, 535", "11 x 5, 3, 189, 1,944, 775", "29.3 to 629.5", "164, 0"
   "tt_025C_1v80", "hold_rising rise_constraint", "10 x 10, 4, 361, 6,498, 1,022", "10 x 10, 4, 361, 3,352, 1,331", "-145.3 to -6.2", "336, 0"
   "tt_025C_1v80", "hold_rising fall_constraint", "12 x 5, 3, 207, 3,726, 586", "16 x 7, 4, 403, 3,871, 1,574", "-497.3 to 27.1", "378, 30"
   "ss_125C_1v62", "setup_rising rise_constraint", "17 x 13, 6, 825, 14,850, 2,400", "17 x 13, 6, 825, 8,769, 3,328", "-18.2 to 655.7", "800, 6"
   "ss_125C_1v62", "setup_rising fall_constraint", "20 x 9, 5, 663, 11,934, 1,929", "20 x 9, 5, 663, 7,324, 2,742", "-176.3 to 1654.5", "638, 18"
   "ss_125C_1v62", "hold_rising rise_constraint", "16 x 13, 6, 775, 13,950, 2,255", "16 x 13, 6, 775, 7,546, 2,867", "-447.5 to 30.9", "750, 4"
   "ss_125C_1v62", "hold_rising fall_constraint", "19 x 13, 8, 925, 16,650, 2,691", "18 x 13, 7, 875, 8,644, 3,297", "-1291.8 to 245.2", "850, 9"
   "ff_n40C_1v95", "setup_rising rise_constraint", "13 x 11, 5, 525, 9,450, 1,471", "12 x 12, 4, 529, 4,600, 1,840", "19.9 to 147.7", "504, 0"
   "ff_n40C_1v95", "setup_rising fall_constraint", "11 x 5, 3, 189, 3,402, 529", "11 x 5, 3, 189, 1,944, 784", "52.9 to 531.2", "164, 0"
   "ff_n40C_1v95", "hold_rising rise_constraint", "9 x 12, 4, 391, 7,038, 1,095", "9 x 12, 4, 391, 3,548, 1,424", "-138.1 to 11.4", "366, 0"
   "ff_n40C_1v95", "hold_rising fall_constraint", "12 x 8, 6, 345, 6,210, 967", "13 x 8, 5, 375, 3,516, 1,435", "-461.3 to -15.2", "350, 20"
   "all three", "twelve tables", "5,718 points, 102,924 probes, 16,394 s", "5,898 points, 58,110 probes, 22,606 s", "", "5,598, 87"

The probes fell by 44%, to 58,110 over the three corners, with 9.9 probes a point against
18, and 1.6% of the narrow brackets fell back. The one-core seconds rose by about 38%,
since a probe now simulates a clock pulse, and for hold D's move, before its edge: 0.389 s
a probe against about 0.159 s. The hold of a falling D at tt_025C_1v80 grew from 207 to
403 points (12 x 5 to 16 x 7) and holds 30 of the 87 fallbacks. The other tables kept their
points within 9%.

In first runs with four rounds allowed, the setup of a rising D at ff_n40C_1v95 still
missed by 0.86 ps against the 0.8 ps floor, in the interval of clock slews next to
0.01 ns, where each round only halves the interval, and with six allowed the hold of a
falling D at ss_125C_1v62, whose index reaches 5 ns, still missed by 1.10 ps at a data
slew of 0.049 ns. Constraint tables are therefore allowed eight rounds, and the table
above shows the rounds that each used.

**Cause of the hold difference.** The independent deck of case R24 of the katrace design
review (section 5), whose start state comes from a first clock pulse and which loads the
kit's whole model section at reltol 1e-5, found the ff table of the hold of a falling D,
written with the method's former start from a latch preset, optimistic by 4.29 ps at a
clock slew of 1.0481 ns and a data slew of 0.0192 ns, 2.06 times the 5% or 2 ps bound. The
study ``tools/hold_study.py``, as it stood at commit 7f99fe2 (it alters the probe code of the
former preset start and left the checkout with that start), traced the difference to it. It
bisected the hold of a falling D at clock and data slews of 0.01 ns in katrace's own probe
code and in a plain deck of its own (a first clock pulse, the whole model section, gear
at reltol 1e-5, 1 ps steps, Q's 50% crossing, a reference data edge 3 ns late), changing
one factor at a time from each side. The start alone moved the hold by the whole
difference, and every other factor (model subset, tolerances, steps, the reading of Q,
the reference probe, a longer lead) by 0.1 ps or less. Its results are listed below, each
the hold in ps, from runs on this machine of commit d94fd64 at ff_n40C_1v95 and of the
working tree of commit eaf1982 at the other two corners (``--start-only``, which runs each
side's own deck and its start changed).

.. csv-table::
   :header: "Corner", "Preset start (ps)", "First clock pulse (ps)", "Miss (ps)", "Share of the bound"
   :widths: 20, 20, 22, 16, 22

   "tt_025C_1v80", "-58.180", "-54.246", "3.93", "1.45"
   "ss_125C_1v62", "-87.201", "-81.693", "5.51", "1.35"
   "ff_n40C_1v95", "-44.063", "-41.194", "2.87", "1.39"

The preset start gave the table's value to the digits in both decks, and the pulse start
the same value in both. The node ``mfp``, between the pull-ups of the master's feedback,
floats while CLK is low. From the preset's operating point it sat at VPWR, while after a
real capture of 0 and D's rise it is coupled above VPWR (2.27 V against 1.95 V at ff),
and at the clock edge that charge helps the master to the new data, so the hold is less
negative. Presetting ``mfp`` to its pulse level as well gave the pulse value within 0.1 ps
at ff.

The method was at fault, and every probe now starts from a real capture (section 3.1).
With that start, the search of the constraint check (``katrace.check.constraint.bisect``),
run in the working tree that became commit f59043b, gives the hold of a falling D at clock
and data slews of 0.01 ns as -54.246 ps at tt_025C_1v80, -81.647 ps at ss_125C_1v62 and
-41.286 ps at ff_n40C_1v95, within 0.1 ps of the study's pulse start at every corner, and
the plain deck of the constraint check (section 3.3) gives -41.240 ps at ff_n40C_1v95 at
the same point, in the same working tree. The three tables were written again by the
whole-set run of section 7, and their left-out rows left ``signoff/pending``. In the same
search the start moved the setup of a rising D at tt_025C_1v80 at clock and data slews of
0.5 ns from 105.39 ps to 106.05 ps, and the table written in section 7, with its shared
reference, holds 105.96 ps there, the value that the independent deck of case R24 read.

At the independent deck's four grid points and its off-grid point, the plain deck of
section 3.3 now reads the ff table of the hold of a falling D within 0.75 ps, from
``tools/plain_points.py --corner ff_n40C_1v95 --kind hold_rising --table fall_constraint``
with the code of commit 1bd66d3 on the libraries of section 7. Each point took 33 probes
and none fell back to the full bracket.

.. csv-table::
   :header: "Clock slew (ns)", "Data slew (ns)", "Table (ps)", "Plain deck (ps)", "Share of 5% or 2 ps", "Before: table, independent deck (ps)"
   :widths: 12, 12, 12, 12, 14, 24

   0.01,   0.01,     -41.286, -41.270, 0.008, "-44.06, -41.10"
   1.0,    0.01,     -35.874, -36.624, 0.375, "-39.45, -35.73"
   1.0,    0.040625, -48.554, -49.047, 0.201, "-52.23, -48.55"
   1.5,    0.01,     -64.985, -66.204, 0.368, "-67.59, -64.99"
   1.0481, 0.0192,   -42.480, -42.679, 0.093, "-46.00, -41.71"

A constraint table that still misses its refinement bound after the last round is left out
of the written library in the same way. The rest of the cell is written, katrace prints the
table's row with its miss and bound in ps, and the run fails where ``signoff/pending`` does
not list it. The read-back and the own checks accept an absent table only where the list
names it, and the constraint check reports it as listed (``tables_listed``), not passed.

3.3 Second simulation
~~~~~~~~~~~~~~~~~~~~~

The constraint check (section 6.1) runs a second simulation that does not rest on
katrace's probe code: a plain deck (``decks/constraint_plain.sp``, driven by
``katrace.check.plain``) at one grid point of each constraint table and corner, drawn with
a fixed seed. The deck loads the kit's whole model section for the corner, integrates by
gear at reltol 1e-5 with steps of at most 10 ps, carries 0.5 fF on Q and has no preset:
each probe starts from a first clock pulse (2 ns high, 1 ns low) that captures Q's first
level, and for hold D then moves to the level to be stored, 1 ns before the bracket. A
probe stores where Q lies past half the supply as the window closes, its delay is read to
Q's last 50% crossing, and it passes where that delay is at most 10% longer than the
reference, whose data edge lies 3 ns beyond both ramps' halves. Windows close at three
reference delays. The search probes the ends and 15 inner points of a bracket of the
bound (5% or 2 ps) around the table's value, then the 15 inner points of the part where
the outcome changes, a resolution of 1/128 of the bound. Where an end does not keep its
sense it takes up a full bracket of both ramps' halves and 1.5 ns on either side for four
rounds. Near a shallow pushout the solver's noise in Q's delay, some 0.05 ps at
ff_n40C_1v95, makes neighbouring probes flicker, and each round goes on from its last
failing probe, the stricter side, and counts the passing probes below it. The share of
the table's difference in 5% or 2 ps is signoff's ``constraint.plain_share`` row
(``setup_hold_plain``), and the check prints the deck's points, probes and one-core
seconds. Its figures are those of section 6.1.

A hand-written deck (``tests/cases/flop/setup_plain.sp``), which loads the kit's whole
model section, runs at reltol 1e-4 and sets its start state by a first clock pulse,
holds the written setup of a rising D of the tt table at clock and data slews of 0.5 ns
(``test_flop.py::test_plain_deck_stores_at_the_written_setup_and_not_30_percent_short``):
it stores the rising D there, and with the data edge 30% later Q stays low. At the written
value, 105.96 ps in the library of section 7, its CLK to Q delay is 9.95% longer than with
the data edge 3 ns early, within the method's 10%, in a run of the deck on the libraries of
commit 89b1ab2. The case
``test_plain_deck_at_the_written_setup_keeps_its_pushout_within_ten_percent``, which
stood as a listed miss at 11.1% against the former table's 105.39 ps, now passes.

4. Power of the flop's events
-----------------------------

4.1 Groups and energies
~~~~~~~~~~~~~~~~~~~~~~~

Every event of the flop is written under one group, as the table gives. Each hidden group
holds one state of D and Q, or of CLK and Q, so that a table never takes values from
another state's runs, and each is measured after one unmeasured event of the same kind in
the same state, from a stored value preset as in section 2.

.. list-table::
   :header-rows: 1

   * - Event
     - Written under
     - Sequence of the transient (measured edges last)
   * - CLK rises with D different from Q
     - Q, related_pin CLK, rise_power or fall_power
     - CLK rise (timed), fall, D toggles, CLK rise, fall, D toggles back, CLK rise
   * - CLK rises with D equal to Q
     - CLK, ``when`` D&Q or !D&!Q, rise_power
     - CLK rise, fall, rise, fall
   * - CLK falls with D equal to Q
     - CLK, ``when`` D&Q or !D&!Q, fall_power
     - as above
   * - CLK falls with D different from Q (the master flips)
     - CLK, ``when`` D&!Q or !D&Q, fall_power, its rise_power zero
     - CLK rise, D toggles, CLK fall, D back, CLK rise, D toggles, CLK fall
   * - D toggles while CLK is low
     - D, ``when`` !CLK&Q or !CLK&!Q
     - D rise, fall, rise, fall
   * - D toggles while CLK is high
     - D, ``when`` CLK&Q or CLK&!Q
     - CLK rise, then D toggles four times

The clock's rise with D different from Q switches Q, so its energy is Q's, and the
rise_power of the groups ``when`` D different from Q is written as zeros. Edges that are
not measured ramp at the measured edge's slew. The table gives each event's energy at a
slew of 0.1225 ns (the middle of the index) and Q's at the lightest load.

.. csv-table::
   :header: Event (fJ), tt_025C_1v80, ss_125C_1v62, ff_n40C_1v95
   :widths: 34 12 12 12

   "Q rises (CLK rises, D high, Q low)", 22.50, 18.88, 25.88
   "Q falls (CLK rises, D low, Q high)", 24.60, 20.31, 28.54
   "CLK rises, D&Q",                     7.18,  6.00,  8.36
   "CLK rises, !D&!Q",                   7.49,  6.22,  8.77
   "CLK falls, D&Q",                     11.77, 9.57,  13.99
   "CLK falls, !D&!Q",                   11.44, 9.34,  13.57
   "CLK falls, D&!Q (master flips)",     21.20, 17.39, 24.90
   "CLK falls, !D&Q (master flips)",     22.64, 18.02, 27.54
   "D rises, !CLK&Q",                    10.50, 8.87,  11.94
   "D falls, !CLK&Q",                    13.22, 11.08, 15.22
   "D rises, CLK&Q",                     0.37,  0.48,  0.33
   "D falls, CLK&Q",                     3.63,  3.12,  4.17

4.2 Clock cycles
~~~~~~~~~~~~~~~~

At tt_025C_1v80 the master's flip on a falling clock costs 21.2 fJ (D high, Q low) and
22.6 fJ (D low, Q high), against 21.7 fJ in the design review's run. In a cycle in which Q
rises at the clock's rise (22.50 fJ) and D falls while the clock is high (3.63 fJ), the
flip at the clock's fall is 22.64 fJ of 48.77 fJ, 46%, which no group would hold without
the groups of D different from Q. Two clock cycles of a pipeline in which D toggles while
CLK is low and Q follows at each rise cost, at tt_025C_1v80 and 0.1225 ns, the events
below.

.. csv-table::
   :header: "Event of two cycles, D toggling each cycle", fJ, share
   :widths: 26 5 5

   "D rises, CLK low (!CLK&!Q)", 10.50, 11%
   "CLK rises, Q rises",         22.50, 24%
   "CLK falls, D&Q",             11.77, 13%
   "D falls, CLK low (!CLK&Q)",  13.22, 14%
   "CLK rises, Q falls",         24.60, 26%
   "CLK falls, !D&!Q",           11.44, 12%
   total of two cycles,          94.03, 100%

In a cycle in which D holds still, only the clock's hidden rise and fall are spent,
7.18 fJ and 11.77 fJ with D and Q high.

5. Capacitance and leakage
--------------------------

CLK's capacitance is measured on both edges of a transient in which the first rise
switches Q and the second does not, for either D, and D's with the clock low and high, Q
at either level. The larger of the measured states and edges is written. Leakage is
written for each of the eight states of CLK, D and Q. An operating point steered by a
nodeset does not hold the latch where ngspice falls back on gmin stepping, as it did at
ff_n40C_1v95, where four of the eight copies came out holding the other value, and a
preset left on adds its own current, about 1% of the leakage at tt. Each state is
therefore a copy of the flop on its own supplies, preset for the operating point and
released, and its supply power is read after a quiet transient at gmin 1e-15, at 150 ns
and 199 ns, which must agree within 0.1%. At tt_025C_1v80 the read matched an operating
point steered by a nodeset, which holds there, within 0.03% in every state, and the copy's
Q must lie at its stored level.

The table gives the written capacitances and the spread of leakage over the eight
states.

.. csv-table::
   :header: Figure, tt_025C_1v80, ss_125C_1v62, ff_n40C_1v95
   :widths: 43 14 16 14

   CLK capacitance (fF),                          1.3312,         1.3064,           1.3659
   D capacitance (fF),                            1.0902,         1.0564,           1.1284
   "leakage, least to largest state (pW)",        10.13 to 20.49, 217.67 to 241.46, 26.45 to 52.86
   "cell_leakage_power, mean of the states (pW)", 15.27,          228.35,           39.64

6. Checks
---------

6.1 Own power and constraint checks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The power check (section 5.4 of the characterisation datasheet) covers the flop's groups
with its own runs: Q's tables at four unseen points each, with a leading capture, and each
hidden group at three unseen slews and one grid slew, with the check's longer settle. It
also counts, for the clock and for D, the groups that the flop's events need and that the
pin lacks, and the groups that match no event, and it adds to the count of hidden ``when``
strings that admit a switching state every clock group with a non-zero rise_power whose
``when`` admits D different from Q. The constraint check
(``python -m katrace.check.constraint``) draws four pairs of clock and data slews for each
of the four constraint tables with a fixed seed, off the grid in both axes, one in the
last clock interval and one in the last data interval, and searches each afresh with
signoff's model header, from a narrow bracket of 5% or 2 ps around the table's value that
falls back to the full bracket, to the method's 0.2 ps. It also runs the plain deck of
section 3.3 at one grid point of each table. The sequence check is described in section
6.2. The table gives the figures of the 2-core CI run at commit 1693c08 (section 8 of the
characterisation datasheet), except the last two rows, which come from the 2-core CI run
at commit 89b1ab2 on the libraries of section 7.

.. csv-table::
   :header: Figure of dfxtp_1, tt_025C_1v80, ss_125C_1v62, ff_n40C_1v95, Bound
   :widths: 50 12 12 12 5

   "Q's power, share of 5% or 5 fJ",                     0.010,     0.008,     0.010,     1
   "hidden power, share of 5% or 5 fJ",                  0.007,     0.012,     0.014,     1
   "hidden power, share of 5% or 0.5 fJ",                0.066,     0.095,     0.110,     1
   "hidden power at a grid slew, difference (fJ)",       0.006,     0.008,     0.006,     0.25
   "groups missing on CLK, on D, and matching no event", "0, 0, 0", "0, 0, 0", "0, 0, 0", 0
   "setup and hold, share of 5% or 2 ps",                0.338,     0.304,     0.277,     1
   "setup and hold against the plain deck, share",       0.140,     0.039,     0.201,     1

The worst constraint points of the run at 89b1ab2 are the hold of a falling D at
tt_025C_1v80 (clock slew 0.2427 ns, data slew 0.3472 ns, -156.42 ps in the table against
-159.11 ps afresh), the setup of a falling D at ss_125C_1v62 (0.3809 ns and 3.42 ns,
1190.5 ps against 1208.9 ps) and the hold of a falling D at ff_n40C_1v95 (0.2427 ns and
0.1786 ns, -87.23 ps against -88.46 ps). The fresh searches took 155, 167 and 151 probes
at tt, ss and ff, against 288 at each corner before. The plain deck's worst points are the
hold of a rising D at tt_025C_1v80 (clock slew 0.75 ns, data slew 0.5 ns, -90.72 ps in
the table against -91.35 ps), the hold of a falling D at ss_125C_1v62 (0.1656 ns and
2.5 ns, -831.58 ps against -833.21 ps) and the setup of a rising D at ff_n40C_1v95
(0.3775 ns and 0.1938 ns, 56.81 ps against 57.39 ps). It took 132 probes at each corner,
33 a point with no fall-back, and 270.9, 317.5 and 237.8 s of one core. No table is left
out. The flop's power rows are a part of the power check's
figures of section 5.4 of the characterisation datasheet, whose worst rows at every corner
belong to other cells.

6.2 Sequence check
~~~~~~~~~~~~~~~~~~

Case R5 of the katrace design review (section 1) asks whether the flop's groups hold every
event of a real stream of clock cycles. The bench ``python -m katrace.check.sequence``
drives one flop through nine clock cycles in one ngspice transient, with the kit's
start-up settings and signoff's model header, at a slew of 0.17 ns and a Q load of 18 fF,
both off every grid. D changes while the clock is low, while it is high and not at all,
and every event of the first table of section 4.1 occurs in both directions and every
state, after one unmeasured capture that sets the stored value. Every edge is followed by
the characteriser's settle for the load, and every stretch must end settled. The
sequence's supply energy is set against the replay: the Liberty energy of each event
interpolated at its slew (and load for Q's group), C_load x VDD^2 for each rising Q, and
the leakage of each state times the time spent in it. The difference must stay within 5%
of the sequence's energy, and it is printed for each kind of event too. A group that the
replay needs and the library lacks is an error that names it. A switch-level flop of
capacitors in ``tests/cases/sequence`` checks the check by hand
(``tests/test_sequence.py``), and the replay of one rising Q is worked out by hand on a
table whose corners all differ. The table gives the figures of the same CI run at commit
1693c08.

.. csv-table::
   :header: Figure, tt_025C_1v80, ss_125C_1v62, ff_n40C_1v95
   :widths: 35 12 12 12

   "sequence energy, ngspice (fJ)",     491.83, 404.92, 574.44
   replay from the Liberty tables (fJ), 481.63, 396.02, 564.86
   share of 5% of the sequence energy,  0.415,  0.440,  0.334

The replay lies about 2% low at every corner, and the shortfall sits in the clock's
hidden events: at tt_025C_1v80 the clock's falls with D equal to Q miss 3.57 fJ over four
events (Q high) and 2.38 fJ over three (Q low), its rises with D equal to Q about 1.1 fJ
each where D moved in the low phase before, while Q's own events miss 0.03 fJ. The
floating stack nodes of the clocked feedback keep charge from the event before: the slave
feedback's node (sfn) lies near -0.2 V just after a capture and near 1 V after a hold,
and each hidden group is measured after a repeat of its own event, so the charge that a
fall after a capture moves is held by no group. It lies within the bound, and it is
written here as a known bias of the method.

6.3 signoff's items
~~~~~~~~~~~~~~~~~~~

signoff's own runs at one point of each constraint table store the value at the written
setup and hold and are disturbed 30% short of it. The constraint rows below come from the
CI run at commit 89b1ab2 on the libraries of section 7, and the energy rows from the CI run
at commit 1693c08.

.. list-table::
   :header-rows: 1

   * - signoff item of dfxtp_1
     - tt_025C_1v80
     - ss_125C_1v62
     - ff_n40C_1v95
   * - setup of a rising D: table, works at, disturbed at (ps)
     - 177.3, 186.2, 114.8
     - 497.0, 521.9, 288.7
     - 21.5, 25.43, 8.379
   * - setup of a falling D
     - 280.7, 294.7, 196.5
     - 272.7, 286.3, 190.9
     - 243.9, 256.1, 170.7
   * - hold of a rising D
     - -79.74, -73.77, -103.7
     - -313.0, -297.4, -469.5
     - -53.61, -49.67, -95.27
   * - hold of a falling D
     - -100.5, -94.53, -130.6
     - -825.1, -783.8, -1073
     - -313.4, -297.7, -407.4
   * - CLK rise plus fall energy: table, signoff's ngspice (fJ)
     - 19.85, 20.94
     - 16.17, 17.12
     - 23.28, 24.47
   * - D rise plus fall energy
     - 4.506, 4.510
     - 4.037, 4.048
     - 4.773, 4.773
   * - Q rise plus fall energy from CLK
     - 48.19, 48.03
     - 39.86, 39.69
     - 55.67, 55.56

Every item passed, with CLK to Q delays and slews within 5% or 2 ps on and between the
grid points, capacitance within 0.1% and leakage equal. signoff starts the clock's hidden
events from an operating point and finds about 1 fJ more than the tables, the same charge
of the clocked feedback's floating nodes that section 6.2 finds in the clock's events
after a capture. The planted fault that writes the clock's hidden groups under D leaves
CLK with no group, so signoff's energy item of CLK, which passes on the clean library, is
not there to fail. The own count of the clock's missing groups catches it (4 against 0 at
tt_025C_1v80 in the CI run at commit 1693c08), as the fault's entry in
``signoff/katrace.toml`` names.

7. Runs and cost
----------------

The flop's tables in ``libs/`` were written by the whole-set run of ``katrace`` with no
arguments on a clean clone at commit db7e748, on the 8 cores of this machine, on
2026-12-21 (section 8.2 of the characterisation datasheet). The nine other cells'
tables of that run equal the committed ones byte for byte, and the libraries differ from
the ones before only in dfxtp_1's constraint tables and their templates. The table gives
each corner's counts in that run, and in the runs before it at commit 613ff33, whose
probes started from the latch preset (tt_025C_1v80 and ff_n40C_1v95 with six constraint
rounds allowed, which every table met, and ss_125C_1v62 with eight).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_125C_1v62
     - ff_n40C_1v95
   * - transients, 613ff33 and db7e748
     - 19,942 and 12,721
     - 57,938 and 32,837
     - 26,602 and 14,110
   * - one-core seconds
     - 3,362.5 and 5,196.1
     - 9,605.4 and 12,563.1
     - 4,373.2 and 5,794.1
   * - decks
     - 351 and 243
     - 982 and 569
     - 495 and 267
   * - constraint points and probes at db7e748
     - 1,276 points, 12,219 probes
     - 3,138 points, 32,283 probes
     - 1,484 points, 13,608 probes
   * - CLK to Q index
     - 8 x 7
     - 9 x 7
     - 8 x 7

Over the three corners the flop took 59,668 transients and 23,553.3 s of one core at
db7e748, against 104,482 transients and 17,341.1 s at 613ff33. A constraint point costs
about 3.8 s of one core at tt_025C_1v80 (4,889.7 s over 1,276 points), against about 2.8 s
before.

The flop's CLK to Q, power, capacitance and leakage at tt_025C_1v80 (the part that CI
characterises) took 306.4 s of one core in the whole-set run. The whole cell-corner with
its constraints took 5,196.1 s of one core, about 43 minutes of 2 cores, which would take
CI past 45 minutes, so CI reads the flop's constraints back from ``libs/``
(``.ci/sample``).

Figures of this datasheet that name no run of their own come from the 2-core CI run of
``.ci/run`` at commit 1693c08 (section 8 of the characterisation datasheet), whose
``rebuilt`` check found the flop's fresh tables equal to ``libs/``. The setup and hold
figures of sections 6.1 and 6.3 come from the 2-core CI run at commit 89b1ab2, on the
libraries of section 7.

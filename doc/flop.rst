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
The table gives the study's figures. The runs are ``tools/reference_study.py --corner``
on the libraries and code of commit REFSTUDY.

REFTABLE

3.2 Tables
~~~~~~~~~~

Each table starts on the twin's constraint index (three points an axis, 0.01, 0.5 and
1.5 ns at tt and ff, 0.01, 2.5 and 5 ns at ss, from the ss_100C_1v60 header) and is
refined on its own bisected values to 2% or 0.8 ps, at axis midpoints and cell centres,
with up to eight rounds. index_1 is the clock's slew and index_2 the data's, as the kit's
template has them. The tables below come from the runs of section 7.

Each cell gives the table's size (clock by data slews), its range, the rounds of
refinement it took, and its cost in points and probes.

.. list-table::
   :header-rows: 1

   * - Table
     - tt_025C_1v80
     - ss_125C_1v62
     - ff_n40C_1v95
   * - setup_rising rise_constraint
     - 10 x 9, 18.9 to 205.6 ps, 4 rounds, 323 points, 5,814 probes
     - 17 x 13, -18.9 to 654.1 ps, 6 rounds, 825 points, 14,850 probes
     - 13 x 11, 19.0 to 146.8 ps, 5 rounds, 525 points, 9,450 probes
   * - setup_rising fall_constraint
     - 11 x 5, 23.3 to 621.7 ps, 3 rounds, 189 points, 3,402 probes
     - 20 x 9, -188.1 to 1639.7 ps, 5 rounds, 663 points, 11,934 probes
     - 11 x 5, 49.5 to 526.2 ps, 3 rounds, 189 points, 3,402 probes
   * - hold_rising rise_constraint
     - 10 x 10, -147.9 to -7.6 ps, 4 rounds, 361 points, 6,498 probes
     - 16 x 13, -457.7 to 28.2 ps, 6 rounds, 775 points, 13,950 probes
     - 9 x 12, -140.2 to 8.9 ps, 4 rounds, 391 points, 7,038 probes
   * - hold_rising fall_constraint
     - 12 x 5, -507.4 to 21.2 ps, 3 rounds, 207 points, 3,726 probes
     - 19 x 13, -1310.5 to 238.0 ps, 8 rounds, 925 points, 16,650 probes
     - 12 x 8, -470.3 to -19.2 ps, 6 rounds, 345 points, 6,210 probes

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
study ``tools/hold_study.py``, as it stood at commit 7f99fe2 (it changed the preset's
probe code, and left the checkout with it), traced the difference to that start. It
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
whole-set run of section 7, and their left-out rows left ``signoff/pending``. The same
start moved the setup of a rising D at tt_025C_1v80 at clock and data slews of 0.5 ns from
105.39 ps to 106.05 ps, nearer the 106.21 ps of the plain deck.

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
it stores the rising D there, and with the data edge 30% later Q stays low. SETUPPLAIN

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
last clock interval and one in the last data interval, and bisects each afresh with
signoff's model header. The sequence check is described in section 6.2. The table gives
the figures of the 2-core CI run at commit 1693c08 (section 8 of the characterisation
datasheet).

.. csv-table::
   :header: Figure of dfxtp_1, tt_025C_1v80, ss_125C_1v62, ff_n40C_1v95, Bound
   :widths: 50 12 12 12 5

   "Q's power, share of 5% or 5 fJ",                     0.010,     0.008,     0.010,     1
   "hidden power, share of 5% or 5 fJ",                  0.007,     0.012,     0.014,     1
   "hidden power, share of 5% or 0.5 fJ",                0.066,     0.095,     0.110,     1
   "hidden power at a grid slew, difference (fJ)",       0.006,     0.008,     0.006,     0.25
   "groups missing on CLK, on D, and matching no event", "0, 0, 0", "0, 0, 0", "0, 0, 0", 0
   "setup and hold, share of 5% or 2 ps",                0.262,     0.307,     0.266,     1

The worst constraint points are the hold of a falling D at tt_025C_1v80 (clock slew
0.672 ns, data slew 0.828 ns, -293.0 ps in the table against -296.9 ps afresh), the setup
of a falling D at ss_125C_1v62 (0.381 ns and 3.42 ns, 1176.1 ps against 1194.4 ps) and the
hold of a falling D at ff_n40C_1v95 (0.536 ns and 0.341 ns, -149.1 ps against -151.1 ps).
Each corner's check took 288 probes. The holds of a falling D have since been left out of
the libraries at every corner (section 3.2), and the check now reports them as listed and
checks the other three tables. The flop's power rows are a part of the power check's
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

In the CI run at commit 1693c08, signoff's own runs at one point of each constraint table
store the value at the written setup and hold and are disturbed 30% short of it.

.. list-table::
   :header-rows: 1

   * - signoff item of dfxtp_1
     - tt_025C_1v80
     - ss_125C_1v62
     - ff_n40C_1v95
   * - setup of a rising D: table, works at, disturbed at (ps)
     - 176.1, 184.9, 113.6
     - 495.2, 520.0, 286.9
     - 93.0, 97.7, 9.7
   * - setup of a falling D
     - 274.7, 288.5, 192.3
     - 262.2, 275.3, 183.6
     - 240.4, 252.5, 168.3
   * - hold of a rising D
     - -81.4, -75.4, -105.8
     - -317.5, -301.6, -473.9
     - -54.9, -51.0, -96.6
   * - hold of a falling D
     - -226.3, -215.0, -294.2
     - -839.0, -797.0, -1091.0
     - -31.6, -27.7, -44.7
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

The flop's tables in ``libs/`` were written by three runs of the characteriser on 8 cores
on 2026-12-20, with the code of commit 613ff33 except for the count of constraint rounds.
tt_025C_1v80 ran with six allowed and ff_n40C_1v95 with six, and every table there
converged within them, so the present eight leave them unchanged. ss_125C_1v62 ran with
eight. The runs took 3,362.5 s, 9,605.4 s and 4,373.2 s of one core, and all but about 500
transients of each corner are constraint probes, so a constraint point costs about 2.8 s
of one core at tt (18 probes of 0.16 s, from 3,077 s over 1,080 points, the rest of the
cell-corner taken at its CI cost of 285.8 s). The other nine cells were read back from the
libraries of the whole-set run at commit 9214966 (section 8 of the characterisation
datasheet), unchanged byte for byte. The table gives each corner's counts.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_125C_1v62
     - ff_n40C_1v95
   * - transients
     - 19,942
     - 57,938
     - 26,602
   * - decks
     - 351
     - 982
     - 495
   * - CLK to Q index
     - 8 x 7
     - 9 x 7
     - 8 x 7
   * - constraint points and probes
     - 1,080 points, 19,440 probes
     - 3,188 points, 57,384 probes
     - 1,450 points, 26,100 probes

The flop's CLK to Q, power, capacitance and leakage at tt_025C_1v80 (the part that CI
characterises) took 502 transients and 285.8 s of one core in the 2-core CI run at commit
1693c08 (section 8 of the characterisation datasheet), about 143 s of the 2 cores. The
whole cell-corner with its constraints took 3,362.5 s of one core, about 28 minutes of 2
cores, which would take CI past 45 minutes, so CI reads the flop's constraints back from
``libs/`` (``.ci/sample``).

Figures of this datasheet that name no run of their own come from the 2-core CI run of
``.ci/run`` at commit 1693c08 (section 8 of the characterisation datasheet), whose
``rebuilt`` check found the flop's fresh tables equal to ``libs/``.

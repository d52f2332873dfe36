katrace design review
=====================

The plan of katrace was reviewed before any design work by reviewers who had no part
in it and had only the requirements and the plan. Each fault below was shown with a
failing case and the plan was fixed as stated. A second round of cases, found by
reading the plan and the specification, was taken with the first part, and the plan
as revised after the first part had one more round, as had its extension for the flop,
the wire solver and the path, and its later extension for the path energy and a cheaper
constraint search. The tables give each fault with
the test or run that covers it, or say which part it waits for. Test names are those
of ``tests/``.

1. Faults of the first review
-----------------------------

The first review found the faults listed below. The figures of its failing cases are
the reviewers' own, from the runs that showed each case.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The power window never closes, because the transient's steady supply current is
       the gmin floor (1.92 pA for inv_1 at tt) while the DC leakage at gmin 1e-15 is
       0.125 pA. No internal_power table would ever be written.
     - high
     - Standing current taken from the same transient before the event, window closed
       after a fixed count of output time constants, tolerances set by a measured
       convergence study.
     - The window closes at the end of the settle that the transient already waits for
       before the next edge, and the standing current is the charge meter's slope over
       the last tenth of the settle before it.
       ``test_power.py::test_inverter_window_closes_and_repeats`` runs one inv_1
       transient at tt_025C_1v80 and at ff_n40C_1v95 twice and finds finite energies
       equal to the last digit, and ``test_switch_cell_by_hand[switch_leaky]`` finds
       9.72 fJ with a standing 1.8 uA drawn from VPWR. The convergence study is in
       section 5 of the characterisation datasheet.
   * - R2
     - The load charge taken as C VDD although the window may close 1% short of the
       rail, 51 fJ for inv_8 at 1.351 pF and 1.95 V.
     - high
     - Q_load is C (V_end - V_start).
     - ``test_power.py::test_energy_less_load_and_standing_by_hand`` and
       ``test_falling_output_keeps_no_load_charge``.
       ``test_longer_window_adds_nothing[sky130_fd_sc_hd__inv_1-0.01-0.1813]`` runs
       inv_1 at tt into 181 fF again with a settle 5 ns longer and finds both energies
       within 0.01 fJ.
   * - R3
     - A failed measure stops the whole table, yet a setup bisection always has a probe
       where Q never switches and a three-state disable never reaches 50%.
     - high
     - Probes judged by the final level of Q, disable arcs measured against a pull
       resistor.
     - A failed measure is an error that names its deck and log:
       ``test_ngspice.py::test_failed_measure_names_deck_and_log``,
       ``test_values_parse_and_fail`` and, for a delay arc whose output never crosses,
       ``test_linear.py::test_missing_output_crossing_names_deck_and_log``. The disable arcs
       of einvp_1 are measured against a 1 Mohm pull, to where Z leaves its rail by 10% of
       the swing, and a pull that stops Z short of that is an error
       (``test_tristate.py::test_disable_swing_just_short_and_just_past``). The flop's setup
       and hold probes are judged by Q's level as a fixed window closes, and a probe whose Q
       never crosses is not stored
       (``test_flop.py::test_probe_where_q_never_crosses_is_not_stored``,
       ``test_probe_just_short_of_the_storing_level_is_not_stored``), while a bracket whose
       ends do not differ is an error (``test_bracket_without_a_change_of_outcome_fails``).
       The runs of section 7 of the flop datasheet (katrace flop dfxtp_1 datasheet) bisected
       every constraint point of dfxtp_1 at three corners.
   * - R4
     - ABC cannot map onto INV, AOI22, MUX2, FA, EINV and DFF and stops with "ABC
       failed with status B".
     - high
     - NAND2 and NOR2 added to the cell set, the adder written for ``extract_fa``.
     - nand2_1 and nor2_1 are characterised at three corners. The bench
       ``python -m katrace.check.mapping`` maps a small design onto each corner's library
       inside signoff, with the equivalence proven, and ``tests/test_mapping.py`` shows a
       library of inverters alone failing. ABC's "status B" on the first libraries was a
       crash of its Liberty reader on templates without an index, and each table now has
       a template of its own size (``tests/test_liberty.py``).
   * - R5
     - A falling clock edge with D different from Q flips the master (21.7 fJ for
       dfxtp_1 at tt) and lands in no internal_power group.
     - high
     - Four clock and data groups of the flop.
     - dfxtp_1 writes the clock's fall with D different from Q under CLK with ``when`` D&!Q
       and !D&Q (21.2 and 22.6 fJ at tt, flop datasheet, section 4). The sequence check
       drives one flop through clock cycles in which D changes while CLK is low, high and
       not at all and sets its supply energy against the replay of the Liberty events, per
       event kind (flop datasheet, section 6.2), and the power check counts the clock's and
       D's missing groups
       (``test_flop.py::test_clock_groups_under_the_data_pin_are_counted_on_the_clock``).
   * - R6
     - Characterisation costs more than the budget, 33,500 transients before
       refinement at 0.25 s for a full adder.
     - high
     - One deck for each cell, corner and refinement round, both edges in one
       transient, only written tables refined, the budget replaced by measured figures.
     - The measured step times are in the characterisation datasheet. The kit's FET models
       are loaded without the section's legacy discrete models, which cuts a model load from
       7.5 s to 0.3 s with equal results:
       ``test_cell.py::test_trimmed_models_equal_the_whole_section``. The work is cut into
       chunks of at most 64 transients that spread one cell over every core
       (``test_cell.py::test_chunks_just_past_the_size``), and the wall time on 2 cores
       against the single-core total is in section 8 of the characterisation datasheet. The
       whole set of nine cells took 76 minutes on 2 cores at commit 62251c8, 72% of it for
       fa_1, so CI characterises the sample of R14 and took 13.5 minutes in all on 2 cores
       at commit b2ebb39.
   * - R7
     - Fault builds characterise whole corners again and signoff runs the benches a
       second time, 28 minutes or more.
     - high
     - Each fault builds one cell at one corner, benches run once inside signoff.
     - signoff's ``faults`` check in CI, timed in the characterisation datasheet. The ss
       supply fault characterises inv_1 at ss_125C_1v62 alone and writes a library of that
       one cell (``katrace --alone``), which signoff judges with its fails item on inv_1.
       The writer and gamma faults name rows of benches that simulate nothing, and the
       faults step took 62 s of the 2-core run at commit 50577ba (section 8 of the
       characterisation datasheet).
   * - R8
     - ``os.cpu_count()`` gives 8 under an affinity of 2 cores, so 8 ngspice processes
       would share 2 cores.
     - medium
     - Pool size from ``os.sched_getaffinity(0)``.
     - ``test_ngspice.py::test_pool_under_reduced_affinity``.
   * - R9
     - A node with zero capacitance makes the C^(1/2) scaling infinite and numpy's eigh
       returns NaN without an error.
     - high
     - Kron reduction of zero-C nodes, every non-finite result an error.
     - ``test_wire.py::test_node_without_capacitance_follows_its_neighbours`` solves a
       tree with a node without capacitance inside and one at a leaf, and
       ``test_steps_agree_with_modes`` finds the same delays by trapezoidal steps,
       which need no reduction. ``test_result_that_is_not_finite_fails`` feeds a tree
       whose values overflow. The wire check's random trees leave one node in ten
       without capacitance (wire datasheet, section 6).
   * - R10
     - The gamma median of the document is negative below n = 1/3, so a fixed bound
       against scipy cannot hold.
     - medium
     - Bound stated as a function of n, fit reported invalid below n = 1/3.
     - ``test_wire.py::test_document_median_against_scipy_within_the_bound_in_n`` holds
       the document's median between 0.019/n and 0.033/n of 1/lambda below scipy's at
       25 shapes from n = 0.2 to 50, and
       ``test_fit_is_invalid_just_under_a_third_and_valid_just_over`` takes n = 0.3332
       and 0.3334.
   * - R11
     - Bilinear errors of the two axes add at the centre of a cell, where signoff's
       between point lies, 4.8% for a table refined to 2.5% at axis midpoints.
     - medium
     - Refinement tests cell centres too, at 2% or 0.8 ps, and the run-to-run
       difference is measured.
     - ``test_grid.py`` (off-grid interpolation on a table whose corners all differ,
       the last interval, centre misses, a case just past each bound, the round
       limit). The run-to-run difference is in the characterisation datasheet.
   * - R12
     - The VPWR against VGND balance fails for AOI22 hidden events, since a floating
       stack node is charged once from Y and VNB takes 0.64 fC.
     - medium
     - Balance over VPWR and VPB against VGND, VNB and the inputs, with a 0.01 fC
       floor, and one unmeasured event before each measured one.
     - The balance counts VPWR and VPB against VGND, VNB and every input source, with
       the 0.01 fC floor (``test_power.py::test_balance_just_past_the_floor``). Every
       hidden event of nand2_1, nor2_1 and a22oi_1 follows an unmeasured event of the
       same kind and balances at all three corners, and
       ``test_linear.py::test_hidden_toggle_moves_the_input_capacitor_charge`` finds the
       hand value of a switch-level NAND. Output events that move by more than 0.5% or
       0.1 fJ with a leading event carry one, found by a run at one point of each arc
       and state (characterisation datasheet, section 5.2).
   * - R13
     - The 5 fJ floor of the power bound exceeds most hidden energies, so a table of
       zeros or of twice the true value passes.
     - medium
     - Hidden power also held to 5% or 0.5 fJ.
     - The own power check holds hidden power to both bounds and the repeat scatter
       of a hidden event to 0.25 fJ (``test_check_power.py``, tables of twice and half
       the energy fail). The planted patch ``tests/faults/hidden_when_widened.patch``
       widens a hidden ``when`` of a22oi_1 to admit a switching state, and signoff
       catches it on ``spec:hidden_power_when``.

2. Cases of the second review
-----------------------------

The cases below were found by reading the plan. Each was run in the shortest
simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The energy window closes while a slow input still ramps. For inv_8 at tt with
       0.5 fF and a 1.5 ns input slew (a 2.5 ns ramp), a falling input keeps drawing
       charge from VPWR after the output has crossed. A window closed ten output time
       constants after the crossing (tau = 81 ps from the output transition) misses
       1.98 fC, 3.6 fJ, which is 5.8% of the event's 61.0 fJ. With tau of 10 to 20 ps
       it misses 13.8 to 18.3 fJ. The rising edge returns only 0.33 fC through VPWR, so
       the two edges do not cancel. inv_1 misses 0.08 fJ, and a 180 fF load misses
       nothing. The figures come from one transient of each case at tt, 1.80 V and
       25 C with the options of katrace's decks, the charges integrated over the saved
       waveforms. The case held.
     - high
     - Every energy window closes only after the input ramp has ended and all outputs
       and internal nodes have settled, hidden events too, and the convergence study
       runs at the slowest slew and lightest load.
     - The window of each edge opens as the ramp starts and closes at the end of the
       settle before the next edge, and a window that closes before its ramp ends is an
       error (``test_power.py::test_window_that_ends_before_the_ramp_fails``).
       ``test_longer_window_adds_nothing[sky130_fd_sc_hd__inv_8-1.5-0.0005]`` runs the
       case itself again with a settle 5 ns longer and finds both energies within
       0.01 fJ. The convergence study runs at the slowest slew and lightest load of
       inv_1 and inv_8. Hidden events come with a22oi_1.

3. Faults of the review of the revised plan
-------------------------------------------

The revised plan (energies from the timing transients, chunked work units, one-cell fault
builds and the fixed CI sample) was reviewed once more by working concrete cases through
it. The figures are the reviewer's own, from short ngspice runs of the kit's twin netlists
at tt.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R14
     - The CI sample cannot hold the full adder. Its nine timing tables need about
       24,000 transients over three corners at 0.42 to 0.50 s each, 85 minutes of two
       cores for fa_1 alone.
     - high
     - The sample is chosen by measured cost, with inv_1 at every corner and one cell of
       each method at tt as its least form. Cells outside it are read back from
       ``libs/`` and judged like the rest.
     - One cell-corner of fa_1 (tt_025C_1v80) took 1171 s on 2 cores, 2271 s of one core in
       3,747 transients, 0.61 s a transient with the model load of each chunk (section 8 of
       the characterisation datasheet). CI characterises the sample in ``.ci/sample`` and
       reads every other cell-corner back from ``libs/`` (``katrace --sample``). A committed
       library read back and written again equals its source byte for byte, and a library
       lacking a table or a ``when`` fails (``test_readback.py``). The CI totals on 2 and 8
       cores are in section 8 of the characterisation datasheet.
   * - R15
     - The charge balance cannot close while load capacitors return to node 0. For
       a22oi_1 at tt, A1 rising, slew 1.478 ns, 80.2 fF, the supplies and inputs give
       9.64 fC and VGND and VNB take back 154.0 fC, a miss of exactly 80.2 fF x 1.8 V.
       The still inputs carry 2.6 fC through gate-drain coupling.
     - high
     - Every load returns to VGND behind its source, and the balance counts every input
       source.
     - ``test_power.py::test_load_returned_to_node_0_fails_the_balance`` runs a 200 fF event
       with the load moved to node 0 and the balance fails. Every input source is summed by
       the deck's charge meter, and every event of a22oi_1, still inputs included, balances
       at all three corners in the runs of the characterisation datasheet.
   * - R16
     - Side states that are never the slowest get no energy at inserted points. For
       a22oi_1 A1 to Y at tt, state B1 B2 = 01 is the slowest nowhere, and filled from
       state 10 its rise_power is 3.6 fJ (22%) high, under the 5 fJ floor.
     - medium
     - Each ``when``'s power table is written on the base index, refined on its own
       energies and tested off the grid. Only a single-state arc shares the timing index.
     - Each state of a22oi_1 has its own power table on the base index, refined on its
       own runs (``test_cell.py::test_each_when_takes_only_its_own_states_energy``), and
       the own check tests every ``when`` at unseen points. The states that were slowest
       nowhere are listed in section 5.1 of the characterisation datasheet.
   * - R17
     - The disable arc's pull resistor sits inside the enable arc's energy window. For
       einvp_1 at tt a 10 Mohm pull makes the enable energy 15.9 fJ against 11.1 fJ and
       the disable energy 0.35 fJ against 5.50 fJ, while rise plus fall hardly moves.
     - medium
     - Enable and disable energies are measured without the pull resistor, Z preset by a
       source that a switch takes out before the edge.
     - The enable transients hold no pull, and Z is preset by a 1 mS conductance that
       goes off just before the edge.
       ``test_tristate.py::test_einvp_energies_do_not_follow_the_pull_resistor`` makes
       the pull ten times larger and finds the enable and disable energies of einvp_1
       unchanged, while the disable delay grows more than fivefold. The own power check
       runs the same events with its own preset.

4. Faults of the review of the plan for the flop, the wire solver and the path
-------------------------------------------------------------------------------

The plan for the last cell, the RC tree solver and the adder's path delay was read by one
reviewer with no part in it, who ran short ngspice decks of the twin dfxtp_1 and computed
the cases below. The figures are the reviewer's own. Four of the faults belong to parts
that are not built yet, and the table says which part each waits for.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R18
     - The flop cannot be simulated with the models katrace loads. dfxtp_1 has four
       sky130_fd_pr__special_nfet_01v8 devices (W = 0.36 um), whose models live only in
       the corner files that the continuous subset leaves out. An operating point of the
       twin stops with "unknown subckt", and renamed to nfet_01v8 the device finds no bin
       for W = 0.36 um. With the corner's special FET models added it runs in 0.33 s.
     - high
     - The model loader also includes the corner's special FET models, and the builder
       keeps the twin's model name.
     - ``test_netlist.py::test_operating_point_of_every_template_at_every_corner`` runs
       an operating point of all ten templates at each corner with the loader's models,
       and ``test_special_models_come_from_the_corner_file`` finds the special models
       in the corner file. The template keeps sky130_fd_pr__special_nfet_01v8, which the
       builder checks against the twin's model name.
   * - R19
     - The planted gamma fault lands in the fit's invalid branch. For a single RC of
       10 ps, m1 and m2 exchanged give a mean of -100 ps, a variance of -10,020 ps^2 and
       n = -1.0, so the fit is reported invalid and no figure catches the fault.
     - high
     - A negative mean or variance is an error naming the node, and the fault's item is
       a figure taken before any validity screen (the single RC's n against 1 and its
       mean against RC), with a slow-ramp case besides.
     - The wire check prints ``gamma_rc_n`` and ``gamma_rc_mean_ratio`` before the
       screen, and the faults ``gamma_moments_swapped_shape`` and
       ``gamma_moments_swapped_mean`` name the rows ``gamma_single_rc_shape`` and
       ``gamma_single_rc_mean``.
       ``test_wire.py::test_negative_mean_or_variance_is_an_error_naming_the_node`` and
       ``test_exchanged_moments_are_caught_on_the_single_rc_and_the_slow_ramp`` (the
       patch in a copy: n = -1.0, -100 ps, and a valid fit of 400 ps for 510 ps under a
       ramp of 100 RC).
   * - R20
     - The solver's delay is measured from the source in front of the driver resistor,
       while OpenSTA and ngspice measure wire delay from the driver pin. fa_1 COUT at tt
       (9.7 kohm, 913 ps slew) into 500 um of met1 and CIN's 4.5 fF reads 730 ps at the
       sink, of which 709 ps is the driver; pin to pin it is 21.2 ps.
     - high
     - The solver reports delay from the root and from the source, and the path takes
       all three wire delays from the driver pin, the solver's root driven by a ramp
       fitted to ngspice's driver-pin waveform.
     - ``test_wire.py::test_heavy_driver_delay_is_mostly_the_driver`` gives 730 ps from
       the source, 709 ps at the driver pin and 21.1 ps from the root, with the 913 ps
       slew taken as the library's 20% to 80% time (a 1,522 ps ramp). The wire check
       holds both delays to ngspice (rows ``wire_delay_root`` and
       ``wire_delay_source``). The wire table of the path (section 5 of the
       correlation datasheet) gives each wire of OpenSTA's worst path three ways from
       the driver pin, the solver's root driven by a ramp through ngspice's 20% and 80%
       crossings of the driver pin, and row ``path_wire_solver`` holds the solver to
       5% or 2 ps of ngspice at every corner.
   * - R21
     - Setup and hold on the twin's 3 by 3 index fail the own 5% or 2 ps check, and a
       refined point costs a whole bisection. A curve through the twin's values misses
       bilinear interpolation by 22.1 ps at 1.0 ns and by 6 ps near a zero crossing at
       0.25 ns, and two rounds of refinement at tt come to about 26 minutes of two cores.
     - high
     - Constraint tables refined on their own bisected values, their cost counted as
       points times probes, and the flop's constraints read back in CI where they would
       take it past 45 minutes.
     - The runs of section 7 of the flop datasheet refined the four constraint tables at
       each corner to 2% or 0.8 ps, with up to eight rounds, and wrote their cost as points
       times probes (1,080 points and 19,440 probes at tt, 3,362 s of one core for the whole
       cell-corner). CI characterises the flop's CLK to Q and power at tt and reads its
       constraints back (``.ci/sample``), and the constraint check bisects afresh at unseen
       slews at every corner. The 2-core benchmark of the whole set was not run
       (characterisation datasheet, section 8.2).
   * - R22
     - A settle check that sets the current at a window's end against the standing
       current before the event compares two states. a22oi_1 at ss, A1 rising with A2
       high and B1, B2 low, leaks 0.055 nW before and 0.132 nW after, so a bound from
       same-state scatter refuses every switching event at ss, and one wider than 2.4
       times passes a tail of about 0.1 fJ.
     - medium
     - Every window is judged within its new state, the supply current of the last
       tenth of its settle against the tenth before, and the energy that their
       difference carries over the settle is bounded.
     - ``test_settle.py::test_event_whose_new_state_leaks_more_passes`` runs the case and
       finds the cell leaking more after the event than before and the window settled.
       ``test_enable_with_the_earlier_short_settle_is_refused`` refuses the einvp_1 enable
       with the settle it had before the enable transients were lengthened, and passes it
       with the present one. Timing, power, hidden, enable and capacitance windows all carry
       the check (section 2 of the characterisation datasheet).

5. Faults of the review of the plan for the path energy and the constraint search
---------------------------------------------------------------------------------

After an independent deck had found the ff hold of a falling D optimistic, the plan for
the path energy and a cheaper constraint search was read by one reviewer with no part in
the extension, who read the requirements too, ran short OpenSTA and ngspice decks and
replayed the project's refiner on splines through the committed tables. The figures are
the reviewer's own. R25 is fixed and R24 in part, and the table says which part each of
the others waits for.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R23
     - The energy of the clock and input nets is counted by neither side. OpenSTA's
       ``report_power`` counts switching only on nets that an instance drives. Two dfxtp_1
       and an inv_1 at tt gave the same figures with 50 fF more on ``clk``, which had no
       switching entry. An ideal ramp source driving four CLK pins and 20 fF behind
       200 ohm delivered 46.1 fC a rise (83.0 fJ a cycle as VDD times charge), while V
       times I read +42.8 fJ on the rise and -39.2 fJ on the fall. In the adder the clock
       net is 12% to 20% of the design's energy a cycle.
     - high
     - The clock and every primary input are driven through library cells that stand in
       the mapped netlist and in the deck, and their nets are measured like every other.
       The ideal sources drive only those cells.
     - Built: the clock passes clk_drive0 (inv_1) and clk_drive1 (inv_4), and each data
       port two inv_1, in the design itself (``test_design.py::test_adder_maps_onto_four_full_adders_fourteen_flops_and_the_driver_stages``).
       The energy table of each corner has the clock net's line (correlation datasheet,
       section 9), where OpenSTA and ngspice's delivered charge agree to within 0.01%.
   * - R24
     - The ff hold of a falling D stays in the library while an independent deck misses it
       by 7% to 10% at four grid points, on the optimistic side (3.7 ps at a clock slew of
       1.0 ns and a data slew of 0.01 ns). The own constraint check shares katrace's
       preset, model subset and tolerances, and signoff compares constraints only roughly,
       so no check in CI can see it.
     - high
     - The table is left out and listed with its miss until the cause is found, and a
       plain deck of this kind becomes a standing second simulation at one point of each
       constraint table and corner.
     - The cause is the method's former latch preset, which left the floating node of the
       master's feedback at VPWR: the study ``tools/hold_study.py`` (at commit 7f99fe2)
       found the tt, ss and ff tables of the arc optimistic by 3.93, 5.51 and 2.87 ps at
       clock and data slews of 0.01 ns (flop datasheet, section 3.2). Every probe now
       starts from a real capture, which gives those holds within 0.1 ps of the study's
       pulse start, and the three tables were written again and their rows dropped. The
       plain deck runs in the constraint check at one grid point of each constraint table
       and corner (flop datasheet, section 3.3, ``tests/test_plain.py``), and its worst
       share is signoff's row ``setup_hold_plain``: 0.140, 0.039 and 0.201 at tt, ss and ff
       in the 2-core CI run at commit 89b1ab2.
   * - R25
     - A table left out at one corner stops every CI run. CI reads dfxtp_1's constraints
       back from ``libs/``, and with the ff hold_rising fall_constraint removed from a
       copy, ``readback.stored()`` raised "pin D, timing of CLK hold_rising: no
       fall_constraint table". The own constraint check also indexes all four tables.
     - high
     - The read-back and the own checks accept an absent table only where
       ``signoff/pending`` names that arc at that corner, and report it as listed.
     - A listed absence is reported as listed and an unlisted one fails
       (``test_pending.py::test_listed_absent_table_is_reported_as_listed``,
       ``test_unlisted_absent_table_fails``), and a left-out row whose table the library
       still holds fails (``test_left_out_row_whose_table_the_library_holds_fails``).
   * - R26
     - A VCD whose scope or names do not match is read without complaint. OpenSTA 3.1.0
       ``read_vcd -scope tb/dut`` on a VCD whose scope is tb/wrong printed "Annotated 0
       pin activities" and exited 0, and ``report_power`` gave 4.93 uW from default
       activities against 8.70 uW with the right scope.
     - high
     - Each ``read_vcd`` is followed by ``report_activity_annotation``, and every net of
       the mapped netlist must be annotated from the VCD.
     - Every pin of the netlist must carry an activity from the VCD, or from the clock's
       definition on the clock network, and the toggles that OpenSTA reads on each net must
       equal ngspice's edges. A wrong scope, a renamed net and a net read with no toggles
       fail (``test_sta_power.py``, ``test_energy.py::test_net_that_opensta_reads_without_its_toggles_fails``).
   * - R27
     - The path leakage row can never fail. At ss and 125 C the design leaks about
       3.8 nW, 0.038 fJ in a 10 ns cycle, against a floor of 1% of the total of about
       5 fJ, so a tenfold error passes. The transient's standing current at tt and ff is
       the solver's gmin floor (1.92 pA against 0.125 pA DC for inv_1, 8.4 to 12.9 pA for
       fa_1).
     - medium
     - ngspice leakage comes from DC operating points of each instance in each state it
       visits, weighted by time, and is held to 10% of itself with no share of the total.
     - The leakage line of the energy table at each corner (correlation datasheet,
       section 9) holds the replay of the Liberty leakage against operating points of the
       visited states, and the row ``path_energy_leakage`` bounds it at 10% of the leakage
       itself. inv_1's leakage in each state is worked out from a lone device of its size
       (``test_state_leakage.py``).
   * - R28
     - The two cost cuts of the constraint search do not cut cost. The project's refiner,
       replayed on splines through the committed tables, gives 5,904 points with
       arithmetic midpoints (5,718 in the last run) and 6,046 with geometric ones (3,178
       at ss becomes 3,388). A narrow bracket under a fixed count of 16 halvings costs 19
       or 20 probes against 18 now. The search also takes its first probe, at the passing
       end, as the reference, so a narrow bracket's far end would always pass its own
       pushout test.
     - medium
     - Arithmetic midpoints stay, the search ends at a stated resolution of at most a
       tenth of the 2 ps floor, and the reference stays at a distant data edge, never an
       end of the narrow bracket.
     - The search ends once its bracket is 0.2 ps wide or less, a refined point starts
       from a narrow bracket whose two ends are probed first and which falls back to the
       full bracket, and one reference per clock slew sits at a distant data edge
       (``test_flop.py::test_narrow_bracket_probes_its_ends_after_a_distant_reference``,
       ``test_narrow_bracket_that_misses_falls_back_to_the_full_bracket_and_its_value``,
       ``test_search_stops_at_its_resolution_and_one_just_coarser_halves_once_more``).
       The whole-set run at commit db7e748 took 58,110 probes over the three corners
       against 102,924 at commit 613ff33, 9.9 a point against 18, with 87 of 5,598 narrow
       brackets falling back, and the points grew from 5,718 to 5,898. Each probe now
       simulates a capture before its edge, so the one-core seconds of the twelve tables
       rose from about 16,394 to 22,606 s (flop datasheet, section 3.2).
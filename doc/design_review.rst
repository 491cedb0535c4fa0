Design review
=============

The plan was reviewed once before design work began (findings R1 to R10), a
second review of the plan, made by reading alone, added cases S1 to S4, and a
review of the revised plan added V1 to V5, a review after step 3 added W1 to
W4, a review of the test buffer added T1 to T7, and our own runs while building
the test mux and the front end added F1 to F5. Each row gives the failing case,
its severity, the fix in the design, and the test or run that covers it. A row
whose part does not exist yet says "not built yet" and has a row in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The kit's analog ESD pad netlist gives its diodes an area of 5e13 um2, so in
       ngspice the pad draws 51 mA at 1.65 V and a mux channel cannot lift it.
     - high
     - Benches load the mux with a stand-in of the kit's own diodes at 50 um2 and
       102 um, five to each rail, and its m5 resistor.
     - Every ``test_buf`` bench loads its output with the stand-in and 10 pF of
       probe. ``test_pad_standin_is_a_fair_pad`` runs the stand-in alone at
       1.65 V: 0.010 nA at 25 C and 0.061 nA at 125 C, and 0.357 pF, against
       1 nA and 5 pF. ``test_kit_sized_diodes_fail_the_standin_check`` shows
       that the kit's own diode sizes fail the same check.
   * - R2
     - A deselected mux channel's 9.3 fF stretches tau and shrinks the capacitive
       step, moving the crossing by 0.27 C at tt and 0.65 C at ff.
     - high
     - The calibration curve carries the nominal mux load, and the figure is the
       change of the post-trim error against fixed capacitors.
     - The derivation carries C_p and a separate k_c for capacitance to the drives
       (``test_node_capacitance_stretches_tau_and_scales_the_step``), the solver
       sizes with the wiring and the planned mux load, and the wiring estimate is
       held within 10 % of the extraction
       (``test_wiring_the_sizes_carry_against_the_extraction``). The extracted
       phase and node range at tt and 25 C agree with it within 1.4 % and 4.1 %
       (``test_phase_of_the_extracted_core_at_25c``,
       ``test_node_range_of_the_extracted_core_with_its_wiring``). The ``mux_leak``
       bench runs the front end beside its own netlist with each channel a
       capacitor equal to the channels' capacitance at 25 C, and reads 0.020
       to 0.046 C over the corners at 125 C (row ``mux_off_error``, at most
       0.1 C; see F1 below for why the reference is the front end's own
       netlist).
   * - R3
     - A pad at 3.3 V with VDD at 3.0 V turns the off PMOS on and leaks 13 nA at
       125 C.
     - high
     - The test buffer keeps the pad off the mux, so a single transmission gate
       per channel suffices (the series-shunt channel of the first fix was
       dropped, see V1). The mux figure takes the larger magnitude of the pad
       at 0 V and at 3.3 V.
     - ``mux_leak`` runs both pads in one deck and prints
       ``mux_error_pad_low_c`` and ``mux_error_pad_high_c``. With ``en`` low
       the shunt holds ``mux_out`` at ``vss`` and the buffer's output is
       off, so the two read the same to four digits on the extracted front
       end.
   * - R4
     - Sign-off did not fit its time on two cores.
     - high
     - Budget of 50 core-minutes for ``signoff run`` (40 at first, see W4). Each
       bench takes its step from the resolution of its row and starts from the
       analytic steady state.
     - ``.ci/run`` prints the core-minutes of ``signoff run`` and of each bench. The phase bench starts
       from the analytic steady state (``test_steady_state_start_matches_the_node_formula``).
   * - R5
     - A change of maximum step alone moved a phase by 0.007 deg (0.14 C).
     - medium
     - Every phase bench pins its maximum step and tolerance. Differences of two
       circuits share one deck, with a null case below 0.01 C.
     - The phase bench pins a 50 ps step and reltol 1e-4. Our runs of the
       schematic at the step 1 sizes, tt and 25 C, with 10, 20, 50 and 100 ps read 91.6118,
       91.6117, 91.6115 and 91.6121 deg. The front end's phase and current
       benches pin 400 ps and ``pad_phase`` and ``mux_leak`` 1 ns, with the
       step studies in the design document. Two alike front ends in the
       ``mux_leak`` deck read below 0.01 C
       (``test_two_alike_front_ends_read_below_the_floor``).
   * - R6
     - ``reset`` puts the temperature back, so a loop with ``alterparam`` ran every
       case at one temperature.
     - medium
     - Set the temperature after every ``reset``. Each bench prints the temperature
       read from the simulator and voids a run at another one.
     - The phase bench prints ``temp_c`` from ``temper`` and its post-processing
       refuses a run more than 0.01 C away from the intended one
       (``test_post_voids_a_run_at_another_temperature``, ``test_temperature_check``).
       ``snipsize kit`` sweeps the resistor with ``reset`` and then ``option temp``
       at every point in one session, reads the temperature back and voids a
       point more than 0.01 C off (``test_parser_readback_limit``); the curve it
       measures moves by 9 % over the range, which a reset left at one temperature
       would not give (``test_tc1_by_hand``).
   * - R7
     - Budgets were converted with the sensitivity at 25 C only.
     - medium
     - Convert each budget with alpha(T), the cold end of ff setting the trim budget.
     - ``snipsize theory`` prints each budget in degrees and picoseconds at every
       corner and temperature from the measured alpha(T) and names the tightest
       point, ff at -40 C with 64.5 ps for +-2 C
       (``test_budget_table_names_the_least_sensitivity``, with the corners swapped
       as well).
   * - R8
     - The quarter-width switch fault is caught only for some switch sizes.
     - medium
     - Size the switch near 4/8 um for its own reasons, and add a second fault
       entry on the project's own on-resistance prediction.
     - The gate is 4/8 um, chosen from the co-sizing on the extracted front
       end. ``mux_switch_quarter`` fails ``spec:mux_on_resistance`` and,
       as ``mux_switch_quarter_prediction``,
       ``test_on_resistance_against_the_prediction``.
   * - R9
     - No bench saw the comparator's delay, offset, kickback or noise.
     - medium
     - The trim and noise figures include the comparator, checked by one
       comparator-in-the-loop run at tt.
     - The comparator is in ``ppf_core`` and clocked at every crossing in the
       phase and current benches. Its sampling delay with the clock edges placed
       as the readout places them is measured by the ``sampling`` bench and its
       kickback by the ``kickback`` bench, at every corner and at -40, 25 and
       125 C (0.48 to 0.88 ns and 0.10 to 0.13 deg on the extracted core). A
       stepped study holds the delay within 7.5 ps on the schematic and misses
       by 17 ps on the extracted core (``snipsize:miss:sampling_methods_extracted``,
       ``test_bench_agrees_with_stepped_edges_on_the_schematic``). Its offset by the
       ``offset`` bench over 40 samples (19.29 mV at 3 sigma on the extracted
       core, 12.45 mV on the schematic),
       and its decision and reset by the ``decision`` bench with the project's
       own rows (``test_decision_times_by_hand``,
       ``test_post_refuses_a_search_that_ran_to_its_edge``). The trim bench that
       composes them and the comparator-in-the-loop check are not built yet
       (step 7). Its input noise, from ``.noise`` of the pair and the time the
       first stage integrates, is 0.30 to 0.48 mV on the extracted core
       (``snipsize study cmp_noise``). It reads 1.44 times the long-channel hand
       value, a listed miss (``snipsize:miss:comparator_noise_hand``), and the
       noise bench that uses it is not built yet (step 4).
   * - R10
     - The filter noise estimate was four to eight times low.
     - low
     - Estimates come only from the coded derivation.
     - The derivation gives 143 uV, 14.5 ps and 4.2 mK at the plan's operating
       point and twice that at the single-ended slope
       (``test_filter_noise_of_review_finding_r10``). The noise bench that decides
       between the two readings is not built yet (step 4).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A comparator clock at a non-integer ratio spreads 30 400 decisions evenly over
       the drive period, 17 ps apart. With 101 ps of jitter (1 mV at 9.9 mV/ns) the
       count at a crossing varies by sqrt(0.56 x 101 ps x 17 ps) = 31 ps, which is
       0.56 K at -40 C, while a bench that times every crossing exactly reads tens
       of mK.
     - high
     - ``clk_cmp`` must place a decision within the jitter of every crossing (its
       phase tracks the crossing), and the noise row must count the decisions
       available in 1 ms, sampling included.
     - The factor 0.56 is the integral of p(1 - p) across a Gaussian edge, which
       is 1/sqrt(pi), so the case holds as stated. The benches now clock the
       comparator once at each crossing, with the edge placed by a crossing
       detector on the same netlist, 1 to 3 ps after the crossing on the
       schematic (``test_edge_offsets_need_exactly_one_clock_edge_per_half``,
       ``test_post_counts_late_decisions``). The noise row counted from the
       decisions is not built yet (step 4,
       ``snipsize:review:comparator_sampling``).
   * - S2
     - Selecting a filter node hangs the pad on it. The selected node no longer
       shows the filter's waveform.
     - high
     - One unity-gain buffer, powered in test mode only, between the mux's common
       node and the pad, and the project's own ``pad_phase`` row (at most 10 deg,
       see V2), which compares the crossing at the pad with the unloaded
       node's, pad stand-in and 10 pF of probe attached.
     - Study ``benches/studies/pad_load.sp`` (``snipsize study pad_load``, tt, 25 C,
       schematic, 1.6 kOhm and 5 pF on ``ppf_outp``): at the step 1 sizes the pad
       crossed VDD/2 at 153.4 deg and swung 1.564 to 1.734 V, where the unloaded
       filter crosses at 91.6 deg and swings 0.34 to 2.95 V. At the step 2 sizes
       the pad crosses at 143.1 deg and swings 1.558 to 1.740 V, against 79.9 deg
       for the unloaded filter. The case holds. ``test_buf`` is built, and
       its own rows hold on the extracted netlist (step 5). Its
       ``buffer_crossing_delay`` row times a filter node's crossing through
       the buffer to the pad with the stand-in and 10 pF: 2.2 to 4.7 ns on
       the extracted netlist (1.4 to 3.0 deg). The ``pad_phase`` row itself
       needs the mux and the whole front end (step 6,
       ``snipsize:spec:pad_phase``).
   * - S3
     - The drive edge was not defined, so a bench could time the crossing from
       ``drv_p`` and leave the drivers' delay drift out of the trim error.
     - high
     - Every phase is measured from the 50 % point of ``clk_drive`` at the port,
       with the drivers in the netlist.
     - Fixed. The phase bench times both crossings from ``clk_drive`` at the
       port of ``ppf_core``, which holds the clock phases and drivers
       (``test_phase_deck_times_from_the_clk_drive_port``,
       ``test_swapped_clock_sense_reads_another_phase``). Study
       ``benches/studies/driver_delay.sp`` on the schematic: the delay from
       ``clk_drive`` to the drives is 351, 388 and 451 ps at ff and -40, 25 and
       125 C at the step 3 sizes, so it moves 37 ps between the trim point and
       the cold end, about 1.1 C there (58 ps and 1.8 C on the extracted core).
       The trim bench of step 7 must carry it.
   * - S4
     - The supply bench leaves out the comparator's sampling instant, and its
       formula gives C, not C/V.
     - medium
     - Add the sampling instant measured at each supply to the phase, and divide
       the magnitude of the phase change by the sensitivity and by 0.6 V.
     - The ``sampling`` bench gives the sampling delay in operation at 3.0 and
       3.6 V at tt and 25 C, 716.4 and 601.8 ps on the extracted core, which
       alone would be 3.4 C/V. The supply bench that adds it to the phase is not built yet
       (``snipsize:review:supply_bench``).

Review of the revision
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Two 4/8 um gates in series, as in a series-shunt channel, peak at
       4.28 kOhm at ss, 125 C and 3.3 V, over the 3 kOhm row.
     - high
     - One transmission gate per channel and a shunt that holds ``mux_out`` at
       ``vss`` while ``en`` is low.
     - ``test_buf`` keeps the pad off the mux (step 5). ``mux_ron`` reads
       1.66 to 2.18 kOhm at 125 C and 3.3 V over the corners on the
       extracted ``test_mux4``, the worst at ss.
   * - V2
     - The selected channel, the buffer's input and its delay move the pad's
       crossing 4.5 to 6.0 deg from the unloaded node's, so a 5 deg row fails
       at every corner.
     - high
     - The ``pad_phase`` row is at most 10 deg, and the tool predicts the figure
       for the datasheet.
     - The buffer's part is built. On the extracted netlist its input reads
       17.6 to 18.7 fF over the input range (``buffer_input_capacitance``,
       at most 20 fF) and its crossing delay 2.2 to 4.7 ns, 1.4 to 3.0 deg
       (``buffer_crossing_delay``, at most 5 ns). The
       delay is held against a hand figure from the gm and the load
       (``test_crossing_delay_from_the_bandwidth``). ``pad_phase`` reads at
       most 7.55 deg, at ss and -40 C, on the extracted front end, and
       ``test_pad_phase_against_the_prediction`` holds the tool's
       prediction against it at tt and 25 C on the schematic within 30 %.
   * - V3
     - The revised benches cost 48 to 59 core-minutes against 40.
     - medium
     - Each bench has its own share of the budget (trim 15, noise 8, pad phase 5,
       the rest 12) and sets its step from its row's resolution.
     - The phase, current, decision and offset benches exist, and the sampling
       and kickback benches are run by ``signoff sim`` only, because no row uses them.
       ``signoff run`` took 12.8 core-minutes at the step 3 sizes on
       2026-12-20 (3.2 minutes of wall time).
   * - V4
     - A tracking clock that starts 35 ns from the crossing needs more decisions
       than one conversion holds, and a free inverter delay line drifts too far.
     - medium
     - The readout acquires by a binary search, discards its first conversion
       and places its edges from a reference-locked delay.
     - Next release (``snipsize:next:pdsdm_readout``); the datasheet states
       the duties (``snipsize:view:datasheet``).
   * - V5
     - At ss ``drv_p`` falls about 0.2 ns before ``drv_n`` rises, and
       ``ppf_outp`` dips 11 to 45 mV below VDD/2 just after the edge, which a
       single-ended crossing with a 10 mV band would take.
     - low
     - Single-ended crossings are timed after the first 10 deg of the half
       period, and the skew is brought within 100 ps or the reason recorded.
     - Fixed. The skew came from the race between the rising drive's pfet
       and the falling drive's nfet, which the filter capacitors tie together,
       not from the clock phases. Stronger drivers, a pfet to nfet ratio of
       2.29 and a weaker ``pre_b`` bring it to -64.7 to +47.1 ps over every
       corner, temperature and both edges on the schematic and -37.4 to
       +64.4 ps on the extracted core, and the nodes now stay at least 144 mV
       (93 mV extracted) from VDD/2 after an edge (``snipsize study
       driver_delay``, ``test_both_skews_within_the_limit_at_ss_and_cold``).
       The phase bench times the differential crossing only.

Review after step 3
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - With ``en`` high the pad and probe cost about 41 uA and the buffer's bias
       more, so a buffer on ``vdd`` breaks the 50 uA row, which the plan only
       measured with ``en`` low.
     - high
     - ``test_buf`` draws from its own supply ``vdd_test`` in the pad's domain,
       and the ``current`` bench measures ``vdd`` with ``en`` low and with
       ``en`` high.
     - ``test_buf`` has no ``vdd`` net: every pfet sits on ``vdd_test`` and
       every nfet on ``vss`` (``test_ports_and_no_vdd``). Its own current from
       ``vdd_test`` in test mode is the ``buffer_current`` row, 0.40 to 1.58 mA on the extracted netlist.
       The ``current`` bench runs the front end with ``en`` low and with
       ``en`` high and ``ppf_outp`` selected, and ``supply_current`` holds
       both.
   * - W2
     - The phase moves 237 ps from 3.0 to 3.6 V through the drivers' delay,
       and the plan put the readout's edge at the crossing plus the sampling
       delay, which would read about 10.6 C/V instead of 3.6 C/V.
     - medium
     - The edge lies at the crossing minus the sampling delay, and a
       comparator-in-the-loop run at both supplies checks the supply bench.
     - The plan states the sign. The supply bench is not built yet (step 9,
       ``snipsize:review:supply_bench``).
   * - W3
     - The comparator-in-the-loop check ran on the extracted ``ppf_core``
       while the trim bench composes its phase on ``ppf_frontend``, whose
       deselected mux alone moves the crossing by 0.37 deg.
     - medium
     - The check runs on the same extracted ``ppf_frontend`` with ``en`` low
       as the trim bench, in one deck with the same pinned step.
     - Not built yet (step 7, ``snipsize:review:loop_check_frontend``).
   * - W4
     - ``ppf_core`` alone took 9.7 to 12.8 core-minutes of ``signoff run``
       against 12 for all but three benches, before the mux, the buffer and
       their benches.
     - medium
     - ``signoff run`` is allowed 50 core-minutes, split from measured costs,
       and ``.ci/run`` prints the core-minutes of each bench.
     - ``.ci/run`` prints the core-minutes of each bench from the times of
       its run folders (``tools/bench_times.py``, ``tests/test_bench_times.py``).
       On a fresh clone at f7cb19e on 2026-12-20, ``signoff run`` took 28.2
       core-minutes (5.4 minutes of wall time) with the ``test_buf`` benches
       and fault, and CI as a whole 53.1 core-minutes and 20.8 minutes. The
       noise bench took 3.3 core-minutes of its 8, and ``buf_tran`` took 11.8,
       so its transient was cut to two periods at a 100 ps step, which read
       the same delays within 0.001 ns in our own runs on the extracted
       netlist.
       With the mux, the front end and the noise bench moved onto the front
       end, ``signoff run`` took 37.8 core-minutes at 1adae41 on a fresh
       clone (2026-12-20): the noise bench 15.8, the mux benches 3.4 of
       their 4 and ``pad_phase`` 2.0 of its 4. The next run, at 2dc36ab,
       took 41.1 (mux benches 3.7, ``pad_phase`` 2.6), so 8.9 to 12.2
       remain for the trim bench of step 7, whose share is 12.

Review of the test buffer
-------------------------

One fresh reviewer was given the step's requirements, the plan's test mux
section and the built ``test_buf`` (circuit, benches, rows, design document
and extracted netlist), and ran its own decks on the schematic and the
extracted netlist. It ran no ``signoff`` command and did not inspect the
layout.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The offset row's reason took 6.6 mV/ns, a differential slope, for the
       pad's single-ended slope, which is half of it: 30 mV is about 9 ns or
       5.9 deg at ss and 125 C, not 2.9 deg, and the pad-phase budget does
       not close for a 3 sigma part.
     - medium
     - The limit stays at 30 mV and gains its lower bound (-30 mV), and the
       reason now says what it is: 1.3 % of the smallest node swing. The
       pad-phase figure must take the mean of the rising and falling
       crossings, in which a fixed offset cancels.
     - The row now bounds both signs: mean - 3 sigma and mean + 3 sigma
       read -23.7 and 22.2 mV over sign-off's 40 samples of the extracted
       netlist (``signoff sim signoff/ppf_frontend.toml buf_vos``,
       2026-12-20). ``pad_phase`` takes the mean of the two crossings
       (``test_pad_figures_by_hand``).
   * - T2
     - The follow error is judged without mismatch. Over 100 samples of the
       schematic, 12 at ff and 125 C, 6 at ss and 125 C and 4 at tt and 25 C
       went past 20 mV at 0.24 V, VDD/2 or VDD - 0.24 V.
     - medium
     - None yet. The offset row bounds the mismatch at VDD/2 only.
     - Not built yet (``snipsize:review:buffer_follow_mismatch``).
   * - T3
     - The phase margin at ff and 25 C is 47.25 deg with the 10 pF probe and
       falls about 1.4 deg per added pF, under 45 deg at 12 pF.
     - medium
     - The datasheet states 11 pF of probe and pad as the largest load.
       More margin costs crossing delay at ss and -40 C (4.7 ns of 5) or
       current.
     - Not built yet (``snipsize:review:buffer_load_margin``, with
       ``snipsize:view:datasheet``).
   * - T4
     - The nine levels of ``buf_ac`` step over the dip of the margin where
       the tail switch hands the current from one pair to the other: 47.5
       deg at 1.566 V against 50.1 deg read at ff and 125 C.
     - low
     - The bench adds 12 levels 50 mV apart from 1.15 to 1.70 V.
     - ``test_ac_deck_covers_the_hand_over_of_the_pairs``. With them the
       bench reads 47.4 deg at ff and 125 C on the extracted netlist.
   * - T5
     - ``buf_off`` left the forced copy's supply out of ``ioff_na``, so the
       row did not see the off current with the pad driven.
     - low
     - ``ioff_na`` takes the larger of the two supplies at each level.
     - ``test_off_deck_counts_both_supplies``. The reviewer measured at most
       7.29 nA in the forced copy (extracted, ff, 125 C).
   * - T6
     - Stale figures: the W4 placeholder, the crossing delay and the area in
       the pending list, and an offset range quoted as if it were 3 sigma.
     - low
     - Mended.
     - This table, ``signoff/pending`` and the design document.
   * - T7
     - ``buffer_current`` had no written reason and was read at VDD/2 only,
       3.4 % under its largest value over the input range.
     - low
     - The row takes the largest current over the dc sweep and states its
       reason.
     - ``buf_dc`` (``idd_ua``, the largest over the sweep).

The reviewer found sound: the loop gain read as H/(1 - H), which agreed with a
true loop break within 0.6 deg at 14 levels; start-up from supply ramps of
1 and 100 us at three inputs, three corners and two temperatures; ``en`` at
3.0 V with ``vdd_test`` at 3.6 V (0.6 mV more follow error); the off
current; a monotonic dc transfer with no phase reversal; the crossing delay
and bandwidth at tt; the input's load during the node's real steps (within
0.01 ns of a fixed 14.5 fF); the settling of a 2.8 V step (40 to 96 ns, before
any crossing); the extracted device sizes; the pad stand-in; and σ of the
offset over 100 samples (7.2 to 8.3 mV). It did not check PSRR, noise,
ESD, glitches on ``en``, ``vdd_test`` falling with ``en`` high, a pad driven
past the rails, or the step 6 integration.

Findings of the test mux and the front end
------------------------------------------

These came from our own runs during and after step 6, not from a review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A ``mux_leak`` reference of ``ppf_core`` with fixed capacitors read
       0.56 C at ff and 125 C on the extracted front end. The front end's
       routes add about 1.4 fF from each filter node to its in-phase drive,
       and a ground capacitor matched at 25 C cannot stand in for that
       (-0.23 C at ff by the derivation).
     - high
     - The reference is the netlist under test with the channel devices
       taken out and a capacitor in their place, set from an AC run of both
       at 25 C.
     - ``test_reference_of_a_flat_netlist_drops_the_channels_alone``,
       ``test_reference_of_the_schematic_passes_cref_down``,
       ``test_leak_bench_load_against_the_channel_capacitance``. The AC
       run's 6.34 fF and the load that matches the transient at 25 C,
       6.36 fF, agree on the extracted front end at ff.
   * - F2
     - The schematic's channel devices carry no junction areas and are not
       split into the drawn fingers, so the leak error on the schematic
       (-0.086 C at ff and 125 C for 4/8 um) is neither the size nor always
       the sign of the extracted one (-0.046 C).
     - medium
     - The width was chosen from the benches on the extracted front end,
       drawn at each width. The schematic sweep is kept as a first ranking.
     - The co-sizing tables in the design document.
   * - F3
     - Gates of 5/10 and 6/12 um are drawn in narrower fingers and read
       0.138 and 0.112 C at ff and 125 C, past the 0.1 C row, although the
       schematic sweep put them at 0.098 and 0.112 C.
     - medium
     - The gate stays at 4/8 um, two fingers of 2/4 um.
     - The extracted co-sizing table.
   * - F4
     - A drawing that took the comparator's ports out to the cell's west
       edge ran ``clk_cmp`` across the ``ppf_outp`` riser (0.10 fF to that
       node alone). The readout stand-in then fired twice at a crossing,
       ngspice's step collapsed at 7 of the 9 points of the phase bench,
       and the layout refused the ``comparator_inputs_swapped`` fault's
       copy.
     - high
     - The drawing was taken back. The ports stay at the core's top edge,
       under the mux.
     - ``signoff run`` (the phase bench at every point and the fault).
       The port test is a listed miss
       (``snipsize:miss:frontend_ports_inside``).
   * - F5
     - With ``test_buf``'s mirror node ``d1`` held at ``vss`` while off,
       meant to keep it from floating, the input pair's tail and ``b2``
       floated instead, and ``mux_leak`` stalled at tt and 25 C with the pad
       at 3.3 V, equal to ``vdd_test``.
     - medium
     - The switch was taken out again. The buffer is as signed off in
       step 5.
     - ``mux_leak`` at tt in ``signoff run``.
   * - F6
     - The pad-phase table held only with ``clk_cmp`` low, and
       ``mux_off_error`` only for a calibration, not built, that carries the
       routes' drive coupling as coupling.
     - medium
     - Both conditions stated in the design document.
     - No test.

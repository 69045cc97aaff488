Design review
=============

This document follows each finding on the plan to the test or run that covers it, or to the pending row that holds it open. The findings come from three readings of the plan, and each reading has its own section below. Every fix named here is folded into the plan, and the plan's section that holds it is cited.

Review of the plan
------------------

Three readers with no part in the plan worked through the specification and the plan. Each looked for one kind of failure, in ordinary operation, at limits and mode changes, and against the budgets. The severity is the one the design review gives.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Id
     - Finding and failing case
     - Severity
     - Fix
     - Status and coverage
   * - DR1
     - ``RBL`` floats at a few femtofarads against a stiff ``VREF``. When ``SAE`` rises, the input pair's common source pulls ``RBL`` down through the gate capacitance, and a read of 1 decides 0.
     - serious
     - The plan first sampled ``VREF`` onto a capacitance matched to ``RBL`` so that the kick would be common mode. On revision it isolates both inputs at ``SAE`` instead, with pass devices and hold capacitances inside the amplifier, so ``RBL`` is never kicked (the plan's Sense amplifier section).
     - Built in ``senseamp``, whose pass pFETs open on ``SAE`` while two long inverters delay the tail. The kick bench, ``python -m lertile.kick``, reads a schematic column of eight cells through the amplifier at the five corners, and every read of 1 decides 1 with a margin of at least 245 mV. ``test_column_reads_both_data_at_tt`` in ``tests/test_kick.py`` runs it at tt. The margins on the extracted ``array8x8`` stay open under ``lertile:bench:read_margin``.
   * - DR2
     - Narrowing one input device by 25% moves every mismatch sample alike but hardly raises the offset sigma. A fault aimed at ``sa_offset_sigma`` is therefore not caught, and the fault check fails.
     - serious
     - The fault narrows one input device by at least 30% and is aimed at ``spec:sa_offset_3sigma``. The offset bisection brackets -300 mV to 300 mV, so a shifted sample still gives a figure (the plan's Sign-off and Benches sections).
     - Built. ``tests/faults/sa_input_narrowed.patch`` draws input device B with fingers 30% narrower, which moves the schematic's offset to -80.8 mV, and its ``[[fault]]`` entry is aimed at ``spec:sa_offset_3sigma``. The bench tries both ends of the bracket before it bisects, and ``lertile.measure.offset`` fails a sample that does not switch inside it (``test_offset_just_past_the_bracket_fails`` in ``tests/test_offset.py``).
   * - DR3
     - The pull-up is at the minimum width, so the access width cannot be cut below it. An access as strong as one pull-up still writes at fs and passes, and a much weaker one never flips, which leaves a void run instead of a failure.
     - serious
     - The patch lengthens the access channel to a W/L at most half of the one where the trip crosses 250 mV at fs, read from a recorded sweep. The write bench sweeps ``BL`` below 0 V, so a cell that cannot be written prints a failing figure (the plan's Sign-off and Benches sections).
     - Built. The write bench sweeps ``BL`` from VDD to -0.4 V, and ``lertile.measure.write_trip`` fails with the lowest ``BL`` reached when Q - QB never falls through 0 V (``test_unwritten_cell_fails_naming_the_lowest_bit_line`` in ``tests/test_measure.py``). The access channel length was swept at fs on the present sizes and kept as a test case, ``tests/cases/write_access/sweep_fs.txt``, written by the ``record.py`` script beside it. The trip crosses 250 mV near L = 0.85 um, a W/L of about 0.50, and the patch ``tests/faults/write_access_cut.patch`` lengthens both access devices to 1.8 um, a W/L of 0.233. Covered by the ``write_access_cut`` fault entry, which ``spec:write_trip`` catches, by ``test_cut_is_at_most_half_the_ratio_at_the_limit`` in ``tests/test_write_access.py``, and by ``test_recorded_access_sweep_is_current`` in ``tests/test_benches.py``, which fails when the sizes change without a new record.
   * - DR4
     - An operating point and a DC sweep ignore ``.ic``, so a symmetric cell can start at its metastable point. A write run started that way reported a trip that hid the write fault.
     - serious
     - Every DC bench sets both storage nodes with ``.nodeset``, and the measures refuse a start whose separation is too small or of the wrong sign (the plan's Benches section).
     - Built. Every DC bench sets both nodes with ``.nodeset``. The hold, read and leakage measures refuse a start with less than 0.9 VDD between Q and QB or with the wrong sign. The write bench, whose word line is high, refuses a start under 0.5 VDD. Covered by the metastable cases in ``tests/test_measure.py`` and by ``test_metastable_start_fails`` in ``tests/test_benches.py``. That test runs the write and leakage benches with ``.nodeset`` at the balanced point, where they land at Q = QB of about 0.77 V, and both runs are refused.
   * - DR5
     - With every pin on a source, the signed sum of the source currents is zero by Kirchhoff's law. The supply side alone comes out negative in ngspice's sign convention, and the sum of magnitudes counts each current twice.
     - serious
     - ``cell_pa`` is the current delivered by the sources held at VDD, printed positive. It is checked against the current into the sinks to within 1%, and once against a hand sum of the off currents (the plan's Benches section).
     - Built. ``cell_pa`` is the current delivered by the sources at VDD, printed positive, the greater of both states. The measure refuses a run whose supply and sink currents differ by more than 1% (``test_supply_and_sink_within_one_percent`` in ``tests/test_measure.py``). ``test_leakage_supply_matches_sink`` and ``test_leakage_matches_the_off_paths`` in ``tests/test_benches.py`` cover the bench, the second against the sum of the off paths of the cell holding Q = 0, each simulated alone at its bias. Building it showed that ngspice places its gmin, 1e-12 S by default, across every junction, which passes 1.8 pA through each junction reverse-biased at 1.8 V. The review's hand sum of about 20 pA is several times the figure without that artefact. The leakage bench sets gmin to 1e-15 S, and ``test_leakage_does_not_move_with_a_lower_gmin`` shows that 1e-18 S moves the figure by under 2%. The figures are in the bitcell's description, Results.
   * - DR6
     - Liberty at five corners, with a read arc and bisected setup and hold on the extracted macro, takes about 15 minutes on 2 cores. That is far over the build line of the CI budget.
     - serious
     - ``make liberty`` characterises outside CI, and the files are committed with their generator. CI simulates one arc a corner again on the extracted macro and compares. The pattern run is timed once before its CI line is fixed (the plan's Views and CI sections).
     - Not built yet. Open under ``lertile:view:liberty``.
   * - DR7
     - The study's first trial, with 5.25 um pull-downs, needs almost the whole area budget for its gates and contacts alone. The latch-up rules want every diffusion within 15 um of a tap, so taps at the row ends alone allow cells only about 3.7 um wide in a row of eight.
     - serious
     - Sizing states its area budget and width limit and prints the first trial as infeasible with its area. The array places tap columns within reach, and the bitcell is a row cell judged between taps (the plan's Bitcell9t and Sizing sections).
     - Partly built. The study's first trial draws over the area budget (``test_study_first_trial_draws_over_the_area_budget`` in ``tests/test_bitcell.py``). The bitcell is a row cell judged between two taps in the DRC of signoff. The mirrored arrayer refuses a tap spacing that leaves any diffusion farther than 15 um from a tap of its well (``test_ten_columns_between_taps_pass_and_eleven_fail`` and the reach tests in ``tests/test_arrayer.py``), and ``core8x8`` with a tap column every four columns passes Magic's LU.2 and LU.3 in the DRC of signoff. The sizing study makes a trial infeasible when its cell is beyond the reach of ``core8x8``'s tap columns (``test_first_trial_is_beyond_the_tap_reach_of_core8x8`` in ``tests/test_sizing.py``). The stretch row ``cell_area`` is printed as missed.
   * - DR8
     - No bench printed a read or write delay, and write margin had no definition. The 9T read bench has no meaning on a 6T cell, which has no ``RWL`` and is disturbed through ``WL`` in a read.
     - minor
     - ``delay`` and ``wsnm`` benches for both cells, and a ``read6t`` bench with ``WL`` high (the plan's Benches and Views sections).
     - Partly built. For bitcell9t the ``delay`` bench and the ``wsnm`` bench give the project's stretch rows ``read_delay``, ``write_delay`` and ``write_snm``. The read delay runs from the 50% point of ``RWL`` to 100 mV of drop on ``RBL``, which carries 8.27 fF, one column of the extracted ``array8x8`` less the lone cell's own (DR20). The write delay runs from the 50% point of ``WL`` to the crossing of Q and QB, and the slower of writing 0 and writing 1 is kept. The write margin is the largest square of the single lobe with ``WL`` at VDD, ``BL`` at 0 and ``BLB`` at VDD. Covered by the delay and write-margin cases in ``tests/test_measure.py``, and by ``test_read_delay_matches_hand_estimate`` and ``test_delays_agree_with_a_finer_run`` in ``tests/test_benches.py``. Not built yet are bitcell6t with its ``read6t``, ``delay`` and ``wsnm`` runs, open under ``lertile:cell:bitcell6t``, and the SEQM computation, open under ``lertile:view:datasheet``.
   * - DR9
     - On a clean checkout ``make test`` ran the layout check before any GDS existed.
     - minor
     - ``make test`` depends on the build, and a missing GDS fails the check (the plan's CI section).
     - Built. ``make test`` depends on the build, and a test that reads a built file fails when the file is missing (the ``built`` fixture in ``tests/conftest.py``). Covered by CI on a clean clone. The matched-layout check itself is not built yet and is open under ``lertile:check:matched_layout``.
   * - DR10
     - The edge of the precharge gate can lift ``RBL`` above VDD before a read, so a swing taken from the level before the read overstates the margin for a 0.
     - minor
     - ``swing_mv`` is VDD - V(``RBL``) 2 ns after the 50% point of ``RWL`` (the plan's Benches section).
     - Built. The ``rbl`` bench takes ``swing_mv`` as VDD less V(``RBL``) 2 ns after the read pin's 50% point, after the precharge gate's edge, and the specification's row ``rbl_swing`` holds it at every corner on the extracted ``array8x8`` (the array's description, Read bench).

Review of the revised plan
--------------------------

The plan was revised after the first cell was measured. The revision brought a denser bitcell drawing, isolated sense-amplifier inputs in place of a matched reference, an output latch, and read margins taken with both data backgrounds. One reader who saw only the requirements, the plan, the change and the measured figures worked cases through the revision by hand and with short schematic runs. The design review gives these findings no severity.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Id
     - Finding and failing case
     - Severity
     - Fix
     - Status and coverage
   * - DR11
     - The area estimates are outlines, but the budget was read on the bounding box that signoff's ``cell_area`` row uses. Each shared edge contact adds to the box, so every trial is infeasible and Optuna returns no best trial.
     - not rated
     - The sizing budget is held on the outline, which is the array pitch, and the bounding box is printed beside it. The stretch row keeps reading what signoff reads. A study with no feasible trial ends with a stated failure naming the smallest area it drew (the plan's Sizing section).
     - Built in ``python -m lertile.sizing``, which holds the budget on the outline and prints the bounding box beside it. Covered by ``test_budget_just_under_the_smallest_outline_fails_naming_it`` and ``test_budget_just_under_the_drawn_outlines_ends_with_the_stated_failure`` in ``tests/test_sizing.py``.
   * - DR12
     - When the tail turns on, each isolated input gate gives up its inversion charge, so the held difference shrinks with the ratio of hold capacitance to channel capacitance. With small hold capacitances and the reference 200 mV below VDD, the 200 mV margin rows fail by construction, and the latch's offset grows by the same ratio.
     - not rated
     - The hold capacitance is about ten times the input channel, which keeps at least 90% of the difference. The reference sits 250 mV below VDD, and ``SAE`` fires at 500 mV of swing on ``INP``. The pass devices and hold capacitances sit inside the amplifier, so the offset bench sees the ratio (the plan's Sense amplifier and Benches sections).
     - Built. Each hold capacitance is about 50 fF of nFET gate against an input device that gives up about 4.9 fF, and the kick bench kept at least 90.6% of the difference at every corner. The sweep of ideal hold capacitors, ``python -m lertile.kick --hold 5f,20f,50f``, is the second method (the amplifier's description, Kick bench). The offset bench drives the amplifier's own pins. The margins on the extracted ``array8x8`` stay open under ``lertile:bench:read_margin``.
   * - DR13
     - At the slow hot corner with narrow pass devices, ``RBL`` reaches its swing within tens of picoseconds while ``INP`` lags by hundreds. An ``SAE`` timed on ``RBL`` then reads a 0 as 1, and after a read of 0 ``INP`` can still sit below the reference well into the next precharge.
     - not rated
     - The pass pFETs are about 2 um wide, and ``SAE`` and the shortest precharge are timed on V(``INP``) at the slow hot corner (the plan's Sense amplifier section).
     - Partly built. The pass pFETs are two fingers of 1.0/0.15 um. The kick bench fires ``SAE`` 1.2 ns after the read word line's driver is switched, once the held node has swung at least 500 mV at every corner. The least swing is 517 mV at sf, the slow corner of the pFET, not at ss. The shortest precharge is open under ``sram9t:spec:pattern*`` and the read with the extracted array under ``lertile:bench:read_margin``.
   * - DR14
     - The latch resolves slowly at small inputs, and the offset bisection drives the input toward zero. If ``SAE`` falls before the latch resolves, ``DOUT`` keeps the previous answer and the search walks the wrong way with no sign of it. With ``DOUT`` as the only output port, a fault run cannot probe the latch.
     - not rated
     - ``OUT`` and ``OUTB`` are ports, both low while ``SAE`` is low. The offset bench takes its ``SAE`` high time from the measured time constant at its tolerance, and a sample whose outputs are not 0.9 VDD apart when read fails (the plan's Sense amplifier and Benches sections).
     - Built. ``OUT`` and ``OUTB`` are ports. The bench holds ``SAE`` high 9 ns against a time constant of about 0.25 ns on the extracted latch, and ``lertile.measure.offset`` fails a sample with any step under 0.9 VDD apart (``test_one_unresolved_step_fails`` and ``test_separation_just_under_the_limit_fails`` in ``tests/test_offset.py``). ``test_resolve_time_at_one_millivolt_is_inside_the_pulse`` in ``tests/test_offset_second_method.py`` prints the resolve time at 1 mV against the pulse.
   * - DR15a
     - When the start check was narrowed to the benches with the word line high, the leakage bench lost its check against a metastable start.
     - not rated
     - Both leakage states are checked for sign and separation (the plan's Benches section).
     - Built, as for DR4. Covered by ``test_leakage_states_must_be_held`` in ``tests/test_measure.py``.
   * - DR15b
     - A thin cell cannot run its rails along the edges that carry the shared bitline contacts, and a well tie inside the lone cell must then be in every arrayed cell too.
     - not rated
     - The dense drawing counts its rails and well ties in the width and height chains on which the arrangement is chosen (the plan's Bitcell9t section).
     - Built in the dense drawing. Its rails do not run along the edge of the shared bit-line contacts. VDD runs along the other edge, and VSS across the lower ends of the columns. Its n-well is a band along the VDD edge that reaches both sides, so the row's taps tie it and no cell carries a well tie. Both chains, with these terms, are in the Area section of the bitcell9t description. The stretch row ``cell_area`` stays missed at 7.28 um2. In ``core2x2`` and ``core8x8`` the tap columns tie every row's well and substrate, and LVS matches those ties in place (the planted fault ``tap_well_untied``).
   * - DR15c
     - An ``RWL`` pin sinks the read current of every column that reads a 0, up to 2.4 mA at the fast cold corner.
     - not rated
     - The benches drive ``RWL`` from an inverter of stated strength, and the datasheet and Liberty state the current (the plan's Sense amplifier section).
     - Built in the ``rbl`` bench, which drives every line of the extracted ``array8x8`` from the macro's own drivers and prints the current a driver sinks and sources 2 ns into a read, at most 1.55 and 0.96 mA at ff (the array's description, Read bench). The Liberty view is open under ``lertile:view:liberty``.
   * - DR15d
     - A fixed reference would move by 360 mV against VDD over the supply range.
     - not rated
     - ``VREF`` follows VDD and sits a fixed 250 mV below it (the plan's Sense amplifier section).
     - Built in the kick bench, which drives ``VREF`` at VDD - 0.25 V at every corner. The array's benches are open under ``lertile:bench:read_margin``.
   * - DR15e
     - Both latch nodes sag together before they split, so the set-reset latch sees set and reset at once.
     - not rated
     - The set-reset latch holds its state through that sag, and ``DOUT`` is valid only after the access time (the plan's Sense amplifier section).
     - Built. The output inverters switch low, so a common sag of ``X`` and ``Y`` raises neither output, and ``test_resolve_time_at_one_millivolt_is_inside_the_pulse`` holds both outputs under half VDD and ``DOUT`` within 0.1 VDD of its state through a decision at 1 mV. The time from ``SAE`` to ``DOUT`` at each corner is in the amplifier's description.
   * - DR15f
     - The sweep behind the ``write_access_cut`` patch goes stale when sizing changes the ratios.
     - not rated
     - The sweep is recorded again whenever sizing changes the sizes, and a test holds the record to the present sizes.
     - Built, as for DR3. ``test_recorded_access_sweep_is_current`` in ``tests/test_benches.py`` fails when the sizes change without a new record.
   * - DR15g
     - The CI line for ``rbl`` and ``pattern`` has no slack, at about 8 ns a read at the slow hot corner and about 130 ns of pattern a corner.
     - not rated
     - Both runs are timed once on the CI machine when the amplifier lands, before the line is fixed (the plan's CI section).
     - Partly built. The ``rbl`` bench took 67 to 167 s a corner on one core, 444 s in all, in ``.ci/run`` on a clean clone at commit 799da7c under two cores, which ended in 17 min 3 s. Each run is 3.3 ns of three copies of the extracted array, and the slowest corner, ff, spends most of its time in its first operating point. The ``pattern`` bench is open under ``sram9t:spec:pattern*``.

Review of the read-column step
------------------------------

Before the precharge row and the read-bitline bench were built, one reader who had no part in the plan read the step, the plan and the measured core, and worked cases through them with short schematic runs of a column.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Id
     - Finding and failing case
     - Severity
     - Fix
     - Status and coverage
   * - DR16
     - An unselected ``RWL`` line sources the clamp current of every column in which its row holds a 0. Driven by a weak inverter it sags by about a threshold, and a column that reads 1 is pulled down through that row's read device.
     - serious
     - Each line has its own driver inside the macro, sized so that an unselected line sags by under 200 mV at every corner with one row holding all the zeros (the plan's Sense amplifier and Array8x8 sections).
     - Built in ``array8x8``. Each ``rwl_driver`` ends in a 12/30 um inverter. The ``rbl`` bench runs the failing case on the extracted array at every corner, and the project's row ``rwl_sag`` holds the far end of the unselected line to 200 mV. It sags 163 mV at most, at ff, where a 12/24 um inverter sagged 199 mV. The planted fault ``rwl_driver_weak`` narrows the pFET to 12 um and fails the row. The schematic deck ``tests/cases/column/sag.sp`` and ``tests/test_column.py`` stay as the second method.
   * - DR17
     - The precharge charges the amplifier's hold capacitance through its pass device as well as the column, and sized on the bare column it is about ten times too slow.
     - serious
     - The precharge is sized on the column with the amplifier's input attached and judged on the node behind the pass device (the plan's Array8x8 section).
     - Built. Each ``precharge`` is a 2 um pFET, timed in ``tests/cases/column/precharge.sp`` with the amplifier's twin attached, and the node behind its pass device is back within 10 mV of VDD 1.42 ns after ``PRE_N`` falls at worst (the array's description, Precharge).
   * - DR18
     - A precharge sized at ss is slowest at sf, where the pFET is slow.
     - serious
     - The precharge and every pFET-limited time are sized and timed at all five corners, with sf named as the slow pFET corner (the plan's Array8x8 section).
     - Built. The precharge deck runs at the five corners, and sf gives the longest time, 1.42 ns against 1.36 ns at ss. The kick bench times ``SAE`` at every corner on the node behind the pass device, whose swing is least at sf.
   * - DR19
     - The swing 2 ns into a read is the clamp's settled level and does not depend on the load, so a hand figure of current times time over load is wrong, and an operating point agrees with the bench by construction.
     - serious
     - The steepest slope of ``RBL`` is compared with the selected device's current over the extracted load, and the settled level with a balance of lone-device currents. Data in an operating point is set with ``.nodeset`` and checked (the plan's Benches section).
     - Built in ``python -m lertile.rbl``, which runs the bench at ss and ff beside lone kit devices and the AC load of the extracted column. The slope agrees within 10% and the level within 3% (the array's description, Second methods). The load's operating point prints its storage nodes and ``load_ff`` refuses one that is more than 0.1 V from its ``.nodeset``, which ``test_the_load_run_checks_its_nodeset`` in ``tests/test_netcap.py`` covers.
   * - DR20
     - The droop of a released ``RBL`` that holds a 1 is mostly the selected line's coupling, not leakage. A driver's peak current measures the bench's stimulus, not the pin. The delay bench's load double-counts the selected cell's read drain and misses the precharge drain.
     - minor
     - ``droop_mv`` is printed with its cause and with the amplifier's input attached and not. The current a driver sinks and sources is taken 2 ns into the read. The delay bench takes one column's load from the extracted array less the lone cell's own (the plan's Benches section).
     - Built. The ``rbl`` bench prints the droop with the amplifier's input (9 mV at most) and without it (72 mV at most), and the drivers' currents 2 ns into the read. The ``delay`` bench carries 8.27 fF, the load of ``RBL0`` in the extracted array less that of the lone cell's ``RBL``, measured by ``python -m lertile.rbl --delay-load``.

The same reading also checked three points that hold as planned and need no change. A slow ``SAE`` edge does not kick ``RBL`` through the pass devices, the read device delivers about 100 uA at the slow hot corner, and a released ``RBL`` holding a 1 droops by under 1 mV over 5 ns.

Second review of the plan
-------------------------

These cases were found by reading the plan and the specification. Each was checked against the design as it stands with the shortest simulation that could show it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 50

   * - Case
     - Finding
     - Status
     - Covered by
   * - 1
     - The kicked reference falls to the level where unselected cells hold ``RBL``, so a 0 can read as 1.
     - Built in the amplifier, open for the array
     - Both inputs are isolated at ``SAE`` (the amplifier's description, Design). The kick bench reads a 0 with the other seven cells clamping ``RBL`` and keeps at least 244 mV at every corner. Open under ``lertile:bench:read_margin`` for the extracted array.
   * - 2
     - The margin for a 1 is measured with data that helps it, and no row holds either margin.
     - Built on the schematic column, open for the array
     - The kick bench reads each data value with the other seven cells all on and all off, reports the lesser, and ``python -m lertile.kick`` exits 1 when either is under 200 mV at any corner (``test_margin_just_under_the_budget_is_named`` in ``tests/test_kick.py``) or when any read decides against its data, whatever difference it held (``test_a_wrong_decision_with_a_wide_margin_fails_at_two_corners``). Open under ``lertile:bench:read_margin`` for the extracted array.
   * - 3
     - ``DOUT`` falls to 0 when ``SAE`` falls, where a user expects it to hold.
     - Built in the amplifier, open for the array
     - A set-reset latch of two NOR gates inside ``senseamp`` holds ``DOUT`` while ``SAE`` is low, and the kick bench starts ``DOUT`` at the other value so that every read must move it. ``DOUT`` sampled after ``SAE`` falls in the array is open under ``sram9t:spec:pattern*`` and ``lertile:view:verilog``.
   * - 4
     - Lowering ``WE`` before ``WL`` leaves ``WL`` high with both bit lines at VDD, and no row or sizing limit covers it.
     - Fixed in the cell, the write bench and sizing
     - The ``disturb`` bench and the project's rows ``wl_disturb_margin`` (five corners) and ``wl_disturb_margin_mc`` (40 samples at tt). At the present sizes (CR 1.09), in ``.ci/run`` at commit ef55d7b, the low node sits at 0.25 to 0.34 V against thresholds of 0.76 to 0.94 V, a margin of at least 508 mV, and 459 mV at mean minus three sigma. The case's concern for the write bench held: in that bias the low node is 0.155 to 0.171 VDD, so a start check of 0.9 VDD would reject it. The write bench is now built, and its start check is the word-line-high one in ``lertile.measure.write_trip``, which asks Q - QB to be at least 0.5 VDD and of the right sign. The disturb margin is a constraint of the sizing study, not a score (``test_disturb_bound_is_not_scored`` in ``tests/test_sizing.py``). ``lertile.measure.disturb`` refuses a run whose low node sits under 0.01 VDD, since a deck with ``WL`` low printed a wider margin and passed both rows (``test_disturb_with_the_word_line_low_fails`` in ``tests/test_benches.py``). The order of ``WE`` and ``WL`` is stated in the array's description.
   * - 5
     - The pattern cannot detect swapped columns or a read of the wrong row.
     - Not built yet
     - Words 0x33 and 0x0F added, complementary words in rows 0 and 7 before either is read, and the Verilog model run over all eight rows (the array's description, Pattern bench). Open under ``sram9t:spec:pattern*`` and ``lertile:view:verilog``.

Review of the macro's periphery
-------------------------------

Before ``sram8x8`` and the ``pattern`` bench were filed, one reader who had no part in the plan read the step against the specification, the plan, the measured array and amplifier, and signoff's documentation, and a second reader read the step's work items against the locked files and the project as built. Both worked cases through by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Id
     - Finding and failing case
     - Severity
     - Fix
     - Status and coverage
   * - DR21
     - The locked rows ``pattern_errors`` and ``pattern_bits`` named ``array8x8``, while the ``pattern`` deck instantiates the extracted ``sram8x8``. signoff gives a row a value only from a bench that holds the row's cell, so both rows would fail for ever.
     - serious
     - Both rows are locked on ``sram8x8`` with their limits unchanged (the plan's Sign-off section).
     - Fixed in the lock. ``signoff/sram9t.limits.toml`` is the locked file, whose rows name ``sram8x8``, and ``sram8x8`` is now a sign-off cell. The ``pattern`` bench is the step after the timing table, and both rows stay open under ``sram9t:spec:pattern*``.
   * - DR22
     - Eight amplifiers in four rows put read lines up to 70 um past one another. A line that reads 1 floats at about 70 fF until ``SAE`` while an unshielded neighbour that reads 0 falls, at about 2.4 mV of margin a micrometre, so a long run loses most of the margin for a 1.
     - serious
     - Each ``RBL`` route runs between grounded ``VSS`` tracks on its own layer from the array's edge to the amplifier, and the read budget holds crosstalk onto a floating ``RBL`` to 10 mV (the plan's Sram8x8 section).
     - Built in ``sram8x8``. Each line runs between grounded tracks through the write row, the fan and the channel, and into its amplifier between grounded met1 lines, and no read line crosses another (``test_no_read_line_crosses_another_on_any_layer`` in ``tests/test_sram8x8.py``). ``python -m lertile.crosstalk`` gives the couplings that the macro adds to the array's own and fails a column over 10 mV. Its worst column took 7.80 mV in the run of the macro's description, Load and crosstalk, with every added signal coupling taken as a full fall. Its cases are in ``tests/test_crosstalk.py``. A transient of the extracted macro at ff, ``python -m lertile.crosstalk --transient 0``, dropped column 0's held node by 28.3 mV beside columns that read 0, against 26.0 mV from its couplings (the macro's description, Load and crosstalk). Nearly all of it comes through the 1.05 fF between the two read lines of a mirrored pair inside the array, which run unshielded and which the fix does not reach, so a floating 1 carries about 28 mV at ff, over the budget's 10 mV. The margin of a 1 under it is the ``pattern`` step's, open under ``lertile:bench:read_margin``, and a shield between the pair needs a change of the core.
   * - DR23
     - The margins were to be taken when the tail turns on, at one read, with no history set, so a 200 mV figure there is about 180 mV at the decision and the reads with two falling neighbours were never measured.
     - serious
     - The margins are taken at the decision, as the kick bench measures them, at every read and column, and the read before the margin read is 0x10 (the plan's Benches section).
     - Not built yet. The ``pattern`` bench is the step after the timing table, and the rows stay open under ``lertile:bench:read_margin``.
   * - DR24
     - A write pulse that ends at the crossing of Q and QB leaves the cell on its separatrix, and ``SAE`` to ``DOUT`` timed to 50% leaves ``DOUT`` near 0.8 V at the sample, so the pattern would pass or fail by chance.
     - serious
     - Each limit of the timing table is defined by a settled result: the least ``WL`` pulse by Q - QB past 0.9 VDD after ``WL`` falls, ``SAE`` to ``DOUT`` to 0.9 or 0.1 VDD, the precharge to 10 mV of VDD, and the recommended timing adds 20% (the plan's Sram8x8 section).
     - Built. ``python -m lertile.timing`` measures the table on the extracted ``sram8x8`` at the five corners and writes ``cells/sram8x8_timing.toml`` with the recommended timing (the macro's description, Timing). The least pulse and the setups and holds are bisected on Q - QB past 0.9 VDD at the run's end, with a cell still moving 600 ps after ``WL`` falls run again with a 3 ns tail, after which a written cell still between its states counts as a write that did not take and a cell of another row fails the run, ``SAE`` to ``DOUT`` runs to 0.9 or 0.1 VDD and must be reached before ``SAE`` falls, and the precharge to 10 mV. Covered by ``tests/test_timing.py``: a write just under and one just over the least pulse at tt recorded from the extracted macro, a cell left at its metastable point, a cell short of its state at the end, a written cell and one of another row still unsettled after the long tail, a run cut short, a missing or garbled trace, a ``DOUT`` that is undecided, wrong or valid only after ``SAE`` falls, the worst corner in both orders, and a short form that writes and reads the twin. The setups and holds are each bisected with the other edges ample, and a write of 1 at ss and fs with every recommended figure at once fails (the macro's description, Timing), open under ``sram9t:spec:pattern*``.
   * - DR25
     - In the pattern's DR16 read the background rows share the clamp current with row 7, so its line sources about half the current of the ``rbl`` bench's sag case.
     - minor
     - The pattern's description says so, and ``rwl_sag`` on ``array8x8`` stays the judge of the sag (the plan's Benches section).
     - ``rwl_sag`` is built and met (the array's description). The ``pattern`` bench's note waits for that bench, open under ``sram9t:spec:pattern*``.
   * - DR26
     - The route's load was to be compared with 8.27 fF, the column without its precharge drain, not with the 9.32 fF that the macro's ``RBL`` holds.
     - minor
     - The comparison is with 9.32 fF (the plan's Sram8x8 section).
     - Built. ``python -m lertile.crosstalk`` prints each line's AC load with ``SAE`` high, and the macro's description compares it with 9.32 fF.
   * - DR27
     - The plan called the held node behind the pass device ``INP``, the built amplifier's input pin, which is ``RBL`` itself. Timed on it, ``RWL`` to ``SAE`` comes out about 50 ps where ``HP`` needs about 1.2 ns at sf.
     - serious
     - ``SAE``, the precharge time and the margins are taken on ``HP``, and the macro keeps ``HP`` named (the plan's Sram8x8 section).
     - Partly built. The macro's extracted netlist names each held node, such as ``xcolumn0_senseamp_hp`` (the macro's description, Ports). ``RWL`` to ``SAE`` and the precharge time of the timing table are taken on ``HP`` (``test_swing_time_is_the_swing_over_the_slope`` and the precharge cases in ``tests/test_timing.py``). The margins on ``HP`` are part of the ``pattern`` step, open under ``lertile:bench:read_margin``.
   * - DR28
     - The example sequence read 0x10 from row 0 and then 0x00 from row 7 before the margin read, so the read before 0xCC was not the one the condition asks for.
     - serious
     - 0x00 from row 7 is read before 0x10 from row 0, then 0xCC (the plan's Benches section).
     - Not built yet. Part of the ``pattern`` step, open under ``sram9t:spec:pattern*``.
   * - DR29
     - The hand figure for the margin of a 1 took the swing at ``SAE`` times the kept share, about -35 mV for a line that hardly moves, against about 245 mV measured.
     - serious
     - For a 1 the hand figure is the 250 mV by which ``VREF`` sits below VDD, less droop and crosstalk, times the kept share, about 213 mV (the plan's Sram8x8 section).
     - Not built yet. Part of the ``pattern`` step, open under ``lertile:bench:read_margin``.
   * - DR30
     - A precharge that starts and ends while ``SAE`` is high passes the behavioural model, while on the macro the held node of a read of 0 then sits below ``VREF`` and the next read of 1 decides 0.
     - serious
     - The model flags ``PRE_N`` rising before ``SAE`` has fallen or sooner after it than the least precharge time (the plan's Sram8x8 section).
     - Not built yet. Part of the views step, open under ``lertile:view:verilog``.
   * - DR31
     - The crosstalk budget took a neighbour's fall of 1.5 V at sf, but at ff a column that reads 0 with its other cells off falls from 1.98 V nearly to ground, about 13 mV on a line held to 10 mV at 1.5 V.
     - serious
     - The budget takes the fall from VDD to 0 V at 1.98 V (the plan's Sram8x8 section).
     - Built. ``lertile.crosstalk`` takes every added signal coupling as a fall of 1.98 V over the load at ff (``test_the_macro_adds_to_the_array_by_the_array_names`` in ``tests/test_crosstalk.py`` checks the arithmetic at 1.98 V). In the transient at ff the neighbouring ``RBL1`` fell 1983 mV by the recommended ``SAE`` time, the fall the budget takes.

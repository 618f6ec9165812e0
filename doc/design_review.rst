.. ------------------------------------------------------------------------------
.. design_review.rst    Review findings and the runs that cover them
.. ------------------------------------------------------------------------------

=========================
Design review findings
=========================

1 Scope
=======

This table follows the findings of the design review of the plan, and those of the
later switch study and its review, to the tests and runs that cover them. The fixes
are those of the hastesizer architecture, and the section numbers in the fix column
refer to it. A finding counts as covered only when a test or run of the project shows
its failing case fixed.

2 Findings of the design review
===============================

The findings R1 to R12 are listed below. R3 to R6, R8 and R9 are covered, and R1, R2,
R7 and R10 are covered on the block's schematic. The runs that the table names for R3
to R6 and R8 are those of the report "chargeamp_ota, sized and laid out", made at
commit ef7553b. Those for the block are the runs of the report "The integrator block
chargeamp on its schematic", Section 4.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The settle and offset benches drove the integrator past its output range, so a
       clipped step could yield a figure.
     - serious
     - Settle presets Cint's floating plate to VCM -/+ VDD/6 and runs one stretched
       transfer. Offset resets every fourth cycle. Every bench that moves ``out``
       stops when it leaves the sized range (Section 3.3).
     - Covered for the settle and transfer benches on the schematic. Each prints
       ``out_min_v`` and ``out_max_v`` and ends with an ngspice error when ``out``
       leaves the sized range. ``test_settle_bench_stops_when_out_leaves_the_range``
       runs the settle bench at tt with the sensor's range at 1.6 times and finds it
       stopped with that error and no figure, and at the specification's range finds
       a figure. Both benches end inside the range at the three corners. The offset
       bench is not built yet.
   * - R2
     - The MIM corners move Cref and Cint but not the ideal sensor, so a step at
       ff_cold was 0.875 V against the 0.54 V budgeted.
     - serious
     - dVmax at each corner includes C0 - Cref(corner), the dC range is cut to
       +/-100 fF and Cint is raised to 1.5 pF (Sections 4.1 and 4.3). The crossings
       run passives against transistors.
     - Covered at the corners on the schematic. The settle and transfer benches end
       inside the sized range at tt, ss_hot and ff_cold with dC of -100 fF and
       +100 fF, and the transfer bench's charge delivered into ``sum`` agrees within
       0.2 fC with (C0 + dC - Cref(corner)) x VDD from the kit's MIM unit at each
       corner. The crossings that set passives against transistors are not run yet.
   * - R3
     - The DC gain budget was 15 dB to 20 dB too optimistic, 62 dB to 72 dB at ss_hot
       against a claim of over 90 dB.
     - serious
     - Saturation is taken from the tables (ID/gds >= 5 V), current sources are at
       L = 4 um, and the gain target is 76 dB (Section 4.3).
     - Covered. Since the repair of findings X3 and Z3 (Section 8) the output stacks
       are judged by the gain at VCM and at both end points, and ID/gds below 5 V is
       a note. ``test_gain_over_the_range_meets_its_target_and_saturation_is_noted``
       holds the three gains at every corner at 76 dB or more. ``make check-sizer``
       finds the schematic's ac bench within 0.37 dB of each predicted gain, and the
       least gain after extraction is 76.4 dB, at ss_hot's low end point.
   * - R4
     - The VDS grid of the gm/ID tables skipped the bias points, so a sink's gds was
       overstated 3.3 times and the gain prediction fell 8 dB low.
     - serious
     - 25 mV VDS steps up to 0.6 V, interpolation in log(gds), and a test of a lookup
       between grid points against a direct ngspice point (Section 4.2).
     - Covered for the tables. The test ``test_lookup_matches_operating_point`` of
       the table tests looks up an nfet finger at ss, L = 3 um, VDS = 0.3 V and
       0.3125 V, and holds id, gm and gds within 2 % of a direct ngspice operating
       point. ``test_gds_blends_in_its_logarithm`` holds a tenfold fall of gds
       between two VDS points to its geometric mean. The gain prediction is compared
       with the ac bench by ``make check-sizer`` at tt, ss_hot and ff_cold against the
       3 dB that the tool states, and lies within 0.5 dB at each.
   * - R5
     - The sizer's gm/ID targets lay above what the devices reach at ss_hot, and ID1
       was worked out wrong.
     - serious
     - Targets are at most 85 % of each corner's ceiling, ID1 = gm1 / (gm/ID), gm/ID is
       inverted only above the leakage floor, and a request above the ceiling raises
       ``SizingError`` (Section 4.3).
     - Covered for the inversion. In the table tests,
       ``test_inversion_takes_the_strong_inversion_root`` picks the root above the
       peak of two, ``test_leakage_floor`` drops a point at 99.99 times the floor
       and keeps one at 100.01 times, ``test_inversion_just_below_and_above_the_ceiling``
       raises ``SizingError`` naming device and corner just above the ceiling, and
       ``test_nfet_ceiling_near_review`` finds the nfet's ceiling at ss, L = 1 um,
       VSB = 0 V within 0.3 of 13.8. In the sizer's tests,
       ``test_pair_at_its_gm_id_target`` holds the pair at 85 % of its ceiling at
       ss_hot, and ``test_pair_current_from_gm_over_gm_id`` finds ID1 at gm1 / (gm/ID)
       rounded up to the next whole pair of tail fingers.
   * - R6
     - The gm/ID-swap fault could show only as a crash of the sizer, which is no
       catch.
     - serious
     - The patch sits where gm/ID becomes current, so the patched sizer still writes
       a netlist, and the fault names the check's miss line (Section 4.4).
     - Covered. ``test_gmid_swap_is_drawn_and_caught`` applies
       ``tests/faults/gmid_swap.patch`` to a copy, whose sizer writes its netlist and
       predictions, and the prediction check names its worst miss. The sign-off's
       faults check catches the fault ``gmid_swap`` by the same line.
   * - R7
     - The top plates moved while the summing node floated, which lost about 10 % of
       the charge each cycle.
     - serious
     - A plate phase ``phi_p`` moves the plates only while a loop is closed, the
       drivers have equal depth, and a transfer bench and the binding row
       ``charge_transfer`` are added (Section 1.1).
     - Covered on the schematic. The benches move the plates through ``phi_p`` only
       while a loop is closed, and both plates are driven by one driver cell through
       equal poly resistors. The transfer bench holds the row charge_transfer at every
       corner and charge_transfer_mc on 30 samples.
   * - R8
     - Slew was taken as I_tail / C_L while the sinks carried less than the tail.
     - minor
     - I_casc >= ID1, and slew = min(I_tail, I_sink) / C_L (Section 4.3).
     - Covered. ``test_sinks_carry_the_whole_tail`` holds each sink's current at the
       tail's or more, so I_casc >= ID1, and slew at min(I_tail, I_sink) / C_L.
   * - R9
     - The loop bench's DC inductor resonates near 0.04 Hz, so a sweep from lower
       frequencies sees two 180 deg steps.
     - minor
     - The sweep starts at 1 Hz and the phase is read near the crossover
       (Section 3.2).
     - Covered. The loop bench sweeps from 1 Hz, and ends with an ngspice error when
       the loop gain's phase at 1 Hz lies more than 45 deg from 0 deg.
       ``test_tian_formula_against_a_known_loop`` holds the bench's formula within
       1e-6 of the closed-form loop gain of a transconductor loop.
   * - R10
     - The settling limit of 2.5 us is longer than the 2.45 us transfer phase.
     - minor
     - The datasheet states settling against the phase, and the 20 % design margin
       keeps it well inside (Section 3.3).
     - Covered on the schematic. The report on the block states the settling time
       against the transfer phase; the worst corner leaves more than 0.9 us of the
       2.45 us phase. The datasheet is not written yet.
   * - R11
     - The count derivation mixed reset and residue and had its sign reversed.
     - minor
     - Section 7 is rewritten, and the study compares both counts and explains each
       difference.
     - Not built yet. The count check will cover it.
   * - R12
     - ``.noise`` through a fully-on thick-oxide nfet reads low or nan in this kit.
     - minor
     - ``.noise`` runs on the OTA in a switch-free transfer network, the kT/C of the
       switches is worked by hand, and a trnoise transient is the second simulation
       (Section 3.4).
     - Not built yet. The noise bench will cover it.

3 Cases from a second review
============================

A second review of the plan, filed as an issue, raised three further cases. They are
entered below in brief, each with the shortest run that shows it where its part
exists. None is covered by a test of the part that it concerns yet, and each rule
stands in the part's row of the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Failing case
     - What it requires
     - State
   * - 1
     - The transfer bench presets Cint's plate and never opens the transfer switch on
       a held charge. A loss each cycle from the switch's channel charge, about 1 % at
       ff_cold by the review's estimate, could therefore pass.
     - The transfer bench runs two full cycles and takes the charge between the ends
       of the two transfers.
     - The case holds. A gate of 2 um / 0.5 um fingers at ff_cold, opening onto a
       held plate of 1312 fF, leaves -2.9 fC with ``out`` at 0.75 V and 1.2 fC at
       2.85 V, which is -2.2 % and 0.9 % of the 134.6 fC that dC = -100 fF moves at
       cap low (``doc/review_cases/switch_injection.sp``). The transfer switch and
       the transfer bench are not built yet.
   * - 2
     - At ss_hot Cref is 567 fF, so dC = +100 fF leaves 33 fF to transfer, and the
       0.5 % row allows only 0.165 fF of error.
     - Charge injection, finite gain and the strays from the plates to the summing
       node are budgeted together below 0.16 fF at every corner.
     - The case holds by its arithmetic. The OTA's gain of 87.1 dB at ss_hot takes
       0.56 V / 22,600 x 2.95 pF, about 0.07 fC, of the 0.5 fC. The switches and the
       chargeamp block are not built yet.
   * - 3
     - The output range at ss with cap low, 0.63 V to 2.37 V, does not fit the plan's
       rule of two stacks of 0.35 V.
     - The sizer computes the output range at the listed crossings too.
     - The sizer computes the range and the saturation of both output stacks at six
       crossings. At ss with cap low at 125 C no choice that the sizer tries brings
       them to ID/gds >= 5 V. The chosen design reaches 3.04 V on the NMOS cascode and
       2.60 V on the PMOS cascode. Since the repair of finding X3 (Section 8) the
       gain is judged there: the design of commit 3aafba8 reads 71.87 dB and
       73.01 dB at the crossing's end points, and the pending row is dropped.

4 Findings of the switch study and its review
=============================================

A later study of the switches changed the plan's switches, and a review of that change
by a reviewer who had no part in it raised further findings. The findings S1 to S6 are
listed below, in the same form as R1 to R12. S2, S3, S4 and S6 are covered, and S1
and S5 are covered on the block's schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The plan's switches could not meet the charge_transfer row. At ff_cold with
       dC = -100 fF and ``out`` at 0.75 V, a transmission gate of 2 um fingers left
       -2.2 % of the 134.6 fC transfer against +/-0.5 %.
     - serious
     - Both switches are gates of two 0.42/0.5 fingers with one-finger dummies on the
       held side, driven by local complements with edges of 3 ns or faster and a skew
       under 0.5 ns (Section 1.3).
     - Covered on the schematic. The transfer bench on the chargeamp block with these
       switches holds charge_transfer within +/-0.5 % at tt, ss_hot and ff_cold.
       Case 1 of Section 3 shows the failing case of the 2 um gate.
   * - S2
     - The settle bench read the switches' junction leakage as unsettled output. At
       ss_hot with dC = +100 fF the band is 58 uV, 16 pA ramps ``out`` by 9.6 uV/us,
       and t_settle read 14.0 us on a block that settles in 1.1 us.
     - serious
     - The settled trajectory is a straight line fitted to ``out`` from 10 us to 20 us,
       its slope is printed as drift_uv_per_us and bounded by 30 uV/us, and the n+ area
       on ``sum`` and ``cint_top`` is kept small (Sections 1.3 and 3.3).
     - Covered. ``test_ramp_is_not_read_as_settling`` holds the settle measurement
       of a 58 mV exponential step plus a 10 uV/us ramp within 5 % of the
       exponential's own t_settle, and ``test_drift_just_inside_and_past_its_limit``
       stops at 30.1 uV/us of either sign. The settle bench at ss_hot reads about
       5 uV/us of drift on the schematic and a settling time well inside the phase.
   * - S3
     - The benches' end points sat exactly on the sized output range, so the range
       guard had no margin. At ss_hot with dC = -100 fF, ``out`` ended 54 uV past the
       exact edge and the run gave no figure.
     - serious
     - The sized range adds 20 mV on each side, and the guard uses the sizer's
       unrounded range from ``build/predictions.json`` (Section 4.3, step 2).
     - Covered. The guard of the settle and transfer benches reads the unrounded
       range from ``build/predictions.json``; both end at 2.2945 V at ss_hot with
       dC = -100 fF, inside the edge of 2.3145 V, and the test of R1 stops a bench
       whose step is made too large.
   * - S4
     - The gm/ID tables at 2 um alone left the 0.42 um switches' junction and overlap
       capacitance on ``sum`` and ``out`` out of the load.
     - minor
     - Tables are built at both finger widths, and the switch capacitances enter Cp
       and C_out in step 1 of the sizing (Sections 4.2 and 4.3).
     - Covered. ``hastesizer tables`` builds every table at 2 um and at 0.42 um. The
       switches sit at VCM, beyond the tables' VSB of 1 V, so the sizer takes their
       capacitance on ``sum`` and ``out`` from an ngspice run of the kit's fingers
       with their drawn junctions, about 3 fF and 6 fF at tt.
       ``test_switch_capacitance_against_a_transient`` holds that ac figure within
       2 % of the charge that a 10 mV ramp draws in a transient run.
   * - S5
     - No row checked the mismatch between a dummy and its main device. The corners
       carry no mismatch, and the offset row's 16.5 fC is 33 times the 0.5 fC budget.
     - minor
     - A binding row charge_transfer_mc runs the transfer bench on 30 samples at tt
       with the same limit.
     - Covered on the schematic. The transfer bench compares the charge moved onto
       Cint with the charge that Cref and the sensor deliver into ``sum`` in the same
       run, so a sample's own Cref counts as delivered charge, and holds the row on
       30 samples.
   * - S6
     - The switch's phase cost was overstated as 12 deg, from a voltage-output OTA
       model.
     - minor
     - The plan gives the switch's on-resistance and explains that its pole lies near
       70 MHz, about 1 deg at a 2 MHz crossover (Section 1.3).
     - Covered. The loop bench on the block, with the transfer switch in the loop,
       and the loop_network bench of the OTA cell in a switch-free network agree
       within 5 deg at tt (report on the block, Section 6).

5 Findings of the review of the third turn's changes
=====================================================

A review after the sizer landed raised the findings T1 to T5, listed below in the same
form as R1 to R12. All five are covered.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The first noise sub-grid left out the design's own operating points. The vbn2
       chain's triode devices sit at VDS of 0.049 V to 0.085 V, below the sub-grid's
       0.1 V, and a blend across VSB read sth up to 36 % low.
     - serious
     - Every VSB point is kept, VDS starts at 0.025 V, the 0.42 um tables carry no
       noise, and a direct ``.noise`` run off the sub-grid is compared within 5 %
       (Section 4.2).
     - Covered. From commit 449ca67 the tables hold sth and sfl at every L, VGS and
       VSB and at VDS of 0.025 V to 3.2 V in octaves, and the 0.42 um tables hold no
       noise. ``test_noise_off_the_sub_grid_against_operating_point`` finds both
       densities within 1.8 % of a direct ``noise`` run at L = 3 um, VDS = 1.2 V and
       VSB = 0.375 V at ss, and ``test_noise_of_every_device_of_the_sized_ota`` looks
       up every device of the sized OTA at the three corners. The twenty tables took
       145 s on two cores at that commit.
   * - T2
     - One bench include served two runners that resolve paths differently, so the
       prediction check simulated the default design's load whatever specification
       it checked.
     - serious
     - ``build`` writes ``build/spice/chargeamp_bench.spice``; every bench that
       attaches the sensor includes it as ``$ROOT/build/spice/chargeamp_bench.spice``,
       which signoff and the check both resolve; a run without it fails by name
       (Section 4.4).
     - Covered. ``test_signoff_reads_the_bench_include`` runs the ac bench through
       ``signoff sim`` with the file and without it, and finds a figure and a refusal
       that names the file. ``test_check_without_the_include_names_it`` does the same
       for the check. ``test_one_capacitor_moves_the_include_and_the_simulated_ugf``
       changes Cint from six units to eight and finds both the include and the
       check's simulated UGF at tt moved. ``test_own_load_inside_the_stated_factors``
       builds and checks two specifications whose sensor, Cref, Cint and clock are
       twice and half the default's, at the three corners.
   * - T3
     - Sizing in 3 s could not be reached by array lookups alone, since inflating
       compressed tables and the passives runs came first.
     - serious
     - Uncompressed memory-mapped tables, a reuse check from the stored key, passive
       runs cached under a key and a stated tolerance on predictions (Section 4.3).
     - Covered. Tables are stored uncompressed and mapped from the file, the reuse
       check reads the stored key alone, and the passive runs are kept under a key of
       their deck and model files. The search relaxes the bias points of all designs
       and corners together on arrays, four searches a sweep, and looks up the
       operating points of one prediction together.
       ``test_predictions_held_to_the_committed_copy`` holds the predictions within
       1e-9 of the copy that the code before the change wrote, and a near tie in the
       search is printed as a note. ``make bench-sizer`` gave 2.19 s on one core at
       commit cdfc5a5, against 4.97 s for commit c9a03c8 in turn on the same core.
   * - T4
     - The CI budget did not add up and left parts out.
     - serious
     - One line a part, each number once, the total the sum (Section 6).
     - Covered. The README gives one line a part of the CI rehearsal of commit
       967ad0e on two cores, 1104 s for ``make`` and ``make test``, and each bench's
       time at the corners and on 30 samples apart, as ``hastesizer.runtimes`` reads
       them from the run's folder.
   * - T5
     - Section 4.4 named the corners tt, ss and ff, where the limits file names them
       tt, ss_hot and ff_cold.
     - minor
     - Section 4.4 uses the limits file's names.
     - Covered. The prediction check reads the corner names from the limits file, and
       every report and table of the project uses them.

6 Findings on start-up and the auto-zero loop
=============================================

The review of the changes that answer U1 to U8 raised V1 to V6. The findings on the
start-up and the auto-zero loop are listed below in the same form. The runs that the
table names are those of the report "chargeamp_ota, sized and laid out", Section 10,
made at commit c66e590. U6 and U7 follow in Section 7. U2, U3, U5, U8, V2 and V6 are not
followed in this table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The wide-swing bias has a second state, and the OTA stayed in it after a
       supply ramp at every corner.
     - serious
     - A start-up device, the row ``start_up`` and a startup bench (Sections 2, 3
       and 4.3, step 8).
     - Covered. The signoff run measures 2.50 us to 2.71 us on the extracted OTA,
       against the row's 50 us, and the fault ``startup_removed`` is caught.
   * - U4
     - No row held the auto-zero loop.
     - serious
     - The row ``phase_margin_sample``, a sample_loop bench and the sizer's
       prediction (Sections 2, 3 and 4.3, step 10).
     - Covered. The signoff run measures 103.5 deg to 110.6 deg on the extracted OTA,
       and ``make check-sizer`` holds the prediction within 3 deg of the schematic.
   * - V1
     - The start-up bench's follower oscillates unloaded.
     - serious
     - startup and psrr load ``out`` with the integrator load (Section 3).
     - Covered. Both benches instantiate ``integrator_load`` on ``out``.
   * - V3
     - A dead circuit measured against its own final value could pass, and a late
       reference was never tried.
     - serious
     - The band is the ``.op`` value of the same deck, a second run steps the
       reference on, a node outside its band at the end is no pass, and the fault
       ``startup_removed`` (Sections 3 and 6).
     - Covered, with one change. A node outside its band at the end gives the run's
       whole length, 101 us or 80 us, in place of an ngspice error, since signoff
       counts an error as no catch of the fault. ``test_stuck_bias_reads_the_whole_run``
       runs the bench without the device at tt.
   * - V4
     - A start-up device that senses vbn2 against a rail weakens as VDD rises.
     - serious
     - An nfet from vbp1 to vbn2 gated by ibias, below 2.5 nA in operation
       (Section 4.3, step 8).
     - Covered. The sizer's bound is at most 0.25 pA over the corners and crossings,
       and ``make check-sizer`` holds the simulated current below it and the device's
       VGS within 30 mV.
   * - V5
     - The sample-loop prediction needed a lookup outside the tables.
     - serious
     - The switch's on-resistance at VCM from one ngspice run a corner, and the loop
       modelled with it in series with sum (Sections 4.2 and 4.3, step 10).
     - Covered. The passives run of each corner gives the on-resistance, 6.6, 13.3
       and 3.6 kOhm at tt, ss_hot and ff_cold. The run is not cached under a key yet.

7 Findings on options and stopped builds
========================================

The review's findings on what a new user meets are listed below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U6
     - Options accepted and ignored: an nfet input pair built a pfet pair, and a
       1 MHz clock sized as at 200 kHz.
     - serious
     - The specification refuses what the tool cannot draw; the settling target
       includes the phase (Section 4.1).
     - Covered. ``test_spec_keys.py`` changes every key of the specification and
       finds the sizing or the views moved, or a refusal with the file, key and
       reason. ``test_fast_clock_refuses_the_default_design`` finds the default
       design refused at 1 MHz with phases of 0.45 us, naming the clock.
   * - U7
     - Builds that stop badly: an interrupted table build went on starting tables,
       and a failed write left views of two designs in one folder.
     - serious
     - Cancel on interrupt or failure and keep finished tables; write views by
       rename after the last succeeds.
     - Covered. ``test_failing_sweep_stops_the_build_and_keeps_finished_tables``,
       ``test_stop_ends_the_runs_that_are_going`` and
       ``test_interrupt_ends_the_runs_and_exits_130`` plant failing and held ngspice
       runs and an interrupt. ``test_views.py`` writes into used folders with a
       read-only LEF, a failing write and ``--no-layout``.

8 Findings of the audit of the block on its schematic
=====================================================

The audit of the block on its schematic raised X1 to X7, and the review after it Z1 to
Z6. The findings that the repair of the block's benches answers are listed below in
the same form. The runs that the table names are those of the report "The integrator
block chargeamp on its schematic", Section 1, and of the report "chargeamp_ota, sized
and laid out", Section 11. Z4 and Z6 belong to the repair for re-sizing and are not
followed in this table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The charge figure could not see plates that do not finish their swing, since
       its reference was the charge that the plates delivered.
     - serious
     - The reference is (Csen - Cref) x VDD with Cref the run's own, its delivered
       charge over the voltage moved across it (Section 3.3).
     - Covered. ``test_slowed_plates_fail_the_row`` runs the transfer bench at ss_hot
       with both plate resistors eight times longer and finds the row's figure past
       -0.5 %. ``test_plate_that_stops_short_shows_as_error`` holds the formula to a
       plate that moves 3.0 V of 3.3 V. ``test_default_block_inside_and_plate_metal_leaves_it_unchanged``
       finds the reference charge within 0.2 fC of the kit's MIM model by hand at tt.
   * - X2
     - The start-up bench did not force the zero-current state, so the fault
       ``startup_removed`` escaped at ss_hot.
     - serious
     - A third run starts from vbn2 and vbp2 at 0 V and ibias and vbp1 at VDD, held
       by initial conditions (Section 3).
     - Covered. ``test_stuck_bias_reads_the_whole_run`` builds the OTA with
       ``tests/faults/startup_removed.patch`` and finds 110 us at tt, ss_hot and
       ff_cold; ``test_startup_device_leaves_the_forced_state`` finds the design
       leave it within the row at all three. The signoff run catches the fault at
       every corner.
   * - X3
     - The ss_cap_low row recorded as out of reach rested on the ID/gds rule, not on
       the gain.
     - serious
     - The output stacks are judged by the predicted gain at the end points, the
       rule is a note, and the vbn2 chain is searched (Section 4.3).
     - Covered. The sizer predicts 72.25 dB at the low end point of ss_cap_low, and
       the report's gain deck reads 71.87 dB there. The pending row is dropped.
   * - X4
     - The dc_gain row was measured with ``out`` at VCM only.
     - serious
     - The ac bench prints the gains at VCM and at both end points, and the row reads
       the least (Section 3).
     - Covered. The signoff run's ac bench prints three gains a corner and a sample;
       ``test_gain_is_the_least_of_the_three`` holds the least in both orders.
   * - X5
     - The transfer loop's margin with the plate resistors reads as settling margin
       that it does not give.
     - minor
     - The block report states the loop both ways and quotes settling.
     - Covered by the block report, Section 7, from ``doc/block_report/plate_study.py``.
   * - X6
     - Nothing bounds the sensor's own plate parasitic.
     - minor
     - A bench case with 1 pF on the sensor's driven plate, run once at ss_hot.
     - Run once by ``doc/block_report/plate_study.py``. The settle and transfer
       benches stop at ss_hot, because ``out`` leaves the sized range; the block
       report lists this as an open item.
   * - X7
     - The block report gave the figures of an earlier commit.
     - minor
     - Reports regenerated from the run that they name.
     - Covered. The block report's figures are those of one signoff run, named in
       its Section 1.
   * - Z1
     - Holding ``out`` at a range edge by an offset on inp starved the input pair.
     - serious
     - inp stays at VCM, and a source in series with the DC-closing inductor sets
       ``out`` (Section 3).
     - Covered. The ac bench prints where ``out`` stood and stops when it lies more
       than 2 mV from an end point; ``test_out_held_to_its_end_point`` tries 1.9 mV
       and 2.1 mV on each side. Under mismatch the bench takes the OTA's own offset
       off the set points.
   * - Z2
     - An edge gain no longer matched the gain that the check compares with it.
     - serious
     - The sizer predicts the gain at VCM and at both end points, and the check
       compares each with its own (Section 4.3).
     - Covered. ``make check-sizer`` makes nine gain comparisons, all within 0.5 dB;
       ``test_each_gain_against_its_own_prediction`` swaps two end points and finds
       both outside.
   * - Z3
     - The vbn2 search stayed bound by the ID/gds rule at the corners.
     - serious
     - Output stacks are judged by the predicted gain at the end points, the rule is
       a note everywhere (Section 4.3).
     - Covered. ``test_gain_over_the_range_meets_its_target_and_saturation_is_noted``
       finds every corner's three gains at or above 76 dB and each ID/gds below 5 V
       printed as a note.
   * - Z5
     - On the extracted block the capacitance between the plates' metals bypassed the
       meters.
     - serious
     - Every capacitor between ``sum`` and ``cref_top`` or ``cint_top`` is metered
       (Section 3.3).
     - Covered on the schematic. ``test_metered_takes_every_capacitor_between_sum_and_a_plate``
       moves such capacitors in either terminal order, and
       ``test_default_block_inside_and_plate_metal_leaves_it_unchanged`` adds 1.6 fF
       beside a Cref unit and a Cint unit and finds the figure unchanged within
       0.02 %. The block has no layout yet, so no extraction has been metered.

9 Findings of the audit of the tool after the block landed
==========================================================

The new user's audit raised Y1 to Y6, and the review after it Z4 and Z6. They are
listed below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - No common mode but 0.5 built, and a refusal showed an internal lookup.
     - serious
     - The stated range is the range that builds for the default sensor; a value
       outside it is refused naming ``bias.common_mode`` (Section 4.1).
     - Covered. ``doc/ota_report/common_mode.py`` sized eleven values from 0.35 to
       0.65; 0.5, 0.5125 and 0.525 size with their checks inside, and the key's range
       is 0.5 to 0.525. ``test_common_mode_range_sizes_and_checks`` sizes and checks
       the middle and top, the default being the bottom; ``test_edges`` of the
       specification refuses 0.499 and 0.526 naming the key, the rows and the
       corners, as ``test_common_mode_refusal_names_the_rows_and_corners`` finds.
       ``test_refusal_names_its_cause`` finds no table lookup in any
       refusal.
   * - Y2
     - The sizer does not spend less current when asked to.
     - serious
     - The bias branches and the cascode share are searched for the least supply
       (Section 4.3).
     - Covered. The vbp1, vbp2 and vbn2 branches and the folding cascodes' current
       share are searched for the least supply, which brings the default design
       from 5.75 uA to 5.50 uA. ``test_supply_cases`` sizes it against a 6 uA row with
       a note, refuses it against a 5 uA row naming its least supply and the row that
       holds the vbp2 branch up, and sizes a reference of 0.25 uA at 4.25 uA. The
       ``test_least_supply`` cases hold the search's choice and its reasons.
   * - Y3
     - A re-sized design could not be signed off.
     - serious
     - ``build`` writes a signoff configuration beside its views (Section 6).
     - Covered. ``test_signoff_runs_the_configuration_of_a_resized_design`` builds
       heavy_load and runs the ac bench of its configuration under ``signoff sim``.
   * - Y4
     - The sizing report read all green while the design had open items.
     - serious
     - The report names the row that sets each size, every note, the crossings and
       the rows that the sizer does not predict (Section 4.3).
     - Covered. ``test_report_says_why``, ``test_rows_without_a_prediction`` and
       ``test_settling_names_the_limit_that_binds``.
   * - Y5
     - The first ``make`` took about 20 minutes and 1 GB with no word of it.
     - minor
     - The README states the time and disk, and a build that starts tables names the
       cache.
     - Covered. The README gives 145 s on two cores and 1.1 GB at commit 449ca67; ``test_build_tables_reuses_a_current_table`` finds the cache's line on
       the first build and not on the second.
   * - Y6
     - Smaller faults: SIGTERM, run files, a folder as the specification, the keys of
       an unknown key, a unit's case, ``make bench-sizer``'s core, pytest's output.
     - minor
     - Each a refusal or a clean stop, with a test.
     - Covered. ``test_stop_ends_the_runs_and_leaves_no_run_files`` (SIGINT and
       SIGTERM), ``test_folder_as_specification``,
       ``test_unknown_key_lists_the_keys_of_its_table``,
       ``test_unit_in_another_case_names_the_prefixes``,
       ``test_bench_sizer_takes_its_core_from_a_variable`` and
       ``test_pytest_prints_passed_output_only_when_asked``.
   * - Z4
     - A configuration for another specification could not pass its lock, and its
       benches read the default design.
     - serious
     - The configuration is named after its specification, and the benches take
       their folder from it and stop on another design's predictions (Section 6).
     - Covered. ``test_configuration_may_not_take_the_locked_name`` and
       ``test_bench_stops_on_the_predictions_of_another_design``; a configuration
       named heavy_load that includes the locked limits passed ``signoff run --only
       lock``.
   * - Z6
     - A stated range that refuses its own middle values with a proper message still
       let Y1's case pass.
     - minor
     - A stated range is narrowed until its ends and middle size (Section 4.1).
     - Covered; see Y1.

=======================================
north-chop design review of the plan
=======================================

1 Findings and their coverage
=============================

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases by hand and reported only faults that they could
show. The table below keeps each finding with its severity, the fix that the
architecture now carries, and the test or run that covers it. Test names are
pytest functions in ``tests/``; bench names are benches of
``signoff/northchop.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - A 32 uA ladder gives a 2.2 mV step at tt, so trim_step fails at every
       corner.
     - serious
     - Ladder of 22 uA (unit R about 20 kohm). The step is 2 Rf I_ref / 64.
     - ``offset`` prints ``formula_step_mv`` from the .op (ladder current and
       Rf) beside the measured ``lsb_mv``, and the project row
       ``step_formula`` holds them within 5%.
   * - R2
     - Referring held-quad noise at 100 kHz through inoise puts the gate-bias
       resistor and the coupling capacitor in the signal path (28.6 nV/rtHz and
       worse).
     - serious
     - The RF side comes from a .noise near the LO frequency, referred through
       its own transfer and folded by pi/2. inoise is never used.
     - ``test_source_term_reads_two_nanovolts``,
       ``test_rf_side_is_referred_through_its_own_transfer`` and
       ``test_gate_bias_resistor_barely_moves_the_estimate``; ``conversion``
       prints ``noise_source_nv``.
   * - R3
     - A static estimate counts the pair's full 1/f noise (15 to 18 nV/rtHz).
     - serious
     - Each term is scaled by its own factor. The pair's flicker keeps only the
       leak set by the LO duty error.
     - ``conversion`` prints each term at each corner;
       ``test_baseband_is_referred_through_the_conversion_gain``,
       ``test_switching_pair_known_answer`` and ``test_total_is_root_sum_square``.
   * - R4
     - Two measured codes hide a larger adjacent step.
     - serious
     - Each sample sweeps all 64 codes at DC on one netlist and seed, then runs
       two transients.
     - ``offset`` (step_mv, and the residual that the table predicts,
       predicted_after_mv, and the model's, model_residual_mv, beside
       after_mv, for the code of the SAR logic closed on the model);
       ``test_planted_carry_step_reads_as_one_and_a_half_lsb``; the planted
       fault ``tests/faults/trim_leg_length.patch`` (one leg unit 57 um long),
       caught by the project row ``trim_table_step`` of bench ``trim_table``.
   * - R5
     - Switches at the ladder side see 1.14 to 0.73 V sources, so the 31 to 32
       carry is 1.35 LSB.
     - serious
     - Every leg is switched at the OP/ON end.
     - The 64-code sweep of ``offset`` at every corner and sample.
   * - R6
     - An NMOS second stage leaves the input pair no VDS at ff_hot.
     - serious
     - PMOS common-source second stage.
     - ``headroom`` at every corner and both temperature ends, and
       ``ota_loop`` at ff_hot.
   * - R7
     - The SAR strobes before the channel has settled.
     - serious
     - The SAR waits 1024 CHP cycles. Start-up runs with the chopper running.
     - ``startup`` at every corner and temperature end. The hold-off case of
       ``sar_rtl`` (benches/rtl/sar_holdoff.sv) fails if CMPCLK rises within
       1024 cycles of reset release, and its count is part of the row
       ``sar_bench``.
   * - R8
     - A plain load CMFB loop has about 2 degrees of margin.
     - serious
     - 90% fixed and 10% controlled sources, a degenerated CMFB amplifier and
       a cap_cmim on the controlled gates.
     - ``cm_loops`` at every corner and temperature end.
   * - R9
     - The mixer quad enters triode at ff_hot.
     - minor
     - Accepted; its margin is printed.
     - ``headroom`` prints ``hr_quad_mv`` at every corner.
   * - R10
     - The CPU estimate rested on an unmeasured ngspice rate.
     - minor
     - Each channel transient has a fixed length and step ceiling.
     - ``conversion`` prints ``tran_points`` and ``tran_cpu_s``.

2 Cases of the second review
============================

A second reading of the plan and the specification found two more cases. Both
held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - S1
     - No row checked the comparator's decision sense or its swap. A miswired
       swap leaves the comparator offset in the mean code, and an inverted
       CMPQ runs the search to an end of the range.
     - serious
     - CMPQ is 1 for OUTP above OUTN at SWAP = 0 and inverted at SWAP = 1.
       The comparator's offset therefore reverses with SWAP.
     - Project rows ``comparator_sense`` and ``comparator_swap_reverses``
       (bench ``comparator``, every corner and five samples) and
       ``channel_decisions`` (bench ``conversion``). The ``offset`` bench fails
       when the comparator's block run finds that its offset does not reverse
       with SWAP. The inversion of CMPQ in the swapped pass is checked by
       ``sar_rtl`` against a reference search, and the planted fault
       ``tests/faults/sar_cmpq_not_inverted.patch`` (no inversion) is caught
       by ``sar_bench``.
   * - S2
     - The start-up bench passed a channel that latched in a wrong
       common-mode state, because its nodes still settled to their own wrong
       values.
     - serious
     - The start-up bench refuses to report settle_us unless the final OP/ON
       and OUTP/OUTN common modes lie within 30 mV of 0.63 VDD.
     - Project row ``startup_common_mode`` (bench ``startup``).

3 Cases of the review of the drawn core
=======================================

The plan for the drawn core and the CPU budget was read against the circuits
as built. Two of its findings were first checked on this machine: Magic's
netlist of a two-finger device holds two devices, and the kit's DRC deck
carries MIM.g.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - C1
     - Magic extracts every finger as a device (777 in the drawn ota, 246 in
       chop_load), which would make each channel transient several times
       slower.
     - serious
     - The channel benches simulate the project's own extraction
       (``extracted``), made by ``scripts/merge_fingers.py`` from Magic's
       netlist: fingers on the same four nets become one instance with their
       ng and summed junction areas, and every wiring capacitor is kept.
     - signoff's LVS and capacitance check of the merged netlists in all
       three configurations; ``tests/test_merge_fingers.py`` (swapped source
       and drain fingers); the timed extracted offset and start-up runs in
       the README.
   * - C2
     - The load's 16 pF gate capacitor (104 um square) and Cf (110 um square)
       break MIM.g, at most 5625 um2 a device.
     - serious
     - Four 52 um units for the gate capacitor, in the schematic and the
       layout, and four 55 um units a side for Cf.
     - DRC of ``chop_load``; ``cm_loops`` and ``load_loop`` rerun after the
       change.
   * - C3
     - Extraction renumbers devices, so the headroom bench's exemptions by
       instance name stop matching (the chopper switches read -289 mV at tt).
     - minor
     - The headroom bench runs on the schematic (``--schematic``), because a
       capacitance-only extraction leaves every operating point in place.
     - ``make test``'s headroom table with the layout keys set.
   * - C4
     - A step of up to 1.90 mV at tt would give about 2.13 mV at ff_hot once
       the carry step's 11 to 13% excess is added.
     - minor
     - The step window at tt is 1.34 to 1.68 mV.
     - ``offset`` and ``trim_table`` print ``step_ratio``, the largest step
       over the mean step, at every corner and sample.

4 Cases of the review of the landed design
==========================================

The signed-off design was read by a reviewer who had no part in it, and three
of the findings were checked on this machine in running transients. The table
below holds the cases that the clock drive and the figures of the running
circuit cover. D4 and D5 (start-up cases and the comparator's real decisions)
have no test or run yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - D1
     - eps came from perfectly complementary 50% bench clocks (4e-6), so the
       chop row was the load's flicker-to-white ratio. A 2% chopper duty error
       gives eps = 0.040 and 27.7 dB.
     - serious
     - The chopper pins carry a 1% duty error and 10 ps of skew, and drive the
       load through chop_drive. eps is read with the load working into the
       channel's own TIA, whose inputs hold OP and ON as separate virtual
       grounds. The divider mode (CHSEL high) takes the chopper from LO/16.
     - ``chop`` at every corner and temperature end (locked
       ``chop_attenuation`` in pin mode, project row
       ``chop_attenuation_divider`` at 30 dB or more); ``make duty`` for the
       datasheet's table against the duty error;
       ``doc/failures/chop-commutation-fixture.rst``.
   * - D2
     - The bench's LO phases crossed at mid-supply, where both quad switches
       are off, and the gm pair's VDS fell to 0.08 V at ss_cold. The held
       headroom table cannot show it.
     - serious
     - lo_drive takes both phases from the LIP edge and overlaps them high
       through a cross-coupled NOR pair; chop_drive overlaps its phases low.
       The LO pins have 80 ps edges.
     - Project row ``running_headroom`` (``conversion.run_headroom_mv`` at
       ss_cold, at least 0 mV), and ``run_headroom_*`` of the gm pair, tail
       and load sources at every corner.
   * - D3
     - The chopper and the quad look like a conductance across the TIA input,
       which the held .noise cannot show, so the OTA's noise gain is higher
       than the held run's.
     - serious
     - The running differential conductance at OP/ON is measured with the
       clocks running, and the OTA's noise term is scaled by the running over
       the held noise gain.
     - ``conversion`` prints ``zin_ohm``, ``zin_k``, ``noise_gain`` and the
       held figures beside them, and ``noise_ota_nv``, at every corner;
       ``tests/test_input_impedance.py``.
   * - D6
     - The supply row left out the drive of the quad gates.
     - minor
     - lo_drive and chop_drive are in the IP, on their own supply pin VDDC,
       which the bench feeds from VDD through an ammeter.
     - Locked ``supply_current`` now includes VDDC; ``conversion`` prints
       ``idd_drive_ma``.

5 Cases of the review of the extended plan
==========================================

The extension of the plan (clock drive, robustness, Q channel, IIP2 trim and
the drawn channel) was read by a reviewer who had no part in it. The table
below holds the cases that the clock drive covers. E1, E2, E5 and E6 belong to
the start-up cases, the Q channel and the IIP2 measurement, and have no test
or run yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - E3
     - A current step into the closed TIA loop cannot resolve a conductance
       of about 0.2 mS beside the virtual ground's own 0.5 S.
     - serious
     - The TIA loop is opened at AOP/AON with the clocks running and
       OUTP/OUTN held. A floating source steps OP - ON by 10 mV, and the
       change of its mean current over whole chopper periods gives Zin, with
       k = Zin / (Zin + 2 Rf) the share of an OUTP - OUTN step that reaches
       OP - ON. Forcing OP - ON settles within a chopper period, where an
       OUTP - OUTN step waits on Rf with Cf and the output capacitor (33 ns).
     - ``conversion``'s ``zin_ohm`` and ``noise_gain`` at every corner;
       ``test_a_known_resistor_reads_back`` (5 and 10 kohm across OP/ON read
       back within 5% through the bench's own source and control lines).
   * - E4
     - Buffered phases with 20 ps of pin duty and skew error lower the
       crossing by about 90 mV, and the gm pair needs 0.89 VDD at ss_cold;
       edge speed alone would need about 7.8 mA.
     - serious
     - Both phases come from one edge, and the cross-coupled NOR stage holds
       each falling output until the other phase has risen. The divider is
       clocked ahead of the overlap stage. The supply is taken from the
       sized schematic.
     - Project row ``lo_crossing`` (``drive.lo_crossing_vdd`` at ss_cold, at
       least 0.89), ``drive`` at every corner; ``running_headroom``;
       ``supply_current`` with the drive cells; ``conversion``'s
       ``overlap_cost_db``.

6 Cases of the review of the landed clock drive
===============================================

The landed clock drive was read by a reviewer who had no part in it, and the
findings were checked on this machine on the landed design. The table below
holds them with the second cut of the drive cells and the benches that cover
them. G5 comes from the review of the changed plan and concerns the same pins.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - F1
     - The pins' duty errors cancelled the drive cells' own. chop_drive alone
       moved the chopper duty by -0.98, -2.25 and -0.32 points at tt, ss_cold
       and ff_hot, so CIP high 51% brought it back near 50%; with 49% the
       chop bench read 26.7 to 29.4 dB at tt.
     - serious
     - Every bench takes the pins' duty errors in the sense of the drive
       cells' own residuals at its corner, from ``ngrun.DUTY_SENSE``, which
       the drive bench checks against its measured residuals. The duty table
       of the datasheet runs from -5 to +5% in both modes.
     - Project row ``duty_sense`` (``drive.duty_sense_ok`` at every corner);
       ``drive`` runs both senses of both pins at every corner;
       ``test_the_default_duty_takes_the_corner_sense``,
       ``test_every_signed_off_corner_has_a_sense``,
       ``test_the_start_up_deck_takes_the_chopper_sense``; ``make duty``. In
       the fresh-clone CI run of 5d06eae the chop row read 31.6 to 31.8 dB at
       every corner with the chopper pins' error adding to chop_drive's own.
   * - F2
     - lo_drive made one phase through one inverter and a MIM load and the
       other through two, and LIN drove nothing, so its commutation duty sat
       2.6 to 5.9 points below the pin's.
     - serious
     - LIP and LIN drive two matched inverters locked complementary by
       cross-coupled devices, so that both phases follow the pins' crossing.
       The noise estimate takes |2D - 1| from the duty of its own transients.
     - Project rows ``lo_duty_own_error`` (every corner, at most 0.5%) and
       ``lo_duty_own_error_samples`` (ss_cold, five samples); ``conversion``
       prints ``lo_duty_pct`` and ``noise_pair_flicker_leak_nv``;
       ``test_lo_figures_over_both_senses_and_skews``. CI run of 5d06eae:
       0.18 to 0.28% on nominal devices; over the samples at ss_cold 0.28 to
       0.59%, so the sampled row is open in signoff/pending after two
       recorded attempts.
   * - F3
     - In pin mode the divider's nodes had no static level; D4 ended at 0.74
       to 1.37 V depending on the ramp and on the divider's state when CHSEL
       fell.
     - serious
     - Every divider node is held by a full-swing device while CHSEL is low,
       and the select gate cuts the divider off in pin mode.
     - ``make drive-modes`` (supply ramp and CHSEL falling at each of the 16
       divider states, tt and ss_cold); project rows of ``drive_modes_ci`` at
       ss_cold (one ramp and the mode change at divider state 6): 49 edges and
       the steady duty within 0.001% in the CI run of 5d06eae. make
       drive-modes gave the same at tt in all 16 states and at ss_cold in
       states 0 to 12; state 13 stopped on a time step too small (open in
       signoff/pending).
   * - F4
     - The divider ran on nominal devices only, was checked by counting
       crossings, and carried no wire loads.
     - minor
     - The chopper period in divider mode is checked against 16 LO periods,
       over the mismatch samples at ss_cold and ff_hot, with wire loads on
       the divider nodes and LOC.
     - Project rows ``divider_period`` and ``divider_period_samples``
       (``drive.divider_period_error_ps``, at most 1 ps, 0.0015 ps at most in
       the CI run of 5d06eae);
       ``test_a_period_one_part_in_1000_off_reads_half_a_picosecond``.
   * - F5
     - Divider mode drew 6.92 mA at tt, and the supply row was judged in pin
       mode only.
     - minor
     - Supply current in divider mode is a project row.
     - Project row ``supply_current_divider`` (``conversion.idd_divider_ma``
       at tt, at most 7 mA): 6.80 mA in the CI run of 5d06eae.
   * - F6
     - The offset bench's 15-minute time-out failed three samples on a
       loaded machine; the machine's speed varies by up to 60%.
     - serious
     - Every bench's time-out is at least four times its slowest clean run,
       extension windows included. Start-up stops at the first checkpoint at
       which the chopper-period means have settled.
     - The fresh-clone CI run of 5d06eae, beside one of 55cb9ff on the same
       loaded machine: the old time-outs stopped all six start-up runs and
       one offset sample of 55cb9ff, and none of 5d06eae's. The README's CPU
       table gives each bench's slowest run.
   * - F7
     - VDDC was only ever equal to VDD; with VDD at 1.26 V and VDDC at 1.14 V
       at ss, -20 C the running headroom fell to 1.4 mV.
     - minor
     - A corner may give VDDC a level of its own, and the clock pins swing
       to it. The datasheet states how far VDDC may sit from VDD.
     - ``benches/vddc_split.toml`` (``make crossings``): conversion and drive
       at ss, -20 C with VDD and VDDC at opposite ends;
       ``test_a_split_clock_supply_has_its_own_source``.
   * - F8
     - lo_drive's delay spread over the samples by 5.9 ps at tt and 8.1 ps at
       ss_cold, several degrees between two cells of a Q channel.
     - serious
     - The drive bench runs an I and a Q cell on the same pin waveforms in
       every mismatch sample and prints the phase their delays set. The
       timing devices of the second cut are sized with it in view.
     - Printed rows ``lo_delay_samples`` and ``lo_iq_phase`` (every corner,
       five samples); ``test_the_iq_phase_from_two_cells_either_way``. CI run
       of 5d06eae: delay spread 2.3 to 3.5 ps, two cells 0.2 to 3.5 degrees
       apart; the Q channel needs a delay trim (README section 1.1).
   * - G5
     - With the pins' 2% duty error the commutation duty is 52.5 or 47.5%
       even with a perfect cell, and phases from each pin separately would
       lower the crossing by 45 mV at ss_cold.
     - serious
     - The drive's duty is stated with the pins' defects in both senses, and
       both phases come from the one edge of the pins' crossing. IIP2 in both
       senses belongs to the IIP2 measurement, which is not built.
     - ``drive`` with the pins' skew in both signs at every corner (the
       ``lo_crossing`` row takes the lowest crossing of the runs).

7 Cases found in the documents
==============================

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - DOC1
     - The OTA gain row was the unloaded ratio, the noise estimate omitted
       the quads' own 1/f, and LIN and CIN read as dummy loads.
     - minor
     - Gain read as T over the feedback factor; both statements corrected.
     - ``ota_loop``; ``test_loop_post.py``; ``test_datasheet.py``.

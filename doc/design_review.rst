.. ---------------------------------------------------------------------------
.. design_review.rst  review findings of the column and their cover
.. ---------------------------------------------------------------------------

=============================
beryl-mac design review table
=============================

1 Findings on the plan
======================

The plan of the column was reviewed before design by hand analysis of concrete
cases. The table below lists each finding with its failing case, its severity,
the fix taken into the design and the bench that covers it. Severity is
*blocking* (the function fails), *limit* (a row of the specification is missed)
or *margin* (a row is met with less margin than budgeted).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Checked by
   * - R1
     - With G on a fixed diode bias, zero cells leave the input units at 1.3 U_T of V_SD, so INL is about 0.8 LSB, and 16 cells at 70 C need more than 0.3 V of forward bias.
     - blocking
     - A well servo drives G during QRST until V_F is 0.18 V for the present current. G floats during INTEGRATE.
     - sweep (inl, forward_bias), fullscale, stability
   * - R2
     - A packet sized at V_INT of 0.38 V gives 2.73 to 2.81 pC at the real 0.50 V, so the code at 11 cells reads 9.6 to 10.1 LSB.
     - limit
     - C_PK sized on the V_INT at the end of transfer. V_TH and V_RST come from a divider on VREF.
     - convert (main_tt, main)
   * - R3
     - During reset the output current is parked in the V_RST divider, which releases V_INT at 0.91 V instead of 0.48 V.
     - limit
     - The output current is steered to a dump node held by a follower while RST_INT is asserted (make before break).
     - convert (V_INT error at release)
   * - R4
     - The replica mean moves every cell, so sigma of full scale reaches 0.89 % in the 64 uA range.
     - limit
     - Current-setting read NMOS in strong inversion, about 13 um2.
     - fullscale (10 samples)
   * - R5
     - A registered packet phase lands 1.5 clocks after its decision and V_INT peaks at 0.75 to 0.81 V.
     - margin
     - The phase generator builds the packet phases from kit cells in the same clock.
     - convert (V_INT peak)
   * - R6
     - Through a one-unit diode, G settles in 9 to 45 us, and a range change leaves it 35 mV off at the end of SETTLE.
     - limit
     - The well servo drives G. RANGE takes effect at START.
     - startup, convert
   * - R7
     - Packet plates switched together leave the rails by up to 0.8 V.
     - limit
     - Delayed bottom-plate phases: the top plate joins V_INT first and returns to VSS first.
     - convert (plate forward bias)
   * - R8
     - Sizing C_QFG for a coupling of 0.6 costs 50 pF of MIM.
     - margin
     - C_QFG sized for the input impedance, counting the gate-to-bulk capacitance.
     - zin
   * - R9
     - Packet phases without an INTEGRATE term keep moving packets through LATCH, IDLE and SETTLE.
     - blocking
     - The packet phases include INTEGRATE, and the SR latch is held reset while RST_INT is asserted.
     - convert (two conversions back to back)
   * - R10
     - C_PK of 1.8 pF at the real V_INT gives 11.8 LSB at tt.
     - limit
     - C_PK set so that 15 uA gives a count of 75 at tt.
     - convert (main_tt)
   * - R11
     - 800 um2 mirror units give sigma of full scale of 0.60 to 0.63 %.
     - limit
     - Larger units and a 13 um2 read NMOS.
     - fullscale
   * - R12
     - A 45 to 74 kOhm V_RST tap leaves C_INT 60 to 100 mV high at the end of SETTLE after a conversion.
     - margin
     - C_INT returns to the dump node, held by a follower that sinks up to 20 uA.
     - convert (V_INT error at release)
   * - R13
     - The right-half-plane zero of the G to RBL path leaves 3 to 25 degrees if the servo is sized to settle within 5 mV.
     - limit
     - The servo is sized for 60 degrees at zero cells, and the release rule is a V_F window of 0.15 to 0.21 V.
     - stability, convert (V_F at release)

2 Findings of the second review
===============================

Two further cases were raised against the plan. Each is kept here with the
bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Checked by
   * - S1
     - A change from the 64 uA to the 16 uA range at START puts up to 80 uA into the dump loop while V_RWL settles, and the well servo must move G by about 60 mV inside SETTLE.
     - limit
     - The dump loop's sink is rated for 100 uA. A capacitor from RANGEB steps G by about the range's share of the move, so the servo settles only the rest. V_RWL, C_INT and V_F are held to SETTLE by rows of the project's own configuration, checked at 16 cells.
     - startup (range_change_vrwl, range_change_vint), convert (release_vf)
   * - S2
     - The stability bench left out the dump loop and the V_RWL loop at 16 active rows.
     - limit
     - One bench prints the phase margin of the loops in IDLE: the well servo at zero cells, the V_RWL loop at 0 and 16 rows, and the dump loop at 4 and 20 uA with C_INT connected. The worst sets pm_deg.
     - stability

3 Changes after the review
==========================

The changes below were made during design and alter the plan. They have not
been through a review by engineers outside the design, which the plan's
rules ask for, so they are listed here with the benches that check them.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Change
     - Reason
     - Checked by
   * - Tracking tail in the well servo
     - The loop crossover does not rise with the bitline current, so G took 3 us a time constant at 16 cells. An eighth of a mirror unit on SRV adds an eighth of the bitline current to the 2 uA tail.
     - stability, startup
   * - Range kick capacitor on G
     - A range change moves the G that the servo must find by about 60 mV, which the servo cannot slew in SETTLE. An 8 pF capacitor from RANGEB steps G by about that much.
     - startup, convert
   * - Inverted QRST and RST_INT at the d_cosim boundary
     - d_cosim outputs are low at the operating point, so the benches take these two outputs inverted and restore them with a kit inverter. The analog blocks then start held in reset.
     - convert, power

4 Findings on the first transistor cut
======================================

The first cut was reviewed by reading its netlists and running its benches,
and the rules written for those findings were reviewed again (R21 to R25).
The table lists each finding with the change made and the run that covers
it. Where a row is still open, signoff/pending holds its best figure.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Checked by
   * - R14
     - Units at an inversion coefficient of about 4 put over 100 pF of G on the channel (zin 1.4 to 1.9 kOhm), give 2.5 MOhm at the output, and let the ratio move with current.
     - limit
     - Low-threshold self-cascode units at an IC of about 0.7 (W=640, L=1.6 and 0.8, 1536 um2 of gate), C_QFG cut to 6.4 pF, output cascodes.
     - zin (input_impedance), outz (output_window), fullscale, sweep (inl), core (core_ratio)
   * - R15
     - fullscale read before V_F settled, which hid part of the ratio error.
     - limit
     - Every reading follows the worst previous state (16 before 0, 0 before 16) and prints V_F at the release and the V_INT it read at.
     - fullscale (fullscale, step_release_vf)
   * - R16
     - The 0 to 16 cell step in the 64 uA range forward-biases the well past 0.3 V and leaves V_F at 0.27 to 0.29 V at the release.
     - limit
     - sweep ends with 16 to 0 and 0 to 16 steps, fullscale adds both with a range change, and a project row holds V_F at the release after each.
     - sweep (forward_bias), fullscale (step_release_vf), convert (release_vf)
   * - R17
     - The packet grows 9.5 % from 0 to 16 cells, a code INL of 0.45 to 0.65 LSB.
     - limit
     - C_INT of about 80 pF of cap_mim_m3_1 and a new deck that converts 0, 8 and 16 cells.
     - codes (code_inl)
   * - R18
     - fullscale and sweep drove RBL from an ideal current, so the cell and replica means were never simulated.
     - limit
     - Both benches, and zin and outz, drive RBL from the real array and replica (benches/frontend.inc).
     - fullscale, sweep, zin, outz
   * - R19
     - The replica started only because the ideal IREF source rose 0.71 V above VDD.
     - blocking
     - Every bench feeds IREF from a kit pfet source (benches/iref_source.inc), and full scale is referred to the current that enters the pin. The replica got a start-up that works from that source.
     - startup, and every bench that feeds IREF
   * - R20
     - The MIM corner alone moves the code by -12 to +12.5 %, nearly all of the 9 to 13 LSB window.
     - limit
     - Gain centred in the MIM spread, every other gain term held to 0.6 % (design note: Error budget of the main row).
     - convert (main_tt, main)
   * - R21
     - No self-cascode unit gives 10 MOhm with an input half that works at V_F.
     - limit
     - A plain cascode pfet on each output branch in its own well, its gate from a replica on RBL so the output units' drains sit at the input units' drain.
     - outz (output_window), core (core_ratio)
   * - R22
     - The full-scale budget allowed 1.25 % of systematic error where 0.5 % was meant.
     - limit
     - One systematic slope budget of 0.5 % at every corner (ratio drift 0.2 %, I_u 0.25 %).
     - fullscale, core (core_ratio)
   * - R23
     - With 80 pF on the dump node the dump loop falls to about 37 degrees.
     - limit
     - The dump loop is re-sized for C_INT at its high corner, and the stability bench keeps it at 4 and 20 uA.
     - stability, startup (range_change_vint), power
   * - R24
     - A larger C_INT quadruples the start offset, and 80 pF still misses a 2 % packet rule.
     - limit
     - V_RST within about 25 mV of V_TH, C_PK sized with the offset, and the packet rule set at 3 %.
     - convert (main_tt, main), codes (code_inl)
   * - R25
     - The changed benches would not fit 30 minutes of CI.
     - margin
     - codes runs at tt only, the planted circuit fault aims at a short row, and the core's benches simulate its extraction with merged fingers.
     - the README's last whole-run time

5 Findings on the model, the logic and the flow
===============================================

The model's block decks, the logic bench and the flow brought the findings
below. Each was found by a run named in its row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Checked by
   * - R26
     - The mirror deck at ss_cold, 16 uA range: the range switch drops 0.49 V at 15 uA, so the cascode of the three extra units leaves saturation, the 16-cell output is 2.1 % low and falls by 9.6 %/V of V_INT. The output_window row holds the 64 uA range only, so no row saw it.
     - limit
     - The switch's nfet is ten times as wide (W=40, L=0.15); the pfet stays at L=1 for its leakage in the 64 uA range at the hot corners.
     - mirror (model parameters in convert), convert (main)
   * - R27
     - C_INT is released V_TH - V_RST below the trip point, so the first decision is 0 and an overload reads 127 with overflow low.
     - function
     - overflow is asserted at 127 and 128 counts.
     - logic (logic_bench), tb_beryl_seq
   * - R28
     - After an overload that leaves V_INT at 0.8 V, eight reset clocks at ss_cold leave C_INT 77 to 89 mV above V_RST, about 3 counts of error in the next conversion.
     - margin
     - The reset switches were widened (MRN 320 um, MRP 32 um), which brings C_INT within 10 mV at every corner and at ss_cold_rc_low (failure note: Reset after an overload at ss_cold).
     - overload (reset_after_overload), packet (release_error_v)
   * - R29
     - At ngspice's default reltol of 1e-3 the comparator decided 1 with V_INT 5 mV below V_TH in the packet deck.
     - margin
     - The packet deck, which reads the comparator, runs at 1e-4. The transistor conversion keeps the default, because 1e-4 costs more CPU time than CI allows (design note: Column model, section 4).
     - packet, convert (model_agreement)

6 Findings on the built column
==============================

The built column was reviewed by running its benches and probe copies of
them at ss_cold and fs_hot with stand-ins for candidate fixes (R30 to R36),
and the rules written for those findings were reviewed by hand (R37 to
R41). The table below lists each finding, what was done and the bench that
checks it. Where a row stays open, signoff/pending names it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Checked by
   * - R30
     - The full-scale bench read the first microsecond after each step, and the I(16) - I(0) difference turned a transient into a gain error, while a 0-cell conversion after 16 cells in the 64 uA range lost 0.62 LSB at ss_cold.
     - limit
     - The fullscale deck reads the static full scale, then the memory of the four largest steps over the whole INTEGRATE window from the release until the current settles within 0.05 %, and fails where it never does. history_error (at most 0.2 LSB) holds the memory alone (design note: Full-scale, memory and input-impedance benches).
     - fullscale (fs_error_pct, history_error_lsb)
   * - R31
     - The well's charge for a move of G can leave only through the bitline current, 0.65 to 1.28 us at 4 uA against 0.8 us of SETTLE.
     - limit
     - A dead-band well clamp with a G drive of half its gain was built and simulated, and took history_error to 0.02 to 0.10 LSB, but it conducts at rest at fs_hot and takes the well loop's gain there, so it was not kept (design note: The well's charge in SETTLE). The range kick was cut to 16 um a side, which leaves the memory of the largest steps near 0.12 LSB at ss_cold and tt. Open for step_release_vf.
     - fullscale (step_release_vf, history_error), stability
   * - R32
     - The cascode bias CB, fed by an eighth of a unit's current, drifts after a step to few cells and leaves the output drains 99 to 140 mV above RBL.
     - limit
     - A class-AB buffer (beryl_cascode_bias) drives CB from the servo's replica level, within 21 mV from 0.2 us after the release in every step but the change into the 16 uA range at zero cells, which waits on the well (design note: Output cascode bias buffer).
     - fullscale (drain figures), stability (pm_cb0_deg, pm_cb16_deg)
   * - R33
     - At fs_hot the servo cannot bring G within 12 mV of VDD, V_F rests near 0.12 V at zero cells, and SRV drives G after the release.
     - limit
     - The servo's output stage is cut by QRST switches, so SRV floats with G after the release. Reaching VDD needs more DC gain than the servo's single stage, and a two-stage servo that had it lost its margin (attempt record on the well's charge in SETTLE, section 2). Open for release_vf.
     - convert (release_vf), zin, stability
   * - R34
     - The zin fit read a drift of RBL as impedance at fs_hot (1538 Ohm against 964 Ohm with a drift term).
     - margin
     - The fit carries a linear drift term and prints drift and residue.
     - zin (zin_ohm, zin_drift_mv, zin_residue_mv)
   * - R35
     - The model released every conversion with no memory of the one before.
     - model
     - Convert runs the fullscale deck in both ranges, fits a charge per neper of bitline current to rises and to falls, and the model releases each conversion with it. Convert prints the model's memory error after the four largest steps.
     - convert (model_memory_error_lsb, model_agreement)
   * - R36
     - The IP has no top cell with its own pins.
     - function
     - beryl_mac is the IP's top cell in three views with the datasheet's pins in one order: SPICE (cells/spice/beryl_mac.sp, the column, the sequencer through d_cosim and the kit buffers into the column), an xschem symbol and a Verilog view (rtl/beryl_mac.sv) whose analog column the real-number model fills. convert, codes and power drive it through its pins, and the model's conversions and the logic bench run under its Verilog view. A pytest compares the pins of the three views.
     - convert, codes, power, logic, tests/test_top_cell.py
   * - R37
     - A well clamp removes the charge bound but not the right-half-plane zero of the G to RBL path.
     - margin
     - The clamp's G drive was sized at half its gain, 66 deg by hand and a time constant of 0.39 to 0.49 us at 4 uA (design note: The well's charge in SETTLE, section 3).
     - the clamp was not kept
   * - R38
     - A V_F read at the release reads the clamp's setpoint.
     - bench
     - step_release_vf and release_vf take V_F's extremes from 1 us after the release over the conversion.
     - fullscale (vf_step_release_v), convert (vf_release_v)
   * - R39
     - A static full scale beside a separate memory row would let conversions miss 2 % while both rows pass.
     - limit
     - fs_error_pct is the settled full scale plus the memory at each end, from the same deck and sample.
     - fullscale (fs_error_pct)
   * - R40
     - The revised benches as first priced did not fit 30 minutes.
     - CI time
     - Static readings from operating points, the memory from two chained transients with Gear integration and a 20 ns step limit, one deck for fullscale, history_error and step_release_vf: about 28 CPU-minutes for the row's 100 runs.
     - the README's last whole-run time
   * - R41
     - Power read 20 clocks of INTEGRATE, and start-up printed no forward bias.
     - limit
     - The power bench averages one whole conversion from the edge that takes START, SETTLE and the range change included. startup prints the well's largest forward bias (startup_forward_bias, at most 0.3 V), which reads more than 0.3 V at the cold corners and tt, in the design before this change too, with the well forward biased after the ramp before any cell is on (failure note: Forward bias of the well after power-up). Open.
     - power, startup (vfwd_startup_v)

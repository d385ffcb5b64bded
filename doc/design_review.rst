Geodrop design review record
============================

The plan was reviewed three times by reviewers who had no part in it: before any circuit
(R1 to R8), after the first cut was measured (R9 to R13) with the plan's amendment (R14 to
R18), and once more for the resistor-free reference that replaced the first cut's
(R19 to R30). Each finding is listed with the case that fails, its severity, the fix or the
reason for none, and the bench, row or run that covers it. Rows are those of
``signoff/geodrop.toml`` and its locked limits; a run named "crossing" is one of the runs in
the design notes' section on the crossings. The state of every row is that of the last
whole run, in the README's results table and in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The regulator loop was positive feedback: VOUT up lowered G.
     - serious
     - INP = VSENSE, INN = VSREF; FBI goes to the input that lowers VTOP.
     - loop and gainloop print pm_deg only for a loop gain of at least 40 dB with the sign
       of negative feedback (phase_margin, gain_stage_phase_margin); loadstep and startup
       are closed-loop transients.
   * - R2
     - The divider was sized by the wrong rule; the window reached about 71 mV.
     - serious
     - VTOP is flat when VREF follows a + b·abs(Vtp) with b = (c − 1)/(c + 1); c = 2.5.
     - tempco (window_mv with vref_drift_mv and vtop_window_mv); temp_window,
       temp_window_mismatch.
   * - R3
     - Six bits could not give ±180 mV in steps of at most 7 mV at every corner.
     - serious
     - LSB about 6.3 mV, switches scaled with their segments, ratiometric production trim.
     - trim (all 64 codes at each corner; mid and computed code in 30 samples):
       trim_span_down, trim_span_up, trim_step, trimmed_accuracy(_mismatch), own rows
       trim_lsb, trim_monotonic; ``tests/test_trim.py``.
   * - R4
     - Nothing held the pass gate or VTOP while the input ramped.
     - serious
     - RDY holds G at VIN and VSREF at GND; weak pull-up on G; current-limited gain output
       stage; VSREF soft start.
     - startup_peak, startup_time; own rows startup_slow_ramp, startup_slow_peak.
   * - R5
     - Start-up was judged at an untrimmed code.
     - serious
     - The startup bench trims at 27 C first and ramps with that code.
     - startup (prints the code); trim_reach.
   * - R6
     - The reference's zero-current state could pass the benches either way.
     - serious
     - Static start-up; DC figures only inside the VREF and VOUT windows; iq from a supply
       ramp.
     - reference_startup, quiescent_current; own rows startup_slow_ramp and
       reference_leaves_dead_state (refdead, from a nodeset at the dead state).
   * - R7
     - The cancellation was too large to hold over corners and mismatch.
     - serious
     - Vov2 about 0.2 V, c = 2.5; MR of MP2's unit.
     - temp_window, temp_window_mismatch at three corners; the model bench prints both
       sides of the cancellation at each corner (vref_side_mv, mp1_side_mv, about 60 mV
       each at VSREF).
   * - R8
     - The loop's bandwidth window was empty at ss, 125 C, 0.1 mA.
     - serious
     - Pass device sized by its light-load gm; Miller Cc with Rz; IBE shaped for gm/Cc.
     - phase_margin, undershoot, release_overshoot; own row loop_unity_gain.

Review of the first cut (measured)
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R9
     - VREF was a product of weak-inversion current copies: 56.0 mV worst trimmed window
       of 90 samples.
     - serious
     - A new reference whose overdrive is proportional to absolute temperature, so that a
       copy error becomes a temperature-flat offset that the trim removes.
     - temp_window_mismatch (30 samples a corner).
   * - R10
     - The rhigh sheet set the reference's current density: −39 to +53 mV of trimmed
       drift.
     - serious
     - No resistor sets the new reference's current: a self-cascode density element and a
       weak-inversion pair.
     - temp_window at every corner; the crossing runs of tempco.
   * - R11
     - Loop margins were thin: 45.35 deg at ff_hot, 0.1 mA, 125 C.
     - serious
     - IBE shaped against process and temperature; faster G slew.
     - phase_margin, gain_stage_phase_margin; loop_unity_gain (missed, pending: out of
       reach after three attempts).
   * - R12
     - Load release peaked at 1.3123 V (ss_cold, 125 C): G slewed at 0.45 V/us.
     - serious
     - Faster slew of G in the error amplifier.
     - release_overshoot at three temperatures and corners.
   * - R13
     - A second operating point at −40 C (tt sample 2): VREF 1.003 V, VOUT 1.087 V from a
       plain op.
     - note
     - Explained by a run: DC solutions of this kind are unstable equilibria that a
       transient leaves (design notes, "DC solutions that a transient leaves").
     - The recorded runs; command benches start from their own supply-ramp solution, decks
       from the nodeset of a supply ramp.

Review of the amendment
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R14
     - The window budget did not add up at a crossing with a 2.9 sigma seed.
     - serious
     - Signed process drift within 8 mV in all four combinations; mismatch drift at most
       3.8 mV sd.
     - temp_window at three corners; the crossing runs; temp_window_mismatch.
   * - R15
     - A sheet-free VREF breaks the trim step at ss.
     - serious
     - Not met as planned: VTOP moves with twice abs(Vtp) (±5.8 %). The trim rows are kept
       by re-centring the tap (LSB 6.3 mV at tt). Three attempts and the analysis in the
       design notes show ±4 % out of reach with sg13_hv devices alone.
     - trim_step, trim_lsb, trim_span_up at every corner; own row vtop_spread (missed,
       pending).
   * - R16
     - Strong inversion for MR's copy overruns the headroom.
     - serious
     - MR is one 10u/6u unit at Vov about 0.11 V; NMOS mirrors at Vov about 0.25 V.
     - startup and tempco at ss_cold (2.7 V, −40 C); the crossing run at ff, 2.7 V.
   * - R17
     - The suggested density elements were not sheet-free.
     - serious
     - No rhigh value and no VIN sets the new reference's current; its line sensitivity is
       at most 0.7 mV/V.
     - gdr_ref's own row line_sensitivity (extracted); line_load.
   * - R18
     - MR-to-MP2 matching across two cells cannot be checked.
     - serious
     - Matched by area only (60 um² each); the datasheet says so.
     - temp_window_mismatch (the kit's model draws MR and MP2 independently).

Review of the resistor-free reference
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R19
     - A second DC solution of the reference (tt, 27 C, 2.7 V: VREF 0.872 V against
       0.811 V) lies inside the live window, so a DC bench that lands there would read
       VOUT about 135 mV high.
     - serious
     - It is an unstable equilibrium: a transient started from it returns to 0.811 V. DC
       benches start from the nodeset of a supply-ramp transient at their own supply and
       nearest temperature, and command benches from their own supply-ramp solution, so no
       bench starts near it.
     - The recorded run (design notes); startup at 2.7 V at ss_cold.
   * - R20
     - VTOP spread ±5.8 % over process against the own row's ±4 %.
     - serious
     - None yet: VTOP = 2·abs(Vtp) + (1 + c)·Vov with a process-free Vov. A term from the
       NMOS threshold was suggested and not yet tried.
     - vtop_spread (missed, in ``signoff/pending``).
   * - R21
     - The largest trim step at ss is within 1 % of 7 mV, and mismatch may exceed it.
     - serious
     - The MSB's NMOS switch lengthened from 0.65 to 1 um, which brought the 31 to 32 step
       back in line: largest step 6.77 mV at ss_cold and at the ss_bcs crossing. The 64-code
       sweep is not run over mismatch samples.
     - trim_step at every corner; the crossing run of trim at ss_bcs.
   * - R22
     - The gain stage's current limit tracks IBG, no longer the string's current.
     - serious
     - Checked by run at the crossing with slow MOS and fast resistors: the limit is 0.65 of
       IBG times 4, 3.8 uA or more, against 1.9 uA of divider and string; VTOP 2.007 V,
       trimmed error 2.8 mV and window 4.48 mV there, as at ss_cold.
     - The crossing runs of trim and tempco at ss_bcs.
   * - R23
     - The NMOS mirror's lower devices run near the edge of saturation.
     - note
     - None: all legs see the same drain voltage, so the copies hold.
     - gdr_ref's line_sensitivity row; line_load.
   * - R24
     - IBE follows IREF, now proportional to mobility times T squared.
     - note
     - IBE shaped in gdr_bias.
     - phase_margin and loop_unity_gain at every corner.
   * - R25
     - RDY's trip against the new IREF range (0.64 uA at ss, −40 C).
     - note
     - None needed if the start-up rows hold.
     - startup_time, startup_slow_ramp at every corner and temperature.
   * - R26
     - Start-up waits for VB to charge.
     - note
     - None needed while reference_startup holds.
     - reference_startup.
   * - R27
     - The grounded-gate pull-ups see 3.6 V across their gates.
     - note
     - None: the plan allows the pull-ups the full input; the datasheet states it.
     - Not covered by a run (voltages across devices are not checked).
   * - R28
     - The changed plan's overdrive figures disagreed with its sizes.
     - note
     - The design notes give the simulated figures.
     - The reference's block runs in the design notes.
   * - R29
     - The reference draws about 5 uA against its 4 uA budget; the drawn cells are larger
       than the area budget.
     - note
     - None: the quiescent current row holds; area is reported.
     - quiescent_current; the area figures of the kind-analog runs.
   * - R30
     - Beta and slope-factor mismatch give drift proportional to T that an area-only
       threshold mismatch model does not show.
     - note
     - The kit's mismatch draws each device's mobility factor (its factuo parameter)
       and W and L offsets beside its threshold, so beta mismatch is in every
       sample of the whole regulator and of the model's block samples. The slope factor has
       no mismatch parameter in the kit, and the model adds none: that part stays
       unmodelled.
     - temp_window_mismatch (30 samples a corner); the model's yield run (make yield, 40
       samples of each block).

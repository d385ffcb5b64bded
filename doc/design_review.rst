Geodrop design review record
============================

The plan was reviewed by reviewers who had no part in it: before any circuit
(R1 to R8), after the first cut was measured (R9 to R13) with the plan's amendment (R14 to
R18), for the resistor-free reference that replaced the first cut's (R19 to R30), and for
the trim search's plan and the drawn core as measured (R31 to R45). Each finding is listed
with the case that fails, its severity, the fix or the reason for none, and the bench, row
or run that covers it. Rows are those of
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
     - First left as the plan allowed; measured again as R39 and repaired there (the
       pull-ups' gates on a bias).
     - gate_stress_steady (R39).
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

Review of the trim search and of the drawn core
-----------------------------------------------

The plan of the trim search (R31 to R38) was reviewed before it was built; the drawn core
was reviewed as measured on the extracted reference and gain stage (R39 to R45). The trim
search is built; the whole regulator drawn is a later step of the plan, and a finding that it
covers is marked "open" with that step.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R31
     - Raising TM applies a code register that nothing has set (code 63 at ss gives
       1.478 V, code 0 at ff 0.940 V), also after a reset to 0 or TM toggled mid-search.
     - serious
     - The code resets to 100000 and is held there while TML is low.
     - sar bench: search_output_low, search_output_high and search_mid_code (TM raised
       before RSTN, RSTN after DONE, TM low mid-search and back); sar_logic (reset, start and
       TM low mid-search; search_logic).
   * - R32
     - Ideal bridges from d_cosim drive the shifters at 1.2 V where the die gives VOUT,
       down to 1.094 V at trial 16 at ss.
     - serious
     - The kit's standard-cell buffer on VOUT between each bridge and gdr_shift, a
       standard-cell input on CMP; a shifter bench at 1.08 V input.
     - sar bench (``benches/sar_cosim.inc``: standard-cell buffers on VOUT either side of
       d_cosim); shift bench at 1.08 V input, every corner at 2.7 and 3.6 V (shift_level).
   * - R33
     - The search's accuracy budget came to 5.6 mV against 5 mV.
     - serious
     - Comparator offset at most 1.0 mV, error target at most 6 mV.
     - search_trimmed_accuracy (sar bench), cmp_offset (30 samples at every corner),
       cmp_hysteresis, model_search (the model with the offset at its bound).
   * - R34
     - A settling count set from the typical tap RC leaves 2.0 mV after a 214 mV step at
       ss, -40 C.
     - serious
     - At least 35 us a bit: 10 clocks of the tester's 200 kHz, of which the comparator
       sees 40 us after its synchroniser.
     - sar_logic (its comparator answers wrongly for 37.5 us after each code change);
       search_trimmed_accuracy.
   * - R35
     - Trials 16 and 48 sit 14 and 8 mV inside the core's window at ss_cold, so a load
       step during a trial would leave it.
     - minor
     - The core's load is static in test mode.
     - The sar bench runs a static 1 mA load; search_output_low, search_output_high.
   * - R36
     - The Miller capacitor's bottom plate, which has the larger parasitic, sat on NZ.
     - minor
     - Bottom plate (Metal5) on VOUT when gdr_pass is drawn.
     - Open: the whole regulator drawn.
   * - R37
     - The shifters' PMOS, the selectors and TM's inverters would hold 3.6 V.
     - minor
     - They sit on the gate rail VG like the trim inverters, and the stress bench covers
       test mode.
     - gate_stress_steady and the other stress rows with the new blocks, and a third run in
       test mode; the datasheet's device-stress section.
   * - R38
     - The 100 um gate rule skipped the core, whose 600 um and 400 um pull-ups fix its
       box's length.
     - minor
     - The rule applies to the core when it is packed.
     - Open: the whole regulator drawn.
   * - R39
     - Gates held above the kit's 3.3 V rating: 24 devices at 3.6 V in steady state (trim
       and RDY inverters, grounded-gate pull-ups), the on lower trim switches at 3.41 V,
       devices at 0.45 um holding more than 2.7 V, and the RDY detector's stack node at
       -9.4 V in the ramp.
     - serious
     - A gate rail VG (7/8 of VIN) for the trim and RDY inverters, clamps with
       keepers on the trim pins and RDY, a ratioed RDY stage whose pull-down is cascoded at
       VG, pull-up gates on a bias (gdr_ref's PG, gdr_ea's VBNC), rated lengths for the
       switches, inverters and hold, 55 fF on the detector's stack node, and holds on the
       error amplifier's folding nodes during start-up. The ramp's worst stays 2 to 4 mV
       above 3.6 V on the error amplifier's boost pair (``signoff/pending``).
     - gate_stress_steady, gate_stress_transient, gate_stress_duration and
       gate_rated_length (the stress bench at every corner, 3.6 V, -40 and 125 C); the
       planted fault (the error amplifier's pull-up gate back at GND,
       ``tests/faults/pullup_gate_grounded.patch``, caught by gate_stress_steady).
   * - R40
     - The trim string's upper and lower halves sit in opposite halves of the rhigh array,
       so a gradient from the pass device's heat changes the ratio with load.
     - minor
     - The strings interleaved in common centroid when the core is packed, and a run with
       a gradient across the array.
     - Open: the whole regulator drawn.
   * - R41
     - Devices fill 12 % of gdr_ref's box and 28 % of gdr_gain's; 0.131 mm² for the two.
     - minor
     - The area rules of the plan (box at most three times device area, no gate longer
       than 100 um) when the core is packed.
     - Open: the whole regulator drawn.
   * - R42
     - A step from the specified lightest load, 0.1 mA, was not run: undershoot up to
       130.6 mV, release up to 1.3498 V and a dip of 16 to 41 mV after it.
     - serious
     - The loadstep bench also steps from 0.1 mA at mid and trimmed code; a release
       sink at VSENSE takes the pass device's charge as G rises, and a 1/25 replica of the
       pass device brakes the boost into G once the pass current has fallen.
     - light_undershoot, light_release, light_release_dip and the same three at the
       trimmed code (the loadstep bench at every corner and temperature).
   * - R43
     - Stability held only near 100 pF: 39.0 deg at 200 pF, ff_hot, 0.1 mA, and a gain
       margin of 7.5 to 10 dB at 5 mA, ss_cold.
     - serious
     - The loop bench takes the load capacitance and prints the gain margin. Three
       resizes (Rz, the pass width, both) traded one margin for the other: both rows stand
       in ``signoff/pending`` with those attempts, and the datasheet states the range that
       holds.
     - phase_margin_load_cap and gain_margin (50, 100 and 200 pF, 0.1 and 5 mA, every
       corner and temperature).
   * - R44
     - Line transients and supply rejection above 1 kHz are not specified: a 1 us step of
       VIN from 2.7 to 3.6 V moves VOUT by up to +86 and -278 mV; PSRR falls below 0 dB
       from about 4 to 34 MHz.
     - minor for the specification, serious for an automotive supply
     - Benches for both and a redesign target once the whole regulator is drawn.
     - Open: the whole regulator drawn.
   * - R45
     - Load edges faster than 1 us: 0.1 to 5 mA in 100 ns takes VOUT to 0.64 to 0.77 V.
     - minor
     - The datasheet states the load's largest edge rate and charge per edge for the
       150 mV undershoot, a limit of the capless design.
     - Open: the whole regulator drawn (its datasheet).

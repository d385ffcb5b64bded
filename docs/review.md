# Geodrop review table

Each serious finding of the plan's design review (R1 to R8), with the bench, row or test of
this project that covers it and its status now. "Met at tt" names the run
`signoff sim signoff/geodrop.toml BENCH --corner tt`; the state at every corner is that of
the last whole `signoff run`, in the README's results table and in `signoff/pending`.

| finding | covered by | status |
|---|---|---|
| R1 regulator loop was positive feedback | `benches/loop.sp` and `benches/gainloop.sp` print pm_deg only when the low-frequency loop gain is at least 40 dB with the sign of negative feedback (rows phase_margin, gain_stage_phase_margin); loadstep and startup are transients of the closed loop; gdr_ea's INP = VSENSE, INN = VSREF | built; loop gain 104 dB (5 mA) and gain-stage loop 60 dB at tt, negative feedback; pm met at tt (loop 54.6 deg worst, gain loop 63.5 deg) |
| R2 divider sized by the wrong rule | tempco bench (`benches/tempco.py`: window_mv with both sides, vref_drift_mv and vtop_window_mv), rows temp_window, temp_window_mismatch; design bench `benches/design/vtop.sp` (VTOP at -40, 27, 125 C) | built; reference TC set to the divider's balance (MR width 2.14 um): window 3.4 mV at tt; other corners in the results table |
| R3 six bits could not give +-180 mV and 7 mV steps | trim bench (`benches/trim.py`, all 64 codes at each corner; mid and computed code in 30 samples), rows trim_span_down, trim_span_up, trim_step, trimmed_accuracy(_mismatch), own rows trim_lsb, vtop_spread, trim_monotonic; `tests/test_trim.py` (ratiometric procedure, known answers) | built; met at tt (spans 207/200 mV, step 6.93 mV, error 1.3 mV, 3.2 mV worst of 30 samples); other corners in the results table |
| R4 nothing held the pass gate or VTOP while the input ramped | RDY hold of G (gdr_ea) and of VSREF (gdr_gain), weak pull-up on G, current-limited gain output stage, VSREF soft start; rows startup_peak, startup_time, own rows startup_slow_ramp, startup_slow_peak | built; met at tt at -40, 27 and 125 C (peak 1.2074 V, reach 33.2 us) |
| R5 start-up judged at an untrimmed code | startup is a command bench (`benches/startup.py`) that runs the production trim at 27 C first and ramps with that code, printing the code; row trim_reach | built; met at tt |
| R6 the reference's zero-current state could pass both ways | static start-up in gdr_ref; DC benches print only inside the VREF and VOUT windows (`benches/common.py`, each deck's guard); iq from a transient ramp from VIN = 0; rows reference_startup, quiescent_current, own rows startup_slow_ramp and reference_leaves_dead_state (refdead bench, .nodeset at the dead state, ss_cold and ff_hot) | built; met at tt; refdead at ss_cold and ff_hot in the results table |
| R7 the cancellation too large to hold over corners and mismatch | VREF of about 0.9 V (Vov2 about 0.2 V); tempco bench prints both sides; rows temp_window, temp_window_mismatch at three corners | built; met at tt (21.9 mV worst of 30 samples against 30 mV); the reference's MR is not yet placed against MP2 (no layout) |
| R8 the loop's bandwidth window was empty | pass PMOS sized by light-load gm (gdr_pass), Miller Cc with Rz; rows phase_margin, undershoot, release_overshoot, own row loop_unity_gain (loop bench prints ugf_mhz) | partly met: pm and undershoot met at tt; unity-gain frequency 1.39 to 2.05 MHz at tt against 1.35 to 1.8 MHz (pending); IBE is a plain copy of IREF, not yet shaped for gm/Cc within +-14% |

# Geodrop review table

Each serious finding of the plan's design review (R1 to R8), with the bench, row or test of
this project that covers it and its status now. "Met at tt" names the run
`signoff sim signoff/geodrop.toml BENCH --corner tt`; the state at every corner is that of
the last whole `signoff run`, in the README's results table and in `signoff/pending`.

| finding | covered by | status |
|---|---|---|
| R1 regulator loop was positive feedback | `benches/loop.sp` and `benches/gainloop.sp` print pm_deg only when the low-frequency loop gain is at least 40 dB with the sign of negative feedback (rows phase_margin, gain_stage_phase_margin); loadstep and startup are transients of the closed loop; gdr_ea's INP = VSENSE, INN = VSREF | built; loop gain 104 dB (5 mA) and gain-stage loop 60 dB at tt, negative feedback; pm met at every corner in the whole run at 329daf1 (loop 45.35 deg worst at ff_hot, 0.1 mA, 125 C, thin; gain loop 45.83 deg at ff_hot, -40 C) |
| R2 divider sized by the wrong rule | tempco bench (`benches/tempco.py`: window_mv with both sides, vref_drift_mv and vtop_window_mv), rows temp_window, temp_window_mismatch; design bench `benches/design/vtop.sp` (VTOP at -40, 27, 125 C) | built; reference TC set to the divider's balance at tt (MR width 2.14 um): window 3.65 mV at tt, but 37.9 mV at ff_hot and 23.9 mV at ss_cold (whole run at 329daf1); temp_window missed, pending (design-notes: one attempt) |
| R3 six bits could not give +-180 mV and 7 mV steps | trim bench (`benches/trim.py`, all 64 codes at each corner; mid and computed code in 30 samples), rows trim_span_down, trim_span_up, trim_step, trimmed_accuracy(_mismatch), own rows trim_lsb, vtop_spread, trim_monotonic; `tests/test_trim.py` (ratiometric procedure, known answers) | built; met at every corner in the whole run at 329daf1 (spans 209.7/203.2 mV worst, step 6.83 mV, error 3.41 mV, 4.16 mV worst of 90 samples, mean step 6.68 mV, monotonic) |
| R4 nothing held the pass gate or VTOP while the input ramped | RDY hold of G (gdr_ea) and of VSREF (gdr_gain), weak pull-up on G, current-limited gain output stage, VSREF soft start; rows startup_peak, startup_time, own rows startup_slow_ramp, startup_slow_peak | built; met at every corner in the whole run at 329daf1 (peak 1.2247 V at ff_hot, 125 C; reach 36.8 us at ss_cold, -40 C; 10 ms ramp reach 8095 us, peak 1.2296 V) |
| R5 start-up judged at an untrimmed code | startup is a command bench (`benches/startup.py`) that runs the production trim at 27 C first and ramps with that code, printing the code; row trim_reach | built; met at every corner (trim_reach 1.2235 V worst, ss_cold) |
| R6 the reference's zero-current state could pass both ways | static start-up in gdr_ref; DC benches print only inside the VREF and VOUT windows (`benches/common.py`, each deck's guard); iq from a transient ramp from VIN = 0; rows reference_startup, quiescent_current, own rows startup_slow_ramp and reference_leaves_dead_state (refdead bench, .nodeset at the dead state, ss_cold and ff_hot) | built; met at every corner in the whole run at 329daf1 (reference start-up 26.6 us worst; refdead VREF 0.968 V at ss_cold, in its window) |
| R7 the cancellation too large to hold over corners and mismatch | VREF of about 0.9 V (Vov2 about 0.2 V); tempco bench prints both sides; rows temp_window, temp_window_mismatch at three corners | built; met at tt only (23.2 mV worst of 30 samples); 56.0 mV at ff_hot and 47.1 mV at ss_cold (whole run at 329daf1): temp_window_mismatch missed, pending; MR is not yet matched to MP2 (no layout) |
| R8 the loop's bandwidth window was empty | pass PMOS sized by light-load gm (gdr_pass), Miller Cc with Rz; rows phase_margin, undershoot, release_overshoot, own row loop_unity_gain (loop bench prints ugf_mhz) | partly met: pm, undershoot (84.6 mV worst) and release overshoot (1.3123 V worst) met at every corner; unity-gain frequency 1.10 to 2.70 MHz over the corners against 1.35 to 1.8 MHz (whole run at 329daf1), pending; IBE is a plain copy of IREF, not yet shaped for gm/Cc within +-14% |

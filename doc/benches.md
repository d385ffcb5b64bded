# Geodrop testbenches

Every bench drives VIN from its source through 1 Ohm with 1 nF at the pin, loads VOUT with a
100 pF cap_cmim and the current sink of `benches/sink.inc` (ideal down to a compliance of
about 50 mV), ties VSENSE at the load and drives the trim pins at VIN or GND through 1 kOhm,
at mid code 32 unless it trims. A bench that reads a DC operating point prints its figure
only when VREF and VOUT lie in their live windows (0.55 to 1.10 V and 0.85 to 1.55 V), so a
dead state voids the run instead of passing. Figures are printed as `name = number`.

## Decks

| deck | what it does | figures |
|---|---|---|
| `lineload.sp` | one nested DC sweep, VIN 2.7 to 3.6 V in 0.15 V steps inside, load 0.1 to 5 mA outside; voided if any of the 105 points is missing or outside its window | shift_mv |
| `iq.sp` | VIN ramps from 0 V in 10 us; input current less load current averaged over 180 to 200 us, 0.1 mA | iq_ua |
| `loop.sp` | Middlebrook's injection between VOUT and VSENSE (VSENSE drives gates and the release sink's drain, which is off while the loop is settled, so the injection is exact to its leakage); T = −v(vout)/v(vsense); the load capacitance is the parameter cl in pF (default 100), a cap_cmim scaled by area; the gain margin is read where the phase first falls through −180 deg, and where it never does below 1 GHz the attenuation at 1 GHz is printed, a lower bound while the gain still falls | pm_deg, ugf_mhz, lf_gain_db, gm_db |
| `gainloop.sp` | the same between the gain stage's FBO and FBI, the regulator closed around it | pm_deg, ugf_mhz |
| `noise.sp` | .noise at VOUT, 1 mA, integrated over 10 Hz to 100 kHz | vn_uv |
| `refdead.sp` | every node of the reference set by .nodeset to its zero-current value, then 200 us of transient | vref_v |
| `ref_dead.sp` | the reference alone, twice: from a .nodeset at its zero-current state, and from rest (the operating point at VIN = 0, then a 10 us ramp); the lower VREF of the two after 200 us | vref_v |
| `ref_block.sp` | the reference alone, VIN swept from 3.6 to 2.7 V, IREF into gdr_bias's input device | line_mv_per_v |
| `gain_block.sp` | the gain stage alone at mid code, VREF 0.81 V through 100 kOhm, IBG 2 uA | vsref_v, vtop_v |
| `cmp.sp` | the comparator alone, VOUT an ideal 1.2 V, INN at VTRIM (1.2032 V), CMP loaded by a standard-cell buffer; EN low then high; INP ramped 20 mV over 1 ms up and back down, the offset being the mid point of the two trips and counted only when CMP is low before and high after the rising ramp (so swapped inputs print no offset); INP settling with a 4 us time constant to 0.2 mV either side of the sample's own trip; steps from 50 mV to 1 mV past each trip | offset_mv, hyst_mv, extra_edges (CMP edges beyond one a ramp or settling), delay_us, ioff_na, ion_ua |
| `shift.sp` | the shifters alone on VG as gdr_bias gives it (7/8 VIN behind 1.05 MOhm with the 9.1 pF reservoir), the code from standard-cell buffers on an ideal VOUT of 1.08 V, each S loaded by a copy of gdr_gain's clamp, keeper and inverter; T patterns with TM low, codes with TM high, TM toggled; every source ramps from 0, and the deck runs at reltol 1e-5 and abstol 1 pA | level_pct, settle_us, idd_na, vg_dip_pct |

Every deck that simulates the regulator includes `benches/testoff.inc`: TM, VTRIM, CLK, RSTN
and START held at GND through 1 kOhm, and the search's logic as `benches/sar_idle.inc`, a
standard-cell buffer on VOUT for each output with its input at its rail, holding D5..D0 at
100000 and DONE low, which is the RTL's state while TML is low. The command benches take the same from `benches/common.py`; the stress bench's
third run raises TM with VIN and sets VTRIM to its target.

The loop figures are printed only when the loop gain at 10 Hz is at least 40 dB with the
sign of negative feedback. Decks start from the nodeset of their supply (`nodeset.inc`), and
settle an operating point that Newton, gmin and source stepping miss by a 400 us transient
from it (`optran`).

## Command benches

signoff runs a command bench once for each corner and mismatch sample from the project's
root, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set. The benches write their own
decks there and raise on any ngspice error, missing value or point outside its window
(`benches/common.py`). Each first solves its own circuit (same corner, same draw) by a
supply-ramp transient and starts every operating point from that solution.

| bench | what it does | figures |
|---|---|---|
| `trim.py` | output at mid code at 27 C, 3.3 V, 1 mA; the production trim (`model/trim.py`) picks the code from that alone; a second run of the same draw checks mid code to 1 uV and reads the trimmed output; at a nominal corner also all 64 codes | vmid_v, vtop_v, error_mv, span_down_mv, span_up_mv, step_max_mv, lsb_mv, monotonic |
| `tempco.py` | the trim as above, then at that code two DC sweeps of temperature from 27 C, to 125 C and to −40 C (25 temperatures, each point from the last) | window_mv, vref_drift_mv, vtop_window_mv |
| `model_bench.py` | the tempco bench's run, then the blocks' own runs and the model built from them (`doc/model.md`); the model's output at the trimmed code against the transistors' at the same 25 temperatures | match_mv, code_model, vmid_v, window_mv, rhigh_window_mv, vref_drift_mv, noise_uv |
| `model_yield.py` | outside CI (`make yield`): the model's blocks at nominal, then 40 mismatch samples of each block and 10,000 model parts drawn from them | yield_pct, stretch_yield_pct, window_mean_mv, window_sd_mv, window_p999_mv, window_max_mv, error_max_mv |
| `startup.py` | the trim as above, then VIN from 0 V in `--ramp-us` at the run's temperature with that code and 0.1 mA | reach_us, peak_v, ref_us |
| `loadstep.py` | the trim as above, then two transients at the run's temperature, each from its own supply ramp at its code, load and temperature: at mid code 0.5 to 5 to 0.5 mA and then 0.1 to 5 to 0.1 mA, at the trimmed code 0.1 to 5 to 0.1 mA, every edge 1 us and every load held 40 us; the dip is the output just before the 0.1 to 5 mA step less its lowest value from the release peak to 30 us after the release edge, and 0 where it never falls below that level | undershoot_mv, release_peak_v, light_undershoot_mv, light_release_v, light_dip_mv, trimmed_undershoot_mv, trimmed_release_v, trimmed_dip_mv |
| `stress.py` | VIN from 0 V to the run's supply in 10 us, 0.1 mA, a step to 5 mA at 120 us and back at 170 us, at mid code and at its complement (code 31), so that every trim bit is seen in both states, and a third time in test mode (TM with VIN, the selectors on the logic's 100000 against pins at 31); the MOS devices and their nets come from the netlist that signoff hands the bench (extracted where drawn), flattened by `model/stress.py`; every terminal net is saved and the voltage across each gate is taken at every time point: the larger of VGS and VGD, and VGB where the device has no channel (VGS and VGD both below 0.4 V on the device's own side). Steady state is the last 20 us before each step and before the end; the run is voided if VREF or VOUT is dead there | steady_v, transient_v, over_us (longest time a gate holds more than 3.3 V), short_count (devices under the rated length that hold more than 2.7 V) |

| `sar.py` | the search on the whole regulator at 27 C, 3.3 V, 1 mA static load, static pins at code 28: gdr_sar's RTL in ngspice's d_cosim (Icarus, built into the run folder) behind the kit's standard-cell buffers on VOUT (`benches/sar_cosim.inc`); VIN ramps in 10 us, TM rises at 60 us with RSTN high, RSTN pulses at 70 us, the output at mid code is read from 80 to 88 us, START at 90 us, then RSTN after DONE, a second START 20 us later, TM low 90 us into that search and back; the tester's clock is 200 kHz | code, bit5..bit0, error_mv, vmid_v, production_code, code_step, held_code, reset_code, running_code, tm_low_code, tm_back_code, mid_code_misses, static_v, tm_min_v, tm_max_v, search_us |
| `sar_logic.py` | no corners: the RTL bench `rtl/gdr_sar_tb.sv` in Icarus, against a behavioural comparator that answers wrongly for 37.5 us after each code change; every target 0 to 63 and beyond both ends, reset and start mid-search, TM low mid-search and after DONE, CMP held either way, each trial's length | checks, failures |
| `sar_flow.py` | no corners: the logic through ORFS on the kit's standard cells (`flow/`, results in build/sar_flow, 3 threads), then OpenSTA on the final database with only the slow 1.08 V, 125 C library for setup and only the fast 1.32 V, -40 C library for hold; the router's final violation count; cell area and the typical library's leakage over the placed cells at 1.2 V | setup_slack_ns, hold_slack_ns, drc_violations, area_um2, leakage_ua |

`benches/nodeset.py` (`make nodeset`) writes the nodesets: for each process it runs the same
supply ramp on the regulator, with the drawn blocks' extracted netlists, and keeps every net
of the last point. A fast-MOS solution at 2.7 V and −40 C is picked by the kit's oxide factor,
not by the supply. The command benches' own nodeset writes each trim bit's latches (the
clamped pin and its inverter in gdr_shift, the selector's output, and the clamped input and
its inverter in gdr_gain) as an expression of the bit's parameter and the
solved gate rail, so that a run that moves to another code by alterparam and reset starts
with every latch on its new side.

## Run time

The clean-clone CI run at commit 8bdfd18 took 84 minutes on 8 cores (`HOME= bash .ci/run`),
against 39 minutes at commit 72c5b83 and an aim of 30 to 40. The tables are printed by
`doc/bench_times.py` from that run's build/signoff folder: the configurations' checks with
their wall time from each report.json, then each bench's runs, their sum (one core a run,
so core-minutes) and the longest. The new benches take about 38 core-minutes (sar 21.4,
shift 9.8, cmp 6.1, the flow 0.9), and the comparator fault reruns its 90 samples. The rest
of the rise is in the benches that were there before: loop from 8.4 to 52.4 core-minutes,
lineload from 3.8 to 32.1 (one run 14.3 minutes), tempco from 118 to 174, stress from 16 to
41 with its third run. The runs were not timed apart, so the shares of abstol at 1 pA and
of the added blocks (signoff notes operating points in loop and lineload that converged only
by ngspice's transient fallback) are not known.

| configuration | check | wall minutes |
|---|---|---|
| gdr_gain | drc | 0.1 |
| gdr_gain | lvs | 0.0 |
| gdr_gain | pex | 0.0 |
| gdr_gain | spec | 0.1 |
| gdr_gain | faults | 0.1 |
| gdr_ref | drc | 0.1 |
| gdr_ref | lvs | 0.0 |
| gdr_ref | pex | 0.0 |
| gdr_ref | spec | 0.1 |
| gdr_ref | faults | 0.1 |
| geodrop | spec | 66.6 |
| geodrop | faults | 17.7 |

| configuration | bench | runs | core-minutes | longest run, minutes |
|---|---|---|---|---|
| gdr_gain | gain_block | 3 | 0.1 | 0.0 |
| gdr_ref | ref_block | 9 | 0.0 | 0.0 |
| gdr_ref | ref_dead | 9 | 0.2 | 0.0 |
| geodrop | cmp | 93 | 6.1 | 0.1 |
| geodrop | gainloop | 9 | 1.2 | 0.1 |
| geodrop | iq | 1 | 0.6 | 0.6 |
| geodrop | lineload | 9 | 32.1 | 14.3 |
| geodrop | loadstep | 9 | 69.5 | 9.7 |
| geodrop | loop | 72 | 52.4 | 3.1 |
| geodrop | model | 3 | 16.0 | 5.8 |
| geodrop | noise | 3 | 0.4 | 0.1 |
| geodrop | refdead | 2 | 7.4 | 4.0 |
| geodrop | sar | 3 | 21.4 | 7.2 |
| geodrop | sar_flow | 1 | 0.9 | 0.9 |
| geodrop | sar_logic | 1 | 0.0 | 0.0 |
| geodrop | shift | 9 | 9.8 | 1.1 |
| geodrop | startslow | 9 | 44.7 | 5.3 |
| geodrop | startup | 9 | 26.2 | 3.1 |
| geodrop | stress | 6 | 40.5 | 7.0 |
| geodrop | tempco | 93 | 174.0 | 3.3 |
| geodrop | trim | 3 | 24.5 | 8.2 |

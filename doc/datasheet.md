# Geodrop datasheet

Geodrop is a capless 1.20 V linear regulator IP for the IHP SG13G2 process, built from
sg13_hv devices only. It takes 2.7 to 3.6 V, delivers 0.1 to 5 mA into 100 pF, and holds its
output within 30 mV peak-to-peak from −40 to 125 C after one trim at 27 C. The gain stage's
feedback divider is two diode-connected PMOS devices on opposite sides of their
zero-temperature-coefficient point, so the divider cancels the drift of a resistor-free
reference. A six-bit ratio tap of the divider's output sets the output, and a folded-cascode
error amplifier drives a PMOS pass device. The principle of each block is in `doc/blocks.md`.

Every figure here names the run that made it. "Extracted core" figures simulate the drawn
reference and gain stage from their extracted layouts, with the bias generator, error
amplifier and pass device as schematics. "Model" figures come from the Python model of
`doc/model.md`.

## Pins

| pin | direction | function |
|---|---|---|
| VIN | supply | input, 2.7 to 3.6 V |
| GND | supply | ground |
| VOUT | output | 1.20 V, 0.1 to 5 mA, 100 pF load capacitor to GND |
| VSENSE | input | output sense, tied to VOUT at the load |
| T5 to T0 | input | trim code, T5 the most significant bit, each at VIN (1) or GND (0); static; each enters through a clamp to the internal gate rail and draws no static current |
| TM | input | test mode, at VIN (1) or GND (0); GND in application; while high the trim comes from the search's code instead of T5 to T0 |
| VTRIM | input | the search's target, applied by the tester in test mode (1.200 V plus half the typical step, 1.2032 V); GND in application |
| CLK | input | the search's clock, VOUT domain, 200 kHz; GND in application |
| RSTN | input | clears the search to mid code (active low), VOUT domain |
| START | input | a rising edge starts a search, at least one clock long, VOUT domain |
| D5 to D0 | output | the search's code, VOUT domain; 100000 while TM is low |
| DONE | output | the search has ended, VOUT domain |

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| input voltage VIN | 2.7 | 3.3 | 3.6 | V |
| junction temperature | −40 | 27 | 125 | C |
| load current | 0.1 | 1 | 5 | mA |
| load capacitance | 50 | 100 | 100 | pF |
| trim code | 0 | 32 (untrimmed) | 63 | |

The load capacitance is the 100 pF of the specification. Phase margin is at least 45 deg
from 50 to 100 pF at every corner and temperature, at 0.1 and 5 mA; at 200 pF it falls to
40.2 deg (ff_hot, 0.1 mA, 125 C). The gain margin at 5 mA is below 10 dB at ss_cold (7.8 dB
at 50 pF, 8.5 dB at 100 pF, 10.8 dB at 200 pF): no capacitance from 50 to 200 pF meets both
margins at every corner, and both rows stand in `signoff/pending` (loop bench, clean-clone CI run at commit 72c5b83).

## Trim search in test mode

The tester can find the trim code on the die instead of computing it from a measurement.
With the regulator up on its static pins, at 27 C, 3.3 V and a static 1 mA load:

1. Apply VTRIM = 1.2032 V and a 200 kHz clock on CLK; raise TM. The output moves to its
   untrimmed value (mid code): the code is held at 100000 while TM is low and until a search
   starts.
2. Pulse RSTN low (optional) and raise START for at least one clock, at least three clocks
   after RSTN has risen: the logic leaves reset two clocks after RSTN, and a START that is
   already high by then starts nothing.
3. The search tries each bit from T5 down, holding each trial for 10 clocks (50 us), and
   keeps a bit when the output is below VTRIM. DONE rises about 310 us after START.
4. Read D5 to D0, burn them into T5 to T0, and lower TM.

![The tester's sequence in the sar bench](plots/sar.png)

TM falling at any time returns the output to the static pins' code at once; RSTN, or TM
falling and rising again, returns the code to 100000. The search's figures:

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| code found | 32 | 22 | 44 | sar |
| production procedure's code, same part | 32 | 22 | 44 | sar |
| output after the search, 1.200 V target | 1.19930 V | 1.20242 V | 1.20054 V | sar |
| error (search_trimmed_accuracy, at most 8 mV) | 0.70 mV | 2.42 mV | 0.55 mV | sar |
| model's error, comparator offset at 0 and at ±1.0 mV (model_search) | 0.74 mV | 2.09 mV | 0.68 mV | model |
| output from TM's rise to its fall, after the bench's mend | 1.174 to 1.301 V | 1.150 to 1.269 V | 1.105 to 1.264 V | sar |
| DONE after START | 310 us | 310 us | 310 us | sar |
| comparator offset, worst of 30 samples | 0.66 mV | 0.69 mV | 0.73 mV | cmp |
| comparator hysteresis, worst of 30 samples | 0.20 mV | 0.30 mV | 0.11 mV | cmp |
| comparator delay at 1 mV overdrive | 2.36 us | 3.30 us | 1.85 us | cmp |
| comparator current, enabled (TM high), nominal | 7.3 uA | 3.8 uA | 13.8 uA | cmp |
| comparator current, TM low | 1.06 nA | 0.78 nA | 2.22 nA | cmp |
| shifters' static current, TM low | 1.94 nA | | | shift |
| gate rail's dip at a code change, shifters alone | 3.45 % | 3.05 % | 3.77 % | shift |

The sar, model, shift and off-current figures are from the clean-clone CI run at commit
8bdfd18. That run lost one ss_cold sample of the comparator bench (a timestep too small in
its settling run, since mended), so the comparator's offset, hysteresis and enabled current
are from `signoff sim signoff/geodrop.toml cmp --corner C --samples 30` at each corner after
the mend (the bench of commit 7ee2830). The output from TM's rise to its fall is from the sar bench after its second search was
mended to start (see the design notes; `signoff sim signoff/geodrop.toml sar` at each
corner, tt from the plot's run): the lowest point is the static pins' code (28, four steps
below mid code) while TM is low mid-search at tt and ff_hot, and trial code 16 at ss_cold.

The search's logic is 24 flip-flops and about 100 of the kit's standard cells on VOUT,
from its OpenROAD flow (`signoff sim signoff/geodrop.toml sar_flow`, in the CI run at commit
8bdfd18): 1974 um² of cells, setup slack 78.7 ns with the slow 1.08 V, 125 C library and
hold slack 0.079 ns with the fast 1.32 V, −40 C library at a 10 MHz clock (fifty times the
tester's), no routing violations, and 0.019 uA of leakage at 1.2 V, 25 C. With TM low the
logic, the shifters (1.9 nA) and the comparator (1.1 nA) add about 0.02 uA to the
quiescent current at typical, against 1 uA.

## Device stress

The kit rates an sg13_hv gate at 3.3 V (for L of at least 0.6 um NMOS and 0.5 um PMOS), and
VIN reaches 3.6 V. The logic-level gates of the VIN domain (the trim and RDY inverters with
their keepers) run from an internal rail VG of 7/8 VIN, the pins enter through NMOS clamps
with their gates at VG, and every pull-up's gate sits on a bias. The stress bench starts the
regulator with a 10 us ramp to 3.6 V and steps the load from 0.1 to 5 mA and back, at every
corner and at −40 and 125 C, at mid code and its complement:

| quantity | figure | rating |
|---|---|---|
| largest voltage across a gate in steady state | 3.152 V | 3.3 V |
| largest voltage across a gate in the ramp | 3.6028 V | 3.6 V |
| longest time a gate holds more than 3.3 V | 18.9 us | 100 us |
| devices under the rated length holding more than 2.7 V | 0 | 0 |

The most stressed gates in steady state are the pin clamps, with VG across them against a
grounded pin; in gdr_shift the TM clamp, the keepers, the cross pairs' limiters and the
selectors' PMOS hold VG as well (3.15 V at a 3.6 V input), and the TML inverter holds VG
against VOUT, each at the rated length. In the ramp the pass device's gate and the error amplifier's folding nodes are
held at VIN while VOUT and VSREF are held at GND, which dip up to 1.5 mV below GND: the ramp's
figure exceeds the 3.6 V rating by that much, and stands in `signoff/pending`. (Stress
bench, clean-clone CI run at commit 72c5b83.)

## Rows of the specification

<!-- rows -->
<!-- generated by doc/rows.py -->
Figures from the clean-clone CI run at commit 8bdfd18. 'model' rows compare or come from the model; 'extracted core' rows
are the whole regulator with the reference and the gain stage as extracted layouts and the
bias generator, error amplifier and pass device as schematics. A range gives the least and
greatest figure at that corner over its temperatures, loads and, for `_mismatch` rows, its
30 samples.

| row | what | limit | tt | ss_cold | ff_hot | label | status |
|---|---|---|---|---|---|---|---|
| `regulates_typical` | Output at mid trim code, 1 mA, 27 C, 3.3 V, typical process | 1.17 to 1.23 V | 1.1993 V |  |  | extracted core | met |
| `trim_reach` | Untrimmed output at mid code, 1 mA, 27 C, 3.3 V: the trim reaches 1.200 V with 60 mV to spare, and an untrimmed part stays at or below 1.32 V | 1.08 to 1.32 V | 1.1993 V | 1.2691 V | 1.1293 V | extracted core | met |
| `trimmed_accuracy` | After the production trim at 27 C, 3.3 V, 1 mA: \|output - 1.200 V\| at each corner | ≤ 8 mV | 0.74 mV | 2.09 mV | 0.68 mV | extracted core | met |
| `trimmed_accuracy_mismatch` | The same in each fixed-seed mismatch sample at each corner | ≤ 8 mV | 0.32 to 3.09 mV | 0.02 to 3.61 mV | 0.02 to 3.07 mV | extracted core | met |
| `trim_span_down` | Trim reach below the mid-code output | ≥ 180 mV | 202.41 mV | 214.45 mV | 190.22 mV | extracted core | met |
| `trim_span_up` | Trim reach above the mid-code output | ≥ 180 mV | 196.36 mV | 208.01 mV | 184.56 mV | extracted core | met |
| `trim_step` | Largest output step between adjacent trim codes | ≤ 7 mV | 6.41 mV | 6.77 mV | 6.04 mV | extracted core | met |
| `temp_window` | Trimmed at 27 C; output peak-to-peak from -40 to 125 C at 3.3 V, 1 mA | ≤ 30 mV | 4.0379 mV | 3.6665 mV | 6.0022 mV | extracted core | met |
| `temp_window_mismatch` | The same in each fixed-seed mismatch sample at each corner | ≤ 30 mV | 3.0518 to 6.7572 mV | 3.2397 to 5.405 mV | 3.6152 to 8.3352 mV | extracted core | met |
| `temp_window_stretch` | Stretch: trimmed output peak-to-peak from -40 to 125 C | ≤ 15 mV | 4.0379 mV | 3.6665 mV | 6.0022 mV | extracted core | met (stretch) |
| `line_load` | Largest output move over 2.7 to 3.6 V and 0.1 to 5 mA, at each temperature | ≤ 15 mV |  |  |  | extracted core | not measured |
| `undershoot` | Output drop for a 0.5 to 5 mA load step with a 1 us edge | ≤ 150 mV | 39.82 to 57 mV | 45.67 to 63.4 mV | 34.86 to 50.18 mV | extracted core | met |
| `quiescent_current` | Input current less load current, 0.1 mA load, typical, 3.3 V, 27 C, from a transient | ≤ 60 uA | 39.394 uA |  |  | extracted core | met |
| `phase_margin` | Regulator loop phase margin at 0.1 mA and at 5 mA | ≥ 45 deg | 59.955 to 107.78 deg | 65.609 to 112.29 deg | 53.929 to 101.52 deg | extracted core | met |
| `gain_stage_phase_margin` | Gain-stage loop (amplifier around the compensated divider) phase margin | ≥ 45 deg | 57.81 to 59.409 deg | 62.303 to 63.988 deg | 54.78 to 56.383 deg | extracted core | met |
| `startup_time` | Output reaches 1.14 V within 50 us of the start of a 10 us input ramp, 0.1 mA | ≤ 50 us | 25.873 to 31.705 us | 34.033 to 41.704 us | 20.942 to 25.244 us | extracted core | met |
| `startup_peak` | Output never exceeds 1.32 V during that start-up | ≤ 1.32 V | 1.1953 to 1.1993 V | 1.1922 to 1.197 V | 1.1951 to 1.2013 V | extracted core | met |
| `reference_startup` | The self-biased reference settles within 2% of its final value within 40 us of the ramp's start | ≤ 40 us | 15.489 to 20.485 us | 19.783 to 25.371 us | 13.886 to 18.299 us | extracted core | met |
| `model_agreement` | Largest difference of the model's and the transistors' trimmed output over -40 to 125 C | ≤ 3 mV | 0.0308 mV | 0.4852 mV | 0.4649 mV | model | met |
| `output_noise` | Stretch: output noise, 10 Hz to 100 kHz, rms, 1 mA | ≤ 200 uV | 113.83 uV | 90.945 uV | 145.95 uV | extracted core | met (stretch) |
| `search_trimmed_accuracy` | After the successive-approximation trim search at 27 C, 3.3 V, 1 mA against VTRIM: \|output - 1.200 V\| at each corner (transistors, the search's logic as RTL) | ≤ 8 mV | 0.701 mV | 2.42 mV | 0.545 mV | extracted core | met |
| `search_logic` | The search's logic bench: failed checks over every reachable code, reset and start in mid-search, test mode falling mid-search, and the comparator held at either level (RTL) | ≤ 0 | 0 |  |  | extracted core | met |
| `search_setup_slack` | The search's logic after its OpenROAD flow: worst setup slack with the kit's slow 1.08 V, 125 C library | ≥ 0 ns | 78.72 ns |  |  | extracted core | met |
| `search_hold_slack` | The search's logic after its OpenROAD flow: worst hold slack with the kit's fast 1.32 V, -40 C library | ≥ 0 ns | 0.079 ns |  |  | extracted core | met |
| `search_flow_violations` | The search's logic after its OpenROAD flow: routing DRC violations in its final layout | ≤ 0 | 0 |  |  | extracted core | met |
| `startup_slow_ramp` | R6: with a 10 ms input ramp and 0.1 mA, the output reaches 1.14 V within 50 us of the ramp's end | ≤ 10050 us | 5546.7 to 5595.3 us | 7182.7 to 7232.3 us | 4800.2 to 4853.8 us | extracted core | met |
| `startup_slow_peak` | R6: the output never exceeds 1.32 V during the 10 ms ramp start-up | ≤ 1.32 V | 1.2009 to 1.2141 V | 1.1984 to 1.2096 V | 1.1998 to 1.2152 V | extracted core | met |
| `reference_leaves_dead_state` | R6: from a .nodeset at the reference's zero-current state, VREF is inside its live window 200 us later | 0.55 to 1.1 V |  | 0.89465 V | 0.69771 V | extracted core | met |
| `release_overshoot` | Load released from 5 to 0.5 mA with a 1 us edge: the output never above 1.32 V | ≤ 1.32 V | 1.2205 to 1.2268 V | 1.2947 to 1.302 V | 1.1489 to 1.154 V | extracted core | met |
| `light_undershoot` | R42: output drop for a 0.1 to 5 mA load step with a 1 us edge, at mid code | ≤ 150 mV | 74.69 to 116.46 mV | 82.36 to 122.4 mV | 69.33 to 108.32 mV | extracted core | met |
| `light_release` | R42: load released from 5 to 0.1 mA with a 1 us edge, at mid code: the output never above 1.32 V | ≤ 1.32 V | 1.228 to 1.2347 V | 1.3019 to 1.3109 V | 1.1555 to 1.1608 V | extracted core | met |
| `light_release_dip` | R42: after that release, the lowest output within 30 us of the edge's end below its level before the step, at mid code | ≤ 20 mV | 0 mV | 0 mV | 0 mV | extracted core | met |
| `trimmed_light_undershoot` | R42: output drop for a 0.1 to 5 mA load step with a 1 us edge, at the code of the production trim at 27 C | ≤ 150 mV | 74.69 to 116.46 mV | 82.93 to 122.78 mV | 69.04 to 107.92 mV | extracted core | met |
| `trimmed_light_release` | R42: load released from 5 to 0.1 mA with a 1 us edge, at the trimmed code: the output never above 1.32 V | ≤ 1.32 V | 1.228 to 1.2347 V | 1.2288 to 1.2384 V | 1.2264 to 1.2317 V | extracted core | met |
| `trimmed_light_release_dip` | R42: after that release, the lowest output within 30 us of the edge's end below its level before the step, at the trimmed code | ≤ 20 mV | 0 mV | 0 mV | 0 mV | extracted core | met |
| `phase_margin_load_cap` | R43: regulator loop phase margin at 0.1 and 5 mA with 50, 100 and 200 pF at the output | ≥ 45 deg | 45.339 to 109.5 deg | 50.223 to 113.85 deg | 40.321 to 103.41 deg | extracted core | missed (pending) |
| `gain_margin` | R43: regulator loop gain margin where its phase first falls through -180 deg, at 0.1 and 5 mA with 50, 100 and 200 pF | ≥ 10 dB | 9.0482 to 37.756 dB | 7.9484 to 38.24 dB | 10.961 to 34.323 dB | extracted core | missed (pending) |
| `loop_unity_gain` | R8: regulator loop unity-gain frequency within the budget that keeps both phase margin and undershoot | 1.35 to 1.8 MHz | 1.4494 to 2.0948 MHz | 1.2241 to 1.7398 MHz | 1.727 to 2.4917 MHz | extracted core | missed (pending) |
| `trim_lsb` | R3: mean trim step, at least 180/31 mV so that 31 steps up span 180 mV | 5.81 to 7.0 mV | 6.3296 mV | 6.7057 mV | 5.9488 mV | extracted core | met |
| `vtop_spread` | R3, R7: VTOP at mid code within 4% of its typical 1.895 V at every corner, so that the trim steps stay in their window | 1.82 to 1.97 V | 1.8954 V | 2.0059 V | 1.7848 V | extracted core | missed (pending) |
| `trim_monotonic` | R3: the output rises with every code step (1 = monotonic) | ≥ 1 | 1 | 1 | 1 | extracted core | met |
| `gate_stress_steady` | R39: largest voltage across any MOS gate (VGS, VGD, and VGB without a channel) in steady state after a 3.6 V start-up, at 0.1 and 5 mA, at mid code and its complement | ≤ 3.3 V | 3.1479 to 3.148 V | 3.1475 to 3.1479 V | 3.1484 to 3.1493 V | extracted core | met |
| `gate_stress_transient` | R39: largest voltage across any MOS gate from the start of a 10 us ramp to 3.6 V through a 0.1 to 5 mA step and back | ≤ 3.6 V | 4.1444 to 4.7521 V | 3.6021 to 4.0792 V | 4.9689 to 5.5224 V | extracted core | missed (pending) |
| `gate_stress_duration` | R39: longest time any MOS gate holds more than 3.3 V in that run | ≤ 100 us | 12.916 to 16.848 us | 15.282 to 20.377 us | 10.864 to 13.81 us | extracted core | met |
| `gate_rated_length` | R39: devices that hold more than 2.7 V across their gate in that run with a length under the rating (0.6 um NMOS, 0.5 um PMOS) | ≤ 0 | 0 | 0 | 0 | extracted core | met |
| `search_logic_leakage` | The search's logic after its OpenROAD flow: static current of its cells at 1.2 V, 25 C, from the typical library's leakage | ≤ 0.5 uA | 0.0193 uA |  |  | extracted core | met |
| `search_output_low` | R31, R35: lowest output from TM's rise to its fall, through TM raised before RSTN, a search, RSTN after DONE, TM toggled mid-search and a second search, 1 mA static load (transistors, the search's logic as RTL) | ≥ 1.08 V | 1.1717 V | 1.1589 V | 1.0948 V | extracted core | met |
| `search_output_high` | R31, R35: highest output over that sequence (transistors, the search's logic as RTL) | ≤ 1.32 V | 1.3007 V | 1.2693 V | 1.2639 V | extracted core | met |
| `search_mid_code` | R31: the code read on D5..D0 is 100000 with TM raised before RSTN, after RSTN, with TM low mid-search and on TM's return: cases where it is not (transistors, the search's logic as RTL) | ≤ 0 | 0 | 0 | 0 | extracted core | met |
| `search_matches_production` | The search's code against the production procedure's code computed from the same part's output at mid code, in steps (transistors, the search's logic as RTL) | ≤ 1 | 0 | 0 | 0 | extracted core | met |
| `model_window` | The model's trimmed output window from -40 to 125 C at its own trim code, from the block runs at each corner | ≤ 30 mV | 4.0609 mV | 3.4809 mV | 5.514 mV | model | met |
| `model_search` | The on-die search's error at 27 C from the block runs, with the comparator's offset at its bound of 1.0 mV either way | ≤ 8 mV | 0.7416 mV | 2.087 mV | 0.6821 mV | model | met |
| `model_noise` | Stretch: output noise from 10 Hz to 100 kHz carried from the blocks' .noise runs to VOUT, 1 mA, 27 C | ≤ 200 uV | 109.47 uV | 104.01 uV | 115.84 uV | model | met (stretch) |
| `cmp_offset` | Comparator offset at VTRIM (1.2032 V), the mid point of its rising and falling trips, in each fixed-seed mismatch sample | ≤ 1.0 mV |  |  |  | extracted core | not measured |
| `cmp_delay` | Comparator delay, the slower of rise and fall, from a 50 mV step to 1 mV past its trip | ≤ 3.5 us | 2.358 us | 3.2998 us | 1.8535 us | extracted core | met |
| `cmp_hysteresis` | Comparator hysteresis, the rising less the falling trip on the slow ramps (20 uV/us), in each fixed-seed mismatch sample | ≤ 0.5 mV |  |  |  | extracted core | not measured |
| `cmp_clean` | CMP transitions other than exactly one on each slow ramp and on each exponential settling (tau 4 us) to 0.2 mV past the mid trip, in each fixed-seed mismatch sample | ≤ 0 edges |  |  |  | extracted core | not measured |
| `cmp_off_current` | Comparator current from VIN and VOUT with EN low | ≤ 100 nA | 1.0603 nA | 0.77528 nA | 2.2241 nA | extracted core | met |
| `shift_level` | R32: worst deviation of S5..S0 from 0 or VG and of TML from 0 or VOUT, from 2 us after each input change to the next, with the code from standard-cell buffers on a 1.08 V VOUT, in static and test mode | ≤ 10 % | 0.00023652 to 0.00031605 % | 0.00019476 to 0.00024993 % | 0.00051113 to 0.00071112 % | extracted core | met |
| `shift_static` | Static current of the shifters and selectors from VIN, VG, VOUT and the TM and T pins, TM low at code 100000 | ≤ 500 nA | 1.9421 nA |  |  | extracted core | met |
| `shift_vg_dip` | Worst dip of the gate rail VG at a code, T or TM change, on the rail's 1.05 MOhm and its 9.1 pF reservoir to VIN | ≤ 5 % | 3.4454 % | 3.0464 % | 3.7702 % | extracted core | met |
<!-- end of rows -->

## Accuracy before and after trim

Production trim measures the output once at mid code (32) at 27 C, 3.3 V and 1 mA, and
computes the code from that value and the tap's resistor ratios (`model/trim.py`). One code
step is 5.95 to 6.71 mV (trim_lsb), and the trim reaches at least 184.7 mV either side of
the mid-code output.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| before trim: mid-code output, nominal | 1.1998 V | 1.2696 V | 1.1298 V |
| before trim: mid-code output, nominal and 30 samples | 1.1897 to 1.2101 V | 1.2594 to 1.2799 V | 1.1197 to 1.1401 V |
| before trim: standard deviation over the nominal and its samples | 5.8 mV | 5.8 mV | 5.8 mV |
| after trim: abs(output − 1.200 V), nominal | 0.74 mV | 2.09 mV | 0.68 mV |
| after trim: worst of 30 samples | 3.74 mV | 4.18 mV | 2.86 mV |
| after trim: worst of 10,000 model parts | 3.21 mV | 3.68 mV | 3.28 mV |

Before trim the output lies within −80.3 and +79.9 mV of 1.200 V over the three corners and
their samples, and the process corner, not mismatch, sets that spread. After trim it lies
within 4.18 mV of 1.200 V in every corner and sample, against 8 mV. The rows after trim
are from the clean-clone CI run at commit 72c5b83, with the device-stress repairs (the trim
bench at each corner, and the tempco bench, which trims each sample before its sweep); the
rows before trim are from the trim bench's samples in the CI run at commit 3d06efe, before
those repairs, which the trim bench no longer runs (the samples' mid-code outputs read from
each sample's `vmid_v`); the model parts are from `make yield` on that earlier circuit.

## Output against temperature

![Trimmed output against temperature at each corner, transistors and model](plots/window.png)

The trimmed output's window from −40 to 125 C is 4.04, 3.63 and 6.00 mV at tt, ss_cold and
ff_hot, and at most 6.28, 5.09 and 7.95 mV in the 30 samples of each corner (clean-clone CI
run at commit 72c5b83, extracted core). The model follows the transistors within 0.023, 0.48
and 0.47 mV at the same code (model_agreement, `signoff sim signoff/geodrop.toml model` at
commit f34f35e, the same circuit). The plot is `make window` (generator
`doc/plots/window.py`) on the circuit of commit 3d06efe, before the device-stress repairs.

The cancellation is about 60 mV a side at VSREF. The model bench prints both sides from −40
to 125 C, VREF's share of the output and MP1's VSG share:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| VREF's side | −57.3 mV | −54.8 mV | −60.3 mV |
| MP1's side | +58.8 mV | +57.1 mV | +60.9 mV |
| window with an rhigh divider of the same gain in place of MP1 and MP2 (model) | 133.8 mV | 127.2 mV | 142.0 mV |

With resistors in place of the two PMOS devices the same reference would leave 127 to
142 mV over temperature, so the divider takes out about 97 % of the drift.

## Yield over mismatch (model)

CI's whole-regulator runs hold 30 fixed-seed mismatch samples at each corner. The model
reaches further: `make yield` runs 40 mismatch samples of each block and draws 10,000 parts
from them (doc/model.md), each trimmed at 27 C. Runs at commit 33319d0 (tt) and 7645178
(ss_cold, ff_hot), the extracted core in the block runs:

| corner | parts within 30 mV and 8 mV | within 15 mV | window mean | window sd | 99.9th percentile | largest window | largest trimmed error |
|---|---|---|---|---|---|---|---|
| tt | 10,000 of 10,000 | 10,000 | 4.03 mV | 0.77 mV | 8.2 mV | 9.8 mV | 3.21 mV |
| ss_cold | 10,000 of 10,000 | 10,000 | 5.73 mV | 1.23 mV | 11.8 mV | 14.3 mV | 3.68 mV |
| ff_hot | 10,000 of 10,000 | 10,000 | 3.65 mV | 0.61 mV | 6.8 mV | 8.2 mV | 3.28 mV |

With no part of 10,000 outside at any corner, the yield against 30 mV and 8 mV is above
99.97 % at 95 % confidence at each corner, as far as the block samples' Gaussian spread
reaches. The block samples leave out the mismatch of the bias currents that every block
shares, and the model draws each block's spread as Gaussian from 40 samples, so the tail
beyond about 3 sigma is an extrapolation.

## Trim

![Output against trim code at tt](plots/trim.png)

The output rises monotonically from 0.997 V at code 0 to 1.397 V at code 63, 6.33 mV a code
at tt (`make datasheet-plots` at tt, 3.3 V, 27 C on the circuit of commit 7e3abe4, extracted core).

## Load step

![Load step](plots/loadstep.png)

A 0.5 to 5 mA step with 1 us edges takes the output down by 47.1 mV, and the release peaks
at 1.2352 V (`make datasheet-plots` at tt, 3.3 V, 27 C on the circuit of commit 7e3abe4, extracted core). Over the corners and temperatures the undershoot is at most 63.4 mV and
the release peak at most 1.302 V (ss_cold, 125 C), against 150 mV and 1.32 V. From the
lightest load, 0.1 to 5 mA and back, the undershoot is at most 122.2 mV and the release peak
at most 1.3108 V at mid code (ss_cold, 125 C), 1.2384 V at the trimmed code, with no dip after
the release (clean-clone CI run at commit 72c5b83). The plot is of the earlier circuit and shows the 0.5 mA step alone.

## Loop gain

![Loop gain and phase at 0.1 and 5 mA](plots/loop.png)

The loop, broken at VSENSE, crosses unity at 1.63 MHz with 67.5 deg of phase margin at
0.1 mA and at 1.98 MHz with 103.2 deg at 5 mA (`make datasheet-plots` at tt, 3.3 V, 27 C on the circuit of commit 7e3abe4, extracted core). The least phase margin over the corners
is 53.8 deg (ff_hot, 0.1 mA, 125 C, clean-clone CI run at commit 72c5b83). The unity-gain frequency spreads from 1.23 to 2.49 MHz
over the corners, outside the project's own 1.35 to 1.8 MHz window, which is shown out of
reach in `signoff/pending`.

## Start-up

![Start-up with a 10 us input ramp](plots/startup.png)

With a 10 us input ramp and 0.1 mA the output reaches 1.14 V at 34.7 us and does not
overshoot, and VREF is within 2 % of its final value at 21.7 us (`make datasheet-plots` at tt, 3.3 V, 27 C on the circuit of commit 7e3abe4, extracted core). The slowest case is
41.7 us (ss_cold, −40 C) against 50 us (clean-clone CI run at commit 72c5b83).

## Noise

![Output noise density](plots/noise.png)

Output noise from 10 Hz to 100 kHz at 1 mA is 114, 91 and 145 uV rms at tt, ss_cold and
ff_hot, each at its corner's temperature (noise bench, clean-clone CI run at commit 72c5b83,
extracted core). The model carries the blocks' own `.noise` runs at 27 C to the output and
reads 109, 104 and 116 uV (commit f34f35e). At tt, the one corner where both are at 27 C, they differ by 4 %. The
spectrum above is `make datasheet-plots` at tt on the circuit of commit 7e3abe4, whose
blocks are those of the CI run.

## Area

| block | area | how |
|---|---|---|
| gdr_ref | 65,455 um² | drawn, signoff's area figure (clean-clone CI run at commit 72c5b83) |
| gdr_gain | 92,535 um² | drawn, the same |
| gdr_bias | about 33,400 um² | estimate: 6,950 um² of devices times 4.81 |
| gdr_ea | about 11,200 um² | estimate: 2,329 um² of devices times 4.81 |
| gdr_pass | about 28,100 um² | estimate: 5,832 um² of devices (5,329 of them the Miller capacitor) times 4.81 |
| Geodrop | about 231,000 um² (0.23 mm²) | without the 100 pF load capacitor |

The device areas are W·L·m of every MOS device, resistor and capacitor (`make area`,
`model/area.py`). The factor 4.81 is the drawn gain stage's ratio of drawn to device area;
the drawn reference's ratio is 20.3, raised by its long narrow devices, so the estimate may
be low for gdr_bias and gdr_ea, which hold a few such devices too. The gate rail's resistor
string and the clamps, keepers and reservoir capacitor of the device-stress repairs added
about 2,800 um² of devices to gdr_bias and 26,500 um² of drawn area to gdr_gain. The plan's
budget was 0.05 mm² for the two drawn blocks and 0.12 mm² for the whole IP: the layout is a
first cut in one row a block, not yet packed.

## Matching

The divider's MP2 and the reference's MR, whose thresholds must track, sit in two cells that
are checked apart, and the kit's mismatch model knows area only. They are therefore matched
by area: each is a 10u/6u device of 60 um², so their threshold difference has a standard
deviation of about 0.8 mV (4.5 mV·um for sg13_hv_pmos). The gain stage's input pair is
40u/4u (160 um² each) in common centroid, and MP1 and MP2 share one row with MP2 split either
side of MP1.

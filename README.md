# Geodrop

Geodrop is a capless 1.20 V linear regulator IP on IHP SG13G2, built from sg13_hv devices
only, for an sg13_lv core domain: 2.7 to 3.6 V in, -40 to 125 C, 0.1 to 5 mA into 100 pF,
with a 30 mV peak-to-peak output window over temperature after one trim at 27 C. Its
technique is self temperature compensation: the gain stage's feedback divider is two
diode-connected PMOS devices on opposite sides of their zero-temperature-coefficient point,
so that the divider's ratio moves with temperature and cancels the drift of the reference.
The reference has no resistor in its current path: its overdrive is proportional to
absolute temperature, set by a weak-inversion pair and a PMOS self-cascode. A ratio tap of
the flat VTOP, with six trim bits, is the 1.20 V reference of a folded-cascode error
amplifier around the PMOS pass device. The reference and the gain stage are drawn in Magic
from the kit's device generators; every bench simulates their extracted netlists, and the
bias generator, error amplifier and pass device stay schematic. In test mode a
successive-approximation search finds the trim code on the die against a target VTRIM that
the tester applies: a comparator and level shifters on transistors, and a small logic block
in SystemVerilog on the kit's standard cells, with its own OpenROAD flow.

## Block diagram

```
 VIN ──┬─────────────────┬──────────────────────┬─────────────────┬──────────────┐
       │                 │                      │                 │              │
 ┌─────┴─────┐ IREF ┌────┴─────┐ IBG, RDY ┌─────┴────────────┐ ┌──┴───────┐ G ┌───┴──────┐
 │ gdr_ref   ├─────►│ gdr_bias ├─────────►│ gdr_gain         │ │ gdr_ea   ├──►│ gdr_pass ├──► VOUT
 │ VREF 0.81V│      │ mirrors, │ IBE, RDY │ amp -> VTOP 1.90V│ │ folded   │ CX│ PMOS +   │    │
 │ + start-up│      │ RDY      ├────┐     │ MP1 above ZTC    │ │ cascode  │◄──┤ Cc, Rz   │    │
 │           ├── VREF ────────────────────► MP2 below ZTC    │ │          │   └──────────┘    │
 └───────────┘                      │     │ ratio tap, trim  ├─► INN      │                   │
                                    │     │ T5..T0 pins      │ │ INP ◄────┼──── VSENSE ◄──────┤
                                    │     └──────────────────┘ └────▲─────┘   VSREF 1.20 V    │
                                    └───────────────────────────────┘                         │
                                  benches: 100 pF cap_cmim and a 0.1 to 5 mA sink at VOUT ────┘

 test mode:  T5..T0, TM ──► gdr_shift ──► S5..S0 to gdr_gain's trim inputs
                              ▲    │ TML
 VTRIM, VSENSE ──► gdr_cmp ── CMP ─┼──► gdr_sar (RTL, standard cells on VOUT) ──► D5..D0, DONE
                                   └── C5..C0 = D5..D0 ◄── CLK, RSTN, START
```

| file | block |
|---|---|
| `ip/gdr_ref.spice` | VREF = abs(Vtp) + an overdrive proportional to T, from a weak-inversion pair and a PMOS self-cascode, no resistor; static start-up; drawn in `layout/gdr_ref.tcl` |
| `ip/gdr_bias.spice` | IREF into a PMOS diode; IBG 2 uA; IBE sunk as ΔVGS/R less a copy of IREF; RDY once IREF is above half; the gate rail VG, 7/8 of VIN |
| `ip/gdr_gain.spice` | PMOS-input amplifier, current-limited PMOS output stage, divider MP1/MP2, 6-bit ratio tap with scaled switches, trim and RDY inputs through clamps into inverters on VG, RDY hold and soft start of VSREF; drawn in `layout/gdr_gain.tcl` |
| `ip/gdr_ea.spice` | NMOS-input folded cascode in weak inversion, INP = VSENSE, INN = VSREF; release boost into G with a brake, and a release sink at VSENSE; G held at VIN while RDY is low; weak always-on pull-up |
| `ip/gdr_pass.spice` | pass PMOS sized by its light-load gm; Miller Cc 8 pF with Rz 4.6 kOhm |
| `ip/gdr_shift.spice` | the T and TM pins through clamps onto VG; six up-shifters from VOUT to VG for the search's code; selectors giving the gain stage the pins' code while TM is low and the search's while it is high; TML, TM in the VOUT domain |
| `ip/gdr_cmp.spice` | the search's comparator: PMOS pair from VIN, output stage latched on VOUT, off while TML is low |
| `rtl/gdr_sar.sv` | the search's logic: mid code while RSTN or TML is low, six trials of 10 clocks at 200 kHz, MSB first; flow in `flow/` |
| `ip/geodrop.spice` | top level: `geodrop VIN VOUT VSENSE GND T5 T4 T3 T2 T1 T0 TM VTRIM CLK RSTN START D5 D4 D3 D2 D1 D0 DONE` |

## Results

The table below is written by `doc/rows.py` from the last whole run, the clean-clone CI run
at commit 8bdfd18 (84 minutes on 8 cores): `signoff/gdr_ref.toml` and `signoff/gdr_gain.toml`
ended SIGNOFF PASS, and `signoff run signoff/geodrop.toml` ended SIGNOFF FAIL. Every row
that it measured was met but those in `signoff/pending`, and four rows failed that the
pending list of that commit did not hold:
- `line_load` gave no figure at tt and ss_cold, 125 C: in the DC sweep the step back from
  3.6 to 3.3 V at the second load landed Newton on the reference's dead state (the other
  seven temperatures give at most 1.85 mV); now in `signoff/pending`.
- `cmp_offset`, `cmp_hysteresis` and `cmp_clean` gave no figure in one of 90 samples
  (ss_cold, sample 16), where the comparator bench's settling run stopped with a timestep
  too small; with 0.1 us steps at most that sample gives 0.235 mV, and the 30 samples at
  ss_cold run again after that mend met every comparator row (worst offset 0.693 mV,
  `signoff sim signoff/geodrop.toml cmp --corner ss_cold --samples 30`); tt and ff_hot were
  not run again. The planted comparator fault was not caught: with the inputs swapped
  the comparator bench stopped with an error and printed no offset, in that run and in the
  CI run at c48a882. The bench now prints an offset of 10 mV, the ramps' reach, when CMP
  does not follow the input, and in a patched copy all 90 runs miss `cmp_offset` with it
  (`signoff sim signoff/geodrop.toml cmp --corner tt,ss_cold,ff_hot --samples 30`), while
  the unpatched comparator meets every comparator row (worst offset 0.7265 mV).
- `gate_stress_transient` was pending already, and rose from 3.6028 V to 5.52 V: the
  stress bench's new test-mode run enables the comparator through the supply ramp, and its
  mirror device xm5 holds up to 5.52 V for under 17 us.

A later clean-clone CI run, at commit 7c34052, tried a resized comparator with a clamp on
its mirror (for the offset's spread and the 5.52 V above), settled nodesets and a path
sweep for `line_load`: `line_load` was met at all nine temperatures and corners, the
comparator and search rows held, and the stress bench's worst fell to 3.6026 V (the error
amplifier's boost pair), but the command benches' first operating point fell dead and their
rows had no figure. Those changes were taken back (design notes, Trim
search and Device stress); the circuit and nodesets are those of commit c48a882.

The search on transistors ends within 0.70, 2.42 and 0.55 mV of 1.200 V at tt, ss_cold and
ff_hot, on the code the production procedure computes, and the three other planted faults
were caught. In that run the sar bench's second START came 8 us after RSTN's release, while
the logic was still in reset, so no second search ran and TM fell with the code at 100000:
the case of TM toggled mid-search was not exercised there. The bench now starts it 18 us
after the release and counts a code of 100000 just before TM falls as a miss of
`search_mid_code`; its runs after that mend are in the design notes. Each row is judged at tt, ss_cold and ff_hot (and in 30 mismatch samples a
corner for the `_mismatch` and comparator rows). Rows from `startup_slow_ramp` on are the
project's own, for the design review's findings, the model and the trim search; stretch
rows are printed and gate nothing. The datasheet (`doc/datasheet.md`) gives the same table
with accuracy, yield and area.

The regulator is stable with phase margin of at least 45 deg from 50 to 100 pF of load
capacitance at every corner; at 200 pF the light-load margin falls to 40.3 deg, and the
gain margin at 5 mA, ss_cold, is 7.9 dB at 50 pF against the own row's 10 dB (both in
`signoff/pending`). No gate holds more than 3.149 V in steady state at a 3.6 V input (the
stress bench, with test mode).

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

The drawn blocks (extracted, `signoff/gdr_ref.toml` and `signoff/gdr_gain.toml`, same run):

| cell | DRC | LVS | row | figure | area | planted fault |
|---|---|---|---|---|---|---|
| `gdr_ref` | 0 errors | match | `line_sensitivity` ≤ 1 mV/V; `leaves_dead_state` 0.55 to 1.10 V | 0.014 to 0.759 mV/V; 0.698 to 0.895 V | 65,455 um² | start-up gates grounded, caught by `leaves_dead_state` |
| `gdr_gain` | 0 errors | match | `vsref_mid_code` 1.05 to 1.40 V, VREF held at 0.81 V | 1.102 to 1.357 V | 92,535 um² | MP1's drain on VTOP, caught by LVS |

Four planted faults sit in `signoff/geodrop.toml`, and the CI run at commit 8bdfd18 ran each:
MP1 drawn and simulated at a tenth of its length (`tests/faults/mp1_length_tenth.patch`),
caught by the model's own row `model_window` (152.6 to 153.9 mV against 30); the error
amplifier's pull-up with its gate back at GND (`tests/faults/pullup_gate_grounded.patch`),
caught by `gate_stress_steady` (3.5999 V against 3.3); the search's kept bit inverted
(`tests/faults/sar_keep_inverted.patch`), caught by `search_logic` (147 failures); and the
comparator's inputs swapped (`tests/faults/cmp_inputs_swapped.patch`), whose 90 runs of
`cmp_offset` all gave no figure, but which signoff judged not caught because that row also
failed without it (one sample, above).

The two drawn blocks take 0.158 mm², against the plan's 0.05 mm² for both: the layout is a
first cut in one row a block, not yet packed. The datasheet adds an estimate for the blocks
not drawn.

## Commands

    make test        # the tests: pytest, then `signoff run` whole on each signoff/*.toml
    make typical     # every bench of signoff/geodrop.toml at the typical corner, no mismatch
    make layout      # the drawn blocks' GDS in build/gds/, with the LU.b and wide-line figures
    make extract     # their extracted netlists in build/extracted/
    make nodeset     # the benches' starting points, after any change of a block or a layout
    make crossings   # the crossing corners, outside CI; logs in build/crossings/
    make yield       # the model's mismatch yield at each corner, outside CI (about 8 minutes a corner)
    make area        # device area of every block from its netlist
    make sar-logic   # the search's RTL bench alone (Icarus)
    make sar-flow    # the search's logic through OpenROAD (results in build/sar_flow)
    make plots       # the plots in doc/plots/ (about 20 minutes)

`signoff` is a tool this project needs (installed on the design machine, not part of the
project), like ngspice, Magic, netgen, KLayout, Icarus Verilog and OpenROAD with its flow
scripts at `$FLOW_HOME`: it runs the project's benches at the typical, slow and fast corners and in
fixed-seed mismatch, holds each figure to the specification's locked limits, and for the
drawn blocks runs DRC, LVS and extraction. Only its last line `SIGNOFF PASS` means signed
off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which
lists every row and part not yet met or built, with its best figure and reason. `.ci/run`
installs what it uses, runs `make test` (which builds the layouts first), prints
`signoff/pending`, and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

The configurations are `signoff/geodrop.toml` (kind models: every locked row on the whole
regulator, with the drawn blocks extracted), `signoff/gdr_ref.toml` and
`signoff/gdr_gain.toml` (kind analog: DRC, LVS and one row on the block alone, with a planted
fault each). The nodesets name the extracted netlists' nets, so a layout change needs
`make nodeset` before the benches run. `make plots` redraws the plots below and the
datasheet's (it needs `python3 -m pip install matplotlib==3.10.1`). The Python model and its
benches need numpy and scipy, which `.ci/run` installs at pinned versions.

## Design plots

![sg13_hv PMOS diode current against VSG at -40, 27 and 125 C](doc/plots/ztc.png)

The divider's two PMOS sizes as diodes at -40, 27 and 125 C (`benches/design/ztc.sp`,
generator `doc/plots/ztc.py`, typical models), with MP1 and MP2 at the typical operating
point (0.68 uA): MP2 at VSG = VREF = 0.81 V, MP1 at 1.09 V.

![VOUT against temperature at the trimmed code](doc/plots/tempco.png)

VOUT at the trimmed code from -40 to 125 C, 3.3 V, 1 mA, and each node's change from 27 C
(`doc/plots/vtop.png`), from the tempco bench at tt (`signoff sim signoff/geodrop.toml
tempco --corner tt --samples 0`, generator `doc/plots/vtop.py`, extracted core; `make plots`
on 2026-12-25 with the circuit of commit 49c13ca): 3.63 mV peak-to-peak at code 32. VREF
falls 91 mV while MP1's VSG rises 93 mV, and VTOP holds within 5.6 mV.

![the drawn reference](doc/plots/gdr_ref_layout.png)

![the drawn gain stage](doc/plots/gdr_gain_layout.png)

The drawn blocks (`make layout-plot`, generator `layout/png.py`).

## Documents

- `doc/datasheet.md`: the datasheet, with accuracy before and after trim, the model's yield
  and the area.
- `doc/blocks.md`: how each block works.
- `doc/model.md`: the Python model of the trimmed output, its noise and its mismatch yield.
- `doc/benches.md`: what each bench does.
- `doc/design-notes.md`: each design failure met, its cause and fix, and the crossing runs.
- `doc/design_review.rst`: every review finding with its severity, fix and covering bench,
  row or run.
- `signoff/pending`: what is not yet met or built.

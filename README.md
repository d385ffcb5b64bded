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
at commit 72c5b83: `signoff/gdr_ref.toml` and `signoff/gdr_gain.toml` ended SIGNOFF PASS, and
`signoff run signoff/geodrop.toml` met every row that it measured but those in
`signoff/pending`, and caught the planted stress fault. Its model bench failed on a trim
parameter that the new nodesets name and its decks did not set, so that run ended SIGNOFF
FAIL; the model bench was mended alone (commit f34f35e, no circuit change), and the three
model rows below come from its run at the three corners. Each row is judged at tt, ss_cold
and ff_hot (and in 30 mismatch samples a corner for the `_mismatch` rows). Rows from
`startup_slow_ramp` on are the project's own, for the design review's findings and the
model; stretch rows are printed and gate nothing. The datasheet (`doc/datasheet.md`) gives
the same table with accuracy, yield and area.

The regulator is stable with phase margin of at least 45 deg from 50 to 100 pF of load
capacitance at every corner; at 200 pF the light-load margin falls to 40.2 deg, and the
gain margin at 5 mA, ss_cold, is 7.8 to 8.5 dB from 50 to 100 pF against the own row's
10 dB (both in `signoff/pending`). No gate holds more than 3.152 V in steady state at a
3.6 V input (the stress bench), and none holds more than 3.603 V for more than 19 us in the
start-up ramp.

<!-- rows -->
<!-- generated by doc/rows.py -->
Figures from the clean-clone CI run of 2026-12-25 at commit 72c5b83 (`HOME= bash .ci/run` in a fresh clone with nothing beside it, 39 min on 8 cores, signoff 1.6c), whose model bench failed on an unset trim parameter; the three model rows are from `signoff sim signoff/geodrop.toml model --corner tt,ss_cold,ff_hot --samples 0` at commit f34f35e, which changed only the model bench. 'model' rows compare or come from the model; 'extracted core' rows
are the whole regulator with the reference and the gain stage as extracted layouts and the
bias generator, error amplifier and pass device as schematics. A range gives the least and
greatest figure at that corner over its temperatures, loads and, for `_mismatch` rows, its
30 samples.

| row | what | limit | tt | ss_cold | ff_hot | label | status |
|---|---|---|---|---|---|---|---|
| `regulates_typical` | Output at mid trim code, 1 mA, 27 C, 3.3 V, typical process | 1.17 to 1.23 V | 1.1993 V |  |  | extracted core | met |
| `trim_reach` | Untrimmed output at mid code, 1 mA, 27 C, 3.3 V: the trim reaches 1.200 V with 60 mV to spare, and an untrimmed part stays at or below 1.32 V | 1.08 to 1.32 V | 1.1993 V | 1.2691 V | 1.1293 V | extracted core | met |
| `trimmed_accuracy` | After the production trim at 27 C, 3.3 V, 1 mA: \|output - 1.200 V\| at each corner | ≤ 8 mV | 0.74 mV | 2.09 mV | 0.68 mV | extracted core | met |
| `trimmed_accuracy_mismatch` | The same in each fixed-seed mismatch sample at each corner | ≤ 8 mV | 0.09 to 3.74 mV | 0.1 to 4.18 mV | 0.05 to 2.86 mV | extracted core | met |
| `trim_span_down` | Trim reach below the mid-code output | ≥ 180 mV | 202.41 mV | 214.45 mV | 190.22 mV | extracted core | met |
| `trim_span_up` | Trim reach above the mid-code output | ≥ 180 mV | 196.36 mV | 208.01 mV | 184.56 mV | extracted core | met |
| `trim_step` | Largest output step between adjacent trim codes | ≤ 7 mV | 6.41 mV | 6.77 mV | 6.04 mV | extracted core | met |
| `temp_window` | Trimmed at 27 C; output peak-to-peak from -40 to 125 C at 3.3 V, 1 mA | ≤ 30 mV | 4.0381 mV | 3.6293 mV | 6.0024 mV | extracted core | met |
| `temp_window_mismatch` | The same in each fixed-seed mismatch sample at each corner | ≤ 30 mV | 3.0609 to 6.2838 mV | 3.3318 to 5.0939 mV | 3.8562 to 7.9545 mV | extracted core | met |
| `temp_window_stretch` | Stretch: trimmed output peak-to-peak from -40 to 125 C | ≤ 15 mV | 4.0381 mV | 3.6293 mV | 6.0024 mV | extracted core | met (stretch) |
| `line_load` | Largest output move over 2.7 to 3.6 V and 0.1 to 5 mA, at each temperature | ≤ 15 mV | 0.43855 to 1.6277 mV | 0.44132 to 1.7038 mV | 0.54056 to 1.8461 mV | extracted core | met |
| `undershoot` | Output drop for a 0.5 to 5 mA load step with a 1 us edge | ≤ 150 mV | 39.79 to 56.98 mV | 45.65 to 63.37 mV | 34.84 to 50.17 mV | extracted core | met |
| `quiescent_current` | Input current less load current, 0.1 mA load, typical, 3.3 V, 27 C, from a transient | ≤ 60 uA | 39.389 uA |  |  | extracted core | met |
| `phase_margin` | Regulator loop phase margin at 0.1 mA and at 5 mA | ≥ 45 deg | 59.84 to 107.79 deg | 65.518 to 112.29 deg | 53.788 to 101.52 deg | extracted core | met |
| `gain_stage_phase_margin` | Gain-stage loop (amplifier around the compensated divider) phase margin | ≥ 45 deg | 57.81 to 59.409 deg | 62.303 to 63.988 deg | 54.78 to 56.383 deg | extracted core | met |
| `startup_time` | Output reaches 1.14 V within 50 us of the start of a 10 us input ramp, 0.1 mA | ≤ 50 us | 25.876 to 31.711 us | 34.032 to 41.704 us | 20.943 to 25.25 us | extracted core | met |
| `startup_peak` | Output never exceeds 1.32 V during that start-up | ≤ 1.32 V | 1.1953 to 1.1993 V | 1.1922 to 1.197 V | 1.1951 to 1.2013 V | extracted core | met |
| `reference_startup` | The self-biased reference settles within 2% of its final value within 40 us of the ramp's start | ≤ 40 us | 15.496 to 20.482 us | 19.777 to 25.374 us | 13.895 to 18.298 us | extracted core | met |
| `model_agreement` | Largest difference of the model's and the transistors' trimmed output over -40 to 125 C | ≤ 3 mV | 0.0232 mV | 0.4846 mV | 0.4651 mV | model | met |
| `output_noise` | Stretch: output noise, 10 Hz to 100 kHz, rms, 1 mA | ≤ 200 uV | 113.83 uV | 90.945 uV | 145.94 uV | extracted core | met (stretch) |
| `search_trimmed_accuracy` | After the successive-approximation trim search at 27 C, 3.3 V, 1 mA against VTRIM: \|output - 1.200 V\| at each corner (transistors, the search's logic as RTL) | ≤ 8 mV |  |  |  | extracted core | not measured (pending) |
| `search_logic` | The search's logic bench: failed checks over every reachable code, reset and start in mid-search, test mode falling mid-search, and the comparator held at either level (RTL) | ≤ 0 |  |  |  | extracted core | not measured (pending) |
| `search_setup_slack` | The search's logic after its OpenROAD flow: worst setup slack with the kit's slow 1.08 V, 125 C library | ≥ 0 ns |  |  |  | extracted core | not measured (pending) |
| `search_hold_slack` | The search's logic after its OpenROAD flow: worst hold slack with the kit's fast 1.32 V, -40 C library | ≥ 0 ns |  |  |  | extracted core | not measured (pending) |
| `search_flow_violations` | The search's logic after its OpenROAD flow: routing DRC violations in its final layout | ≤ 0 |  |  |  | extracted core | not measured (pending) |
| `startup_slow_ramp` | R6: with a 10 ms input ramp and 0.1 mA, the output reaches 1.14 V within 50 us of the ramp's end | ≤ 10050 us | 5546.7 to 5595.3 us | 7182.7 to 7232.3 us | 4800.2 to 4853.8 us | extracted core | met |
| `startup_slow_peak` | R6: the output never exceeds 1.32 V during the 10 ms ramp start-up | ≤ 1.32 V | 1.2009 to 1.2141 V | 1.1984 to 1.2096 V | 1.1998 to 1.2153 V | extracted core | met |
| `reference_leaves_dead_state` | R6: from a .nodeset at the reference's zero-current state, VREF is inside its live window 200 us later | 0.55 to 1.1 V |  | 0.89465 V | 0.69771 V | extracted core | met |
| `release_overshoot` | Load released from 5 to 0.5 mA with a 1 us edge: the output never above 1.32 V | ≤ 1.32 V | 1.2205 to 1.2268 V | 1.2947 to 1.3019 V | 1.1489 to 1.154 V | extracted core | met |
| `light_undershoot` | R42: output drop for a 0.1 to 5 mA load step with a 1 us edge, at mid code | ≤ 150 mV | 74.63 to 116.28 mV | 82.3 to 122.23 mV | 69.16 to 108.25 mV | extracted core | met |
| `light_release` | R42: load released from 5 to 0.1 mA with a 1 us edge, at mid code: the output never above 1.32 V | ≤ 1.32 V | 1.228 to 1.2347 V | 1.3019 to 1.3108 V | 1.1555 to 1.1608 V | extracted core | met |
| `light_release_dip` | R42: after that release, the lowest output within 30 us of the edge's end below its level before the step, at mid code | ≤ 20 mV | 0 mV | 0 mV | 0 mV | extracted core | met |
| `trimmed_light_undershoot` | R42: output drop for a 0.1 to 5 mA load step with a 1 us edge, at the code of the production trim at 27 C | ≤ 150 mV | 74.61 to 116.3 mV | 82.87 to 122.62 mV | 68.91 to 107.94 mV | extracted core | met |
| `trimmed_light_release` | R42: load released from 5 to 0.1 mA with a 1 us edge, at the trimmed code: the output never above 1.32 V | ≤ 1.32 V | 1.228 to 1.2347 V | 1.2289 to 1.2384 V | 1.2264 to 1.2317 V | extracted core | met |
| `trimmed_light_release_dip` | R42: after that release, the lowest output within 30 us of the edge's end below its level before the step, at the trimmed code | ≤ 20 mV | 0 mV | 0 mV | 0 mV | extracted core | met |
| `phase_margin_load_cap` | R43: regulator loop phase margin at 0.1 and 5 mA with 50, 100 and 200 pF at the output | ≥ 45 deg | 45.273 to 109.51 deg | 50.169 to 113.86 deg | 40.243 to 103.42 deg | extracted core | missed (pending) |
| `gain_margin` | R43: regulator loop gain margin where its phase first falls through -180 deg, at 0.1 and 5 mA with 50, 100 and 200 pF | ≥ 10 dB | 8.86 to 34.127 dB | 7.7939 to 34.78 dB | 10.72 to 31.556 dB | extracted core | missed (pending) |
| `loop_unity_gain` | R8: regulator loop unity-gain frequency within the budget that keeps both phase margin and undershoot | 1.35 to 1.8 MHz | 1.4584 to 2.0965 MHz | 1.2308 to 1.741 MHz | 1.739 to 2.4939 MHz | extracted core | missed (pending) |
| `trim_lsb` | R3: mean trim step, at least 180/31 mV so that 31 steps up span 180 mV | 5.81 to 7.0 mV | 6.3296 mV | 6.7057 mV | 5.9488 mV | extracted core | met |
| `vtop_spread` | R3, R7: VTOP at mid code within 4% of its typical 1.895 V at every corner, so that the trim steps stay in their window | 1.82 to 1.97 V | 1.8954 V | 2.0059 V | 1.7848 V | extracted core | missed (pending) |
| `trim_monotonic` | R3: the output rises with every code step (1 = monotonic) | ≥ 1 | 1 | 1 | 1 | extracted core | met |
| `gate_stress_steady` | R39: largest voltage across any MOS gate (VGS, VGD, and VGB without a channel) in steady state after a 3.6 V start-up, at 0.1 and 5 mA, at mid code and its complement | ≤ 3.3 V | 3.1495 to 3.1499 V | 3.1497 to 3.1521 V | 3.1495 V | extracted core | met |
| `gate_stress_transient` | R39: largest voltage across any MOS gate from the start of a 10 us ramp to 3.6 V through a 0.1 to 5 mA step and back | ≤ 3.6 V | 3.6013 to 3.6028 V | 3.6011 to 3.6021 V | 3.6016 to 3.6026 V | extracted core | missed (pending) |
| `gate_stress_duration` | R39: longest time any MOS gate holds more than 3.3 V in that run | ≤ 100 us | 11.389 to 15.818 us | 13.225 to 18.856 us | 9.782 to 13.235 us | extracted core | met |
| `gate_rated_length` | R39: devices that hold more than 2.7 V across their gate in that run with a length under the rating (0.6 um NMOS, 0.5 um PMOS) | ≤ 0 | 0 | 0 | 0 | extracted core | met |
| `model_window` | The model's trimmed output window from -40 to 125 C at its own trim code, from the block runs at each corner | ≤ 30 mV | 4.0609 mV | 3.4439 mV | 5.514 mV | model | met |
| `model_noise` | Stretch: output noise from 10 Hz to 100 kHz carried from the blocks' .noise runs to VOUT, 1 mA, 27 C | ≤ 200 uV | 109.47 uV | 104.01 uV | 115.84 uV | model | met (stretch) |
<!-- end of rows -->

The drawn blocks (extracted, `signoff/gdr_ref.toml` and `signoff/gdr_gain.toml`, same run):

| cell | DRC | LVS | row | figure | area | planted fault |
|---|---|---|---|---|---|---|
| `gdr_ref` | 0 errors | match | `line_sensitivity` ≤ 1 mV/V; `leaves_dead_state` 0.55 to 1.10 V | 0.014 to 0.759 mV/V; 0.698 to 0.895 V | 65,455 um² | start-up gates grounded, caught by `leaves_dead_state` |
| `gdr_gain` | 0 errors | match | `vsref_mid_code` 1.05 to 1.40 V, VREF held at 0.81 V | 1.102 to 1.357 V | 92,535 um² | MP1's drain on VTOP, caught by LVS |

Two planted faults sit in `signoff/geodrop.toml`: MP1 drawn and simulated at a tenth of its
length (`tests/faults/mp1_length_tenth.patch`), caught by the model's own row
`model_window`, and the error amplifier's pull-up with its gate back at GND
(`tests/faults/pullup_gate_grounded.patch`), caught by `gate_stress_steady`.In that CI run the stress fault read 3.5999 V against 3.3; the model
fault's run there failed with the model bench, and with the mended bench (commit f34f35e,
`signoff run signoff/geodrop.toml --only faults`, stopped after both faults' runs) it read
`model_window` 152.6 to 153.9 mV against 30 and the stress fault again 3.5998 to 3.5999 V.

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

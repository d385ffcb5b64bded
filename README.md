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
bias generator, error amplifier and pass device stay schematic.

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
```

| file | block |
|---|---|
| `ip/gdr_ref.spice` | VREF = abs(Vtp) + an overdrive proportional to T, from a weak-inversion pair and a PMOS self-cascode, no resistor; static start-up; drawn in `layout/gdr_ref.tcl` |
| `ip/gdr_bias.spice` | IREF into a PMOS diode; IBG 2 uA; IBE sunk as ΔVGS/R less a copy of IREF; RDY once IREF is above half |
| `ip/gdr_gain.spice` | PMOS-input amplifier, current-limited PMOS output stage, divider MP1/MP2, 6-bit ratio tap with scaled switches, RDY hold and soft start of VSREF; drawn in `layout/gdr_gain.tcl` |
| `ip/gdr_ea.spice` | NMOS-input folded cascode in weak inversion, INP = VSENSE, INN = VSREF; release boost into G; G held at VIN while RDY is low; weak always-on pull-up |
| `ip/gdr_pass.spice` | pass PMOS sized by its light-load gm; Miller Cc 8 pF with Rz 4.6 kOhm |
| `ip/geodrop.spice` | top level: `geodrop VIN VOUT VSENSE GND T5 T4 T3 T2 T1 T0` |

## Results

Every figure below is from the schematic (transistors, no layout yet), worst over the corners
tt, ss_cold and ff_hot (and over the mismatch samples for the `_mismatch` rows), from the
whole run `signoff run signoff/geodrop.toml` of 2026-12-25 at commit 329daf1 (15.0 min on 8
cores; `signoff` 1.6c). That run ended SIGNOFF FAIL: it ran before `signoff/pending` was
written, and the rows it failed (the four marked missed below) are now listed there with
these figures. 'own' rows are the project's,
for the design review's findings (R3, R6, R8); stretch rows are printed and gate nothing.

| row | what | limit | figure (schematic) | worst at | status |
|---|---|---|---|---|---|
| `regulates_typical` | output at mid code, 1 mA, 27 C, 3.3 V, tt | 1.17 to 1.23 V | 1.2012 V | tt | met |
| `trim_reach` | untrimmed output at mid code | 1.08 to 1.32 V | 1.2235 V | ss_cold | met |
| `trimmed_accuracy` | after the trim, abs(output - 1.200 V) | <= 8 mV | 3.41 mV | ss_cold | met |
| `trimmed_accuracy_mismatch` | the same, 30 mismatch samples a corner | <= 8 mV | 4.16 mV | ff_hot sample 15 | met |
| `trim_span_down` | trim reach below the mid-code output | >= 180 mV | 209.7 mV | ff_hot | met |
| `trim_span_up` | trim reach above the mid-code output | >= 180 mV | 203.2 mV | ff_hot | met |
| `trim_step` | largest step between adjacent codes | <= 7 mV | 6.83 mV | ss_cold | met |
| `temp_window` | trimmed output peak-to-peak, -40 to 125 C | <= 30 mV | 37.9 mV (tt 3.65 mV) | ff_hot | missed (pending) |
| `temp_window_mismatch` | the same, 30 mismatch samples a corner | <= 30 mV | 56.0 mV (tt 23.2 mV) | ff_hot sample 12 | missed (pending) |
| `temp_window_stretch` | stretch: the same | <= 15 mV | 37.9 mV | ff_hot | missed (stretch) |
| `line_load` | output move over 2.7 to 3.6 V and 0.1 to 5 mA | <= 15 mV | 1.64 mV | ff_hot, 125 C | met |
| `undershoot` | drop for a 0.5 to 5 mA step, 1 us edge | <= 150 mV | 84.6 mV | ss_cold, 125 C | met |
| `quiescent_current` | input current less load, 0.1 mA | <= 60 uA | 33.6 uA | tt | met |
| `phase_margin` | regulator loop, 0.1 and 5 mA | >= 45 deg | 45.4 deg | ff_hot, 0.1 mA, 125 C | met |
| `gain_stage_phase_margin` | gain-stage loop | >= 45 deg | 45.8 deg | ff_hot, -40 C | met |
| `startup_time` | reaches 1.14 V after a 10 us ramp | <= 50 us | 36.8 us | ss_cold, -40 C | met |
| `startup_peak` | peak during that start-up | <= 1.32 V | 1.2247 V | ff_hot, 125 C | met |
| `reference_startup` | reference within 2% of final | <= 40 us | 26.6 us | ss_cold, -40 C | met |
| `model_agreement` | model against transistors | <= 3 mV | not measured |  | missed (pending: no model bench) |
| `output_noise` | stretch: 10 Hz to 100 kHz rms, 1 mA | <= 200 uV | 557 uV | tt | missed (stretch) |
| `startup_slow_ramp` | own (R6): 10 ms ramp, reach 1.14 V | <= 10050 us | 8095 us | ss_cold, 125 C | met |
| `startup_slow_peak` | own (R6): peak during the 10 ms ramp | <= 1.32 V | 1.2296 V | ff_hot, 125 C | met |
| `reference_leaves_dead_state` | own (R6): VREF 200 us after a dead-state nodeset | 0.7 to 1.1 V | 0.968 V | ss_cold | met |
| `release_overshoot` | own: 5 to 0.5 mA release, peak | <= 1.32 V | 1.3123 V | ss_cold, 125 C | met |
| `loop_unity_gain` | own (R8): loop unity-gain frequency | 1.35 to 1.8 MHz | 1.10 to 2.70 MHz | ff_hot, 5 mA, -40 C | missed (pending) |
| `trim_lsb` | own (R3): mean trim step | 5.81 to 7 mV | 6.68 mV | ss_cold | met |
| `vtop_spread` | own (R3, R7): VTOP at mid code | 2.10 to 2.28 V | 2.2263 V | ss_cold | met |
| `trim_monotonic` | own (R3): output rises with every code | 1 | 1 | all | met |

## Commands

    make test        # the tests: pytest, then `signoff run` whole on each signoff/*.toml
    make typical     # every bench of signoff/geodrop.toml at the typical corner, no mismatch
    make layout      # the drawn blocks' GDS in build/gds/, with the LU.b and wide-line figures
    make extract     # their extracted netlists in build/extracted/
    make nodeset     # the benches' starting points, after any change of a block or a layout
    make crossings   # the crossing corners, outside CI; logs in build/crossings/

`signoff` is a tool this project needs (installed on the design machine, not part of the
project): it runs the project's benches at the typical, slow and fast corners and in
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
`make nodeset` before the benches run. `make plots` redraws the plots below (it needs
`python3 -m pip install matplotlib==3.10.1`).

## Design plots

![sg13_hv PMOS diode current against VSG at -40, 27 and 125 C](doc/plots/ztc.png)

The divider's two PMOS sizes as diodes at -40, 27 and 125 C (`benches/design/ztc.sp`,
generator `doc/plots/ztc.py`, typical models).

![VOUT against temperature at the trimmed code](doc/plots/tempco.png)

VOUT at the trimmed code from -40 to 125 C, 3.3 V, 1 mA, and each node's change from 27 C
(`doc/plots/vtop.png`), from the tempco bench at tt (`signoff sim signoff/geodrop.toml
tempco --corner tt --samples 0`, generator `doc/plots/vtop.py`, extracted core).

![the drawn reference](doc/plots/gdr_ref_layout.png)

![the drawn gain stage](doc/plots/gdr_gain_layout.png)

The drawn blocks (`make layout-plot`, generator `layout/png.py`).

## Documents

- `doc/blocks.md`: how each block works.
- `doc/benches.md`: what each bench does.
- `doc/design-notes.md`: each design failure met, its cause and fix, and the crossing runs.
- `doc/design_review.rst`: every review finding with its severity, fix and covering bench,
  row or run.
- `signoff/pending`: what is not yet met or built.

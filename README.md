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

Every figure below is from the clean-clone CI run of 2026-12-25 at commit 49c13ca
(`HOME= bash .ci/run` in a fresh clone, 30 min on 8 cores, `signoff` 1.6c), the last whole
run: `signoff run signoff/geodrop.toml` ended SIGNOFF OPEN (23 of 26 rows met, the other
three in `signoff/pending`), `signoff/gdr_ref.toml` and `signoff/gdr_gain.toml` SIGNOFF PASS.
The regulator's figures are labelled "extracted core": the reference and the gain stage are
their extracted layouts, the bias generator, error amplifier and pass device their
schematics. Each row is judged at tt, ss_cold and ff_hot (and in 30 mismatch samples a
corner for the `_mismatch` rows); 'own' rows are the project's, for the design review's
findings; stretch rows are printed and gate nothing.

<!-- rows -->
| row | what | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| `regulates_typical` | output at mid code, 1 mA, 27 C, 3.3 V | 1.17 to 1.23 V | 1.1997 V | | | met |
| `trim_reach` | untrimmed output at mid code | 1.08 to 1.32 V | 1.1997 V | 1.2695 V | 1.1298 V | met |
| `trimmed_accuracy` | after the trim, abs(output − 1.200 V) | ≤ 8 mV | 0.22 mV | 2.57 mV | 1.25 mV | met |
| `trimmed_accuracy_mismatch` | the same, worst of 30 samples | ≤ 8 mV | 3.55 mV | 3.72 mV | 3.00 mV | met |
| `trim_span_down` | trim reach below the mid-code output | ≥ 180 mV | 202.5 mV | 214.5 mV | 190.3 mV | met |
| `trim_span_up` | trim reach above it | ≥ 180 mV | 196.5 mV | 208.1 mV | 184.7 mV | met |
| `trim_step` | largest step between adjacent codes | ≤ 7 mV | 6.40 mV | 6.77 mV | 6.03 mV | met |
| `temp_window` | trimmed output peak-to-peak, −40 to 125 C | ≤ 30 mV | 3.63 mV | 4.33 mV | 3.15 mV | met |
| `temp_window_mismatch` | the same, worst of 30 samples | ≤ 30 mV | 7.19 mV | 7.98 mV | 8.38 mV | met |
| `temp_window_stretch` | stretch: the same as temp_window | ≤ 15 mV | 3.63 mV | 4.33 mV | 3.15 mV | met (stretch) |
| `line_load` | output move, 2.7 to 3.6 V and 0.1 to 5 mA, worst temperature | ≤ 15 mV | 1.20 mV | 1.28 mV | 1.13 mV | met |
| `undershoot` | drop for a 0.5 to 5 mA step, 1 us edge | ≤ 150 mV | 58.7 mV | 66.8 mV | 51.7 mV | met |
| `quiescent_current` | input current less load, 0.1 mA | ≤ 60 uA | 37.0 uA | | | met |
| `phase_margin` | regulator loop, 0.1 and 5 mA, worst | ≥ 45 deg | 58.6 deg | 64.2 deg | 52.5 deg | met |
| `gain_stage_phase_margin` | gain-stage loop, worst | ≥ 45 deg | 57.5 deg | 63.2 deg | 55.6 deg | met |
| `startup_time` | reaches 1.14 V after a 10 us ramp, worst | ≤ 50 us | 37.4 us | 48.3 us | 30.6 us | met |
| `startup_peak` | peak during that start-up | ≤ 1.32 V | 1.2000 V | 1.1970 V | 1.2020 V | met |
| `reference_startup` | reference within 2 % of final | ≤ 40 us | 28.2 us | 32.0 us | 25.5 us | met |
| `model_agreement` | model against transistors | ≤ 3 mV | | | | not measured (pending: no model bench) |
| `output_noise` | stretch: 10 Hz to 100 kHz rms, 1 mA | ≤ 200 uV | 114 uV | 91 uV | 145 uV | met (stretch) |
| `startup_slow_ramp` | own: 10 ms ramp, reach 1.14 V | ≤ 10050 us | 5599 us | 7235 us | 4858 us | met |
| `startup_slow_peak` | own: peak during the 10 ms ramp | ≤ 1.32 V | 1.214 V | 1.209 V | 1.215 V | met |
| `reference_leaves_dead_state` | own: VREF 200 us after a dead-state nodeset | 0.55 to 1.10 V | | 0.8946 V | 0.6995 V | met |
| `release_overshoot` | own: peak after a 5 to 0.5 mA release | ≤ 1.32 V | 1.240 V | 1.316 V | 1.165 V | met |
| `loop_unity_gain` | own: loop unity-gain frequency | 1.35 to 1.8 MHz | 1.45 to 2.11 MHz | 1.23 to 1.75 MHz | 1.73 to 2.50 MHz | missed (pending) |
| `trim_lsb` | own: mean trim step | 5.81 to 7 mV | 6.33 mV | 6.71 mV | 5.95 mV | met |
| `vtop_spread` | own: VTOP at mid code | 1.82 to 1.97 V | 1.896 V | 2.007 V | 1.786 V | missed (pending) |
| `trim_monotonic` | own: the output rises with every code | 1 | 1 | 1 | 1 | met |
<!-- end of rows -->

The drawn blocks (extracted, `signoff/gdr_ref.toml` and `signoff/gdr_gain.toml`, same run):

| cell | DRC | LVS | row | figure | area | planted fault |
|---|---|---|---|---|---|---|
| `gdr_ref` | 0 errors | match | `line_sensitivity` ≤ 1 mV/V; `leaves_dead_state` 0.55 to 1.10 V | 0.11 to 0.69 mV/V; 0.699 to 0.895 V | 64,945 um² | start-up gates grounded, caught by `leaves_dead_state` |
| `gdr_gain` | 0 errors | match | `vsref_mid_code` 1.05 to 1.40 V, VREF held at 0.81 V | 1.102 to 1.357 V | 65,993 um² | MP1's drain on VTOP, caught by LVS |

The two drawn blocks take 0.131 mm², against the plan's 0.05 mm² for both: the layout is a
first cut in one row a block, not yet packed.

## Commands

    make test        # the tests: pytest, then `signoff run` whole on each signoff/*.toml
    make typical     # every bench of signoff/geodrop.toml at the typical corner, no mismatch
    make layout      # the drawn blocks' GDS in build/gds/, with the LU.b and wide-line figures
    make extract     # their extracted netlists in build/extracted/
    make nodeset     # the benches' starting points, after any change of a block or a layout
    make crossings   # the crossing corners, outside CI; logs in build/crossings/
    make yield       # the model's mismatch yield at each corner, outside CI (about 8 minutes a corner)
    make area        # device area of every block from its netlist
    make plots       # the plots in doc/plots/ (about 20 minutes)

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

# Geodrop

Geodrop is a capless 1.20 V linear regulator IP on IHP SG13G2, built from sg13_hv devices
only, for an sg13_lv core domain: 2.7 to 3.6 V in, -40 to 125 C, 0.1 to 5 mA into 100 pF,
with a 30 mV peak-to-peak output window over temperature after one trim at 27 C. Its
technique is self temperature compensation: the gain stage's feedback divider is two
diode-connected PMOS devices on opposite sides of their zero-temperature-coefficient point,
so that the divider's ratio moves with temperature and cancels the drift of a
threshold-referenced reference; a ratio tap of that flat voltage, with six trim bits, is the
1.20 V reference of a folded-cascode error amplifier around the PMOS pass device. This is a
first cut: all five blocks are hand-written SPICE, no block is drawn yet.

## Block diagram

```
 VIN ──┬─────────────────┬──────────────────────┬─────────────────┬──────────────┐
       │                 │                      │                 │              │
 ┌─────┴─────┐ IREF ┌────┴─────┐ IBG, RDY ┌─────┴────────────┐ ┌──┴───────┐ G ┌───┴──────┐
 │ gdr_ref   ├─────►│ gdr_bias ├─────────►│ gdr_gain         │ │ gdr_ea   ├──►│ gdr_pass ├──► VOUT
 │ VREF 0.9V │      │ mirrors, │ IBE, RDY │ amp -> VTOP 2.19V│ │ folded   │ CX│ PMOS +   │    │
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
| `ip/gdr_ref.spice` | threshold-referenced reference, VREF = (Rx/R1)·VSG(MR), of the form a + b·abs(Vtp); static start-up |
| `ip/gdr_bias.spice` | mirrors IREF into IBG (2 uA) and IBE (4 uA); RDY once IREF is above half |
| `ip/gdr_gain.spice` | PMOS-input amplifier, current-limited PMOS output stage, divider MP1/MP2, 6-bit ratio tap with scaled switches, RDY hold and soft start of VSREF |
| `ip/gdr_ea.spice` | NMOS-input folded cascode, INP = VSENSE, INN = VSREF; G held at VIN while RDY is low; weak always-on pull-up |
| `ip/gdr_pass.spice` | pass PMOS sized by its light-load gm; Miller Cc with Rz |
| `ip/geodrop.spice` | top level: `geodrop VIN VOUT VSENSE GND T5 T4 T3 T2 T1 T0` |

## Results

RESULTS-TABLE

## Commands

    make typical     # the main job at the typical corner: every bench at tt, no mismatch
    make test        # the tests: pytest, then `signoff run` whole on each signoff/*.toml

`signoff` is a tool this project needs (installed on the design machine, not part of the
project): it runs the project's benches at the typical, slow and fast corners and in
fixed-seed mismatch, and holds each figure to the specification's locked limits. Only its
last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`, which lists every row and part not yet met or built, with its
best figure and reason. `.ci/run` installs what it uses, runs `make test`, prints
`signoff/pending`, and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

Other targets: `make nodeset` (regenerates `benches/nodeset.inc`, the benches' starting
point, after a change of any block's nets), `make ztc` and `make vtop` (the two design
benches and their plots; they need `python3 -m pip install matplotlib==3.10.1`).

## Design plots

![sg13_hv PMOS diode current against VSG at -40, 27 and 125 C](docs/plots/ztc.png)

The divider's two PMOS sizes as diodes at -40, 27 and 125 C (`benches/design/ztc.sp`,
generator `docs/plots/ztc.py`, typical models): the curves of each size cross at its ZTC
point, 1.26 V for MP2's 10u/6u and 1.24 V for MP1's 2u/7.5u. At the typical operating
point MP2 runs at VSG = 0.90 V, below its ZTC point, and MP1 at 1.29 V, above it, both at
1.45 uA.

![VOUT against temperature at the trimmed code](docs/plots/tempco.png)

VOUT at the trimmed code (32 at typical) from -40 to 125 C, 3.3 V, 1 mA
(`benches/design/vtop.sp`, generator `docs/plots/vtop.py`): 3.4 mV peak-to-peak. The same
run gives VTOP 2.181 / 2.185 / 2.178 V and VREF 0.932 / 0.900 / 0.839 V at -40 / 27 /
125 C (`docs/plots/vtop.png`): the reference falls 92 mV and the divider holds VTOP within
7 mV. The first tempco figure at typical, from the tempco bench's production trim, was
13.75 mV (`signoff sim signoff/geodrop.toml tempco --corner tt`, reference MR width
2.0 um); with the reference's TC set to the divider's balance (MR width 2.14 um) it is
3.43 mV, 21.9 mV worst of 30 mismatch samples.

## Documents

- `docs/design-notes.md`: each design failure met, its cause and fix.
- `docs/review.md`: the design review's findings R1 to R8, the bench, row or test covering
  each, and its status.
- `signoff/geodrop.toml`: benches, cells and the project's own rows; it includes the
  locked limits `signoff/geodrop.limits.toml`.

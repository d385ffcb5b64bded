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
| T5 to T0 | input | trim code, T5 the most significant bit, each at VIN (1) or GND (0); static |

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| input voltage VIN | 2.7 | 3.3 | 3.6 | V |
| junction temperature | −40 | 27 | 125 | C |
| load current | 0.1 | 1 | 5 | mA |
| load capacitance | | 100 | | pF |
| trim code | 0 | 32 (untrimmed) | 63 | |

The kit gives 3.3 V as the sg13_hv devices' largest gate voltage, and VIN reaches 3.6 V.
Only the trim inverters, the RDY holds and the pull-ups see the full input across a gate.

## Rows of the specification

<!-- rows -->
<!-- end of rows -->

## Accuracy before and after trim

Production trim measures the output once at mid code (32) at 27 C, 3.3 V and 1 mA, and
computes the code from that value and the tap's resistor ratios (`model/trim.py`).

## Output against temperature

![Trimmed output against temperature at each corner, transistors and model](plots/window.png)

## Trim

![Output against trim code at tt](plots/trim.png)

## Load step

![Load step](plots/loadstep.png)

## Loop gain

![Loop gain and phase at 0.1 and 5 mA](plots/loop.png)

## Start-up

![Start-up with a 10 us input ramp](plots/startup.png)

## Noise

![Output noise density](plots/noise.png)

## Matching

The divider's MP2 and the reference's MR, whose thresholds must track, sit in two cells that
are checked apart, and the kit's mismatch model knows area only. They are therefore matched
by area: each is a 10u/6u device of 60 um², so their threshold difference has a standard
deviation of about 0.8 mV (4.5 mV·um for sg13_hv_pmos). The gain stage's input pair is
40u/4u (160 um² each) in common centroid, and MP1 and MP2 share one row with MP2 split either
side of MP1.

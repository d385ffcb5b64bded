# Geodrop blocks

Geodrop regulates VOUT to a tap of VTOP, a voltage that the gain stage makes flat in
temperature from a reference whose drift its PMOS divider cancels. The five regulator blocks
sit on the input supply and use sg13_hv devices only. A successive-approximation trim search
(a comparator, shifters and a small logic block) finds the trim code on the die in test mode.

| cell | ports | job |
|---|---|---|
| `gdr_ref` | VIN GND VREF IREF | VREF = abs(Vtp) + an overdrive proportional to T; sinks IREF |
| `gdr_bias` | VIN GND IREF IBG IBE RDY VG | IREF into a PMOS diode; sources IBG and IBE; RDY once IREF passes half its value; the gate rail VG |
| `gdr_gain` | VIN GND VREF IBG RDY VG FBI FBO T5..T0 VSREF | amplifier with the compensated divider MP1/MP2; ratio tap with six trim bits |
| `gdr_ea` | VIN GND INP INN IBE RDY G CX | error amplifier in unity gain (INP = VSENSE, INN = VSREF), drives the pass gate |
| `gdr_pass` | VIN G VOUT CX | pass PMOS and the Miller capacitor with its nulling resistor |
| `gdr_shift` | VIN GND VG VOUT TM T5..T0 C5..C0 S5..S0 TML | clamps the T and TM pins onto VG; shifts the search's code C up from VOUT to VG; S = T while TM is low, S = C while TM is high; TML is TM in the VOUT domain |
| `gdr_cmp` | VIN GND VOUT INP INN EN CMP | the search's comparator, INP = VSENSE, INN = VTRIM; CMP high when INP is above INN; no current while EN (TML) is low |
| `gdr_sar` | clk rst_n tml start cmp code[5:0] done | the search's logic, SystemVerilog (`rtl/gdr_sar.sv`), the kit's standard cells on VOUT |
| `geodrop` | VIN VOUT VSENSE GND T5..T0 TM VTRIM CLK RSTN START D5..D0 DONE | top level; joins FBI and FBO; D5..D0 is the search's code |

## gdr_ref

A weak-inversion PMOS pair (xpa, and xpb of eight units in its own well) carries two equal
currents set by a cascoded NMOS mirror, which puts n·UT·ln 8 between VIN and the pair's
source node XS (94 mV at 27 C). Between VIN and XS sits a self-cascode of two PMOS devices
with one gate: xpt in triode and xps saturated, beta ratio 4. For one current the square law
ties their overdrives to the voltage across xpt, so xps runs at 4.45 times n·UT·ln 8 of
overdrive and the core current is beta(xps)/2 times its square: no resistor and no supply
sets it, and it follows mobility times T squared.

MR, a diode of the divider's MP2 unit from VREF to GND, takes 0.8 of the core current
through an NMOS copy and a PMOS self-cascode copy. VREF is therefore abs(Vtp) plus an
overdrive that is proportional to T and free of the process to first order, since the PMOS
mobility cancels between xps and MR. The copy ratio into MR (4 of 5 units) sets that
overdrive and is the one knob of the temperature balance.

A threshold offset in any copy changes the copied current by a fraction that goes as 1/T,
while MR's overdrive goes as T, so the error it leaves in VREF is flat in temperature and the
trim at 27 C removes it. PMOS cascodes hold the pair's VSD and NMOS cascodes the mirror's VDS,
which keeps the line sensitivity below 1 mV/V.

The core also holds a state with no current. A weak PMOS of 125 nA pulls the start-up node
SU up, and a cascoded copy of the core current pulls it down once the core runs; while SU is
high, two long NMOS devices pull the pair's gate GA and the self-cascode's gate GS low. Both
must be pulled: with GS high, xpt and the pair's cascode are off and no current reaches the
mirror. The cascode bias VB comes from an always-on branch of about 95 nA. The gates of both
pull-ups sit on PG, a PMOS diode on an NMOS diode that conducts from the start of the ramp
and needs no core current, so that no pull-up holds more than about 3.15 V across its gate.

## gdr_gain

A PMOS-input amplifier (input pair of 160 um² each, NMOS mirror load, dominant pole at X with
a 2.9 pF cap_cmim) drives an NMOS common-source stage whose current is limited to 0.65 of
IBG, mirrored 1:4 by PMOS devices that source VTOP from VIN. The amplifier holds FBO at VREF.

The divider is two diode-connected PMOS devices, each in its own well tied to its source:
MP2 (10u/6u) from FBO to GND at VSG = VREF, at the same current density as the reference's
MR, and MP1 (2u/7.5u) from VTOP to FBO with the same current at c = 2.5 times MP2's
overdrive. So VTOP = VREF + abs(Vtp) + c·(VREF − abs(Vtp)) = 2·abs(Vtp) + (1 + c)·Vov(MR),
flat in temperature when MR's overdrive rises at 2/(1 + c) of the threshold's fall.

VSREF is a ratio tap of rhigh units (1.6u/7.5u, 12 um²) from VTOP to GND. Each trim bit owns
a segment of 2^k units above the tap and one below: the bit shorts one and its complement the
other, so the total stays constant and r(code) = (RB0 + 63·eps + (1 − eps)·code)/Rtot, with
RA0 = 78 and RB0 = 156 units and eps = 0.0067, the switch resistance as a share of its
segment. Each switch is scaled with its segment, PMOS at the upper end and NMOS at the lower,
where their gate drive is largest. RDY low holds VSREF at GND; released, VSREF rises on a
5.4 pF cap_cmim against the tap's resistance.

The trim inverters and the RDY inverter run from the gate rail VG. Each trim pin and RDY
reaches its inverter through an NMOS clamp with its gate at VG, and a weak PMOS keeper lifts
the inverter's input the last threshold to VG, so the pins, which swing to VIN, draw no
static current and no gate holds more than VG. A 9.1 pF reservoir from VG to VIN keeps VG
from being pumped by VTOP's rising edge through the off upper switches.

## gdr_bias

IREF enters a PMOS self-cascode diode: each unit is a lower device with a four times wider
upper one on the same gate, which holds the lower device at a small VSD and gives nearly a
cascode's output resistance with 0.3 V of headroom and no bias branch of its own. Four units
source IBG (2 uA) into the gain stage.

IBE is sunk from the error amplifier's PMOS diode. It is the ΔVGS of two NMOS devices at a
density ratio of 24, across an 8.3 kOhm rppd resistor, driven by a 1 uA copy of IREF, less a
2 uA copy of IREF. The ΔVGS part rises with absolute temperature and follows IREF only by
the log of its value; the subtracted copy steepens the temperature slope. The count of
subtracted units (four) is the shaping knob: fewer units raise IBE most at the hot corner,
which the load release needs at ss, 125 C, and cost phase margin at ff, 125 C, 0.1 mA. The
error amplifier's unity-gain window is not held (see `signoff/pending`).

RDY comes from a one-unit copy of IREF into 2.2 MOhm of rhigh: an NMOS at that node trips
near 0.55 V against a weak pull-up, so RDY rises near half of IREF. A ratioed stage drives RDY
at VIN or GND level: its pull-up has its gate at IREF, so it is off until IREF starts, and its
pull-down takes the detector's output through a clamp at VG and is cascoded at VG, so that no
gate holds the whole input once RDY is high.

The gate rail VG is 7/8 of VIN from 32 like rhigh units (0.35 uA at 3.3 V), with capacitors
that divide in the same ratio so that VG follows a fast ramp. It needs no bias and is there
before IREF starts. It carries only gate charge: the trim and RDY inverters with their keepers
and clamps in gdr_gain.

## gdr_ea

An NMOS-input folded cascode in unity gain: INP is VSENSE and INN is VSREF, so VOUT rising
raises G and the PMOS pass device turns down. Every current is a multiple of IBE: the
folding sources carry twice IBE, the tail twice IBE. The input pair is wide (W/L 40) and runs
in weak inversion, so its gm is IBE/(n·UT) against the 8 pF Miller capacitor. Compensation is
direct Miller from VOUT to G, through Rz in gdr_pass and a 0.2 kOhm link in this block.

A release boost is a second, smaller pair on the same inputs. At rest its INP side carries
half its tail against a source of 0.6 of the tail, so its output node sits at VIN and the
boost is off; once VSENSE runs 10 to 20 mV above VSREF, the excess flows in a diode and is
copied sixteen times into G, through a 1/25 replica of the pass device that brakes it once
the pass current has fallen, and 800 times into a sink from VSENSE to GND, which takes the
charge that the pass device delivers while G is still rising. The small-signal loop never
sees either. RDY low holds G, the folding nodes and the boost node at VIN, and a 0.3u/1200u
PMOS with its gate at the cascode bias VBNC pulls G up; with no bias VBNC is at GND, so an
unbiased amplifier leaves the pass device off.

## gdr_pass

The pass PMOS (1000u/0.5u) is sized by its light-load gm, not by its drive: at 0.1 mA and
125 C its gm keeps the output pole near 2 MHz, and 5 mA at ss, −40 C, 2.7 V needs G at
1.6 V. Cc is 8 pF, about eight times the pass gate's capacitance, which lifts the light-load
pole toward gm/CL; Rz of 4.6 kOhm puts a left-half-plane zero near 5 MHz at light load.

## gdr_shift

The T and TM pins swing to VIN, so each enters through an NMOS clamp with its gate at VG and
a weak keeper into an inverter on VG, as gdr_gain's inputs do. Each code bit from the logic
(0 or VOUT, 1.08 V at the lowest trial) is shifted up by a cross-coupled PMOS pair on VG.
The pair pulls up through long PMOS limiters with their gates at GND, so that a pull-down
driven by only 1.08 V wins against it at ss, −40 C with VG at 3.15 V; the B side is driven
from its source, so no inverter is needed on VOUT. An AOI22 selector on VG gives
S = T while TM is low and S = C while TM is high, and S drives gdr_gain's clamped trim
inputs. TML, TM brought down to VOUT, is an inverter on VOUT whose devices are at rated
length since its input swings to VG. Every path is CMOS, so the block draws leakage only.
A 15 fF capacitor holds each shifter's cp node low while VG rises, so that the shifters power up as for a low bit rather
than undecided until VOUT arrives.

VG is a 1 MOhm rail with a 9.1 pF reservoir. The shifters' own switching takes 0.25 pC from
it (split-rail design run of the shift bench, tt, 3.3 V), a dip of at most 3.8 %
(shift_vg_dip, CI run at commit 8bdfd18). The larger load is gdr_gain's trim switches: when
five or six bits change at once their gates take the rail down by 16 to 19 %, which recovers
with a time constant of about 11 us, inside a trial's 40 us of settling (a scratch copy of
the shift bench with those gates added, at tt, ss_cold and ff_hot; not a committed bench).

## gdr_cmp

A PMOS pair from VIN (200u/5u a side, for 0.2 mV of threshold spread a pair) with long NMOS
diode loads. One side's current reaches OUT through a long PMOS mirror on VIN, the other's is
sunk at OUT, and OUT is clamped between about 0.2 V and VOUT, so the output stage runs from
VOUT. The bias is (VIN − VSG)/R from a 3 MOhm rhigh string, switched by EN under a cascode
at VOUT, and the tail's cascode at VOUT keeps the pair's common source above VOUT while the
tail is off, so no gate holds VIN. With EN low a PMOS holds OUT high and CMP low.

The output stage is a latch on VOUT: an inverter with a weak keeper, which OUT must take
past a second threshold to flip back. OUT moves as slowly as the input near the trip, and a
plain inverter there kicked OUT back across its threshold and chattered; the latch's
window on OUT (55 mV at ff_hot, against a kick of 9 to 14 mV, from the comparator's design
runs) swamps that kick, and referred to the input it adds 0.03 to 0.09 mV of hysteresis
(cmp bench, hysteresis with and without the latch on the same ramps).

## gdr_sar

The search's logic (`rtl/gdr_sar.sv`) runs on the tester's 200 kHz clock. RSTN low or TML
low clears every flop at once and holds the code at 100000, and the release passes two
flops so that it never falls on a clock edge. START and CMP are synchronised (three and two
flops). A rising START begins a search from mid code; each trial is held for SETTLE = 10
clocks (50 us), and the bit is kept when the synchronised CMP is low, sampled into the first
flop two clocks before the decision, so the comparator sees 40 us of settling. After bit 0
DONE rises and the code holds until RSTN, TML low or a new START.

| port | domain | function |
|---|---|---|
| clk | VOUT | the tester's clock, 200 kHz |
| rst_n | VOUT | asynchronous clear to mid code |
| tml | VOUT | test mode; low holds mid code |
| start | VOUT | a rising edge starts a search; at least one clock long |
| cmp | VOUT | high when the output is above VTRIM |
| code[5:0] | VOUT | the trial or found code (D5..D0, and C5..C0 to gdr_shift) |
| done | VOUT | the search has ended |


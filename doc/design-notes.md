# Geodrop design notes

Each design failure met so far: what failed, its cause, the fix. Figures name the run that
made them (`signoff sim signoff/geodrop.toml BENCH --corner tt` unless said otherwise).
Rows still missed are in `signoff/pending`; a row is called out of reach only after three
attempts recorded here.

## Circuit

**Whole-regulator operating point did not converge.** The first top-level `op` stalled in
gmin and source stepping. Cause: the kit's resistor and MOS models leave many internal nodes
with almost no conductance to ground (each rhigh unit has its own thermal node). Fix: the
sign-off option `rshunt=1e12` (a 1 TOhm shunt on every node, far below any bias current of
the design), with `method=gear reltol=1e-4`.

**The reference's cascode bias could hold a second, dead state.** In the first cut of
gdr_ref the NMOS cascodes' bias VB came from the core itself, so a zero core current also
left VB at zero and the start-up alone had to lift both. Fix: VB from an always-on bias
branch, and a static start-up (node SU pulled up by a weak always-on PMOS chain, pulled down
by a cascoded copy of the core, MN5) that forces current while the core is below about 10%.
The refdead bench starts from a `.nodeset` at the zero-current state; it is an own row at
the slow and fast corners (met at tt: VREF 0.8996 V after 200 us).

**The error amplifier's cascode (Ahuja) compensation rang.** With the 100 pF load and a
few-uA cascode, the inner loop VOUT -> Cc -> cascode -> G -> pass peaked above 0 dB near
6 MHz in the standalone loop bench of gdr_ea. Fix: direct Miller compensation, Cc = 4 pF in
series with Rz = 5.8 kOhm (gdr_pass), whose left-half-plane zero near 7 MHz offsets the
Miller right-half-plane zero.

**The always-on pull-up on G loaded the error amplifier.** A shorter pull-up took enough of
the folded cascode's output current to cut its gain. Fix: 8 x 0.3u/150u grounded-gate PMOS in
series (about 50 MOhm, 8 to 25 nA), which keeps the amplifier's gain above 53 dB at ff, 125 C.

**The weak pull-ups' stacks had floating inner nodes.** The always-on pull-ups (gdr_ref's VB
and SU pull-ups, 4 x and 6 x 0.3u/100u; gdr_ea's pull-up on G, 8 x 0.3u/150u) were stacks of
grounded-gate PMOS. Once the lower end of a stack is pulled down fast (SU when the core
starts, G when RDY releases it), the lower device turns off and its inner node floats: in
the iq transient at tt it stood at -5 V (gdr_ref) and -10.6 V (gdr_ea) and recovered so
steeply that the step control stalled ('trouble with node vin', the node with the largest
conductance), at a different corner and sample in every whole run. Fix: each stack is one
device of the same total length (0.3u/400u, /600u, /1200u); the operating point is unchanged
(iq 33.57 uA either way) and the transients at tt, ss_cold and ff_hot ran.

**The start-up kick sent VREF to 3 V.** With the SU pull-up as one long device, SU carries
the device's channel capacitance and falls more slowly once the core runs, and the 1u/10u
start-up device MS (about 36 uA at full gate drive, 70 times the core current) drove VREF to
3.07 V; RDY rose during that kick, VTOP followed to 2.98 V and VOUT peaked at 1.41 V at
tt, 125 C (1.45 V at ff_hot; startup bench). Fix: MS 0.3u/40u (about 3 uA): VREF peaks at
0.965 V, VOUT at 1.198 V, reaching 1.14 V at 24.7 us (tt, 125 C); 0.3u/100u gave 28 us.

**RDY rose before VREF was valid.** gdr_bias raises RDY at VIN of about 0.9 to 1.3 V, when
IREF passes half its final value, before VREF has settled. It is harmless so far: the
soft start of VSREF (5.4 pF against the tap) keeps the output from overshooting, and
startup_peak is met: 1.2247 V worst over the three corners (ff_hot, 125 C) in the whole run
at commit 329daf1,
with 1.2296 V during the 10 ms ramp. Left as it is; RDY is not yet gated by VREF.

**Unity-gain frequency outside its window at every corner.** loop.ugf_mhz was 1.39 to
2.05 MHz at tt in the first bench runs (window 1.35 to 1.8 MHz, the project's own row for
R8). Attempt 1 (first cut): EA bias fixed by IBE, Cc 3 pF, then the compensation of the
circuit now (Cc 4 pF with Rz 5.8 kOhm). The whole run at commit 329daf1 gives 1.10 to
2.70 MHz, 11 of 18 cases outside: tt 1.34 to 2.04 MHz, ss_cold 1.10 to 1.62 MHz, ff_hot
1.68 to 2.70 MHz (highest at 5 mA, -40 C; lowest at 0.1 mA, 125 C). Cause, read from those
figures and the design: IREF is VSG(MR)/R1, so it follows 1/R of the rhigh resistor
(sheet resistance about +/-25% from bcs to wcs) and IBE with it; Cc, a cap_cmim, moves
about +/-10% in the same direction as the resistor at each corner; gm/I of the weak-inversion
input pair falls as 1/T while IREF rises only about 1800 ppm/K; and the output pole at
light load (about 2.4 MHz at 0.1 mA) lowers the crossing by 1.15 to 1.38 times between 5
and 0.1 mA, which alone nearly fills the window's 1.33 times. The phase margin is met
everywhere (45.35 deg worst, ff_hot, 0.1 mA, 125 C) but thin. Fix, for the next piece of
work: IBE shaped in gdr_bias as in the second reference paper (section II.1: a PTAT part
and a subtraction that cancels the resistor's process spread) and a larger light-load
gm of the pass device. Only one attempt is recorded; the row stands in signoff/pending.

**The gain-stage loop lost its margin with the smaller divider current.** With the new
reference the divider carries 0.7 uA instead of 1.45 uA, and the drawn gain stage adds about
100 fF at VTOP, so the pole at VTOP fell near 0.6 MHz: gain_stage_phase_margin read 37.3 to
42.0 deg at tt, −40 to 125 C (unity gain near 0.45 MHz; `signoff sim signoff/geodrop.toml
gainloop --corner tt --samples 0`, extracted core). Fix: the dominant capacitor at X from
2.9 to 6.5 pF (a 3 by 3 array of the drawn 22 um units): 57.5 to 59.8 deg, unity gain near
0.24 MHz; startup_time at tt, −40 C rose from 34.6 to 37.9 us.

**The load release was set by the error amplifier's gm, not its slew.** At ss_cold, 125 C a
100 mV error moved the first cut's moderate-inversion pair by only 3.6 uA, so G rose at
0.36 to 0.63 V/us and the output peaked at 1.3123 V. Fix: a wide input pair in weak
inversion against an 8 pF Cc, and a release boost, a second pair that is off while the loop
is settled and copies sixteen times its excess into G once VSENSE runs 10 to 20 mV above
VSREF. Without the boost the new compensation alone gave 1.322 V; with it 1.2474, 1.2726
and 1.2663 V at tt, ss_cold and ff_hot (scratch runs of the loadstep bench with the first-cut
reference, schematic).

**A second crossing of the regulator loop at 16 to 20 MHz.** With 8 pF, the wide pair and Rz
of 5.8 to 7.6 kOhm, the loop gain above the zero stayed flat near gm·Rz (0.5 to 0.7) and
crossed 0 dB again at 5 mA, −40 C with 4 to 37 deg of margin. Fix: Rz 4.6 kOhm (gm·Rz about
0.35).

**IBE from a copy of IREF held neither temperature nor process.** ΔVGS over an rppd resistor
alone rose 1.46 times from −40 to 125 C, against about 1.7 needed, and spread +20/−14 % over
the corners. Attempt 2 at loop_unity_gain: a 3 uA copy of IREF subtracted from it, 1.57
times and +10/−11 % with the first cut's reference. With the new reference, whose current
follows mobility times T squared, the subtraction takes out more at 125 C than it was set for:
the unity-gain frequency reads 1.18 to 1.60 MHz at tt, 0.95 to 1.25 MHz at ss_cold and 1.46
to 2.01 MHz at ff_hot (`signoff sim signoff/geodrop.toml loop --corner C`, extracted core),
while the phase margin is 56.3 deg or more everywhere. gm/Cc moves with the rppd sheet and
the MIM capacitance in the same direction at each corner, so holding the window would need a
current that follows R·C; the row stays in signoff/pending.

**Attempt 3 at loop_unity_gain, a nulling resistor that follows the load, narrowed the
spread but missed.** The figures of the last whole run split into three factors: the load
(5 mA over 0.1 mA, 1.16 to 1.30, from the light-load output pole near 2.5 MHz at tt, which
moves with the pass device's gm), the temperature (−40 over 125 C, 1.12 to 1.22) and the
corner (ff over ss, 1.46, close to the rppd sheet times the MIM capacitance, 1.222² = 1.49).
The change: the fixed Rz became an NMOS in triode on the VOUT side of Cc, its gate from a
diode fed a 1/500 copy of the pass current, so the zero sits on the output pole at every
load and temperature; a 50 kOhm rppd holds its node at VOUT while the pass device is off
(without it, start-up at ss_cold peaked at 1.787 V). With it the unity-gain frequency read
1.394 to 2.323 MHz, 10 of 18 cases outside (tt 1.73 to 1.89, ss_cold 1.39 to 1.54, ff_hot
2.15 to 2.32 MHz; `signoff sim signoff/geodrop.toml loop --corner C --samples 0` on a copy of
commit 33319d0 with the change, extracted core). The spread within a corner fell from 1.43 to
1.45 times to 1.08 to 1.11 times and the worst phase margin rose from 52.5 to 68.7 deg, with
undershoot, release, line and load, Iq, the gain loop and start-up at ss_cold still met, but
ff over ss stayed at 1.54. A scratch run with IBE a plain copy of the now flat IREF still
read 1.49 times: the pair's gm differs between ss and ff (96.9 and 110.4 uS) on top of the
MIM's 1.222. Even a gm flat over the corners would leave 1.222 times 1.08 to 1.11, that is
1.32 to 1.36, against the window's 1.333: with a MIM Cc the row is out of reach unless the
error amplifier's gm follows the MIM capacitance, which no device of the kit does. The
change was not kept, since it leaves one more case outside; the row stays in
signoff/pending with its three attempts.

**The release peak crossed 1.32 V at ss_cold, 125 C.** The whole run at commit 5fa61e8 gave
1.3269 V there (release_overshoot): with the new reference, IREF rises faster with
temperature than the subtraction in gdr_bias was set for, so IBE, and with it the error
amplifier's gm and the boost, fell at the hot corner. Fix: 2 uA of IREF subtracted instead
of 3 uA (4 units): 1.3160 V at ss_cold, 125 C (`signoff sim signoff/geodrop.toml loadstep
--corner ss_cold --samples 0`), while the phase margin at ff_hot, 0.1 mA, 125 C fell from
56.3 to 52.5 deg (loop bench) and the unity-gain frequency at ff_hot rose to 1.73 to 2.50 MHz.

**The dead-state run stopped at ff_hot.** In the same whole run, refdead at ff_hot failed
('Transient op failed, timestep too small'): from the dead nodeset Newton failed and ngspice's
fallback transient of 10 us in 100 ns steps did not finish. Fix: `optran 1 1 1 10n 50u 0` in
refdead.sp, a 50 us fallback in 10 ns steps; the same case then read VREF 0.6995 V and VOUT
1.1279 V at 200 us (scratch copy of that run). A transient started by `uic` from the same
values stopped at 1 ns.

**The trimmed window over temperature missed at the slow and fast corners.** The tempco
bench (production trim at 27 C, then -40 to 125 C) gives 3.65 mV at tt but 37.9 mV at
ff_hot (code 32) and 23.9 mV at ss_cold (code 28), whole run at commit 329daf1; with
mismatch, 23.2 mV worst of 30 samples at tt, 56.0 mV at ff_hot (23 of 30 samples above
30 mV) and 47.1 mV at ss_cold (8 of 30 above). Attempt 1 (first cut): the reference's TC
set to the divider's balance at tt by the width of MR (2.14 um; 2.0 um gave 13.75 mV at
tt). Cause: at ff_hot the reference falls 69.8 mV from -40 to 125 C and VTOP moves 67.9 mV
(`signoff sim signoff/geodrop.toml tempco --corner ff_hot --samples 0`, its vref_drift and
vtop_window), so the divider no longer cancels it and VOUT rises with temperature (scratch
sweep with the fs models at 3.3 V: 1.1864 V at -40 C, 1.2009 V at 20 C); at ss_cold the
reference falls 107 mV, VTOP moves 45.8 mV and VOUT falls with temperature. Both the
reference's slope (a + b|Vtp| with b set by R2/R1 and by MR's slope factor) and the
divider's balance (the ZTC points of MP1 and MP2, set by |Vtp| and the mobility exponent)
move with the process, and not by the same amount. The mismatch spread adds MR's and the
divider's random offsets, MR not being laid out against MP1 and MP2. Fix, for the next
piece of work: make the reference's slope and the divider's balance follow one device
parameter (MR as a copy of MP2's unit, sized and matched to it), and see what spread
remains. Only one attempt is recorded; both rows stand in signoff/pending.

**Attempt 2 at the window: a reference with a temperature-proportional overdrive.** The
first cut's reference was VREF = (Rx/R1)·VSG(MR) with the core current VSG(MR)/R1, so the
rhigh sheet set MR's current density (−39 to +53 mV of trimmed drift from the sheet alone),
and VREF was the product of three weak-inversion current copies whose errors changed with
temperature (−0.72 mV of drift per mV of VREF error). The new reference has no resistor in
its current path. A weak-inversion PMOS pair of ratio 8 puts n·UT·ln 8 (71, 94 and 130 mV at
−40, 27 and 125 C) across a self-cascode of two PMOS devices of beta ratio 4, whose saturated
half then runs at 4.45 times that voltage of overdrive; MR, a diode of MP2's unit (10u/6u),
takes 0.8 of that current, so VREF = abs(Vtp) + Vov(MR) with Vov(MR) proportional to T and
free of the process to first order (the PMOS mobility cancels between the self-cascode and
MR). MP2 at VSG = VREF runs at MR's density, so VTOP = 2·abs(Vtp) + (1 + c)·Vov(MR), flat in
temperature when (1 + c)·dVov/dT = 2·abs(dVtp/dT); the copy ratio into MR (4 of 5 units)
is the one knob. A threshold offset in a copy changes the copied current by a fraction that
goes as 1/T while Vov(MR) goes as T, so the error it leaves in Vov(MR) is flat in
temperature and the 27 C trim removes it. In the reference alone (scratch bench, VTOP from an
ideal divider model, 2.7 and 3.6 V) VTOP moved 7.5, 8.1 and 6.7 mV over −40 to 125 C at tt,
ss and ff with the same bowed shape at each corner. In the regulator, one bench at a time
with the schematic (`signoff sim signoff/geodrop.toml tempco --corner C`, 30 samples):
3.90 mV at tt, 4.48 mV at ss_cold and 3.38 mV at ff_hot; worst of 30 samples 6.84, 8.18 and
7.15 mV (from 23.2, 47.1 and 56.0 mV). VTOP fell from 2.19 to 1.90 V, so the tap was
re-centred (RA0 = 78 units, RB0 = 156 units, r(32) = 0.633, LSB 6.34 mV at tt).

**The new reference's VTOP moves with the process.** With the overdrive free of the process,
VTOP = 2·abs(Vtp) + (1 + c)·Vov(MR) follows twice the PMOS threshold: 1.896, 2.006 and
1.784 V at tt, ss and ff (27 C, 3.3 V; trim bench, schematic), ±5.8 % against the own row's
±4 %. A VTOP flat in both temperature and process needs a flat absolute voltage, and a core
of one device type with its threshold and UT alone has none; the reviewed suggestion, a term
from the NMOS threshold that lowers Vov(MR) at the slow corner, is attempt 3's first subject
below. The trim
rows hold with the re-centred tap (largest step 6.93 mV at ss_cold, span up 184.5 mV at
ff_hot), and vtop_spread, re-centred on the new typical 1.895 V, stands in signoff/pending.

**Attempt 3 at vtop_spread, a short-channel MP2, narrowed the spread but raised VTOP.** A
VTOP flat in temperature equals the sum of its parts' thresholds extrapolated to 0 K, so its
process spread is that of the 0 K threshold, whatever c or the copy ratio. Device runs
(scratch decks, linear fits over −40, 27 and 125 C) give 1.031 V for the long PMOS with
+54.6 and −54.8 mV at ss and ff (5.3 %), and 0.871 V for the NMOS with +47.4 and −49.4 mV
(5.4 to 5.7 %). The two thresholds move by the same fraction, so the reviewed NMOS-threshold
term cancels the level along with the spread and cannot help. An rppd-set part of MR's
current would move VTOP by at most about 17 mV at ss against at least 36 mV needed, and in
the wrong direction at the ss_bcs crossing; the body effect moves with the threshold (3.5 %);
the width changes nothing. Only the short-channel part of VSG moves the other way (−25.6 and
+26.6 mV at ss and ff between 6 and 0.4 um). The change built: MP2 as four 2.667u/0.4u devices
in series (the same W/L), the copy into MR from 0.8 to 0.744 of the core current to
re-balance the temperature slope, and the string's fixed part above the tap from 78 to 105
units. With the schematic (`signoff sim signoff/geodrop.toml trim --corner C --samples 0
--schematic` and the same for tempco, on a copy of commit 33319d0 and on the change), VTOP
read 2.072, 2.136 and 2.012 V at tt, ss_cold and ff_hot (±3.0 %) against 1.895, 2.006 and
1.784 V, so the row missed at all three corners on its level instead of at two on its
spread; the trim and window rows held (windows 2.79, 2.15 and 4.77 mV). Each mV of spread
removed this way costs about 4.3 mV of typical VTOP, and ±4 % needs at least about 2.03 V.
The kit's statistics also draw the short-channel parameter independently of the threshold's
(its ss and ff corners set them together), so in its global statistics the change spreads
VTOP wider than the baseline (4.95 % against 4.59 % at 3 sigma, each parameter alone at
+3 sigma, root-sum-square). The change was not kept. A VTOP of sg13_hv devices that is flat
in temperature moves by about ±5.3 % over the kit's corners; ±4 % needs an ingredient whose
spread is independent of the threshold, a bandgap of HBTs or a resistor-set design that
takes the sheet's spread. The row stays in signoff/pending with its three attempts.

**The new reference's start-up left the pair blocked.** With only the pair's gate GA pulled
low by the start-up device, a plain DC sweep at tt, 27 C, 2.7 V landed on VREF 0.126 V:
the self-cascode's gate GS floated high, which turned off xpt and the cascode xpbc, so the
pair's current could not reach the NMOS mirror. Fix: a second start-up device pulls GS low
as well; both are released once the core's copy pulls SU down.

**DC solutions that a transient leaves.** A DC sweep of the reference alone at tt, 27 C,
2.7 V also found VREF 0.872 V with the core at 1.39 uA (0.811 V and 0.87 uA on a supply
ramp). A transient of 200 us started from that solution returned to 0.811 V (scratch bench,
reference alone), so it is an unstable equilibrium, not a state of the circuit. The first
cut's −40 C point of tt sample 2 (VREF 1.003 V, VOUT 1.087 V from a plain `op`) is read the
same way; that circuit is gone and was not rerun. Every DC bench starts from the nodeset of
a supply-ramp transient, and every command bench from its own supply-ramp solution, so no
bench starts near such a point.

**The MSB step of the trim was 8% larger than the others.** At ff_hot the 31->32 step was
7.03 mV against the 7 mV limit (others 6.41 to 6.57 mV; 6.93 mV at tt, 7.00 mV at ss_cold;
trim bench, first whole run). Cause: the switches' on-resistance, 2% of the segment each
shorts, is not exactly proportional to the segment along the string (gate drive and body
effect differ from the top of the string to its foot), and at 31->32 every switch changes.
Fix (attempt 1): every switch three times wider (m=3, on-resistance 0.67% of its segment),
eps = 0.0067 in model/trim.py. With the re-centred tap the 31->32 step was again 4 % long
(6.59 mV against 6.32 to 6.35 mV for the others at tt, 6.93 mV at ss_cold; trim bench,
schematic): the narrow NMOS switch of the MSB (0.5u wide, 3 fingers) carried less than its
share. Fix (attempt 2): its length from 0.65 to 1 um, found with a scratch bench of the gain
stage alone at codes 31, 32 and 33 (VREF 0.81 V from a source): the 31->32 step then lies
within 0.7 % of its neighbours with the tt, ss and ff models.

## Device stress

The kit rates an sg13_hv gate at 3.3 V (VGS and VGD, and VGB without a channel) for L of at
least 0.6 um (NMOS) and 0.5 um (PMOS), and the input reaches 3.6 V. The stress bench
(`benches/stress.py`) prints the largest voltage across any gate over a 3.6 V start-up and a
0.1 to 5 mA step at every corner. Its first run, on the circuit of the earlier whole run
(`signoff sim signoff/geodrop.toml stress --corner tt --samples 0`, commit e024be3), read
3.60 V in steady state, 9.37 V in the ramp, 211 us above 3.3 V and 62 devices under the
rated length above 2.7 V. The repairs, block by block:

**A gate rail for the logic-level gates.** The trim inverters and the RDY inverter of the
gain stage ran from VIN. Fix: a rail VG from gdr_bias, 7/8 of VIN from a string of 32 like
rhigh units (2.36 to 3.15 V over the input range, 0.35 uA at 3.3 V), with caps that divide
like the resistors (0.22 pF to GND, 1.5 pF to VIN) so that VG follows a 10 us ramp without
lag. A ratio needs no bias, so VG is there before IREF starts. VG is not min(VIN, 3.0 V): at
a 2.7 V input it is 2.36 V, which the clamps and keepers below allow for.

**The trim pins and RDY enter through clamps.** Each pin meets an NMOS pass device with its
gate at VG (1u/0.6u) and a weak PMOS keeper (0.5u/2u) that lifts the inverter's input the
last threshold to VG, so no inverter draws static current. The inverters are long (PMOS
0.5u/4u, NMOS 0.5u/2u): at 1u/0.5u the operating point on the 1 MOhm rail fell back to a
transient at 21 of 64 codes in a scratch run of the gain stage alone.

**VG was pumped to 3.58 V in the ramp.** VTOP's rising edge couples about 2.5 pC through the
off upper switches' oxide into their gates and from there into the 1 MOhm rail; the keepers
then held 3.606 V. Fix: a 9.1 pF reservoir from VG to VIN in gdr_gain (to GND it made VG lag
the ramp, so that the output led VSREF by 0.556 V at 5.5 us and RDY tripped at 9.5 us); VG
now peaks at 3.233 V.

**The lower and upper trim switches were short.** The lower NMOS switches (gate at VG, up to
2.89 V at 3.3 V in) go from 0.45 to 0.6 um with their widths scaled by 1.49, so that each
keeps 0.0067 of its segment; xsl5 stays at 1 um and widens from 0.5 to 0.57 um (at 0.6 um
length the 31 to 32 step ran 4 % long). The upper PMOS switches hold VG against their well
while VTOP is still low, and go from 0.45 to 0.5 um, widened by 1/0.9. The model's segment
counts are unchanged; trim at tt gives LSB 6.330 mV and largest step 6.41 mV, as before.

**The RDY inverter of gdr_bias held the whole input.** Fix: a ratioed stage, a pull-up
(2u/10u) with its gate at IREF, one VSG below VIN and off until IREF starts, and a pull-down
cascoded by an NMOS at VG, so RDY stays a VIN/GND level for the error amplifier's hold
device. Q overshoots VIN by about 80 mV as RS rises, which put 3.68 V on the pull-down's
gate: it now takes Q through a clamp at VG (xmo_k). Behind the clamp the pull-down is only
near threshold early in the ramp, and RDY drifted to 0.9 V at VIN 1.3 to 1.5 V: the pull-down
is 8u/0.6u and RDY has 55 fF to GND, after which it stays at or below 0.23 V until it
should rise.

**The RDY detector's stack node ran to -9.4 V.** The stacked weak pull-up xmq_p1, xmq_p2
leaves QP with no capacitance. Fix: 55 fF from QP to VIN.

**Grounded-gate pull-ups.** gdr_ref's VB and SU pull-ups and gdr_ea's pull-up on G had their
gates at GND. Fix: in gdr_ref a bias PG from a PMOS diode (0.3u/250u) on an NMOS diode,
which conducts from the start of the ramp and needs no core current (0.45 V at ff, 125 C, so
the pull-ups hold at most 3.15 V); in gdr_ea the cascode bias VBNC, about 1 V while biased,
which falls to GND with no bias, so that an unbiased amplifier still leaves the pass device
off. A first cut of PG as a diode pair at the cascode's own bias raised the reference's line
sensitivity to 1.07 mV/V at tt, since the mirror's lower devices sit near the triode edge
and VREF follows VB; the pull-up lengths were set to give the old VB at 2.7 V (VB pull-up
0.3u/200u). A VB from a copy of the core current held the line to 0.34 mV/V but moved VREF
by -3 mV at 125 C against 27 C, and was not kept.

**Start-up time grew past 50 us at ss_cold with the PG bias.** In the extracted layout PG
and SU ran side by side with 53 fF between them, so SU's rise lifted PG and weakened the
start-up pull-up: 51.5 us at ss_cold, -40 C. Fix: PG's track beside GND (12.5 fF left) and
the start-up pull-up shortened from 600 to 150 um (125 nA); startup_time at ss_cold is
41.7 us worst after the merge (`signoff sim signoff/geodrop.toml startup --corner ss_cold
--samples 0`, commit 759cb7e).

**The error amplifier's input pair reached 3.675 V in the ramp.** IBE's rise at the bias
start-up coupled the folding nodes FP and FN, which carry no current then, 74 mV above VIN.
Fix: three small PMOS devices hold FP, FN and the boost node BZ at VIN while RDY is low. The
new release sink's PMOS mirror held 3.19 V gate to drain at 3.6 V, so it has a cascode at
VBPC.

After the repairs the stress bench reads at most 3.152 V in steady state (the clamps, VG
against a grounded pin), 9.8 to 18.9 us above 3.3 V in the ramp, and no short device, at
tt, ss_cold and ff_hot, -40 and 125 C (`signoff sim signoff/geodrop.toml stress trim
--corner ss_cold,ff_hot --samples 0`, and the same at tt, commit 759cb7e). The ramp's worst
is 3.601 to 3.604 V, on the boost pair of the error amplifier: its gates sit on VOUT and
VSREF, held at GND while VIN rises, and dip 2 to 4 mV below GND, while their drains are at
VIN. Attempt 1: the pair's drains one VSG below VIN (a PMOS diode on the INN side, an NMOS
cascode at that diode's node on the INP side) took the ramp's worst from 3.6028 to
3.6015 V at every corner, with the load-step rows unchanged (`signoff sim
signoff/geodrop.toml stress loadstep --corner tt,ss_cold,ff_hot --samples 0`, commit
546104c), but in the whole run of that commit the 10 ms start-up stalled at ff_hot, -40 and
27 C ('timestep too small' at 2.2 and 3.8 ms, trouble with node vin), and it was taken back
out. What is left after it is structural: the pass device's gate and the folding nodes are
held at VIN while VOUT and VSREF are held at GND, and these dip 0 to 1.5 mV below GND, so a
gate holds the input plus the dip for about 5 us. That row stands in `signoff/pending`.

**The comparator's xm5 held 5.52 V in the test-mode ramp (open).** The stress bench's third
run raises TM with VIN, so the comparator is enabled through the supply ramp. In the CI run
at commit 8bdfd18 xm5's drain n5 rose to 6.1 V at ff_hot, 125 C, 20.3 us into the run, for
about 300 ns: as VOUT arrived, D1 rose and xm5's channel (14u/40u) formed and drew its charge
from n5, while xm5c, its gate at VOUT below n5 less a threshold, was off and nothing else
held n5 (a rerun of that deck gave the same 6.1 V at reltol 1e-5 and with trap integration).
Attempt 1: an NMOS diode from n5 to VOUT (xm5k, 0.5u/1u), off in use; the ramp's worst was
then 3.6010 to 3.6026 V over the corners, on the error amplifier's boost pair (`signoff sim
signoff/geodrop.toml stress --corner ff_hot --samples 0` at commit efbb59b, and the CI run
at commit 7c34052). Not kept, with the comparator's resize (Trim search): the device
reshuffles the fixed-seed mismatch draws, and without the resize cmp_offset missed.

## Load steps and load capacitance

**A step from the lightest load left the core's window.** The load-step rows started at
0.5 mA. From 0.1 mA, at mid code, the review measured 130.6 mV of undershoot and a release
peak of 1.3498 V at ss_cold, 125 C, and a dip of 16 to 41 mV after each release as the boost
over-drove G. The loadstep bench now also steps 0.1 to 5 mA and back, at mid code and at the
production trim's code.

**A brake alone raised the release peak.** A replica of the pass device (1/25) in series
with the boost into G stops the boost once the pass current has fallen, which removes the
dip, but the peak rose from 1.3463 to 1.3606 V at ss_cold, 125 C: the peak is the charge that
the pass device delivers while G is still rising. Fix: a release sink at VSENSE, 800 times
the boost's excess, which takes that charge straight from the output, with the brake on top
(about 2 mV more), and the boost pair's tail doubled to IBE. The sink is off while the loop
is settled (its diode near 0.2 V). Figures at ss_cold, worst of -40, 27 and 125 C
(`signoff sim signoff/geodrop.toml loadstep --corner ss_cold --samples 0`, commit fcc72b8 of
the loop's branch): light undershoot 122.6 mV, light release 1.3115 V at mid code and
1.2391 V at the trimmed code, dips of 0.01 mV, release_overshoot 1.3026 V.

**The loadstep bench found no operating point at ff_hot, -40 and 125 C** from the trim's
27 C nodeset. Fix: each of its decks starts from its own supply ramp at its own code, load
and temperature.

**Stability over 50 to 200 pF.** The loop bench takes the load capacitance (an area-scaled
cap_cmim) and prints a gain margin where the phase first falls through -180 deg. At 0.1 mA
the pass device runs in weak inversion (about 1.8 mS), so with 200 pF its output pole falls
to the crossover and only the nulling zero helps; a stronger zero costs gain margin at
5 mA, where the loop gain stays near gm(pair)·Rz above the zero up to the folding and gate
poles. Worst figures: phase margin 40.2 deg (ff_hot, 0.1 mA, 200 pF, 125 C; every other case
at least 45.3 deg), gain margin 7.79 dB (ss_cold, 5 mA, 50 pF, -40 C). Attempts, each a
scratch run of the loop bench at the three corners:
1. Rz from 4.6 to 3.4 kOhm: gain margin at least 11.2 dB, but 38.3 deg at 200 pF and the
   light-load crossover down to 1.21 MHz.
2. The pass device from 1000 to 600 um wide: 9.0 dB and 39.4 deg, crossover 1.22 to
   2.51 MHz.
3. Both together: 12.6 dB, 37.4 deg, 1.20 MHz. (The weak pull-up's gate at VBNC with the
   rebuilt boost, kept, moved the 200 pF case from 39.0 to 40.2 deg.)
Both rows stand in `signoff/pending`. The two figures pull on the same product gm·Rz, so the
next step is a different compensation (a zero that follows the load, or a capacitance
multiplier), not a resize.

## Benches

**Operating points at a new trim code fell into a dead state.** With the clamps and keepers,
each trim bit is a latch. The trim bench solves every code in one run, moving from mid code
by alterparam and reset, and from the mid-code nodeset Newton started every latch on its old
side; the operating point fell back to a transient and landed at VREF 0.48 V (trim at tt,
code 0). An ideal VG source converged, a divider of a tenth the resistance did not. Fix: the
command benches' own nodeset writes each latch's two nodes as expressions of the bit's
parameter and the solved VG (`benches/common.py`), which ngspice evaluates again after the
reset; trim at tt then ran every code (LSB 6.3296 mV, largest step 6.41 mV).

**The reference's dead-state bench stopped catching its start-up fault.** The `.nodeset`
run reaches its operating point through ngspice's fallbacks, and with the new pull-ups it
landed live with the start-up devices grounded too. From rest (the operating point at
VIN = 0, then a 10 us ramp) the faulty reference stays dead and the real one starts at all
nine points. Fix: ref_dead.sp runs both, and its figure is the lower VREF of the two, so the
row is stricter than before.

**The committed nodesets grew past 500 kB.** nodeset.inc and nodeset_gainloop.inc held
every net of nine solutions (587 and 527 kB), and 432 of each solution's 1,317 nets were the
rhigh units' thermal nodes, which sit at 0 V with self-heating off. Fix: benches/nodeset.py
leaves them out (410 and 370 kB after `make nodeset`).

**The live VOUT window was too narrow for the trim's extreme codes.** The trim bench
checked every code against a VOUT window of 1.00 to 1.40 V, which code 63 of an untrimmed
part at the top of trim_reach (1.32 V + 0.2 V) leaves. Fix: 0.85 to 1.55 V, which holds every
code of every part that trim_reach allows and still excludes the dead states (VOUT near 0 V,
or G pulled low so that VOUT follows VIN above 2.4 V).

**About half of the mismatch samples failed to converge.** In the first tt run of trim and
tempco with 30 samples, 13 (trim) and 17 (tempco) samples stopped in ngspice's operating
point ('Transient op failed, timestep too small'), some even at mid code. With only one of
MOS or resistor mismatch on, sample 13 converged; with both, Newton, gmin stepping, source
stepping and the transient op all failed. Cause: the iteration started from five nodeset
values, far from the solution on the ~900 nets of the trim tap's unit strings. Fix: a
nodeset of every net of the typical solution (`benches/nodeset.py`); sample 13 then
converged in 1.3 s, and all 30 samples of trim and tempco ran.

**From the typical nodeset, the slow corner did not converge.** In the first whole run,
lineload, loadstep, loop and the start-up's trim at ss_cold failed in their operating points
(at 27 C; -40 and 125 C converged). A transient ramp from VIN = 0 reached the live state
there (VOUT 1.2237 V), so the circuit was live and only the iteration was lost. KLU instead
of the sparse solver converged the trim case but lost the typical one from the five-net
seed (NaN); a larger shunt conductance (rshunt 1e11, 1e10) converged but moved VOUT by 6 and
65 mV, so it was not kept; optran with a supply ramp failed. Fix: one nodeset a process, each
the last point of that corner's supply-ramp transient (`benches/nodeset_tt/ss/ff.inc`); the
command benches include their process's file, the decks `benches/nodeset.inc`, which picks
the block by the run's supply (ngspice `.if` on vdd: 2.7 V is ss_cold, 3.6 V ff_hot).

**Separate temperature points of tempco failed in a third of the samples.** With every
operating point started from the 27 C nodeset, 10 of 30 samples at tt failed at the far
temperatures. Fix: two DC sweeps of temperature from 27 C (up to 125 C, down to -40 C), each
point starting from the last; all 30 samples then ran.

**The live VREF window excluded the slow, cold reference.** VREF is 1.0025 V at ss, -40 C
(sample 2 of tempco at ss_cold), outside the first window of 0.80 to 1.00 V, which had been
set from the typical corner. Fix: 0.70 to 1.10 V, which holds the reference at every corner
and temperature and still excludes its zero-current state near 0 V; the refdead row (the
project's own) checks the same window.

**The ideal load sink pulled VOUT 24 V below ground.** In the operating point at VIN = 0
that a supply-ramp transient starts from, an ideal 0.1 mA sink drove VOUT to -22 to -24 V
(nothing can supply it), and the ramps then failed. Fix: `benches/sink.inc`, a sink with a
compliance (tanh(V/50 mV)), ideal to 1e-20 at 1.2 V.

**Supply-ramp transients stalled ('timestep too small', node vin).** iq and the 10 us
start-up ramp stopped at VIN of about 0.9 V (startup, -40 C) or after the ramp (iq, 27 C).
First changes, each tried alone: a 1 nF capacitor at the VIN pin (the input's decoupling,
behind the 1 Ohm source) made iq finish; the start-up ramp at -40 C needed in addition a
largest time step of 20 ns instead of 50 ns (ramp/500). A larger source resistance
(10 Ohm), gmin 1e-10 or 1e-15, trapezoidal integration and maxord 2 did not help. The
stalls came back in the next whole runs at other corners and samples (ff_hot at -40 C, a tt
sample, the 10 ms ramp), and which case passed moved with every small change: the step
control was marginal, not one circuit state. Fix: abstol 1e-10 A and vntol 10 uV (from
1e-12 A and 1 uV; the smallest bias currents of the design are 8 nA), and trtol 1 (from 7:
the truncation-error estimate holds the step smaller before a fast change instead of
rejecting it after) with itl4 100; on the three failing cases, trtol 1 with itl4 100 passed
all three, itl4 100 alone none, and the 10 us start-up at tt took no longer.

**Separate operating points of lineload failed at -40 C.** Of the nine `op` runs, two did
not converge at -40 C. Fix: one nested DC sweep, each point starting from the last, 105
points, voided if any is missing or outside its window. With the load inside and VIN
outside, the jump of the load back from 5 to 0.1 mA at each new VIN failed at ss_cold;
with VIN in 0.15 V steps inside and the load outside, the sweep ran (0.51 mV at ss, 27 C,
2.7 V).

**A failed measure printed a figure.** When the iq transient stopped early, its `meas`
lines failed, the window check read missing vectors as passing, and `iq_ua = -100` was
printed. Fix: each measured value is set to 0 before its `meas`, and 0 voids the run
(iq, loadstep).

**Operating points away from the nodeset's supply and temperature failed.** With the new
reference, Newton from the 27 C nodeset failed at −40 C, and from the 3.3 V nodeset at 2.7
and 3.6 V (tt, lineload's first point), in the schematic and the extracted netlists alike;
gmin and source stepping failed too, and ngspice's default 10 us transient fallback, started
from the failed iterate, ended on a dead regulator (VOUT 0 V) and then ran for over ten
minutes. A 400 us transient fallback from the same start stopped with 'timestep too small'.
Fix: the decks set `optran 1 0 0 20n 120u 10u`: where Newton misses, the operating point is
the end of a 120 us transient whose sources ramp from zero over 10 us, the same ramp that
the nodesets come from (tt, −40 C, 3.3 V: VREF 0.842 V, VOUT 1.196 V; tt, 27 C, 2.7 V:
0.811 V, 1.201 V; about 45 s each on the extracted netlists). The windows still void a dead
point.

**The 10 ms start-up ramp stalled as the reference started.** At tt, 27 C the slow ramp
stopped at VIN = 0.86 V ('timestep too small', node vin) with a largest step of 2 us. Fix:
0.5 us; the same ramp then passed that point.

**The nodesets named nets that the extracted netlists do not have.** Magic names an
unlabelled net by its position (net_150_4_152_73), so a nodeset of the schematic's nets
fails on an extracted block (ngspice stops on a .nodeset of an unknown net). Fix:
`make nodeset` now extracts the drawn blocks first (`make extract`) and solves the regulator
with their extracted netlists, so the nodesets name the nets that the benches simulate; a
layout change needs `make nodeset` again, and a stale nodeset stops the benches.

## Layout

**Capacitor arrays overlapped and shorted GND to VSREF.** Magic's getcell places a cap_cmim
array by its origin, not its corner. Fix: every placed instance is moved to its intended
corner (layout/gdr_gain.tcl).

**Capacitor plates did not connect.** The plates start 0.3 um (Metal5) and 1.1 um
(TopMetal1) above the cell's bounding box. Fix: the straps overlap the plates' real edges.

**Minimum metal area (M1.d, M2.d to M4.d).** Via pads, drain pads and short tracks were
below the area rule, and the generator's source and drain Metal1 on 0.3 um devices is
0.063 um². Fix: pads of 0.4 um, drain pads 0.76 um tall, tracks at least 1 um long, and the
narrow devices' Metal1 extended away from the gate contact.

**Thick-oxide width (TGO.f).** Where a narrow finger sits between wider ones, or a guard ring
stands apart from its devices, the ThickGateOx band fell to 0.84 um against 0.86 um. Fix:
the holes in ThickGateOx are filled in the GDS step, and the ring diffusion is widened
inwards (widening it both ways broke NW.e1 instead).

**MP1 split into halves moved VTOP.** Drawing the divider's MP1 (2u/7.5u) as two 1 um wide
halves shifted VTOP by −10 mV against the schematic (the narrow-width threshold). Fix: MP1
stays whole, between the two halves of MP2 (MP2a, MP1, MP2b), which share its centroid;
extracted VTOP is then within 2.3 mV of the schematic at tt.

**The reference's block bench fell back to a short transient at ss, −40 C.** The operating
point at 3.6 V did not converge from its nodeset and the default 10 us transient ended
before the start-up settled (VREF 0.831 V against 0.895 V), which read 70 mV/V of line
sensitivity. Fix: `optran 1 1 1 100n 400u 0` in benches/ref_block.sp; settled, it reads
0.11 mV/V there.

## Trim search

The comparator, the shifters and the logic were first built and run alone (the cmp, shift,
sar_logic and sar_flow benches), then the search ran on the whole regulator (sar bench).

**The comparator's first cut missed its offset and delay.** With the output mirror on VOUT
the worst offset of 30 samples was 1.40 mV at tt and the delay 4.0 us at tt, 5.8 us at
ss_cold. The kit's mismatch is per device, and under a PMOS diode on VOUT the NMOS mirror
had no headroom to be made long. A 600 um^2 pair gave 1.15 mV; a four times larger tail
gave 0.47 mV of sigma but 3.69 us at ss; NMOS at l=60u gave the same sigma and 6.4 us. Fix:
the output mirror on VIN with OUT clamped into the VOUT domain, a cascode holding xm5's drain
near xm6's (the systematic offset fell from 0.2 to 0.01 mV, and a 3.3 mV offset from xm5 in
triode went with it), and the 4:1 tail. Worst of 30 samples 0.66 to 0.73 mV, delay 1.85 to
3.30 us (cmp bench, every corner, 30 samples).

**The comparator's OUT recovered slowly from near GND**, with xm6 in triode: 3.38 us fall
delay at ss. Fix: a low clamp on OUT a threshold under xm6's gate, 2.55 us. A weak high clamp
(w=0.5u l=4u) held OUT at 0.6 V so that ff_hot never tripped; it went back to 2u/0.5u.

**The comparator chattered at its trip, and the search stopped there.** OUT moves as slowly
as the input, and the output inverter's gate-drain charge (in the regulator also its supply
current on VOUT, which is INP) kicked OUT back across its threshold. In the sar bench at tt
ngspice stopped with a timestep too small at 295.5 us, as VSENSE settled through VTRIM in
the last trial. A 3 fF positive-feedback capacitor stopped the chatter but made some ss_cold
and ff_hot samples stop the same way. Fix: a latched output stage on VOUT (an inverter with a
weak keeper), whose window on OUT (55 mV at ff_hot against a 9 to 14 mV kick) is below
0.1 mV at the input; the cmp bench now also settles INP to 0.2 mV either side of the trip and
counts CMP's edges (extra_edges 0 at every corner and sample). Its first keeper (0.5u/8u,
0.5u/16u) stopped the ss_cold step run with a timestep too small 1.4 us after EN rose; at
7u/14u every one of 93 runs went through.

**The shifters took 5.3 to 6.5 % off VG at a code change.** The cross pair at 0.5u/10u went
straight to VG and the keepers were 0.5u/2u: 0.94 pC and 0.63 pC at six falling bits (tt,
3.3 V). Fix: long PMOS limiters with their gates at GND under a short cross pair (0.25 pC),
keepers at 0.5u/8u and faster pin inverters: 2.5 to 3.7 % (shift bench, every corner at 2.7
and 3.6 V). With gdr_gain's trim switches loaded, VG dips 16 to 19 % when five or six bits
change at once (scratch copy of the shift bench); the reservoir gives it back with a time
constant of about 11 us, inside a trial.

**The shifters alone stopped with a timestep too small at node vg** in the ramp or at an
input edge at most corners, at the header's reltol of 1e-4; larger and smaller steps, trap,
rshunt and extra capacitance did not cure it. Fix: the shift deck runs at reltol 1e-5 and
abstol 1 pA, and every source ramps from 0 (the operating point had failed gmin and source
stepping).

**The whole regulator with the test pins stopped in its supply ramp.** The iq bench at tt
stopped at 23.8 us with a timestep too small, "trouble with node tm", and the nodeset's ramp
at ff, 125 C, tt, -40 C and tt, 125 C the same way. ngspice names the first node in its list
that has not converged, and the top-level pins come first, so TM was where it was seen, not
the cause: with TM tied hard to GND the same stop named VTRIM. Every net saved up to the stop
showed the event. The shifters sit undecided while VOUT is below a threshold (their B side is
driven from VOUT), and as VOUT passed about 0.69 V the five of the low code bits flipped at
once, with the kit's tie cells of the logic's idle view snapping to their rails at the same
moment. Tried in scratch decks of the nodeset's ramp: abstol at 1 pA (it had been 0.1 nA),
1 pF of pad capacitance on TM, 55 fF on the clamped pin nodes, and standard-cell buffers for
the tie cells; each cured some cases but not all. Fix: 15 fF from each shifter's cp node to
GND, so that cp lags VG as it rises and every shifter powers up as for a low bit, which is
the logic's mid code but for bit 5; then no bank of them flips together. It ran through at
tt, -40 and 125 C and ff, 125 C, and the project keeps with it abstol at 1 pA, the 55 fF on
the clamped pin nodes and the buffers of the idle view (`benches/sar_idle.inc`), which
model the cleared flops behind the logic's output buffers better than tie cells.

**One comparator sample stopped in the bench's settling run.** In the CI run at commit
8bdfd18, ss_cold sample 16 of the cmp bench stopped with a timestep too small at 322 us, as
CMP flipped while INP settled to 0.2 mV past the trip, so the three comparator rows had no
figure there. Fix: that run takes 0.1 us steps at most (it took 0.5 us); sample 16 then gives
0.235 mV, and the 30 ss_cold samples meet every comparator row.

**The sar bench's second search never ran.** In the CI run at commit 8bdfd18 the second
START rose 8 us after RSTN's release; the logic leaves reset two clocks (10 us) after RSTN,
and its START synchroniser leaves reset high, so that START was taken as already high and
started nothing. TM then fell with the code at 100000, and the mid-search case passed
without being exercised; the timing diagram showed it. Fix: the second START comes 18 us
after the release, the bench prints the code just before TM falls and counts 100000 there
as a miss of search_mid_code, and the datasheet's sequence asks for START three clocks
after RSTN.

**The comparator fault gave no figure.** In the CI run at commit c48a882 the planted fault
cmp_inputs_swapped made all 90 comparator runs stop with an ngspice error: with the inputs
swapped CMP never rose on the rising ramp, the trip measurements failed, and the settling
waveform built from them was undefined. The fault was not caught. Fix: the bench measures the
trips only when CMP follows INP - INN through the ramps; otherwise it prints offset_mv as 10,
the ramps' reach, a lower bound (`signoff sim` of the patched copy at tt: offset_mv = 10).

**The comparator's offset meets its row by luck (open).** Adding xm5k (Device stress)
reshuffled the fixed-seed draws, and the worst of 90 samples went from 0.727 to 1.0155 mV;
the spread is 0.35 to 0.39 mV rms, so 1 mV is about 2.9 sigma and a run of 90 samples misses
about one time in three. The shares, from the nominal bench with a source in series with one
gate and the kit's mismatch parameters, and checked against the drawn delvto of 30 tt
samples (correlation 0.97): pair 0.20 mV, NMOS mirrors 0.19 mV, PMOS mirror 0.10 mV. Tried:
twice the tail with the mirrors at 14u put xm5 in triode at ff_hot (-2.5 mV); mirrors at 28u
gave 3.37 us at ss_cold; xm5c at 8u left -0.26 mV at ff_hot; a 2000 um^2 pair gave 0.25 to
0.27 mV rms; xm7 and xm8 at 16u/48u gave 4.54 us at ss_cold. Attempt 1: the tail at 8 times
the reference, a 3000 um^2 pair, mirrors at 21u/40u, xm5c at 24u, xm7 and xm8 at 8u/24u:
worst of 30 samples 0.556, 0.567 and 0.601 mV (rms 0.221, 0.217, 0.240 mV), delay 2.07, 2.85
and 1.66 us at tt, ss_cold and ff_hot, and in the clean-clone CI run at commit 7c34052 every
comparator and search row held with it, and the stress bench's worst fell to 3.6026 V. In
that run, though, the command benches' first operating point (trim_a, from the nodeset of
their own 120 us ramp) failed Newton, gmin and source stepping and its fallback ended with
VOUT at 0 V, in every tempco run and in 6 of 9 loadstep and startup runs, the trim bench
did not finish in 30 minutes, and one loop point failed; those rows had no figure. The
run also had the settled nodesets of the next note; its tempco logs show trim_a starting
from the nodeset of its own ramp (not the stored one), which held the resized comparator's
floating nets. The comparator of commit c48a882 is back, and the resize waits on the nodesets.

**lineload gave no figure at tt and ss_cold, 125 C (open).** In the CI run at commit
8bdfd18 the deck's nested DC sweeps fell onto a dead output at 125 C; Newton had failed
there from the first point on, and each point came from ngspice's transient fallback, one of
which ended with VOUT at 0 V. Bisected in scratch copies of the run at tt, 125 C: with the
shifters replaced by resistors Newton converged, and so it did with the shifters in place
once the nodeset left out the selectors' NMOS stack nodes (nc, nt), which with both devices
off sit a few thermal voltages above GND, set by leakage. abstol, reltol, vntol, gmin, KLU
and 2000 iterations did not help. Leaving nets out only moved the failure: without the
stack nodes, the comparator's nets (floating while it is off) did the same at ff_hot, 27 C
or at tt, -40 C, depending on which of them kept a nodeset. The nodeset comes from the last
point of a 120 us supply ramp, where such nets are still far from their DC level (in a 5 ms
run from that point some still moved by 0.2 V). Attempt 1: `make nodeset` ran the ramp and
then 20 ms more at 0.5 us steps, and the deck walked one path through the grid (VIN and the
load on one swept source, 75 mV or 0.175 mA a step) instead of the nested sweeps. lineload
then converged at every point at all nine corners and temperatures (0.44 to 1.85 mV, also
in the clean-clone CI run at commit 7c34052), but that run lost the command benches' rows and
one loop point (previous note), with the resized comparator in it as well; the causes were
not separated in the time left. Not kept: the nodesets and the deck are those of commit
c48a882 again, and the row stands in `signoff/pending`. A second run from
initial conditions instead of the long one stopped at its first point at most corners.

**The logic counted two clock edges for each real one in d_cosim.** The adc_bridge's band
between in_low and in_high gives X, and Verilog takes 0 to X and X to 1 as two rising edges;
DONE rose at 130 us instead of 247 us. Fix: one threshold at 0.6 V, with the standard-cell
buffers either side giving the domain's levels.

**The flow inserted 65 hold buffers** (1185 um^2) for a hold slack of 0.05 ns: the SDC's
0.5 ns clock uncertainty applied to hold too. Fix: 0.5 ns for setup, 0.05 ns for hold; no
hold buffers. The router also needed 27 iterations for one violation until the tracks were
put on the cells' pitch, after which it was clean in 4 (`signoff help closing`); the two
changes were made together and are not measured apart.

**The search on transistors took too long at a 1 MHz clock.** Each clock edge through the
standard-cell buffers cut the time step to picoseconds, 113 time points a microsecond: the
first run took 17 minutes of one core to reach 295 us of a planned 810 us. Fix: the tester's
clock is 200 kHz with 10 clocks a trial (50 us a trial, 40 us of it seen by the comparator
after its synchroniser), and the sequence is one whole search, RSTN after DONE and TM toggled
mid-search, 610 us in all: 6.6 minutes at tt (sar bench run while designing, after the comparator's latch was merged), and 7.2 minutes at most of the three corners in the CI run at commit 8bdfd18.

## Crossings

`make crossings` runs each block's shortest bench and the regulator's benches, with
`--samples 0`, at the corners of `benches/crossings/corners.toml`: ss_bcs (slow MOS, fast
resistors and capacitors, 2.7 V, −40 C), ff_wcs (fast MOS, slow passives, 3.6 V, 125 C) and
ff_hot_2v7 (fast MOS and passives, 125 C, 2.7 V); slow and cold is the locked ss_cold. The
rows that fix 27 C and 3.3 V (trim, tempco) run there, the others at −40, 27 and 125 C at
the corner's supply. Runs of 2026-12-25, extracted core: ss_bcs at commit 5fa61e8 (one pass
of `make crossings`), ff_wcs and ff_hot_2v7 at commit 49c13ca (the same benches by hand, the
blocks' benches at ff_wcs already in the first pass), so ss_bcs predates the 2 uA IBE
subtraction and the lineload and refdead fixes.

| bench | ss_bcs | ff_wcs | ff_hot_2v7 |
|---|---|---|---|
| ref_block (line, mV/V) | 0.11 to 0.69 | 0.29 to 0.31 | 0.29 to 0.31 |
| ref_dead (VREF, V) | 0.803 to 0.895 | 0.699 to 0.789 | 0.699 to 0.789 |
| gain_block (VSREF, V) | 1.102 | 1.357 | 1.357 |
| trim: error, largest step, span up, VTOP | 2.8 mV, 6.77 mV, 207.2 mV, 2.007 V | 1.62 mV, 6.03 mV, 185.4 mV, 1.786 V | 1.25 mV, 6.03 mV, 184.7 mV, 1.786 V |
| tempco (window) | 4.48 mV | 3.23 mV | 3.15 mV |
| startup: reach, peak, reference | 40.9 us, 1.1974 V, 31.9 us | 38.0 us, 1.2022 V, 26.0 us | 35.2 us, 1.2024 V, 29.1 us |
| loop: phase margin, unity gain | 58.0 deg, 1.35 to 1.76 MHz | 63.0 deg, 1.32 to 2.07 MHz | 53.5 deg, 1.66 to 2.30 MHz |
| gainloop (phase margin) | 62.0 deg | 56.2 deg | 60.1 deg (27 and 125 C); −40 C not measured |
| loadstep: undershoot, release peak | 68.1 mV, 1.3153 V | 60.9 mV, 1.1713 V | 53.6 mV, 1.1669 V |
| lineload | 1.30 mV (second pass, after the supply fix) | 1.11 mV | 1.13 mV (27 and 125 C); −40 C not measured |
| iq | 26.8 uA | 46.8 uA | 51.4 uA |
| refdead (VREF) | 0.8946 V | 0.6995 V (second pass, 5 ns fallback steps) | 0.6992 V |

Every row the crossings reach is met but vtop_spread and loop_unity_gain, which stand in
signoff/pending. Four cases did not run in the first pass, each for want of an operating
point, not a circuit that misbehaved: lineload at ss_bcs (its supply source was written as
3.3 V, so at a 2.7 V corner its sweeps started 0.6 V from the nodeset; fixed, and the second
pass, `signoff sim benches/crossings/geodrop.toml lineload --corner ss_bcs --samples 0` at
commit 05c6dda, read 0.45, 1.30 and 1.14 mV at −40, 27 and 125 C), refdead at ff_wcs (Newton
and the fallback transient of 50 us in 10 ns steps both failed from the dead nodeset with
the slow passives; with 100 us in 5 ns steps, now in refdead.sp, the second pass read VREF
0.6995 V and VOUT 1.128 V at 200 us, `signoff sim benches/crossings/geodrop.toml refdead
--corner ff_wcs --samples 0`), and gainloop and lineload at ff_hot_2v7, −40 C (the decks
pick their nodeset by supply, and 2.7 V is the ss corner's). The two at ff_hot_2v7, −40 C
still did not run in a second pass at commit 7645178, which read 60.4 deg for gainloop at
125 C and 1.13 and 0.70 mV for lineload at 27 and 125 C; they are listed in
signoff/pending. The quiescent current,
a row at tt only, reaches 51.4 uA at ff_hot_2v7. The slow-MOS, fast-passive crossing is
where the largest trim step (6.77 mV) and the release peak (1.3153 V, 4.7 mV from the limit)
have least margin.

**Fast MOS at 2.7 V and -40 C now runs.** The decks pick their nodeset by supply, and at
2.7 V that was the slow corner's solution, from which neither Newton nor the fallback
transient found the fast corner's point. `benches/nodeset.py` now adds a supply-ramp
solution at fast MOS, fast passives, 2.7 V and -40 C, and the nodeset picks it by the kit's
oxide factor (sg13g2_hv_nmos_toxo, 0.96 at ff and 1.04 at ss). With it, at commit 4f37afc
(the circuit of the last whole run), `signoff sim benches/crossings/geodrop.toml gainloop
--corner ff_hot_2v7 --samples 0 --at temp=-40` read 60.3 deg and the same for lineload
0.70 mV.

**The device-stress repairs' crossings.** The changed blocks' own short benches were run
once more at ss_bcs, ff_wcs and ff_hot_2v7, with `--samples 0`:

| bench | ss_bcs | ff_wcs | ff_hot_2v7 |
|---|---|---|---|
| ref_block (line, mV/V, worst) | 0.737 | 0.759 | 0.759 |
| ref_dead (VREF, V) | 0.802 to 0.895 | 0.698 to 0.789 | 0.698 to 0.789 |
| gain_block (VSREF, V) | 1.1023 | 1.3571 | 1.3573 |

The reference's runs are at the wt-ref branch's commit d7c3377 and the gain stage's before
its last capacitor (which moves no DC point); every row is met there.

**The trim search's crossings.** The comparator's and the shifters' short benches at the
three crossings (`signoff sim benches/crossings/geodrop.toml cmp shift --corner C --samples 0`,
on the circuit of this section's commit); every row of both is met:

| figure | ss_bcs | ff_wcs | ff_hot_2v7 |
|---|---|---|---|
| cmp offset_mv (nominal) | 0.035 | 0.046 | 0.019 |
| cmp hyst_mv | 0.239 | 0.144 | 0.127 |
| cmp delay_us | 2.445 | 2.466 | 2.305 |
| cmp extra_edges | 0 | 0 | 0 |
| shift level_pct, 2.7 and 3.6 V | 0.00022, 0.00017 | 0.00068, 0.00048 | 0.00068, 0.00048 |
| shift vg_dip_pct, 2.7 and 3.6 V | 2.54, 3.36 | 2.99, 3.68 | 2.99, 3.68 |

## Model

The model (`doc/model.md`) is built at each corner from the blocks' own runs and compared
with the transistors' trimmed output at the 25 temperatures of the tempco sweep. Its first
comparisons, `signoff sim signoff/geodrop.toml model --corner C --samples 0` with the
extracted core, at commit 05c6dda for tt and b89c10b for ss_cold and ff_hot:

| corner | code (transistors, model) | match | model window | rhigh-divider window | noise |
|---|---|---|---|---|---|
| tt | 32, 32 | 0.015 mV | 3.63 mV | 133.8 mV | 109.6 uV |
| ss_cold | 22, 22 | 0.50 mV | 4.05 mV | 127.2 mV | 104.0 uV |
| ff_hot | 44, 44 | 0.43 mV | 3.32 mV | 142.0 mV | 116.0 uV |

The noise bench of the whole regulator read 114.0 uV at tt (`make datasheet-plots` at
commit 7e3abe4), against the model's 109.6 uV.

**The first comparison missed by 1.63 mV at tt.** The model fell 1.8 mV less than the
transistors from 27 to 125 C. VREF and VTOP of the block runs agreed with the regulator's
to 2 uV, but the tap's ratio drifted by −592 to +1425 ppm from −40 to 125 C. The gain
stage's temperature sweeps had run at code 0, since the trim pins' sources started at
0 V, and code 0 puts the most switch resistance in the tap. Fix: the pins start at mid
code, and the tap's drift is that of code 32 (0.015 mV).

**The tap at every code took three minutes.** Sixty-four operating points from the
nodeset took 2.6 s each. Fix: sixteen DC sweeps of T1 and T0, each continuing from the last
point (55 s).

**The noise spectrum was not found after the DC sweeps.** `setplot noise1` failed, because
ngspice numbers its plots across analyses and the spectrum was noise2. Fix: `setplot
previous` right after the noise run.

**The model took input it could not use.** Its tests found nine kinds: a trim code of −1
read code 63's ratio, a band end between two noise points was dropped, repeated sweep steps
left a fit undetermined with only a warning, and strings, None or NaN reached numpy
unchecked. Fix: every input is checked and refused with a ValueError that names it.

**Ten block samples under-predicted the mismatch tail.** With 10 samples of each block and
1,000 model parts the largest window was 5.7 mV at tt, while the whole regulator's worst of
30 samples in the last whole run was 7.19 mV. With 40 samples and 10,000 parts (`make
yield` at commit 33319d0, tt) the window reads 4.03 mV mean, 0.77 mV sd, 8.2 mV at the
99.9th percentile and 9.84 mV at most, and every part meets 30 mV and 8 mV. At ss_cold and
ff_hot (the same run at commit 7645178) it reads 5.73 and 3.65 mV mean, 1.23 and 0.61 mV sd,
11.8 and 6.8 mV at the 99.9th percentile and 14.3 and 8.2 mV at most, again with every part
within both limits; the largest trimmed error of any part is 3.68 mV (ss_cold). The block
samples still leave out the shared bias currents' mismatch (doc/model.md).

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

**The MSB step of the trim was 8% larger than the others.** At ff_hot the 31->32 step was
7.03 mV against the 7 mV limit (others 6.41 to 6.57 mV; 6.93 mV at tt, 7.00 mV at ss_cold;
trim bench, first whole run). Cause: the switches' on-resistance, 2% of the segment each
shorts, is not exactly proportional to the segment along the string (gate drive and body
effect differ from the top of the string to its foot), and at 31->32 every switch changes.
Fix (attempt 1): every switch three times wider (m=3, on-resistance 0.67% of its segment),
eps = 0.0067 in model/trim.py.

## Benches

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

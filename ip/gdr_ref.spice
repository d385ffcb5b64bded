* gdr_ref - threshold-referenced MOS voltage reference with static start-up
* Geodrop capless 1.20 V regulator, IHP SG13G2, sg13_hv devices only
* VIN 2.7-3.6 V, -40..125 C
*
* Pins: VIN supply, GND ground, VREF reference output (high impedance, drives a
*       MOS gate only), IREF core-current copy, SINKS about 1.0 uA into GND
*       (pin sits at about VIN-1 V, the gate-drain of the PMOS diode in gdr_bias).
*
* Principle (PMOS Vth/R self-biased source):
*   R1 (VIN..S) carries the core current I and sets VSG(MR) = I*R1.  MR works at
*   the current density set by its size; the loop (MR -> X -> source follower M2
*   -> R1) forces I = VSG(MR)/R1, i.e. VSG(MR) = |Vtp| + Vov(density).
*   MP3 is a 1:1 copy of MR (same gate S, cascode MP3c matched to the diode MRc,
*   so both see the same VSD) and drives Rx to GND:
*       VREF = (Rx/R1) * VSG(MR)      (form a + b*|Vtp| with a = (Rx/R1)*Vov)
*   Rx and R1 are the same rhigh unit, so the resistor TC cancels in Rx/R1 and
*   the TC of VREF is the TC of VSG(MR) at its current density.
*
* TC KNOB: wr = width of the MR unit (w of xmr, xmrc, xmp3, xmp3c; all four the
*   same so the VREF copy stays 1:1), m=3, l=10u.  Wider = lower current density
*   = further from the PMOS zero-TC point = more negative TC.
*   Simulated while the block was designed (its own scratch bench, not committed; tt, 3.3 V,
*   -40..125 C end-point slope, last Rx segment 110u):
*       wr=1.5u: -0.31 mV/K (VREF 0.947)   wr=2.0u: -0.51 mV/K (VREF 0.900)
*       wr=2.5u: -0.64 mV/K (VREF 0.868)   wr=3.0u: -0.73 mV/K (VREF 0.844)
*   i.e. about -0.33 mV/K per +1 um of wr around 2u; range -0.35..-0.65 mV/K is
*   wr = 1.6u..2.5u.  After changing wr re-set the value with Rx (VALUE KNOB:
*   VREF scales with the total length of Rx; 1 unit of 100u = 1/12 = 75 mV,
*   the last segment xrx_12 is the fine trim; the TC in mV/K scales with VREF).
*
* Supply rejection: NMOS mirrors cascoded (gate VB, always-on bias), PMOS copy
*   cascoded with matched VSD (MRc/MP3c).  Start-up: SU is pulled up by a weak
*   always-on long PMOS and pulled down by a cascoded core copy (MN5); while the
*   core is below ~10 % of its current, MS pulls X low and forces current.
*
.subckt gdr_ref VIN GND VREF IREF

* ---- R1: 12 x rhigh 1u x 100u in series (~148 kohm each, ~1.78 Mohm) ----
* sets I = VSG(MR)/R1 ~ 0.5 uA at 27 C; same unit as Rx so the TC cancels
xr1_1  VIN   r1_1  GND rhigh w=1u l=100u b=0 m=1
xr1_2  r1_1  r1_2  GND rhigh w=1u l=100u b=0 m=1
xr1_3  r1_2  r1_3  GND rhigh w=1u l=100u b=0 m=1
xr1_4  r1_3  r1_4  GND rhigh w=1u l=100u b=0 m=1
xr1_5  r1_4  r1_5  GND rhigh w=1u l=100u b=0 m=1
xr1_6  r1_5  r1_6  GND rhigh w=1u l=100u b=0 m=1
xr1_7  r1_6  r1_7  GND rhigh w=1u l=100u b=0 m=1
xr1_8  r1_7  r1_8  GND rhigh w=1u l=100u b=0 m=1
xr1_9  r1_8  r1_9  GND rhigh w=1u l=100u b=0 m=1
xr1_10 r1_9  r1_10 GND rhigh w=1u l=100u b=0 m=1
xr1_11 r1_10 r1_11 GND rhigh w=1u l=100u b=0 m=1
xr1_12 r1_11 S     GND rhigh w=1u l=100u b=0 m=1

* ---- PMOS core ----
* MR: the Vth device; 3 x 2.14u/10u at 0.5 uA -> VSG ~0.89 V, TC ~-0.56 mV/K (TC KNOB wr):
*     wr = 2.14u centres the output's temperature window at tt only (tempco bench, whole run
*     at commit 329daf1: 3.65 mV at tt, 37.9 mV at ff_hot, 23.9 mV at ss_cold)
xmr   Y  S  VIN VIN sg13_hv_pmos w=2.14u l=10u ng=1 m=3
* MRc: diode in the MR branch, same size as MP3c so MR and MP3 see equal VSD
xmrc  X  X  Y   Y   sg13_hv_pmos w=2.14u l=10u ng=1 m=3
* M2: source follower closing the loop into R1; 6 x 2u/10u (low VSG, own well
*     tied to S: no body effect) to keep X high enough for the NMOS cascode at 2.7 V
xm2   N1 X  S   S   sg13_hv_pmos w=2u l=10u ng=1 m=6
* MP3/MP3c: 1:1 copy of MR into Rx (same unit and m as MR/MRc), cascode gate X
xmp3  Y3   S  VIN VIN sg13_hv_pmos w=2.14u l=10u ng=1 m=3
xmp3c VREF X  Y3  Y3  sg13_hv_pmos w=2.14u l=10u ng=1 m=3

* ---- NMOS mirror (cascoded, lower devices matched in VDS) ----
* lower devices 12u/10u: W/L 1.2 keeps them in weak/moderate inversion so they stay
* saturated with VDS ~0.2-0.3 V at hot; upper cascodes 10u/2u: low VGS, short = compact
xmn1b N1  VB N1M GND sg13_hv_nmos w=10u l=2u  ng=1 m=1
xmn1a N1M N1 GND GND sg13_hv_nmos w=12u l=10u ng=1 m=1
* MN2: 1:1 sink of the core current at X (load of MR)
xmn2a X2M N1 GND GND sg13_hv_nmos w=12u l=10u ng=1 m=1
xmn2b X   VB X2M GND sg13_hv_nmos w=10u l=2u  ng=1 m=1
* MN4: IREF output, 2:1 of the core current -> 1.0 uA at 27 C
xmn4a I4M  N1 GND GND sg13_hv_nmos w=12u l=10u ng=1 m=2
xmn4b IREF VB I4M GND sg13_hv_nmos w=10u l=2u  ng=1 m=2

* ---- Rx: 11 x 1u/100u + 1 x 1u/124u (fine trim) -> VREF = 0.90 V at tt 27 C ----
xrx_1  VREF rx_1  GND rhigh w=1u l=100u b=0 m=1
xrx_2  rx_1 rx_2  GND rhigh w=1u l=100u b=0 m=1
xrx_3  rx_2 rx_3  GND rhigh w=1u l=100u b=0 m=1
xrx_4  rx_3 rx_4  GND rhigh w=1u l=100u b=0 m=1
xrx_5  rx_4 rx_5  GND rhigh w=1u l=100u b=0 m=1
xrx_6  rx_5 rx_6  GND rhigh w=1u l=100u b=0 m=1
xrx_7  rx_6 rx_7  GND rhigh w=1u l=100u b=0 m=1
xrx_8  rx_7 rx_8  GND rhigh w=1u l=100u b=0 m=1
xrx_9  rx_8 rx_9  GND rhigh w=1u l=100u b=0 m=1
xrx_10 rx_9 rx_10 GND rhigh w=1u l=100u b=0 m=1
xrx_11 rx_10 rx_11 GND rhigh w=1u l=100u b=0 m=1
xrx_12 rx_11 GND  GND rhigh w=1u l=124u b=0 m=1
* VREF filter: ~0.6 pF with Rx (1.8 Mohm) -> ~150 kHz pole, shunts supply coupling
xcref VREF GND cap_cmim w=20u l=20u

* ---- cascode bias VB (always on, independent of the core state) ----
* one 0.3u/400u PMOS, gate GND: ~70 nA weak pull-up (full VIN on gate ok: pull-up). One long
* gate, not a stack of 4 x 100u: a stack's inner nodes float once a device turns off, and in
* the start-up transient they were driven to -5 V and stalled the simulation (design-notes.md)
xmpb1 VB   GND VIN  VIN sg13_hv_pmos w=0.3u l=400u ng=1 m=1
* MNB: long narrow diode, 0.5u/30u -> VB ~0.93 V, i.e. ~0.28 V VDS for the lower mirror devices
xmnb  VB VB GND GND sg13_hv_nmos w=0.5u l=30u ng=1 m=1

* ---- static start-up ----
* SU pull-up: one 0.3u/600u PMOS, gate GND: ~50 nA (= ~10 % of the core current); one long
* gate for the same reason as xmpb1
xmpu1 SU   GND VIN  VIN sg13_hv_pmos w=0.3u l=600u ng=1 m=1
* MN5: 1:1 cascoded core copy; overpowers the pull-up once I > ~10 %, then SU ~ 0
xmn5a SUM N1 GND GND sg13_hv_nmos w=12u l=10u ng=1 m=1
xmn5b SU  VB SUM GND sg13_hv_nmos w=10u l=2u  ng=1 m=1
* MS: start-up device, pulls X low -> M2 conducts -> current in R1; 0.3u/40u: about 3 uA at
*     full gate drive, a few times the core current, so the kick cannot drive VREF far past
*     its value before MN5 pulls SU down (1u/10u sent VREF to 3 V and VOUT to 1.41 V in the
*     start-up bench); leakage at VGS ~ 0 is pA (<< 1 % of 0.5 uA)
xms   X SU GND GND sg13_hv_nmos w=0.3u l=40u ng=1 m=1

.ends gdr_ref

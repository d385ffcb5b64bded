* gdr_ea - Geodrop error amplifier: NMOS-input folded cascode (IHP SG13G2, sg13_hv only)
* Pins: VIN  supply 2.7-3.6 V          GND  ground / substrate
*       INP  VSENSE (regulator output, sensed at the load)   INN  VSREF (1.20 V reference)
*       IBE  bias input: 4.0 uA sourced into this pin from the bias block's PMOS mirror
*       RDY  VIN/GND level: low = G held at VIN (pass off), high = regulate
*       G    pass gate (output)          CX   compensation node
* Polarity: G rises when INP rises (the pass PMOS inverts, so the loop is negative feedback).
* Compensation: DIRECT MILLER. CX is the output node G (through a 0.2 kOhm rhigh link, no ideal short);
*   the Miller capacitor and its nulling resistor are in gdr_pass (VOUT -> CX). Cascode (Ahuja)
*   compensation was tried and rejected: with 100 pF load and a few-uA cascode the inner loop
*   VOUT -> Cc -> cascode -> G -> pass rings near 6 MHz (gain peaking above 0 dB).
* Current: 4 (IBE diode) + 2 x 8 (folding sources, carry the 8 uA tail) + 3 x 0.5 (bias legs)
*   = 23.5 uA at tt, 3.3 V, 27 C (budget 24 uA). Slew current into G is 8 uA either way.
.subckt gdr_ea VIN GND INP INN IBE RDY G CX
* ---- bias: every current is derived from the 4 uA into IBE ----
* IBE diode, 4 uA, W/L = 20 (moderate inversion): low VGS so the wide tail copy has a small Vdsat; L=2u for matching
xmb0 IBE IBE GND GND sg13_hv_nmos w=40u l=2u ng=4 m=1
* Tail, 2 x diode = 8 uA. Wide (W/L = 40, Vdsat ~0.1 V): its drain sits at only 0.31 V at ss, -40 C, 2.7 V
xmt  TAIL IBE GND GND sg13_hv_nmos w=80u l=2u ng=8 m=1
* NMOS-to-PMOS re-mirror: 1/8 of the diode = 0.5 uA into the PMOS diode that sets VBP
xmb1 VBP IBE GND GND sg13_hv_nmos w=5u l=2u ng=1 m=1
* PMOS diode, 1/16 of the folding sources -> 8 uA in each of xm3/xm4
xmb2 VBP VBP VIN VIN sg13_hv_pmos w=10u l=1u ng=1 m=1
* PMOS cascode bias (VBPC): 0.5 uA sink from the diode
xmb3 VBPC IBE GND GND sg13_hv_nmos w=5u l=2u ng=1 m=1
* PMOS diode at the same current density as the cascodes xm5/xm6 (160u/2u at 4 uA)
xmb4 VBPC VBPC PS4 VIN sg13_hv_pmos w=20u l=2u ng=2 m=1
* Triode PMOS, 1/20 of xmb4's W/L: drops 0.16-0.22 V (tracks 4-6 kT/q), the VSD given to the folding
*   sources; keeps them saturated but leaves G room up to VIN - 0.41 V (light load, ff, 125 C)
xmb5 PS4 VBPC VIN VIN sg13_hv_pmos w=1u l=2u ng=1 m=1
* NMOS cascode bias (VBNC): 0.5 uA from the VBP mirror
xmb6 VBNC VBP VIN VIN sg13_hv_pmos w=10u l=1u ng=1 m=1
* NMOS diode at the same current density as the cascodes xm9/xm10 (12u/1u at 4 uA)
xmb7 VBNC VBNC NS7 GND sg13_hv_nmos w=1.5u l=1u ng=1 m=1
* Triode NMOS, long: sets ~0.3 V on the mirror devices xm7/xm8 (their Vdsat is ~0.2 V)
xmb8 NS7 VBNC GND GND sg13_hv_nmos w=0.5u l=8u ng=1 m=1
* ---- input pair, 4 uA each at 1.2 V common mode ----
* W/L = 4 (moderate inversion): gm ~40 uS so gm/Cc ~1.6 MHz with a 4 pF Cc that keeps G slew > 1 V/us;
*   VGS still leaves 0.31 V on the tail at ss, -40 C, 2.7 V. INP side feeds the mirror diode side.
xm1 FP INP TAIL GND sg13_hv_nmos w=4u l=1u ng=1 m=1
* INN side feeds the output side (INP up -> less current in xm2 -> more into G -> G up)
xm2 FN INN TAIL GND sg13_hv_nmos w=4u l=1u ng=1 m=1
* ---- folding PMOS sources, 8 uA each (4 uA to the input device, 4 uA to the cascode branch) ----
* W/L = 160 (IC ~1): saturated at the 0.16-0.22 V VSD set by xmb5; L=1u keeps the area moderate
xm3 FP VBP VIN VIN sg13_hv_pmos w=160u l=1u ng=16 m=1
xm4 FN VBP VIN VIN sg13_hv_pmos w=160u l=1u ng=16 m=1
* ---- PMOS cascodes, 4 uA ----
* W/L = 80 for a small Vdsat at the top of the G swing; L=2u for gain there (EA gain 53 dB at
*   ff, 125 C, 3.6 V, 0.1 mA where G = VIN - 0.41 V)
xm5 DP VBPC FP VIN sg13_hv_pmos w=160u l=2u ng=16 m=1
xm6 G VBPC FN VIN sg13_hv_pmos w=160u l=2u ng=16 m=1
* ---- NMOS low-voltage cascode mirror, 4 uA ----
* Cascodes W/L = 12: G can go down to ~0.6 V (needs 1.3 V at 5 mA, 2.7 V, ss, -40 C)
xm9  DP VBNC NBP GND sg13_hv_nmos w=12u l=1u ng=1 m=1
xm10 G  VBNC NBN GND sg13_hv_nmos w=12u l=1u ng=1 m=1
* Mirror devices, L=4u for output resistance and matching; gate on the diode-side cascode drain DP
xm7 NBP DP GND GND sg13_hv_nmos w=12u l=4u ng=1 m=1
xm8 NBN DP GND GND sg13_hv_nmos w=12u l=4u ng=1 m=1
* ---- start-up hold and weak pull-up ----
* RDY hold switch: RDY low -> G within 20 mV of VIN against the EA's full 8 uA sink (sees full VIN on its gate)
xms G RDY VIN VIN sg13_hv_pmos w=4u l=0.5u ng=1 m=1
* Weak always-on pull-up: one 0.3u/1200u grounded-gate PMOS = 4000 squares, ~50 MOhm near VIN,
*   8-25 nA: pulls G to VIN with no bias, high enough not to load the EA output (gain > 53 dB).
*   One long gate, not a stack of 8 x 150u: a stack's inner nodes float once a device turns
*   off, and in the start-up transient one was driven to -10 V and stalled the simulation.
xmu1 G GND VIN VIN sg13_hv_pmos w=0.3u l=1200u ng=1 m=1
* ---- compensation node ----
* Direct Miller: CX = G through a 0.2 kOhm rhigh link (4u x 0.5u); in series with Rz of gdr_pass
xrl G CX GND rhigh w=4u l=0.5u b=0 m=1
.ends gdr_ea

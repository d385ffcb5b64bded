.subckt gdr_cmp VIN GND VOUT INP INN EN CMP

* BIAS
* Iref = (VIN - VSG)/R from the rhigh string; the EN switch sits under an NMOS cascode with its
* gate at VOUT, so that with EN low the string floats to VIN and no gate holds it against GND.
xmpb pb pb VIN VIN sg13_hv_pmos w=4u l=4u          ; reference diode
xr1 pb r1 GND rhigh w=0.5u l=100u b=0 m=1          ; 10 units of 0.3 MOhm: about 0.8 uA at 3.3 V
xr2 r1 r2 GND rhigh w=0.5u l=100u b=0 m=1
xr3 r2 r3 GND rhigh w=0.5u l=100u b=0 m=1
xr4 r3 r4 GND rhigh w=0.5u l=100u b=0 m=1
xr5 r4 r5 GND rhigh w=0.5u l=100u b=0 m=1
xr6 r5 r6 GND rhigh w=0.5u l=100u b=0 m=1
xr7 r6 r7 GND rhigh w=0.5u l=100u b=0 m=1
xr8 r7 r8 GND rhigh w=0.5u l=100u b=0 m=1
xr9 r8 r9 GND rhigh w=0.5u l=100u b=0 m=1
xr10 r9 rb GND rhigh w=0.5u l=100u b=0 m=1
xmbc rb VOUT ns GND sg13_hv_nmos w=2u l=0.6u       ; cascode: ns stays below VOUT - Vth
xmbe ns EN GND GND sg13_hv_nmos w=2u l=0.6u        ; enable switch

* TAIL
* The cascode's gate at VOUT keeps t1 above VOUT + Vth when the tail is off, so the tail's gate
* at VIN never faces a common source that has drifted to GND.
xmpt t1 pb VIN VIN sg13_hv_pmos w=16u l=4u         ; 4 x the reference: 3.2 uA at 3.3 V, 1.6 uA at ss, -40 C
xmpc cs VOUT t1 t1 sg13_hv_pmos w=20u l=1u         ; cascode, own well, wide for headroom at 2.7 V

* INPUT PAIR
xm1 d1 INP cs cs sg13_hv_pmos w=200u l=5u ng=20    ; 1000 um^2: 0.2 mV of the kit's Vth spread a pair
xm2 d2 INN cs cs sg13_hv_pmos w=200u l=5u ng=20    ; matched to xm1, own well at cs

* LOADS AND MIRRORS
* A mirror's share of the offset goes as sqrt(I)/L whatever its width, so the NMOS are long;
* the width keeps their Vov low enough for xm6 to stay saturated at OUT's trip at ff, 125 C.
xm3 d1 d1 GND GND sg13_hv_nmos w=14u l=40u         ; diode load
xm4 d2 d2 GND GND sg13_hv_nmos w=14u l=40u
xm5 n5 d1 GND GND sg13_hv_nmos w=14u l=40u         ; copies xm1's current to the VIN mirror
xm6 OUT d2 GND GND sg13_hv_nmos w=14u l=40u        ; sinks xm2's current from OUT
xm5c pm VOUT n5 GND sg13_hv_nmos w=4u l=1u         ; holds xm5's drain near xm6's at the trip: no offset from their VDS
xm7 pm pm VIN VIN sg13_hv_pmos w=4u l=24u          ; strong inversion: low gm, little of the offset
xm8 OUT pm VIN VIN sg13_hv_pmos w=4u l=24u         ; sources xm1's current into OUT

* OUT CLAMPS
* OUT is kept between about 0.2 V and VOUT: below, xm6 leaves saturation and the recovery
* crawls; above, OUT would follow xm8 to VIN. Both clamps are off near the trip.
xmlc VOUT d2 OUT GND sg13_hv_nmos w=1u l=1u        ; low clamp, a threshold under xm6's gate
xmc OUT vc GND OUT sg13_hv_pmos w=2u l=0.5u        ; high clamp, takes xm8's current at VOUT
xmcd vc vc VOUT VOUT sg13_hv_pmos w=2u l=0.5u      ; sets vc one VSG below VOUT
xm9 vc d1 GND GND sg13_hv_nmos w=3.5u l=40u        ; a quarter of xm5's current

* OUTPUT
* OUT crosses the trip as slowly as the input, and a plain inverter's gate-drain charge kicked
* it back across, so CMP chattered. The keeper latches the first inverter: OUT must pass a
* second threshold, tens of mV beyond the kick, before it flips back.
xmh OUT EN VOUT VOUT sg13_hv_pmos w=0.5u l=0.5u     ; holds OUT high, CMP low, while EN is low
xmap sa OUT VOUT VOUT sg13_hv_pmos w=1u l=0.5u
xman sa OUT GND GND sg13_hv_nmos w=0.5u l=0.6u
xmkp sa sb VOUT VOUT sg13_hv_pmos w=0.5u l=7u       ; keeper: OUT thresholds about 0.5 and 0.67 V at tt, 1.2 V
xmkn sa sb GND GND sg13_hv_nmos w=0.5u l=14u        ; keeper: 55 mV wide at ff, 125 C against a 10 to 15 mV kick
xmbp sb sa VOUT VOUT sg13_hv_pmos w=1u l=0.5u
xmbn sb sa GND GND sg13_hv_nmos w=0.5u l=0.6u
xmop CMP sb VOUT VOUT sg13_hv_pmos w=1u l=0.5u      ; drives CMP's load, off the latch
xmon CMP sb GND GND sg13_hv_nmos w=0.5u l=0.6u
.ends gdr_cmp

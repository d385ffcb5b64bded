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
xmpt t1 pb VIN VIN sg13_hv_pmos w=8u l=4u          ; tail, 2:1 with the reference
xmpc cs VOUT t1 t1 sg13_hv_pmos w=20u l=1u         ; cascode, own well, wide for headroom at 2.7 V

* INPUT PAIR
xm1 d1 INP cs cs sg13_hv_pmos w=150u l=4u ng=10    ; 600 um^2: the kit draws 4.5 mV um a device, 0.26 mV a pair
xm2 d2 INN cs cs sg13_hv_pmos w=150u l=4u ng=10    ; matched to xm1, own well at cs

* LOAD AND MIRRORS
xm3 d1 d1 GND GND sg13_hv_nmos w=6u l=30u          ; long: low gm against the pair's
xm4 d2 d2 GND GND sg13_hv_nmos w=6u l=30u
xm5 pm d1 GND GND sg13_hv_nmos w=6u l=30u          ; copies xm1's current to the VOUT mirror
xm6 OUT d2 GND GND sg13_hv_nmos w=6u l=30u         ; sinks xm2's current from OUT
xm7 pm pm VOUT VOUT sg13_hv_pmos w=20u l=12u ng=2  ; wide: VSG leaves xm5 its headroom at 1.2 V
xm8 OUT pm VOUT VOUT sg13_hv_pmos w=20u l=12u ng=2  ; sources xm1's current into OUT

* OUTPUT
xmh OUT EN VOUT VOUT sg13_hv_pmos w=0.5u l=0.5u     ; holds OUT high, CMP low, while EN is low
xmop CMP OUT VOUT VOUT sg13_hv_pmos w=1u l=0.5u
xmon CMP OUT GND GND sg13_hv_nmos w=0.5u l=0.6u
.ends gdr_cmp

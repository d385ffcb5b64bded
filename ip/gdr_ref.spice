.subckt gdr_ref VIN GND VREF IREF

* WEAK-INVERSION PAIR
xpa  GA  GA VIN VIN sg13_hv_pmos w=40u l=2u ng=1 m=1    ; W/L 20 at 0.9 uA: weak inversion, 80 um^2
xpb  DBC GA XS  XS  sg13_hv_pmos w=40u l=2u ng=1 m=8    ; K = 8 in its own well: VIN - XS = n UT ln 8, 94 mV at 27 C
xpbc DB  GS DBC XS  sg13_hv_pmos w=40u l=1u ng=1 m=2    ; holds xpb at VSD 0.25 V for any VIN: line 0.5 mV/V

* SELF-CASCODE DENSITY ELEMENT
xpt  XS  GS VIN VIN sg13_hv_pmos w=12u l=15u ng=1 m=1   ; triode, beta 4 x xps: overdrive 5.45 x (VIN - XS)
xps  GS  GS XS  XS  sg13_hv_pmos w=3u l=15u ng=1 m=1    ; saturated, own well: overdrive 4.45 x (VIN - XS), PTAT

* NMOS MIRROR
xnda DM  DB GND GND sg13_hv_nmos w=4u l=20u ng=1 m=1    ; W/L 0.2, Vov 0.25 V: copy error 1 % a mV of offset
xndb DB  VB DM  GND sg13_hv_nmos w=10u l=2u ng=1 m=1
xnaa AM  DB GND GND sg13_hv_nmos w=4u l=20u ng=1 m=1
xnab GA  VB AM  GND sg13_hv_nmos w=10u l=2u ng=1 m=1
xnsa SM  DB GND GND sg13_hv_nmos w=4u l=20u ng=1 m=1
xnsb GS  VB SM  GND sg13_hv_nmos w=10u l=2u ng=1 m=1
xnpa PM  DB GND GND sg13_hv_nmos w=4u l=20u ng=1 m=1
xnpb PD  VB PM  GND sg13_hv_nmos w=10u l=2u ng=1 m=1
xnia IM  DB GND GND sg13_hv_nmos w=4.6u l=20u ng=1 m=1  ; IREF 1.15 x the core current, 1.0 uA at tt 27 C
xnib IREF VB IM GND sg13_hv_nmos w=10u l=2u ng=1 m=1
xnua UM  DB GND GND sg13_hv_nmos w=4u l=20u ng=1 m=1
xnub SU  VB UM  GND sg13_hv_nmos w=10u l=2u ng=1 m=1

* COPY INTO MR
xpda PDM PD VIN VIN sg13_hv_pmos w=2u l=10u ng=1 m=5    ; self-cascode diode, 5 units
xpdb PD  PD PDM VIN sg13_hv_pmos w=8u l=10u ng=1 m=5
xpea PEM PD VIN VIN sg13_hv_pmos w=2u l=10u ng=1 m=4    ; 4 of 5 units: MR's density, the balance knob
xpeb VREF PD PEM VIN sg13_hv_pmos w=8u l=10u ng=1 m=4
xmr  GND GND VREF VREF sg13_hv_pmos w=10u l=6u ng=1 m=1 ; MP2's unit, 60 um^2: VREF = abs(Vtp) + PTAT overdrive
xcref VREF GND cap_cmim w=20u l=20u                     ; 0.6 pF, shunts supply coupling

* PULL-UP GATE BIAS
* The pull-ups' gates sit on PG, one NMOS VGS above GND, so that none holds VIN across its gate;
* the diode pair conducts from the first volt of the ramp and needs no core current.
xpg  PG  PG VIN VIN sg13_hv_pmos w=0.3u l=250u ng=1 m=1  ; 75 nA at 3.3 V
xng  PG  PG GND GND sg13_hv_nmos w=1u l=2u ng=1 m=1      ; weak inversion: PG 0.45 V at ff, 125 C, VSG at most 3.15 V

* CASCODE BIAS
xpvb VB  PG VIN VIN sg13_hv_pmos w=0.3u l=200u ng=1 m=1  ; 95 nA at 3.3 V: VB within 15 mV of its gate-at-GND value at 2.7 V
xnvb VB  VB GND GND sg13_hv_nmos w=0.5u l=30u ng=1 m=1   ; VB about 0.9 V

* START-UP
xpsu SU  PG VIN VIN sg13_hv_pmos w=0.3u l=150u ng=1 m=1  ; 125 nA pull-up, overpowered by xnub once the core runs
xnsa0 GA SU GND GND sg13_hv_nmos w=0.3u l=40u ng=1 m=1   ; pulls the pair's gate low
xnsg  GS SU GND GND sg13_hv_nmos w=0.3u l=40u ng=1 m=1   ; pulls xpt and the cascode on: with GS high xpbc blocks the pair

.ends gdr_ref

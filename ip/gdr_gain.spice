* RHIGH UNIT AND BINARY SEGMENTS
* The segment counts stand in model/trim.py (DESIGN) too: change both together.
.subckt gdr_gain_u1 a b GND
xr a b GND rhigh w=1.6u l=7.5u b=0 m=1   ; 12 um^2 unit (trim-ratio matching); ~6.8 kOhm
.ends gdr_gain_u1
.subckt gdr_gain_u2 a b GND
x1 a m GND gdr_gain_u1
x2 m b GND gdr_gain_u1
.ends gdr_gain_u2
.subckt gdr_gain_u4 a b GND
x1 a m GND gdr_gain_u2
x2 m b GND gdr_gain_u2
.ends gdr_gain_u4
.subckt gdr_gain_u8 a b GND
x1 a m GND gdr_gain_u4
x2 m b GND gdr_gain_u4
.ends gdr_gain_u8
.subckt gdr_gain_u16 a b GND
x1 a m GND gdr_gain_u8
x2 m b GND gdr_gain_u8
.ends gdr_gain_u16
.subckt gdr_gain_u32 a b GND
x1 a m GND gdr_gain_u16
x2 m b GND gdr_gain_u16
.ends gdr_gain_u32

.subckt gdr_gain VIN GND VREF IBG RDY VG FBI FBO T5 T4 T3 T2 T1 T0 VSREF

* BIAS
xmnb IBG IBG GND GND sg13_hv_nmos w=4u l=4u       ; diode for 2 uA: W/L 1, Vov ~0.2 V
xmnt pb IBG GND GND sg13_hv_nmos w=2u l=4u        ; re-mirror 1/2: 1 uA into the PMOS diode
xmpb pb pb VIN VIN sg13_hv_pmos w=5u l=4u         ; PMOS diode for 1 uA, Vov ~0.25 V
xmpt tail pb VIN VIN sg13_hv_pmos w=5u l=4u       ; tail 1 uA (0.5 uA a side)

* INPUT PAIR
* FBI rising lowers VTOP through the output stage, so the divider closes a negative loop.
xm1 d1 VREF tail tail sg13_hv_pmos w=40u l=4u     ; 160 um^2: offset and 1/f noise (<= 40 uVrms)
xm2 X FBI tail tail sg13_hv_pmos w=40u l=4u       ; matched to xm1, own well at the tail
xm3 d1 d1 GND GND sg13_hv_nmos w=4u l=8u          ; mirror load diode, long for matching and noise
xm4 X d1 GND GND sg13_hv_nmos w=4u l=8u           ; mirror load output: X is the high-gain node
xcx X GND cap_cmim w=66u l=66u                    ; 6.5 pF, dominant pole at X: the VTOP pole (divider 0.7 uA) sits near 0.6 MHz

* OUTPUT STAGE
xmno dp X sl GND sg13_hv_nmos w=2u l=2u           ; X up -> more current -> VTOP up
xmnl sl IBG GND GND sg13_hv_nmos w=2.6u l=4u      ; current limit 1.3 uA (0.65 x IBG)
xmpd dp dp VIN VIN sg13_hv_pmos w=2u l=2u         ; PMOS diode of the output mirror
xmpo VTOP dp VIN VIN sg13_hv_pmos w=8u l=2u       ; 1:4, at most 5.2 uA: 3 x divider and string (1.7 uA)

* COMPENSATED DIVIDER
xmp1 FBO FBO VTOP VTOP sg13_hv_pmos w=2u l=7.5u   ; W/L of MP2 / 6.25: c = 2.5, own well at VTOP
xmp2 GND GND FBO FBO sg13_hv_pmos w=10u l=6u      ; MR's unit, 60 um^2, own well at FBO

* PIN CLAMPS AND TRIM INVERTERS
* The pins swing to VIN and the inverters run from VG: each pin passes an NMOS with its gate at
* VG, and a keeper lifts the inverter's input the last threshold to VG, so that no inverter
* conducts and no pin draws current at VIN or GND.
xc5 i5 VG T5 GND sg13_hv_nmos w=1u l=0.6u      ; clamp: VG across its gate against a grounded pin, rated length
xk5 i5 b5 VG VG sg13_hv_pmos w=0.5u l=2u        ; keeper, weak so that the clamp overrides it
xi5p b5 i5 VG VG sg13_hv_pmos w=0.5u l=4u      ; long: VG is a 1 MOhm rail, and at l=0.5u the op fell back to a transient at 21 of 64 codes
xi5n b5 i5 GND GND sg13_hv_nmos w=0.5u l=2u     ; six times its PMOS: trips below VG less the clamp's threshold
xc4 i4 VG T4 GND sg13_hv_nmos w=1u l=0.6u
xk4 i4 b4 VG VG sg13_hv_pmos w=0.5u l=2u
xi4p b4 i4 VG VG sg13_hv_pmos w=0.5u l=4u
xi4n b4 i4 GND GND sg13_hv_nmos w=0.5u l=2u
xc3 i3 VG T3 GND sg13_hv_nmos w=1u l=0.6u
xk3 i3 b3 VG VG sg13_hv_pmos w=0.5u l=2u
xi3p b3 i3 VG VG sg13_hv_pmos w=0.5u l=4u
xi3n b3 i3 GND GND sg13_hv_nmos w=0.5u l=2u
xc2 i2 VG T2 GND sg13_hv_nmos w=1u l=0.6u
xk2 i2 b2 VG VG sg13_hv_pmos w=0.5u l=2u
xi2p b2 i2 VG VG sg13_hv_pmos w=0.5u l=4u
xi2n b2 i2 GND GND sg13_hv_nmos w=0.5u l=2u
xc1 i1 VG T1 GND sg13_hv_nmos w=1u l=0.6u
xk1 i1 b1 VG VG sg13_hv_pmos w=0.5u l=2u
xi1p b1 i1 VG VG sg13_hv_pmos w=0.5u l=4u
xi1n b1 i1 GND GND sg13_hv_nmos w=0.5u l=2u
xc0 i0 VG T0 GND sg13_hv_nmos w=1u l=0.6u
xk0 i0 b0 VG VG sg13_hv_pmos w=0.5u l=2u
xi0p b0 i0 VG VG sg13_hv_pmos w=0.5u l=4u
xi0n b0 i0 GND GND sg13_hv_nmos w=0.5u l=2u

* UPPER STRING
* PMOS at 1.8-2.35 V with gate at GND (on) or VG (off): Ron*W/L ~20 kOhm at tt 27 C; W/L = 20k/(eps 2^k u).
* Rated length: before VTOP rises, an off switch holds VG against its well.
xru5 VTOP a5 GND gdr_gain_u32
xsu5 VTOP b5 a5 VTOP sg13_hv_pmos w=2.36u l=0.5u m=3     ; W/L 4.7: Ron ~ 0.0067 x 32 u
xru4 a5 a4 GND gdr_gain_u16
xsu4 a5 b4 a4 VTOP sg13_hv_pmos w=4.71u l=0.5u m=3       ; W/L 9.4: 0.0067 x 16 u
xru3 a4 a3 GND gdr_gain_u8
xsu3 a4 b3 a3 VTOP sg13_hv_pmos w=9.42u l=0.5u m=3       ; W/L 18.9: 0.0067 x 8 u
xru2 a3 a2 GND gdr_gain_u4
xsu2 a3 b2 a2 VTOP sg13_hv_pmos w=18.9u l=0.5u m=3       ; W/L 37.7: 0.0067 x 4 u
xru1 a2 a1 GND gdr_gain_u2
xsu1 a2 b1 a1 VTOP sg13_hv_pmos w=37.7u l=0.5u m=3       ; W/L 75: 0.0067 x 2 u
xru0 a1 a0 GND gdr_gain_u1
xsu0 a1 b0 a0 VTOP sg13_hv_pmos w=75.4u l=0.5u ng=4 m=3  ; W/L 151: 0.0067 x 1 u
* RA0 = 78 u = 2 x 32 + 8 + 4 + 2
xra1 a0 ra1 GND gdr_gain_u32
xra2 ra1 ra2 GND gdr_gain_u32
xra3 ra2 ra3 GND gdr_gain_u8
xra4 ra3 ra4 GND gdr_gain_u4
xra5 ra4 VSREF GND gdr_gain_u2

* LOWER STRING
* RB0 = 156 u = 4 x 32 + 16 + 8 + 4
xrb1 VSREF rb1 GND gdr_gain_u32
xrb2 rb1 rb2 GND gdr_gain_u32
xrb3 rb2 rb3 GND gdr_gain_u32
xrb4 rb3 rb4 GND gdr_gain_u32
xrb5 rb4 rb5 GND gdr_gain_u16
xrb6 rb5 rb6 GND gdr_gain_u8
xrb7 rb6 c0 GND gdr_gain_u4
* NMOS near 0.2 V with gate at VG (2.89 V at 3.3 V in): Ron*W/L ~3.9 kOhm at tt 27 C; rated length.
xrl0 c0 c1 GND gdr_gain_u1
xsl0 c0 b0 c1 GND sg13_hv_nmos w=16.5u l=0.6u m=3        ; W/L 27.5: 0.0067 x 1 u
xrl1 c1 c2 GND gdr_gain_u2
xsl1 c1 b1 c2 GND sg13_hv_nmos w=8.25u l=0.6u m=3        ; W/L 13.8: 0.0067 x 2 u
xrl2 c2 c3 GND gdr_gain_u4
xsl2 c2 b2 c3 GND sg13_hv_nmos w=4.13u l=0.6u m=3        ; W/L 6.88: 0.0067 x 4 u
xrl3 c3 c4 GND gdr_gain_u8
xsl3 c3 b3 c4 GND sg13_hv_nmos w=2.06u l=0.6u m=3        ; W/L 3.44: 0.0067 x 8 u
xrl4 c4 c5 GND gdr_gain_u16
xsl4 c4 b4 c5 GND sg13_hv_nmos w=1.03u l=0.6u m=3        ; W/L 1.72: 0.0067 x 16 u
xrl5 c5 GND GND gdr_gain_u32
xsl5 c5 b5 GND GND sg13_hv_nmos w=0.57u l=1u m=3         ; W/L 0.57 sets 0.0067 x 32 u; at l=0.6u (w 0.51u) the 31 to 32 step ran 4 % long

* VSREF HOLD AND SOFT START
xcr ir VG RDY GND sg13_hv_nmos w=1u l=0.6u        ; RDY clamp, as the pins'
xkr ir rdyb VG VG sg13_hv_pmos w=0.5u l=2u
xirp rdyb ir VG VG sg13_hv_pmos w=0.5u l=4u        ; RDY inverter on VG
xirn rdyb ir GND GND sg13_hv_nmos w=0.5u l=2u
xmh VSREF rdyb GND GND sg13_hv_nmos w=2u l=0.6u    ; holds VSREF at GND while RDY is low; VG on its gate
xcs VSREF GND cap_cmim w=60u l=60u                  ; 5.4 pF on the tap's 0.45 MOhm: 2.5 us soft start

* GATE RAIL RESERVOIR
* VTOP's start-up edge couples about 2.5 pC through the off upper switches' oxide into their
* gates and on into VG (a 1 MOhm rail): bare, VG rose to 3.58 V at 3.6 V in. The 9 pF goes to VIN,
* not GND, so that VG still follows the input ramp (to GND it would lag the ramp by about 10 us).
xcvg VG VIN cap_cmim w=78u l=78u                   ; 9.1 pF, bottom plate on VIN
.ends gdr_gain

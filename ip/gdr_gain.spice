* gdr_gain: Geodrop gain stage (sg13_hv devices only).
* A PMOS-input amplifier with a current-limited PMOS-sourced output stage drives VTOP, whose
* feedback divider is the compensated PMOS pair MP1 (above its zero-TC point) over MP2 (below
* it): FBO = VTOP - VSG1 is held at VREF, so VTOP = VREF + VSG1(I), I = I2(VSG2 = VREF).
* A linear ratio tap of rhigh units from VTOP gives VSREF = r(code) * VTOP, trimmed by T5..T0.
* FBI (amplifier input) and FBO (divider tap) are separate ports joined at the top level.
*
* Ports: VIN GND VREF IBG RDY FBI FBO T5 T4 T3 T2 T1 T0 VSREF
*   IBG  : 2 uA sourced into this block by gdr_bias (NMOS diode here)
*   RDY  : VIN/GND logic; low holds VSREF at GND, high releases it (soft start)
*
* Trim string, in rhigh units u (w=1.6u l=7.5u, about 6.8 kOhm, 12 um^2 each):
*   GND - lower trim segments (2^k u, NMOS switch each) - RB0 = 156 u - VSREF tap
*       - RA0 = 78 u - upper trim segments (2^k u, PMOS switch each) - VTOP
* Bit k = 1 shorts the upper 2^k segment and leaves the lower one in; bit k = 0 shorts the
* lower one: the total stays constant and r(code) = (RB0 + 63 eps + (1 - eps) code) / Rtot,
* Rtot = RA0 + RB0 + 63 (1 + eps), with eps = 0.0067, the switch on-resistance as a share of
* the segment it shorts (each switch scaled with its segment, so no carry error; m=3, as at
* 0.02 the 31->32 step was 0.5 mV above the others and 7.03 mV at ff_hot).
* The same numbers stand in model/trim.py (DESIGN); change both together.
* Switches sit at the string's ends (lower near GND, upper near VTOP), where their gate drive
* is largest and their on-resistance moves least with VIN.

* ---- rhigh unit and binary segments (units in series, so every unit is identical) ----------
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

.subckt gdr_gain VIN GND VREF IBG RDY FBI FBO T5 T4 T3 T2 T1 T0 VSREF

* ---- bias: IBG (2 uA) into an NMOS diode, one NMOS re-mirror to the PMOS tail bias --------
xmnb IBG IBG GND GND sg13_hv_nmos w=4u l=4u       ; diode for 2 uA: W/L 1, Vov ~0.2 V
xmnt pb IBG GND GND sg13_hv_nmos w=2u l=4u        ; re-mirror 1/2: 1 uA into the PMOS diode
xmpb pb pb VIN VIN sg13_hv_pmos w=5u l=4u         ; PMOS diode for 1 uA, Vov ~0.25 V
xmpt tail pb VIN VIN sg13_hv_pmos w=5u l=4u       ; tail 1 uA (0.5 uA a side)

* ---- input pair: VREF on the mirror-diode side, FBI on the output side --------------------
* FBI up -> MP_FB less current -> X falls -> output stage sources less -> VTOP falls:
* negative feedback through the divider (FBO rises with VTOP).
xm1 d1 VREF tail tail sg13_hv_pmos w=40u l=4u     ; 160 um^2: offset and 1/f noise (<= 40 uVrms)
xm2 X FBI tail tail sg13_hv_pmos w=40u l=4u       ; matched to xm1, own well at the tail
xm3 d1 d1 GND GND sg13_hv_nmos w=4u l=8u          ; mirror load diode, long for matching and noise
xm4 X d1 GND GND sg13_hv_nmos w=4u l=8u           ; mirror load output: X is the high-gain node
xcx X GND cap_cmim w=44u l=44u                    ; ~2.9 pF: dominant pole at X, gain-loop PM ~60 deg

* ---- output stage: NMOS common source, current limit, PMOS mirror sources VTOP -------------
xmno dp X sl GND sg13_hv_nmos w=2u l=2u           ; X up -> more current -> VTOP up
xmnl sl IBG GND GND sg13_hv_nmos w=2.6u l=4u      ; current limit 1.3 uA (0.65 x IBG)
xmpd dp dp VIN VIN sg13_hv_pmos w=2u l=2u         ; PMOS diode of the output mirror
xmpo VTOP dp VIN VIN sg13_hv_pmos w=8u l=2u       ; 1:4 -> at most ~5.2 uA into VTOP,
*                                                   ~2 x the divider plus string (~2.4 uA)

* ---- compensated divider: MP1 above its zero-TC point, MP2 below it ------------------------
* MP2: VSG = VREF ~0.9 V, Vov2 ~0.25 V (below the ZTC point, ~1.2 V); MP1 carries the same
* ~1.45 uA at Vov1 ~0.6 V (above it); c = Vov1/Vov2 = sqrt(b2/b1) ~2.5, 1/beta ~3.5.
* Each in its own n-well tied to its source. MP2 is not yet the same unit as the reference's
* threshold device MR (3 x 2.14u/10u in gdr_ref); matching the two is left for the next cut.
xmp1 FBO FBO VTOP VTOP sg13_hv_pmos w=2u l=7.5u   ; W/L 0.267 = (W/L of MP2)/6.25
xmp2 GND GND FBO FBO sg13_hv_pmos w=10u l=6u      ; W/L 1.67, 60 um^2 for Vth matching

* ---- trim inverters: one a bit, bk = not Tk, at VIN/GND levels (no static current) ---------
xi5p b5 T5 VIN VIN sg13_hv_pmos w=1u l=0.45u
xi5n b5 T5 GND GND sg13_hv_nmos w=0.5u l=0.45u
xi4p b4 T4 VIN VIN sg13_hv_pmos w=1u l=0.45u
xi4n b4 T4 GND GND sg13_hv_nmos w=0.5u l=0.45u
xi3p b3 T3 VIN VIN sg13_hv_pmos w=1u l=0.45u
xi3n b3 T3 GND GND sg13_hv_nmos w=0.5u l=0.45u
xi2p b2 T2 VIN VIN sg13_hv_pmos w=1u l=0.45u
xi2n b2 T2 GND GND sg13_hv_nmos w=0.5u l=0.45u
xi1p b1 T1 VIN VIN sg13_hv_pmos w=1u l=0.45u
xi1n b1 T1 GND GND sg13_hv_nmos w=0.5u l=0.45u
xi0p b0 T0 VIN VIN sg13_hv_pmos w=1u l=0.45u
xi0n b0 T0 GND GND sg13_hv_nmos w=0.5u l=0.45u

* ---- upper string: VTOP - segments 32..1 u (PMOS switches, on when bit = 1) - RA0 - VSREF ---
* PMOS at 1.8-2.2 V with gate at GND: Ron*W/L ~20 kOhm at tt 27 C; W/L = 20k/(eps 2^k u).
xru5 VTOP a5 GND gdr_gain_u32
xsu5 VTOP b5 a5 VTOP sg13_hv_pmos w=2.12u l=0.45u m=3    ; W/L 4.7: Ron ~ 0.0067 x 32 u
xru4 a5 a4 GND gdr_gain_u16
xsu4 a5 b4 a4 VTOP sg13_hv_pmos w=4.24u l=0.45u m=3      ; W/L 9.4: 0.0067 x 16 u
xru3 a4 a3 GND gdr_gain_u8
xsu3 a4 b3 a3 VTOP sg13_hv_pmos w=8.48u l=0.45u m=3      ; W/L 18.9: 0.0067 x 8 u
xru2 a3 a2 GND gdr_gain_u4
xsu2 a3 b2 a2 VTOP sg13_hv_pmos w=17u l=0.45u m=3        ; W/L 37.7: 0.0067 x 4 u
xru1 a2 a1 GND gdr_gain_u2
xsu1 a2 b1 a1 VTOP sg13_hv_pmos w=33.9u l=0.45u m=3      ; W/L 75: 0.0067 x 2 u
xru0 a1 a0 GND gdr_gain_u1
xsu0 a1 b0 a0 VTOP sg13_hv_pmos w=67.9u l=0.45u ng=4 m=3 ; W/L 151: 0.0067 x 1 u
* RA0 = 78 u = 2 x 32 + 8 + 4 + 2
xra1 a0 ra1 GND gdr_gain_u32
xra2 ra1 ra2 GND gdr_gain_u32
xra3 ra2 ra3 GND gdr_gain_u8
xra4 ra3 ra4 GND gdr_gain_u4
xra5 ra4 VSREF GND gdr_gain_u2

* ---- lower string: VSREF - RB0 - segments 1..32 u (NMOS switches, on when bit = 0) - GND ---
* RB0 = 156 u = 4 x 32 + 16 + 8 + 4
xrb1 VSREF rb1 GND gdr_gain_u32
xrb2 rb1 rb2 GND gdr_gain_u32
xrb3 rb2 rb3 GND gdr_gain_u32
xrb4 rb3 rb4 GND gdr_gain_u32
xrb5 rb4 rb5 GND gdr_gain_u16
xrb6 rb5 rb6 GND gdr_gain_u8
xrb7 rb6 c0 GND gdr_gain_u4
* NMOS at 0-0.45 V with gate at VIN: Ron*W/L ~3.3 kOhm at tt 27 C, 3.3 V.
xrl0 c0 c1 GND gdr_gain_u1
xsl0 c0 b0 c1 GND sg13_hv_nmos w=11.1u l=0.45u m=3       ; W/L 24.6: 0.0067 x 1 u
xrl1 c1 c2 GND gdr_gain_u2
xsl1 c1 b1 c2 GND sg13_hv_nmos w=5.53u l=0.45u m=3       ; W/L 12.3: 0.0067 x 2 u
xrl2 c2 c3 GND gdr_gain_u4
xsl2 c2 b2 c3 GND sg13_hv_nmos w=2.77u l=0.45u m=3       ; W/L 6.15: 0.0067 x 4 u
xrl3 c3 c4 GND gdr_gain_u8
xsl3 c3 b3 c4 GND sg13_hv_nmos w=1.38u l=0.45u m=3       ; W/L 3.07: 0.0067 x 8 u
xrl4 c4 c5 GND gdr_gain_u16
xsl4 c4 b4 c5 GND sg13_hv_nmos w=0.69u l=0.45u m=3       ; W/L 1.54: 0.0067 x 16 u
xrl5 c5 GND GND gdr_gain_u32
xsl5 c5 b5 GND GND sg13_hv_nmos w=0.5u l=0.65u m=3       ; W/L 0.77: 0.0067 x 32 u

* ---- VSREF hold and soft start ----------------------------------------------------------
xirp rdyb RDY VIN VIN sg13_hv_pmos w=1u l=0.45u     ; RDY inverter
xirn rdyb RDY GND GND sg13_hv_nmos w=0.5u l=0.45u
xmh VSREF rdyb GND GND sg13_hv_nmos w=2u l=0.45u    ; holds VSREF at GND while RDY is low
xcs VSREF GND cap_cmim w=60u l=60u                  ; 5.4 pF with the tap's ~0.56 MOhm:
*                                                     tau ~3 us soft start, noise filter
.ends gdr_gain

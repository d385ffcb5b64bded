.subckt gdr_shift VIN GND VG VOUT TM T5 T4 T3 T2 T1 T0 C5 C4 C3 C2 C1 C0 S5 S4 S3 S2 S1 S0 TML

* MODE PIN
xcm im VG TM GND sg13_hv_nmos w=1u l=0.6u          ; clamp as gdr_gain's: VG across its gate against a grounded pin
xcim im GND cap_cmim w=6u l=6u                     ; 55 fF holds the clamped node against VG's steps in the supply ramp
xkm im tmb VG VG sg13_hv_pmos w=0.5u l=8u          ; keeper, weak: it fights the clamp at every falling pin edge
xmbp tmb im VG VG sg13_hv_pmos w=0.5u l=1u         ; short: tmb rises fast and turns the keeper off, which ends the fight
xmbn tmb im GND GND sg13_hv_nmos w=0.5u l=1u
xmtp tmg tmb VG VG sg13_hv_pmos w=0.5u l=1u        ; TM again at VG level for the selectors
xmtn tmg tmb GND GND sg13_hv_nmos w=0.5u l=1u

* MODE DOWN TO VOUT
* TMB swings to VG, so both devices hold up to 3.15 V across their gates: rated lengths.
xmlp TML tmb VOUT VOUT sg13_hv_pmos w=2u l=0.5u    ; sees only -1.08 V of VGS at the lowest trial, near threshold at ss, -40 C
xmln TML tmb GND GND sg13_hv_nmos w=0.5u l=0.6u

* BIT 5
* The code's high level can be 1.08 V against a pull-up with all of VG across its gate. Each
* side of the pair pulls up through a long PMOS with its gate at GND, which limits the fight;
* the cross pair itself is short, so that little gate charge rides on the switching nodes.
* The B side is driven from its source: C low turns it on with VOUT on its gate, so no
* inverter is needed on VOUT.
xct5 it5 VG T5 GND sg13_hv_nmos w=1u l=0.6u        ; clamp, as TM's
xcit5 it5 GND cap_cmim w=6u l=6u
xkt5 it5 tb5 VG VG sg13_hv_pmos w=0.5u l=8u        ; at l=2u the keepers' fight drew 0.63 pC from VG at six falling pins (tt, 3.3 V)
xtp5 tb5 it5 VG VG sg13_hv_pmos w=0.5u l=1u
xtn5 tb5 it5 GND GND sg13_hv_nmos w=0.5u l=1u
xua5 cn5 C5 GND GND sg13_hv_nmos w=2u l=0.6u       ; flips against the limiter down to 0.75 V of VOUT at ss, -40 C, 3.6 V
xub5 cp5 VOUT C5 GND sg13_hv_nmos w=2u l=0.6u      ; as xua5, its source on C5
xqa5 qa5 GND VG VG sg13_hv_pmos w=0.5u l=8u        ; limiter: VG across its gate, rated length
xqb5 qb5 GND VG VG sg13_hv_pmos w=0.5u l=8u
xpa5 cn5 cp5 qa5 VG sg13_hv_pmos w=0.5u l=0.5u     ; at 0.5u/10u with no limiter, six shifters drew 0.94 pC from VG (tt, 3.3 V)
xpb5 cp5 cn5 qb5 VG sg13_hv_pmos w=0.5u l=0.5u
xccp5 cp5 GND cap_cmim w=3u l=3u                  ; holds cp low as VG rises: the shifter powers up as for a low bit, and no bank flips together when VOUT arrives
* S5 = not(tb5 and tmb or cn5 and tmg): T5 while TM is low, C5 while it is high
xst5 S5 tb5 nt5 GND sg13_hv_nmos w=1u l=0.6u       ; pulls S5 down against gdr_gain's keeper through its clamp
xsm5 nt5 tmb GND GND sg13_hv_nmos w=1u l=0.6u
xsc5 S5 cn5 nc5 GND sg13_hv_nmos w=1u l=0.6u
xsn5 nc5 tmg GND GND sg13_hv_nmos w=1u l=0.6u
xpt5 pu5 tb5 VG VG sg13_hv_pmos w=0.5u l=2u        ; long: limits the through current while an input is slow
xpm5 pu5 tmb VG VG sg13_hv_pmos w=0.5u l=2u
xpc5 S5 cn5 pu5 VG sg13_hv_pmos w=0.5u l=2u
xpn5 S5 tmg pu5 VG sg13_hv_pmos w=0.5u l=2u

* BIT 4
xct4 it4 VG T4 GND sg13_hv_nmos w=1u l=0.6u
xcit4 it4 GND cap_cmim w=6u l=6u
xkt4 it4 tb4 VG VG sg13_hv_pmos w=0.5u l=8u
xtp4 tb4 it4 VG VG sg13_hv_pmos w=0.5u l=1u
xtn4 tb4 it4 GND GND sg13_hv_nmos w=0.5u l=1u
xua4 cn4 C4 GND GND sg13_hv_nmos w=2u l=0.6u
xub4 cp4 VOUT C4 GND sg13_hv_nmos w=2u l=0.6u
xqa4 qa4 GND VG VG sg13_hv_pmos w=0.5u l=8u
xqb4 qb4 GND VG VG sg13_hv_pmos w=0.5u l=8u
xpa4 cn4 cp4 qa4 VG sg13_hv_pmos w=0.5u l=0.5u
xpb4 cp4 cn4 qb4 VG sg13_hv_pmos w=0.5u l=0.5u
xccp4 cp4 GND cap_cmim w=3u l=3u
xst4 S4 tb4 nt4 GND sg13_hv_nmos w=1u l=0.6u
xsm4 nt4 tmb GND GND sg13_hv_nmos w=1u l=0.6u
xsc4 S4 cn4 nc4 GND sg13_hv_nmos w=1u l=0.6u
xsn4 nc4 tmg GND GND sg13_hv_nmos w=1u l=0.6u
xpt4 pu4 tb4 VG VG sg13_hv_pmos w=0.5u l=2u
xpm4 pu4 tmb VG VG sg13_hv_pmos w=0.5u l=2u
xpc4 S4 cn4 pu4 VG sg13_hv_pmos w=0.5u l=2u
xpn4 S4 tmg pu4 VG sg13_hv_pmos w=0.5u l=2u

* BIT 3
xct3 it3 VG T3 GND sg13_hv_nmos w=1u l=0.6u
xcit3 it3 GND cap_cmim w=6u l=6u
xkt3 it3 tb3 VG VG sg13_hv_pmos w=0.5u l=8u
xtp3 tb3 it3 VG VG sg13_hv_pmos w=0.5u l=1u
xtn3 tb3 it3 GND GND sg13_hv_nmos w=0.5u l=1u
xua3 cn3 C3 GND GND sg13_hv_nmos w=2u l=0.6u
xub3 cp3 VOUT C3 GND sg13_hv_nmos w=2u l=0.6u
xqa3 qa3 GND VG VG sg13_hv_pmos w=0.5u l=8u
xqb3 qb3 GND VG VG sg13_hv_pmos w=0.5u l=8u
xpa3 cn3 cp3 qa3 VG sg13_hv_pmos w=0.5u l=0.5u
xpb3 cp3 cn3 qb3 VG sg13_hv_pmos w=0.5u l=0.5u
xccp3 cp3 GND cap_cmim w=3u l=3u
xst3 S3 tb3 nt3 GND sg13_hv_nmos w=1u l=0.6u
xsm3 nt3 tmb GND GND sg13_hv_nmos w=1u l=0.6u
xsc3 S3 cn3 nc3 GND sg13_hv_nmos w=1u l=0.6u
xsn3 nc3 tmg GND GND sg13_hv_nmos w=1u l=0.6u
xpt3 pu3 tb3 VG VG sg13_hv_pmos w=0.5u l=2u
xpm3 pu3 tmb VG VG sg13_hv_pmos w=0.5u l=2u
xpc3 S3 cn3 pu3 VG sg13_hv_pmos w=0.5u l=2u
xpn3 S3 tmg pu3 VG sg13_hv_pmos w=0.5u l=2u

* BIT 2
xct2 it2 VG T2 GND sg13_hv_nmos w=1u l=0.6u
xcit2 it2 GND cap_cmim w=6u l=6u
xkt2 it2 tb2 VG VG sg13_hv_pmos w=0.5u l=8u
xtp2 tb2 it2 VG VG sg13_hv_pmos w=0.5u l=1u
xtn2 tb2 it2 GND GND sg13_hv_nmos w=0.5u l=1u
xua2 cn2 C2 GND GND sg13_hv_nmos w=2u l=0.6u
xub2 cp2 VOUT C2 GND sg13_hv_nmos w=2u l=0.6u
xqa2 qa2 GND VG VG sg13_hv_pmos w=0.5u l=8u
xqb2 qb2 GND VG VG sg13_hv_pmos w=0.5u l=8u
xpa2 cn2 cp2 qa2 VG sg13_hv_pmos w=0.5u l=0.5u
xpb2 cp2 cn2 qb2 VG sg13_hv_pmos w=0.5u l=0.5u
xccp2 cp2 GND cap_cmim w=3u l=3u
xst2 S2 tb2 nt2 GND sg13_hv_nmos w=1u l=0.6u
xsm2 nt2 tmb GND GND sg13_hv_nmos w=1u l=0.6u
xsc2 S2 cn2 nc2 GND sg13_hv_nmos w=1u l=0.6u
xsn2 nc2 tmg GND GND sg13_hv_nmos w=1u l=0.6u
xpt2 pu2 tb2 VG VG sg13_hv_pmos w=0.5u l=2u
xpm2 pu2 tmb VG VG sg13_hv_pmos w=0.5u l=2u
xpc2 S2 cn2 pu2 VG sg13_hv_pmos w=0.5u l=2u
xpn2 S2 tmg pu2 VG sg13_hv_pmos w=0.5u l=2u

* BIT 1
xct1 it1 VG T1 GND sg13_hv_nmos w=1u l=0.6u
xcit1 it1 GND cap_cmim w=6u l=6u
xkt1 it1 tb1 VG VG sg13_hv_pmos w=0.5u l=8u
xtp1 tb1 it1 VG VG sg13_hv_pmos w=0.5u l=1u
xtn1 tb1 it1 GND GND sg13_hv_nmos w=0.5u l=1u
xua1 cn1 C1 GND GND sg13_hv_nmos w=2u l=0.6u
xub1 cp1 VOUT C1 GND sg13_hv_nmos w=2u l=0.6u
xqa1 qa1 GND VG VG sg13_hv_pmos w=0.5u l=8u
xqb1 qb1 GND VG VG sg13_hv_pmos w=0.5u l=8u
xpa1 cn1 cp1 qa1 VG sg13_hv_pmos w=0.5u l=0.5u
xpb1 cp1 cn1 qb1 VG sg13_hv_pmos w=0.5u l=0.5u
xccp1 cp1 GND cap_cmim w=3u l=3u
xst1 S1 tb1 nt1 GND sg13_hv_nmos w=1u l=0.6u
xsm1 nt1 tmb GND GND sg13_hv_nmos w=1u l=0.6u
xsc1 S1 cn1 nc1 GND sg13_hv_nmos w=1u l=0.6u
xsn1 nc1 tmg GND GND sg13_hv_nmos w=1u l=0.6u
xpt1 pu1 tb1 VG VG sg13_hv_pmos w=0.5u l=2u
xpm1 pu1 tmb VG VG sg13_hv_pmos w=0.5u l=2u
xpc1 S1 cn1 pu1 VG sg13_hv_pmos w=0.5u l=2u
xpn1 S1 tmg pu1 VG sg13_hv_pmos w=0.5u l=2u

* BIT 0
xct0 it0 VG T0 GND sg13_hv_nmos w=1u l=0.6u
xcit0 it0 GND cap_cmim w=6u l=6u
xkt0 it0 tb0 VG VG sg13_hv_pmos w=0.5u l=8u
xtp0 tb0 it0 VG VG sg13_hv_pmos w=0.5u l=1u
xtn0 tb0 it0 GND GND sg13_hv_nmos w=0.5u l=1u
xua0 cn0 C0 GND GND sg13_hv_nmos w=2u l=0.6u
xub0 cp0 VOUT C0 GND sg13_hv_nmos w=2u l=0.6u
xqa0 qa0 GND VG VG sg13_hv_pmos w=0.5u l=8u
xqb0 qb0 GND VG VG sg13_hv_pmos w=0.5u l=8u
xpa0 cn0 cp0 qa0 VG sg13_hv_pmos w=0.5u l=0.5u
xpb0 cp0 cn0 qb0 VG sg13_hv_pmos w=0.5u l=0.5u
xccp0 cp0 GND cap_cmim w=3u l=3u
xst0 S0 tb0 nt0 GND sg13_hv_nmos w=1u l=0.6u
xsm0 nt0 tmb GND GND sg13_hv_nmos w=1u l=0.6u
xsc0 S0 cn0 nc0 GND sg13_hv_nmos w=1u l=0.6u
xsn0 nc0 tmg GND GND sg13_hv_nmos w=1u l=0.6u
xpt0 pu0 tb0 VG VG sg13_hv_pmos w=0.5u l=2u
xpm0 pu0 tmb VG VG sg13_hv_pmos w=0.5u l=2u
xpc0 S0 cn0 pu0 VG sg13_hv_pmos w=0.5u l=2u
xpn0 S0 tmg pu0 VG sg13_hv_pmos w=0.5u l=2u
.ends gdr_shift

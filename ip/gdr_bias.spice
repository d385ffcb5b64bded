* gdr_bias - bias current distribution and ready flag
* Geodrop capless 1.20 V regulator, IHP SG13G2, sg13_hv devices only
* VIN 2.7-3.6 V, -40..125 C
*
* Pins: VIN supply, GND ground,
*       IREF input: 1.0 uA sunk by gdr_ref; here the gate-drain of a PMOS diode
*            (pin sits at about VIN-1.1 V),
*       IBG  output: SOURCES 2.0 uA (gain stage NMOS diode, pin at 0.6-1.0 V),
*       IBE  output: SOURCES 4.0 uA (error amplifier NMOS diode, pin at 0.6-1.0 V),
*       RDY  logic output (VIN/GND levels): low while IREF < ~0.5 uA, high above.
*
* Mirror: unit = 0.5 uA = PMOS self-cascode (lower 2u/10u + upper 8u/10u, both gates
*   at IREF).  The 4x wider upper device holds the lower one at a fixed small VSD,
*   giving cascode-like output resistance without a separate cascode bias branch and
*   with only ~0.3 V headroom (outputs work up to ~VIN-0.4 V, i.e. >2 V at 2.7 V).
*   Diode 2 units, IBG 4 units, IBE 8 units, RDY sense 1 unit.
*   IBE is a plain copy of IREF (first cut).  IREF itself = VSG(MR)/R1 of gdr_ref
*   and rises with temperature (+1800 ppm/K, ~0.55x the slope of PTAT), so IBE rises
*   with T, though less than a true PTAT current.
*
* RDY: the 1-unit copy of IREF flows into Rpd (rhigh) to GND: V(RS) = 0.5*IREF*Rpd.
*   MQN (NMOS, gate RS) against a weak PMOS pull-up trips at V(RS) ~ Vtn-ish ~0.5 V,
*   i.e. at IREF ~ 0.5 uA.  Rpd (rhigh) tracks R1 of gdr_ref and the NMOS trip voltage
*   tracks VSG(MR) in TC, so the trip stays near half the actual IREF.
*   IREF = 0: the copy is off, Rpd holds RS at GND, MQN is off, the pull-up holds Q
*   at VIN and RDY is driven solidly to GND.
*
.subckt gdr_bias VIN GND IREF IBG IBE RDY

* ---- input diode: 2 units (1.0 uA); 2u/10u lower at ~0.25 uA/um moderate inversion ----
xmd_a  D1M  IREF VIN VIN sg13_hv_pmos w=2u l=10u ng=1 m=2
* upper half of the self-cascode: 4x W/L of the lower device
xmd_b  IREF IREF D1M VIN sg13_hv_pmos w=8u l=10u ng=1 m=2

* ---- IBG output: 4 units = 2.0 uA ----
xmg_a  G1M  IREF VIN VIN sg13_hv_pmos w=2u l=10u ng=1 m=4
xmg_b  IBG  IREF G1M VIN sg13_hv_pmos w=8u l=10u ng=1 m=4

* ---- IBE output: 8 units = 4.0 uA ----
xme_a  E1M  IREF VIN VIN sg13_hv_pmos w=2u l=10u ng=1 m=8
xme_b  IBE  IREF E1M VIN sg13_hv_pmos w=8u l=10u ng=1 m=8

* ---- RDY sense copy: 1 unit = 0.5 uA at nominal IREF ----
xmr_a  R1M  IREF VIN VIN sg13_hv_pmos w=2u l=10u ng=1 m=1
xmr_b  RS   IREF R1M VIN sg13_hv_pmos w=8u l=10u ng=1 m=1

* ---- Rpd: 15 x rhigh 1u/100u (~2.2 Mohm) -> V(RS) ~1.1 V at IREF = 1 uA, trip at ~0.5 uA ----
xrpd_1  RS    rp_1  GND rhigh w=1u l=100u b=0 m=1
xrpd_2  rp_1  rp_2  GND rhigh w=1u l=100u b=0 m=1
xrpd_3  rp_2  rp_3  GND rhigh w=1u l=100u b=0 m=1
xrpd_4  rp_3  rp_4  GND rhigh w=1u l=100u b=0 m=1
xrpd_5  rp_4  rp_5  GND rhigh w=1u l=100u b=0 m=1
xrpd_6  rp_5  rp_6  GND rhigh w=1u l=100u b=0 m=1
xrpd_7  rp_6  rp_7  GND rhigh w=1u l=100u b=0 m=1
xrpd_8  rp_7  rp_8  GND rhigh w=1u l=100u b=0 m=1
xrpd_9  rp_8  rp_9  GND rhigh w=1u l=100u b=0 m=1
xrpd_10 rp_9  rp_10 GND rhigh w=1u l=100u b=0 m=1
xrpd_11 rp_10 rp_11 GND rhigh w=1u l=100u b=0 m=1
xrpd_12 rp_11 rp_12 GND rhigh w=1u l=100u b=0 m=1
xrpd_13 rp_12 rp_13 GND rhigh w=1u l=100u b=0 m=1
xrpd_14 rp_13 rp_14 GND rhigh w=1u l=100u b=0 m=1
xrpd_15 rp_14 GND   GND rhigh w=1u l=100u b=0 m=1

* ---- level detector ----
* MQN: 4u/2u, wide so it trips in weak inversion at ~0.5 V on RS and pulls Q hard low above
xmq_n  Q  RS GND GND sg13_hv_nmos w=4u l=2u ng=1 m=1
* weak pull-up, 2 x 0.3u/100u in series, gate RS: ~0.15 uA at RS=0, tens of nA when RS high
xmq_p1 Q  RS QP  VIN sg13_hv_pmos w=0.3u l=100u ng=1 m=1
xmq_p2 QP RS VIN VIN sg13_hv_pmos w=0.3u l=100u ng=1 m=1

* CQ: ~0.35 pF from Q to VIN, holds Q at VIN (RDY low) during a fast VIN ramp,
*     before the weak pull-up can charge Q
xcq    Q VIN cap_cmim w=15u l=15u
* ---- output inverter (RDY = not Q), N 4u/2u strong vs P 1u/2u: low trip point, so RDY
*      only goes high when Q is pulled hard low; long L limits crossover current ----
xmi_n  RDY Q GND GND sg13_hv_nmos w=4u l=2u ng=1 m=1
xmi_p  RDY Q VIN VIN sg13_hv_pmos w=1u l=2u ng=1 m=1

.ends gdr_bias

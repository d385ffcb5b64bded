.subckt gdr_bias VIN GND IREF IBG IBE RDY VG

* INPUT DIODE
* Self-cascode unit, 0.5 uA: the 4 x wider upper half holds the lower one at a small VSD, an
* output resistance near a cascode's with 0.3 V of headroom and no bias branch of its own.
xmd_a D1M IREF VIN VIN sg13_hv_pmos w=2u l=10u ng=1 m=2   ; 2 units carry IREF, moderate inversion
xmd_b IREF IREF D1M VIN sg13_hv_pmos w=8u l=10u ng=1 m=2   ; 4 x the lower half's W/L

* GAIN STAGE CURRENT
xmg_a G1M IREF VIN VIN sg13_hv_pmos w=2u l=10u ng=1 m=4   ; 4 units = 2 uA
xmg_b IBG IREF G1M VIN sg13_hv_pmos w=8u l=10u ng=1 m=4

* ERROR AMPLIFIER CURRENT
* IBE sinks dVGS/RS of two NMOS at unequal density, less a copy of IREF. dVGS/RS rises with
* absolute temperature and follows IREF only by the log of its value; the subtracted copy
* steepens the slope and takes out part of IREF's rise at the fast corner.
xmp_a P1M IREF VIN VIN sg13_hv_pmos w=2u l=10u ng=1 m=2   ; 2 units = 1 uA into the diode
xmp_b NA IREF P1M VIN sg13_hv_pmos w=8u l=10u ng=1 m=2
xmna NA NA GND GND sg13_hv_nmos w=20u l=2u ng=1 m=1   ; weak inversion at 1 uA
xmnb IBE NA NS GND sg13_hv_nmos w=480u l=2u ng=24 m=1   ; 24 x xmna: dVGS about 50 mV at 5.8 uA
xrs NS GND GND rppd w=0.5u l=16u b=0 m=1   ; RS, 8.3 kOhm: rppd for its small sheet spread and TC
xms_a S1M IREF VIN VIN sg13_hv_pmos w=2u l=10u ng=1 m=4   ; 4 units = 2 uA subtracted, the shaping knob
xms_b IBE IREF S1M VIN sg13_hv_pmos w=8u l=10u ng=1 m=4

* READY SENSE
xmr_a R1M IREF VIN VIN sg13_hv_pmos w=2u l=10u ng=1 m=1   ; 1 unit = 0.5 uA
xmr_b RS IREF R1M VIN sg13_hv_pmos w=8u l=10u ng=1 m=1
* RS sits at 1.1 V at full IREF and xmq_n trips near 0.55 V, so RDY rises near half of IREF;
* the rhigh sheet moves that point by up to 25 %.
xrpd_1 RS rp_1 GND rhigh w=1u l=100u b=0 m=1   ; 15 units, 2.2 MOhm: RS at 1.1 V at full IREF
xrpd_2 rp_1 rp_2 GND rhigh w=1u l=100u b=0 m=1
xrpd_3 rp_2 rp_3 GND rhigh w=1u l=100u b=0 m=1
xrpd_4 rp_3 rp_4 GND rhigh w=1u l=100u b=0 m=1
xrpd_5 rp_4 rp_5 GND rhigh w=1u l=100u b=0 m=1
xrpd_6 rp_5 rp_6 GND rhigh w=1u l=100u b=0 m=1
xrpd_7 rp_6 rp_7 GND rhigh w=1u l=100u b=0 m=1
xrpd_8 rp_7 rp_8 GND rhigh w=1u l=100u b=0 m=1
xrpd_9 rp_8 rp_9 GND rhigh w=1u l=100u b=0 m=1
xrpd_10 rp_9 rp_10 GND rhigh w=1u l=100u b=0 m=1
xrpd_11 rp_10 rp_11 GND rhigh w=1u l=100u b=0 m=1
xrpd_12 rp_11 rp_12 GND rhigh w=1u l=100u b=0 m=1
xrpd_13 rp_12 rp_13 GND rhigh w=1u l=100u b=0 m=1
xrpd_14 rp_13 rp_14 GND rhigh w=1u l=100u b=0 m=1
xrpd_15 rp_14 GND GND rhigh w=1u l=100u b=0 m=1

* LEVEL DETECTOR
xmq_n Q RS GND GND sg13_hv_nmos w=4u l=2u ng=1 m=1   ; trips in weak inversion near 0.5 V on RS
xmq_p1 Q RS QP VIN sg13_hv_pmos w=0.3u l=100u ng=1 m=1   ; weak pull-up, 0.15 uA at RS = 0
xmq_p2 QP RS VIN VIN sg13_hv_pmos w=0.3u l=100u ng=1 m=1
xcqp QP VIN cap_cmim w=6u l=6u   ; 55 fF holds the inner node: bare, it was driven to -9.4 V in a 10 us ramp
xcq Q VIN cap_cmim w=15u l=15u   ; 0.35 pF holds Q at VIN (RDY low) through a fast VIN ramp

* READY OUTPUT
* A ratioed stage in place of an inverter: the pull-up's gate sits at IREF, one VSG below VIN,
* and the pull-down's cascode at VG, so that no gate holds VIN against GND once RDY is high.
xmo_p RDY IREF VIN VIN sg13_hv_pmos w=2u l=10u ng=1 m=1   ; one unit, 0.5 uA: off until IREF starts, so RDY stays low
xmo_c RDY VG RX GND sg13_hv_nmos w=2u l=1u ng=1 m=1   ; cascode: RX stays below VG - Vth
xmo_n RX Q GND GND sg13_hv_nmos w=2u l=1u ng=1 m=1   ; sinks many units while Q is high

* GATE RAIL
* VG = 7/8 VIN from a ratio of like resistors, 2.36 to 3.15 V over the input range at every
* corner; it needs no bias, so it is there before IREF starts, and it carries only gate charge.
xrg_1 VIN rg_1 GND rhigh w=0.5u l=100u b=0 m=1   ; 32 units of 0.3 MOhm: 0.35 uA at 3.3 V
xrg_2 rg_1 rg_2 GND rhigh w=0.5u l=100u b=0 m=1
xrg_3 rg_2 rg_3 GND rhigh w=0.5u l=100u b=0 m=1
xrg_4 rg_3 VG GND rhigh w=0.5u l=100u b=0 m=1
xrg_5 VG rg_5 GND rhigh w=0.5u l=100u b=0 m=1
xrg_6 rg_5 rg_6 GND rhigh w=0.5u l=100u b=0 m=1
xrg_7 rg_6 rg_7 GND rhigh w=0.5u l=100u b=0 m=1
xrg_8 rg_7 rg_8 GND rhigh w=0.5u l=100u b=0 m=1
xrg_9 rg_8 rg_9 GND rhigh w=0.5u l=100u b=0 m=1
xrg_10 rg_9 rg_10 GND rhigh w=0.5u l=100u b=0 m=1
xrg_11 rg_10 rg_11 GND rhigh w=0.5u l=100u b=0 m=1
xrg_12 rg_11 rg_12 GND rhigh w=0.5u l=100u b=0 m=1
xrg_13 rg_12 rg_13 GND rhigh w=0.5u l=100u b=0 m=1
xrg_14 rg_13 rg_14 GND rhigh w=0.5u l=100u b=0 m=1
xrg_15 rg_14 rg_15 GND rhigh w=0.5u l=100u b=0 m=1
xrg_16 rg_15 rg_16 GND rhigh w=0.5u l=100u b=0 m=1
xrg_17 rg_16 rg_17 GND rhigh w=0.5u l=100u b=0 m=1
xrg_18 rg_17 rg_18 GND rhigh w=0.5u l=100u b=0 m=1
xrg_19 rg_18 rg_19 GND rhigh w=0.5u l=100u b=0 m=1
xrg_20 rg_19 rg_20 GND rhigh w=0.5u l=100u b=0 m=1
xrg_21 rg_20 rg_21 GND rhigh w=0.5u l=100u b=0 m=1
xrg_22 rg_21 rg_22 GND rhigh w=0.5u l=100u b=0 m=1
xrg_23 rg_22 rg_23 GND rhigh w=0.5u l=100u b=0 m=1
xrg_24 rg_23 rg_24 GND rhigh w=0.5u l=100u b=0 m=1
xrg_25 rg_24 rg_25 GND rhigh w=0.5u l=100u b=0 m=1
xrg_26 rg_25 rg_26 GND rhigh w=0.5u l=100u b=0 m=1
xrg_27 rg_26 rg_27 GND rhigh w=0.5u l=100u b=0 m=1
xrg_28 rg_27 rg_28 GND rhigh w=0.5u l=100u b=0 m=1
xrg_29 rg_28 rg_29 GND rhigh w=0.5u l=100u b=0 m=1
xrg_30 rg_29 rg_30 GND rhigh w=0.5u l=100u b=0 m=1
xrg_31 rg_30 rg_31 GND rhigh w=0.5u l=100u b=0 m=1
xrg_32 rg_31 GND GND rhigh w=0.5u l=100u b=0 m=1
xcg VG GND cap_cmim w=25u l=25u   ; 0.94 pF: a shifter's edge of a few fF moves VG by millivolts
.ends gdr_bias

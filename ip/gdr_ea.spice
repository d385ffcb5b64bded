.subckt gdr_ea VIN GND INP INN IBE RDY G CX

* BIAS
* IBE sinks the bias current from this diode, so every current of the amplifier scales with it
xmb2 IBE IBE VIN VIN sg13_hv_pmos w=80u l=1u ng=8 m=1   ; half the folding sources' W/L: 2 x IBE in each
xmb1 NB IBE VIN VIN sg13_hv_pmos w=10u l=1u ng=1 m=1   ; IBE/8 into the tail's diode
xmb0 NB NB GND GND sg13_hv_nmos w=5u l=2u ng=1 m=1   ; Vdsat about 0.1 V for the wide tail copy
xmt TAIL NB GND GND sg13_hv_nmos w=80u l=2u ng=8 m=1   ; 16 x xmb0 = 2 x IBE
xmb3 VBPC NB GND GND sg13_hv_nmos w=5u l=2u ng=1 m=1   ; 1:1 leg for the PMOS cascode bias
xmb4 VBPC VBPC PS4 VIN sg13_hv_pmos w=20u l=2u ng=2 m=1   ; current density of xm5, xm6
* Triode PMOS, 1/20 of xmb4's W/L: drops 0.16-0.22 V, the VSD of the folding sources, and
* leaves G room up to VIN - 0.41 V at light load, ff, 125 C.
xmb5 PS4 VBPC VIN VIN sg13_hv_pmos w=1u l=2u ng=1 m=1
xmb6 VBNC IBE VIN VIN sg13_hv_pmos w=10u l=1u ng=1 m=1   ; IBE/8 for the NMOS cascode bias
xmb7 VBNC VBNC NS7 GND sg13_hv_nmos w=1.5u l=1u ng=1 m=1   ; current density of xm9, xm10
xmb8 NS7 VBNC GND GND sg13_hv_nmos w=0.5u l=8u ng=1 m=1   ; triode, 0.3 V on the mirror devices xm7, xm8

* INPUT PAIR
xm1 FP INP TAIL GND sg13_hv_nmos w=40u l=1u ng=4 m=1   ; W/L 40, weak inversion: gm = IBE/(n UT) against the 8 pF Cc
xm2 FN INN TAIL GND sg13_hv_nmos w=40u l=1u ng=4 m=1   ; INP up takes current from FP, so G rises

* FOLDING SOURCES
xm3 FP IBE VIN VIN sg13_hv_pmos w=160u l=1u ng=16 m=1   ; 2 x IBE, saturated at the VSD set by xmb5
xm4 FN IBE VIN VIN sg13_hv_pmos w=160u l=1u ng=16 m=1

* CASCODES AND MIRROR
xm5 DP VBPC FP VIN sg13_hv_pmos w=160u l=2u ng=16 m=1   ; small Vdsat at the top of the G swing
xm6 G VBPC FN VIN sg13_hv_pmos w=160u l=2u ng=16 m=1
xm9 DP VBNC NBP GND sg13_hv_nmos w=12u l=1u ng=1 m=1   ; G down to 0.6 V (1.3 V needed at 5 mA, ss, -40 C, 2.7 V)
xm10 G VBNC NBN GND sg13_hv_nmos w=12u l=1u ng=1 m=1
xm7 NBP DP GND GND sg13_hv_nmos w=12u l=4u ng=1 m=1   ; long for output resistance and matching
xm8 NBN DP GND GND sg13_hv_nmos w=12u l=4u ng=1 m=1

* RELEASE BOOST
* A second pair sees the same input and is off while the loop is settled: its INP side carries
* half of its tail, and a source of 0.6 of the tail holds node BZ at VIN. Once VSENSE runs
* 10 to 20 mV above VSREF, the excess over that source flows in the diode xmz and is copied
* 16 times into G and 800 times into a sink at VSENSE. The small-signal loop never sees either.
xmzt BT NB GND GND sg13_hv_nmos w=40u l=2u ng=4 m=1   ; 8 x xmb0 = IBE, tail of the boost pair
xmza BZ INP BT GND sg13_hv_nmos w=40u l=1u ng=4 m=1   ; weak inversion for a sharp threshold
xmzb VIN INN BT GND sg13_hv_nmos w=40u l=1u ng=4 m=1
xmzc BZ IBE VIN VIN sg13_hv_pmos w=48u l=1u ng=4 m=1   ; 0.6 of the boost tail: sets the threshold
xmz BZ BZ VIN VIN sg13_hv_pmos w=2u l=1u ng=1 m=1

* BOOST INTO G AND ITS BRAKE
* The boost reaches G through a 1/25 replica of the pass device, so it can never source more
* than the pass current over 25: it fades out as the pass turns off, instead of driving G past
* the light-load level and leaving a dip after the release.
xmzr BR G VIN VIN sg13_hv_pmos w=40u l=0.5u ng=1 m=1   ; pass W/L over 25: 4 uA at 0.1 mA
xmzo G BZ BR VIN sg13_hv_pmos w=32u l=1u ng=4 m=1   ; 16 x xmz

* RELEASE SINK
* Takes the charge that the pass device delivers while G is still rising straight from the
* output, through the sense line: 100 pF rises 10 mV for each microampere-microsecond.
xmzs KS BZ VIN VIN sg13_hv_pmos w=32u l=1u ng=4 m=1   ; 16 x xmz into the sink's diode
xmzk KD VBPC KS VIN sg13_hv_pmos w=32u l=1u ng=4 m=1   ; cascode at VBPC: xmzs held 3.2 V gate to drain without it at 3.6 V
xmkd KD KD GND GND sg13_hv_nmos w=2u l=1u ng=1 m=1
xmk INP KD GND GND sg13_hv_nmos w=100u l=1u ng=10 m=1   ; 50 x xmkd, off (KD near 0.2 V) while settled

* START-UP HOLD
* While RDY is low the folding nodes and BZ are held at VIN: with no current in them, IBE's
* rise at the bias start-up coupled them 74 mV above VIN, past the input pair's ramp limit.
xmh1 FP RDY VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 m=1
xmh2 FN RDY VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 m=1
xmh3 BZ RDY VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 m=1
xms G RDY VIN VIN sg13_hv_pmos w=4u l=0.5u ng=1 m=1   ; G within 20 mV of VIN against the full folding current
* One long gate, not a stack: a stack's inner nodes float once a device turns off, and one was
* driven to -10 V in the start-up transient and stalled the simulation. Its gate is the NMOS
* cascode bias, about 1 V while biased, so it holds at most VIN - 1 V; with no bias VBNC falls
* to GND and the pull-up holds G at VIN.
xmu1 G VBNC VIN VIN sg13_hv_pmos w=0.3u l=1200u ng=1 m=1   ; weak: no bias means no pass current

* COMPENSATION NODE
xrl G CX GND rhigh w=4u l=0.5u b=0 m=1   ; direct Miller: CX is G through 0.2 kOhm, in series with Rz
.ends gdr_ea

* gdr_pass - Geodrop pass device and Miller compensation capacitor (IHP SG13G2, sg13_hv only)
* Pins: VIN   input supply 2.7-3.6 V (pass source and body)
*       G     pass gate, driven by gdr_ea
*       VOUT  regulated 1.20 V output, 0.1-5 mA into 100 pF
*       CX    compensation node of gdr_ea (direct Miller: CX is tied to G inside gdr_ea)
* Compensation: VOUT -> Cc -> Rz -> CX. With gdr_ea gm1 ~40 uS the loop crosses at gm1/Cc ~1.6 MHz;
* Rz puts a left-half-plane zero near 7 MHz (cancels the Miller right-half-plane zero).
.subckt gdr_pass VIN G VOUT CX
* Pass PMOS, sized by light-load gm, not by drive: W/L = 1000u/0.5u = 2000, weak inversion at 0.1 mA.
*   gm(0.1 mA) = 1.52 mS at tt 125 C (1.54 mS ff 125 C) -> output pole gm/100 pF ~2.4 MHz.
*   5 mA at ss, -40 C, 2.7 V needs VSG = 1.10 V (G = 1.6 V, inside the 1.3 V limit).
*   Leakage at ff, 125 C, 3.6 V with G = VIN: 73 nA (well under 0.1 mA).
*   ng=100: 10 um fingers; gate load on G is 1.1-1.9 pF.
xmp VOUT G VIN VIN sg13_hv_pmos w=1000u l=0.5u ng=100 m=1
* Cc = 4.0 pF cmim (51u x 51u): small enough that the EA's 8 uA moves G at > 1.2 V/us
*   (G node = Cc + pass gate ~6 pF), large enough for pole splitting against the 100 pF load.
xcc1 VOUT NZ cap_cmim w=51u l=51u
* Rz = 5.8 kOhm rhigh (1u x 3.8u, ~4 squares): LHP zero 1/(Cc*(Rz - 1/gm_pass)) ~7 MHz at light load,
*   adds phase near the 1.3-2.2 MHz crossover; kept low so the heavy-load crossover stays near 2 MHz.
xrz NZ CX GND rhigh w=1u l=3.8u b=0 m=1
.ends gdr_pass

* geodrop: the Geodrop regulator, top level (not a listed cell; benches .include it).
* Ports: VIN VOUT VSENSE GND T5 T4 T3 T2 T1 T0
*   VSENSE : the error amplifier's sense input, joined to VOUT at the load in every bench
*            but the loop bench, which breaks the regulator loop there.
*   T5..T0 : static trim code at VIN/GND levels (T5 = MSB); code 32 = 100000 is mid code.
* The gain stage's FBI and FBO are joined here (net FB); the gainloop bench breaks them.
* Junction areas and perimeters: every MOS device leaves as/ad/ps/pd at 0, so the kit's
* sg13_hv subcircuits compute them from w and ng (0.34 um end and 0.38 um shared diffusion,
* the kit's pre-layout geometry).
.subckt geodrop VIN VOUT VSENSE GND T5 T4 T3 T2 T1 T0
xref  VIN GND VREF IREF gdr_ref
xbias VIN GND IREF IBG IBE RDY gdr_bias
xgain VIN GND VREF IBG RDY FB FB T5 T4 T3 T2 T1 T0 VSREF gdr_gain
xea   VIN GND VSENSE VSREF IBE RDY G CX gdr_ea
xpass VIN G VOUT CX gdr_pass
.ends geodrop

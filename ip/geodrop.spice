.subckt geodrop VIN VOUT VSENSE GND T5 T4 T3 T2 T1 T0
xref  VIN GND VREF IREF gdr_ref
xbias VIN GND IREF IBG IBE RDY VG gdr_bias
xgain VIN GND VREF IBG RDY VG FB FB T5 T4 T3 T2 T1 T0 VSREF gdr_gain
xea   VIN GND VSENSE VSREF IBE RDY G CX gdr_ea
xpass VIN G VOUT CX gdr_pass
.ends geodrop

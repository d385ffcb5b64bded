.subckt geodrop VIN VOUT VSENSE GND T5 T4 T3 T2 T1 T0 TM VTRIM CLK RSTN START D5 D4 D3 D2 D1 D0 DONE
xref   VIN GND VREF IREF gdr_ref
xbias  VIN GND IREF IBG IBE RDY VG gdr_bias
xshift VIN GND VG VOUT TM T5 T4 T3 T2 T1 T0 D5 D4 D3 D2 D1 D0 S5 S4 S3 S2 S1 S0 TML gdr_shift
xgain  VIN GND VREF IBG RDY VG FB FB S5 S4 S3 S2 S1 S0 VSREF gdr_gain
xea    VIN GND VSENSE VSREF IBE RDY G CX gdr_ea
xpass  VIN G VOUT CX gdr_pass

* TRIM SEARCH
xcmp   VIN GND VOUT VSENSE VTRIM TML CMP gdr_cmp
xsar   CLK RSTN TML START CMP D5 D4 D3 D2 D1 D0 DONE VOUT GND gdr_sar
.ends geodrop

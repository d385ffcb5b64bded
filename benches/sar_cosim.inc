.subckt gdr_sar CLK RSTN TML START CMP D5 D4 D3 D2 D1 D0 DONE VDD VSS

* INPUT BUFFERS
xbclk   CLKB   CLK   VDD VSS sg13g2_buf_1
xbrstn  RSTNB  RSTN  VDD VSS sg13g2_buf_1
xbtml   TMLB   TML   VDD VSS sg13g2_buf_1
xbstart STARTB START VDD VSS sg13g2_buf_1
xbcmp   CMPB   CMP   VDD VSS sg13g2_buf_1

* BRIDGES AND LOGIC
* One threshold at half of 1.2 V: a band between in_low and in_high gives X, and Verilog takes
* 0 to X and X to 1 as two rising edges of the clock. The buffers on either side give VDD's levels.
* gdr_sar.vvp sits in the run folder: iverilog -g2012 -o gdr_sar.vvp rtl/gdr_sar.sv.
ain [CLKB RSTNB TMLB STARTB CMPB] [clk_d rstn_d tml_d start_d cmp_d] gdr_sar_in
alogic [clk_d rstn_d tml_d start_d cmp_d] [d5_d d4_d d3_d d2_d d1_d d0_d done_d] gdr_sar_rtl
aout [d5_d d4_d d3_d d2_d d1_d d0_d done_d] [D5A D4A D3A D2A D1A D0A DONEA] gdr_sar_out
.model gdr_sar_in adc_bridge in_low=0.6 in_high=0.6
.model gdr_sar_rtl d_cosim simulation="ivlng" sim_args=["gdr_sar.vvp"]
.model gdr_sar_out dac_bridge out_low=0 out_high=1.2 t_rise=1n t_fall=1n

* OUTPUT BUFFERS
xbd5   D5   D5A   VDD VSS sg13g2_buf_1
xbd4   D4   D4A   VDD VSS sg13g2_buf_1
xbd3   D3   D3A   VDD VSS sg13g2_buf_1
xbd2   D2   D2A   VDD VSS sg13g2_buf_1
xbd1   D1   D1A   VDD VSS sg13g2_buf_1
xbd0   D0   D0A   VDD VSS sg13g2_buf_1
xbdone DONE DONEA VDD VSS sg13g2_buf_1

.ends gdr_sar

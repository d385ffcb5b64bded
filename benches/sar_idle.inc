* The search's logic with TML low: its code held at 100000 and DONE low.  The RTL's flops
* are cleared while TML is low, so each output is a standard-cell buffer on the VOUT domain
* whose input sits at its rail.  The sar bench runs the logic itself (benches/sar_cosim.inc).
.subckt gdr_sar CLK RSTN TML START CMP D5 D4 D3 D2 D1 D0 DONE VDD VSS
xd5 D5 VDD VDD VSS sg13g2_buf_1
xd4 D4 VSS VDD VSS sg13g2_buf_1
xd3 D3 VSS VDD VSS sg13g2_buf_1
xd2 D2 VSS VDD VSS sg13g2_buf_1
xd1 D1 VSS VDD VSS sg13g2_buf_1
xd0 D0 VSS VDD VSS sg13g2_buf_1
xdone DONE VSS VDD VSS sg13g2_buf_1
.ends gdr_sar

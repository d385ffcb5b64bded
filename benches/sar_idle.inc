* The search's logic with TML low: its code held at 100000 and DONE low, from the kit's tie
* cells on the VOUT domain.  The sar bench runs the logic itself (benches/sar_cosim.inc).
.subckt gdr_sar CLK RSTN TML START CMP D5 D4 D3 D2 D1 D0 DONE VDD VSS
xd5 D5 VDD VSS sg13g2_tiehi
xd4 D4 VDD VSS sg13g2_tielo
xd3 D3 VDD VSS sg13g2_tielo
xd2 D2 VDD VSS sg13g2_tielo
xd1 D1 VDD VSS sg13g2_tielo
xd0 D0 VDD VSS sg13g2_tielo
xdone DONE VDD VSS sg13g2_tielo
.ends gdr_sar

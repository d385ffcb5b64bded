.subckt gdr_pass VIN G VOUT CX

* PASS DEVICE
* Sized by its light-load gm, not by its drive: gm at 0.1 mA is 1.52 mS at 125 C, so the output
* pole stays near 2 MHz, and 5 mA at ss, -40 C, 2.7 V needs G at 1.6 V.
xmp VOUT G VIN VIN sg13_hv_pmos w=1000u l=0.5u ng=100 m=1   ; W/L 2000, 10 um fingers, 73 nA leakage at ff, 125 C, 3.6 V

* MILLER COMPENSATION
xcc1 VOUT NZ cap_cmim w=73u l=73u   ; Cc, 8 pF, eight times the gate: lifts the light-load pole toward gm/CL
xrz NZ CX GND rhigh w=1u l=3u b=0 m=1   ; Rz, 4.6 kOhm: left-half-plane zero near 5 MHz at light load
.ends gdr_pass

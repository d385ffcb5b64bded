* gdr_sink: the benches' load, a current sink of v(ctl) milliamperes (ctl is a voltage
* source in volts = mA, so that a DC sweep or a PWL can drive it).  Like a real sink it
* has a compliance: tanh(V/50 mV) makes its current fall to zero as VOUT falls to GND, so
* that in the operating point at VIN = 0 it does not pull VOUT some 24 V below GND, as an
* ideal source does (the transients that started from there failed: design-notes.md).
* Above 0.5 V it is the ideal sink to within 1e-8 of its current; at 1.2 V, 1e-20.
.subckt gdr_sink out gnd ctl
bsink out gnd i = v(ctl)*1m*tanh(v(out,gnd)/0.05)
.ends gdr_sink

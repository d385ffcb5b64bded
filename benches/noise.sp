Geodrop noise: output noise at VOUT, 10 Hz to 100 kHz, 1 mA, mid code (.noise)
* VIN from {vdd} through 1 Ohm, 100 pF cap_cmim and a 1 mA sink at VOUT, VSENSE tied at
* the load. vn_uv is the rms of the output noise density integrated over 10 Hz-100 kHz,
* printed only when VREF and VOUT are in their windows.
.include ip/geodrop.spice
vsrc vsrc 0 dc {vdd} ac 0
rsrc vsrc vin 1
xdut vin vout vout 0 t5 t4 t3 t2 t1 t0 geodrop
xcl vout 0 cap_cmim w=258.2u l=258.2u
iload vout 0 dc 1m
rt5 vin t5 1k
rt4 0 t4 1k
rt3 0 t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k
.nodeset v(xdut.vref)=0.9 v(xdut.fb)=0.9 v(xdut.xgain.vtop)=2.2 v(vout)=1.2 v(xdut.vsref)=1.2
.control
setplot const
let vo = 0
let vr = 0
op
let const.vo = v(vout)
let const.vr = v(xdut.vref)
noise v(vout) vsrc dec 20 10 100k
setplot noise2
let vn_uv = onoise_total*1e6
if const.vr < 0.8 | const.vr > 1.0 | const.vo < 1.0 | const.vo > 1.4
  echo "dead operating point: vn_uv not printed"
else
  echo "vn_uv = $&vn_uv"
end
.endc
.end

Geodrop loop: regulator loop gain broken at VSENSE, load {iload}
* Middlebrook's voltage injection: an AC source in series between VOUT and VSENSE. VSENSE
* drives only the error amplifier's input gate, so the injection is exact. The loop gain
* is T = -v(vout)/v(vsense); negative feedback gives T > 0 at low frequency. pm_deg and
* ugf_mhz are printed only if |T| >= 40 dB at 10 Hz with that sign, and the operating
* point has VREF and VOUT in their windows.
.include ip/geodrop.spice
vsrc vsrc 0 dc {vdd}
rsrc vsrc vin 1
xdut vin vout vsense 0 t5 t4 t3 t2 t1 t0 geodrop
xcl vout 0 cap_cmim w=258.2u l=258.2u
iload vout 0 dc {iload}
vinj vsense vout dc 0 ac 1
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
ac dec 40 10 1g
let t = -v(vout)/v(vsense)
let tdb = db(t)
let tph = 180/pi*cph(t)
let t0db = tdb[0]
let t0re = real(t[0])
meas ac ugf when tdb=0 fall=1
meas ac phu find tph at=ugf
if const.vr < 0.8 | const.vr > 1.0 | const.vo < 1.0 | const.vo > 1.4
  echo "dead operating point: loop figures not printed"
else
  echo "lf_gain_db = $&t0db"
  if t0db >= 40 & t0re > 0
    let pm_deg = 180 + phu
    let ugf_mhz = ugf/1e6
    echo "pm_deg = $&pm_deg"
    echo "ugf_mhz = $&ugf_mhz"
  else
    echo "loop gain below 40 dB or of the wrong sign: pm_deg not printed"
  end
end
.endc
.end

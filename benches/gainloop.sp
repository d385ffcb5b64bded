Geodrop gainloop: gain-stage loop (amplifier around the compensated divider) broken between FBO and FBI
vsrc vsrc 0 dc {vdd}
rsrc vsrc vin 1
cvin vin 0 1n
xref  vin 0 vref iref gdr_ref
xbias vin 0 iref ibg ibe rdy vg gdr_bias
xgain vin 0 vref ibg rdy vg fbi fbo t5 t4 t3 t2 t1 t0 vsref gdr_gain
xea   vin 0 vout vsref ibe rdy g cx gdr_ea
xpass vin g vout cx gdr_pass
vinj fbi fbo dc 0 ac 1
xcl vout 0 cap_cmim w=258.2u l=258.2u
iload vout 0 dc 1m
rt5 vin t5 1k
rt4 0 t4 1k
rt3 0 t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k
.param tdeck=27
.include benches/nodeset_gainloop.inc
.control
* NODESET AT THE DECK'S TEMPERATURE
alterparam tdeck = $temp
reset

* where Newton misses from the nodeset, the operating point comes from a 10 us supply ramp
optran 1 0 0 20n 120u 10u
setplot const
let vo = 0
let vr = 0
op
let const.vo = v(vout)
let const.vr = v(vref)
ac dec 40 10 1g
let t = -v(fbo)/v(fbi)
let tdb = db(t)
let tph = 180/pi*cph(t)
let t0db = tdb[0]
let t0re = real(t[0])
meas ac ugf when tdb=0 fall=1
meas ac phu find tph at=ugf
if const.vr < 0.55 | const.vr > 1.1 | const.vo < 0.85 | const.vo > 1.55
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

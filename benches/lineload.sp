Geodrop lineload: output over VIN 2.7..3.6 V x load 0.1..5 mA at mid code (DC)
* VIN through 1 Ohm, 100 pF cap_cmim and the sink at VOUT, VSENSE tied at the load,
* trim pins at mid code 32 (100000) through 1 kOhm. shift_mv = largest - smallest VOUT,
* printed only when every point has VREF and VOUT in their windows (a dead point voids it).
.include ip/geodrop.spice
vsrc vsrc 0 dc 3.3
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
* accumulators live in the const plot, which every operating point's plot can see
setplot const
let vmax = 0
let vmin = 10
let dead = 0
foreach vin 2.7 3.15 3.6
  foreach il 0.1m 1m 5m
    alter vsrc dc = $vin
    alter iload dc = $il
    op
    let vo = v(vout)
    let vr = v(xdut.vref)
    echo "point vin=$vin iload=$il vout=$&vo vref=$&vr"
    if vr < 0.8 | vr > 1.0 | vo < 1.0 | vo > 1.4
      let const.dead = 1
    end
    if vo > const.vmax
      let const.vmax = vo
    end
    if vo < const.vmin
      let const.vmin = vo
    end
  end
end
if const.dead = 0
  let shift_mv = (const.vmax - const.vmin)*1000
  echo "shift_mv = $&shift_mv"
else
  echo "dead operating point: shift_mv not printed"
end
.endc
.end

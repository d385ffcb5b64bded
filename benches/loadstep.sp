Geodrop loadstep: 0.5 -> 5 mA with a 1 us edge, then released 5 -> 0.5 mA (transient)
* VIN from {vdd} through 1 Ohm, 100 pF cap_cmim and the sink at VOUT, VSENSE tied at the
* load, mid code 32. undershoot_mv: output before the step less its lowest point after it;
* release_peak_v: highest output after the release. Printed only when VREF and VOUT sit in
* their windows just before the step (a dead operating point voids the run).
.include ip/geodrop.spice
vsrc vsrc 0 dc {vdd}
rsrc vsrc vin 1
xdut vin vout vout 0 t5 t4 t3 t2 t1 t0 geodrop
xcl vout 0 cap_cmim w=258.2u l=258.2u
iload vout 0 pwl(0 0.5m 30u 0.5m 31u 5m 70u 5m 71u 0.5m)
rt5 vin t5 1k
rt4 0 t4 1k
rt3 0 t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k
.nodeset v(xdut.vref)=0.9 v(xdut.fb)=0.9 v(xdut.xgain.vtop)=2.2 v(vout)=1.2 v(xdut.vsref)=1.2
.control
save v(vout) v(xdut.vref)
tran 20n 110u 0 20n
meas tran vpre find v(vout) at=29.9u
meas tran rpre find v(xdut.vref) at=29.9u
meas tran vlow min v(vout) from=30u to=70u
meas tran vhigh max v(vout) from=70u to=110u
if rpre < 0.8 | rpre > 1.0 | vpre < 1.0 | vpre > 1.4
  echo "dead operating point before the step: figures not printed"
else
  let undershoot_mv = (vpre - vlow)*1000
  echo "undershoot_mv = $&undershoot_mv"
  echo "release_peak_v = $&vhigh"
end
.endc
.end

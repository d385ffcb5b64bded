Geodrop iq: input current less load current, 0.1 mA load, from a transient that ramps VIN from 0
.include ip/geodrop.spice
.include benches/sink.inc
.include benches/testoff.inc
vsrc vsrc 0 pwl(0 0 10u {vdd})
rsrc vsrc vin 1
cvin vin 0 1n
xdut vin vout vout 0 t5 t4 t3 t2 t1 t0 tm vtrim clk rstn start d5 d4 d3 d2 d1 d0 done geodrop
xcl vout 0 cap_cmim w=258.2u l=258.2u
xload vout 0 il gdr_sink
vil il 0 dc 0.1
rt5 vin t5 1k
rt4 0 t4 1k
rt3 0 t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k
.control
save v(vout) v(xdut.vref) i(vsrc)
tran 50n 200u 0 200n
* a measure that fails (a run cut short) leaves these at 0, which reads as a dead state
let isup = 0
let vo = 0
let vr = 0
meas tran isup avg i(vsrc) from=180u to=200u
meas tran vo find v(vout) at=200u
meas tran vr find v(xdut.vref) at=200u
if vr < 0.55 | vr > 1.1 | vo < 0.85 | vo > 1.55 | isup = 0
  echo "dead state at 200 us: iq_ua not printed"
else
  let iq_ua = (-isup - 0.1m)*1e6
  echo "iq_ua = $&iq_ua"
end
.endc
.end

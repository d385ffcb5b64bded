Geodrop lineload: output over VIN 2.7..3.6 V x load 0.1..5 mA at mid code (DC)
.include ip/geodrop.spice
.include benches/sink.inc
.include benches/testoff.inc
vsrc vsrc 0 dc {vdd}
rsrc vsrc vin 1
cvin vin 0 1n
xdut vin vout vout 0 t5 t4 t3 t2 t1 t0 tm vtrim clk rstn start d5 d4 d3 d2 d1 d0 done geodrop
xcl vout 0 cap_cmim w=258.2u l=258.2u
xload vout 0 il gdr_sink
vil il 0 dc 1
rt5 vin t5 1k
rt4 0 t4 1k
rt3 0 t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k
* START POINT
.param tdeck=27
.include benches/nodeset.inc
.control
* NODESET AT THE DECK'S TEMPERATURE
alterparam tdeck = $temp
reset

* where Newton misses from the nodeset, the operating point comes from a 10 us supply ramp
optran 1 0 0 20n 120u 10u

* Two nested DC sweeps from the corner's own supply, where the nodeset lies: VIN up to 3.6 V
* and down to 2.7 V in 0.15 V steps, inside the load in 15 steps of 0.35 mA (0.1 to 5.0 mA).
* Each point starts from the last one's solution; Newton from the nodeset at another supply,
* and the load's jump back from 5 to 0.1 mA with the sweeps nested the other way round,
* failed (design-notes.md). Eight VIN values a load, 120 points; fewer void the run.
setplot const
let npts = 0
let vomax = 0
let vomin = 10
let vrmax = 0
let vrmin = 10
let vd = @vsrc[dc]
dc vsrc $&const.vd 3.61 0.15 vil 0.1 5.01 0.35
let const.npts = length(v(vout))
let const.vomax = vecmax(v(vout))
let const.vomin = vecmin(v(vout))
let const.vrmax = vecmax(v(xdut.vref))
let const.vrmin = vecmin(v(xdut.vref))
dc vsrc $&const.vd 2.69 -0.15 vil 0.1 5.01 0.35
let npts = const.npts + length(v(vout))
let a = vecmax(v(vout))
let vomax = (a + const.vomax + abs(a - const.vomax))/2
let a = vecmin(v(vout))
let vomin = (a + const.vomin - abs(a - const.vomin))/2
let a = vecmax(v(xdut.vref))
let vrmax = (a + const.vrmax + abs(a - const.vrmax))/2
let a = vecmin(v(xdut.vref))
let vrmin = (a + const.vrmin - abs(a - const.vrmin))/2
echo "points $&npts: vout $&vomin to $&vomax, vref $&vrmin to $&vrmax"
if npts < 120 | vrmin < 0.55 | vrmax > 1.1 | vomin < 0.85 | vomax > 1.55
  echo "dead or missing operating point: shift_mv not printed"
else
  let shift_mv = (vomax - vomin)*1000
  echo "shift_mv = $&shift_mv"
end
.endc
.end

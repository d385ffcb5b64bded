Geodrop lineload: output over VIN 2.7..3.6 V x load 0.1..5 mA at mid code (DC)
.include ip/geodrop.spice
.include benches/sink.inc
.include benches/testoff.inc
vsrc vsrc vpo dc {vdd}
bpo vpo 0 v = -{vdd} + pwl(v(path), 0,{vdd}, 3,{vdd}, 9,3.6, 15,2.7, 16,2.7, 22,3.6, 23,3.6,
+ 29,2.7, 30,2.7, 36,3.6, 37,3.6, 43,2.7, 44,2.7, 50,3.6, 51,3.6, 57,2.7, 58,2.7, 64,3.6, 65,3.6,
+ 71,2.7, 72,2.7, 78,3.6, 79,3.6, 85,2.7, 86,2.7, 92,3.6, 93,3.6, 99,2.7, 100,2.7, 106,3.6,
+ 107,3.6, 113,2.7)
rsrc vsrc vin 1
cvin vin 0 1n
xdut vin vout vout 0 t5 t4 t3 t2 t1 t0 tm vtrim clk rstn start d5 d4 d3 d2 d1 d0 done geodrop
xcl vout 0 cap_cmim w=258.2u l=258.2u
xload vout 0 il gdr_sink
vil il ilo dc 1
bilo ilo 0 v = -1 + pwl(v(path), 0,1, 3,0.1, 15,0.1, 16,0.45, 22,0.45, 23,0.8, 29,0.8, 30,1.15,
+ 36,1.15, 37,1.5, 43,1.5, 44,1.85, 50,1.85, 51,2.2, 57,2.2, 58,2.55, 64,2.55, 65,2.9, 71,2.9,
+ 72,3.25, 78,3.25, 79,3.6, 85,3.6, 86,3.95, 92,3.95, 93,4.3, 99,4.3, 100,4.65, 106,4.65, 107,5,
+ 113,5)
vpath path 0 dc 0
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

* ONE PATH THROUGH THE GRID
* VIN and the load follow one swept source, so each point starts from the last one's solution
* and no step is larger than 75 mV or 0.175 mA. From the corner's supply and 1 mA, where the
* nodeset lies, the load falls to 0.1 mA and VIN goes up to 3.6 V and down to 2.7 V; then each
* 0.35 mA step of the load is taken at one end of the VIN range and VIN crosses it to the other.
* The nested sweeps used before jumped back from 3.6 to 3.3 V at each load, and at 125 C that
* jump fell on the reference's zero-current state (design-notes.md). 227 points; fewer void the
* run.
dc vpath 0 113 0.5
let npts = length(v(vout))
let vomax = vecmax(v(vout))
let vomin = vecmin(v(vout))
let vrmax = vecmax(v(xdut.vref))
let vrmin = vecmin(v(xdut.vref))
echo "points $&npts: vout $&vomin to $&vomax, vref $&vrmin to $&vrmax"
if npts < 227 | vrmin < 0.55 | vrmax > 1.1 | vomin < 0.85 | vomax > 1.55
  echo "dead or missing operating point: shift_mv not printed"
else
  let shift_mv = (vomax - vomin)*1000
  echo "shift_mv = $&shift_mv"
end
.endc
.end

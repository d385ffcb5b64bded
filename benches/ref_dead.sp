Geodrop ref_dead: the reference alone leaves its zero-current state, set by .nodeset and from rest
.csparam vdd={vdd}
vsrc vsrc 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
rsrc vsrc vin 1
cvin vin 0 1n
xref vin 0 vref iref gdr_ref
xda da iref vin vin sg13_hv_pmos w=2u l=10u ng=1 m=2
xdb iref iref da vin sg13_hv_pmos w=8u l=10u ng=1 m=2
xload vref 0 cap_cmim w=25.82u l=25.82u

* ZERO-CURRENT STATE
.nodeset v(xref.ga)={vdd} v(xref.xs)={vdd} v(xref.gs)={vdd} v(xref.dbc)={vdd} v(xref.db)=0
+ v(xref.pd)={vdd} v(vref)=0 v(xref.vb)=0 v(xref.su)=0 v(iref)={vdd} v(da)={vdd}

.control
tran 100n 200u 0 500n
let held_v = 0
meas tran held_v find v(vref) at=200u
echo "held_v = $&held_v"
set held = $&held_v

* The operating point from the nodeset is reached through ngspice's fallbacks (gmin and source
* stepping), which can land live whatever the start-up does; a ramp from rest cannot, so the
* start-up is judged there too: the operating point at VIN = 0 holds every node at 0.
reset
alter @vsrc[dc] = 0
alter @vsrc[pwl] = [ 0 0 10u $&vdd 1 $&vdd ]
tran 100n 200u 0 500n
let rest_v = 0
meas tran rest_v find v(vref) at=200u
echo "rest_v = $&rest_v"

let vref_v = rest_v
if $held < rest_v
  let vref_v = $held
end
echo "vref_v = $&vref_v"
.endc
.end

Geodrop ref_dead: the reference alone leaves a nodeset at its zero-current state
vsrc vsrc 0 dc {vdd}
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
let vref_v = 0
meas tran vref_v find v(vref) at=200u
echo "vref_v = $&vref_v"
.endc
.end

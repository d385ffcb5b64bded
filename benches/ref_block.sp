Geodrop ref_block: the reference alone, VREF against VIN from 3.6 V down to 2.7 V
vsrc vsrc 0 dc 3.6
rsrc vsrc vin 1
cvin vin 0 1n
xref vin 0 vref iref gdr_ref
xda da iref vin vin sg13_hv_pmos w=2u l=10u ng=1 m=2
xdb iref iref da vin sg13_hv_pmos w=8u l=10u ng=1 m=2
xload vref 0 cap_cmim w=25.82u l=25.82u

* The core also holds a solution with no current: start the sweep at 3.6 V from the live one
.nodeset v(xref.ga)=2.96 v(xref.dbc)=3.05 v(xref.xs)=3.51 v(xref.gs)=2.29 v(xref.db)=0.89
+ v(xref.pd)=2.67 v(xref.pdm)=3.48 v(xref.pem)=3.48 v(xref.vb)=0.93 v(xref.su)=0.007
+ v(vref)=0.81 v(iref)=2.47 v(da)=3.42

.control
* Where no operating point converges from the nodeset (ss at -40 C), ngspice falls back to a
* transient from rest; give it 400 us, since its default 10 us stops before the start-up settles
optran 1 1 1 100n 400u 0
dc vsrc 3.6 2.7 -0.05
let vhigh = v(vref)[0]
let vlow = v(vref)[length(v(vref)) - 1]
echo "vref_high = $&vhigh"
echo "vref_low = $&vlow"

* A dead or runaway reference prints no figure, so the row fails
if vhigh > 0.55 & vhigh < 1.10 & vlow > 0.55 & vlow < 1.10
  let line_mv_per_v = abs(vhigh - vlow) / 0.9 * 1000
  echo "line_mv_per_v = $&line_mv_per_v"
end
.endc
.end

Geodrop gain_block: the gain stage alone at mid code, VSREF in its window
vsrc vsrc 0 dc {vdd}
rsrc vsrc vin 1
cvin vin 0 1n
vref vrefs 0 dc 0.81
rref vrefs vref 100k
ibg vin ibg dc 2u
rrdy vin rdy 1k
* Stand-in for gdr_bias's gate rail: 7/8 of the supply behind its 1.05 MOhm and 0.94 pF
vvg vgs 0 dc {0.875*vdd}
rvg vgs vg 1.05meg
cvg vg 0 0.94p
xgain vin 0 vref ibg rdy vg fb fb t5 t4 t3 t2 t1 t0 vsref gdr_gain
xload vsref 0 cap_cmim w=25.82u l=25.82u
rt5 vin t5 1k
rt4 0 t4 1k
rt3 0 t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k
.nodeset v(fb)=0.9 v(xgain.vtop)=2.2 v(vsref)=1.2
.control
op
let vsref_v = v(vsref)
let vtop_v = v(xgain.vtop)
echo "vsref_v = $&vsref_v"
echo "vtop_v = $&vtop_v"
.endc
.end

Geodrop refdead: the reference leaves a .nodeset at its zero-current state
.include ip/geodrop.spice
.include benches/sink.inc
.include benches/testoff.inc
vsrc vsrc 0 dc {vdd}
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
.nodeset v(xdut.xref.ga)={vdd} v(xdut.xref.xs)={vdd} v(xdut.xref.gs)={vdd} v(xdut.xref.dbc)={vdd}
+ v(xdut.xref.db)=0 v(xdut.xref.pd)={vdd} v(xdut.vref)=0 v(xdut.xref.vb)=0 v(xdut.xref.su)=0 v(xdut.iref)={vdd}
.control
* from the dead nodeset Newton may fail: the fallback transient then runs 100 us in 5 ns steps,
* since 100 ns steps stopped with 'timestep too small' at ff_hot and 10 ns steps at fast MOS
* with slow passives
optran 1 1 1 5n 100u 0
save v(xdut.vref) v(vout)
tran 100n 200u 0 500n
meas tran vref_v find v(xdut.vref) at=200u
meas tran vout_end find v(vout) at=200u
.endc
.end

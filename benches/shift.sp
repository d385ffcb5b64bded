Geodrop shift: the shifters and selectors alone on the gate rail's own impedance
.param vout=1.08
* At the header's reltol of 1e-4 the transient stopped with a timestep too small at node vg, in
* the ramp or at an input edge, at most corners. abstol at 1 pA suits the nA idle currents.
.option abstol=1e-12 reltol=1e-5
.csparam vdd_c={vdd}
.csparam vout_c={vout}

* SUPPLIES
* Every supply and pin ramps up from 0 over the first 10 us: a failed operating point would
* leave the latches wherever the fallback transient put them. The first change is at 50 us,
* four of the rail's time constants after the ramp.
vsrc vin 0 pwl(0 0 10u {vdd})
vlo vlo 0 pwl(0 0 10u {vout})
vlod vlo_dut 0 pwl(0 0 10u {vout})
* VG as gdr_bias gives it (32 rhigh units tapped 4 from VIN) with gdr_gain's reservoir. The
* bias block's 1.5 pF to VIN is left out, so the dip reads a little high.
vgs vgs 0 pwl(0 0 10u {0.875*vdd})
rvg vgs vg 1.05meg
cvg vg vin 9.1p
cvgg vg 0 0.22p

* PIN AMMETERS
vmin vin vin_dut dc 0
vmvg vg vg_dut dc 0

xdut vin_dut 0 vg_dut vlo_dut tm t5 t4 t3 t2 t1 t0 c5 c4 c3 c2 c1 c0 s5 s4 s3 s2 s1 s0 tml gdr_shift

* CODE FROM THE LOGIC'S OUTPUT CELLS
xb5 c5 cd5 vlo 0 sg13g2_buf_1
xb4 c4 cd4 vlo 0 sg13g2_buf_1
xb3 c3 cd3 vlo 0 sg13g2_buf_1
xb2 c2 cd2 vlo 0 sg13g2_buf_1
xb1 c1 cd1 vlo 0 sg13g2_buf_1
xb0 c0 cd0 vlo 0 sg13g2_buf_1

* LOADS
* Each S sees gdr_gain's pin clamp, keeper and inverter, copied here; TML a logic input.
.subckt trim_input s vg
xc i vg s 0 sg13_hv_nmos w=1u l=0.6u
xk i b vg vg sg13_hv_pmos w=0.5u l=2u
xip b i vg vg sg13_hv_pmos w=0.5u l=4u
xin b i 0 0 sg13_hv_nmos w=0.5u l=2u
.ends trim_input
xl5 s5 vg_dut trim_input
xl4 s4 vg_dut trim_input
xl3 s3 vg_dut trim_input
xl2 s2 vg_dut trim_input
xl1 s1 vg_dut trim_input
xl0 s0 vg_dut trim_input
xlt tmlx tml vlo 0 sg13g2_buf_1

* STIMULUS
* Every 10 us from 50 us: TM low through four T patterns; TM high through six codes, in which
* every shifter rises and falls and all six flip at once at 90 and 120 us; T changed under TM
* high; TM low, high and low again. The code ends at 100000.
vtm tm 0 pwl(0 0 10u 0 80u 0 80.02u {vdd} 160u {vdd} 160.02u 0 170u 0 170.02u {vdd} 190u {vdd} 190.02u 0)
vt5 t5 0 pwl(0 0 10u {vdd} 50u {vdd} 50.02u 0 60u 0 60.02u {vdd} 70u {vdd} 70.02u 0 150u 0 150.02u {vdd})
vt4 t4 0 pwl(0 0 10u 0 50u 0 50.02u {vdd} 70u {vdd} 70.02u 0 150u 0 150.02u {vdd})
vt3 t3 0 pwl(0 0 10u {vdd} 50u {vdd} 50.02u 0 60u 0 60.02u {vdd} 70u {vdd} 70.02u 0)
vt2 t2 0 pwl(0 0 10u 0 50u 0 50.02u {vdd} 70u {vdd} 70.02u 0)
vt1 t1 0 pwl(0 0 10u {vdd} 50u {vdd} 50.02u 0 60u 0 60.02u {vdd} 70u {vdd} 70.02u 0 150u 0 150.02u {vdd})
vt0 t0 0 pwl(0 0 10u 0 50u 0 50.02u {vdd} 70u {vdd} 70.02u 0 150u 0 150.02u {vdd})
vc5 cd5 0 pwl(0 0 10u {vout} 90u {vout} 90.02u 0 100u 0 100.02u {vout} 120u {vout} 120.02u 0 140u 0 140.02u {vout})
vc4 cd4 0 pwl(0 0 10u 0 90u 0 90.02u {vout} 100u {vout} 100.02u 0 110u 0 110.02u {vout} 120u {vout} 120.02u 0 130u 0 130.02u {vout} 140u {vout} 140.02u 0)
vc3 cd3 0 pwl(0 0 10u 0 90u 0 90.02u {vout} 100u {vout} 100.02u 0 110u 0 110.02u {vout} 120u {vout} 120.02u 0 140u 0 140.02u {vout} 180u {vout} 180.02u 0)
vc2 cd2 0 pwl(0 0 10u 0 90u 0 90.02u {vout} 100u {vout} 100.02u 0 110u 0 110.02u {vout} 120u {vout} 120.02u 0 130u 0 130.02u {vout} 140u {vout} 140.02u 0)
vc1 cd1 0 pwl(0 0 10u 0 90u 0 90.02u {vout} 100u {vout} 100.02u 0 110u 0 110.02u {vout} 120u {vout} 120.02u 0 140u 0 140.02u {vout} 180u {vout} 180.02u 0)
vc0 cd0 0 pwl(0 0 10u 0 90u 0 90.02u {vout} 100u {vout} 100.02u 0 110u 0 110.02u {vout} 120u {vout} 120.02u 0 130u 0 130.02u {vout} 140u {vout} 140.02u 0)

.control
save v(vg) v(tm) v(tml) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(cd5) v(cd4) v(cd3) v(cd2) v(cd1) v(cd0)
save v(s5) v(s4) v(s3) v(s2) v(s1) v(s0) i(vmin) i(vmvg) i(vlod) i(vtm) i(vt5) i(vt4) i(vt3) i(vt2) i(vt1) i(vt0)
* 5 ns steps at most: with 20 ns, five shifters flipping together at 110 us stopped the run
* with a timestep too small (tt, 3.6 V)
tran 5n 210u 0 5n
if vecmax(time) lt 209.9u
  echo "transient stopped early: no figures"
  quit
end

* ERROR OF EACH OUTPUT
let mode = v(tm)/vdd_c
let e5 = abs(v(s5) - v(vg)*(mode*v(cd5)/vout_c + (1 - mode)*v(t5)/vdd_c))/(v(vg) + 1e-6)*100
let e4 = abs(v(s4) - v(vg)*(mode*v(cd4)/vout_c + (1 - mode)*v(t4)/vdd_c))/(v(vg) + 1e-6)*100
let e3 = abs(v(s3) - v(vg)*(mode*v(cd3)/vout_c + (1 - mode)*v(t3)/vdd_c))/(v(vg) + 1e-6)*100
let e2 = abs(v(s2) - v(vg)*(mode*v(cd2)/vout_c + (1 - mode)*v(t2)/vdd_c))/(v(vg) + 1e-6)*100
let e1 = abs(v(s1) - v(vg)*(mode*v(cd1)/vout_c + (1 - mode)*v(t1)/vdd_c))/(v(vg) + 1e-6)*100
let e0 = abs(v(s0) - v(vg)*(mode*v(cd0)/vout_c + (1 - mode)*v(t0)/vdd_c))/(v(vg) + 1e-6)*100
let el = abs(v(tml) - vout_c*mode)/vout_c*100
let worst = e5
let worst = worst + (e4 - worst)*(e4 gt worst)
let worst = worst + (e3 - worst)*(e3 gt worst)
let worst = worst + (e2 - worst)*(e2 gt worst)
let worst = worst + (e1 - worst)*(e1 gt worst)
let worst = worst + (e0 - worst)*(e0 gt worst)
let worst = worst + (el - worst)*(el gt worst)
let late = worst gt 10

* EACH INPUT CHANGE
let level_pct = 0
let settle_us = 0
let vg_dip_pct = 0
foreach tc 40e-6 50e-6 60e-6 70e-6 80e-6 90e-6 100e-6 110e-6 120e-6 130e-6 140e-6 150e-6 160e-6 170e-6 180e-6 190e-6
  let after = (time ge $tc + 2e-6) * (time lt $tc + 10e-6)
  let level = vecmax(worst*after)
  let level_pct = level_pct + (level - level_pct)*(level gt level_pct)
  if $tc gt 40e-6
    let span = (time ge $tc) * (time lt $tc + 10e-6)
    let settle = (vecmax(late*span*time) - $tc)*1e6
    let settle_us = settle_us + (settle - settle_us)*(settle gt settle_us)
    let before = (time gt $tc - 0.2e-6) * (time le $tc)
    let vg_before = vecmax(v(vg)*before)
    let vg_low = vecmin(v(vg)*span + 10*(1 - span))
    let dip = (vg_before - vg_low)/(0.875*vdd_c)*100
    let vg_dip_pct = vg_dip_pct + (dip - vg_dip_pct)*(dip gt vg_dip_pct)
  end
end

* IDLE CURRENT, TM LOW AT CODE 100000
let idd_na = 0
foreach w 46e-6 206e-6
  let idle = (time ge $w) * (time le $w + 4e-6)
  let amps = abs(mean(i(vmin)*idle)) + abs(mean(i(vmvg)*idle)) + abs(mean(i(vlod)*idle))
  let amps = amps + abs(mean(i(vtm)*idle)) + abs(mean(i(vt5)*idle)) + abs(mean(i(vt4)*idle))
  let amps = amps + abs(mean(i(vt3)*idle)) + abs(mean(i(vt2)*idle)) + abs(mean(i(vt1)*idle)) + abs(mean(i(vt0)*idle))
  let na = amps/mean(idle)*1e9
  let idd_na = idd_na + (na - idd_na)*(na gt idd_na)
end

echo "level_pct = $&level_pct"
echo "settle_us = $&settle_us"
echo "idd_na = $&idd_na"
echo "vg_dip_pct = $&vg_dip_pct"
.endc
.end

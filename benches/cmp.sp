Geodrop cmp: the search's comparator alone, offset, delay and currents
vsup vsup 0 dc {vdd}
rsup vsup vin 1
cvin vin 0 1n
vo vo 0 dc 1.2
vmo vo voutc dc 0
xdut vin 0 voutc inp inn en cmp gdr_cmp
xbuf cmpb cmp vo 0 sg13g2_buf_1
xbufl cmpl cmpb vo 0 sg13g2_buf_1
ven ens 0 pwl(0 0 50u 0 50.1u 1.2)
ren ens en 1k
vinn inns 0 dc 1.2032
rinn inns inn 1k
vinp inps 0 pwl(0 1.1932 100u 1.1932 1100u 1.2132 2100u 1.1932)
vset inpx inps pwl(0 0 1 0)
rinp inpx inp 1k
.control
save v(cmp) v(inp) v(inn) i(vsup) i(vmo)

* RAMPS: EN LOW, EN HIGH, INP UP AND DOWN
tran 0.1u 2100u 0 0.5u
meas tran isup_off avg i(vsup) from=40u to=50u
meas tran iout_off avg i(vmo) from=40u to=50u
meas tran isup_on avg i(vsup) from=90u to=100u
meas tran iout_on avg i(vmo) from=90u to=100u
meas tran cmp_up_start find v(cmp) at=100u
meas tran cmp_up_end find v(cmp) at=1100u
meas tran cmp_down_end find v(cmp) at=2100u
let ioff_na = (abs(isup_off) + abs(iout_off))*1e9
let ion_ua = (abs(isup_on) + abs(iout_on))*1e6
echo "ioff_na = $&ioff_na"
echo "ion_ua = $&ion_ua"

* A comparator with its inputs the wrong way round falls in the rising ramp, and may chatter
* across 0.6 V on the way; the levels at the ramps' ends keep such a crossing from counting.
* Without a trip of the right sense inside the ramps' +-10 mV, the offset is at least 10 mV,
* and that bound is printed; the other figures need both trips and are not printed.
if cmp_up_start < 0.2 & cmp_up_end > 1.0 & cmp_down_end < 0.2
  meas tran t_up when v(cmp)=0.6 rise=1 from=100u to=1100u
  meas tran t_down when v(cmp)=0.6 fall=1 from=1100u to=2100u
  meas tran inp_up find v(inp) at=t_up
  meas tran inn_up find v(inn) at=t_up
  meas tran inp_down find v(inp) at=t_down
  meas tran inn_down find v(inn) at=t_down
  let trip_up = inp_up - inn_up
  let trip_down = inp_down - inn_down

  * EDGES ON EACH RAMP
  * Every accepted time point is kept, so a toggle of a few ns still shows as two crossings.
  let high = v(cmp) gt 0.6
  let points = length(high)
  let flips = abs(high[1,points-1] - high[0,points-2])
  let after = time[1,points-1]
  let edges_up = floor(mean(flips*(after gt 100u)*(after le 1100u))*(points-1) + 0.5)
  let edges_down = floor(mean(flips*(after gt 1100u)*(after le 2100u))*(points-1) + 0.5)
  set edges_up = $&edges_up
  set edges_down = $&edges_down

  * SETTLING WAVEFORM: TAU 4 US FROM 10 MV AWAY TO 0.2 MV PAST THE MID TRIP
  * vset carries the offset and the settling in mV-sized numbers, so the PWL keeps its resolution.
  let centre = (trip_up + trip_down)/2
  let below = centre - 0.01
  let above = centre + 0.01
  set settle = ( 0 $&below 100u $&below )
  let step = 1
  while step <= 60
    let time_k = 100u + step*1u
    let level = centre + 0.0002 - 0.0102*exp(-step/4)
    set settle = ( $settle $&time_k $&level )
    let step = step + 1
  end
  set settle = ( $settle 300u $&level 300.1u $&above )
  let step = 1
  while step <= 60
    let time_k = 300.1u + step*1u
    let level = centre - 0.0002 + 0.0102*exp(-step/4)
    set settle = ( $settle $&time_k $&level )
    let step = step + 1
  end
  set settle_end = $&level

  let offset_mv = abs(trip_up + trip_down)/2*1e3
  let hyst_mv = (trip_up - trip_down)*1e3
  echo "offset_mv = $&offset_mv"
  echo "hyst_mv = $&hyst_mv"

  * STEPS: 50 MV TO 1 MV PAST EACH TRIP
  let up_from = 1.2032 + trip_up - 0.05
  let up_to = 1.2032 + trip_up + 0.001
  let down_from = 1.2032 + trip_down + 0.05
  let down_to = 1.2032 + trip_down - 0.001
  alter @vinp[pwl] = [ 0 $&up_from 150u $&up_from 150.1u $&up_to 180u $&up_to 180.1u $&down_from 210u $&down_from 210.1u $&down_to 240u $&down_to ]
  tran 0.02u 240u 0 0.1u
  meas tran t_rise when v(cmp)=0.6 rise=1 from=150u to=180u
  meas tran t_fall when v(cmp)=0.6 fall=1 from=210u to=240u
  let rise_us = (t_rise - 150.05u)*1e6
  let fall_us = (t_fall - 210.05u)*1e6
  let delay_us = max(rise_us, fall_us)
  echo "rise_us = $&rise_us"
  echo "fall_us = $&fall_us"
  echo "delay_us = $&delay_us"

  * SETTLING: RISING TO 300 US, FALLING TO 500 US
  alter @vinp[pwl] = [ 0 1.2032 500u 1.2032 ]
  alter @vset[pwl] = [ $settle 500u $settle_end ]
  * 0.1 us steps at most: at 0.5 us one ss_cold sample stopped with a timestep too small as CMP flipped
  tran 0.02u 500u 0 0.1u
  meas tran settle_high find v(cmp) at=300u
  meas tran settle_low find v(cmp) at=500u
  let high = v(cmp) gt 0.6
  let points = length(high)
  let flips = abs(high[1,points-1] - high[0,points-2])
  let after = time[1,points-1]
  let edges_rise = floor(mean(flips*(after gt 100u)*(after le 300u))*(points-1) + 0.5)
  let edges_fall = floor(mean(flips*(after gt 300u)*(after le 500u))*(points-1) + 0.5)
  echo "settle_high_v = $&settle_high"
  echo "settle_low_v = $&settle_low"

  * EXACTLY ONE EDGE ON EACH RAMP AND SETTLING
  let extra_edges = abs($edges_up - 1) + abs($edges_down - 1) + abs(edges_rise - 1) + abs(edges_fall - 1)
  echo "extra_edges = $&extra_edges"
else
  echo "CMP does not follow INP - INN through the ramps: offset_mv printed as 10, the ramps' reach"
  echo "offset_mv = 10"
end
.endc
.end

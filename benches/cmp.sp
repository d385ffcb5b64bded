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
rinp inps inp 1k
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
meas tran t_up when v(cmp)=0.6 rise=1 from=100u to=1100u
meas tran t_down when v(cmp)=0.6 fall=1 from=1100u to=2100u
meas tran inp_up find v(inp) at=t_up
meas tran inn_up find v(inn) at=t_up
meas tran inp_down find v(inp) at=t_down
meas tran inn_down find v(inn) at=t_down
let trip_up = inp_up - inn_up
let trip_down = inp_down - inn_down
let ioff_na = (abs(isup_off) + abs(iout_off))*1e9
let ion_ua = (abs(isup_on) + abs(iout_on))*1e6
echo "ioff_na = $&ioff_na"
echo "ion_ua = $&ion_ua"

* A comparator with its inputs the wrong way round falls in the rising ramp, and may chatter
* across 0.6 V on the way; the levels at the ramps' ends keep such a crossing from counting.
if cmp_up_start < 0.2 & cmp_up_end > 1.0 & cmp_down_end < 0.2
  let offset_mv = abs(trip_up + trip_down)/2*1e3
  echo "offset_mv = $&offset_mv"
else
  echo "CMP does not follow INP - INN through the ramps: offset_mv not printed"
end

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
.endc
.end

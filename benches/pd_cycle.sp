pipcal-lna whole circuit: pd during the search and after done

* POWER-DOWN AND PORT
* The first pulse comes after the MSB strobe and spans three clock edges, so
* the search restarts from its start code and ends at about 157 us. The second
* comes after the calibration error window of the restarted search.
vpd pd_source 0 pwl(0 0 31.5u 0 31.502u {vdd_logic} 37.5u {vdd_logic} 37.502u 0
+ 178.5u 0 178.502u {vdd_logic} 181.5u {vdd_logic} 181.502u 0)
vport emf 0 0

.save v(pd)

.control
tran 1u 192u
.endc

.include benches/top_common.spice

.control
* CODE AT DONE
let code_time = done + 1u
let done_code4 = -1
let done_code3 = -1
let done_code2 = -1
let done_code1 = -1
let done_code0 = -1
meas tran done_code4 find v(xdut.code4) at=$&code_time
meas tran done_code3 find v(xdut.code3) at=$&code_time
meas tran done_code2 find v(xdut.code2) at=$&code_time
meas tran done_code1 find v(xdut.code1) at=$&code_time
meas tran done_code0 find v(xdut.code0) at=$&code_time
let code_read = (done_code4 ge 0) * (done_code3 ge 0) * (done_code2 ge 0) * (done_code1 ge 0) * (done_code0 ge 0)
if code_read
  let code_at_done = 16 * (done_code4 gt threshold) + 8 * (done_code3 gt threshold) + 4 * (done_code2 gt threshold) + 2 * (done_code1 gt threshold) + (done_code0 gt threshold)
  let code_change = abs(cal_code - code_at_done)
  print code_at_done code_change
else
  echo "pd_cycle: the code at done could not be read"
end

* POWER-DOWN AFTER DONE
let pd_on = -1
let pd_off = -1
meas tran pd_on when v(pd)=$&threshold rise=2
meas tran pd_off when v(pd)=$&threshold fall=2
if (pd_on gt held) * (pd_off gt pd_on)
  let pd_from = pd_on + 1u
  meas tran pd_current avg i(vtap) from=$&pd_from to=$&pd_off
  let pd_current_ua = 1e6 * abs(pd_current)
  print pd_current_ua
else
  echo "pd_cycle: the second pd pulse does not follow the calibration error window"
end

* WAKE-UP
* The settled current is the mean of the last 2 us. The wake-up time runs
* from the fall of pd to the last crossing of the 1 % band.
let stop = time[length(time) - 1]
let final_from = stop - 2u
meas tran woken_current avg i(vtap) from=$&final_from to=$&stop
let deviation = abs(i(vtap) / woken_current - 1)
let wake_at = -1
meas tran wake_at when deviation=0.01 cross=last
let last_deviation = deviation[length(time) - 1]
if (pd_off gt 0) * (wake_at gt pd_off) * (last_deviation lt 0.01)
  let wake_time_us = 1e6 * (wake_at - pd_off)
  let wake_shift_pct = 100 * (woken_current / core_current - 1)
  print wake_time_us wake_shift_pct
else
  echo "pd_cycle: the core current did not settle after the second pd pulse"
end
.endc
.end

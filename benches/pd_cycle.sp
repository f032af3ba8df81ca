pipcal-lna whole circuit: pd during the search and after done

* POWER-DOWN AND PORT
* The first pulse rises within the MSB strobe (31 to 33 us) and spans three
* clock edges, so the MSB is decided on a dead bias and only a restart lands
* the right code. The restarted search ends at about 157 us, and the second
* pulse comes after its calibration error window.
vpd pd_source 0 pwl(0 0 31.5u 0 31.502u {vdd_logic} 37.5u {vdd_logic} 37.502u 0
+ 178.5u 0 178.502u {vdd_logic} 181.5u {vdd_logic} 181.502u 0)
vbypass bypass_source 0 0
vport emf 0 0

.save v(pd)

.control
tran 1u 192u
.endc

.include benches/top_common.spice

.control
* A failed meas leaves its vector as it was, so each one starts at a value
* that no run can give and is tested before use.
let unset = 1e99

* CODE AT DONE
let code_time = done + 1u
let done_code4 = unset
let done_code3 = unset
let done_code2 = unset
let done_code1 = unset
let done_code0 = unset
meas tran done_code4 find v(xdut.code4) at=$&code_time
meas tran done_code3 find v(xdut.code3) at=$&code_time
meas tran done_code2 find v(xdut.code2) at=$&code_time
meas tran done_code1 find v(xdut.code1) at=$&code_time
meas tran done_code0 find v(xdut.code0) at=$&code_time
if (done_code4 lt unset) * (done_code3 lt unset) * (done_code2 lt unset) * (done_code1 lt unset) * (done_code0 lt unset)
  let code_at_done = 16 * (done_code4 gt threshold) + 8 * (done_code3 gt threshold) + 4 * (done_code2 gt threshold) + 2 * (done_code1 gt threshold) + (done_code0 gt threshold)
  let code_change = abs(cal_code - code_at_done)
  print code_at_done code_change
else
  echo "pd_cycle: the code at done could not be read"
end

* POWER-DOWN AFTER DONE
let pd_on = unset
let pd_off = unset
let pd_current = unset
meas tran pd_on when v(pd)=$&threshold rise=2
meas tran pd_off when v(pd)=$&threshold fall=2
if (pd_off lt unset) * (pd_on gt held) * (pd_off gt pd_on)
  let pd_from = pd_on + 1u
  meas tran pd_current avg i(vtap) from=$&pd_from to=$&pd_off
end
if pd_current lt unset
  let pd_current_ua = 1e6 * abs(pd_current)
  print pd_current_ua
else
  echo "pd_cycle: no second pd pulse after the calibration error window"
end

* WAKE-UP
* The settled current is the mean of the last 2 us. The wake-up time runs
* from the fall of pd to the last crossing of the 1 % band.
let stop = time[length(time) - 1]
let final_from = stop - 2u
let woken_current = unset
let wake_at = unset
let last_deviation = unset
meas tran woken_current avg i(vtap) from=$&final_from to=$&stop
if woken_current lt unset
  let deviation = abs(i(vtap) / woken_current - 1)
  let last_deviation = deviation[length(time) - 1]
  meas tran wake_at when deviation=0.01 cross=last
end
if (wake_at lt unset) * (pd_off lt unset) * (wake_at gt pd_off) * (last_deviation lt 0.01)
  let wake_time_us = 1e6 * (wake_at - pd_off)
  let wake_shift_pct = 100 * (woken_current / core_current - 1)
  print wake_time_us wake_shift_pct
else
  echo "pd_cycle: the core current did not settle after the second pd pulse"
end
.endc
.end

* The including deck pulses one mode pin, names it in cycle_pin and saves its
* voltage. Include this file after top_common.spice.

.control
* A failed meas leaves its vector as it was, so each one starts at a value
* that no run can give and is tested before use.
let unset = 1e99

* SECOND PULSE
let pulse_on = unset
let pulse_off = unset
meas tran pulse_on when v($cycle_pin)=$&threshold rise=2
meas tran pulse_off when v($cycle_pin)=$&threshold fall=2
let pulse_seen = (pulse_off lt unset) * (pulse_on gt held) * (pulse_off gt pulse_on)

* HELD CODE
* The code is read 1 us after done and in the middle of the second pulse.
let time_done = done + 1u
let time_pulse = (pulse_on + pulse_off) / 2
foreach moment done pulse
  let code_time = time_$moment
  let code_read = 0
  let code_missing = 0
  let weight = 16
  foreach bit 4 3 2 1 0
    let level = unset
    meas tran level find v(xdut.code$bit) at=$&code_time
    let code_missing = code_missing + (level eq unset)
    let code_read = code_read + weight * (level gt threshold)
    let weight = weight / 2
  end
  let code_at_$moment = unset
  if code_missing eq 0
    let code_at_$moment = code_read
  end
end
if code_at_done lt unset
  let code_change = abs(cal_code - code_at_done)
  print code_at_done code_change
else
  echo "$cycle_pin cycle: the code at done could not be read"
end
if pulse_seen * (code_at_pulse lt unset)
  let {$cycle_pin}_code = code_at_pulse
  print {$cycle_pin}_code
end

* CORE CURRENT IN THE PULSE
let pulse_current = unset
if pulse_seen
  let pulse_from = pulse_on + 1u
  meas tran pulse_current avg i(vtap) from=$&pulse_from to=$&pulse_off
end
if pulse_current lt unset
  let {$cycle_pin}_current_ua = 1e6 * abs(pulse_current)
  print {$cycle_pin}_current_ua
else
  echo "$cycle_pin cycle: no second $cycle_pin pulse after the calibration error window"
end

* WAKE-UP
* The settled current is the mean of the last 2 us. The wake-up time runs
* from the fall of the pulse to the last crossing of the 1 % band.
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
if pulse_seen * (wake_at lt unset) * (wake_at gt pulse_off) * (last_deviation lt 0.01)
  let wake_time_us = 1e6 * (wake_at - pulse_off)
  let wake_shift_pct = 100 * (woken_current / core_current - 1)
  print wake_time_us wake_shift_pct
else
  echo "$cycle_pin cycle: the core current did not settle after the second $cycle_pin pulse"
end
.endc

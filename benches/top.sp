pipcal-lna whole circuit: supplies ramp, calibration with the logic, 27 GHz tone

* POWER-DOWN AND PORT
* The tone starts after done, at 25 points a period, so that only its 16
* periods take small steps.
vpd pd_source 0 0
vbypass bypass_source 0 0
.include benches/tone.spice

.control
tran 1u 144.0006u
.endc

.include benches/top_common.spice

.control
* GAIN
* Single-bin DFT over the last 8 periods of the tone, against half the EMF.
let omega = 2 * pi * 27e9
let output = v(rf_outp) - v(rf_outn)
let output_cos = output * cos(omega * time)
let output_sin = output * sin(omega * time)
let emf_cos = v(emf) * cos(omega * time)
let emf_sin = v(emf) * sin(omega * time)
meas tran out_c integ output_cos from=144.0002962963u to=144.0005925926u
meas tran out_s integ output_sin from=144.0002962963u to=144.0005925926u
meas tran emf_c integ emf_cos from=144.0002962963u to=144.0005925926u
meas tran emf_s integ emf_sin from=144.0002962963u to=144.0005925926u
let gain_tran_db = 20 * log10(2 * sqrt(out_c^2 + out_s^2) / sqrt(emf_c^2 + emf_s^2))
print gain_tran_db

* CALIBRATION TRACE
let code_trace = 16 * (v(xdut.code4) gt threshold) + 8 * (v(xdut.code3) gt threshold) + 4 * (v(xdut.code2) gt threshold) + 2 * (v(xdut.code1) gt threshold) + (v(xdut.code0) gt threshold)
wrdata calibration.dat v(xdut.xanalog.vsense) v(vref) code_trace v(xdut.half)
.endc
.end

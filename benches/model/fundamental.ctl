* FUNDAMENTAL
* Single-bin DFT at 27 GHz over the last 16 periods, against the EMF.
let omega = 2 * pi * 27e9
let output = v(rf_outp) - v(rf_outn)
let output_cos = output * cos(omega * time)
let output_sin = output * sin(omega * time)
let emf_cos = v(emf) * cos(omega * time)
let emf_sin = v(emf) * sin(omega * time)
meas tran out_c integ output_cos from=0.592593n to=1.185185n
meas tran out_s integ output_sin from=0.592593n to=1.185185n
meas tran emf_c integ emf_cos from=0.592593n to=1.185185n
meas tran emf_s integ emf_sin from=0.592593n to=1.185185n
let fundamental_gain = sqrt(out_c^2 + out_s^2) / sqrt(emf_c^2 + emf_s^2)

* FUNDAMENTAL AT EACH LEVEL
* Single-bin DFT at 27 GHz over the last 16 periods of each level, against the EMF.
let omega = 2 * pi * 27e9
let output = v(rf_outp) - v(rf_outn)
let output_cos = output * cos(omega * time)
let output_sin = output * sin(omega * time)
let emf_cos = v(emf) * cos(omega * time)
let emf_sin = v(emf) * sin(omega * time)
meas tran small_out_c integ output_cos from=0.592593n to=1.185185n
meas tran small_out_s integ output_sin from=0.592593n to=1.185185n
meas tran small_emf_c integ emf_cos from=0.592593n to=1.185185n
meas tran small_emf_s integ emf_sin from=0.592593n to=1.185185n
meas tran large_out_c integ output_cos from=1.777778n to=2.37037n
meas tran large_out_s integ output_sin from=1.777778n to=2.37037n
meas tran large_emf_c integ emf_cos from=1.777778n to=2.37037n
meas tran large_emf_s integ emf_sin from=1.777778n to=2.37037n
let small_gain = sqrt(small_out_c^2 + small_out_s^2) / sqrt(small_emf_c^2 + small_emf_s^2)
let large_gain = sqrt(large_out_c^2 + large_out_s^2) / sqrt(large_emf_c^2 + large_emf_s^2)
echo "tone $&small_gain $&large_gain" > tone.txt

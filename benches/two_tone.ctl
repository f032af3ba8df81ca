* TWO-TONE PHASORS
* The output is put on a uniform 0.5 ps grid, and the 4000 samples from
* first_sample to last_sample span exactly 2 ns, whole periods of the tones at
* 26.5 and 27.5 GHz and of the products at 25.5 and 28.5 GHz. Each phasor is
* twice the mean of the output against cos and sin, a single-bin DFT.
let output = v(rf_outp) - v(rf_outn)
linearize output
let samples = output[$first_sample, $last_sample]
let moments = time[$first_sample, $last_sample]
let frequencies = 25.5e9 + 1e9 * vector(4)
foreach k 0 1 2 3
  let omega = 2 * pi * frequencies[$k]
  let cos_$k = 2 * mean(samples * cos(omega * moments))
  let sin_$k = 2 * mean(samples * sin(omega * moments))
end
let fundamental_db = (db(sqrt(cos_1^2 + sin_1^2)) + db(sqrt(cos_2^2 + sin_2^2))) / 2
let im3_db = max(db(sqrt(cos_0^2 + sin_0^2)), db(sqrt(cos_3^2 + sin_3^2)))

* PHASORS
* The output on a uniform 0.5 ps grid from 1 ns to 3 ns, whole periods of the
* tones at 26.5 and 27.5 GHz and of the products at 25.5 and 28.5 GHz. Each
* line is twice the mean of the output against cos and sin.
let output = v(rf_outp) - v(rf_outn)
linearize output
let samples = output[2000, 5999]
let moments = time[2000, 5999]
let frequencies = 25.5e9 + 1e9 * vector(4)
foreach k 0 1 2 3
  let omega = 2 * pi * frequencies[$k]
  let cos_$k = 2 * mean(samples * cos(omega * moments))
  let sin_$k = 2 * mean(samples * sin(omega * moments))
end
echo "tone $&cos_0 $&sin_0 $&cos_1 $&sin_1 $&cos_2 $&sin_2 $&cos_3 $&sin_3" > tone.txt

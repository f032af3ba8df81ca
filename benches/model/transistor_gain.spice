* PORT, BALUN AND MIXER
vport emf 0 dc 0 ac 1
rport emf pin 50 temp=-10.15
xbalun pin 0 rf_inp rf_inn rf_ct balun
xmixer rf_outp rf_outn 0 mixer_load

.save v(vdd_logic) v(vref) v(xdut.vsense) v(rf_outp) v(rf_outn)
.save inoise_spectrum onoise_spectrum inoise_total onoise_total

.control
.include benches/trim.ctl

* OUTPUT BIAS
let output_bias = (v(rf_outp) + v(rf_outn)) / 2
echo "output_bias $&output_bias" > bias.txt

* GAIN AND NOISE
ac lin 61 20e9 35e9
let gain = 2 * (v(rf_outp) - v(rf_outn))
wrdata gain.dat real(gain) imag(gain)
noise v(rf_outp, rf_outn) vport lin 16 20e9 35e9
setplot previous
wrdata noise.dat inoise_spectrum
.endc
.end

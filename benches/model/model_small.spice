* PORT, BALUN, MODEL AND MIXER
* The port resistor is held at 290 K, as in the noise bench.
vport emf 0 dc 0 ac 1
rport emf pin 50 temp=-10.15
xbalun pin 0 rf_inp rf_inn 0 balun
nlna rf_inp rf_inn rf_outp rf_outn 0 lna_model
xmixer rf_outp rf_outn 0 mixer_load

.save v(rf_outp) v(rf_outn) inoise_spectrum onoise_spectrum inoise_total onoise_total

.control
ac lin 61 20e9 35e9
let gain = 2 * (v(rf_outp) - v(rf_outn))
wrdata model_gain.dat real(gain) imag(gain)
noise v(rf_outp, rf_outn) vport lin 61 20e9 35e9
setplot previous
wrdata model_noise.dat inoise_spectrum
.endc
.end

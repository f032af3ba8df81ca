* PORT, BALUN, MODEL AND MIXER
* The same two tones as the transistor run.
vtonea emf tone_ab sin(0 {sqrt(0.4 * pow(10, tone_dbm / 10))} 26.5e9)
vtoneb tone_ab 0 sin(0 {sqrt(0.4 * pow(10, tone_dbm / 10))} 27.5e9)
rport emf pin 50
xbalun pin 0 rf_inp rf_inn 0 balun
nlna rf_inp rf_inn rf_outp rf_outn 0 lna_model
xmixer rf_outp rf_outn 0 mixer_load

.save v(rf_outp) v(rf_outn)

.control
tran 0.5p 3n 0 0.5p
.include benches/model/two_tone.ctl
.endc
.end

* PORT, BALUN AND MIXER
* Two tones of tone_dbm available power each, at 26.5 and 27.5 GHz. The
* dummies of the core have every terminal on vss, and rshunt keeps their inner
* nodes defined at the transient's operating point.
.option rshunt=1e12
vtonea emf tone_ab sin(0 {sqrt(0.4 * pow(10, tone_dbm / 10))} 26.5e9)
vtoneb tone_ab 0 sin(0 {sqrt(0.4 * pow(10, tone_dbm / 10))} 27.5e9)
rport emf pin 50
xbalun pin 0 rf_inp rf_inn rf_ct balun
xmixer rf_outp rf_outn 0 mixer_load

.save v(vdd_logic) v(vref) v(xdut.vsense) v(rf_outp) v(rf_outn)

.control
.include benches/trim.ctl
tran 0.5p 3n 0 0.5p
.include benches/model/two_tone.ctl
.endc
.end

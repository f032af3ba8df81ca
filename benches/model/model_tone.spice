* PORT, BALUN, MODEL AND MIXER
vport emf 0 dc 0 sin(0 6.3246e-3 27e9)
rport emf pin 50
xbalun pin 0 rf_inp rf_inn 0 balun
nlna rf_inp rf_inn rf_outp rf_outn 0 lna_model
xmixer rf_outp rf_outn 0 mixer_load

.save v(emf) v(rf_outp) v(rf_outn)

.control
tran 0.5p 1.185185n
.include benches/model/fundamental.ctl
echo "small_tone $&fundamental_gain" > small_tone.txt
alter @vport[sin] = [ 0 0.11247 27e9 ]
tran 0.5p 1.185185n
.include benches/model/fundamental.ctl
echo "large_tone $&fundamental_gain" > large_tone.txt
.endc
.end

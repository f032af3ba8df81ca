* PORT, BALUN AND MIXER
* The amplitudes are EMF peaks for -40 dBm and -15 dBm of available power.
vport emf 0 dc 0 sin(0 6.3246e-3 27e9)
rport emf pin 50
xbalun pin 0 rf_inp rf_inn rf_ct balun
xmixer rf_outp rf_outn 0 mixer_load

.save v(vdd_logic) v(vref) v(xdut.vsense) v(emf) v(rf_outp) v(rf_outn)

.control
.include benches/trim.ctl

* TONES
* 32 periods, of which the last 16 are taken.
tran 0.5p 1.185185n
.include benches/model/fundamental.ctl
echo "small_tone $&fundamental_gain" > small_tone.txt
alter @vport[sin] = [ 0 0.11247 27e9 ]
tran 0.5p 1.185185n
.include benches/model/fundamental.ctl
echo "large_tone $&fundamental_gain" > large_tone.txt
.endc
.end

* PORT, BALUN AND MIXER
* The EMF steps from -40 dBm to -15 dBm of available power after 32 periods,
* in phase, because a second transient after alter lost its operating point
* at ss_hot. The dummies of the core have every terminal on vss, and rshunt
* keeps their inner nodes defined at the transient's operating point.
.option rshunt=1e12
vport emf step 0 sin(0 6.3246e-3 27e9)
vstep step 0 0 sin(0 0.10614 27e9 1.185185n)
rport emf pin 50
xbalun pin 0 rf_inp rf_inn rf_ct balun
xmixer rf_outp rf_outn 0 mixer_load

.save v(vdd_logic) v(vref) v(xdut.vsense) v(emf) v(rf_outp) v(rf_outn)

.control
.include benches/trim.ctl

* TONES
* Each level runs 32 periods, of which the last 16 are taken.
tran 0.5p 2.37037n
.include benches/model/tone_levels.ctl
.endc
.end

* PORT, BALUN, MODEL AND MIXER
* The EMF steps from -40 dBm to -15 dBm of available power after 32 periods.
vport emf step 0 sin(0 6.3246e-3 27e9)
vstep step 0 0 sin(0 0.10614 27e9 1.185185n)
rport emf pin 50
xbalun pin 0 rf_inp rf_inn 0 balun
nlna rf_inp rf_inn rf_outp rf_outn 0 lna_model
xmixer rf_outp rf_outn 0 mixer_load

.save v(emf) v(rf_outp) v(rf_outn)

.control
tran 0.5p 2.37037n
.include benches/model/tone_levels.ctl
.endc
.end

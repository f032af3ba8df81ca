pipcal-lna common-mode kick into both emitters
.include spice/lna_analog.spice
.include benches/bench_models.spice
.include benches/rf_fixture.spice

* PORT, BALUN AND MIXER
vport emf 0 0
rport emf pin 50
xbalun pin 0 rf_inp rf_inn rf_ct balun
xmixer rf_outp rf_outn 0 mixer_load

* KICK
* 100 uA for 20 ps, split between the emitters by two equal resistors. The
* source carries no current outside the pulse, so the resistors load only the
* differential mode, by 2 kOhm across about 22 ohm.
ikick 0 kick pulse(0 100u 0.2n 5p 5p 20p 1)
rkickp kick rf_inp 1k
rkickn kick rf_inn 1k

.save v(vdd_logic) v(vref) v(xdut.vsense) v(rf_outp) v(rf_outn)

.control
.include benches/trim.ctl

* RINGING
* The window opens 2 ns after the kick. The largest excursion before it is
* the first peak.
tran 1p 3.2n 0 0.2p
rusage time
let common = (v(rf_outp) + v(rf_outn)) / 2
meas tran before avg common from=0 to=0.2n
let excursion = abs(common - before)
meas tran first_peak max excursion from=0.2n to=2.2n
meas tran late_peak max excursion from=2.2n to=3.2n
let cm_ringing_pct = 100 * late_peak / first_peak
let first_peak_uv = 1e6 * first_peak
print first_peak_uv cm_ringing_pct
.endc
.end

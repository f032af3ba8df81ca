pipcal-lna drawn core noise with the calibrated bias from the bench
.include benches/bench_models.spice

* SUPPLY
vdda vdda 0 {vdd}

* PORT, BALUN, LOAD COILS AND MIXER
* The port resistor's temp is an offset from 27 C, so -10.15 holds it at 290 K.
vport emf 0 dc 0 ac 1
rport emf pin 50 temp=-10.15
xbalun pin 0 rf_inp rf_inn ct balun
vct ct rf_ct 0
xcore vdda 0 vb rf_inp rf_inn rf_ct rf_outp rf_outn lp ln vload lna_core
xcoilp lp vload 0 load_coil
xcoiln ln vload 0 load_coil
xmixer rf_outp rf_outn 0 mixer_load

* CALIBRATED BIAS
* vref across R_s in bias_mirror itself. The mirror's supply and idac sit at
* vref too, so none of its transistors has a voltage across it and vsense
* carries the resistor's current alone. The replica output of the mirror
* carries twice the sense current, so vb gets 2 vref / R_s, a quarter of the
* calibrated core current.
vref vref 0 0.4
vsense vref sense 0
xmirror vref 0 vref 0 sense 0 bias_mirror
fbias 0 vb vsense 2

.save i(vct) i(vsense) v(vb) v(rf_inp) v(rf_outp)
* .noise keeps nothing under a .save list unless its own vectors are named.
.save inoise_spectrum onoise_spectrum inoise_total onoise_total

.control
op
let core_current_ma = 1e3 * i(vct)
let target_current_ma = 8e3 * i(vsense)
print core_current_ma target_current_ma

* INPUT NOISE
noise v(rf_outp, rf_outn) vport lin 61 24e9 30e9
setplot previous
wrdata noise.dat inoise_spectrum
.endc
.end

pipcal-lna gain and noise figure from 20 to 35 GHz
.include spice/lna_analog.spice
.include benches/bench_models.spice
.include benches/rf_fixture.spice

* PORT, BALUN AND MIXER
* The port resistor is held at 290 K as in the noise deck.
vport emf 0 dc 0 ac 1
rport emf pin 50 temp=-10.15
xbalun pin 0 rf_inp rf_inn rf_ct balun
xmixer rf_outp rf_outn 0 mixer_load

.save v(vdd_logic) v(vref) v(xdut.vsense) v(rf_outp) v(rf_outn)
.save inoise_spectrum onoise_spectrum inoise_total onoise_total

.control
.include benches/trim.ctl
let trim_code = code
print trim_code

* GAIN
* The grid holds 27 GHz and every point of the noise deck's grid.
ac lin 151 20e9 35e9
let gain_db = db(2 * (v(rf_outp) - v(rf_outn)))
wrdata gain.dat gain_db
let gain_27g_db = gain_db[70]
let grid_27g = real(frequency[70])
print grid_27g gain_27g_db

* NOISE FIGURE
* The port's EMF is the input, so F = inoise^2 / (4 k T0 50 ohm).
noise v(rf_outp, rf_outn) vport lin 151 20e9 35e9
setplot previous
wrdata noise.dat inoise_spectrum
let nf_db = 10 * log10(inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
wrdata nf.dat nf_db
.endc
.end

pipcal-lna radar-mode gain from 20 to 35 GHz
.include spice/lna_analog.spice
.include benches/bench_models.spice
.include benches/rf_fixture.spice

* PORT, BALUN AND MIXER
vport emf 0 dc 0 ac 1
rport emf pin 50
xbalun pin 0 rf_inp rf_inn rf_ct balun
xmixer rf_outp rf_outn 0 mixer_load

.save v(vdd_logic) v(rf_outp) v(rf_outn)

.control
* RADAR MODE
op
let level = v(vdd_logic)
set high = "$&level"
alter vbypass dc = $high

* GAIN
* The grid is that of rf_sweep, so 27 GHz is point 70.
ac lin 151 20e9 35e9
let gain_db = db(2 * (v(rf_outp) - v(rf_outn)))
wrdata gain.dat gain_db
let radar_gain_27g_db = gain_db[70]
print radar_gain_27g_db
.endc
.end

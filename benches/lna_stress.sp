pipcal-lna LNA mode: stress on the open bypass switches from a 27 GHz tone
.include spice/lna_analog.spice
.include benches/bench_models.spice
.include benches/rf_fixture.spice

* TONE
* Available power at the 50 ohm port. An EMF of amplitude A gives A^2 / 400 W.
.param stress_dbm = -10
vport emf 0 sin(0 {sqrt(0.4 * pow(10, stress_dbm / 10))} 27e9)
rport emf pin 50
xbalun pin 0 rf_inp rf_inn rf_ct balun
xmixer rf_outp rf_outn 0 mixer_load

.save v(vdd_logic) v(vref) v(xdut.vsense) v(rf_inp) v(rf_inn)
.save v(xdut.xbypass.sw_p) v(xdut.xbypass.sw_n) v(xdut.xbypass.term_p) v(xdut.xbypass.term_n)
.save v(xdut.xbypass.gate_p) v(xdut.xbypass.gate_n) v(xdut.xbypass.gate_t)

.control
.include benches/trim.ctl

* OPEN SWITCHES
* Each drain behind its blocking cap follows the collector, while the clamps
* hold the gates at vss.
tran 1p 2.5n 0 1p
let stress_p = max(abs(v(xdut.xbypass.gate_p) - v(rf_inp)), abs(v(xdut.xbypass.gate_p) - v(xdut.xbypass.sw_p)))
let stress_n = max(abs(v(xdut.xbypass.gate_n) - v(rf_inn)), abs(v(xdut.xbypass.gate_n) - v(xdut.xbypass.sw_n)))
let stress_t = max(abs(v(xdut.xbypass.gate_t) - v(xdut.xbypass.term_p)), abs(v(xdut.xbypass.gate_t) - v(xdut.xbypass.term_n)))
let stress = max(max(stress_p, stress_n), stress_t)
let channel_ends = min(min(v(rf_inp), v(rf_inn)), min(v(xdut.xbypass.sw_p), v(xdut.xbypass.sw_n)))
let channel = min(channel_ends, min(v(xdut.xbypass.term_p), v(xdut.xbypass.term_n)))
meas tran lna_stress_max_v max stress from=0.5n to=2.5n
meas tran lna_channel_min_v min channel from=0.5n to=2.5n
.endc
.end

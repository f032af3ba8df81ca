pipcal-lna radar mode: two-tone IIP3 and switch stress at 27 GHz
.include spice/lna_analog.spice
.include benches/bench_models.spice
.include benches/rf_fixture.spice

* TONE LEVELS
* Available power at the 50 ohm port, per tone. An EMF of amplitude A gives
* A^2 / 400 W, so A = sqrt(0.4 * 10^(dBm / 10)).
.param tone_dbm = -30
.param stress_dbm = 0
.param two_tone = 1

* PORT, BALUN AND MIXER
* Tones at 26.5 and 27.5 GHz put both third-order products on multiples of
* 0.5 GHz, so a 2 ns window holds whole periods of all four. The stress tone
* takes the place of both when two_tone is 0.
vtonea emf tone_ab sin(0 {two_tone * sqrt(0.4 * pow(10, tone_dbm / 10))} 26.5e9)
vtoneb tone_ab tone_b sin(0 {two_tone * sqrt(0.4 * pow(10, tone_dbm / 10))} 27.5e9)
vstress tone_b 0 sin(0 {(1 - two_tone) * sqrt(0.4 * pow(10, stress_dbm / 10))} 27e9)
rport emf pin 50
xbalun pin 0 rf_inp rf_inn rf_ct balun
xmixer rf_outp rf_outn 0 mixer_load

.save v(vdd_logic) v(rf_inp) v(rf_inn) v(rf_outp) v(rf_outn)
.save v(xdut.xbypass.sw_p) v(xdut.xbypass.sw_n) v(xdut.xbypass.term_p) v(xdut.xbypass.term_n)
.save v(xdut.xbypass.gate_p) v(xdut.xbypass.gate_n) v(xdut.xbypass.gate_t)

.control
op
let level = v(vdd_logic)
set high = "$&level"

* TWO TONES
* One transient of 2.5 ns for each level, of which the first 0.5 ns lets the
* balun and the load ring out. At 1 ps steps the simulator's own IM3 floor
* sits near -105 dBV, about where the products are at -20 dBm. The levels
* stay low because the IM3 slope falls below 2.7 from about -15 dBm, where
* an expanding term starts to cancel the compressing one. reset reloads the
* deck, so radar mode is set again after it.
set bench = bypass_tone
set first_sample = 1000
set last_sample = 4999
set first = 1
foreach tone_level -30 -25
  alterparam tone_dbm = $tone_level
  reset
  alter vbypass dc = $high
  tran 0.5p 2.5n 0 0.5p
  .include benches/two_tone.ctl
  .include benches/two_tone_slope.ctl
end

* SWITCH STRESS
* One tone at stress_dbm. Every switch's gate against both ends of its
* channel, and the lowest level on any channel end, from 0.5 ns on.
alterparam two_tone = 0
reset
alter vbypass dc = $high
tran 1p 2.5n 0 1p
let stress_p = max(abs(v(xdut.xbypass.gate_p) - v(rf_inp)), abs(v(xdut.xbypass.gate_p) - v(xdut.xbypass.sw_p)))
let stress_n = max(abs(v(xdut.xbypass.gate_n) - v(rf_inn)), abs(v(xdut.xbypass.gate_n) - v(xdut.xbypass.sw_n)))
let stress_t = max(abs(v(xdut.xbypass.gate_t) - v(xdut.xbypass.term_p)), abs(v(xdut.xbypass.gate_t) - v(xdut.xbypass.term_n)))
let stress = max(max(stress_p, stress_n), stress_t)
let channel_ends = min(min(v(rf_inp), v(rf_inn)), min(v(xdut.xbypass.sw_p), v(xdut.xbypass.sw_n)))
let channel = min(channel_ends, min(v(xdut.xbypass.term_p), v(xdut.xbypass.term_n)))
meas tran stress_max_v max stress from=0.5n to=2.5n
meas tran channel_min_v min channel from=0.5n to=2.5n
.endc
.end

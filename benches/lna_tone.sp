pipcal-lna LNA mode: two-tone IIP3 at 27 GHz with the mixer load
.include spice/lna_analog.spice
.include benches/bench_models.spice
.include benches/rf_fixture.spice

* TONE LEVELS
* Available power at the 50 ohm port, per tone. An EMF of amplitude A gives
* A^2 / 400 W, so A = sqrt(0.4 * 10^(dBm / 10)).
.param tone_dbm = -45

* PORT, BALUN AND MIXER
* Tones at 26.5 and 27.5 GHz put both third-order products on multiples of
* 0.5 GHz, so a 2 ns window holds whole periods of all four.
vtonea emf tone_ab sin(0 {sqrt(0.4 * pow(10, tone_dbm / 10))} 26.5e9)
vtoneb tone_ab 0 sin(0 {sqrt(0.4 * pow(10, tone_dbm / 10))} 27.5e9)
rport emf pin 50
xbalun pin 0 rf_inp rf_inn rf_ct balun
xmixer rf_outp rf_outn 0 mixer_load

.save v(vdd_logic) v(vref) v(xdut.vsense) v(rf_outp) v(rf_outn)

.control
.include benches/trim.ctl

* HELD CODE
* reset drops every alter, so the trimmed code is kept as strings and set
* again before each level.
let setting = @vcode4[dc]
set held4 = "$&setting"
let setting = @vcode3[dc]
set held3 = "$&setting"
let setting = @vcode2[dc]
set held2 = "$&setting"
let setting = @vcode1[dc]
set held1 = "$&setting"
let setting = @vcode0[dc]
set held0 = "$&setting"
let setting = @vhalf[dc]
set heldhalf = "$&setting"

* TWO TONES
* One transient of 3 ns for each level, of which the first nanosecond lets
* the balun, the load and the bias ring out. IIP3 is the intercept of the
* small-signal lines, so it is read at -45 dBm, where the mixer's input pair
* is still in its cubic region, and the IM3 must rise 3 +- 0.3 dB per dB up
* to -40 dBm. From about -35 dBm the pair starts to switch and the IM3 slope
* falls, which would place the intercept far too high.
set bench = lna_tone
set first_sample = 2000
set last_sample = 5999
set first = 1
foreach tone_level -45 -40
  alterparam tone_dbm = $tone_level
  reset
  alter vcode4 dc = $held4
  alter vcode3 dc = $held3
  alter vcode2 dc = $held2
  alter vcode1 dc = $held1
  alter vcode0 dc = $held0
  alter vhalf dc = $heldhalf
  tran 0.5p 3n 0 0.5p
  .include benches/two_tone.ctl
  .include benches/two_tone_slope.ctl
end
.endc
.end

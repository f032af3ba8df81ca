pipcal-lna radar mode: operating points, currents and bypass gain
.include spice/lna_analog.spice
.include benches/bench_models.spice
.include benches/rf_fixture.spice

* PORT, BALUN AND MIXER
* The core current is taken where it leaves the balun's centre tap.
vport emf 0 dc 0 ac 1
rport emf pin 50
xbalun pin 0 rf_inp rf_inn balun_ct balun
vcore balun_ct rf_ct 0
xmixer rf_outp rf_outn 0 mixer_load

* LNA-MODE LEVELS
* The levels are held as the values of two idle sources, because string
* copies of them came back garbled after the next transient.
vlevelp levelp 0 0
vleveln leveln 0 0

.save v(vdd_logic) v(vref) v(xdut.vsense) v(xdut.vb) v(xdut.xcore.emitter_r_1)
.save v(rf_inp) v(rf_inn) v(rf_outp) v(rf_outn)
.save v(xmixer.collp) v(xmixer.colln) v(xmixer.tail_node)
.save i(vcore) i(vdda)

.control
.include benches/trim.ctl

* LNA MODE
* Both modes are read from a transient, because a failed operating point
* would silently fall back to one. A failed meas leaves its vector as it
* was, so each one starts at a value that no run can give and is tested
* before use. The marker lives in the plot of its analysis and is set again
* after each one.
tran 20n 20u
let unset = 1e99
let lna_outp = unset
let lna_outn = unset
meas tran lna_outp avg v(rf_outp) from=10u to=20u
meas tran lna_outn avg v(rf_outn) from=10u to=20u
alter vlevelp dc = $&lna_outp
alter vleveln dc = $&lna_outn
if (lna_outp eq unset) + (lna_outn eq unset)
  echo "bypass: the LNA-mode output levels could not be read"
end

* RADAR MODE
alter vbypass dc = $high
tran 20n 20u
let unset = 1e99
let vce_pair = max(v(rf_outp) - v(rf_inp), v(rf_outn) - v(rf_inn))
let vce_replica = v(xdut.vb) - v(xdut.xcore.emitter_r_1)
let vce_mixer = max(v(xmixer.collp), v(xmixer.colln)) - v(xmixer.tail_node)
let vce = max(max(vce_pair, vce_replica), vce_mixer)
let radar_core = unset
let radar_supply = unset
let radar_outp = unset
let radar_outn = unset
meas tran radar_core avg i(vcore) from=10u to=20u
meas tran radar_supply avg i(vdda) from=10u to=20u
meas tran radar_outp avg v(rf_outp) from=10u to=20u
meas tran radar_outn avg v(rf_outn) from=10u to=20u
meas tran vce_max_v max vce from=10u to=20u

if radar_core lt unset
  let core_current_ua = 1e6 * abs(radar_core)
  print core_current_ua
else
  echo "bypass: the radar-mode core current could not be read"
end
if radar_supply lt unset
  let supply_current_ma = 1e3 * abs(radar_supply)
  print supply_current_ma
else
  echo "bypass: the radar-mode supply current could not be read"
end
if (@vlevelp[dc] lt unset) * (@vleveln[dc] lt unset) * (radar_outp lt unset) * (radar_outn lt unset)
  let output_step_v = max(abs(radar_outp - @vlevelp[dc]), abs(radar_outn - @vleveln[dc]))
  print output_step_v
else
  echo "bypass: the output step could not be read"
end

* BYPASS GAIN
* The port's available voltage is half its EMF of 1 V.
ac lin 43 24.25e9 29.5e9
let gain = db(2 * (v(rf_outp) - v(rf_outn)))
let gain_min_db = vecmin(gain)
print gain_min_db
.endc
.end

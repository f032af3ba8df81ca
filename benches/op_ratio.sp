pipcal-lna core current against the replica after the trim
.include spice/lna_analog.spice
.include benches/bench_models.spice
.include benches/rf_fixture.spice

* PORT, BALUN AND MIXER
* The core current is taken where it leaves the balun's centre tap.
vport emf 0 dc 0
rport emf pin 50
xbalun pin 0 rf_inp rf_inn balun_ct balun
vcore balun_ct rf_ct 0
xmixer rf_outp rf_outn 0 mixer_load

.save v(vdd_logic) v(vref) v(xdut.vsense) i(vcore)
.save @q.xdut.xcore.xqr_1.qnpn13g2[ie] @q.xdut.xcore.xqr_2.qnpn13g2[ie]
.save @q.xdut.xcore.xqr_3.qnpn13g2[ie] @q.xdut.xcore.xqr_4.qnpn13g2[ie]
.save @q.xdut.xcore.xqr_5.qnpn13g2[ie] @q.xdut.xcore.xqr_6.qnpn13g2[ie]
.save @q.xdut.xcore.xqr_7.qnpn13g2[ie] @q.xdut.xcore.xqr_8.qnpn13g2[ie]

.control
.include benches/trim.ctl

* CORE RATIO
* Both sides are emitter currents, so the base current drops out of the ratio.
* ngspice gives ie as the current into the emitter, hence the sign.
let replica = -@q.xdut.xcore.xqr_1.qnpn13g2[ie] - @q.xdut.xcore.xqr_2.qnpn13g2[ie] - @q.xdut.xcore.xqr_3.qnpn13g2[ie] - @q.xdut.xcore.xqr_4.qnpn13g2[ie]
let replica = replica - @q.xdut.xcore.xqr_5.qnpn13g2[ie] - @q.xdut.xcore.xqr_6.qnpn13g2[ie] - @q.xdut.xcore.xqr_7.qnpn13g2[ie] - @q.xdut.xcore.xqr_8.qnpn13g2[ie]
let core_ratio = i(vcore) / (4 * replica)
echo "core emitter current $&i(vcore) A, replica emitter current $&replica A"
print core_ratio
.endc
.end

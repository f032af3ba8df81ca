* PORTS
* Chokes with the DC resistance of the balun's half windings return the
* emitters to the centre tap, so the amplifier biases as the balun would.
lchokep rf_inp chokep 1u
rchokep chokep rf_ct 1.131
lchoken rf_inn choken 1u
rchoken choken rf_ct 1.131
vin rf_inp rf_inn dc 0 ac 1
vout rf_outp rf_outn dc 0 ac 0

.save v(vdd_logic) v(vref) v(xdut.vsense) i(vin) i(vout)

.control
.include benches/trim.ctl

* FORWARD
ac lin 16 20e9 35e9
let y11 = -i(vin)
let y21 = -i(vout)
wrdata forward.dat real(y11) imag(y11) real(y21) imag(y21)

* REVERSE
alter vin acmag = 0
alter vout acmag = 1
ac lin 16 20e9 35e9
let y12 = -i(vin)
let y22 = -i(vout)
wrdata reverse.dat real(y12) imag(y12) real(y22) imag(y22)
.endc
.end

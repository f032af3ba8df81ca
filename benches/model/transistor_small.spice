* PORT, BALUN AND MIXER
vport emf 0 dc 0 ac 1
rport emf pin 50
xbalun pin 0 rf_inp rf_inn rf_ct balun
xmixer rf_outp rf_outn 0 mixer_load

* Y-PARAMETER COPY
* Chokes with the DC resistance of the balun's half windings return the
* emitters to the centre tap, so each copy biases as the balun would. Each
* copy keeps its own comparator output.
xy vdda vdd_logic 0 vref pd y_inp y_inn y_ct y_outp y_outn
+ code4 code3 code2 code1 code0 half strobe y_cmp lna_analog
lychokep y_inp y_chokep 1u
rychokep y_chokep y_ct 1.131
lychoken y_inn y_choken 1u
rychoken y_choken y_ct 1.131
vyin y_inp y_inn dc 0 ac 1
vyout y_outp y_outn dc 0 ac 0

* NOISE COPIES
* One is fed from a voltage source behind a noiseless series element, the
* other from an ideal current source.
xs vdda vdd_logic 0 vref pd s_inp s_inn s_ct s_outp s_outn
+ code4 code3 code2 code1 code0 half strobe s_cmp lna_analog
lschokep s_inp s_chokep 1u
rschokep s_chokep s_ct 1.131
lschoken s_inn s_choken 1u
rschoken s_choken s_ct 1.131
vns s_source s_inn dc 0 ac 1
rns s_source s_middle 1m noisy=0
lns s_middle s_inp 1f

xo vdda vdd_logic 0 vref pd o_inp o_inn o_ct o_outp o_outn
+ code4 code3 code2 code1 code0 half strobe o_cmp lna_analog
lochokep o_inp o_chokep 1u
rochokep o_chokep o_ct 1.131
lochoken o_inn o_choken 1u
rochoken o_choken o_ct 1.131
ino o_inn o_inp dc 0 ac 1

.save v(vdd_logic) v(vref) v(xdut.vsense) v(rf_outp) v(rf_outn) v(rf_inp) v(rf_inn)
.save i(vyin) i(vyout) v(s_outp) v(s_outn) v(o_outp) v(o_outn)
.save inoise_spectrum onoise_spectrum inoise_total onoise_total

.control
.include benches/trim.ctl

* OUTPUT BIAS
let output_bias = (v(rf_outp) + v(rf_outn)) / 2
echo "output_bias $&output_bias" > bias.txt

* GAIN AND FORWARD ADMITTANCES
ac lin 16 20e9 35e9
let gain = 2 * (v(rf_outp) - v(rf_outn))
let y11 = -i(vyin)
let y21 = -i(vyout)
wrdata forward.dat real(gain) imag(gain) real(y11) imag(y11) real(y21) imag(y21)

* REVERSE ADMITTANCES
alter vyin acmag = 0
alter vyout acmag = 1
ac lin 16 20e9 35e9
let y12 = -i(vyin)
let y22 = -i(vyout)
wrdata reverse.dat real(y12) imag(y12) real(y22) imag(y22)

* INPUT NOISE
* Four source conditions: short, 50 ohm, 50 ohm of inductive reactance, open.
noise v(s_outp, s_outn) vns lin 2 27e9 28e9
setplot previous
wrdata noise_short.dat inoise_spectrum
alter rns 50
noise v(s_outp, s_outn) vns lin 2 27e9 28e9
setplot previous
wrdata noise_resistive.dat inoise_spectrum
alter rns 1m
alter lns 0.29473n
noise v(s_outp, s_outn) vns lin 2 27e9 28e9
setplot previous
wrdata noise_reactive.dat inoise_spectrum
noise v(o_outp, o_outn) ino lin 2 27e9 28e9
setplot previous
wrdata noise_open.dat inoise_spectrum
.endc
.end

* PORT, BALUN, MODEL AND MIXER
* Two tones of -20 dBm available power each, 0.5 GHz apart about 27 GHz.
* A 4 ns window holds a whole number of periods of every product taken.
vtone1 emf tone 0 sin(0 0.063246 26.75e9)
vtone2 tone 0 0 sin(0 0.063246 27.25e9)
rport emf pin 50
xbalun pin 0 rf_inp rf_inn 0 balun
nlna rf_inp rf_inn rf_outp rf_outn 0 lna_model
xmixer rf_outp rf_outn 0 mixer_load

.save v(rf_outp) v(rf_outn)

.control
tran 0.25p 5n
let output = v(rf_outp) - v(rf_outn)

* PRODUCTS
let lower_cos = output * cos(2 * pi * 26.75e9 * time)
let lower_sin = output * sin(2 * pi * 26.75e9 * time)
meas tran lower_c integ lower_cos from=1n to=5n
meas tran lower_s integ lower_sin from=1n to=5n
let lower = sqrt(lower_c^2 + lower_s^2) / 2n

let upper_cos = output * cos(2 * pi * 27.25e9 * time)
let upper_sin = output * sin(2 * pi * 27.25e9 * time)
meas tran upper_c integ upper_cos from=1n to=5n
meas tran upper_s integ upper_sin from=1n to=5n
let upper = sqrt(upper_c^2 + upper_s^2) / 2n

let lower_im3_cos = output * cos(2 * pi * 26.25e9 * time)
let lower_im3_sin = output * sin(2 * pi * 26.25e9 * time)
meas tran lower_im3_c integ lower_im3_cos from=1n to=5n
meas tran lower_im3_s integ lower_im3_sin from=1n to=5n
let lower_im3 = sqrt(lower_im3_c^2 + lower_im3_s^2) / 2n

let upper_im3_cos = output * cos(2 * pi * 27.75e9 * time)
let upper_im3_sin = output * sin(2 * pi * 27.75e9 * time)
meas tran upper_im3_c integ upper_im3_cos from=1n to=5n
meas tran upper_im3_s integ upper_im3_sin from=1n to=5n
let upper_im3 = sqrt(upper_im3_c^2 + upper_im3_s^2) / 2n
echo "two_tone $&lower $&upper $&lower_im3 $&upper_im3" > two_tone.txt
.endc
.end

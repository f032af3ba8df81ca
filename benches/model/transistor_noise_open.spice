* SOURCE
* An ideal current source, so the input is open.
lchokep rf_inp chokep 1u
rchokep chokep rf_ct 1.131
lchoken rf_inn choken 1u
rchoken choken rf_ct 1.131
isource rf_inn rf_inp dc 0 ac 1

.save v(vdd_logic) v(vref) v(xdut.vsense) v(rf_outp) v(rf_outn)
.save inoise_spectrum onoise_spectrum inoise_total onoise_total

.control
.include benches/trim.ctl

* INPUT NOISE
noise v(rf_outp, rf_outn) isource lin 2 27e9 28e9
setplot previous
wrdata noise_open.dat inoise_spectrum
.endc
.end

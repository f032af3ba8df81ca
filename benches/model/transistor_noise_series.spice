* SOURCE
* A voltage source behind a noiseless series element: a short, 50 ohm, then
* 50 ohm of inductive reactance at 27 GHz.
lchokep rf_inp chokep 1u
rchokep chokep rf_ct 1.131
lchoken rf_inn choken 1u
rchoken choken rf_ct 1.131
vsource source rf_inn dc 0 ac 1
rsource source middle 1m noisy=0
lsource middle rf_inp 1f

.save v(vdd_logic) v(vref) v(xdut.vsense) v(rf_outp) v(rf_outn)
.save inoise_spectrum onoise_spectrum inoise_total onoise_total

.control
.include benches/trim.ctl

* INPUT NOISE
noise v(rf_outp, rf_outn) vsource lin 2 27e9 28e9
setplot previous
wrdata noise_short.dat inoise_spectrum
alter rsource 50
noise v(rf_outp, rf_outn) vsource lin 2 27e9 28e9
setplot previous
wrdata noise_resistive.dat inoise_spectrum
alter rsource 1m
alter lsource 0.29473n
noise v(rf_outp, rf_outn) vsource lin 2 27e9 28e9
setplot previous
wrdata noise_reactive.dat inoise_spectrum
.endc
.end

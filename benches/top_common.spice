.include spice/lna_analog.spice
.include spice/pipcal_lna.spice
.include benches/bench_models.spice

* SUPPLIES AND REFERENCE
.param vref_level=0.4
vdda vdda 0 pwl(0 0 0.5u 0 2.5u {vdd})
vlogic vdd_logic 0 pwl(0 0 0.5u 0 2.5u {vdd_logic})
vref vref_source 0 pwl(0 0 0.5u 0 2.5u {vref_level})
rref vref_source vref 1k

* CLOCK, RESET AND POWER-DOWN
vclk clk_source 0 pulse(0 {vdd_logic} 1u 2n 2n 998n 2u)
rclk clk_source clk 1k
cclk clk 0 20f
vrst rst_source 0 pwl(0 0 6u 0 6.002u {vdd_logic})
rrst rst_source rst_n 1k
crst rst_n 0 20f
* The including deck drives pd_source and emf, and bypass_source where it
* needs radar mode.
rpd pd_source pd 1k
rbypass bypass_source bypass 1k

* AMPLIFIER
xdut vdda vdd_logic 0 clk vref rst_n pd bypass rf_inp rf_inn rf_ct rf_outp rf_outn pipcal_lna

* PORT, BALUN AND MIXER
rport emf pin 50
xbalun pin 0 rf_inp rf_inn tap balun
vtap tap rf_ct 0
xmixer rf_outp rf_outn 0 mixer_load

.save v(vdda) v(vdd_logic) v(vref) v(clk) v(rst_n) v(emf) v(rf_outp) v(rf_outn)
.save v(xdut.half) v(xdut.strobe) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
.save v(xdut.xanalog.vsense) i(vdda) i(vlogic) i(vtap) @n.xdut.xanalog.xmirror.xrsense1.nr1[ibody]

.control
* The including deck runs the transient in a .control block ahead of this file.
rusage time
let top_steps = length(time)
print top_steps
* ngspice keeps its CPU time out of reach of the script, so ps reports it.
* The pipeline climbs from the shell's own child to ngspice.
shell cut -d " " -f 4 /proc/self/stat | xargs -I P cut -d " " -f 4 /proc/P/stat | xargs -I Q ps --no-headers -o cputimes -p Q | xargs -I T echo top_cpu_s = T >> /dev/stderr

* SEARCH
let threshold = 0.5 * vecmax(v(vdd_logic))
meas tran release when v(rst_n)=$&threshold rise=1
meas tran first_edge when v(clk)=$&threshold rise=1 td=$&release
meas tran period trig v(clk) val=$&threshold rise=2 targ v(clk) val=$&threshold rise=3
meas tran done when v(xdut.half)=$&threshold rise=1
let cal_cycles = floor((done - first_edge) / period + 0.5) + 1
print cal_cycles
let last = length(time) - 1
let cal_code = 16 * (v(xdut.code4)[last] gt threshold) + 8 * (v(xdut.code3)[last] gt threshold) + 4 * (v(xdut.code2)[last] gt threshold) + 2 * (v(xdut.code1)[last] gt threshold) + (v(xdut.code0)[last] gt threshold)
print cal_code

* CALIBRATION ERROR
* The half unit moves the mirror gate at done, so the window starts 16 us later.
let settled = done + 16u
let held = done + 20u
meas tran core_current avg i(vtap) from=$&settled to=$&held
meas tran sense_current avg @n.xdut.xanalog.xmirror.xrsense1.nr1[ibody] from=$&settled to=$&held
meas tran sense_voltage avg v(xdut.xanalog.vsense) from=$&settled to=$&held
meas tran reference avg v(vref) from=$&settled to=$&held
let sense_resistance = sense_voltage / abs(sense_current)
let cal_offset_pct = 100 * (abs(core_current) / (8 * reference / sense_resistance) - 1)
let cal_error_pct = abs(cal_offset_pct)
print sense_resistance cal_offset_pct cal_error_pct

* POWER
let supply_power = -v(vdda) * i(vdda) - v(vdd_logic) * i(vlogic)
meas tran power avg supply_power from=$&settled to=$&held
let power_mw = 1000 * power
print power_mw
.endc

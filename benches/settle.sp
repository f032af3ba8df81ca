settle: sense node after the code steps from 01111 to 10000

* SUPPLIES
vdda vdda 0 {vdd}
vlogic vlogic 0 {vdd_logic}

* INPUTS
* The code changes at 5 us with 2 ns edges. Every bit toggles, so this is the
* largest current step of the search.
vref_source vref_drive 0 0.4
rref_source vref_drive vref 1k
rpd 0 pd 1k
rbypass 0 bypass 1k
vrise rise_drive 0 pwl(0 0 5u 0 5.002u {vdd_logic})
vfall fall_drive 0 pwl(0 {vdd_logic} 5u {vdd_logic} 5.002u 0)
rcode4 rise_drive code4 1k
rcode3 fall_drive code3 1k
rcode2 fall_drive code2 1k
rcode1 fall_drive code1 1k
rcode0 fall_drive code0 1k
rhalf 0 half 1k
rstrobe 0 strobe 1k

* ANALOG PART
xanalog vdda vlogic 0 vref pd bypass rf_inp rf_inn rf_ct rf_outp rf_outn
+ code4 code3 code2 code1 code0 half strobe cmp pd_any lna_analog

* BALUN AND MIXER
xbalun port 0 rf_inp rf_inn rf_ct balun
rport port 0 50
xmixer rf_outp rf_outn 0 mixer_load

.include benches/bench_models.spice
.include spice/lna_analog.spice

.control
save v(xanalog.vsense)
tran 50n 105u
meas tran vsense_before avg v(xanalog.vsense) from=4u to=5u
meas tran vsense_strobe find v(xanalog.vsense) at=25u
meas tran vsense_settled avg v(xanalog.vsense) from=100u to=105u
let lsb_v = vsense_settled - vsense_before
let settle_error_lsb = abs(vsense_strobe - vsense_settled) / abs(lsb_v)
let lsb_mv = 1e3 * lsb_v
let within = vsense_settled - 0.1 * lsb_v
meas tran settle_time when v(xanalog.vsense)=$&within rise=1
let settle_time_ns = 1e9 * (settle_time - 5u)
print lsb_mv settle_time_ns settle_error_lsb
.endc
.end

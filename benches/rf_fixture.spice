* SUPPLIES
vdda vdda 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* REFERENCE AND LOGIC INPUTS
vref vref_source 0 0.4
rref vref_source vref 1k
vpd pd_source 0 0
rpd pd_source pd 1k
vbypass bypass_source 0 0
rbypass bypass_source bypass 1k
vcode4 code4_source 0 0
rcode4 code4_source code4 1k
vcode3 code3_source 0 0
rcode3 code3_source code3 1k
vcode2 code2_source 0 0
rcode2 code2_source code2 1k
vcode1 code1_source 0 0
rcode1 code1_source code1 1k
vcode0 code0_source 0 0
rcode0 code0_source code0 1k
vhalf half_source 0 0
rhalf half_source half 1k
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 1k
ccmp cmp 0 5f

* AMPLIFIER
xdut vdda vdd_logic 0 vref pd bypass rf_inp rf_inn rf_ct rf_outp rf_outn
+ code4 code3 code2 code1 code0 half strobe cmp pd_any lna_analog

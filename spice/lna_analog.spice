* pipcal-lna analog part: leaves, load coils and the logic-net buffers

.subckt lna_analog vdda vdd_logic vss vref pd bypass rf_inp rf_inn rf_ct rf_outp rf_outn
+ code4 code3 code2 code1 code0 half strobe cmp pd_i

* CORE AND LOAD COILS
* R_drop in the core hangs from the bypass leaf's header at vhead.
xcore vhead vss vb rf_inp rf_inn rf_ct rf_outp rf_outn lp ln vload lna_core
xcoilp lp vload vss load_coil
xcoiln ln vload vss load_coil

* RADAR-MODE BYPASS
xbypass vdda vss on on_n rf_inp rf_inn rf_outp rf_outn vhead vload bypass_switch

* BIAS CHAIN
xref vdda vss vref pd_i pd_n iref vi_ref
xdac vss iref idac b0 b1 b2 b3 b4 half_i bias_dac
xmirror vdda vss idac vb vsense pd_i bias_mirror

* CALIBRATION COMPARATOR
xcmp vdd_logic vss vsense vref strobe_i cmp cal_comparator

* LOGIC-NET BUFFERS
xbuf4 b4 code4 vdd_logic vss sg13g2_buf_1
xbuf3 b3 code3 vdd_logic vss sg13g2_buf_1
xbuf2 b2 code2 vdd_logic vss sg13g2_buf_1
xbuf1 b1 code1 vdd_logic vss sg13g2_buf_1
xbuf0 b0 code0 vdd_logic vss sg13g2_buf_1
xbufh half_i half vdd_logic vss sg13g2_buf_1
xbufs strobe_i strobe vdd_logic vss sg13g2_buf_1

* MODE GATES
* Radar mode zeroes the bias through the pd path, and pd wins over bypass.
xorpd pd_i pd bypass vdd_logic vss sg13g2_or2_1
xinvp pd_n pd_i vdd_logic vss sg13g2_inv_1
xnoron on pd bypass vdd_logic vss sg13g2_nor2b_1
xinvon on_n on vdd_logic vss sg13g2_inv_1
.ends lna_analog

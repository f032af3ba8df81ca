* pipcal-lna top level: analog part and the search logic

.subckt pipcal_lna vdda vdd_logic vss clk vref rst_n pd bypass rf_inp rf_inn rf_ct rf_outp rf_outn

* ANALOG PART
xanalog vdda vdd_logic vss vref pd bypass rf_inp rf_inn rf_ct rf_outp rf_outn
+ code4 code3 code2 code1 code0 half strobe cmp pd_any lna_analog

* SEARCH LOGIC
* cal_sar runs in Icarus. The bridges sample at half the logic supply and
* drive the kit buffers inside lna_analog at the logic levels. Its pd input
* is the mode gate's pd OR bypass.
alogic_in [%vd(clk vss) %vd(rst_n vss) %vd(pd_any vss) %vd(cmp vss)]
+ [clk_d rst_n_d pd_d cmp_d] logic_in
alogic [clk_d rst_n_d pd_d cmp_d]
+ [code4_d code3_d code2_d code1_d code0_d done_d strobe_d] cal_sar
alogic_out [code4_d code3_d code2_d code1_d code0_d done_d strobe_d]
+ [%vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss) %vd(half vss) %vd(strobe vss)]
+ logic_out

.model logic_in adc_bridge in_low={vdd_logic / 2} in_high={vdd_logic / 2} rise_delay=50p fall_delay=50p
.model cal_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"] delay=300p
.model logic_out dac_bridge out_low=0 out_high={vdd_logic} out_undef=0 t_rise=100p t_fall=100p
.ends pipcal_lna

.subckt controller clk rst_n tm_raw tm_short dec sample track
+ dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ comp_en cal pre pump_full pump_half pump_third dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1
+ dout0 done raw raw_valid vdd vss

* input bridges at half supply
ain [%vd(dec vss) %vd(tm_short vss) %vd(tm_raw vss) %vd(rst_n vss)
+ %vd(clk vss)] [d_dec d_tm_short d_tm_raw d_rst_n d_clk] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* d_cosim maps a vector's first node to its most significant bit and takes the
* outputs in vlnggen's order: digital_outputs[12:0], then analog_outputs[27:0]
actrl [d_dec d_tm_short d_tm_raw d_rst_n d_clk]
+ [d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1
+ d_dout0 d_done d_raw d_raw_valid
+ d_sample d_track d_dac_p9 d_dac_p8 d_dac_p7 d_dac_p6 d_dac_p5 d_dac_p4
+ d_dac_p3 d_dac_p2 d_dac_p1 d_dac_p0 d_dac_n9 d_dac_n8 d_dac_n7 d_dac_n6
+ d_dac_n5 d_dac_n4 d_dac_n3 d_dac_n2 d_dac_n1 d_dac_n0 d_comp_en d_cal
+ d_pre d_pump_full d_pump_half d_pump_third] controller_rtl
* from make cosim; delay about a stdcell flop's clock to output
.model controller_rtl d_cosim simulation="$ROOT/build/cosim/argot_ctrl_cosim.so"
+ delay=150p

* output bridges as drivers
aout [d_sample d_track d_dac_p9 d_dac_p8 d_dac_p7 d_dac_p6 d_dac_p5
+ d_dac_p4 d_dac_p3 d_dac_p2 d_dac_p1 d_dac_p0 d_dac_n9 d_dac_n8 d_dac_n7
+ d_dac_n6 d_dac_n5 d_dac_n4 d_dac_n3 d_dac_n2 d_dac_n1 d_dac_n0 d_comp_en
+ d_cal d_pre d_pump_full d_pump_half d_pump_third d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3
+ d_dout2 d_dout1 d_dout0 d_done d_raw d_raw_valid]
+ [%vd(sample vss) %vd(track vss) %vd(dac_p9 vss) %vd(dac_p8 vss)
+ %vd(dac_p7 vss) %vd(dac_p6 vss) %vd(dac_p5 vss) %vd(dac_p4 vss)
+ %vd(dac_p3 vss) %vd(dac_p2 vss) %vd(dac_p1 vss) %vd(dac_p0 vss)
+ %vd(dac_n9 vss) %vd(dac_n8 vss) %vd(dac_n7 vss) %vd(dac_n6 vss)
+ %vd(dac_n5 vss) %vd(dac_n4 vss) %vd(dac_n3 vss) %vd(dac_n2 vss)
+ %vd(dac_n1 vss) %vd(dac_n0 vss) %vd(comp_en vss) %vd(cal vss)
+ %vd(pre vss) %vd(pump_full vss) %vd(pump_half vss) %vd(pump_third vss)
+ %vd(dout9 vss) %vd(dout8 vss) %vd(dout7 vss) %vd(dout6 vss)
+ %vd(dout5 vss) %vd(dout4 vss) %vd(dout3 vss) %vd(dout2 vss)
+ %vd(dout1 vss) %vd(dout0 vss) %vd(done vss) %vd(raw vss)
+ %vd(raw_valid vss)] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=0 t_rise=100p t_fall=100p
.ends controller

* Calibration logic through d_cosim, with 10 ps bridges and 100 ps output edges.
* The first connection of each vector is its most significant bit.
* The reset and the wake come out inverted and are inverted back here. d_cosim's outputs stay at 0 in the
* operating point, and a released reset there left the replica's virtual grounds and the
* comparator's stored threshold with no DC path.
alogic_in [code_in5 code_in4 code_in3 code_in2 code_in1 code_in0 cal_bypass comp en clk]
+ [d_code_in5 d_code_in4 d_code_in3 d_code_in2 d_code_in1 d_code_in0 d_cal_bypass d_comp d_en d_clk] logic_in
alogic [d_code_in5 d_code_in4 d_code_in3 d_code_in2 d_code_in1 d_code_in0 d_cal_bypass d_comp d_en d_clk]
+ [d_rep_wake_n d_cal_done d_cal_pd d_strobe d_rep_int d_rep_rst_n d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ sequencer
alogic_rst d_rep_rst_n d_rep_rst logic_invert
alogic_wake d_rep_wake_n d_rep_wake logic_invert
alogic_out [d_rep_wake d_cal_done d_cal_pd d_strobe d_rep_int d_rep_rst d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [rep_wake cal_done cal_pd strobe rep_int rep_rst code5 code4 code3 code2 code1 code0] logic_out

.model logic_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p
.model sequencer d_cosim simulation="$ROOT/build/cosim/fincal_cal_cosim.so" delay=10p
.model logic_invert d_inverter rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

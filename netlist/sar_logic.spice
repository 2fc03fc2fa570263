.subckt sar_logic vdd vss clk rst_n cal_en comp code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 range2
+ code0 code1 code2 code3 code4 code5 done en_cal sel_pos sel_neg pre park win_s win_c strobe bank_on bank_slow

* vectors are listed most significant bit first, as d_cosim maps them
aread [range2 code_in5 code_in4 code_in3 code_in2 code_in1 code_in0 comp cal_en rst_n clk]
+ [d_range2 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0 d_comp d_cal_en d_rst_n d_clk] sar_read
aflow [d_range2 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0 d_comp d_cal_en d_rst_n d_clk]
+ [d_bank_slow d_bank_on d_strobe d_win_c d_win_s d_park d_pre d_sel_neg d_sel_pos d_en_cal d_done d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ null sar_core
adrive [d_bank_slow d_bank_on d_strobe d_win_c d_win_s d_park d_pre d_sel_neg d_sel_pos d_en_cal d_done d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [bank_slow bank_on strobe win_c win_s park pre sel_neg sel_pos en_cal done code5 code4 code3 code2 code1 code0] sar_drive

* bridge delays are set explicitly because the defaults are 1 ns
.model sar_read adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sar_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar.vvp"]
.model sar_drive dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.ends

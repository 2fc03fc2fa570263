* logic inputs, 50 ohm and 1 ns edges
vclk clk_s 0 pulse(0 {vdd} 125n 1n 1n 124n 250n)
rclk clk_s clk 50
rrst rst_s rst_n 50
rcal cal_s cal_en_pin 50
rcode0 code_in0_s code_in0 50
rcode1 code_in1_s code_in1 50
rcode2 code_in2_s code_in2 50
rcode3 code_in3_s code_in3 50
rcode4 code_in4_s code_in4 50
rcode5 code_in5_s code_in5 50
rrange2 range2_s range2 50

xlogic vdd 0 clk rst_n cal_en_pin comp code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 range2
+ b0 b1 b2 b3 b4 b5 done en_cal sel_pos sel_neg pre park win_s win_c strobe bank_on bank_slow sar_logic

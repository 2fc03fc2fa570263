* code pins from the parameter code, calibration controls idle, 50 ohm
.param bit5={floor(code/32)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
vb0 b0_s 0 {bit0*vdd}
vb1 b1_s 0 {bit1*vdd}
vb2 b2_s 0 {bit2*vdd}
vb3 b3_s 0 {bit3*vdd}
vb4 b4_s 0 {bit4*vdd}
vb5 b5_s 0 {bit5*vdd}
rb0 b0_s b0 50
rb1 b1_s b1 50
rb2 b2_s b2 50
rb3 b3_s b3 50
rb4 b4_s b4 50
rb5 b5_s b5 50
vpark park_s 0 {vdd}
rpark park_s park 50
* banks on, the first range, on the hard path; a deck alters vbank to 0 for the second
vbank bank_s 0 {vdd}
rbank bank_s bank_on 50
vslow slow_s 0 0
rslow slow_s bank_slow 50
rlow_en en_cal 0 50
rlow_sp sel_pos 0 50
rlow_sn sel_neg 0 50
rlow_pr pre 0 50
rlow_ws win_s 0 50
rlow_wc win_c 0 50
rlow_st strobe 0 50

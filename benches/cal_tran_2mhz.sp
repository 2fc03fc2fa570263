achora calibration in the second range from power-up with the logic running, then a tone after done
.include netlist/achora.spice
.include netlist/filter.spice
.include netlist/master.spice
.include netlist/sar_logic.spice
.include benches/logic.spice
.include benches/references.spice

vdd vdd 0 {vdd}
vcal cal_s 0 {vdd}
vcode0 code_in0_s 0 0
vcode1 code_in1_s 0 0
vcode2 code_in2_s 0 0
vcode3 code_in3_s 0 0
vcode4 code_in4_s 0 0
vcode5 code_in5_s 0 0
vrst rst_s 0 pwl(0 0 1u 0 1.001u {vdd})
vrange2 range2_s 0 {vdd}

* 0.4 vpp differential at 400 khz after done, from a zero crossing
binp inp_s 0 v = 1.0 + 0.1*tone(time)
binn inn_s 0 v = 1.0 - 0.1*tone(time)
.func tone(t) {t > 25u ? sin(2*pi*400k*(t - 25u)) : 0}

.control
save v(clk) v(rst_n) v(done) v(outp) v(outn) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(bank_on) v(bank_slow)
tran 2n 34u 0 5n
wrdata logic_2mhz.txt v(clk) v(rst_n) v(done) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(bank_on) v(bank_slow)
wrdata tone_2mhz.txt v(outp) v(outn)
.endc
.end

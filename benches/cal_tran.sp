achora calibration with the logic running, then a tone after done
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

* reset released at 1 us, pulsed again at 41 us to show that calibration restarts
vrst rst_s 0 pwl(0 0 1u 0 1.001u {vdd} 41u {vdd} 41.001u 0 42u 0 42.001u {vdd})

* 0.4 vpp differential at 200 khz once calibration is done
vinp inp_s 0 sin(1.0 0.1 200k 25u)
vinn inn_s 0 sin(1.0 -0.1 200k 25u)

.control
save v(clk) v(rst_n) v(done) v(outp) v(outn) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)
+ v(xtop.xmaster.moutp) v(xtop.xmaster.moutn) v(xtop.ib_master) v(xtop.ib_preamp)
tran 2n 67u 0 5n
wrdata logic.txt v(clk) v(rst_n) v(done) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
wrdata enable.txt v(xtop.xmaster.moutp) v(xtop.xmaster.moutn) v(xtop.ib_master) v(xtop.ib_preamp)
wrdata tone.txt v(outp) v(outn)
.endc
.end

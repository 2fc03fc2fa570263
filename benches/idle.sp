achora supply current, filter running, calibration idle in pin mode
.include netlist/achora.spice
.include netlist/filter.spice
.include netlist/master.spice
.include netlist/sar_logic.spice
.include benches/logic.spice
.include benches/references.spice

vdd vdd 0 {vdd}
* reset at power-up, released at 1 us, so that every flop of the logic holds a level
vrst rst_s 0 pwl(0 0 1u 0 1.001u {vdd})
vcal cal_s 0 0
vcode0 code_in0_s 0 0
vcode1 code_in1_s 0 {vdd}
vcode2 code_in2_s 0 {vdd}
vcode3 code_in3_s 0 {vdd}
vcode4 code_in4_s 0 {vdd}
vcode5 code_in5_s 0 0
vrange2 range2_s 0 0

* 0.4 vpp differential at 200 khz
vinp inp_s 0 sin(1.0 0.1 200k 0)
vinn inn_s 0 sin(1.0 -0.1 200k 0)

.control
save i(vdd) v(outp) v(outn)

* the supply current drifts by up to 1 ua for 10 us after power-up; an average from 9.25 us is within
* 0.2 ua of one from 10 us
tran 5n 14.25u
meas tran idd_avg avg i(vdd) from=9.25u to=14.25u
let idd_ua = -1e6*idd_avg
echo "idd_ua = $&idd_ua"
.endc
.end

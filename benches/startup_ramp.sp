achora start-up from a 100 us supply ramp in pin mode in each range with the pins following the supply, then an input common-mode step
.include netlist/achora.spice
.include netlist/filter.spice
.include netlist/master.spice
.include benches/references.spice

* code pins from the parameter code
.param code=30
.param bit5={floor(code/32)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

* supply from zero in 100 us, input common mode up 100 mv at 130 us
vdd vdd 0 pwl(0 0 100u {vdd})
vinp inp_s 0 pwl(0 1.0 130u 1.0 130.01u 1.1)
vinn inn_s 0 pwl(0 1.0 130u 1.0 130.01u 1.1)

* code and park pins tied to the supply, so they rise with it, 50 ohm
eb0 b0_s 0 vdd 0 {bit0}
eb1 b1_s 0 vdd 0 {bit1}
eb2 b2_s 0 vdd 0 {bit2}
eb3 b3_s 0 vdd 0 {bit3}
eb4 b4_s 0 vdd 0 {bit4}
eb5 b5_s 0 vdd 0 {bit5}
rb0 b0_s b0 50
rb1 b1_s b1 50
rb2 b2_s b2 50
rb3 b3_s b3 50
rb4 b4_s b4 50
rb5 b5_s b5 50
epark park_s 0 vdd 0 1
rpark park_s park 50
rbank bank_s bank_on 50
rslow slow_s bank_slow 50

* banks: in the first range bank_on follows the supply and bank_slow stays low; in the second, as the
* logic drives them after a reset released at the end of the ramp, bank_on follows the supply through
* the 48 cycles of bank hold and then falls, and bank_slow rises
.param second=0
bbank bank_s 0 v = (second > 0.5 && time > 112u) ? 0 : v(vdd)
bslow slow_s 0 v = (second > 0.5 && time > 112u) ? v(vdd) : 0

* calibration controls idle
rlow_en en_cal 0 50
rlow_sp sel_pos 0 50
rlow_sn sel_neg 0 50
rlow_pr pre 0 50
rlow_ws win_s 0 50
rlow_wc win_c 0 50
rlow_st strobe 0 50

.control
save v(outp) v(outn) v(xtop.vtune) v(xtop.xfilter.n1p) v(xtop.xfilter.n1n) v(xtop.xfilter.n2p) v(xtop.xfilter.n2n)

* first range
tran 5n 145u uic
wrdata startup.txt v(xtop.vtune) v(outp) v(outn) v(xtop.xfilter.n1p) v(xtop.xfilter.n1n) v(xtop.xfilter.n2p) v(xtop.xfilter.n2n)

* second range
alterparam second=1
reset
tran 5n 145u uic
wrdata startup_2mhz.txt v(xtop.vtune) v(outp) v(outn) v(xtop.xfilter.n1p) v(xtop.xfilter.n1n) v(xtop.xfilter.n2p) v(xtop.xfilter.n2n)
.endc
.end

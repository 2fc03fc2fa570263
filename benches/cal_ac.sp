achora filter at the calibrated code, entered by pins
.include netlist/achora.spice
.include netlist/filter.spice
.include netlist/master.spice
.include benches/pin_mode.spice
.include benches/references.spice

vdd vdd 0 {vdd}
vinp inp_s 0 dc 1.0 ac 0.5
vinn inn_s 0 dc 1.0 ac -0.5

.control
save v(outp) v(outn) v(xtop.b0_d) v(xtop.b1_d) v(xtop.b2_d) v(xtop.b3_d) v(xtop.b4_d) v(xtop.b5_d)
op
wrdata bits.txt v(xtop.b5_d) v(xtop.b4_d) v(xtop.b3_d) v(xtop.b2_d) v(xtop.b1_d) v(xtop.b0_d)
ac dec 200 1k 10meg
let gain = db(v(outp)-v(outn))
wrdata ac.txt gain

* second range, banks off
alter vbank dc = 0
op
ac dec 200 1k 20meg
let gain = db(v(outp)-v(outn))
wrdata ac_2mhz.txt gain
.endc
.end

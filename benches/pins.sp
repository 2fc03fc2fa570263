achora filter with its code set by pins
.include netlist/achora.spice
.include netlist/filter.spice
.include netlist/master.spice
.param code=30
.include benches/pin_mode.spice
.include benches/references.spice

vdd vdd 0 {vdd}
vinp inp_s 0 dc 1.0 ac 0.5
vinn inn_s 0 dc 1.0 ac -0.5

.control
save v(outp) v(outn) v(xtop.vtune)
op
let out_dc_mv = 1000*(v(outp)-v(outn))
let out_cm_error_mv = 1000*((v(outp)+v(outn))/2-1.0)
let vtune_v = v(xtop.vtune)
echo "out_dc_mv = $&out_dc_mv"
echo "out_cm_error_mv = $&out_cm_error_mv"
echo "vtune_v = $&vtune_v"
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

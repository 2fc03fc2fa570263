model: the filter on transistors at the model's code in both ranges, entered by pins
.include netlist/achora.spice
.include netlist/filter.spice
.include netlist/master.spice
.include benches/pin_mode.spice
.include benches/references.spice

vdd vdd 0 {vdd}
vinp inp_s 0 dc 1.0 ac 0.5
vinn inn_s 0 dc 1.0 ac -0.5

.control
save v(outp) v(outn) v(xtop.vtune)
op
let vtune_v = v(xtop.vtune)
echo "vtune $&vtune_v"
ac dec 200 1k 10meg
let gain = db(v(outp)-v(outn))
wrdata ac.txt gain

* second range: the banks switched out
alter vbank dc = 0
op
let vtune_v = v(xtop.vtune)
echo "vtune_2mhz $&vtune_v"
ac dec 200 1k 20meg
let gain = db(v(outp)-v(outn))
wrdata ac_2mhz.txt gain
.endc
.end

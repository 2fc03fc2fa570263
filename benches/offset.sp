achora differential output offset, untrimmed, typical code by pins
.include netlist/achora.spice
.include netlist/filter.spice
.include netlist/master.spice
.param code=30
.include benches/pin_mode.spice
.include benches/references.spice

vdd vdd 0 {vdd}
vinp inp_s 0 1.0
vinn inn_s 0 1.0

.control
save v(outp) v(outn)
tran 10n 10u
let out_diff = v(outp)-v(outn)
meas tran out_avg avg out_diff from=8u to=10u
let offset_mv = 1000*out_avg
echo "offset_mv = $&offset_mv"
.endc
.end

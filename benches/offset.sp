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

* Pin mode holds no latch that the filter's output depends on, so the operating point is used. It gave
* the same offsets to five digits as the mean of a 10 us transient (tt and ss_cold, 3 samples each).
op
let offset_mv = 1000*(v(outp)-v(outn))
echo "offset_mv = $&offset_mv"
.endc
.end

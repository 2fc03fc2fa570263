achora start-up from a supply ramp in pin mode, then an input common-mode step
.include netlist/achora.spice
.include netlist/filter.spice
.include netlist/master.spice
.param code=30
.include benches/pin_mode.spice
.include benches/references.spice

* supply from zero in 1 us, input common mode up 100 mv at 30 us
vdd vdd 0 pwl(0 0 1u {vdd})
vinp inp_s 0 pwl(0 1.0 30u 1.0 30.01u 1.1)
vinn inn_s 0 pwl(0 1.0 30u 1.0 30.01u 1.1)

.control
save v(outp) v(outn) v(xtop.vtune) v(xtop.xfilter.n1p) v(xtop.xfilter.n1n) v(xtop.xfilter.n2p) v(xtop.xfilter.n2n)
tran 5n 45u uic
wrdata startup.txt v(xtop.vtune) v(outp) v(outn) v(xtop.xfilter.n1p) v(xtop.xfilter.n1n) v(xtop.xfilter.n2p) v(xtop.xfilter.n2n)
.endc
.end

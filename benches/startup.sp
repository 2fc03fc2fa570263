achora start-up from a supply ramp in pin mode in each range, then an input common-mode step
.include netlist/achora.spice
.include netlist/filter.spice
.include netlist/master.spice
.param code=30
.include benches/pin_mode.spice
.include benches/references.spice
.csparam vddc={vdd}

* supply from zero in 1 us, input common mode up 100 mv at 12 us; a node still moving then fails the bench
vdd vdd 0 pwl(0 0 1u {vdd})
vinp inp_s 0 pwl(0 1.0 12u 1.0 12.01u 1.1)
vinn inn_s 0 pwl(0 1.0 12u 1.0 12.01u 1.1)

.control
save v(outp) v(outn) v(xtop.vtune) v(xtop.xfilter.n1p) v(xtop.xfilter.n1n) v(xtop.xfilter.n2p) v(xtop.xfilter.n2n)

* first range, bank_on rising with the supply as the logic's output would
alter @vbank[pwl] = [ 0 0 1u $&vddc ]
tran 5n 18u uic
wrdata startup.txt v(xtop.vtune) v(outp) v(outn) v(xtop.xfilter.n1p) v(xtop.xfilter.n1n) v(xtop.xfilter.n2p) v(xtop.xfilter.n2n)

* second range: bank_on and bank_slow as the logic drives them, bank_on high with the supply and through
* the 48 cycles of bank hold after a reset released at the end of the ramp, so that the bottom plates
* start from the settled nodes, then low with bank_slow high; the common-mode step comes at 18 us, 5 us
* after the banks open
alter @vbank[pwl] = [ 0 0 1u $&vddc 13u $&vddc 13.01u 0 ]
alter @vslow[pwl] = [ 0 0 13u 0 13.01u $&vddc ]
alter @vinp[pwl] = [ 0 1.0 18u 1.0 18.01u 1.1 ]
alter @vinn[pwl] = [ 0 1.0 18u 1.0 18.01u 1.1 ]
tran 5n 24u uic
wrdata startup_2mhz.txt v(xtop.vtune) v(outp) v(outn) v(xtop.xfilter.n1p) v(xtop.xfilter.n1n) v(xtop.xfilter.n2p) v(xtop.xfilter.n2n)
.endc
.end

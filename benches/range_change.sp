achora change from the second range to the first under a 400 khz tone, the banks' plates charged
.include netlist/achora.spice
.include netlist/filter.spice
.include netlist/master.spice
.param code=30
.include benches/pin_mode.spice
.include benches/references.spice
.csparam vddc={vdd}

vdd vdd 0 {vdd}

* 0.4 vpp differential at 400 khz, running through the change
vinp inp_s 0 sin(1.0 0.1 400k 0)
vinn inn_s 0 sin(1.0 -0.1 400k 0)

* every off unit's plate at the level that one unit rectifies to under the tone at its worst corner,
* ff_hot after 10 ms (make plate_charge), held at the operating point and released at the start
.param plate=0.045
.ic v(xtop.xfilter.xb1p_1.plate)={plate}
.ic v(xtop.xfilter.xb1p_2.plate)={plate}
.ic v(xtop.xfilter.xb1p_3.plate)={plate}
.ic v(xtop.xfilter.xb1p_4.plate)={plate}
.ic v(xtop.xfilter.xb1p_5.plate)={plate}
.ic v(xtop.xfilter.xb1p_6.plate)={plate}
.ic v(xtop.xfilter.xb1p_7.plate)={plate}
.ic v(xtop.xfilter.xb1p_8.plate)={plate}
.ic v(xtop.xfilter.xb1p_9.plate)={plate}
.ic v(xtop.xfilter.xb1p_10.plate)={plate}
.ic v(xtop.xfilter.xb1p_11.plate)={plate}
.ic v(xtop.xfilter.xb1p_12.plate)={plate}
.ic v(xtop.xfilter.xb1p_13.plate)={plate}
.ic v(xtop.xfilter.xb1p_14.plate)={plate}
.ic v(xtop.xfilter.xb1p_15.plate)={plate}
.ic v(xtop.xfilter.xb1p_16.plate)={plate}
.ic v(xtop.xfilter.xb1p_17.plate)={plate}
.ic v(xtop.xfilter.xb1p_18.plate)={plate}
.ic v(xtop.xfilter.xb1p_19.plate)={plate}
.ic v(xtop.xfilter.xb1p_20.plate)={plate}
.ic v(xtop.xfilter.xb1p_21.plate)={plate}
.ic v(xtop.xfilter.xb1p_22.plate)={plate}
.ic v(xtop.xfilter.xb1p_23.plate)={plate}
.ic v(xtop.xfilter.xb1p_24.plate)={plate}
.ic v(xtop.xfilter.xb1p_25.plate)={plate}
.ic v(xtop.xfilter.xb1p_26.plate)={plate}
.ic v(xtop.xfilter.xb1n_1.plate)={plate}
.ic v(xtop.xfilter.xb1n_2.plate)={plate}
.ic v(xtop.xfilter.xb1n_3.plate)={plate}
.ic v(xtop.xfilter.xb1n_4.plate)={plate}
.ic v(xtop.xfilter.xb1n_5.plate)={plate}
.ic v(xtop.xfilter.xb1n_6.plate)={plate}
.ic v(xtop.xfilter.xb1n_7.plate)={plate}
.ic v(xtop.xfilter.xb1n_8.plate)={plate}
.ic v(xtop.xfilter.xb1n_9.plate)={plate}
.ic v(xtop.xfilter.xb1n_10.plate)={plate}
.ic v(xtop.xfilter.xb1n_11.plate)={plate}
.ic v(xtop.xfilter.xb1n_12.plate)={plate}
.ic v(xtop.xfilter.xb1n_13.plate)={plate}
.ic v(xtop.xfilter.xb1n_14.plate)={plate}
.ic v(xtop.xfilter.xb1n_15.plate)={plate}
.ic v(xtop.xfilter.xb1n_16.plate)={plate}
.ic v(xtop.xfilter.xb1n_17.plate)={plate}
.ic v(xtop.xfilter.xb1n_18.plate)={plate}
.ic v(xtop.xfilter.xb1n_19.plate)={plate}
.ic v(xtop.xfilter.xb1n_20.plate)={plate}
.ic v(xtop.xfilter.xb1n_21.plate)={plate}
.ic v(xtop.xfilter.xb1n_22.plate)={plate}
.ic v(xtop.xfilter.xb1n_23.plate)={plate}
.ic v(xtop.xfilter.xb1n_24.plate)={plate}
.ic v(xtop.xfilter.xb1n_25.plate)={plate}
.ic v(xtop.xfilter.xb1n_26.plate)={plate}
.ic v(xtop.xfilter.xb2p_1.plate)={plate}
.ic v(xtop.xfilter.xb2p_2.plate)={plate}
.ic v(xtop.xfilter.xb2p_3.plate)={plate}
.ic v(xtop.xfilter.xb2p_4.plate)={plate}
.ic v(xtop.xfilter.xb2p_5.plate)={plate}
.ic v(xtop.xfilter.xb2p_6.plate)={plate}
.ic v(xtop.xfilter.xb2p_7.plate)={plate}
.ic v(xtop.xfilter.xb2p_8.plate)={plate}
.ic v(xtop.xfilter.xb2p_9.plate)={plate}
.ic v(xtop.xfilter.xb2p_10.plate)={plate}
.ic v(xtop.xfilter.xb2p_11.plate)={plate}
.ic v(xtop.xfilter.xb2p_12.plate)={plate}
.ic v(xtop.xfilter.xb2p_13.plate)={plate}
.ic v(xtop.xfilter.xb2p_14.plate)={plate}
.ic v(xtop.xfilter.xb2p_15.plate)={plate}
.ic v(xtop.xfilter.xb2n_1.plate)={plate}
.ic v(xtop.xfilter.xb2n_2.plate)={plate}
.ic v(xtop.xfilter.xb2n_3.plate)={plate}
.ic v(xtop.xfilter.xb2n_4.plate)={plate}
.ic v(xtop.xfilter.xb2n_5.plate)={plate}
.ic v(xtop.xfilter.xb2n_6.plate)={plate}
.ic v(xtop.xfilter.xb2n_7.plate)={plate}
.ic v(xtop.xfilter.xb2n_8.plate)={plate}
.ic v(xtop.xfilter.xb2n_9.plate)={plate}
.ic v(xtop.xfilter.xb2n_10.plate)={plate}
.ic v(xtop.xfilter.xb2n_11.plate)={plate}
.ic v(xtop.xfilter.xb2n_12.plate)={plate}
.ic v(xtop.xfilter.xb2n_13.plate)={plate}
.ic v(xtop.xfilter.xb2n_14.plate)={plate}
.ic v(xtop.xfilter.xb2n_15.plate)={plate}
.ic v(xtop.xfilter.xb3p_1.plate)={plate}
.ic v(xtop.xfilter.xb3p_2.plate)={plate}
.ic v(xtop.xfilter.xb3p_3.plate)={plate}
.ic v(xtop.xfilter.xb3p_4.plate)={plate}
.ic v(xtop.xfilter.xb3p_5.plate)={plate}
.ic v(xtop.xfilter.xb3p_6.plate)={plate}
.ic v(xtop.xfilter.xb3p_7.plate)={plate}
.ic v(xtop.xfilter.xb3p_8.plate)={plate}
.ic v(xtop.xfilter.xb3p_9.plate)={plate}
.ic v(xtop.xfilter.xb3p_10.plate)={plate}
.ic v(xtop.xfilter.xb3p_11.plate)={plate}
.ic v(xtop.xfilter.xb3p_12.plate)={plate}
.ic v(xtop.xfilter.xb3p_13.plate)={plate}
.ic v(xtop.xfilter.xb3p_14.plate)={plate}
.ic v(xtop.xfilter.xb3p_15.plate)={plate}
.ic v(xtop.xfilter.xb3p_16.plate)={plate}
.ic v(xtop.xfilter.xb3p_17.plate)={plate}
.ic v(xtop.xfilter.xb3p_18.plate)={plate}
.ic v(xtop.xfilter.xb3p_19.plate)={plate}
.ic v(xtop.xfilter.xb3p_20.plate)={plate}
.ic v(xtop.xfilter.xb3p_21.plate)={plate}
.ic v(xtop.xfilter.xb3n_1.plate)={plate}
.ic v(xtop.xfilter.xb3n_2.plate)={plate}
.ic v(xtop.xfilter.xb3n_3.plate)={plate}
.ic v(xtop.xfilter.xb3n_4.plate)={plate}
.ic v(xtop.xfilter.xb3n_5.plate)={plate}
.ic v(xtop.xfilter.xb3n_6.plate)={plate}
.ic v(xtop.xfilter.xb3n_7.plate)={plate}
.ic v(xtop.xfilter.xb3n_8.plate)={plate}
.ic v(xtop.xfilter.xb3n_9.plate)={plate}
.ic v(xtop.xfilter.xb3n_10.plate)={plate}
.ic v(xtop.xfilter.xb3n_11.plate)={plate}
.ic v(xtop.xfilter.xb3n_12.plate)={plate}
.ic v(xtop.xfilter.xb3n_13.plate)={plate}
.ic v(xtop.xfilter.xb3n_14.plate)={plate}
.ic v(xtop.xfilter.xb3n_15.plate)={plate}
.ic v(xtop.xfilter.xb3n_16.plate)={plate}
.ic v(xtop.xfilter.xb3n_17.plate)={plate}
.ic v(xtop.xfilter.xb3n_18.plate)={plate}
.ic v(xtop.xfilter.xb3n_19.plate)={plate}
.ic v(xtop.xfilter.xb3n_20.plate)={plate}
.ic v(xtop.xfilter.xb3n_21.plate)={plate}

.control
save v(outp) v(outn) v(xtop.bank_on_d) v(xtop.xfilter.n1p) v(xtop.xfilter.n1n) v(xtop.xfilter.xb1p_1.plate)

* second range with bank_slow high, as the logic holds them after the bank hold; range2 falls at 5 us
alter @vbank[pwl] = [ 0 0 5u 0 5.001u $&vddc ]
alter @vslow[pwl] = [ 0 $&vddc 5u $&vddc ]
tran 20n 60u
wrdata range_change.txt v(xtop.bank_on_d) v(outp) v(outn) v(xtop.xfilter.n1p) v(xtop.xfilter.n1n) v(xtop.xfilter.xb1p_1.plate)
.endc
.end

achora supply current with the master and preamplifier biased, code by pins, 200 khz tone
.include netlist/achora.spice
.include netlist/filter.spice
.include netlist/master.spice
.param code=30
.include benches/pin_mode.spice
.include benches/references.spice

vdd vdd 0 {vdd}

* en_cal held high, as tracking will keep it; pin_mode ties it low through 50 ohm, which 1 ohm overrides
ven en_s 0 {vdd}
ren en_s en_cal 1

* 0.4 vpp differential at 200 khz
vinp inp_s 0 sin(1.0 0.1 200k 0)
vinn inn_s 0 sin(1.0 -0.1 200k 0)

.control
save i(vdd) i(ven)
tran 5n 15u
meas tran idd_avg avg i(vdd) from=10u to=15u
let idd_biased_ua = -1e6*idd_avg
echo "idd_biased_ua = $&idd_biased_ua"
.endc
.end

achora bank driver on the banks' gate line: the hard edges, and the plates' discharge on the slow path
vdd vdd 0 {vdd}

* reference line from the bias block, its other outputs returned to the supply
iiref vdd iref 10u
xbias vdd 0 iref 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bias

* the 124 units of the six banks on a node at vcm with a 400 khz tone of 0.1 v a side; one unit's plate
* starts at the voltage that it rectifies to under the tone
vnode node 0 sin(1.0 0.1 400k 0)
.ic v(xb1.xu1.plate)=0.05

* second range from the start, a change to the first at 6 us on the slow path, the hard pull-up when
* the logic's slow count ends at 518 us, the second range again at 534 us, then a change on the hard path
vbank bank_s 0 pwl(0 0 6u 0 6.001u {vdd} 534u {vdd} 534.001u 0 544u 0 544.001u {vdd})
vslow slow_s 0 pwl(0 {vdd} 518u {vdd} 518.001u 0)
rbank bank_s bank_on 50
rslow slow_s bank_slow 50

xdrv vdd 0 iref bank_on bank_slow gate bank_driver
xb1 node gate 0 banks
xb2 node gate 0 banks
xb3 node gate 0 banks
xb4 node gate 0 banks
cw_bank gate 0 0.2p

.subckt banks node gate vss
xu1 node gate vss range_unit
xu2 node gate vss range_unit
xu3 node gate vss range_unit
xu4 node gate vss range_unit
xu5 node gate vss range_unit
xu6 node gate vss range_unit
xu7 node gate vss range_unit
xu8 node gate vss range_unit
xu9 node gate vss range_unit
xu10 node gate vss range_unit
xu11 node gate vss range_unit
xu12 node gate vss range_unit
xu13 node gate vss range_unit
xu14 node gate vss range_unit
xu15 node gate vss range_unit
xu16 node gate vss range_unit
xu17 node gate vss range_unit
xu18 node gate vss range_unit
xu19 node gate vss range_unit
xu20 node gate vss range_unit
xu21 node gate vss range_unit
xu22 node gate vss range_unit
xu23 node gate vss range_unit
xu24 node gate vss range_unit
xu25 node gate vss range_unit
xu26 node gate vss range_unit
xu27 node gate vss range_unit
xu28 node gate vss range_unit
xu29 node gate vss range_unit
xu30 node gate vss range_unit
xu31 node gate vss range_unit
.ends banks

.control
save v(gate) v(xb1.xu1.plate) v(vdd)
tran 10n 554u 0 20n
meas tran gate_slow_end_v find v(gate) at=517u
meas tran supply_v find v(vdd) at=517u
let gate_end_share = gate_slow_end_v/supply_v
echo "gate_end_share = $&gate_end_share"
meas tran fall_s trig v(gate) val=1.3 td=530u fall=1 targ v(gate) val=0.3 td=530u fall=1
meas tran rise_s trig v(gate) val=0.3 td=540u rise=1 targ v(gate) val=1.3 td=540u rise=1
let fall_ns = 1e9*fall_s
let rise_ns = 1e9*rise_s
echo "fall_ns = $&fall_ns"
echo "rise_ns = $&rise_ns"
wrdata bank_driver.txt v(gate) v(xb1.xu1.plate)
.endc
.end

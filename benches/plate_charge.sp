achora one range_unit open under a 400 khz tone: the plate that its switch's channel and junction rectify
vdd vdd 0 {vdd}

* 0.4 vpp differential at the node for 10 ms, 0.1 v a side about vcm; gate at 0 v, the second range
vnode node 0 sin(1.0 0.1 400k 0)
xunit node 0 0 range_unit

.control
save v(xunit.plate)
tran 20n 10m 0 20n
meas tran plate_0p1ms avg v(xunit.plate) from=97.5u to=100u
meas tran plate_0p5ms avg v(xunit.plate) from=497.5u to=500u
meas tran plate_2ms avg v(xunit.plate) from=1997.5u to=2000u
meas tran plate_10ms avg v(xunit.plate) from=9997.5u to=10000u
let p01 = 1e3*plate_0p1ms
let p05 = 1e3*plate_0p5ms
let p2 = 1e3*plate_2ms
let p10 = 1e3*plate_10ms
echo "plate_0p1ms_mv = $&p01"
echo "plate_0p5ms_mv = $&p05"
echo "plate_2ms_mv = $&p2"
echo "plate_10ms_mv = $&p10"
.endc
.end

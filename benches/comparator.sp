comparator decision time at 0.35 mV and input offset
.param vstep=0.35m tflip=200n

vdd vdd 0 {vdd}
ib ibias 0 2.5u
ehalf half 0 vdd 0 0.5
ehigh high 0 vdd 0 0.9
elow low 0 vdd 0 0.1

* input sign alternates every cycle, half a cycle before each strobe
vip src_p 0 pulse({1+vstep/2} {1-vstep/2} {tflip} 1n 1n 249n 500n)
vin src_n 0 pulse({1-vstep/2} {1+vstep/2} {tflip} 1n 1n 249n 500n)
rip src_p inp 1k
cip inp 0 1p
rin src_n inn 1k
cin inn 0 1p

vclk clock 0 pulse(0 {vdd} 10n 1n 1n 124n 250n)
rclk clock clk 50

xdut vdd 0 inp inn clk ibias out comparator
xnext out 0 0 vdd vdd next sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(out) v(clk) v(half) v(high) v(low) i(vdd)

* ten strobes, positive input at the even ones
tran 0.1n 2.5u 0 20p
let right = 1
let k = 0
while k < 10
  let probe = 130n + 250n*k
  meas tran level find v(out) at=$&probe
  meas tran mid find v(half) at=$&probe
  let positive = (k % 2) eq 0
  let high_out = level gt mid
  if high_out ne positive
    let right = 0
  end
  let k = k + 1
end
* decision time only where both signs decided right, since a wrong one leaves no edge to time
if right
  meas tran strobe_rise when v(clk)=v(half) rise=9
  meas tran strobe_fall when v(clk)=v(half) rise=10
  meas tran out_rise when v(out)=v(high) rise=1 td=2005n
  meas tran out_fall when v(out)=v(low) fall=1 td=2255n
  let decide = 1e9*(out_rise - strobe_rise)
  let decide_fall = 1e9*(out_fall - strobe_fall)
  if decide_fall gt decide
    let decide = decide_fall
  end
  echo "decide_ns = $&decide"
end
meas tran supply avg i(vdd) from=1510n to=2010n
let supply_ua = -1e6*supply
echo "correct = $&right"
echo "supply_ua = $&supply_ua"

* offset by bisection on a static input, one strobe a run
set lower = -5e-3
set upper = 5e-3
alterparam tflip = 1
repeat 12
  let middle = ($lower + $upper)/2
  set middle = "$&middle"
  alterparam vstep = $middle
  reset
  tran 0.1n 150n 0 20p
  meas tran level find v(out) at=140n
  meas tran mid find v(half) at=140n
  if level gt mid
    set upper = "$middle"
  else
    set lower = "$middle"
  end
end
let offset = 1e3*($lower + $upper)/2
echo "offset_mv = $&offset"
.endc
.end

vtune buffer with the tune dac, the bias block and the vtune line

* tight tolerances, because 0.1% of a one-code step is under 3 uV
.options reltol=1e-6 vntol=1e-10 abstol=1e-15

* supplies, one a block for their currents
vdd vdd 0 {vdd}
vdd_dac vdd_dac 0 {vdd}
vdd_buffer vdd_buffer 0 {vdd}
vdd_bias vdd_bias 0 {vdd}

* references through 1 kohm and 1 pf
vvrefh vrefh_s 0 dc 0.29 ac 1
rvrefh vrefh_s vrefh 1k
cvrefh vrefh 0 1p
viref_top iref_top 0 {vdd}
iiref iref_top iref_s 10u
riref iref_s iref 1k
ciref iref 0 1p

* code 0, 63, 31, 32, 31 at 0, 3, 6, 10 and 14 us, 50 ohm and 1 ns edges
vb0 b0_s 0 dc 0 pwl(0 0 3u 0 3.001u {vdd} 10u {vdd} 10.001u 0 14u 0 14.001u {vdd})
vb1 b1_s 0 dc 0 pwl(0 0 3u 0 3.001u {vdd} 10u {vdd} 10.001u 0 14u 0 14.001u {vdd})
vb2 b2_s 0 dc 0 pwl(0 0 3u 0 3.001u {vdd} 10u {vdd} 10.001u 0 14u 0 14.001u {vdd})
vb3 b3_s 0 dc 0 pwl(0 0 3u 0 3.001u {vdd} 10u {vdd} 10.001u 0 14u 0 14.001u {vdd})
vb4 b4_s 0 dc 0 pwl(0 0 3u 0 3.001u {vdd} 10u {vdd} 10.001u 0 14u 0 14.001u {vdd})
vb5 b5_s 0 dc 0 pwl(0 0 3u 0 3.001u {vdd} 6u {vdd} 6.001u 0 10u 0 10.001u {vdd} 14u {vdd} 14.001u 0)
rb0 b0_s b0 50
rb1 b1_s b1 50
rb2 b2_s b2 50
rb3 b3_s b3 50
rb4 b4_s b4 50
rb5 b5_s b5 50
ven en_s 0 {vdd}
ren en_s en_cal 50

* blocks
xdac vdd_dac 0 vrefh b0 b1 b2 b3 b4 b5 dac tune_dac
xbuffer vdd_buffer 0 dac vtune ib_buffer dac_buffer
xbias vdd_bias 0 iref en_cal ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib_master ib_buffer ib_preamp bias

* common-mode reference through 1 kohm and 1 pf
vvcm vcm_s 0 1.0
rvcm vcm_s vcm 1k
cvcm vcm 0 1p

* vtune line: the nine gm_cell inputs and about 1 mm of route
xg1 vdd 0 vcm vcm hold hold vtune vcm ib1 gm_cell
xg2 vdd 0 vcm vcm hold hold vtune vcm ib2 gm_cell
xg3 vdd 0 vcm vcm hold hold vtune vcm ib3 gm_cell
xg4 vdd 0 vcm vcm hold hold vtune vcm ib4 gm_cell
xg5 vdd 0 vcm vcm hold hold vtune vcm ib5 gm_cell
xg6 vdd 0 vcm vcm hold hold vtune vcm ib6 gm_cell
xg7 vdd 0 vcm vcm hold hold vtune vcm ib7 gm_cell
xg8 vdd 0 vcm vcm hold hold vtune vcm ib8 gm_cell
xg9 vdd 0 vcm vcm hold hold vtune vcm ib_master gm_cell
cw_vtune vtune 0 100f

* cell outputs held at vcm, so only their vtune inputs load the buffer
vhold hold 0 1.0

* preamplifier bias stand-in, a pmos diode
xdp ib_preamp ib_preamp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
save v(vtune) v(dac) v(vdd) v(xbuffer.tail) i(vdd_dac) i(vdd_buffer) i(vdd_bias) i(vvrefh) i(viref_top)
tran 1n 18u 0 5n

* settled levels and currents
meas tran level_code0 find v(vtune) at=2.95u
meas tran level_code63 find v(vtune) at=5.95u
meas tran tail_v find v(xbuffer.tail) at=5.95u
meas tran vdd_v find v(vdd) at=5.95u
meas tran buffer_a find i(vdd_buffer) at=9.95u
meas tran bias_a find i(vdd_bias) at=9.95u
meas tran iref_a find i(viref_top) at=9.95u
meas tran string_a find i(vvrefh) at=9.95u
let tail_headroom_v = vdd_v - tail_v
let buffer_ua = -1e6*buffer_a
let bias_ua = -1e6*(bias_a + iref_a)
let string_ua = -1e6*string_a

* one-code steps, 31 to 32 at 10 us and back at 14 us
meas tran v31 find v(vtune) at=9.95u
meas tran v32 find v(vtune) at=13.95u
meas tran v31b find v(vtune) at=17.95u
let tol_up = 1e-3*abs(v32 - v31)
let tol_down = 1e-3*abs(v31b - v32)
let err_up = abs(v(vtune) - v32)
let err_down = abs(v(vtune) - v31b)
meas tran t_up when err_up=tol_up cross=last from=10u to=13.95u
meas tran t_down when err_down=tol_down cross=last from=14u to=17.95u
let settle_up_ns = 1e9*(t_up - 10e-6)
let settle_down_ns = 1e9*(t_down - 14e-6)
let settle_ns = (settle_up_ns + settle_down_ns + abs(settle_up_ns - settle_down_ns))/2
let step_mv = 1e3*(v32 - v31)

echo "vtune_code0_v = $&level_code0"
echo "vtune_code63_v = $&level_code63"
echo "step_mv = $&step_mv"
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "settle_ns = $&settle_ns"
echo "tail_headroom_v = $&tail_headroom_v"
echo "buffer_ua = $&buffer_ua"
echo "bias_ua = $&bias_ua"
echo "string_ua = $&string_ua"

* loop gain at codes 0, 32 and 63
* The loop is closed inside dac_buffer, so the gain is taken from the follower's closed-loop
* response as t = h/(1-h). It matched a loop broken by a large inductor within 0.1 degree.
set supply = $&vdd_v
ac dec 40 10 1g
let t0 = (v(vtune)/v(dac))/(1 - v(vtune)/v(dac))
let t0db = db(t0)
let t0ph = 180/pi*cph(t0)
meas ac f0 when t0db=0
meas ac ph0 find t0ph when t0db=0
let pm0 = 180 + ph0
set pm0 = $&pm0

alter vb5 dc = $supply
ac dec 40 10 1g
let t32 = (v(vtune)/v(dac))/(1 - v(vtune)/v(dac))
let t32db = db(t32)
let t32ph = 180/pi*cph(t32)
meas ac f32 when t32db=0
meas ac ph32 find t32ph when t32db=0
let pm32 = 180 + ph32
set pm32 = $&pm32

alter vb0 dc = $supply
alter vb1 dc = $supply
alter vb2 dc = $supply
alter vb3 dc = $supply
alter vb4 dc = $supply
ac dec 40 10 1g
let t63 = (v(vtune)/v(dac))/(1 - v(vtune)/v(dac))
let t63db = db(t63)
let t63ph = 180/pi*cph(t63)
meas ac f63 when t63db=0
meas ac ph63 find t63ph when t63db=0
let pm63 = 180 + ph63
set pm63 = $&pm63

let pm0 = $pm0
let pm32 = $pm32
let pm_low = (pm0 + pm32 - abs(pm0 - pm32))/2
let pm_deg = (pm_low + pm63 - abs(pm_low - pm63))/2
echo "pm_code0_deg = $&pm0"
echo "pm_code32_deg = $&pm32"
echo "pm_code63_deg = $&pm63"
echo "pm_deg = $&pm_deg"
.endc
.end

range_unit: switch resistance, unit capacitance and off capacitance of one ladder unit

* node at the common mode through 1 kohm, an ammeter at the unit
vnode node_s 0 dc 1.0 ac 1
rnode node_s node_r 1k
vamm node_r node 0

* gate through 50 ohm, at the supply for the first range
von on_s 0 {vdd}
ron on_s on 50

xunit node on 0 range_unit

.control
set num_threads=1
save v(node) i(vamm)
setplot const
let ron = 0
let cunit = 0

* switch on: z = r_on + 1/(j w c) at 1 mhz, so the real part is the switch and the plate's
* strap, and the imaginary part is the unit alone
ac lin 1 1meg 1meg
let z = v(node)/i(vamm)
let w = 2*pi*1e6
let const.ron = real(z)
let const.cunit = -1/(w*imag(z))

* switch off, the bottom plate floating
alter von dc = 0
ac lin 1 1meg 1meg
let y = i(vamm)/v(node)
let offff = 1e15*imag(y)/(2*pi*1e6)
let offns = 1e9*real(y)
let ronmrad = 1000*2*pi*1e6*const.ron*const.cunit
let unitff = 1e15*const.cunit
let ron = const.ron

echo "ron_ohm = $&ron"
echo "ron_mrad = $&ronmrad"
echo "unit_c_ff = $&unitff"
echo "off_c_ff = $&offff"
echo "off_g_ns = $&offns"
.endc
.end

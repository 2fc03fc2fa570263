gm_loops: node 1 of the ladder with four cells, its capacitors and two cell inputs, in both ranges at the calibrated vtune

.param vcmv=1.0

vdd vdd 0 {vdd}
vsup1 vdd vdd1 0

* references through 1 kohm and 1 pf
vtset vtsrc 0 0.15
rvt vtsrc vt 1k
cvt vt 0 1p
vcmset vcmsrc 0 {vcmv}
rvcm vcmsrc vcm 1k
cvcm vcm 0 1p

* bias currents sunk out of each cell
ib1 b1 0 2.5u
ib2 b2 0 2.5u
ib3 b3 0 2.5u
ib4 b4 0 2.5u
ib5 b5 0 2.5u

* filter input through 1 kohm per side
vdp dp 0 dc {vcmv} ac 0.5
vdn dn 0 dc {vcmv} ac 0.5 180
rdp dp inp 1k
rdn dn inn 1k

* node 2 stand-in for the cell fed from node 2
vs2p s2p 0 {vcmv}
vs2n s2n 0 {vcmv}
rs2p s2p n2p 1k
rs2n s2n n2n 1k

* node 1: two input cells, termination, cell from node 2
x1 vdd1 0 inp inn n1p n1n vt vcm b1 gm_cell
x2 vdd 0 inp inn n1p n1n vt vcm b2 gm_cell
x3 vdd 0 n1p n1n n1p n1n vt vcm b3 gm_cell
x4 vdd 0 n2p n2n n1p n1n vt vcm b4 gm_cell

* cell from node 1 to node 2, crossed, ammeters on its inputs, outputs held at vcm through ammeters
vi5p n1n i5p 0
vi5n n1p i5n 0
x5 vdd 0 i5p i5n o5p o5n vt vcm b5 gm_cell
vo5p o5p 0 dc {vcmv} ac 0
vo5n o5n 0 dc {vcmv} ac 0 180

* node 1 as in the filter: floating units, grounded units a side and a bank of range_unit cells a
* side, whose gates are at the supply in the first range and at 0 V in the second
.include cells/range_unit.spice
vbank bank_s 0 {vdd}
rbank bank_s bank_on 50

xc1_1 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xc1_2 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xc1_3 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xc1_4 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xc1_5 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg1p_1 n1p 0 sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg1p_2 n1p 0 sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg1p_3 n1p 0 sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg1p_4 n1p 0 sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg1p_5 n1p 0 sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg1n_1 n1n 0 sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg1n_2 n1n 0 sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg1n_3 n1n 0 sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg1n_4 n1n 0 sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg1n_5 n1n 0 sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xb1p_1 n1p bank_on 0 range_unit
xb1p_2 n1p bank_on 0 range_unit
xb1p_3 n1p bank_on 0 range_unit
xb1p_4 n1p bank_on 0 range_unit
xb1p_5 n1p bank_on 0 range_unit
xb1p_6 n1p bank_on 0 range_unit
xb1p_7 n1p bank_on 0 range_unit
xb1p_8 n1p bank_on 0 range_unit
xb1p_9 n1p bank_on 0 range_unit
xb1p_10 n1p bank_on 0 range_unit
xb1p_11 n1p bank_on 0 range_unit
xb1p_12 n1p bank_on 0 range_unit
xb1p_13 n1p bank_on 0 range_unit
xb1p_14 n1p bank_on 0 range_unit
xb1p_15 n1p bank_on 0 range_unit
xb1p_16 n1p bank_on 0 range_unit
xb1p_17 n1p bank_on 0 range_unit
xb1p_18 n1p bank_on 0 range_unit
xb1p_19 n1p bank_on 0 range_unit
xb1p_20 n1p bank_on 0 range_unit
xb1p_21 n1p bank_on 0 range_unit
xb1p_22 n1p bank_on 0 range_unit
xb1p_23 n1p bank_on 0 range_unit
xb1p_24 n1p bank_on 0 range_unit
xb1p_25 n1p bank_on 0 range_unit
xb1p_26 n1p bank_on 0 range_unit
xb1n_1 n1n bank_on 0 range_unit
xb1n_2 n1n bank_on 0 range_unit
xb1n_3 n1n bank_on 0 range_unit
xb1n_4 n1n bank_on 0 range_unit
xb1n_5 n1n bank_on 0 range_unit
xb1n_6 n1n bank_on 0 range_unit
xb1n_7 n1n bank_on 0 range_unit
xb1n_8 n1n bank_on 0 range_unit
xb1n_9 n1n bank_on 0 range_unit
xb1n_10 n1n bank_on 0 range_unit
xb1n_11 n1n bank_on 0 range_unit
xb1n_12 n1n bank_on 0 range_unit
xb1n_13 n1n bank_on 0 range_unit
xb1n_14 n1n bank_on 0 range_unit
xb1n_15 n1n bank_on 0 range_unit
xb1n_16 n1n bank_on 0 range_unit
xb1n_17 n1n bank_on 0 range_unit
xb1n_18 n1n bank_on 0 range_unit
xb1n_19 n1n bank_on 0 range_unit
xb1n_20 n1n bank_on 0 range_unit
xb1n_21 n1n bank_on 0 range_unit
xb1n_22 n1n bank_on 0 range_unit
xb1n_23 n1n bank_on 0 range_unit
xb1n_24 n1n bank_on 0 range_unit
xb1n_25 n1n bank_on 0 range_unit
xb1n_26 n1n bank_on 0 range_unit

* triode headroom sense: a copy of xm1a at its gate and drain voltages, because the extracted
* cell renumbers its devices and @m of the cell's own xm1a then has no name
esg sg 0 inp 0 1
esd sd 0 x1.xa 0 1
xsense sd sg 0 0 sky130_fd_pr__nfet_01v8 w=3.1 l=3 nf=2 ad=0.899 as=0.899 pd=6.78 ps=6.78

* one mim unit measured against its typical value
xcref mref 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vmref mref 0 dc 0 ac 0

* assistant loop probes: ac current into each amplifier's input node xa or xb, and an
* ac-only short on its output ga or gb (altered from 1e-21 to 1 f between the two runs)
ix1a 0 x1.xa dc 0 ac 0
ix1b 0 x1.xb dc 0 ac 0
ix3a 0 x3.xa dc 0 ac 0
ix3b 0 x3.xb dc 0 ac 0
ix4a 0 x4.xa dc 0 ac 0
ix4b 0 x4.xb dc 0 ac 0
cx1a x1.ga 0 1e-21
cx1b x1.gb 0 1e-21
cx3a x3.ga 0 1e-21
cx3b x3.gb 0 1e-21
cx4a x4.ga 0 1e-21
cx4b x4.gb 0 1e-21

* cmfb probes: common-mode ac current into node 1, ac-only shorts on the four sense mirrors (cd)
icmp 0 n1p dc 0 ac 0
icmn 0 n1n dc 0 ac 0
cs1 x1.cd vdd 1e-21
cs2 x2.cd vdd 1e-21
cs3 x3.cd vdd 1e-21
cs4 x4.cd vdd 1e-21

.control
set num_threads=1
save v(n1p) v(n1n) v(o5p) v(o5n) i(vo5p) i(vo5n) i(vi5p) i(vi5n) i(vmref) i(vsup1) v(x1.xa) v(x1.xb) v(x3.xa) v(x3.xb) v(x4.xa) v(x4.xb)

setplot const
let vtv = 0.15
let it = 0
let cunit = 0
let gmtarget = 0
let gmv = 0
let gout = 0
let gmphase = 0
let dcgain = 0
let margin = 0
let supply = 0
let pmv = 0
let pmworst = 999
let pmcmfb = 0
let range = 1
let fedge = 1e6
let gm1 = 0
let phase1 = 0
let phase2 = 0
let assist1 = 0
let assist2 = 0
let cmfb1 = 0
let cmfb2 = 0
let gain1 = 0
let gain2 = 0
let margin1 = 0
let margin2 = 0
let supply1 = 0
let supply2 = 0

* one mim unit against its typical 206.04 ff sets c_m = 1.0100*36 us*125 ns at this corner
alter vmref acmag = 1
ac lin 1 1meg 1meg
let const.cunit = imag(-i(vmref))/(2*pi*1e6)
let const.gmtarget = 1.0100*36e-6*cunit/206.04e-15
alter vmref acmag = 0

* vtune for gm = 2*c_m/t, from the load cell's output current into the ammeters
while it < 6
  alter vtset dc = vtv
  ac lin 1 1k 1k
  let const.gmv = mag(i(vo5p)-i(vo5n))/mag(v(n1p)-v(n1n))
  let const.vtv = vtv*gmtarget/gmv
  if vtv > 0.5
    let const.vtv = 0.5
  end
  if vtv < 0.03
    let const.vtv = 0.03
  end
  let const.it = it + 1
end
alter vtset dc = vtv
echo "calibrated vtune $&vtv V"

* node 1 in the first range, then in the second with the same vtune, because one
* calibration serves both ranges
while range < 3
  if range = 2
    alter vbank dc = 0
  end
  let const.fedge = 1e6*range

  * differential admittances of the load cell in place, y11 and y21 with its outputs held,
  * then y12 and y22 with its outputs driven, at 1 khz (index 0) and at the range's edge (index 2)
  alter vdp acmag = 0.5
  alter vdn acmag = 0.5
  ac lin 3 1k $&fedge
  let vin = v(n1n)-v(n1p)
  let yin = (i(vi5p)-i(vi5n))/2/vin
  let yfwd = -(i(vo5p)-i(vo5n))/2/vin
  set pheld = $curplot
  alter vdp acmag = 0
  alter vdn acmag = 0
  alter vo5p acmag = 0.5
  alter vo5n acmag = 0.5
  ac lin 3 1k $&fedge
  let vin = v(n1n)-v(n1p)
  let vout = v(o5p)-v(o5n)
  let yrev = ((i(vi5p)-i(vi5n))/2 - {$pheld}.yin*vin)/vout
  let yout = (-(i(vo5p)-i(vo5n))/2 - {$pheld}.yfwd*vin)/vout
  alter vo5p acmag = 0
  alter vo5n acmag = 0

  * a capacitance from input to output appears in yfwd and yrev alike and cancels between the two
  * cells of a leapfrog pair, so the ladder integrates with yfwd - yrev. Its phase at the edge against
  * 1 khz, negative for lag, is the phase error. The loss is left out and reported as dc_gain_db.
  let ynet = {$pheld}.yfwd - yrev
  let gph = 180/pi*cph(ynet)
  let const.gmv = 2*mag(ynet[0])
  let const.gout = 2*real(yout[0])
  let const.gmphase = gph[2] - gph[0]

  * assistant loops, t = z(x, output shorted)/z(x) - 1; a loop that starts near -180 deg
  * (positive feedback) or never crosses unity reads as no margin
  let const.pmworst = 999
  foreach cell x1 x3 x4
  foreach s a b
    set side = {$cell}{$s}
    alter i$side acmag = 1
    ac dec 20 1k 10g
    let zcl = v({$cell}.x{$s})
    set pclosed = $curplot
    alter c$side = 1
    ac dec 20 1k 10g
    let tl = v({$cell}.x{$s})/{$pclosed}.zcl - 1
    alter c$side = 1e-21
    alter i$side acmag = 0
    let tm = mag(tl)
    let tp = 180/pi*cph(tl)
    let np = length(tl)
    let k = 1
    let const.pmv = 0
    let found = 0
    while k < np
      if (found = 0) and (tm[k-1] >= 1) and (tm[k] < 1)
        let x = ln(tm[k-1])/(ln(tm[k-1])-ln(tm[k]))
        let pc = tp[k-1] + x*(tp[k]-tp[k-1])
        let const.pmv = 180 - abs(tp[0]) - (tp[0] - pc)
        let found = 1
      end
      let k = k + 1
    end
    if pmv < pmworst
      let const.pmworst = pmv
    end
  end
  end

  * cmfb of node 1, the four sense mirrors shorted together in the open-loop run
  alter icmp acmag = 0.5
  alter icmn acmag = 0.5
  ac dec 20 1k 10g
  let zcl = (v(n1p)+v(n1n))/2
  set pclosed = $curplot
  alter cs1 = 1
  alter cs2 = 1
  alter cs3 = 1
  alter cs4 = 1
  ac dec 20 1k 10g
  let tl = (v(n1p)+v(n1n))/2/{$pclosed}.zcl - 1
  alter cs1 = 1e-21
  alter cs2 = 1e-21
  alter cs3 = 1e-21
  alter cs4 = 1e-21
  alter icmp acmag = 0
  alter icmn acmag = 0
  let tm = mag(tl)
  let tp = 180/pi*cph(tl)
  let np = length(tl)
  let k = 1
  let const.pmcmfb = 0
  let found = 0
  while k < np
    if (found = 0) and (tm[k-1] >= 1) and (tm[k] < 1)
      let x = ln(tm[k-1])/(ln(tm[k-1])-ln(tm[k]))
      let pc = tp[k-1] + x*(tp[k]-tp[k-1])
      let const.pmcmfb = 180 - abs(tp[0]) - (tp[0] - pc)
      let found = 1
    end
    let k = k + 1
  end

  * dc gain of node 1, four cells' output conductance against one cell's gm
  let const.dcgain = 20*log10(gmv/(4*gout))

  * triode headroom at the 0.9 v input trough, from the input device's own vdsat and vds
  alter vdp dc = 0.9
  alter vdn dc = 1.1
  op
  let const.margin = 1000*(@m.xsense.msky130_fd_pr__nfet_01v8[vdsat] - @m.xsense.msky130_fd_pr__nfet_01v8[vds] - 0.05)
  alter vdp dc = 1.0
  alter vdn dc = 1.0
  op
  let const.supply = 1e6*i(vsup1)

  if range = 1
    let const.gm1 = 1e6*gmv
    let const.phase1 = gmphase
    let const.assist1 = pmworst
    let const.cmfb1 = pmcmfb
    let const.gain1 = dcgain
    let const.margin1 = margin
    let const.supply1 = supply
  else
    let const.phase2 = gmphase
    let const.assist2 = pmworst
    let const.cmfb2 = pmcmfb
    let const.gain2 = dcgain
    let const.margin2 = margin
    let const.supply2 = supply
  end
  let const.range = range + 1
end
setplot const

* each figure as the worse of the two ranges, the lag as the one further from zero
let assist = min(assist1, assist2)
let cmfb = min(cmfb1, cmfb2)
let gain = min(gain1, gain2)
let margin = min(margin1, margin2)
let supply = max(supply1, supply2)
let phase = phase1
if abs(phase2) > abs(phase1)
  let phase = phase2
end

echo "assist_pm_1mhz_deg = $&assist1"
echo "assist_pm_2mhz_deg = $&assist2"
echo "cmfb_pm_1mhz_deg = $&cmfb1"
echo "cmfb_pm_2mhz_deg = $&cmfb2"
echo "dc_gain_1mhz_db = $&gain1"
echo "dc_gain_2mhz_db = $&gain2"
echo "vdsat_margin_1mhz_mv = $&margin1"
echo "vdsat_margin_2mhz_mv = $&margin2"
echo "phase_error_1mhz_deg = $&phase1"
echo "phase_error_2mhz_deg = $&phase2"
echo "assist_pm_deg = $&assist"
echo "cmfb_pm_deg = $&cmfb"
echo "gm_us = $&gm1"
echo "dc_gain_db = $&gain"
echo "phase_error_deg = $&phase"
echo "vdsat_margin_mv = $&margin"
echo "supply_ua = $&supply"
.endc
.end

master trial at forced Vtune, crossing against the effective capacitance
.include netlist/master.spice
.options reltol=1e-5
.param vt=0.15 trial=1 inject=0 t1=770n t2=895n t3=1145n t4=1270n

vdd vdd 0 {vdd}

* references through 1 kohm and 1 pF
vcm_src cm_src 0 1.0
rcm cm_src vcm 1k
ccm vcm 0 1p
vstepp_src stepp_src 0 1.1
rstepp stepp_src vstepp 1k
cstepp vstepp 0 1p
vstepn_src stepn_src 0 0.9
rstepn stepn_src vstepn 1k
cstepn vstepn 0 1p

* vtune stands for the tune dac and its buffer
vtune_src tune_src 0 {vt}
rtune tune_src vtune 1k
ctune vtune 0 1p

ibias ibias 0 2.5u
ipreamp preamp 0 2.5u

* one trial on a 4 MHz clock rising at 20 ns: precharge for two cycles, +0.2 V while parked,
* straight window in the clk-high half at 770 ns, a parked cycle with the inputs at -0.2 V,
* crossed window in the clk-low half at 1145 ns, then hold and strobe
vpre pre_src 0 pwl(0 {vdd} 520n {vdd} 521n 0)
rpre pre_src pre 50
vpos pos_src 0 pwl(0 0 520n 0 521n {trial*vdd} 1020n {trial*vdd} 1021n 0)
rpos pos_src sel_pos 50
vneg neg_src 0 pwl(0 0 1020n 0 1021n {trial*vdd} 1520n {trial*vdd} 1521n 0)
rneg neg_src sel_neg 50
vwin_s wins_src 0 pwl(0 0 {t1} 0 {t1+1n} {vdd} {t2} {vdd} {t2+1n} 0)
rwin_s wins_src win_s 50
vwin_c winc_src 0 pwl(0 0 {t3} 0 {t3+1n} {vdd} {t4} {vdd} {t4+1n} 0)
rwin_c winc_src win_c 50
vpark park_src 0 pwl(0 {vdd} {t1} {vdd} {t1+1n} 0 {t2} 0 {t2+1n} {vdd} {t3} {vdd} {t3+1n} 0 {t4} 0 {t4+1n} {vdd})
rpark park_src park 50
vstrobe strobe_src 0 pwl(0 0 1520n 0 1521n {trial*vdd} 1645n {trial*vdd} 1646n 0)
rstrobe strobe_src strobe 50

xmaster vdd 0 vtune vcm vstepp vstepn ibias sel_pos sel_neg pre park win_s win_c capp capn master
xcomp vdd 0 capp capn strobe preamp decision comparator
xnext decision 0 0 vdd vdd next sky130_fd_sc_hd__inv_1
ehalf half 0 vdd 0 0.5

* charge for the capacitance run into capp and out of capn: 7 uA in hold, timed over the trial's range of
* the plates, then 100 fC in hold
iinject capn capp pwl(0 0 540n 0 541n {7*inject} 720n {7*inject} 721n 0 800n 0 801n {inject} 900n {inject} 901n 0)

* a second cell at the same vtune for its small-signal Gm
vgm_p gm_inp 0 dc 1.0 ac 0.5
vgm_n gm_inn 0 dc 1.0 ac 0.5 180
vgm_op gm_outp cm_src 0
vgm_on gm_outn cm_src 0
igm gm_bias 0 2.5u
xgm vdd 0 gm_inp gm_inn gm_outp gm_outn vtune vcm gm_bias gm_cell

.control
set num_threads=1
save v(capp) v(capn) v(decision) v(half) v(vstepp) v(vstepn)
setplot const
let tuning = vector(5)
let vcap = vector(5)
let decided = vector(5)
let gm_cross = 0
let ceff = 0
let cell_side = 0

* runs 0 and 1 at the ends of the range, 2 at the linear estimate, 3 and 4 around the crossing
let run = 0
while const.run < 5
  if const.run eq 0
    let const.tuning[0] = 0.083
  end
  if const.run eq 1
    let const.tuning[1] = 0.29
  end
  if const.run eq 2
    let const.tuning[2] = const.tuning[0] - const.vcap[0]*(const.tuning[1] - const.tuning[0])/(const.vcap[1] - const.vcap[0])
  end
  if const.run eq 3
    let far = 0
    if const.vcap[2]*const.vcap[0] gt 0
      let far = 1
    end
    let estimate = const.tuning[2] - const.vcap[2]*(const.tuning[far] - const.tuning[2])/(const.vcap[far] - const.vcap[2])
    let const.tuning[3] = 0.995*estimate
    let const.tuning[4] = 1.005*estimate
  end
  let index = const.run
  let value = const.tuning[index]
  alterparam vt = $&value
  reset
  tran 0.2n 1660n
  let difference = v(capp) - v(capn)
  meas tran vcap_end find difference at=1500n
  meas tran level find v(decision) at=1640n
  meas tran mid find v(half) at=1640n
  let const.vcap[index] = vcap_end
  let const.decided[index] = level gt mid
  setplot const
  let run = run + 1
end

* crossing between runs 3 and 4
let crossing = tuning[3] - vcap[3]*(tuning[4] - tuning[3])/(vcap[4] - vcap[3])
alterparam vt = $&crossing
reset
ac dec 1 10k 10k
let gm = real(i(vgm_on) - i(vgm_op))
let const.gm_cross = gm
setplot const

* effective capacitance: the plates' own over the trial's range, less the share of the cell side, whose
* parked charge meets the plates at the crossed window. The cell side is found from the step that the
* parked outputs, 0.2 V apart, give the plates as the straight window opens.
alterparam trial = 0
alterparam inject = 1u
alterparam t1 = 1000n
alterparam t2 = 1400n
alterparam t3 = 1700n
alterparam t4 = 1800n
reset
tran 0.2n 1100n
let difference = v(capp) - v(capn)
let parked = v(vstepn) - v(vstepp)
meas tran range_start when difference=-0.195 cross=1
meas tran range_end when difference=-0.005 cross=1
meas tran hold_before find difference at=790n
meas tran hold_after find difference at=990n
meas tran parked_level find parked at=990n
meas tran window_start find difference at=1030n
let range_cap = 7u*(range_end - range_start)/0.19
let hold_cap = 100f/(hold_after - hold_before)
let share = (window_start - hold_after)/(parked_level - hold_after)
let outputs = 2*hold_cap*share/(1 - share)
let side = 2*range_cap
let const.cell_side = outputs
let const.ceff = (side^2 - outputs^2)/(2*side + outputs)
setplot const

let k_error = 100*(gm_cross*250n/(2*ceff) - 1)
let vtune_cross_mv = 1e3*crossing
let gm_cross_us = 1e6*gm_cross
let ceff_pf = 1e12*ceff
let cell_side_ff = 1e15*cell_side
let vtune_lo_mv = 1e3*tuning[3]
let vtune_hi_mv = 1e3*tuning[4]
let vcap_lo_mv = 1e3*vcap[3]
let vcap_hi_mv = 1e3*vcap[4]
let dec_lo = decided[3]
let dec_hi = decided[4]
let vcap_code0_mv = 1e3*vcap[0]
let vcap_code63_mv = 1e3*vcap[1]
let dec_code0 = decided[0]
let dec_code63 = decided[1]
echo "vtune_lo_mv = $&vtune_lo_mv"
echo "vcap_lo_mv = $&vcap_lo_mv"
echo "dec_lo = $&dec_lo"
echo "vtune_hi_mv = $&vtune_hi_mv"
echo "vcap_hi_mv = $&vcap_hi_mv"
echo "dec_hi = $&dec_hi"
echo "vcap_code0_mv = $&vcap_code0_mv"
echo "dec_code0 = $&dec_code0"
echo "vcap_code63_mv = $&vcap_code63_mv"
echo "dec_code63 = $&dec_code63"
echo "vtune_cross_mv = $&vtune_cross_mv"
echo "gm_cross_us = $&gm_cross_us"
echo "ceff_pf = $&ceff_pf"
echo "cell_side_ff = $&cell_side_ff"
echo "k_error_pct = $&k_error"
.endc
.end

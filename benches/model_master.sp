model: master plate and cell-side capacitance, precharge residue and the trial's crossing
.include netlist/master.spice
.options reltol=1e-5

vdd vdd 0 {vdd}

* references through 1 kohm and 1 pf
vcm_src cm_src 0 1.0
rcm cm_src vcm 1k
ccm vcm 0 1p
vstepp_src stepp_src 0 1.1
rstepp stepp_src vstepp 1k
cstepp vstepp 0 1p
vstepn_src stepn_src 0 0.9
rstepn stepn_src vstepn 1k
cstepn vstepn 0 1p
vtune_src tune_src 0 {vt}
rtune tune_src vtune 1k
ctune vtune 0 1p
ibias ibias 0 2.5u
ipreamp preamp 0 2.5u

* the analytic threshold's vtune and the number of trials, read back in the control section through nodes
vestimate estimate 0 {vt}
restimate estimate 0 1k
vtrials trials 0 {trials}
rtrials trials 0 1k

* one trial on a 4 MHz clock: precharge for two cycles, +0.2 V while parked, straight window in the
* clk-high half at 770 ns, a parked cycle with the inputs at -0.2 V, crossed window in the clk-low half at
* 1145 ns, then hold and strobe. The operating point at t = 0 has precharge and park on and both windows off.
vpre pre_src 0 pwl(0 {vdd} 520n {vdd} 521n 0)
rpre pre_src pre 50
vpos pos_src 0 pwl(0 0 520n 0 521n {vdd} 1020n {vdd} 1021n 0)
rpos pos_src sel_pos 50
vneg neg_src 0 pwl(0 0 1020n 0 1021n {vdd} 1520n {vdd} 1521n 0)
rneg neg_src sel_neg 50
vwin_s wins_src 0 pwl(0 0 770n 0 771n {vdd} 895n {vdd} 896n 0)
rwin_s wins_src win_s 50
vwin_c winc_src 0 pwl(0 0 1145n 0 1146n {vdd} 1270n {vdd} 1271n 0)
rwin_c winc_src win_c 50
vpark park_src 0 pwl(0 {vdd} 770n {vdd} 771n 0 895n 0 896n {vdd} 1145n {vdd} 1146n 0 1270n 0 1271n {vdd})
rpark park_src park 50
vstrobe strobe_src 0 pwl(0 0 1520n 0 1521n {vdd} 1645n {vdd} 1646n 0)
rstrobe strobe_src strobe 50

xmaster vdd 0 vtune vcm vstepp vstepn ibias sel_pos sel_neg pre park win_s win_c capp capn master
xcomp vdd 0 capp capn strobe preamp decision comparator
xnext decision 0 0 vdd vdd next sky130_fd_sc_hd__inv_1

* ac probes into the plates and into the cell side of the output switches
iplate_p 0 capp dc 0 ac 0
iplate_n 0 capn dc 0 ac 0 180
iside_p 0 xmaster.moutp dc 0 ac 0
iside_n 0 xmaster.moutn dc 0 ac 0 180

.control
save v(capp) v(capn) v(xmaster.moutp) v(xmaster.moutn) v(estimate) v(trials)

* the comparator's input capacitance moves with its input, so both are taken at the middle of the
* trial's range (-0.1 V). The references' 1 pF would appear through the switches as capacitance, so
* their resistors are shorted here, and the imaginary part is then the capacitance alone.
alter vstepp_src dc = 1.05
alter vstepn_src dc = 0.95
alter rstepp = 1m
alter rstepn = 1m
alter iplate_p acmag = 0.5
alter iplate_n acmag = 0.5
ac lin 1 1meg 1meg
let plate_c = imag(0.5/(v(capp) - v(capn)))/(2*pi*1e6)
echo "plate $&plate_c"
alter iplate_p acmag = 0
alter iplate_n acmag = 0
alter iside_p acmag = 0.5
alter iside_n acmag = 0.5
ac lin 1 1meg 1meg
let side_c = imag(0.5/(v(xmaster.moutp) - v(xmaster.moutn)))/(2*pi*1e6)
echo "cell_side $&side_c"
alter iside_p acmag = 0
alter iside_n acmag = 0

alter vstepp_src dc = 1.1
alter vstepn_src dc = 0.9
alter rstepp = 1k
alter rstepn = 1k

* precharge residue, then the trial's end voltage 1 % either side of the estimate; a run with no trials
* gives the capacitances alone
setplot const
let estimate = 0
let trials = 0
let tuning = vector(2)
let vcap = vector(2)
op
let const.estimate = v(estimate)
let const.trials = v(trials)
setplot const
let tuning[0] = 0.99*estimate
let tuning[1] = 1.01*estimate
let run = 0
while const.run < const.trials
  let index = const.run
  let value = const.tuning[index]
  alter vtune_src dc = $&value
  tran 0.2n 1520n
  let difference = v(capp) - v(capn)
  meas tran vcap_end find difference at=1500n
  let const.vcap[index] = vcap_end
  if const.run eq 0
    meas tran before find difference at=515n
    meas tran after find difference at=765n
    let residue = after - before
    echo "residue $&residue"
  end
  setplot const
  let ending = vcap[index]
  echo "trial $&value $&ending"
  let run = run + 1
end
.endc
.end

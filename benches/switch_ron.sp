cal_switch on-resistance over 0.7 to 1.1 V and precharge residue
.include netlist/master.spice
.options reltol=1e-5
.param vlevel=0.9

vdd vdd 0 {vdd}

* logic levels through 50 ohm
von on_src 0 {vdd}
ron on_src on 50
voff off_src 0 0
roff off_src off 50

* every gate sits between the swept level and a port held 10 mV below it
vlevel level 0 {vlevel}
vdrop level low 0.01

* sel pos
vsel_pos_minp low sel_pos_minp 0
vsel_pos_minn low sel_pos_minn 0
xsel_pos vdd 0 level level level sel_pos_minp sel_pos_minn level level level level on off off off off off cal_switch

* sel neg
vsel_neg_minp low sel_neg_minp 0
vsel_neg_minn low sel_neg_minn 0
xsel_neg vdd 0 level level level sel_neg_minp sel_neg_minn level level level level off on off off off off cal_switch

* sel none
vsel_none_minp low sel_none_minp 0
vsel_none_minn low sel_none_minn 0
xsel_none vdd 0 level level level sel_none_minp sel_none_minn level level level level off off off off off off cal_switch

* win s
vwin_s_capp low win_s_capp 0
vwin_s_capn low win_s_capn 0
xwin_s vdd 0 level level level level level level level win_s_capp win_s_capn off off off off on off cal_switch

* win c
vwin_c_capp low win_c_capp 0
vwin_c_capn low win_c_capn 0
xwin_c vdd 0 level level level level level level level win_c_capp win_c_capn off off off off off on cal_switch

* park
vpark_moutp low park_moutp 0
vpark_moutn low park_moutn 0
xpark vdd 0 level level level level level park_moutp park_moutn level level off off off on off off cal_switch

* pre
vpre_capp low pre_capp 0
vpre_capn low pre_capn 0
xpre vdd 0 level level level level level level level pre_capp pre_capn off off on off off off cal_switch

* precharge into the master's capacitor from the far level
vcm_src cm_src 0 1.0
rcm cm_src vcm 1k
ccm vcm 0 1p
vstepp_src stepp_src 0 1.1
rstepp stepp_src vstepp 1k
cstepp vstepp 0 1p
vstepn_src stepn_src 0 0.9
rstepn stepn_src vstepn 1k
cstepn vstepn 0 1p
vtune_src tune_src 0 0.15
rtune tune_src vtune 1k
ctune vtune 0 1p
ibias ibias 0 2.5u
vpre pre_src 0 pulse(0 {vdd} 10n 1n 1n 500n 10u)
rpre pre_src pre 50
xmaster vdd 0 vtune vcm vstepp vstepn ibias off off pre on off off capp capn master
ipreamp preamp 0 2.5u
xcomp vdd 0 capp capn off preamp decision comparator
.ic v(capp)=1.1 v(capn)=0.9

.control
set num_threads=1
save level i(vsel_pos_minp) i(vsel_pos_minn) i(vsel_neg_minp) i(vsel_neg_minn) i(vsel_none_minp) i(vsel_none_minn) i(vwin_s_capp) i(vwin_s_capn) i(vwin_c_capp) i(vwin_c_capn) i(vpark_moutp) i(vpark_moutn) i(vpre_capp) i(vpre_capn) v(capp) v(capn)
dc vlevel 0.7 1.1 0.01
let ron_selector = 1e-3*vecmax(0.01/abs(i(vsel_pos_minp)))
let ron_selector = max(ron_selector, 1e-3*vecmax(0.01/abs(i(vsel_pos_minn))))
let ron_selector = max(ron_selector, 1e-3*vecmax(0.01/abs(i(vsel_neg_minp))))
let ron_selector = max(ron_selector, 1e-3*vecmax(0.01/abs(i(vsel_neg_minn))))
let ron_selector = max(ron_selector, 1e-3*vecmax(0.01/abs(i(vsel_none_minp))))
let ron_selector = max(ron_selector, 1e-3*vecmax(0.01/abs(i(vsel_none_minn))))
let ron_window = 1e-3*vecmax(0.01/abs(i(vwin_s_capp)))
let ron_window = max(ron_window, 1e-3*vecmax(0.01/abs(i(vwin_s_capn))))
let ron_window = max(ron_window, 1e-3*vecmax(0.01/abs(i(vwin_c_capp))))
let ron_window = max(ron_window, 1e-3*vecmax(0.01/abs(i(vwin_c_capn))))
let ron_park = 1e-3*vecmax(0.01/abs(i(vpark_moutp)))
let ron_park = max(ron_park, 1e-3*vecmax(0.01/abs(i(vpark_moutn))))
let ron_precharge = 1e-3*vecmax(0.01/abs(i(vpre_capp)))
let ron_precharge = max(ron_precharge, 1e-3*vecmax(0.01/abs(i(vpre_capn))))
let ron_max = max(max(ron_selector, ron_window), max(ron_park, ron_precharge))
echo "ron_selector_kohm = $&ron_selector"
echo "ron_window_kohm = $&ron_window"
echo "ron_park_kohm = $&ron_park"
echo "ron_precharge_kohm = $&ron_precharge"
echo "ron_max_kohm = $&ron_max"

tran 0.1n 530n
let vcap_diff = v(capp) - v(capn)
meas tran vcap find vcap_diff at=525n
let residue = 1e3*abs(vcap + 0.2)
echo "precharge_residue_mv = $&residue"
.endc
.end

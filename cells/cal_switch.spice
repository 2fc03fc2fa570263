.subckt cal_switch vdd vss vcm vstepp vstepn minp minn moutp moutn capp capn sel_pos sel_neg pre park win_s win_c

* control complements
xisel_pos_b sel_pos vss vss vdd vdd sel_pos_b sky130_fd_sc_hd__inv_1
xisel_pos_n sel_pos_b vss vss vdd vdd sel_pos_n sky130_fd_sc_hd__inv_1
xisel_neg_b sel_neg vss vss vdd vdd sel_neg_b sky130_fd_sc_hd__inv_1
xisel_neg_n sel_neg_b vss vss vdd vdd sel_neg_n sky130_fd_sc_hd__inv_1
xipre_b pre vss vss vdd vdd pre_b sky130_fd_sc_hd__inv_1
xipre_n pre_b vss vss vdd vdd pre_n sky130_fd_sc_hd__inv_1
xisel_none sel_pos sel_neg vss vss vdd vdd sel_none_n sky130_fd_sc_hd__nor2_1
xisel_none_b sel_none_n vss vss vdd vdd sel_none_b sky130_fd_sc_hd__inv_1

* park and windows break before make
* A window command turns the park gate off and opens its own gate only once park is off, and park
* returns only after both window gates are off. A park level joined to a plate for a fraction of a
* nanosecond moves C_m by millivolts.
xiwin_s_idle win_s win_s_n vss vss vdd vdd win_s_idle sky130_fd_sc_hd__nor2_1
xiwin_c_idle win_c win_c_n vss vss vdd vdd win_c_idle sky130_fd_sc_hd__nor2_1
xipark_b park win_s_idle win_c_idle vss vss vdd vdd park_b sky130_fd_sc_hd__nand3_1
xipark_n park_b vss vss vdd vdd park_n sky130_fd_sc_hd__inv_1
xipark_idle park_n vss vss vdd vdd park_idle sky130_fd_sc_hd__inv_1
xiwin_s_b win_s park_idle vss vss vdd vdd win_s_b sky130_fd_sc_hd__nand2_1
xiwin_s_n win_s_b vss vss vdd vdd win_s_n sky130_fd_sc_hd__inv_1
xiwin_c_b win_c park_idle vss vss vdd vdd win_c_b sky130_fd_sc_hd__nand2_1
xiwin_c_n win_c_b vss vss vdd vdd win_c_n sky130_fd_sc_hd__inv_1

* input selector
* 3/0.15 nfet beside 6/0.35 lvt pfet, 5.3 kohm at worst (ss_cold, 0.8 v)
xns1 vstepp sel_pos_n minp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xps1 vstepp sel_pos_b minp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xns2 vstepn sel_pos_n minn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xps2 vstepn sel_pos_b minn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xns3 vstepn sel_neg_n minp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xps3 vstepn sel_neg_b minp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xns4 vstepp sel_neg_n minn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xps4 vstepp sel_neg_b minn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xns5 vcm sel_none_n minp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xps5 vcm sel_none_b minp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xns6 vcm sel_none_n minn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xps6 vcm sel_none_b minn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* output chopper
* 2/0.15 nfet for less charge, 6.2 kohm at worst, which the cell's current output does not feel
xnw1 moutp win_s_n capn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpw1 moutp win_s_b capn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnw2 moutn win_s_n capp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpw2 moutn win_s_b capp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnw3 moutp win_c_n capp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpw3 moutp win_c_b capp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnw4 moutn win_c_n capn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpw4 moutn win_c_b capn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* park
* 4/0.15 and 8/0.35, 3.8 kohm at worst, because the cell's current through it shifts the parked level
xnk1 moutp park_n vstepp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpk1 moutp park_b vstepp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnk2 moutn park_n vstepn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpk2 moutn park_b vstepn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* precharge
* selector's size, 9 time constants in the 500 ns precharge at ss_cold
xnq1 capp pre_n vstepn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpq1 capp pre_b vstepn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnq2 capn pre_n vstepp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpq2 capn pre_b vstepp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* precharge dummies
* half-size devices on the capacitor side take back the channel charge as the gate opens. Without them
* the release leaves 0.23 mV across C_m at tt, because the plates sit 0.2 V apart.
xdnq1 capp pre_b capp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdpq1 capp pre_n capp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdnq2 capn pre_b capn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdpq2 capn pre_n capn vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire estimates
cw_sel_pos_b sel_pos_b vss 2f
cw_sel_pos_n sel_pos_n vss 2f
cw_sel_neg_b sel_neg_b vss 2f
cw_sel_neg_n sel_neg_n vss 2f
cw_pre_b pre_b vss 2f
cw_pre_n pre_n vss 2f
cw_park_b park_b vss 2f
cw_park_n park_n vss 2f
cw_win_s_b win_s_b vss 2f
cw_win_s_n win_s_n vss 2f
cw_win_c_b win_c_b vss 2f
cw_win_c_n win_c_n vss 2f
cw_sel_none_n sel_none_n vss 2f
cw_win_s_idle win_s_idle vss 2f
cw_win_c_idle win_c_idle vss 2f
cw_park_idle park_idle vss 2f
cw_sel_none_b sel_none_b vss 2f
.ends cal_switch

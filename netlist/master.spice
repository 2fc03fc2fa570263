.subckt master vdd vss vtune vcm vstepp vstepn ibias sel_pos sel_neg pre park win_s win_c capp capn

xcell vdd vss minp minn moutp moutn vtune vcm ibias gm_cell
xswitch vdd vss vcm vstepp vstepn minp minn moutp moutn capp capn sel_pos sel_neg pre park win_s win_c cal_switch

* integrating capacitor C_m
* 21 units give C_eff = sqrt(1.020) Gm T/2 at 36 uS and tt once the comparator's inputs, the plates' wiring
* and the cell side of the output switches are counted (4.53 pF against 4.545 pF on the schematic). The units alternate
* their top plate between the sides to keep both sides loaded alike.
xcm_1 capp capn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcm_2 capn capp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcm_3 capp capn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcm_4 capn capp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcm_5 capp capn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcm_6 capn capp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcm_7 capp capn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcm_8 capn capp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcm_9 capp capn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcm_10 capn capp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcm_11 capp capn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcm_12 capn capp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcm_13 capp capn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcm_14 capn capp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcm_15 capp capn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcm_16 capn capp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcm_17 capp capn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcm_18 capn capp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcm_19 capp capn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcm_20 capn capp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcm_21 capp capn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* wire estimates
cw_minp minp vss 2f
cw_minn minn vss 2f
cw_moutp moutp vss 2f
cw_moutn moutn vss 2f
cw_capp capp vss 10f
cw_capn capn vss 10f
.ends master

.subckt achora vdd vss inp inn outp outn vcm vrefh vstepp vstepn iref
+ b0 b1 b2 b3 b4 b5 en_cal sel_pos sel_neg pre park win_s win_c strobe bank_on bank_slow comp

* logic drivers
xdrv_b0 b0 vss vss vdd vdd b0_d sky130_fd_sc_hd__buf_2
xdrv_b1 b1 vss vss vdd vdd b1_d sky130_fd_sc_hd__buf_2
xdrv_b2 b2 vss vss vdd vdd b2_d sky130_fd_sc_hd__buf_2
xdrv_b3 b3 vss vss vdd vdd b3_d sky130_fd_sc_hd__buf_2
xdrv_b4 b4 vss vss vdd vdd b4_d sky130_fd_sc_hd__buf_2
xdrv_b5 b5 vss vss vdd vdd b5_d sky130_fd_sc_hd__buf_2
xdrv_en en_cal vss vss vdd vdd en_cal_d sky130_fd_sc_hd__buf_2
xdrv_sp sel_pos vss vss vdd vdd sel_pos_d sky130_fd_sc_hd__buf_2
xdrv_sn sel_neg vss vss vdd vdd sel_neg_d sky130_fd_sc_hd__buf_2
xdrv_pr pre vss vss vdd vdd pre_d sky130_fd_sc_hd__buf_2
xdrv_pk park vss vss vdd vdd park_d sky130_fd_sc_hd__buf_2
xdrv_ws win_s vss vss vdd vdd win_s_d sky130_fd_sc_hd__buf_2
xdrv_wc win_c vss vss vdd vdd win_c_d sky130_fd_sc_hd__buf_2
xdrv_st strobe vss vss vdd vdd strobe_d sky130_fd_sc_hd__buf_2

* gate line of the banks' switches
xbank vdd vss iref bank_on bank_slow bank_on_d bank_driver

* bias and tuning
xbias vdd vss iref en_cal_d ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib_master ib_buffer ib_preamp bias
xdac vdd vss vrefh b0_d b1_d b2_d b3_d b4_d b5_d vdac tune_dac
xbuffer vdd vss vdac vtune ib_buffer dac_buffer

* signal path
xfilter vdd vss inp inn outp outn vtune vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 bank_on_d filter

* calibration
xmaster vdd vss vtune vcm vstepp vstepn ib_master sel_pos_d sel_neg_d pre_d park_d win_s_d win_c_d capp capn master
xcomp vdd vss capp capn strobe_d ib_preamp comp comparator

* bank_on line along the six banks
cw_bank bank_on_d vss 0.2p

* vtune line from the buffer to nine cells
cw_vtune vtune vss 0.3p
.ends

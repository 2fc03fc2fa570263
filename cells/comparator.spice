.subckt comparator vdd vss inp inn clk ibias out

* preamplifier bias
xmb0 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb1 nbias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail 4 x 2.5 uA
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* preamplifier
* weak inversion at 5 uA a side, 96 um2 each for 0.48 mV pair sigma
xm1 pre_n inp tail vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm2 pre_p inn tail vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 100 kohm loads, 0.5 v drop for a gain of 11 at tt and 13 at ss_cold
xr1 vdd pre_n vss sky130_fd_pr__res_high_po w=1 l=300
xr2 vdd pre_p vss sky130_fd_pr__res_high_po w=1 l=300

* strongarm latch
xs0 common clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8 um2 inputs keep the latch offset below 0.3 mV input referred
xs1 node_p pre_p common vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xs2 node_n pre_n common vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* lvt cross pair, because vthp + vthn reach the supply at ss_cold
xs3 latch_p latch_n node_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4 latch_n latch_p node_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5 latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs6 latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset
xs7 latch_p clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs8 latch_n clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs9 node_p clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs10 node_n clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sr latch
* inverters give both latch nodes the same load whatever the held state, to avoid hysteresis
xl1 latch_p vss vss vdd vdd set sky130_fd_sc_hd__inv_1
xl2 latch_n vss vss vdd vdd reset sky130_fd_sc_hd__inv_1
xl3 reset hold_n vss vss vdd vdd hold sky130_fd_sc_hd__nor2_1
xl4 set hold vss vss vdd vdd hold_n sky130_fd_sc_hd__nor2_1
xl5 hold vss vss vdd vdd out sky130_fd_sc_hd__buf_2

* wire estimates
cw_nbias nbias vss 2f
cw_tail tail vss 3f
cw_pre_n pre_n vss 5f
cw_pre_p pre_p vss 5f
cw_common common vss 2f
cw_node_p node_p vss 2f
cw_node_n node_n vss 2f
cw_latch_p latch_p vss 2f
cw_latch_n latch_n vss 2f
cw_set set vss 2f
cw_reset reset vss 2f
cw_hold hold vss 2f
cw_hold_n hold_n vss 2f
.ends comparator

.subckt dac_buffer vdd vss in out ibias

* bias diode and tail
xmb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5 uA, vdsat 0.1 V at ss_cold
xmt tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1:1, 2.5 uA tail

* input pair, out fed back to the diode side
xm1 first in tail vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id 17, |vgs| 1.05 V at ss_cold leaves the tail 0.25 V
xm2 mirror out tail vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm3 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/id 20, same density as the output device
xm4 first mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage
xm6 out first vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 12 times the load, gm/id 21 and vdsat 0.07 V so it holds 0.083 V
xm7 out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 6 times the diode, 15 uA

* compensation
xcc first out sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 1.9 pF, loop unity gain 1.5 MHz with 6 pF on out

* wire estimates
cw_tail tail vss 2f
cw_first first vss 2f
cw_mirror mirror vss 2f
.ends dac_buffer

.subckt gm_cell vdd vss inp inn outp outn vtune vcm ibias

* triode pair
xm1a xa inp vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=3 nf=2 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ triode k' 253 u/v2 (gm/id tables, l 2 to 3), gm 36 us near vtune 0.155, fingers of the replica
xm1b xb inn vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=3 nf=2 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ as xm1a

* cascodes
xm3a outp ga xa vss sky130_fd_pr__nfet_01v8_lvt w=2.9 l=0.6 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ gm/id 13 at 13 ua, small gate keeps ga's coupling to xa low
xm3b outn gb xb vss sky130_fd_pr__nfet_01v8_lvt w=2.9 l=0.6 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ as xm3a

* assistant a
xpta ta pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 4 ua, vdsat 0.12 v for the tail at 1.62 v
xpia1 ma vtune ta vdd sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/id 16 at 2 ua, 20 um2 (1.3 mv), area bounded by its own ft
xpia2 ga xa ta vdd sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xpia1
xnma1 ma ma vss vss sky130_fd_pr__nfet_01v8 w=0.82 l=11 ad=0.238 as=0.238 pd=2.22 ps=2.22 $ gm/id 6, weight 0.4 on its mismatch, pole far below crossover
xnma2 ga ma vss vss sky130_fd_pr__nfet_01v8 w=0.82 l=11 ad=0.238 as=0.238 pd=2.22 ps=2.22 $ as xnma1

* assistant b
xptb tb pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ as xpta
xpib1 mb vtune tb vdd sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xpia1
xpib2 gb xb tb vdd sky130_fd_pr__pfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xpia1
xnmb1 mb mb vss vss sky130_fd_pr__nfet_01v8 w=0.82 l=11 ad=0.238 as=0.238 pd=2.22 ps=2.22 $ as xnma1
xnmb2 gb mb vss vss sky130_fd_pr__nfet_01v8 w=0.82 l=11 ad=0.238 as=0.238 pd=2.22 ps=2.22 $ as xnma1

* replica
xm2a xr inp vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=3 ad=0.449 as=0.449 pd=3.68 ps=3.68 $ half of xm1a, one of its fingers
xm2b xr inn vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=3 ad=0.449 as=0.449 pd=3.68 ps=3.68 $ as xm2a
xm4a pm ga xr vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.6 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ halves on ga and gb hold xr at vtune, width trimmed for a centred output common mode
xm4b pm gb xr vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.6 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ as xm4a

* loads
xpd1 yd pm vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=3 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ gm/id 7, vdsat 0.22 v, 54 um2
xpd3 pm ibias yd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ vdsat 0.12 v, gm/gds 130
xp1a ya pm vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=3 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ as xpd1
xp3a outp ibias ya vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ as xpd3
xp1b yb pm vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=3 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ as xpd1
xp3b outn ibias yb vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ as xpd3

* cmfb
xmsa xs outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=10.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode sense, beta of xm1a/11, 1.3 ua
xmsb xs outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=10.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmsa
xmra xr vcm vss vss sky130_fd_pr__nfet_01v8 w=1 l=10.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference, as xmsa
xmrb xr vcm vss vss sky130_fd_pr__nfet_01v8 w=1 l=10.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmra
xmca cd ga xs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum halves, hold xs near vtune
xmcb cd gb xs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xmca
xpcd cd cd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/id 9, mirror pole above 100 mhz
xpcm pm cd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1:1 into the load diode

* bias
xpt0 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ current density of xp3a, so ibias sits at vdd - vsg - 0.39 v
xrb pt ibias vss sky130_fd_pr__res_high_po_0p35 l=150 $ 156 kohm, 0.39 v sets the vsd of xp1a

* assistant compensation
xcca ga vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 77 ff, crossover near 20 mhz for 50 deg
xccb gb vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ as xcca

* The gate-drain transcapacitance of the triode pair (about 35 fF) feeds the input into the
* held drain and lags the transconductance by 0.3 deg at 1 MHz, and the assistant adds as much
* again. These cross-coupled capacitors cancel both at tt.
xcxa inn outp sky130_fd_pr__cap_mim_m3_1 w=6.35 l=6.35 $ 84 ff
xcxb inp outn sky130_fd_pr__cap_mim_m3_1 w=6.35 l=6.35 $ as xcxa

* wire estimates
cw_xa xa vss 2f
cw_xb xb vss 2f
cw_ga ga vss 2f
cw_gb gb vss 2f
cw_ma ma vss 2f
cw_mb mb vss 2f
cw_ta ta vss 2f
cw_tb tb vss 2f
cw_xr xr vss 3f
cw_pm pm vss 5f
cw_yd yd vss 2f
cw_ya ya vss 2f
cw_yb yb vss 2f
cw_xs xs vss 2f
cw_cd cd vss 3f
cw_pt pt vss 2f
.ends gm_cell

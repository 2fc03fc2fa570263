.subckt gm_cell vdd vss inp inn outp outn vtune vcm ibias

* triode pair
xm1a xa inp vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=3 nf=2 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ triode k' 253 u/v2 (gm/id tables, l 2 to 3), gm 36 us near vtune 0.155, fingers of the replica
xm1b xb inn vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=3 nf=2 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ as xm1a

* cascodes
xm3a outp ga xa vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.6 nf=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/id 12 at 13 ua, 0.5 um fingers at 2.2 ua each, the finger and density of xm4a and xmca
xm3b outn gb xb vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.6 nf=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xm3a

* assistant a
xpta ta pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 4 ua, vdsat 0.12 v for the tail at 1.62 v
xpia1 ma vtune ta vdd sky130_fd_pr__pfet_01v8 w=56 l=1.43 nf=8 ad=16.2 as=16.2 pd=112.6 ps=112.6 $ gm/id 18 at 1.7 ua, 80 um2 (0.65 mv, weight 1.75), wide and short, since a longer gate on xa costs assistant margin
xpia2 ga xa ta vdd sky130_fd_pr__pfet_01v8 w=56 l=1.43 nf=8 ad=16.2 as=16.2 pd=112.6 ps=112.6 $ as xpia1
xnma1 ma ma vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=20 ad=0.476 as=0.476 pd=3.86 ps=3.86 $ gm/id 4, weight 0.4 on its mismatch, l 20 keeps its pole far below crossover
xnma2 ga ma vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=20 ad=0.476 as=0.476 pd=3.86 ps=3.86 $ as xnma1

* assistant b
xptb tb pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ as xpta
xpib1 mb vtune tb vdd sky130_fd_pr__pfet_01v8 w=56 l=1.43 nf=8 ad=16.2 as=16.2 pd=112.6 ps=112.6 $ as xpia1
xpib2 gb xb tb vdd sky130_fd_pr__pfet_01v8 w=56 l=1.43 nf=8 ad=16.2 as=16.2 pd=112.6 ps=112.6 $ as xpia1
xnmb1 mb mb vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=20 ad=0.476 as=0.476 pd=3.86 ps=3.86 $ as xnma1
xnmb2 gb mb vss vss sky130_fd_pr__nfet_01v8 w=1.64 l=20 ad=0.476 as=0.476 pd=3.86 ps=3.86 $ as xnma1

* replica
xm2a xr inp vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=3 ad=0.449 as=0.449 pd=3.68 ps=3.68 $ half of xm1a, one of its fingers
xm2b xr inn vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=3 ad=0.449 as=0.449 pd=3.68 ps=3.68 $ as xm2a
xm4a pm ga xr vss sky130_fd_pr__nfet_01v8_lvt w=2.14 l=0.6 nf=4 ad=0.621 as=0.621 pd=4.86 ps=4.86 $ halves on ga and gb hold xr at vtune, fingers of xm3a, widened 7 % for its lower drain (output cm within 15 mv at every corner)
xm4b pm gb xr vss sky130_fd_pr__nfet_01v8_lvt w=2.14 l=0.6 nf=4 ad=0.621 as=0.621 pd=4.86 ps=4.86 $ as xm4a

* loads
xpd1 yd pm vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=3 nf=4 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ gm/id 13, vdsat 0.12 v, low vsg keeps pm 0.3 v above xr at ss 1.62 v; larger gates slow the cmff mirror until the ladder's common mode oscillates
xpd3 pm ibias yd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=4 nf=4 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ vdsat 0.12 v, l 4 for 60 db at ss_hot where it keeps only 0.28 v
xp1a ya pm vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=3 nf=4 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ as xpd1
xp3a outp ibias ya vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=4 nf=4 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ as xpd3
xp1b yb pm vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=3 nf=4 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ as xpd1
xp3b outn ibias yb vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=4 nf=4 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ as xpd3

* cmfb
xmsa xs outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=5.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode sense, beta of xm1a/5.5, 2.3 ua, 6 us each
xmsb xs outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=5.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmsa
xmra xr vcm vss vss sky130_fd_pr__nfet_01v8 w=1 l=5.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference, as xmsa
xmrb xr vcm vss vss sky130_fd_pr__nfet_01v8 w=1 l=5.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmra
xmca cd ga xs vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.6 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ one finger of xm4a at its current, holds xs at xr
xmcb cd gb xs vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.6 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ as xmca
xpcd cd cd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/id 8, vsg of xpd1, so cd sits near pm
xpcm pm cd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 into the load diode

* bias
xpt0 pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the current per square of xp3a, so xp1a keeps 0.30 v (0.34 v at ss_hot)
xrb pt ibias vss sky130_fd_pr__res_high_po_0p35 l=140 $ 146 kohm, 0.37 v below pt

* assistant compensation
xcca ga vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 ff, 51 deg at ff_cold on the schematic, margin for mismatch (sigma 1.5 deg) and the drawn xa
xccb gb vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ as xcca

* the gate-drain capacitance of the triode pair feeds each input into its held drain, and with
* the assistant's finite gain this lags the transconductance by about 1 deg at 1 mhz. capacitors
* from each input to the opposite held drain cancel it. they must not go to the outputs, because a
* capacitor from input to output couples both ways and cancels out between the two cells of a
* leapfrog pair, so the ladder would still see the whole lag.
xcxa inn xa sky130_fd_pr__cap_mim_m3_1 w=8.38 l=8.38 $ 147 ff, centres the phase of the extracted cell over the corners with xcca at 150 ff
xcxb inp xb sky130_fd_pr__cap_mim_m3_1 w=8.38 l=8.38 $ as xcxa
.ends gm_cell

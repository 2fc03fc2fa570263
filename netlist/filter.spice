.subckt filter vdd vss inp inn outp outn vtune vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8

* node 1: two input cells crossed, so the passband gain is +1
xg1a vdd vss inn inp n1p n1n vtune vcm ib1 gm_cell
xg1b vdd vss inn inp n1p n1n vtune vcm ib2 gm_cell
xg1t vdd vss n1p n1n n1p n1n vtune vcm ib3 gm_cell
xg12 vdd vss n2p n2n n1p n1n vtune vcm ib4 gm_cell

* node 2
xg21 vdd vss n1n n1p n2p n2n vtune vcm ib5 gm_cell
xg23 vdd vss outp outn n2p n2n vtune vcm ib6 gm_cell

* node 3
xg32 vdd vss n2n n2p outp outn vtune vcm ib7 gm_cell
xg3t vdd vss outp outn outp outn vtune vcm ib8 gm_cell

* C1 = 1.5963 C_unit less half the node's capacitance to vss
* units alternate their top plate between the sides to keep both sides loaded alike
* Every unit here is 9.95 um, 1 % under the master's 10 um units. This raises the calibrated edge by 0.9 %,
* which centres it over the corners with the extracted gm_cell, whose edge otherwise sat 1 to 3 % low.
xc1_1 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc1_2 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc1_3 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc1_4 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc1_5 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc1_6 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc1_7 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc1_8 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc1_9 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc1_10 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc1_11 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc1_12 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc1_13 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc1_14 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc1_15 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc1_16 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc1_17 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc1_18 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95

* C2 = 1.0967 C_unit less half the node's capacitance to vss
xc2_1 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc2_2 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc2_3 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc2_4 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc2_5 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc2_6 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc2_7 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc2_8 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc2_9 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc2_10 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc2_11 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95

* C3 = 1.5963 C_unit less half the node's capacitance to vss, 0.5 pF loads included
xc3_1 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc3_2 outn outp sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc3_3 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc3_4 outn outp sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc3_5 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc3_6 outn outp sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc3_7 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc3_8 outn outp sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc3_9 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc3_10 outn outp sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc3_11 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc3_12 outn outp sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc3_13 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc3_14 outn outp sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc3_15 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc3_16 outn outp sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95

* The common mode inverts from node 1 to node 2 and back, a positive loop that only the
* feed-forward and the CMFB hold. Floating capacitors leave the common mode unloaded, so every
* node also carries 1 pF a side to vss, which damps it at every corner.
xcg1p_1 n1p vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcg1p_2 n1p vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcg1p_3 n1p vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcg1p_4 n1p vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcg1p_5 n1p vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcg1n_1 n1n vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcg1n_2 n1n vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcg1n_3 n1n vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcg1n_4 n1n vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcg1n_5 n1n vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95

xcg2p_1 n2p vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcg2p_2 n2p vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcg2p_3 n2p vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcg2p_4 n2p vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcg2p_5 n2p vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcg2n_1 n2n vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcg2n_2 n2n vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcg2n_3 n2n vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcg2n_4 n2n vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcg2n_5 n2n vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95

xcg3p_1 outp vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcg3p_2 outp vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcg3p_3 outp vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcg3p_4 outp vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcg3p_5 outp vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcg3n_1 outn vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcg3n_2 outn vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcg3n_3 outn vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcg3n_4 outn vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcg3n_5 outn vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95

* wire estimates
cw_n1p n1p vss 20f
cw_n1n n1n vss 20f
cw_n2p n2p vss 15f
cw_n2n n2n vss 15f
cw_outp outp vss 15f
cw_outn outn vss 15f
.ends

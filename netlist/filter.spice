.subckt filter vdd vss inp inn outp outn vtune vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 bank_on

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

* Each node is a floating part, 1 pF or so a side to vss, and a bank of range_unit cells on each
* side that bank_on grounds in the first range. In the second range the banks float and the node
* keeps about half of its capacitance, the cells' own ports included.
* Every unit is 9.97 um, 0.6 % under the master's 10 um units, which centres the calibrated edge over the
* corners with the extracted gm_cell. The 0.4 % above the first cut's 9.95 um moves both ranges' edges
* 0.4 % down, which centres the second range's three-sigma spread between ss_cold and ss_hot.
* F + G/2 + N/2 units (floating, to vss a side, bank a side) hold the first range at 20.5, 13.5 and
* 18.5 units. F + G/2 sets the second range in steps of about 5 % of a node, and is chosen to centre
* the second range's edge on its own spread over the five corners, which the cells' capacitance and
* lag widen to nearly twice the first range's.

* node 1, C1 = 1.5963 C_unit
xc1_1 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xc1_2 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xc1_3 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xc1_4 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xc1_5 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg1p_1 n1p vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg1p_2 n1p vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg1p_3 n1p vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg1p_4 n1p vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg1p_5 n1p vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg1n_1 n1n vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg1n_2 n1n vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg1n_3 n1n vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg1n_4 n1n vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg1n_5 n1n vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xb1p_1 n1p bank_on vss range_unit
xb1p_2 n1p bank_on vss range_unit
xb1p_3 n1p bank_on vss range_unit
xb1p_4 n1p bank_on vss range_unit
xb1p_5 n1p bank_on vss range_unit
xb1p_6 n1p bank_on vss range_unit
xb1p_7 n1p bank_on vss range_unit
xb1p_8 n1p bank_on vss range_unit
xb1p_9 n1p bank_on vss range_unit
xb1p_10 n1p bank_on vss range_unit
xb1p_11 n1p bank_on vss range_unit
xb1p_12 n1p bank_on vss range_unit
xb1p_13 n1p bank_on vss range_unit
xb1p_14 n1p bank_on vss range_unit
xb1p_15 n1p bank_on vss range_unit
xb1p_16 n1p bank_on vss range_unit
xb1p_17 n1p bank_on vss range_unit
xb1p_18 n1p bank_on vss range_unit
xb1p_19 n1p bank_on vss range_unit
xb1p_20 n1p bank_on vss range_unit
xb1p_21 n1p bank_on vss range_unit
xb1p_22 n1p bank_on vss range_unit
xb1p_23 n1p bank_on vss range_unit
xb1p_24 n1p bank_on vss range_unit
xb1p_25 n1p bank_on vss range_unit
xb1p_26 n1p bank_on vss range_unit
xb1n_1 n1n bank_on vss range_unit
xb1n_2 n1n bank_on vss range_unit
xb1n_3 n1n bank_on vss range_unit
xb1n_4 n1n bank_on vss range_unit
xb1n_5 n1n bank_on vss range_unit
xb1n_6 n1n bank_on vss range_unit
xb1n_7 n1n bank_on vss range_unit
xb1n_8 n1n bank_on vss range_unit
xb1n_9 n1n bank_on vss range_unit
xb1n_10 n1n bank_on vss range_unit
xb1n_11 n1n bank_on vss range_unit
xb1n_12 n1n bank_on vss range_unit
xb1n_13 n1n bank_on vss range_unit
xb1n_14 n1n bank_on vss range_unit
xb1n_15 n1n bank_on vss range_unit
xb1n_16 n1n bank_on vss range_unit
xb1n_17 n1n bank_on vss range_unit
xb1n_18 n1n bank_on vss range_unit
xb1n_19 n1n bank_on vss range_unit
xb1n_20 n1n bank_on vss range_unit
xb1n_21 n1n bank_on vss range_unit
xb1n_22 n1n bank_on vss range_unit
xb1n_23 n1n bank_on vss range_unit
xb1n_24 n1n bank_on vss range_unit
xb1n_25 n1n bank_on vss range_unit
xb1n_26 n1n bank_on vss range_unit

* node 2, C2 = 1.0967 C_unit
xc2_1 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xc2_2 n2n n2p sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xc2_3 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg2p_1 n2p vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg2p_2 n2p vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg2p_3 n2p vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg2p_4 n2p vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg2p_5 n2p vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg2p_6 n2p vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg2n_1 n2n vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg2n_2 n2n vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg2n_3 n2n vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg2n_4 n2n vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg2n_5 n2n vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg2n_6 n2n vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xb2p_1 n2p bank_on vss range_unit
xb2p_2 n2p bank_on vss range_unit
xb2p_3 n2p bank_on vss range_unit
xb2p_4 n2p bank_on vss range_unit
xb2p_5 n2p bank_on vss range_unit
xb2p_6 n2p bank_on vss range_unit
xb2p_7 n2p bank_on vss range_unit
xb2p_8 n2p bank_on vss range_unit
xb2p_9 n2p bank_on vss range_unit
xb2p_10 n2p bank_on vss range_unit
xb2p_11 n2p bank_on vss range_unit
xb2p_12 n2p bank_on vss range_unit
xb2p_13 n2p bank_on vss range_unit
xb2p_14 n2p bank_on vss range_unit
xb2p_15 n2p bank_on vss range_unit
xb2n_1 n2n bank_on vss range_unit
xb2n_2 n2n bank_on vss range_unit
xb2n_3 n2n bank_on vss range_unit
xb2n_4 n2n bank_on vss range_unit
xb2n_5 n2n bank_on vss range_unit
xb2n_6 n2n bank_on vss range_unit
xb2n_7 n2n bank_on vss range_unit
xb2n_8 n2n bank_on vss range_unit
xb2n_9 n2n bank_on vss range_unit
xb2n_10 n2n bank_on vss range_unit
xb2n_11 n2n bank_on vss range_unit
xb2n_12 n2n bank_on vss range_unit
xb2n_13 n2n bank_on vss range_unit
xb2n_14 n2n bank_on vss range_unit
xb2n_15 n2n bank_on vss range_unit

* node 3, C3 = 1.5963 C_unit, 0.5 pF loads included
xc3_1 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xc3_2 outn outp sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xc3_3 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xc3_4 outn outp sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xc3_5 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg3p_1 outp vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg3p_2 outp vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg3p_3 outp vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg3p_4 outp vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg3p_5 outp vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg3p_6 outp vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg3n_1 outn vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg3n_2 outn vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg3n_3 outn vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg3n_4 outn vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg3n_5 outn vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xcg3n_6 outn vss sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97
xb3p_1 outp bank_on vss range_unit
xb3p_2 outp bank_on vss range_unit
xb3p_3 outp bank_on vss range_unit
xb3p_4 outp bank_on vss range_unit
xb3p_5 outp bank_on vss range_unit
xb3p_6 outp bank_on vss range_unit
xb3p_7 outp bank_on vss range_unit
xb3p_8 outp bank_on vss range_unit
xb3p_9 outp bank_on vss range_unit
xb3p_10 outp bank_on vss range_unit
xb3p_11 outp bank_on vss range_unit
xb3p_12 outp bank_on vss range_unit
xb3p_13 outp bank_on vss range_unit
xb3p_14 outp bank_on vss range_unit
xb3p_15 outp bank_on vss range_unit
xb3p_16 outp bank_on vss range_unit
xb3p_17 outp bank_on vss range_unit
xb3p_18 outp bank_on vss range_unit
xb3p_19 outp bank_on vss range_unit
xb3p_20 outp bank_on vss range_unit
xb3p_21 outp bank_on vss range_unit
xb3n_1 outn bank_on vss range_unit
xb3n_2 outn bank_on vss range_unit
xb3n_3 outn bank_on vss range_unit
xb3n_4 outn bank_on vss range_unit
xb3n_5 outn bank_on vss range_unit
xb3n_6 outn bank_on vss range_unit
xb3n_7 outn bank_on vss range_unit
xb3n_8 outn bank_on vss range_unit
xb3n_9 outn bank_on vss range_unit
xb3n_10 outn bank_on vss range_unit
xb3n_11 outn bank_on vss range_unit
xb3n_12 outn bank_on vss range_unit
xb3n_13 outn bank_on vss range_unit
xb3n_14 outn bank_on vss range_unit
xb3n_15 outn bank_on vss range_unit
xb3n_16 outn bank_on vss range_unit
xb3n_17 outn bank_on vss range_unit
xb3n_18 outn bank_on vss range_unit
xb3n_19 outn bank_on vss range_unit
xb3n_20 outn bank_on vss range_unit
xb3n_21 outn bank_on vss range_unit

* The common mode inverts from node 1 to node 2 and back, a positive loop that only the
* feed-forward and the CMFB hold. The grounded units damp it in both ranges.

* wire estimates
cw_n1p n1p vss 20f
cw_n1n n1n vss 20f
cw_n2p n2p vss 15f
cw_n2n n2n vss 15f
cw_outp outp vss 15f
cw_outn outn vss 15f
.ends

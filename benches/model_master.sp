model: master plate and cell-side capacitance, precharge residue
.include netlist/master.spice

vdd vdd 0 {vdd}

* references through 1 kohm and 1 pf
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
ipreamp preamp 0 2.5u

* precharge and park asserted, released at 200 ns for the residue
vpre pre_src 0 pwl(0 {vdd} 200n {vdd} 201n 0)
rpre pre_src pre 50
vpark park_src 0 {vdd}
rpark park_src park 50
rpos sel_pos 0 50
rneg sel_neg 0 50
rwin_s win_s 0 50
rwin_c win_c 0 50
rstrobe strobe 0 50

xmaster vdd 0 vtune vcm vstepp vstepn ibias sel_pos sel_neg pre park win_s win_c capp capn master
xcomp vdd 0 capp capn strobe preamp decision comparator
xnext decision 0 0 vdd vdd next sky130_fd_sc_hd__inv_1

* ac probes into the plates and into the cell side of the output switches
iplate_p 0 capp dc 0 ac 0
iplate_n 0 capn dc 0 ac 0 180
iside_p 0 xmaster.moutp dc 0 ac 0
iside_n 0 xmaster.moutn dc 0 ac 0 180

.control
save v(capp) v(capn) v(xmaster.moutp) v(xmaster.moutn)

* the comparator's input capacitance moves with its input, so both are taken at the middle of the
* trial's range (-0.1 V). The references' 1 pF would appear through the switches as capacitance, so
* their resistors are shorted here, and the imaginary part is then the capacitance alone.
alter vstepp_src dc = 1.05
alter vstepn_src dc = 0.95
alter rstepp = 1m
alter rstepn = 1m
alter iplate_p acmag = 0.5
alter iplate_n acmag = 0.5
ac lin 1 1meg 1meg
let plate_c = imag(0.5/(v(capp) - v(capn)))/(2*pi*1e6)
echo "plate $&plate_c"
alter iplate_p acmag = 0
alter iplate_n acmag = 0
alter iside_p acmag = 0.5
alter iside_n acmag = 0.5
ac lin 1 1meg 1meg
let side_c = imag(0.5/(v(xmaster.moutp) - v(xmaster.moutn)))/(2*pi*1e6)
echo "cell_side $&side_c"
alter iside_p acmag = 0
alter iside_n acmag = 0

alter vstepp_src dc = 1.1
alter vstepn_src dc = 0.9
alter rstepp = 1k
alter rstepn = 1k
tran 0.1n 400n
let difference = v(capp) - v(capn)
meas tran before find difference at=195n
meas tran after find difference at=395n
let residue = after - before
echo "residue $&residue"
.endc
.end

* references through 1 kohm and 1 pf
vvcm vcm_s 0 1.0
rvcm vcm_s vcm 1k
cvcm vcm 0 1p
vvrefh vrefh_s 0 0.29
rvrefh vrefh_s vrefh 1k
cvrefh vrefh 0 1p
vvstepp vstepp_s 0 1.1
rvstepp vstepp_s vstepp 1k
cvstepp vstepp 0 1p
vvstepn vstepn_s 0 0.9
rvstepn vstepn_s vstepn 1k
cvstepn vstepn 0 1p
viref_top iref_top 0 {vdd}
iiref iref_top iref_s 10u
riref iref_s iref 1k
ciref iref 0 1p

* dac output, 1 kohm a side
rinp inp_s inp 1k
rinn inn_s inn 1k

xtop vdd 0 inp inn outp outn vcm vrefh vstepp vstepn iref
+ b0 b1 b2 b3 b4 b5 en_cal sel_pos sel_neg pre park win_s win_c strobe bank_on bank_slow comp achora

* upconverter input
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.subckt range_unit node on vss

* one ladder unit, bottom plate on the switch side so that its own parasitic is shorted when on
xcap node plate sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97

* bottom-plate switch, sized at ss_hot and 1.62 V, where a switch with the whole supply on its gate
* is weakest: 574 Ohm there, so w R_on C is 0.84 mrad at 1 MHz against 0.9
xsw plate on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimate, the bottom plate and its strap to the substrate
cw_plate plate vss 3f
.ends range_unit

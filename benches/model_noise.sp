model: noise of a gm_cell and of the vtune line at the model's code
* KLU breaks .noise, so the deck keeps the default sparse solver
.options sparse

vdd vdd 0 {vdd}

* one cell at the code's vtune, loaded by noiseless 1 kohm resistors so that its output noise
* current is read across them
vtune vtune 0 {vt}
vvcm vcm 0 1.0
ibias ibias 0 2.5u
vinp inp 0 dc 1.0 ac 1
vinn inn 0 dc 1.0
xcell vdd 0 inp inn outp outn vtune vcm ibias gm_cell
vout_cm out_cm 0 1.0
rloadp outp out_cm 1k noisy=0
rloadn outn out_cm 1k noisy=0

* tune dac at the code by pins, buffer, bias and the vtune line with its nine cells; the bench's
* reference resistors are noiseless, because the references' noise is not the filter's
.param bit5={floor(code/32)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
vb0 b0_s 0 {bit0*vdd}
vb1 b1_s 0 {bit1*vdd}
vb2 b2_s 0 {bit2*vdd}
vb3 b3_s 0 {bit3*vdd}
vb4 b4_s 0 {bit4*vdd}
vb5 b5_s 0 {bit5*vdd}
rb0 b0_s b0 50
rb1 b1_s b1 50
rb2 b2_s b2 50
rb3 b3_s b3 50
rb4 b4_s b4 50
rb5 b5_s b5 50
vvrefh vrefh_s 0 dc 0.29 ac 1
rvrefh vrefh_s vrefh 1k noisy=0
cvrefh vrefh 0 1p
viref_top iref_top 0 {vdd}
iiref iref_top iref_s 10u
riref iref_s iref 1k noisy=0
ciref iref 0 1p
ven en_s 0 {vdd}
ren en_s en_cal 50 noisy=0
vline_cm line_cm_s 0 1.0
rline_cm line_cm_s line_cm 1k noisy=0
cline_cm line_cm 0 1p
vhold hold 0 1.0

xbias vdd 0 iref en_cal ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib_master ib_buffer ib_preamp bias
xdac vdd 0 vrefh b0 b1 b2 b3 b4 b5 dac tune_dac
xbuffer vdd 0 dac line ib_buffer dac_buffer
xg1 vdd 0 line_cm line_cm hold hold line line_cm ib1 gm_cell
xg2 vdd 0 line_cm line_cm hold hold line line_cm ib2 gm_cell
xg3 vdd 0 line_cm line_cm hold hold line line_cm ib3 gm_cell
xg4 vdd 0 line_cm line_cm hold hold line line_cm ib4 gm_cell
xg5 vdd 0 line_cm line_cm hold hold line line_cm ib5 gm_cell
xg6 vdd 0 line_cm line_cm hold hold line line_cm ib6 gm_cell
xg7 vdd 0 line_cm line_cm hold hold line line_cm ib7 gm_cell
xg8 vdd 0 line_cm line_cm hold hold line line_cm ib8 gm_cell
xg9 vdd 0 line_cm line_cm hold hold line line_cm ib_master gm_cell
cw_line line 0 0.3p
xdp ib_preamp ib_preamp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ac probe for the dac's output impedance, against which its noise is checked
idac_probe 0 dac dc 0 ac 0

.control
op
let line_v = v(line)
echo "line $&line_v"

noise v(outp,outn) vinp dec 20 1k 10meg
setplot noise1
wrdata cell_noise.txt onoise_spectrum

noise v(line) vvrefh dec 20 1k 10meg
setplot noise3
wrdata line_noise.txt onoise_spectrum

noise v(dac) vvrefh dec 20 1k 10meg
setplot noise5
wrdata dac_noise.txt onoise_spectrum

* 4kT Re(Z) of the dac's output at 10 khz, where the string's own noise must show
alter vvrefh acmag = 0
alter vinp acmag = 0
alter idac_probe acmag = 1
ac lin 1 10k 10k
let dac_re = real(v(dac))
echo "dac_impedance $&dac_re"
.endc
.end

noise_breakdown: output noise current of one gm_cell by device, white and flicker apart, at the calibrated vtune
* KLU breaks .noise, so the deck keeps the default sparse solver
.options sparse

* vt is the tune level at the corner's code, given with --at vt= (make noise_breakdown reads it from the
* model bench). Run on the schematic, because extraction renames the devices.
vdd vdd 0 {vdd}

* one cell loaded as in the model bench, by noiseless 1 kohm resistors
vtune vtune 0 {vt}
vvcm vcm 0 1.0
ibias ibias 0 2.5u
vinp inp 0 dc 1.0 ac 1
vinn inn 0 dc 1.0
xcell vdd 0 inp inn outp outn vtune vcm ibias gm_cell
vout_cm out_cm 0 1.0
rloadp outp out_cm 1k noisy=0
rloadn outn out_cm 1k noisy=0

* differential test current for the output admittance, (i_p - i_n)/2 per volt of outp - outn
iprobep 0 outp dc 0 ac 0
iproben outn 0 dc 0 ac 0

.control
set num_threads=1
op
let vtune_mv = 1e3*v(vtune)
echo "vtune_mv = $&vtune_mv"

* admittance at the noise frequencies, which turns each output voltage into the cell's noise current
alter vinp acmag = 0
alter iprobep acmag = 1
alter iproben acmag = 1
ac dec 20 10k 1meg
let yout = mag(1/v(outp,outn))
set pac = $curplot
alter iprobep acmag = 0
alter iproben acmag = 0
alter vinp acmag = 1

* every generator's share from the points-per-summary argument, in the spectra that come before
* the integrated plot
noise v(outp,outn) vinp dec 20 10k 1meg 1
setplot previous
let freq = frequency
let np = length(freq)
let dlog = ln(10)/20
let scale = {$pac}.yout

* density at 1 mhz in pa/rthz and band power over 10 khz to 1 mhz in na rms, trapezoids over ln f, one
* loop for each device model because the model is part of the generator's name
let total_w2 = 0*freq
let total_f2 = 0*freq
foreach dev xm1a xm1b xm2a xm2b xmsa xmsb xmra xmrb xnma1 xnma2 xnmb1 xnmb2
  let all2 = (onoise.m.xcell.{$dev}.msky130_fd_pr__nfet_01v8*scale)^2
  let f2 = ("onoise.m.xcell.{$dev}.msky130_fd_pr__nfet_01v8.1overf"*scale)^2
  let w2 = all2 - f2
  let total_w2 = total_w2 + w2
  let total_f2 = total_f2 + f2
  let wd = 1e12*sqrt(w2[np-1])
  let fd = 1e12*sqrt(f2[np-1])
  let wb = 1e9*sqrt(dlog*(mean(w2*freq)*np - (w2[0]*freq[0] + w2[np-1]*freq[np-1])/2))
  let fb = 1e9*sqrt(dlog*(mean(f2*freq)*np - (f2[0]*freq[0] + f2[np-1]*freq[np-1])/2))
  echo "{$dev}_white_1mhz_pa = $&wd"
  echo "{$dev}_flicker_1mhz_pa = $&fd"
  echo "{$dev}_white_band_na = $&wb"
  echo "{$dev}_flicker_band_na = $&fb"
end

foreach dev xm3a xm3b xm4a xm4b xmca xmcb
  let all2 = (onoise.m.xcell.{$dev}.msky130_fd_pr__nfet_01v8_lvt*scale)^2
  let f2 = ("onoise.m.xcell.{$dev}.msky130_fd_pr__nfet_01v8_lvt.1overf"*scale)^2
  let w2 = all2 - f2
  let total_w2 = total_w2 + w2
  let total_f2 = total_f2 + f2
  let wd = 1e12*sqrt(w2[np-1])
  let fd = 1e12*sqrt(f2[np-1])
  let wb = 1e9*sqrt(dlog*(mean(w2*freq)*np - (w2[0]*freq[0] + w2[np-1]*freq[np-1])/2))
  let fb = 1e9*sqrt(dlog*(mean(f2*freq)*np - (f2[0]*freq[0] + f2[np-1]*freq[np-1])/2))
  echo "{$dev}_white_1mhz_pa = $&wd"
  echo "{$dev}_flicker_1mhz_pa = $&fd"
  echo "{$dev}_white_band_na = $&wb"
  echo "{$dev}_flicker_band_na = $&fb"
end

foreach dev xpia1 xpia2 xpib1 xpib2 xpd1 xp1a xp1b xpcd xpcm
  let all2 = (onoise.m.xcell.{$dev}.msky130_fd_pr__pfet_01v8*scale)^2
  let f2 = ("onoise.m.xcell.{$dev}.msky130_fd_pr__pfet_01v8.1overf"*scale)^2
  let w2 = all2 - f2
  let total_w2 = total_w2 + w2
  let total_f2 = total_f2 + f2
  let wd = 1e12*sqrt(w2[np-1])
  let fd = 1e12*sqrt(f2[np-1])
  let wb = 1e9*sqrt(dlog*(mean(w2*freq)*np - (w2[0]*freq[0] + w2[np-1]*freq[np-1])/2))
  let fb = 1e9*sqrt(dlog*(mean(f2*freq)*np - (f2[0]*freq[0] + f2[np-1]*freq[np-1])/2))
  echo "{$dev}_white_1mhz_pa = $&wd"
  echo "{$dev}_flicker_1mhz_pa = $&fd"
  echo "{$dev}_white_band_na = $&wb"
  echo "{$dev}_flicker_band_na = $&fb"
end

foreach dev xpta xptb xpd3 xp3a xp3b xpt0
  let all2 = (onoise.m.xcell.{$dev}.msky130_fd_pr__pfet_01v8_lvt*scale)^2
  let f2 = ("onoise.m.xcell.{$dev}.msky130_fd_pr__pfet_01v8_lvt.1overf"*scale)^2
  let w2 = all2 - f2
  let total_w2 = total_w2 + w2
  let total_f2 = total_f2 + f2
  let wd = 1e12*sqrt(w2[np-1])
  let fd = 1e12*sqrt(f2[np-1])
  let wb = 1e9*sqrt(dlog*(mean(w2*freq)*np - (w2[0]*freq[0] + w2[np-1]*freq[np-1])/2))
  let fb = 1e9*sqrt(dlog*(mean(f2*freq)*np - (f2[0]*freq[0] + f2[np-1]*freq[np-1])/2))
  echo "{$dev}_white_1mhz_pa = $&wd"
  echo "{$dev}_flicker_1mhz_pa = $&fd"
  echo "{$dev}_white_band_na = $&wb"
  echo "{$dev}_flicker_band_na = $&fb"
end

* bias resistor, whose share is read apart because its generators are named otherwise
let f2 = ((onoise_r.xcell.xrb.x0.rbody_1overf^2 + onoise_r.xcell.xrb.x0.rhead_1overf^2)*scale^2)
let w2 = ((onoise_r.xcell.xrb.x0.rbody_thermal^2 + onoise_r.xcell.xrb.x0.rhead_thermal^2)*scale^2)
let total_w2 = total_w2 + w2
let total_f2 = total_f2 + f2
let wd = 1e12*sqrt(w2[np-1])
let fd = 1e12*sqrt(f2[np-1])
let wb = 1e9*sqrt(dlog*(mean(w2*freq)*np - (w2[0]*freq[0] + w2[np-1]*freq[np-1])/2))
let fb = 1e9*sqrt(dlog*(mean(f2*freq)*np - (f2[0]*freq[0] + f2[np-1]*freq[np-1])/2))
echo "xrb_white_1mhz_pa = $&wd"
echo "xrb_flicker_1mhz_pa = $&fd"
echo "xrb_white_band_na = $&wb"
echo "xrb_flicker_band_na = $&fb"

* the sum of the shares against ngspice's own total, which must agree
let all2 = (onoise_spectrum*scale)^2
let td = 1e12*sqrt(all2[np-1])
let wd = 1e12*sqrt(total_w2[np-1])
let fd = 1e12*sqrt(total_f2[np-1])
let tb = 1e9*sqrt(dlog*(mean(all2*freq)*np - (all2[0]*freq[0] + all2[np-1]*freq[np-1])/2))
let wb = 1e9*sqrt(dlog*(mean(total_w2*freq)*np - (total_w2[0]*freq[0] + total_w2[np-1]*freq[np-1])/2))
let fb = 1e9*sqrt(dlog*(mean(total_f2*freq)*np - (total_f2[0]*freq[0] + total_f2[np-1]*freq[np-1])/2))
let shares_pct = 100*(wb^2 + fb^2)/tb^2
let admittance_us = 1e6*scale[np-1]
echo "total_1mhz_pa = $&td"
echo "total_white_1mhz_pa = $&wd"
echo "total_flicker_1mhz_pa = $&fd"
echo "total_band_na = $&tb"
echo "total_white_band_na = $&wb"
echo "total_flicker_band_na = $&fb"
echo "shares_of_total_pct = $&shares_pct"
echo "admittance_1mhz_us = $&admittance_us"
.endc
.end

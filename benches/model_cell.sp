model: gm_cell admittances against vtune

vdd vdd 0 {vdd}
vtune vtune 0 0.15
vvcm vcm 0 1.0
ibias ibias 0 2.5u

* inputs and outputs held at vcm through ammeters, driven in turn
vinp inp 0 dc 1.0 ac 0.5
vinn inn 0 dc 1.0 ac 0.5 180
voutp outp 0 dc 1.0 ac 0
voutn outn 0 dc 1.0 ac 0 180
xcell vdd 0 inp inn outp outn vtune vcm ibias gm_cell

.control
save i(vinp) i(vinn) i(voutp) i(voutn)

* y11 and y21 with the outputs held, then y12 and y22 with the inputs held, at 1 khz, 1 mhz and 2 mhz
foreach level 0.075 0.085 0.095 0.105 0.115 0.125 0.135 0.145 0.155 0.165 0.175 0.185 0.195 0.205 0.215 0.225 0.235 0.245 0.255 0.265 0.275 0.285 0.295 0.305
  alter vtune dc = $level
  alter vinp acmag = 0.5
  alter vinn acmag = 0.5
  alter voutp acmag = 0
  alter voutn acmag = 0
  ac dec 1 1k 1meg
  let y11 = (i(vinn) - i(vinp))/2
  let y21 = (i(voutn) - i(voutp))/2
  let gm = 2*real(y21[0])
  let forward_c = imag(y21[3])/(2*pi*1e6)
  let input_g = real(y11[0])
  let input_c = imag(y11[3])/(2*pi*1e6)
  echo "forward $level $&gm $&forward_c $&input_g $&input_c"
  ac lin 1 2meg 2meg
  let y11 = (i(vinn) - i(vinp))/2
  let y21 = (i(voutn) - i(voutp))/2
  let gm = 2*real(y21)
  let forward_c = imag(y21)/(2*pi*2e6)
  let input_g = real(y11)
  let input_c = imag(y11)/(2*pi*2e6)
  echo "forward_2mhz $level $&gm $&forward_c $&input_g $&input_c"
  alter vinp acmag = 0
  alter vinn acmag = 0
  alter voutp acmag = 0.5
  alter voutn acmag = 0.5
  ac dec 1 1k 1meg
  let y12 = (i(vinn) - i(vinp))/2
  let y22 = (i(voutn) - i(voutp))/2
  let reverse_g = real(y12[0])
  let reverse_c = imag(y12[3])/(2*pi*1e6)
  let output_g = real(y22[0])
  let output_c = imag(y22[3])/(2*pi*1e6)
  echo "reverse $level $&reverse_g $&reverse_c $&output_g $&output_c"
  ac lin 1 2meg 2meg
  let y12 = (i(vinn) - i(vinp))/2
  let y22 = (i(voutn) - i(voutp))/2
  let reverse_g = real(y12)
  let reverse_c = imag(y12)/(2*pi*2e6)
  let output_g = real(y22)
  let output_c = imag(y22)/(2*pi*2e6)
  echo "reverse_2mhz $level $&reverse_g $&reverse_c $&output_g $&output_c"
end
.endc
.end

* kelf_ref on kelf_bias: mid-rail error, output admittance of vref and its noise unloaded
.include ../../spice/kelf_bias.spice
.include ../../spice/kelf_ref.spice

vsup vdd 0 dc {vdd} ac 0

* enabled through 1k
vena enable 0 dc {vdd}
rena enable ena 1k

xbias vdd 0 ena nbias pbias kelf_bias
xref vdd 0 ena nbias vref vref kelf_ref

* test current into vref
iref 0 vref dc 0 ac 1

.control
op
let value = (v(vref) - v(vdd) / 2) * 1e3
echo vref_error_mv = $&value

* impedance of vref at 1 khz, 1.25, 2.5, 3.75 and 5 mhz
ac lin 5 1k 5meg
let point = 0
while point < 5
  let value = real(v(vref)[point])
  echo zref_re_$&point = $&value
  let value = imag(v(vref)[point])
  echo zref_im_$&point = $&value
  let point = point + 1
end

noise v(vref) vsup lin 3 1.5meg 3.5meg
setplot previous
let value = onoise_spectrum[0]
echo enoise_lo = $&value
let value = onoise_spectrum[1]
echo enoise_mid = $&value
let value = onoise_spectrum[2]
echo enoise_hi = $&value
.endc
.end

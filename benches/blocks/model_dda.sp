* kelf_dda on kelf_bias driving r1 into a held out node: gains, output impedance, input admittances and noise
.include ../../spice/kelf_bias.spice
.include ../../spice/kelf_dda.spice

vsup vdd 0 {vdd}

* enabled through 1k
vena enable 0 dc {vdd}
rena enable ena 1k
renb 0 enb 1k

xbias vdd 0 ena nbias pbias kelf_bias

* inputs at mid-rail, each driven in turn
vz z 0 dc {vdd/2} ac 0
vv v 0 dc {vdd/2} ac 0
vref vref 0 dc {vdd/2} ac 0
xdda vdd 0 ena enb nbias z v w vref w kelf_dda

* r1 as in kelf_core, into out held at mid-rail
xr1a w r1ab 0 sky130_fd_pr__res_high_po_1p41 l=20.5
xr1b r1ab r1bc 0 sky130_fd_pr__res_high_po_1p41 l=20.5
xr1c r1bc r1cd 0 sky130_fd_pr__res_high_po_1p41 l=20.5
xr1d r1cd out 0 sky130_fd_pr__res_high_po_1p41 l=20.5
vout out 0 dc {vdd/2} ac 0

* test current into w
iw 0 w dc 0 ac 0

.control
op
let value = (v(w) - v(vref)) * 1e3
echo offset_mv = $&value
let value = -i(vsup) * 1e6
echo idd_ua = $&value
destroy all

* w driven by the test current, then each input in turn, at 1 khz, 1.25, 2.5, 3.75 and 5 mhz
foreach drive iw vz vv vref
  alter iw acmag = 0
  alter vz acmag = 0
  alter vv acmag = 0
  alter vref acmag = 0
  alter $drive acmag = 1
  ac lin 5 1k 5meg
  let point = 0
  while point < 5
    let value = real(v(w)[point])
    echo {$drive}_w_re_$&point = $&value
    let value = imag(v(w)[point])
    echo {$drive}_w_im_$&point = $&value
    let value = real(i(vout)[point])
    echo {$drive}_r1_re_$&point = $&value
    let value = imag(i(vout)[point])
    echo {$drive}_r1_im_$&point = $&value
    foreach port z v ref
      let value = -real(i(v$port)[point])
      echo {$drive}_y{$port}_re_$&point = $&value
      let value = -imag(i(v$port)[point])
      echo {$drive}_y{$port}_im_$&point = $&value
    end
    let point = point + 1
  end
  destroy all
end

* voltage noise at w over the span of f0, with v as the input that .noise needs
alter vref acmag = 0
alter vv acmag = 1
noise v(w) vv lin 3 1.5meg 3.5meg
setplot previous
let value = onoise_spectrum[0]
echo enoise_lo = $&value
let value = onoise_spectrum[1]
echo enoise_mid = $&value
let value = onoise_spectrum[2]
echo enoise_hi = $&value
.endc
.end

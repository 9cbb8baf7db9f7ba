* kelf_carray and kelf_c1 at 2.5 mhz: admittance of out and voltage of one bottom plate of each bit against trim code
.include ../../spice/kelf_carray.spice
.include ../../spice/kelf_c1.spice

vsup vdd 0 {vdd}

* array driven at mid-rail
vout out 0 dc {vdd/2} ac 1
xarray vdd 0 out t4 t3 t2 t1 t0 kelf_carray

vt4 t4 0 dc 0
vt3 t3 0 dc 0
vt2 t2 0 dc 0
vt1 t1 0 dc 0
vt0 t0 0 dc 0

* c1 with its lead resistor
vz z 0 dc {vdd/2} ac 1
xc1 z 0 kelf_c1

.control
op
let vddnow = v(vdd)
setplot const
let supply = op1.vddnow
destroy all

let code = 0
while code < 32
  let rest = code
  let weight = 16
  foreach source vt4 vt3 vt2 vt1 vt0
    let level = supply * floor(rest / weight)
    alter $source dc = $&level
    let rest = rest - weight * floor(rest / weight)
    let weight = weight / 2
  end
  ac lin 1 2.5meg 2.5meg
  let value = -real(i(vout))
  echo yout_re_$&code = $&value
  let value = -imag(i(vout))
  echo yout_im_$&code = $&value
  let value = real(v(xarray.plate0_1))
  echo plate0_re_$&code = $&value
  let value = imag(v(xarray.plate0_1))
  echo plate0_im_$&code = $&value
  let value = real(v(xarray.plate1_1))
  echo plate1_re_$&code = $&value
  let value = imag(v(xarray.plate1_1))
  echo plate1_im_$&code = $&value
  let value = real(v(xarray.plate2_1))
  echo plate2_re_$&code = $&value
  let value = imag(v(xarray.plate2_1))
  echo plate2_im_$&code = $&value
  let value = real(v(xarray.plate3_1))
  echo plate3_re_$&code = $&value
  let value = imag(v(xarray.plate3_1))
  echo plate3_im_$&code = $&value
  let value = real(v(xarray.plate4_1))
  echo plate4_re_$&code = $&value
  let value = imag(v(xarray.plate4_1))
  echo plate4_im_$&code = $&value
  if code = 0
    let value = -real(i(vz))
    echo yc1_re = $&value
    let value = -imag(i(vz))
    echo yc1_im = $&value
  end
  destroy all
  let code = code + 1
end
.endc
.end

* kelf_ota and kelf_dac on kelf_bias: admittances of v+, v- and z against trim code
.include ../../spice/kelf_bias.spice
.include ../../spice/kelf_ota.spice
.include ../../spice/kelf_dac.spice

vsup vdd 0 {vdd}

* enabled through 1k
vena enable 0 dc {vdd}
rena enable ena 1k

xbias vdd 0 ena nbias pbias kelf_bias

* unit copy, to see that the bias runs
vunit unit 0 {vdd/2}
xunit unit nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* v+ (p) and v- (n) at mid-rail, z held
vp p 0 dc {vdd/2} ac 0
vn n 0 dc {vdd/2} ac 1
vz z 0 dc {vdd/2} ac 0
xota vdd 0 p n z tailota kelf_ota
vtail tailota taildac 0
xdac vdd 0 nbias taildac t4 t3 t2 t1 t0 kelf_dac

vt4 t4 0 dc 0
vt3 t3 0 dc 0
vt2 t2 0 dc 0
vt1 t1 0 dc 0
vt0 t0 0 dc 0

* short-circuit current of z as a voltage, for .noise
hprobe probe 0 vz 1

.control
op
let vddnow = v(vdd)
let unitnow = -i(vunit)
setplot const
let supply = op1.vddnow
let unit_ua = op1.unitnow * 1e6
echo unit_ua = $&unit_ua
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

  op
  let value = i(vtail) * 1e6
  echo itail_ua_$&code = $&value
  let value = i(vz) * 1e9
  echo iz_na_$&code = $&value

  * each port driven in turn, the others held: admittances into the ports at 1 khz and 2.5 mhz
  foreach port p n z
    alter vp acmag = 0
    alter vn acmag = 0
    alter vz acmag = 0
    alter v$port acmag = 1
    ac lin 3 1k 2.5meg
    foreach row p n z
      let value = -real(i(v$row)[0])
      echo y_{$row}{$port}_re_lo_$&code = $&value
      let value = -real(i(v$row)[2])
      echo y_{$row}{$port}_re_$&code = $&value
      let value = -imag(i(v$row)[2])
      echo y_{$row}{$port}_im_$&code = $&value
    end
  end
  * current noise into z over the span of f0, with v- as the input that .noise needs
  alter vz acmag = 0
  alter vn acmag = 1
  noise v(probe) vn lin 3 1.5meg 3.5meg
  setplot previous
  let value = onoise_spectrum[0]
  echo inoise_lo_$&code = $&value
  let value = onoise_spectrum[1]
  echo inoise_mid_$&code = $&value
  let value = onoise_spectrum[2]
  echo inoise_hi_$&code = $&value

  destroy all
  let code = code + 1
end
.endc
.end

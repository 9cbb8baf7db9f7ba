* kelf_ota and kelf_dac transconductance against trim code
.include ../../spice/kelf_ota.spice
.include ../../spice/kelf_dac.spice

vsup vdd 0 {vdd}

* bias diode
ibias vdd nbias 0.218u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inputs and output at mid-rail
vcm cm 0 {vdd/2}
vp vp cm dc 0 ac 0.5
vn vn cm dc 0 ac 0.5 180
vz z 0 dc {vdd/2} ac 0

xota vdd 0 vp vn z tailota kelf_ota
vtail tailota taildac 0
xdac vdd 0 nbias taildac t4 t3 t2 t1 t0 kelf_dac

vt4 t4 0 dc 0
vt3 t3 0 dc 0
vt2 t2 0 dc 0
vt1 t1 0 dc 0
vt0 t0 0 dc 0

.control
save vdd i(vz) i(vtail) xota.mirror tailota
op
let vddnow = v(vdd)
setplot const
let supply = op1.vddnow
destroy all
let codes = vector(32)
let gmdc = vector(32)
let gmac = vector(32)
let gmphase = vector(32)
let rz = vector(32)
let gmid = vector(32)
let itail = vector(32)
let vbal = vector(32)
let vtailnode = vector(32)
let vos = vector(32)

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
  let const.itail[code] = i(vtail)
  let const.vbal[code] = v(xota.mirror)
  let const.vtailnode[code] = v(tailota)
  let const.gmid[code] = @m.xota.xinn1.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xota.xinn1.msky130_fd_pr__nfet_01v8_lvt[id]
  let const.vos[code] = i(vz)

  * gm at 100 hz and 2.5 mhz
  alter vp acmag = 0.5
  alter vn acmag = 0.5
  alter vz acmag = 0
  ac lin 3 100 2.5meg
  let const.gmdc[code] = real(i(vz)[0])
  let const.gmac[code] = abs(i(vz)[2])
  let const.gmphase[code] = 180 / pi * cph(i(vz)[2])
  let const.vos[code] = -vos[code] / real(i(vz)[0])

  * output resistance
  alter vp acmag = 0
  alter vn acmag = 0
  alter vz acmag = 1
  ac lin 3 100 2.5meg
  let const.rz[code] = -1 / real(i(vz)[0])

  destroy all
  let codes[code] = code
  let code = code + 1
end

* per code
let code = 0
while code < 32
  let value = gmdc[code] * 1e6
  echo gm_dc_us_$&code = $&value
  let value = gmac[code] * 1e6
  echo gm_ac_us_$&code = $&value
  let value = gmphase[code]
  echo gm_phase_deg_$&code = $&value
  let value = rz[code] / 1e3
  echo rz_kohm_$&code = $&value
  let value = gmdc[code] * rz[code]
  echo gain_$&code = $&value
  let value = gmid[code]
  echo gmid_$&code = $&value
  let value = itail[code] * 1e6
  echo itail_ua_$&code = $&value
  let value = (vbal[code] - supply / 2) * 1e3
  echo zbal_mv_$&code = $&value
  let value = vtailnode[code]
  echo vtail_$&code = $&value
  let value = vos[code] * 1e3
  echo vos_sys_mv_$&code = $&value
  let code = code + 1
end

* law fits through code 0
let ratio = gmdc / gmdc[0]
let k_dc = mean(codes * (ratio - 1)) / mean(codes * codes)
let law_error_pct = 100 * vecmax(abs(ratio / (1 + k_dc * codes) - 1))
let ratio = gmac / gmac[0]
let k_ac = mean(codes * (ratio - 1)) / mean(codes * codes)
let ratio = itail / itail[0]
let k_tail = mean(codes * (ratio - 1)) / mean(codes * codes)
let ratio = gmdc / gmdc[0]
let law_error_003_pct = 100 * vecmax(abs(ratio / (1 + 0.03 * codes) - 1))
let gmid_min = vecmin(gmid)
let gain_min = vecmin(gmdc * rz)
let gain_max = vecmax(gmdc * rz)
let zbal_max_mv = 1e3 * vecmax(abs(vbal - supply / 2))
let vtail_min = vecmin(vtailnode)
echo k_dc = $&k_dc
echo k_ac = $&k_ac
echo k_tail = $&k_tail
echo law_error_pct = $&law_error_pct
echo law_error_003_pct = $&law_error_003_pct
echo gmid_min = $&gmid_min
echo gain_min = $&gain_min
echo gain_max = $&gain_max
echo zbal_max_mv = $&zbal_max_mv
echo vtail_min = $&vtail_min
.endc
.end

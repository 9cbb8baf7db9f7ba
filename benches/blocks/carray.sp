* kelf_carray and kelf_c1 at 2.5 mhz against trim code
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
* bench load 0.2 pf and core wiring 0.15 pf, added to the array
let external = 0.35e-12
let r1 = 20e3
save vdd i(vout) i(vz)
op
let vddnow = v(vdd)
setplot const
let supply = op1.vddnow
destroy all

let codes = vector(32)
let carray = vector(32)
let loss = vector(32)
let rs = vector(1)
let c1 = vector(1)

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
  let omega = 2 * pi * 2.5e6
  let const.carray[code] = -imag(i(vout)) / omega
  let const.loss[code] = -r1 * real(i(vout))
  if code = 0
    let zc1 = -1 / i(vz)
    let const.rs[0] = real(zc1)
    let const.c1[0] = -1 / (omega * imag(zc1))
  end
  destroy all
  let codes[code] = code
  let code = code + 1
end

let code = 0
while code < 32
  let value = carray[code] * 1e12
  echo c_array_pf_$&code = $&value
  let value = (carray[code] + external) * 1e12
  echo c_total_pf_$&code = $&value
  let value = 100 * loss[code]
  echo loss_r1_pct_$&code = $&value
  let code = code + 1
end

* fit through code 0 against the node total
let total = carray + external
let ratio = total / total[0]
let m_fit = -mean(codes * (ratio - 1)) / mean(codes * codes)
let law_error_pct = 100 * vecmax(abs(ratio / (1 - m_fit * codes) - 1))
let steps = total[0, 30] - total[1, 31]
let step_ratio = vecmax(steps) / vecmin(steps)
let lsb_ff = 1e15 * mean(steps)
let c0_array_pf = 1e12 * carray[0]
let c0_total_pf = 1e12 * total[0]
let c31_total_pf = 1e12 * total[31]
let loss_max_pct = 100 * vecmax(loss)
let rs_ohm = rs
let c1_pf = 1e12 * c1
let rs_lead_deg = 180 / pi * 2 * pi * 2.5e6 * rs * c1
echo m_fit = $&m_fit
echo law_error_pct = $&law_error_pct
echo step_ratio = $&step_ratio
echo lsb_ff = $&lsb_ff
echo c0_array_pf = $&c0_array_pf
echo c0_total_pf = $&c0_total_pf
echo c31_total_pf = $&c31_total_pf
echo loss_max_pct = $&loss_max_pct
echo rs_ohm = $&rs_ohm
echo c1_pf = $&c1_pf
echo rs_lead_deg = $&rs_lead_deg
.endc
.end

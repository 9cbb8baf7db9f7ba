* kelf_bias start-up after a 1 us supply ramp and wake-up from ena on a steady supply
.include ../../spice/kelf_bias.spice

* with wake at 0 the supply and ena ramp up together from zero
* with wake at 1 the supply is steady and ena is low from fall to rise, 18 us
.param wake=0 ramp=1u fall=2u rise=20u
.csparam ramp={ramp}
.csparam rise={rise}
vsup vdd 0 dc {vdd} pwl(0 {wake*vdd} {ramp} {vdd})
vena enable 0 dc {vdd} pwl(0 {wake*vdd} {ramp} {vdd} {fall} {vdd} {fall+1n} {(1-wake)*vdd} {rise} {(1-wake)*vdd} {rise+1n} {vdd})
rena enable ena 1k

xbias vdd 0 ena nbias pbias kelf_bias

* gate loads of the macro
cn nbias 0 10p
cp pbias 0 2p

* unit copy on a bench source
vcopy copy 0 dc {vdd/2}
xcopy copy nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save i(vcopy)

* live current, every source at its dc level
op
let live = -i(vcopy)
let live_ua = live * 1e6
echo "live_ua = $&live_ua"
set live = $&live
set never = 1000

* A failed measure keeps the value set before it, so a crossing of -1 means that none was found.
* A run with no crossing, or whose copy ends outside the band, never settled and reads 1000 us.

* supply ramp
tran 10n 21u
let band = abs(-i(vcopy) / $live - 1) - 0.1
let last = band[length(band) - 1]
let crossing = -1
meas tran crossing when band=0 cross=last
let late = (crossing - ramp) * 1e6
let ramp_us = (late + abs(late)) / 2
if (last > 0) | (crossing < 0) | ($live < 1e-9)
  let ramp_us = $never
end
echo "ramp_us = $&ramp_us"
set ramp_us = $&ramp_us

* wake-up on a steady supply
reset
alterparam wake=1
reset
tran 10n 40u
let band = abs(-i(vcopy) / $live - 1) - 0.1
let last = band[length(band) - 1]
let crossing = -1
meas tran crossing when band=0 cross=last
let late = (crossing - rise) * 1e6
let wake_us = (late + abs(late)) / 2
if (last > 0) | (crossing < 0) | ($live < 1e-9)
  let wake_us = $never
end
echo "wake_us = $&wake_us"

* the worse of the two
let settle = ($ramp_us + wake_us + abs($ramp_us - wake_us)) / 2
echo "settle_us = $&settle"
.endc
.end

* kelf_bias start-up bench
.include ../../spice/kelf_bias.spice

.param ramp=1u
vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* enabled through 1k
vena enable 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rena enable ena 1k

xbias vdd 0 ena nbias pbias kelf_bias

* gate loads of the macro
cn nbias 0 10p
cp pbias 0 2p

* unit copy
vn dn 0 {vdd/2}
xun dn nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save v(nbias) i(vn) v(vdd)

* live operating point
op
let iu_op=-i(vn)*1e6
echo "op_vdd = $&v(vdd)"
echo "iu_op_ua = $&iu_op"
set iuop = $&iu_op

* 1 us ramp
tran 10n 40u
meas tran vfinal find v(nbias) at=40u
meas tran ifinal find i(vn) at=40u
let band=abs(v(nbias)-vfinal)-0.01*vfinal
meas tran tsettle when band=0 cross=last
let late=(tsettle-1u)*1e6
* zero when the band is reached before the ramp ends
let settle=(late+abs(late))/2
let ratio=-ifinal*1e6/$iuop
echo "settle_1us_us = $&settle"
echo "iu_final_over_op_1us = $&ratio"

* 100 us ramp
reset
alterparam ramp=100u
reset
tran 10n 140u
meas tran vfinal find v(nbias) at=140u
meas tran ifinal find i(vn) at=140u
let band=abs(v(nbias)-vfinal)-0.01*vfinal
meas tran tsettle when band=0 cross=last
let late=(tsettle-100u)*1e6
let settle=(late+abs(late))/2
let ratio=-ifinal*1e6/$iuop
echo "settle_100us_us = $&settle"
echo "iu_final_over_op_100us = $&ratio"
.endc

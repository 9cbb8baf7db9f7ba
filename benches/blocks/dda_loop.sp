* kelf_dda loop gain, broken at fb
.include ../../spice/kelf_dda.spice

* supplies and bias
vdd vdd 0 {vdd}

vbias vb 0 {vdd}
ibn vb nbias 0.218u
xbn nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmid mid 0 {vdd/2}

* enabled through 1k
vena enable 0 dc {vdd}
rena enable ena 1k
renb 0 enb 1k

* r1 into the 5.4 pF node
xload vdd 0 ena enb nbias mid mid fb mid w kelf_dda
lload w fb 1g
cload fb test 1
xr1 w out 0 sky130_fd_pr__res_high_po w=1 l=60.4
cout out 0 5.4p

* light load, wire only
xlight vdd 0 ena enb nbias mid mid fbl mid wl kelf_dda
llight wl fbl 1g
clight fbl test 1
cwl wl 0 50f

vtest test 0 0 ac 1

.control
save v(w) v(fb) v(wl) v(fbl)
ac dec 40 10 2g
let loop = -v(w)/v(fb)
let phase = 180/pi*cph(loop)
let looplight = -v(wl)/v(fbl)
let phaselight = 180/pi*cph(looplight)
let gain = db(loop)
let gainlight = db(looplight)
meas ac a0_db find gain at=10
meas ac ugf_hz when gain=0 fall=1
meas ac phase_u find phase when gain=0 fall=1
meas ac ugf_light_hz when gainlight=0 fall=1
meas ac phase_light_u find phaselight when gainlight=0 fall=1
meas ac gain_180 find gain when phase=-180 fall=1
let pm_deg = 180 + phase_u
let pm_light_deg = 180 + phase_light_u
let ugf_mhz = ugf_hz/1e6
let ugf_light_mhz = ugf_light_hz/1e6
print a0_db ugf_mhz pm_deg ugf_light_mhz pm_light_deg
.endc
.end

* kelf_dda in unity gain with its resonator load
.include ../../spice/kelf_dda.spice
.param amp=0

* supplies and bias
vdd vdd 0 {vdd}

vbias vb 0 {vdd}
ibn vb nbias 0.218u
xbn nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enabled through 1k
vena enable 0 dc {vdd}
rena enable ena 1k
renb 0 enb 1k

* inputs at mid-rail
vref vref 0 {vdd/2}
vz z 0 {vdd/2} ac 1
vv v 0 sin({vdd/2} {amp} 2.5e6 0) ac 0

* buffer, r1 and the out node
xdda vdd 0 ena enb nbias z v w vref w kelf_dda
xr1 w out 0 sky130_fd_pr__res_high_po w=1 l=60.4
cout out 0 5.4p

.control
save v(w) v(vref) i(vdd)
tran 10n 3u
meas tran w_dc avg v(w) from=2u to=3u
meas tran vref_dc avg v(vref) from=2u to=3u
meas tran idd avg i(vdd) from=2u to=3u
let offset_mv = (w_dc - vref_dc)*1000
let idd_ua = -idd*1e6
print offset_mv idd_ua

ac lin 1 2.5e6 2.5e6
let lag_z_deg = -180/pi*cph(v(w))
let error_z_pct = 100*(mag(v(w)) - 1)
print lag_z_deg error_z_pct

alter @vz[acmag] = 0
alter @vv[acmag] = 1
ac lin 1 2.5e6 2.5e6
let lag_v_deg = -180/pi*cph(-v(w))
let error_v_pct = 100*(mag(v(w)) - 1)
print lag_v_deg error_v_pct

alterparam amp=0.02
reset
option reltol=1e-5 abstol=1e-12 vntol=1e-8
tran 1n 7.999u 4u 1n
linearize v(w)

* harmonics by a dft over exactly ten cycles. The fft of this record leaks
* into the harmonic bins and reads an ideal sine at -48 dB hd2.
let x = v(w) - mean(v(w))
let arg = 2*pi*2.5e6*time
let h1 = sqrt(mean(x*cos(arg))^2 + mean(x*sin(arg))^2)
let h2 = sqrt(mean(x*cos(2*arg))^2 + mean(x*sin(2*arg))^2)
let h3 = sqrt(mean(x*cos(3*arg))^2 + mean(x*sin(3*arg))^2)
let h4 = sqrt(mean(x*cos(4*arg))^2 + mean(x*sin(4*arg))^2)
let h5 = sqrt(mean(x*cos(5*arg))^2 + mean(x*sin(5*arg))^2)
let fund_mv = 2000*h1
let hd2_db = db(h2/h1)
let hd3_db = db(h3/h1)
let thd_db = db(sqrt(h2^2 + h3^2 + h4^2 + h5^2)/h1)
print fund_mv hd2_db hd3_db thd_db
.endc
.end

* kelf_bias block bench
.include ../../spice/kelf_bias.spice

vsup vdd 0 {vdd}

* enabled through 1k
vena enable 0 dc {vdd}
rena enable ena 1k

xbias vdd 0 ena nbias pbias kelf_bias

* gate loads of the macro
cn nbias 0 10p
cp pbias 0 2p

* unit copies
vbench vb 0 {vdd}
vn dn 0 {vdd/2}
xun dn nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
vp dp 0 {vdd/2}
xup dp pbias vb vb sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ota pair at code 16
xt0 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt4 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt5 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt6 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt7 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt8 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt9 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt10 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt11 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt12 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt13 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt14 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt15 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt16 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt17 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt18 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt19 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt20 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt21 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt22 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt23 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt24 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt25 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt26 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt27 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt28 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt29 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt30 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt31 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt32 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt33 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt34 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt35 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt36 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt37 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt38 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt39 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt40 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt41 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt42 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt43 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt44 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt45 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt46 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt47 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt48 tail nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa vb cm tail 0 sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
xpb vb cm tail 0 sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
vcm cm 0 {vdd/2}

* copy of rb
vr rr 0 1
xrr rr 0 0 sky130_fd_pr__res_high_po_1p41 l=262

.control
save i(vsup) i(vn) i(vp) i(vr)

* run temperature
tran 0.1u 60u
meas tran in avg i(vn) from=50u to=60u
meas tran ip avg i(vp) from=50u to=60u
meas tran idd avg i(vsup) from=50u to=60u
let iu=-in*1e6
let ipu=ip*1e6
let iddu=-idd*1e6
echo "iu_ua = $&iu"
echo "ip_ua = $&ipu"
echo "idd_ua = $&iddu"
set iurun = $&iu
op
let gm=@m.xpa.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_rb=-gm/i(vr)
let gm_id=gm/@m.xpa.msky130_fd_pr__nfet_01v8_lvt[id]
set grun = $&gm_rb
echo "pair_gm_id = $&gm_id"
echo "gm_rb = $&gm_rb"

* 0 c
reset
option temp=0
tran 0.1u 60u
meas tran in avg i(vn) from=50u to=60u
meas tran ip avg i(vp) from=50u to=60u
meas tran idd avg i(vsup) from=50u to=60u
let iu=-in*1e6
let ipu=ip*1e6
let iddu=-idd*1e6
echo "iu_0c_ua = $&iu"
echo "idd_0c_ua = $&iddu"
set iu0 = $&iu
op
let gm=@m.xpa.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_rb=-gm/i(vr)
let gm_id=gm/@m.xpa.msky130_fd_pr__nfet_01v8_lvt[id]
set g0 = $&gm_rb

* 85 c
reset
option temp=85
tran 0.1u 60u
meas tran in avg i(vn) from=50u to=60u
meas tran ip avg i(vp) from=50u to=60u
meas tran idd avg i(vsup) from=50u to=60u
let iu=-in*1e6
let ipu=ip*1e6
let iddu=-idd*1e6
echo "iu_85c_ua = $&iu"
echo "idd_85c_ua = $&iddu"
set iu85 = $&iu
op
let gm=@m.xpa.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_rb=-gm/i(vr)
let gm_id=gm/@m.xpa.msky130_fd_pr__nfet_01v8_lvt[id]
set g85 = $&gm_rb

let slope=($g85 - $g0)/$grun/85*100
echo "gm_rb_slope_pct_per_k = $&slope"
let slope=($iu85 - $iu0)/$iurun/85*100
echo "iu_slope_pct_per_k = $&slope"
.endc

* kelf_ref block bench
.include ../../spice/kelf_ref.spice

vsup vdd 0 {vdd}

* enabled through 1k
vena enable 0 dc {vdd}
rena enable ena 1k

vbench vb 0 {vdd}

* bias from an ideal unit current
ib vb nbias 0.218u
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference with its gate load
xref vdd 0 ena nbias vref vref kelf_ref
cl vref 0 0.3p

* open-loop copy of the buffer, dc feedback through a large inductor
vin inp 0 {vdd/2}
xbuf vb 0 nbias inp fb out cascode kelf_ref_buffer

* cascode gate at 0.65 of the supply, as in kelf_ref
xrc1 vb cascode 0 sky130_fd_pr__res_high_po_0p69 l=147
xrc2 cascode 0 0 sky130_fd_pr__res_high_po_0p69 l=273
lbreak out fb 1g
cbreak fb drive 1
vac drive 0 dc 0 ac 1
clo out 0 0.3p

.control
save v(vref) v(vdd) i(vsup) v(out) v(fb)
tran 0.5u 200u
meas tran vr avg v(vref) from=150u to=200u
meas tran idd avg i(vsup) from=150u to=200u
meas tran vs avg v(vdd) from=150u to=200u
let vref_error_mv=(vr-vs/2)*1000
let idd_ua=-idd*1e6
echo "vref_error_mv = $&vref_error_mv"
echo "idd_ua = $&idd_ua"

ac dec 10 1 10
let gain=mag(v(out)/v(fb))
let open_loop_gain=gain[0]
echo "open_loop_gain = $&open_loop_gain"
.endc

* kelf_ref block bench, vref against vdd/2 on an ideal unit bias current
.include ../../spice/kelf_ref.spice

vsup vdd 0 {vdd}

* enabled through 1k
vena enable 0 dc {vdd}
rena enable ena 1k

* bias from an ideal unit current into a diode
ib vdd nbias 0.218u
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fb joined to vref as in kelf, with the gate load that vref drives there
xref vdd 0 ena nbias vref vref kelf_ref
cl vref 0 0.3p

.control
save v(vref) v(vdd)
tran 0.5u 200u
meas tran vr avg v(vref) from=150u to=200u
meas tran vs avg v(vdd) from=150u to=200u
let vref_error_mv=(vr-vs/2)*1000
echo "vref_error_mv = $&vref_error_mv"
.endc
.end

* kelf_ref_buffer loop bench
.include ../../spice/kelf_ref.spice

vsup vdd 0 {vdd}

* bias from an ideal unit current
ib vdd nbias 0.218u
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop broken at fb, dc closed through a large inductor
vin inp 0 {vdd/2}
xbuf vdd 0 nbias inp fb out cascode kelf_ref_buffer

* cascode gate at 0.65 of the supply, as in kelf_ref
xrc1 vdd cascode 0 sky130_fd_pr__res_high_po_0p69 l=147
xrc2 cascode 0 0 sky130_fd_pr__res_high_po_0p69 l=273
lbreak out fb 1g
cbreak fb drive 1
vac drive 0 dc 0 ac 1
cl out 0 0.3p

.control
save v(out) v(fb)
ac dec 50 1 1g
let loop=-v(out)/v(fb)
let loop_db=db(loop)
let loop_deg=cph(loop)*180/pi
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_deg at=ugf_hz
let pm_deg=180+phase_at_ugf-loop_deg[0]
echo "pm_deg = $&pm_deg"
let ugf_mhz=ugf_hz/1e6
echo "ugf_mhz = $&ugf_mhz"
let dc_gain_db=loop_db[0]
echo "loop_gain_db = $&dc_gain_db"
.endc

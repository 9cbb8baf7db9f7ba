* kelf power-down: supply current with ena low, then wake-up from ena rising with the supply steady
.include ../spice/kelf.spice

* ena falls at 2 us and rises 25 us later, so the reference's filter has discharged
.param fall=2u rise=27u
.csparam fall={fall}
.csparam rise={rise}

vdd vdd 0 {vdd}
vsource source 0 dc {vdd/2}
rsource source in 1k
vtrim4 drive4 0 dc {vdd}
rtrim4 drive4 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
vena enable 0 dc {vdd} pwl(0 {vdd} {fall} {vdd} {fall+1n} 0 {rise} 0 {rise+1n} {vdd})
rena enable ena 1k

* the macro as in kelf, with nbias reachable
xbias vdd 0 ena nbias pbias kelf_bias
xref vdd 0 ena nbias vref vref kelf_ref
xcore vdd 0 in out ena vref nbias w w trim4 trim3 trim2 trim1 trim0 kelf_core
cwire_nbias nbias 0 20f
cwire_vref vref 0 30f
cwire_ena ena 0 30f
cload out 0 0.2p

* unit copy of the bias current, on a supply of its own so that vdd carries the macro alone
vbench bench 0 {vdd}
vcopy bench copy dc 0
xcopy copy nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save v(out) v(vdd) i(vcopy) i(vdd)

* live value, with ena high and every source at its dc level
op
let live = i(vcopy)
echo $&live > live.txt
echo $&fall $&rise > edges.txt

tran 10n 67u
wrdata powerdown.txt v(out) v(vdd) i(vcopy) i(vdd)
.endc
.end

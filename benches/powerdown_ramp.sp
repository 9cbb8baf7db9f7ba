* kelf supply ramp of 1 us from zero with ena held low, so that nothing may start
.include ../spice/kelf.spice

.param ramp=1u
.csparam ramp={ramp}

* the input and trim4 rise with the supply, as from a stage on the same rail
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vsource source 0 dc {vdd/2} pwl(0 0 {ramp} {vdd/2})
rsource source in 1k
vtrim4 drive4 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rtrim4 drive4 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* ena low through 1k for the whole record
vena enable 0 dc 0
rena enable ena 1k

* the macro as in kelf, with nbias reachable
xbias vdd 0 ena nbias pbias kelf_bias
xref vdd 0 ena nbias vref vref kelf_ref
xcore vdd 0 in out ena vref nbias w w trim4 trim3 trim2 trim1 trim0 kelf_core
cwire_nbias nbias 0 20f
cwire_vref vref 0 30f
cwire_ena ena 0 30f
cload out 0 0.2p

* unit copy of the bias current, on a steady supply of its own so that vdd carries the macro alone
vbench bench 0 {vdd}
vcopy bench copy dc 0
xcopy copy nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save v(out) v(vdd) i(vcopy) i(vdd)
echo $&ramp > ramp.txt

* the step is capped so that a brief start of the bias cannot fall between samples
tran 10n 61u 0 20n
wrdata powerdown_ramp.txt v(out) v(vdd) i(vcopy) i(vdd)
.endc
.end

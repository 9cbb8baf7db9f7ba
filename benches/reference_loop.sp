* kelf reference buffer loop gain, broken at the buffer's fb port inside the macro
* the macro's netlist; its leaf cells are instantiated below one by one
.include ../spice/kelf.spice

vdd vdd 0 {vdd}
vsource source 0 dc {vdd/2}
rsource source in 1k
vtrim4 drive4 0 dc {vdd}
vtrim0 drive0 0 dc 0
rtrim4 drive4 trim4 1k
rtrim3 drive0 trim3 1k
rtrim2 drive0 trim2 1k
rtrim1 drive0 trim1 1k
rtrim0 drive0 trim0 1k

* enabled through 1k
vena enable 0 dc {vdd}
rena enable ena 1k

* the macro as in kelf, with vref and fb apart
xbias vdd 0 ena nbias pbias kelf_bias
xref vdd 0 ena nbias vref fb kelf_ref
xcore vdd 0 in out ena vref nbias w w trim4 trim3 trim2 trim1 trim0 kelf_core
cwire_nbias nbias 0 20f
cwire_vref vref 0 30f
cwire_ena ena 0 30f
cload out 0 0.2p

* probe between vref and fb: a series voltage and a shunt current, one at a time
vprobe fb vref dc 0 ac 0
iprobe 0 fb dc 0 ac 0

.control
save v(vref) v(fb) i(vprobe)
alter vprobe acmag = 1
ac dec 40 1 2g
wrdata voltage_16.txt v(vref) v(fb)

alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 2g
wrdata current_16.txt i(vprobe)
.endc
.end

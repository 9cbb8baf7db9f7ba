* kelf buffer loop gain, broken at the dda's fb port inside the macro
* the macro's netlist; its leaf cells are instantiated below one by one
.include ../spice/kelf.spice

.csparam supply={vdd}

vdd vdd 0 {vdd}
vsource source 0 dc {vdd/2}
rsource source in 1k
vtrim0 drive0 0 dc 0
vtrim1 drive1 0 dc 0
vtrim2 drive2 0 dc 0
vtrim3 drive3 0 dc 0
vtrim4 drive4 0 dc 0
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
rtrim3 drive3 trim3 1k
rtrim4 drive4 trim4 1k

* enabled through 1k
vena enable 0 dc {vdd}
rena enable ena 1k

* the macro as in kelf, with w and fb apart
xbias vdd 0 ena nbias pbias kelf_bias
xref vdd 0 ena nbias vref vref kelf_ref
xcore vdd 0 in out ena vref nbias w fb trim4 trim3 trim2 trim1 trim0 kelf_core
cwire_nbias nbias 0 20f
cwire_vref vref 0 30f
cwire_ena ena 0 30f
cload out 0 0.2p

* probe between w and fb: a series voltage and a shunt current, one at a time
vprobe fb w dc 0 ac 0
iprobe 0 fb dc 0 ac 0

.control
save v(w) v(fb) i(vprobe)
foreach code 0 16 31
  let level0 = supply*($code - 2*floor($code/2))
  let level1 = supply*(floor($code/2) - 2*floor($code/4))
  let level2 = supply*(floor($code/4) - 2*floor($code/8))
  let level3 = supply*(floor($code/8) - 2*floor($code/16))
  let level4 = supply*floor($code/16)
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  alter vtrim4 dc = $&level4

  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 1 2g
  wrdata voltage_{$code}.txt v(w) v(fb)

  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1 2g
  wrdata current_{$code}.txt i(vprobe)
end
.endc
.end

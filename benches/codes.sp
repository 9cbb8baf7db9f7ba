* kelf f0 at every trim code
.include ../spice/kelf.spice

.csparam supply={vdd}

* out's load, at most 0.2 pF and no DC path; a row's at = {cload = ...} takes a lighter one
.param cload=0.2p

vdd vdd 0 {vdd}
vtone source 0 dc {vdd/2} ac 1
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
xkelf vdd 0 in out ena trim4 trim3 trim2 trim1 trim0 kelf
cload out 0 {cload}

.control
save v(in) v(out)
let code = 0
while code < 32
  let level0 = supply*(code - 2*floor(code/2))
  let level1 = supply*(floor(code/2) - 2*floor(code/4))
  let level2 = supply*(floor(code/4) - 2*floor(code/8))
  let level3 = supply*(floor(code/8) - 2*floor(code/16))
  let level4 = supply*floor(code/16)
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  alter vtrim4 dc = $&level4
  ac dec 400 0.5meg 12meg
  let gain = mag(v(out)/v(in))
  wrdata ac_{$&code}.txt gain
  let code = code + 1
end
.endc
.end

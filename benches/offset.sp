* kelf output offset against vdd/2 at code 16
.include ../spice/kelf.spice

.csparam supply={vdd}

* input level against vdd/2, moved only in runs outside signoff
.param shift=0

vdd vdd 0 {vdd}
vsource source 0 dc {vdd/2 + shift}
rsource source in 1k
vtrim4 drive4 0 pwl(0 0 10n 0 11n {vdd})
vtrim0 drive0 0 dc 0
rtrim4 drive4 trim4 1k
rtrim3 drive0 trim3 1k
rtrim2 drive0 trim2 1k
rtrim1 drive0 trim1 1k
rtrim0 drive0 trim0 1k
* enabled through 1k
vena enable 0 dc {vdd}
rena enable ena 1k
xkelf vdd 0 in out ena trim4 trim3 trim2 trim1 trim0 kelf
cload out 0 0.2p

.control
save v(out)
tran 20n 20u 0 20n
linearize v(out)
let last = length(v(out)) - 1
let level = mean(v(out)[floor(0.75*last),last])
let vos = 1000*(level - supply/2)
echo "vos_mv = $&vos"
.endc
.end

* kelf at code 16 with a 40 mvpp tone at 2.5 mhz, ena low for 2 us in mid-record, then the tone's return
.include ../spice/kelf.spice

.param tone=2.5meg amplitude=0.02 fall=20u rise=22u
.csparam tone={tone}
.csparam fall={fall}
.csparam rise={rise}

* tone centred on mid-rail, code 16
vdd vdd 0 {vdd}
vtone source 0 dc {vdd/2} sin({vdd/2} {amplitude} {tone})
rsource source in 1k
vtrim4 drive4 0 dc {vdd}
rtrim4 drive4 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* ena low from fall to rise with 1 ns edges
vena enable 0 dc {vdd} pwl(0 {vdd} {fall} {vdd} {fall+1n} 0 {rise} 0 {rise+1n} {vdd})
rena enable ena 1k

xkelf vdd 0 in out ena trim4 trim3 trim2 trim1 trim0 kelf
cload out 0 0.2p

.control
save v(in) v(out) i(vdd)
echo $&tone $&fall $&rise > toggle.txt

* the step is held at 2 ns, as in the trim, for the phase of each cycle
tran 2n 44u 0 2n
wrdata powerdown_toggle.txt v(in) v(out) i(vdd)
.endc
.end

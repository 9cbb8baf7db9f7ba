* kelf supply ripple to out at 100 khz and 2.5 mhz, code 16
.include ../spice/kelf.spice

* the supply through 1 ohm with 1 nf across vdd, ripple as the ac source
vsupply supply 0 dc {vdd} ac 0.01
rsupply supply vdd 1
cdecouple vdd 0 1n

* quiet input at mid-rail, code 16
vtone source 0 dc {vdd/2}
rsource source in 1k
vtrim4 drive4 0 dc {vdd}
rtrim4 drive4 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
* enabled from the rippled rail through 1k, as by logic on the same supply
rena vdd ena 1k
xkelf vdd 0 in out ena trim4 trim3 trim2 trim1 trim0 kelf
cload out 0 0.2p

* The ac run is linear in the ripple, which is valid at 10 mV because it moves no node of the
* macro by more than a few millivolts, well inside the 40 mVpp that it passes with -56 dBc THD.
.control
save v(vdd) v(out)
foreach frequency 100k 2.5meg
  ac lin 1 $frequency $frequency
  let ripple = mag(v(vdd))
  let residue = mag(v(out) - 0.5*v(vdd))
  let rejection = 20*log10(ripple/residue)
  let alone = 20*log10(ripple/mag(v(out)))
  let ripple_mv = 1e3*ripple
  let residue_uv = 1e6*residue
  if $frequency = 100k
    echo ripple_100k_mv = $&ripple_mv
    echo residue_100k_uv = $&residue_uv
    echo ripple_rej_100k_db = $&rejection
    echo out_rej_100k_db = $&alone
  else
    echo ripple_2m5_mv = $&ripple_mv
    echo residue_2m5_uv = $&residue_uv
    echo ripple_rej_2m5_db = $&rejection
    echo out_rej_2m5_db = $&alone
  end
end
.endc
.end

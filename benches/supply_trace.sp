* kelf f0 at code 16 between the supply's ends with each leaf on a rail of its own, and over temperature
.include ../spice/kelf.spice

.param low=1.62 high=1.98
.csparam supply={vdd}
.csparam low={low}
.csparam high={high}

vbias bias_supply 0 dc {vdd}
vref ref_supply 0 dc {vdd}
vcore core_supply 0 dc {vdd}

* the input sits on the reference's mid-rail, trim4 on the core's rail
vtone source 0 dc {vdd/2} ac 1
rsource source in 1k
vtrim4 drive4 0 dc {vdd}
rtrim4 drive4 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* each leaf enabled from its own rail through 1k
rena_bias bias_supply ena_bias 1k
rena_ref ref_supply ena_ref 1k
rena_core core_supply ena_core 1k

* the macro as in kelf, each leaf on its own rail
xbias bias_supply 0 ena_bias nbias pbias kelf_bias
xref ref_supply 0 ena_ref nbias vref vref kelf_ref
xcore core_supply 0 in out ena_core vref nbias w w trim4 trim3 trim2 trim1 trim0 kelf_core
cwire_nbias nbias 0 20f
cwire_vref vref 0 30f
cload out 0 0.2p

.control
save v(in) v(out)

* rails moved by each case (bias, ref, core), the rest held at the corner's supply
compose rails_all values 1 1 1
compose rails_bias values 1 0 0
compose rails_ref values 0 1 0
compose rails_core values 0 0 1

foreach case all bias ref core
  foreach level low high
    let flags = rails_{$case}
    let moved = {$level}
    let bias_level = supply + (moved - supply)*flags[0]
    let ref_level = supply + (moved - supply)*flags[1]
    let core_level = supply + (moved - supply)*flags[2]
    let tone_level = ref_level/2
    alter vbias dc = $&bias_level
    alter vref dc = $&ref_level
    alter vcore dc = $&core_level
    alter vtrim4 dc = $&core_level
    alter vtone dc = $&tone_level
    ac dec 400 0.5meg 12meg
    let gain = mag(v(out)/v(in))
    wrdata ac_{$case}_{$level}.txt gain
  end
end

* every rail back at the corner's supply, then 0 C, 27 C and 85 C
let tone_level = supply/2
alter vbias dc = $&supply
alter vref dc = $&supply
alter vcore dc = $&supply
alter vtrim4 dc = $&supply
alter vtone dc = $&tone_level
ac dec 400 0.5meg 12meg
let gain = mag(v(out)/v(in))
wrdata ac_nominal.txt gain
foreach temperature 0 27 85
  option temp=$temperature
  ac dec 400 0.5meg 12meg
  let gain = mag(v(out)/v(in))
  wrdata ac_{$temperature}c.txt gain
end
.endc
.end

* kelf_core's supply share split over its blocks: each block of the core schematic on a rail of its own,
* moved to 1.62 V and 1.98 V one at a time, with the bias and the reference held at 1.8 V; code 16, AC
.include ../spice/kelf_bias.spice
.include ../spice/kelf_ref.spice
.include ../spice/kelf_core.spice

.param low=1.62 high=1.98
.csparam low={low}
.csparam high={high}
.csparam supply={vdd}

vrest rest 0 dc {vdd}
vota ota_supply 0 dc {vdd}
vdac dac_supply 0 dc {vdd}
vdda dda_supply 0 dc {vdd}
vcarray carray_supply 0 dc {vdd}
vtone source 0 dc {vdd/2} ac 1
rsource source in 1k

rena rest ena 1k
xbias rest 0 ena nbias pbias kelf_bias
xref rest 0 ena nbias vref vref kelf_ref
cwire_nbias nbias 0 20f
cwire_vref vref 0 30f

* kelf_core's contents as in its schematic, code 16 (trim4 high on the rail of the block it drives)
xota ota_supply 0 vref out z tail kelf_ota
xdac dac_supply 0 nbias tail dac_supply 0 0 0 0 kelf_dac
xc1 z 0 kelf_c1
rena_dda dda_supply ena_dda 1k
renb_dda 0 enb_dda 1k
xdda dda_supply 0 ena_dda enb_dda nbias z in w vref w kelf_dda
xr1a w r1ab 0 sky130_fd_pr__res_high_po_1p41 l=20.5
xr1b r1ab r1bc 0 sky130_fd_pr__res_high_po_1p41 l=20.5
xr1c r1bc r1cd 0 sky130_fd_pr__res_high_po_1p41 l=20.5
xr1d r1cd out 0 sky130_fd_pr__res_high_po_1p41 l=20.5
xc carray_supply 0 out carray_supply 0 0 0 0 kelf_carray
cload out 0 0.2p

.control
save v(in) v(out)
foreach part ota dac dda carray
  foreach level low high
    let moved = {$level}
    alter v{$part} dc = $&moved
    ac dec 400 0.5meg 12meg
    let gain = mag(v(out)/v(in))
    wrdata ac_{$part}_{$level}.txt gain
  end
  alter v{$part} dc = $&supply
end
.endc
.end

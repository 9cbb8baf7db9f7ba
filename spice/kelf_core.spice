* kelf_core: vddiba resonator with its trim dac and capacitor arrays
.include kelf_ota.spice
.include kelf_dda.spice
.include kelf_dac.spice
.include kelf_c1.spice
.include kelf_carray.spice

.subckt kelf_core vdd vss in out ena vref nbias w fb trim4 trim3 trim2 trim1 trim0

* power-down: out held at vss while ena is low
xen enb ena vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn enb ena vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* transconductor: v+ at vref, v- at out, current into z
xota vdd vss vref out z tail kelf_ota
xdac vdd vss nbias tail trim4 trim3 trim2 trim1 trim0 kelf_dac
xc1 z vss kelf_c1

* buffer: w = vref + z - in, its feedback joined to w in kelf so that a bench can break it
xdda vdd vss ena enb nbias z in fb vref w kelf_dda

* r1, four segments of 5.0 kohm by the kit's model with its end resistance, same 1.41 um width as rb
xr1a w r1ab vss sky130_fd_pr__res_high_po_1p41 l=20.5
xr1b r1ab r1bc vss sky130_fd_pr__res_high_po_1p41 l=20.5
xr1c r1bc r1cd vss sky130_fd_pr__res_high_po_1p41 l=20.5
xr1d r1cd out vss sky130_fd_pr__res_high_po_1p41 l=20.5

* c with its switched units
xc vdd vss out trim4 trim3 trim2 trim1 trim0 kelf_carray
.ends kelf_core

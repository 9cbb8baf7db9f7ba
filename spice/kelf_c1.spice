.subckt kelf_c1 z vss

* lead resistor, four in parallel
xrsa z plate vss sky130_fd_pr__res_high_po_1p41 l=12.7  $ 3.2 kohm each, width of r1
xrsb z plate vss sky130_fd_pr__res_high_po_1p41 l=12.7
xrsc z plate vss sky130_fd_pr__res_high_po_1p41 l=12.7
xrsd z plate vss sky130_fd_pr__res_high_po_1p41 l=12.7

* c1, 4 x 1.37 pf
xc1a plate vss sky130_fd_pr__cap_mim_m3_1 w=26.02 l=26.02  $ over 20 um for small edge term
xc1b plate vss sky130_fd_pr__cap_mim_m3_1 w=26.02 l=26.02
xc1c plate vss sky130_fd_pr__cap_mim_m3_1 w=26.02 l=26.02
xc1d plate vss sky130_fd_pr__cap_mim_m3_1 w=26.02 l=26.02

* wire loads
cwplate plate vss 10f

.ends kelf_c1

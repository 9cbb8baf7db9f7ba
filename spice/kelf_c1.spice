.subckt kelf_c1 z vss

* lead resistor, four in parallel
xrsa z plate vss sky130_fd_pr__res_high_po_1p41 l=13.76  $ 3.4 kohm each, width of r1
xrsb z plate vss sky130_fd_pr__res_high_po_1p41 l=13.76
xrsc z plate vss sky130_fd_pr__res_high_po_1p41 l=13.76
xrsd z plate vss sky130_fd_pr__res_high_po_1p41 l=13.76

* c1, 4 x 1.28 pf
xc1a plate vss sky130_fd_pr__cap_mim_m3_1 w=25.08 l=25.08  $ over 20 um for small edge term
xc1b plate vss sky130_fd_pr__cap_mim_m3_1 w=25.08 l=25.08
xc1c plate vss sky130_fd_pr__cap_mim_m3_1 w=25.08 l=25.08
xc1d plate vss sky130_fd_pr__cap_mim_m3_1 w=25.08 l=25.08

.ends kelf_c1

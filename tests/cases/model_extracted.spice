* kelf_core with round wiring capacitances, for the tests of the model's capacitance reader
.subckt kelf_core_copy out vss
Cw0 out vss 1p
.ends kelf_core_copy

.subckt kelf_core vdd vss in out vref nbias w fb trim4 trim3 trim2 trim1 trim0
X0 w mid vss sky130_fd_pr__res_high_po_1p41 l=19.5
X1 mid out vss sky130_fd_pr__res_high_po_1p41 l=19.5
Cw0 out vss 100f
Cw1 vss out 1e-14
Cw2 out z 5e-15
Cw3 out xc_plate4 40f
Cw4 out vref 8f
Cw5 in vref 8f
Cw6 w fb 6f
Cw7 fb vss 30f
Cw8 w vss 50f
Cw9 z vss 17f
Cw10 z xota_mirror 3f
Cw11 xc1_plate vss 76f
Cw12 xc_plate0 vss 3.4f
Cw13 xc_plate0 xc_on0 1f
Cw14 xc_plate1 vss 8.5f
Cw15 xc_plate2 vss 18f
Cw16 xc_plate3 vss 31f
Cw17 xc_plate3 xc_plate4 23f
Cw18 xc_plate4 vss 58f
Cw19 in vss 10f
Cw20 mid vss 1.2f
.ends kelf_core

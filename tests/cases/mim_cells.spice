* two switched units of bit 1 on plates of their own and one fixed unit, for the counted overlap
.subckt small_array vdd vss out
xfixed1 out vss sky130_fd_pr__cap_mim_m3_1 w=21.11 l=21.11
xunit1_1 out plate1_1 sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8  $ a comment
xunit1_2 out plate1_2 sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
xswitch1_1 plate1_1 on1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends small_array

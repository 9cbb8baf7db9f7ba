.subckt kelf_ref_buffer vdd vss nbias inp fb out cascode

* input pair
xma pa inp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt and wide, so the tail keeps 0.18 V above vdsat at ss_0C_1v62
xmb pb fb tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cascodes, for gain that the lvt pair lacks alone
xka mirror cascode pa vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xkb out cascode pb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror
xmc mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt so that the mirror leaves the cascodes room at ss, the former area for offset
xmd out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* tail, 10 units of iu
xmt0 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt3 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt4 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt6 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt7 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt8 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt9 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output capacitor for phase margin
xcc out vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* wire loads
cw1 tail vss 10f
cw2 mirror vss 10f
cw3 out vss 20f
cw4 pa vss 5f
cw5 pb vss 5f
.ends kelf_ref_buffer

.subckt kelf_ref vdd vss nbias vref fb

* divider, about 100k a half, tapped at 0.65 vdd for the cascodes
* both halves are two segments, so that their end resistances match
xrt1 vdd cascode vss sky130_fd_pr__res_high_po_0p69 l=147
xrt2 cascode half vss sky130_fd_pr__res_high_po_0p69 l=63
xrb1 half lower vss sky130_fd_pr__res_high_po_0p69 l=105
xrb2 lower vss vss sky130_fd_pr__res_high_po_0p69 l=105

* filter, pole near 127 khz at tt, so that vref settles within the start-up budget at every corner
xrf half filtered vss sky130_fd_pr__res_high_po_0p69 l=210
xcf filtered vss sky130_fd_pr__cap_mim_m3_1 w=64 l=64

* feedback joined to vref in kelf, so that a bench can break it
xbuf vdd vss nbias filtered fb vref cascode kelf_ref_buffer

* wire loads
cw1 half vss 10f
cw2 filtered vss 10f
cw3 vref vss 20f
cw4 cascode vss 10f
.ends kelf_ref

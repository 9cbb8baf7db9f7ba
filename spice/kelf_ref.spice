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
xcc0 out vss sky130_fd_pr__cap_mim_m3_1 w=22.57 l=22.57 $ split in two with the capacitance of one 32 x 32, as the mim generator stops at 30 um
xcc1 out vss sky130_fd_pr__cap_mim_m3_1 w=22.57 l=22.57
.ends kelf_ref_buffer

.subckt kelf_ref vdd vss ena nbias vref fb

* divider, about 100k a half, tapped at 0.65 vdd for the cascodes
* both halves are two segments, so that their end resistances match, and the lower half is 0.5 um short,
* which centres the buffer's own offset of +0.4 mV to +1.8 mV over the corners on vdd/2
xrt1 vdd cascode vss sky130_fd_pr__res_high_po_0p69 l=147
xrt2 cascode half vss sky130_fd_pr__res_high_po_0p69 l=63
xrb1 half lower vss sky130_fd_pr__res_high_po_0p69 l=104.75
xrb2 lower open vss sky130_fd_pr__res_high_po_0p69 l=104.75
xsw open ena vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ opens the divider, wide so that it moves vref by about 0.1 mV

* filter, pole near 127 khz at tt, so that vref settles within the start-up budget at every corner
xrf half filtered vss sky130_fd_pr__res_high_po_0p69 l=210
xcf0 filtered vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ split in six with the capacitance of one 64 x 64, as the mim generator stops at 30 um
xcf1 filtered vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcf2 filtered vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcf3 filtered vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcf4 filtered vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcf5 filtered vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* filter bypass after wake-up
* held precharged while ena is low; once the bias runs, a unit current discharges it in about 5 us and the
* bypass lets go, so the filter capacitor, left at vdd by the open divider, settles through the divider alone
xbp hold ena vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn hold nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbc hold vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xip holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as hold passes mid-rail slowly
xin holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbs half hold filtered vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbt half holdb filtered vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feedback joined to vref in kelf, so that a bench can break it
xbuf vdd vss nbias filtered fb vref cascode kelf_ref_buffer
.ends kelf_ref

.subckt kelf_ota vdd vss vp vn z tail

* input pair, gm/id over 24 up to 14 ua
xinp1 mirror vp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ l 1 for gain, 8x10 um for offset
xinp2 mirror vp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp3 mirror vp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp4 mirror vp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp5 mirror vp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp6 mirror vp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp7 mirror vp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp8 mirror vp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn1 z vn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn2 z vn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn3 z vn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn4 z vn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn5 z vn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn6 z vn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn7 z vn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn8 z vn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pfet mirror, two devices a side, each on its own degeneration resistor
xmird1 mirror mirror sd1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.22 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ l 0.22 so that vsg plus the resistor's drop keeps the balance at mid-rail
xmird2 mirror mirror sd2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.22 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmiro1 z mirror so1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.22 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmiro2 z mirror so2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.22 ad=4.64 as=4.64 pd=32.58 ps=32.58

* degeneration, four segments of about 10 kohm a device
xrd1a vdd rd1ab vss sky130_fd_pr__res_high_po_0p69 l=19.5  $ 40 kohm cuts the mirror's mismatch about twofold for 0.3 deg of lag at ss
xrd1b rd1ab rd1bc vss sky130_fd_pr__res_high_po_0p69 l=19.5
xrd1c rd1bc rd1cd vss sky130_fd_pr__res_high_po_0p69 l=19.5
xrd1d rd1cd sd1 vss sky130_fd_pr__res_high_po_0p69 l=19.5
xrd2a vdd rd2ab vss sky130_fd_pr__res_high_po_0p69 l=19.5
xrd2b rd2ab rd2bc vss sky130_fd_pr__res_high_po_0p69 l=19.5
xrd2c rd2bc rd2cd vss sky130_fd_pr__res_high_po_0p69 l=19.5
xrd2d rd2cd sd2 vss sky130_fd_pr__res_high_po_0p69 l=19.5
xro1a vdd ro1ab vss sky130_fd_pr__res_high_po_0p69 l=19.5
xro1b ro1ab ro1bc vss sky130_fd_pr__res_high_po_0p69 l=19.5
xro1c ro1bc ro1cd vss sky130_fd_pr__res_high_po_0p69 l=19.5
xro1d ro1cd so1 vss sky130_fd_pr__res_high_po_0p69 l=19.5
xro2a vdd ro2ab vss sky130_fd_pr__res_high_po_0p69 l=19.5
xro2b ro2ab ro2bc vss sky130_fd_pr__res_high_po_0p69 l=19.5
xro2c ro2bc ro2cd vss sky130_fd_pr__res_high_po_0p69 l=19.5
xro2d ro2cd so2 vss sky130_fd_pr__res_high_po_0p69 l=19.5

.ends kelf_ota

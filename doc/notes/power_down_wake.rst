Power-down and wake-up
======================

The first filter bypass was one nfet_01v8_lvt (W=2 L=0.5) across the filter
resistor, its gate on the hold node. When ena rose, the divider's tap fell
towards VDD/2 while the filter capacitor still sat at vdd, so the switch's
source was the tap and its gate had only about 0.6 V of drive. The capacitor
came down through the resistor almost as if there were no bypass, and wake_us
read 6.81 µs at tt_27C_1v80 (powerdown bench, every block as a schematic),
most of it vref following the capacitor. The bypass is now a transmission
gate of an lvt nfet and an lvt pfet (W=4 L=0.5 each), the pfet driven from a
long inverter on the hold node, and the same run read 2.57 µs.

At ff_85C_1v98 out settled 5.0 mV above VDD/2, so the wake time read the
moment out crept into the 5 mV band (6.92 µs, same bench). Of that offset
2.9 mV is the OTA's own systematic offset, 1.5 mV the reference buffer's, and
0.6 mV came
from the first divider switch (W=8 L=0.15) in series with the lower half. The
switch is now W=40, which moves vref by about 0.1 mV, and the lower half is
0.5 µm shorter than the upper, which centres the buffer's offset on VDD/2:
vref reads −0.09 mV at tt_27C_1v80, +0.61 mV at ff_85C_1v98 and −0.52 mV at
ss_0C_1v62 (``python3 -m kelf.bench benches/blocks/ref.sp``, schematic, ideal
bias), against +0.89, +1.66 and +0.36 mV before. A longer mirror (L=8) halved
the buffer's offset too, but took the reference loop's margin on its block
bench down to 64.5 degrees at ff_85C_1v98, so it was not kept.

The core's enable devices first sat in one cell right of the DDA, out's hold
with them, and out reached it along its channel track and a riser. That put
28.5 fF more on out, 8 fF of it from the ena riser beside it, and code 16 fell
by 0.27% at tt_27C_1v80 (codes bench, extracted core). out's hold now has a
cell of its own beside out's riser above the channel, enb reaches it on a
track between vss and vdd, and code 16 moved by less than 0.01% against the
core without an enable.

The core's inverter first had L=0.15 like the bias's. Drawn with the rows of
layout/common.tcl, whose gate pads are lengthened for their contacts, the
pads of a dummy and a gate 0.15 µm apart touched, and LVS found ena and enb
joined. The core's inverter is now L=0.5, at which the rows keep their gates
apart. A second short joined the DDA's nodes a and nd where their routes to
the enable cell crossed on metal2; nd now runs on metal2 and a on metal3.

The wake-up row reads out within 5 mV of VDD/2. Over the corners and
crossings out settles between −4.3 mV and +4.3 mV of VDD/2 (``make
powerdown-records``), so a die whose mismatch offset is a few millivolts more
would read as never woken, although it is awake. The row holds at the corners
as it is defined, without mismatch.

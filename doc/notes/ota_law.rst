Gm law slope below the tail slope
=================================

The tail current of the DAC rises by 1/33 of its code-0 value per code, but Gm
rises by only 0.0275 per code at tt_27C_1v80. The input pair at gm/ID 24.8 to
26.0 is in moderate inversion, so Gm follows the current to a power of about
0.93. Deeper weak inversion hardly helps, because the kit's nfet_01v8_lvt tops
out near gm/ID 30 at L = 1 um. The trim law therefore takes k = 0.0275 from the
fit. With m = 0.0135 it still spans 1.785 with steps of 1.83% to 2.06%.

Pair gm/ID at the hot fast corner
---------------------------------

The plan asks for a pair gm/ID of at least 24. The pair of eight W = 10 um,
L = 1 um fingers per side gives 24.9 at tt_27C_1v80 but only 21.98 at
ff_85C_1v98 and code 31, where the tail is largest. The weak-inversion ceiling
is 1/(n·UT), and UT is 30.9 mV at 85 C, so the ceiling itself is near 25 there.
The kit's sweep (``python3 -m kelf.gmid --corner ff_85C_1v98``) reaches gm/ID 24
for nfet_01v8_lvt at L = 1 um only at 0.0041 uA per um of width, which at the
pair's 6.6 uA per side would take a width of about 1.6 mm.

Three pair sizes were run on the OTA block bench
(``python3 -m kelf.bench benches/blocks/ota_gm.sp --corner ff_85C_1v98``, schematic,
ideal bias) with the finger count kept at eight:

============================ ================ ============ ===========
Pair finger                  gm/ID at code 31 Gm, code 31  k
============================ ================ ============ ===========
W = 10 um, L = 1 um (design) 21.98            145.4 uS     0.0307
W = 20 um, L = 1 um          22.86            151.4 uS     0.0310
W = 40 um, L = 1 um          23.65            156.9 uS     0.0313
W = 10 um, L = 0.5 um        22.08            145.9 uS     0.0312
W = 20 um, L = 0.5 um        22.78            150.7 uS     0.0314
W = 80 um, L = 1 um          24.36            161.8 uS     0.0316
============================ ================ ============ ===========

A shorter channel gives a larger W/L but lowers the pair's gain from 53.5 to
43.6 and gains almost no gm/ID. Only eight times the gate area (640 um² per
side) meets the budget. That pair was run in the whole macro on the schematic
(``python3 -m kelf.bench benches/codes.sp --corner ff_85C_1v98``), where its
gate capacitance on out and z moved code 0 from 2.446 to 2.041 MHz and code 31
from 4.604 to 3.531 MHz, and the span fell from 1.882 to 1.730. The design
keeps the W = 10 um pair, and the budget stays open in signoff/pending with
21.98.

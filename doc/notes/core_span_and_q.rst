Trim span and Q of the first assembled core
===========================================

The first assembly of the core used the block-bench values: 89.6 fF trim units
on a 6.28 pF array, C1 of 5.0 pF and Rs of 202 Ω. At tt_27C_1v80 the codes
bench gave a span of 1.738 (1.830 to 3.182 MHz), so code 31 reached only
2.514 MHz at ss_0C_1v62 against the 2.575 MHz bracket. The trim bench kept
code 18 with Q = 1.91.

The span fell short because the OTA's vn input (about 0.3 pF) and the other
loads on the output node are fixed capacitance that dilutes the switched units.
Q was high because C was larger than C1 and because the net lag of the OTA
(2.6 degrees) and the buffer (1.3 degrees) was only a quarter cancelled.

The units were enlarged to 92.9 fF (span 1.813) with a smaller fixed part, C1
was raised to 5.50 pF so that C/C1 centres Q, and Rs was raised to 800 Ω, whose
lead of 4.0 degrees cancels both lags at typical. The trim bench then kept
code 16 at tt_27C_1v80 with f0 = 2.485 MHz and Q = 1.573 (schematic).

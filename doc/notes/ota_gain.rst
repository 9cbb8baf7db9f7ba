OTA gain limited by the input pair
==================================

The first cut of kelf_ota had its input pair at L = 0.5 um and gave Gm·Rz of
only 48.7 at tt_27C_1v80 (Rz 364 kΩ at code 16, so R1/Rz was 5.5%). The pair's
output conductance was 2.2 uS against 0.6 uS for the pfet mirror, because the
pair runs at a drain-source voltage of only about 0.48 V with its tail at 0.41 V.
Lengthening the pfet mirror would have cost mirror bandwidth for little gain.
The pair was lengthened to L = 1 um at the same width (8 x 10 um a side), which
raised Gm·Rz to 57 at every code. The price is about 0.3 pF of gate capacitance
from the vn input onto the output node, which must be counted in C.

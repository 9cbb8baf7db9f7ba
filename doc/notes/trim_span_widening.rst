Widening the trim span
======================

The span had to grow from 1.813 to near 1.93 at tt_27C_1v80, so that code 0
reaches 2.40 MHz and code 31 reaches 2.60 MHz at the temperature crossings,
with every step at most 2.3%. The ideal law with k = 0.030 and m = 0.0156
gives 1.933 with steps of 2.29% to 2.30%, but those are the steps of one
corner without mismatch. Every run below is the codes bench on the schematic.

The first cut took the DAC base from 33 to 30 units (k = 0.0302 on the OTA
bench), made the switched C units 101.6 fF (7.03 um), shrank the fixed part to
three 21.21 um squares and lowered C1 to 5.19 pF with Rs at 847 Ω. At
tt_27C_1v80 it gave a span of 1.907 (1.7759 to 3.3873 MHz) and a largest step
of 2.266%, at the first code. Over the 10 mismatch runs
(``python3 -m kelf.bench benches/codes.sp --corner tt_27C_1v80 --seed N``, then
``python3 -m kelf.codes`` on the folder) the largest step reached 2.317%
(seed 8, code 1 to 2) and 2.313% (seed 2, code 0 to 1). A single DAC unit is
about 1.5% of f0 at the low codes, so its mismatch moves those steps by up to
0.07%.

The second cut went back to 31 base units with the same C units (fixed part
21.18 um, C1 5.29 pF). At tt_27C_1v80 the span was 1.894 with a largest step
of 2.244%, and the mismatch runs stayed at 2.284% or less. The passive-high
corners then broke the budget at the top of the code range: 2.304% at
ss_0C_1v62, 2.321% at ss_85C_1v62 and 2.319% at ff_85C_1v98_passives_high,
each from code 30 to 31. The MIM moves by about 14% over its corners, while
the 0.2 pF load, the OTA's input and the wiring on the output node do not, so
m and the steps that it sets follow the cap corner.

The design keeps 31 base units and takes 0.8 fF off the unit before scaling
the whole C array by 1.04 and C1 by 1/1.04, which also raises Q at code 16 by
3.6% (1.575 to 1.632 at tt_27C_1v80) towards the middle of its window. The span is now 1.889 at
tt_27C_1v80, 1.906 at ss_0C_1v62 and 1.872 at ff_85C_1v98, and the largest
steps are 2.227%, 2.283% and 2.199%, with 2.280% over the mismatch runs
(``signoff sim signoff/kelf.toml codes --samples 10``). Estimated from the block-bench fits, a
span of 1.93 at tt_27C_1v80 needs a largest step of about 2.31% there and so
about 2.38% at the passive-high corners. The 2.3% step budget and a span of
1.93 cannot both be met with this law. The brackets at the
two temperature crossings are met with about 0.03% to spare against the
budgets and 1.0% against the limits.

On the extracted core
---------------------

Drawing the core added about 0.13 pF of wiring and plate capacitance to out
(see Layout), which flattens m, and the bottom plates of the
switched units moved to the switch side, which steepens it. The first
extracted core ran with 29 base units, 6.80 um C units and a fixed part of
three 20.68 um squares. After the bias gained its supply compensation
resistor (see the note on the supply term of f0), the extracted core took 30
base units, which lowers k and flattens the steps at the low codes, and the
fixed part was re-sized to re-centre code 16. A fixed part of 21.30 um put
code 16 too low and one of 21.03 um too high, and 21.11 um is kept. Smaller C
units of 6.72 to 6.75 um were tried to gain span at the top codes, but each of
them brought the C array's vss riser onto the DDA's nbias riser in the drawn
core and broke the match. 6.76 um matched, and the units stay at 6.80 um,
which keeps the two risers further apart.

The codes bench on the extracted core (``signoff sim signoff/kelf.toml codes
--corner tt_27C_1v80,ss_0C_1v62,ff_85C_1v98 --at temp=0,85``, with the bias
and reference as schematics, after the bias took 32 units a side) gives:

=========== ====== =========== =========== ============
Corner      Temp   Code 0      Code 31     Largest step
=========== ====== =========== =========== ============
tt_27C_1v80 0 C    1.7813 MHz  3.3030 MHz  2.175%
tt_27C_1v80 85 C   1.7949 MHz  3.3478 MHz  2.204%
ss_0C_1v62  0 C    1.3988 MHz  2.6265 MHz  2.229%
ss_0C_1v62  85 C   1.4080 MHz  2.6595 MHz  2.243%
ff_85C_1v98 0 C    2.3527 MHz  4.3051 MHz  2.137%
ff_85C_1v98 85 C   2.3743 MHz  4.3694 MHz  2.166%
=========== ====== =========== =========== ============

The span at tt_27C_1v80 and 27 C is 1.859 (1.7934 to 3.3336 MHz, codes bench
of ``make plots``), lower than on the schematic, but the spread of untrimmed
f0 over the corners is smaller too, since the supply term and the temperature
slope are nearly cancelled. Both brackets keep more than the 1% asked of them:
code 31 at ss_0C_1v62 and 0 C is 1.02% above 2.60 MHz, and code 0 at
ff_85C_1v98 and 85 C is 1.07% below 2.40 MHz.

The same command with ``--samples 10`` adds 10 mismatch samples at each corner
and temperature. The largest step over those 60 runs is 2.2824% (ss_0C_1v62 at
85 C, sample 9), within the 2.3% budget. The brackets of single samples spread
much wider than the corners alone: code 31 at ss_0C_1v62 and 0 C runs from
2.5682 to 2.6470 MHz, so one sample of ten (sample 6) falls below the
specification's 2.575 MHz, while code 0 at ff_85C_1v98 stays at or below
2.3872 MHz (see the note on brackets under mismatch). The rows sample mismatch
at typical only, so these samples are outside the rows, and the spread stays
open in signoff/pending. A span near 1.93 is not needed for the brackets any
more, and the plan's figure stays open in signoff/pending with the measured
1.859.

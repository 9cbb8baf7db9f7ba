Code 0 with out lightly loaded
==============================

out may carry any load from none to 0.2 pF, but every bench loaded it with
exactly 0.2 pF, the heaviest load and the lowest f0. The load is about 3.6% of
C at code 0 and about 7% at code 31, so taking it away raises code 0 by about
1.8%. With 0.2 pF code 0 at ff with the passives low kept only about 1.5% to
the specification's 2.425 MHz, and a lighter load used all of it.

The codes bench takes the load as the parameter cload. With 1 fF on out, at
ff with the passives low (``signoff sim signoff/kelf.toml codes --corner
ff_85C_1v98 --samples 0 --at temp=0,27,45,60,85 --at vdd=1.62,1.8,1.98 --at
cload=1f`` at commit 0ed8d36, extracted blocks):

====== ============ ============ ============
Temp   1.62 V       1.8 V        1.98 V
====== ============ ============ ============
0 C    2.4195 MHz   2.4188 MHz   2.4160 MHz
27 C   2.4318 MHz   2.4316 MHz   2.4293 MHz
45 C   2.4341 MHz   2.4343 MHz   2.4324 MHz
60 C   2.4328 MHz   2.4333 MHz   2.4318 MHz
85 C   2.4247 MHz   2.4258 MHz   2.4249 MHz
====== ============ ============ ============

Code 0 is highest between 27 C and 60 C, where no row read it, and the supply
moves it by at most 0.12%. The row code0_bracket_light_load now runs the codes
bench with 1 fF at 27 C, 45 C and 85 C and at 1.8 V and 1.98 V with fast
transistors and low passives, and it missed at five of its six points before
the change below (2.4343 MHz at worst).

Lowering code 0
---------------

Code 0 had to come down by at least 0.4% with code 31 at ss_0C_1v62 held,
since its worst mismatch sample kept only 1.09% to 2.575 MHz, and with every
step within 2.5%. A span gained at fixed code 31 raises the steps by about
0.03% for each 1% of span. Before any change, f0 ∝ ((B + code)^a /
(C31 + (31 − code)·Cu))^½ was fitted to the codes bench's 32 centres at
ss_0C_1v62 and ff_85C_1v98 with 1 fF (within 0.02%, a = 0.80 to 0.85,
B = 30 base units), and two ways of lowering code 0 by 1% were compared on
that fit:

- A unit C 4% larger lowers code 0 alone but raises the steps at the top
  codes, where C is smallest, by about 0.064%, which put the largest step
  with 0.2 pF at ss_0C_1v62 near 2.31%.
- One DAC base unit less raises k, which lowers code 0 by about 1.4% and
  code 31 by about 0.7%, and a fixed C part smaller by about half a unit
  gives code 31 back. The steps rise by about 0.04%, shared between both
  ends of the code range.

The second was built: 29 base units, and three 20.0 um squares in place of
three 20.2 um squares in the fixed part. The DAC map pairs the odd base unit
with an inner dummy, so the array keeps its size and order. The codes bench
on the three extractions (``signoff sim signoff/kelf.toml codes``, every
codes row and its samples) then gave:

=========================================== ============ ============
Figure                                      Before       After
=========================================== ============ ============
code 0, ff, 1 fF, worst of the row          2.4343 MHz   2.4093 MHz
code 0, ff_85C_1v98, 0.2 pF                 2.3821 MHz   2.3573 MHz
code 0, ff_85C_1v98, 10 samples, 0.2 pF     2.3972 MHz   2.3653 MHz
code 31, ss_0C_1v62, 0.2 pF                 2.6589 MHz   2.6608 MHz
code 31, ss_0C_1v62, 10 samples, 0.2 pF     2.6030 MHz   2.6037 MHz
largest step, ss_0C_1v62, 0.2 pF            2.2465%      2.2841%
largest step, ss_0C_1v62, 1 fF              2.3414%      2.3822%
=========================================== ============ ============

The 10 mismatch samples at ff with 1 fF, outside the rows, read code 0 at
2.4185 MHz at worst at 45 C and 1.8 V (``--samples 10 --at temp=27,45 --at
vdd=1.8 --at cload=1f``). Code 16 at tt_27C_1v80 moved from 2.4863 MHz to
2.4759 MHz, and codes 16 and 17 now lie about 1% either side of the tone.
The first change met the row, so no further attempt was made.

What stays open
---------------

With 1 fF the largest step at ss_0C_1v62 is 2.3822%, over the plan's 2.3%
budget. Code 0 at ss with the passives low still misses 2.425 MHz with 1 fF on
out (2.4338 MHz at 0 C and 1.62 V, 2.4475 MHz at 27 C and 1.8 V, 2.4435 MHz at
85 C and 1.98 V) although it holds with 0.2 pF (2.4038 MHz at worst), and
with the counted MIM overlap taken out the model reads code 0 at ff with 1 fF
at 2.4479 MHz at 45 C. The three stand in signoff/pending.

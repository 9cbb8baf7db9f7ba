Trim law
========

The five trim bits act on both sides of the resonance at once. Each bit steers
its binary group of unit sinks from vdd into the OTA tail, which raises Gm, and
opens the switches below its binary group of MIM units, which takes them out of
C. The centre frequency then follows

.. math::

   f_0(\mathrm{code}) = f_0(0)\,\sqrt{\frac{1 + k\,\mathrm{code}}{1 - m\,\mathrm{code}}}

with the values below. The block figures come from the schematics at
tt_27C_1v80 with ideal bias. The macro figures come from the codes bench on
the three extracted blocks.

========================== ======== ===============================================
Term                       Value    Basis
========================== ======== ===============================================
k                          0.0305   least-squares fit of Gm(code)/Gm(0), OTA bench
m                          0.0166   least-squares fit of C(code)/C(0), C-array bench
k in the macro             0.0285   fit of (f0(code)/f0(0))² to the law, codes bench
m in the macro             0.0150   fit of (f0(code)/f0(0))² to the law, codes bench
========================== ======== ===============================================

The fit in the macro holds the 32 measured centre frequencies within 0.15% at
tt_27C_1v80 and 27 C. Both terms are lower there than on the block benches.
The OTA's input, the extracted wiring on out (see Layout) and the
output load sit on the output node as fixed capacitance, and the losses make f0
follow Gm to a power a little under 0.5.

Sizing
------

============================ ================================================== ==========================
Part                         Size                                               Value at tt_27C_1v80
============================ ================================================== ==========================
DAC base                     29 unit sinks, W=2 L=8                             6.27 uA at code 0
DAC bits                     1, 2, 4, 8 and 16 unit sinks                       0.216 uA a unit
C array, fixed part          three 20.0 um MIM squares                          5.43 pF array at code 0
C array, switched units      31 MIM squares of 6.80 um, top plate on out        95.7 fF a code
C1                           four 25.08 um MIM squares                          5.10 pF
Rs                           four res_high_po_1p41, l=13.76, in parallel        860 Ω, lead 3.95° at 2.5 MHz
============================ ================================================== ==========================

The base sets k, because the tail current rises by 1/29 of its code-0 value per
code (0.0344 measured). The unit size against the fixed part and the fixed
capacitance on out sets m. C1 sets Q at a given C and Gm, and Rs keeps the
product Rs·C1, and with it the lead that cancels the lags of the OTA and the
buffer.

Gm against code
---------------

OTA and DAC at tt_27C_1v80, unit current 0.218 uA into the bias diode, inputs
and z at VDD/2 (``python3 -m kelf.bench benches/blocks/ota_gm.sp --corner
tt_27C_1v80``, schematic).

==== ========= ======= ================ ============== ====== ======= ===========
Code Tail (uA) Gm (uS) Gm(code)/Gm(0)   1 + k·code     gm/ID  Rz (kΩ) Gm·Rz
==== ========= ======= ================ ============== ====== ======= ===========
0    6.27      79.4    1.000            1.000          26.2   610     48.4
1    6.49      81.9    1.031            1.030          26.1   595     48.7
8    8.00      99.1    1.249            1.244          25.8   513     50.9
16   9.72      118.4   1.493            1.488          25.4   447     53.0
24   11.45     137.4   1.731            1.732          25.1   399     54.9
31   12.96     153.6   1.936            1.945          24.9   367     56.4
==== ========= ======= ================ ============== ====== ======= ===========

Gm follows the tail current to a power of about 0.91, because the input pair
sits in moderate inversion, and the straight line stays within 0.46% of the
measured Gm at every code. The pfet mirror's source resistors in res_high_po
lower Rz, so Gm·Rz runs from 48.4 at code 0 to 56.4 at code 31, against
about 57 at every code before them.

C against code
--------------

Total C on the output node at 2.5 MHz and tt_27C_1v80 (``python3 -m kelf.bench
benches/blocks/carray.sp --corner tt_27C_1v80``, schematic). The total holds
the array plus 0.35 pF for the output load and the wiring, which the testbench
adds as a fixed value.

==== ======== ============= ============
Code C (pF)   C(code)/C(0)  1 − m·code
==== ======== ============= ============
0    5.781    1.000         1.000
1    5.685    0.983         0.983
8    5.015    0.868         0.868
16   4.250    0.735         0.735
24   3.484    0.603         0.603
31   2.815    0.487         0.487
==== ======== ============= ============

The steps of C are equal within 0.01% on the block bench. In the extracted
core each switched unit's own bottom plate keeps about 3.8 fF of wiring
besides out when it floats, alike for every bit, so the largest step of C is
4% above the smallest (see the note on the C array's plate lines).

Centre frequency against code
-----------------------------

The codes bench runs the whole macro at all 32 codes and reads f0 and Q at the
gain peak of each AC run. Each corner runs at its own temperature and supply
with 0.2 pF on out; figures from the three extracted blocks (codes rows of
``signoff run signoff/kelf.toml`` in the CI run of Run times, commit f0e4d97).

=============================== ========== =========== ============ ======
Corner                          Code 0     Code 31     Largest step Span
=============================== ========== =========== ============ ======
tt_27C_1v80                     1.7884 MHz 3.3593 MHz  2.235%       1.878
ss_0C_1v62                      1.3964 MHz 2.6608 MHz  2.284%       1.906
ff_85C_1v98                     2.3573 MHz 4.3614 MHz  2.184%       1.850
=============================== ========== =========== ============ ======

The step is largest at the two ends of the code range and smallest near
code 16, since the current term flattens and the capacitance term steepens as
the code rises. The passive corners move the steps because the MIM moves while
the load and the OTA's input on the output node do not. DAC unit mismatch
moves single steps most at the binary carries (codes 7 to 8 and 15 to 16). The
largest step over the 10 mismatch samples of ``signoff run signoff/kelf.toml``
is 2.2820% (tt_27C_1v80, sample 4), and 2.3313% over the 10 samples at
ss_0C_1v62 (``signoff sim signoff/kelf.toml codes``, every codes row with its
samples). The plan asks every step to stay at most 2.3% at every corner and
over the mismatch samples, which this misses at ss_0C_1v62 over the samples
and with out lightly loaded (see below and signoff/pending).

With 1 fF on out in place of 0.2 pF, C at code 31 is smaller, so the steps at
the top codes grow: code_step_light_load reads 2.3822% at ss_0C_1v62, 2.3268%
at tt_27C_1v80 and 2.2758% at ff_85C_1v98 (same run).

Code 16 gives 2.4759 MHz and code 17 2.5246 MHz at tt_27C_1v80 on the three
extractions (codes bench of the same run), about 1% either side
of 2.5 MHz, because code 0 was lowered for out lightly loaded with code 31
held (see the note on code 0 with out lightly loaded). A typical die lies
near the tie of the two codes: the trim bench, whose words are quantised to
0.1°, keeps code 16, and the operate bench, whose Python search reads the
phase itself, keeps code 17.

After the production trim, ``signoff run signoff/kelf.toml`` (trim bench,
extracted blocks, same run) kept:

============== ===== ========== ======
Corner         Code  f0         Q
============== ===== ========== ======
tt_27C_1v80    16    2.4759 MHz 1.613
ss_0C_1v62     28    2.5054 MHz 1.464
ff_85C_1v98    3     2.5193 MHz 1.638
============== ===== ========== ======

Over its 10 mismatch samples at tt_27C_1v80 the trim kept codes 16 and 17,
with f0 from 2.4782 to 2.5239 MHz and Q from 1.5809 to 1.6213.

Brackets over temperature
-------------------------

Code 0 must stay at or below 2.40 MHz and code 31 at or above 2.60 MHz (the
design budgets, 1% inside the specification's 2.425 and 2.575 MHz) at 0 C and
85 C of every corner, with the corner's own supply. The rows
code0_bracket_temps and code31_bracket_temps hold the limits at both
temperatures with 0.2 pF on out. The margin is the distance from the budget,
and that from the limit in parentheses. Extracted blocks, the rows
code0_bracket_temps and code31_bracket_temps in the same run:

=========== ====== ====== =========== =========== ===========================
Corner      Temp   Supply Code 0      Code 31     Margin of the nearer bracket
=========== ====== ====== =========== =========== ===========================
tt          0 C    1.80 V 1.7791 MHz  3.3374 MHz  25.87% (26.64%), code 0
tt          85 C   1.80 V 1.7847 MHz  3.3570 MHz  25.64% (26.40%), code 0
ss          0 C    1.62 V 1.3964 MHz  2.6608 MHz  2.34% (3.33%), code 31
ss          85 C   1.62 V 1.4007 MHz  2.6758 MHz  2.92% (3.92%), code 31
ff          0 C    1.98 V 2.3489 MHz  4.3321 MHz  2.13% (3.14%), code 0
ff          85 C   1.98 V 2.3573 MHz  4.3614 MHz  1.78% (2.79%), code 0
=========== ====== ====== =========== =========== ===========================

Every bracket meets its budget and keeps at least 2.79% to the
specification's limit. The thinnest are code 0 at ff_85C_1v98, 1.78% beyond
the budget at 85 C, and code 31 at ss_0C_1v62, 2.34% beyond it at 0 C; their
spread under mismatch is in Results of the extracted macro.

out may carry any load up to 0.2 pF, and a lighter load raises code 0 by up
to about 1.8%. The row code0_bracket_light_load runs the codes bench with
1 fF on out at ff with the passives low at 27 C, 45 C and 85 C and at 1.8 V
and 1.98 V, since code 0 is highest between 27 C and 60 C. In the same run
code 0 reads 2.4000 to 2.4093 MHz (45 C, 1.8 V), 0.65% inside the
specification's 2.425 MHz and 0.39% over the 2.40 MHz budget, which stays
open in signoff/pending. Untrimmed f0 at tt_27C_1v80 and 1.8 V barely moves with
temperature: from 0 C to 85 C code 0 rises by +0.004 %/K and code 31 by
+0.007 %/K (taken against the 27 C value). The
high_po resistors of the resonator rise by about +0.05 %/K in the kit's model,
and Gm·Rb rises by +0.114 %/K (see the note on the bias temperature slope), so
the two nearly cancel in f0.

Crossings
---------

``make crossings`` runs the codes, startup, buffer_loop and reference_loop
benches at each crossing of the specification's ranges. Their figures on the
extracted blocks are in Results of the extracted macro. With 0.2 pF on out
every crossing meets the bracket and step limits. With 1 fF on out code 0
misses 2.425 MHz with slow transistors and low passives, which stays open in
signoff/pending.

Target phase
------------

The search keeps a bit when the output phase at the 40 mVpp tone is at most
the target phase. The target is the phase that a die whose small-signal gain
peak sits exactly on the tone shows at that amplitude. At 40 mVpp the OTA pair
compresses, which lowers the phase by about 1.3 degrees against a 4 mVpp tone,
so the target is taken from transients and not from the AC phase.
``python3 -m kelf.trim target --core build/extracted/kelf_core.spice`` at
tt_27C_1v80 (the three extracted blocks) measures codes 14 to 20, fits the
phase against ln(f0/2.5 MHz) and gives −2.775 degrees (slope 183 degrees,
largest residual 0.05 degrees). The procedure uses −2.77 degrees. Before the
DAC base went to 29 units the same run gave −2.801 degrees, with the bias and
the reference as schematics and the C array's larger fixed part −2.983
degrees, before the buffers, the OTA's mirror and R1 changed −3.123 degrees,
and the schematic core −3.20 degrees.

Source
------

The figures come from these commands, run from the project root::

   python3 -m kelf.bench benches/blocks/ota_gm.sp --corner CORNER
   python3 -m kelf.bench benches/blocks/carray.sp --corner CORNER
   make extract
   signoff sim signoff/kelf.toml codes
   make plots
   signoff run signoff/kelf.toml
   make crossings
   python3 -m kelf.trim target --core build/extracted/kelf_core.spice

The block testbenches print every code, the fits (k_dc, m_fit) and the largest
deviation from the straight line (law_error_pct). The codes bench prints f0 and
Q at every code. The fit of the law in the macro is a least-squares fit of the
printed f0 values at tt_27C_1v80 and 27 C.

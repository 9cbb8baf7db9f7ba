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
k                          0.0295   least-squares fit of Gm(code)/Gm(0), OTA bench
m                          0.0164   least-squares fit of C(code)/C(0), C-array bench
k in the macro             0.0277   fit of (f0(code)/f0(0))² to the law, codes bench
m in the macro             0.0149   fit of (f0(code)/f0(0))² to the law, codes bench
========================== ======== ===============================================

The fit in the macro holds the 32 measured centre frequencies within 0.13% at
tt_27C_1v80 and 27 C. Both terms are lower there than on the block benches.
The OTA's input, the extracted wiring on out (see Layout) and the
output load sit on the output node as fixed capacitance, and the losses make f0
follow Gm to a power a little under 0.5.

Sizing
------

============================ ================================================== ==========================
Part                         Size                                               Value at tt_27C_1v80
============================ ================================================== ==========================
DAC base                     30 unit sinks, W=2 L=8                             6.49 uA at code 0
DAC bits                     1, 2, 4, 8 and 16 unit sinks                       0.216 uA a unit
C array, fixed part          three 20.2 um MIM squares                          5.48 pF array at code 0
C array, switched units      31 MIM squares of 6.80 um, top plate on out        95.7 fF a code
C1                           four 25.08 um MIM squares                          5.11 pF
Rs                           four res_high_po_1p41, l=13.76, in parallel        860 Ω, lead 3.95° at 2.5 MHz
============================ ================================================== ==========================

The base sets k, because the tail current rises by 1/30 of its code-0 value per
code (0.0333 measured). The unit size against the fixed part and the fixed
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
0    6.49      81.9    1.000            1.000          26.1   595     48.7
1    6.70      84.3    1.030            1.030          26.1   582     49.0
8    8.21      101.6   1.241            1.236          25.7   504     51.1
16   9.94      120.8   1.476            1.472          25.4   441     53.2
24   11.66     139.7   1.707            1.708          25.1   394     55.1
31   13.17     155.9   1.905            1.914          24.8   363     56.6
==== ========= ======= ================ ============== ====== ======= ===========

Gm follows the tail current to a power of about 0.91, because the input pair
sits in moderate inversion, and the straight line stays within 0.45% of the
measured Gm at every code. The pfet mirror's source resistors in res_high_po
lower Rz, so Gm·Rz runs from 48.7 at code 0 to 56.6 at code 31, against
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
0    5.829    1.000         1.000
1    5.734    0.984         0.984
8    5.064    0.869         0.869
16   4.299    0.737         0.737
24   3.533    0.606         0.606
31   2.863    0.491         0.491
==== ======== ============= ============

The steps of C are equal within 0.01% on the block bench. In the extracted
core each switched unit's own bottom plate keeps about 3.8 fF of wiring
besides out when it floats, alike for every bit, so the largest step of C is
4% above the smallest (see the note on the C array's plate lines).

Centre frequency against code
-----------------------------

The codes bench runs the whole macro at all 32 codes and reads f0 and Q at the
gain peak of each AC run. Each corner runs at its own temperature and supply;
figures from the three extracted blocks (codes rows of ``signoff run
signoff/kelf.toml`` in the CI run of Run times, commit 28ac919).

=============================== ========== =========== ============ ======
Corner                          Code 0     Code 31     Largest step Span
=============================== ========== =========== ============ ======
tt_27C_1v80                     1.8076 MHz 3.3574 MHz  2.185%       1.857
ss_0C_1v62                      1.4115 MHz 2.6589 MHz  2.247%       1.884
ff_85C_1v98                     2.3821 MHz 4.3596 MHz  2.129%       1.830
=============================== ========== =========== ============ ======

The step is largest at the two ends of the code range and smallest near
code 16, since the current term flattens and the capacitance term steepens as
the code rises. The passive corners move the steps because the MIM moves while
the load and the OTA's input on the output node do not. DAC unit mismatch
moves single steps most at the binary carries (codes 7 to 8 and 15 to 16). The
largest step over the 10 mismatch samples of ``signoff run signoff/kelf.toml``
is 2.2348% (tt_27C_1v80, sample 9), and 2.2838% over the 10 samples at
ss_0C_1v62 (``signoff sim signoff/kelf.toml codes --corner ss_0C_1v62 --samples
10``). These set the span, since every step must stay at most 2.3% at every
corner and over the mismatch samples.

Code 16 gives 2.4863 MHz at tt_27C_1v80 on the three extractions (codes
bench of the same run), 0.55% below 2.5 MHz, so that the worst samples of the
two bracket rows under mismatch keep nearly equal margins (see the note on the
brackets under mismatch with the drawn blocks).

After the production trim, ``signoff run signoff/kelf.toml`` (trim bench,
extracted blocks, same run) kept:

============== ===== ========== ======
Corner         Code  f0         Q
============== ===== ========== ======
tt_27C_1v80    16    2.4863 MHz 1.639
ss_0C_1v62     28    2.5063 MHz 1.486
ff_85C_1v98    2     2.4903 MHz 1.659
============== ===== ========== ======

Over its 10 mismatch samples at tt_27C_1v80 the trim kept codes 16 and 17,
with f0 from 2.4775 to 2.5224 MHz and Q from 1.5952 to 1.6492.

Brackets over temperature
-------------------------

Code 0 must stay at or below 2.40 MHz and code 31 at or above 2.60 MHz (the
design budgets, 1% inside the specification's 2.425 and 2.575 MHz) at 0 C and
85 C of every corner, with the corner's own supply. The rows
code0_bracket_temps and code31_bracket_temps hold the limits at both
temperatures. The margin is the distance from the budget, and that from the
limit in parentheses. Extracted blocks, the rows code0_bracket_temps and
code31_bracket_temps in the same run:

=========== ====== ====== =========== =========== ===========================
Corner      Temp   Supply Code 0      Code 31     Margin of the nearer bracket
=========== ====== ====== =========== =========== ===========================
tt          0 C    1.80 V 1.7980 MHz  3.3354 MHz  25.08% (25.86%), code 0
tt          85 C   1.80 V 1.8040 MHz  3.3552 MHz  24.83% (25.61%), code 0
ss          0 C    1.62 V 1.4115 MHz  2.6589 MHz  2.27% (3.26%), code 31
ss          85 C   1.62 V 1.4161 MHz  2.6740 MHz  2.85% (3.85%), code 31
ff          0 C    1.98 V 2.3732 MHz  4.3300 MHz  1.11% (2.13%), code 0
ff          85 C   1.98 V 2.3821 MHz  4.3596 MHz  0.74% (1.77%), code 0
=========== ====== ====== =========== =========== ===========================

Every bracket meets its budget and keeps at least 1.77% to the
specification's limit. The thinnest are code 0 at ff_85C_1v98, 0.74% beyond
the budget at 85 C, and code 31 at ss_0C_1v62, 2.27% beyond it at 0 C; their
spread under mismatch is in Results of the extracted macro. Untrimmed f0 at tt_27C_1v80 and 1.8 V barely moves with
temperature: from 0 C to 85 C code 0 rises by +0.004 %/K and code 31 by
+0.007 %/K (taken against the 27 C value). The
high_po resistors of the resonator rise by about +0.05 %/K in the kit's model,
and Gm·Rb rises by +0.114 %/K (see the note on the bias temperature slope), so
the two nearly cancel in f0.

Crossings
---------

``make crossings`` runs the codes, startup, buffer_loop and reference_loop
benches at each crossing of the specification's ranges. Their figures on the
extracted blocks are in Results of the extracted macro. Every crossing meets the
bracket and step limits.

Target phase
------------

The search keeps a bit when the output phase at the 40 mVpp tone is at most
the target phase. The target is the phase that a die whose small-signal gain
peak sits exactly on the tone shows at that amplitude. At 40 mVpp the OTA pair
compresses, which lowers the phase by about 1.3 degrees against a 4 mVpp tone,
so the target is taken from transients and not from the AC phase.
``python3 -m kelf.trim target --core build/extracted/kelf_core.spice`` at
tt_27C_1v80 (the three extracted blocks) measures codes 14 to 20, fits the
phase against ln(f0/2.5 MHz) and gives −2.801 degrees (slope 186 degrees,
largest residual 0.06 degrees). The procedure uses −2.80 degrees. With the
bias and the reference as schematics and the C array's larger fixed part, the
same run gave −2.983 degrees, before the buffers, the OTA's mirror and R1
changed −3.123 degrees, and the schematic core −3.20 degrees.

Source
------

The figures come from these commands, run from the project root::

   python3 -m kelf.bench benches/blocks/ota_gm.sp --corner CORNER
   python3 -m kelf.bench benches/blocks/carray.sp --corner CORNER
   make extract
   signoff sim signoff/kelf.toml codes --corner tt_27C_1v80,ss_0C_1v62,ff_85C_1v98 --at temp=0,85
   make plots
   signoff run signoff/kelf.toml
   make crossings
   python3 -m kelf.trim target --core build/extracted/kelf_core.spice

The block testbenches print every code, the fits (k_dc, m_fit) and the largest
deviation from the straight line (law_error_pct). The codes bench prints f0 and
Q at every code. The fit of the law in the macro is a least-squares fit of the
printed f0 values at tt_27C_1v80 and 27 C.

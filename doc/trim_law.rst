Trim law
========

The five trim bits act on both sides of the resonance at once. Each bit steers
its binary group of unit sinks from vdd into the OTA tail, which raises Gm, and
opens the switches below its binary group of MIM units, which takes them out of
C. The centre frequency then follows

.. math::

   f_0(\mathrm{code}) = f_0(0)\,\sqrt{\frac{1 + k\,\mathrm{code}}{1 - m\,\mathrm{code}}}

with the values below, measured on the block testbenches (schematic, with
junction areas and estimated wire loads).

===== ======== ====================================================
Term  Value    Basis
===== ======== ====================================================
k     0.0275   least-squares fit of Gm(code)/Gm(0), 32 codes
m     0.0151   least-squares fit of C(code)/C(0) on the C-array bench
===== ======== ====================================================

The tail current itself rises by 0.0302 of its code-0 value per code, which is
the 1/33 of the unit count. Gm rises by less (k = 0.0275) because the input pair
sits in moderate inversion at gm/ID 24.8 to 26.0 and Gm follows the tail
current to a power of about 0.93. The straight line with k = 0.0275 stays within
0.31% of the measured Gm at every code, whereas k = 0.03 would be 4.4% off at
code 31.

Gm against code
---------------

OTA and DAC at tt_27C_1v80, unit current 0.218 uA, inputs and z at VDD/2.

==== ========= ======= ================ ============== ====== ======= ===========
Code Tail (uA) Gm (uS) Gm(code)/Gm(0)   1 + k·code     gm/ID  Rz (kΩ) Gm·Rz
==== ========= ======= ================ ============== ====== ======= ===========
0    7.13      91.5    1.000            1.000          26.0   621     56.9
1    7.35      94.1    1.028            1.028          25.9   604     56.9
8    8.86      111.9   1.223            1.220          25.6   509     56.9
16   10.59     132.0   1.443            1.440          25.3   432     57.1
24   12.31     151.8   1.659            1.660          25.0   377     57.2
31   13.82     168.9   1.846            1.853          24.8   340     57.4
==== ========= ======= ================ ============== ====== ======= ===========

C against code
--------------

Total C on the output node at 2.5 MHz and tt_27C_1v80. The total holds the
array (5.81 pF at code 0) plus 0.35 pF for the 0.2 pF output load and the core
wiring, which the testbench adds as a fixed value.

==== ======== ============= ============
Code C (pF)   C(code)/C(0)  1 − m·code
==== ======== ============= ============
0    6.156    1.000         1.000
1    6.063    0.985         0.985
8    5.412    0.879         0.879
16   4.668    0.758         0.758
24   3.925    0.638         0.638
31   3.275    0.532         0.532
==== ======== ============= ============

One code removes 92.9 fF on average, and the largest step of C is 1.021 times
the smallest. In the macro the OTA's input (about 0.3 pF) also sits on the
output node, so m falls to about 0.0144 there.

Centre frequency against code
-----------------------------

The codes bench runs the whole macro (schematic) at all 32 codes and reads f0
at the gain peak of each AC run.

============== ============= ============== ============== ======
Corner         f0, code 0    f0, code 31    Largest step   Span
============== ============= ============== ============== ======
tt_27C_1v80    1.826 MHz     3.311 MHz      2.08%          1.813
ss_0C_1v62     1.424 MHz     2.605 MHz      2.10%          1.830
ff_85C_1v98    2.388 MHz     4.291 MHz      2.06%          1.797
============== ============= ============== ============== ======

Target phase
------------

The search keeps a bit when the output phase at the 40 mVpp tone is at most
the target phase. The target is the phase that a die whose small-signal gain
peak sits exactly on the tone shows at that amplitude. At 40 mVpp the OTA pair
compresses, which lowers the phase by about 1.3 degrees against a 4 mVpp tone,
so the target is taken from transients and not from the AC phase.
``python3 -m kelf.trim target --corner tt_27C_1v80`` measures codes 14 to 20,
fits the phase against ln(f0/2.5 MHz) (slope 177.5 degrees, largest residual
0.05 degrees) and gives -3.20 degrees (schematic). The model is to replace this
run once it exists.

Corners
-------

The block benches were first run with 89.6 fF units (m = 0.0135). That array
gave a span of only 1.738 in the whole macro at tt_27C_1v80, too little for
code 31 to reach 2.575 MHz at ss_0C_1v62 (2.514 MHz), so the units were
enlarged to the values above. The same block benches at the other two signoff
corners, with the first units and the unit current held at 0.218 uA by the
testbench, gave:

============== ======= ======= ================= ==========
Corner         k       m       f0 steps (%)      Span
============== ======= ======= ================= ==========
tt_27C_1v80    0.0275  0.0135  1.81 to 2.09      1.783
ss_0C_1v62     0.0272  0.0138  1.83 to 2.09      1.791
ff_85C_1v98    0.0279  0.0133  1.79 to 2.09      1.777
============== ======= ======= ================= ==========

The shift of m at the corners comes from the fixed 0.35 pF of the testbench,
which does not follow the MIM corner.

Source
------

The figures come from these commands, run from the project root::

   python3 -m kelf.bench benches/blocks/ota_gm.sp --corner tt_27C_1v80
   python3 -m kelf.bench benches/blocks/carray.sp --corner tt_27C_1v80
   make codes CORNER=tt_27C_1v80

The testbenches print every code, the fits (k_dc, m_fit) and the largest
deviation from the straight line (law_error_pct).

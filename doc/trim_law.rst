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
m     0.0135   least-squares fit of C(code)/C(0), 32 codes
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
array (6.28 pF at code 0) plus 0.35 pF for the 0.2 pF output load and the core
wiring, which the testbench adds as a fixed value.

==== ======== ============= ============
Code C (pF)   C(code)/C(0)  1 − m·code
==== ======== ============= ============
0    6.629    1.000         1.000
1    6.540    0.987         0.987
8    5.912    0.892         0.892
16   5.194    0.784         0.784
24   4.477    0.675         0.676
31   3.851    0.581         0.582
==== ======== ============= ============

One code removes 89.6 fF on average. The largest step of C is 1.022 times the
smallest. The series resistance of the switches costs at most 0.10% of R1's
conductance at code 0.

Steps of f0
-----------

With k = 0.0275 and m = 0.0135, the law spans 1.785 from code 0 to code 31. Its
largest step is 2.06% (code 0 to 1) and its smallest 1.83% (code 18 to 19).
Taken directly from the measured Gm and C of each code, the steps lie between
1.81% and 2.09% and the span is 1.783.

Corners
-------

The same testbenches at the other two signoff corners, with the unit current
held at 0.218 uA by the testbench, give:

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

The testbenches print every code, the fits (k_dc, m_fit) and the largest
deviation from the straight line (law_error_pct).

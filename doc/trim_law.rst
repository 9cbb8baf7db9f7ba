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
the extracted core, with kelf_bias and kelf_ref as schematics.

========================== ======== ===============================================
Term                       Value    Basis
========================== ======== ===============================================
k                          0.0302   least-squares fit of Gm(code)/Gm(0), OTA bench
m                          0.0158   least-squares fit of C(code)/C(0), C-array bench
k in the macro             0.0280   fit of (f0(code)/f0(0))² to the law, codes bench
m in the macro             0.0148   fit of (f0(code)/f0(0))² to the law, codes bench
========================== ======== ===============================================

The fit in the macro holds the 32 measured centre frequencies within 0.13% at
tt_27C_1v80 and 27 C. Both terms are lower there than on the block benches.
The OTA's input, the extracted wiring on out (see Layout of the core) and the
output load sit on the output node as fixed capacitance, and the losses make f0
follow Gm to a power a little under 0.5.

Sizing
------

============================ ================================================== ==========================
Part                         Size                                               Value at tt_27C_1v80
============================ ================================================== ==========================
DAC base                     30 unit sinks, W=2 L=8                             6.49 uA at code 0
DAC bits                     1, 2, 4, 8 and 16 unit sinks                       0.216 uA a unit
C array, fixed part          three 21.11 um MIM squares                         5.71 pF array at code 0
C array, switched units      31 MIM squares of 6.80 um, top plate on out        95.7 fF a code
C1                           four 25.08 um MIM squares                          5.11 pF
Rs                           four res_high_po_1p41, l=13.76, in parallel        860 Ω, lead 3.96° at 2.5 MHz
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
0    6.49      83.7    1.000            1.000          26.1   679     56.8
1    6.70      86.3    1.031            1.030          26.1   658     56.8
8    8.21      104.3   1.246            1.242          25.7   546     56.9
16   9.94      124.5   1.487            1.483          25.4   458     57.0
24   11.66     144.4   1.724            1.725          25.1   396     57.2
31   13.17     161.6   1.929            1.936          24.9   355     57.3
==== ========= ======= ================ ============== ====== ======= ===========

Gm follows the tail current to a power of about 0.93, because the input pair
sits in moderate inversion, and the straight line stays within 0.35% of the
measured Gm at every code.

C against code
--------------

Total C on the output node at 2.5 MHz and tt_27C_1v80 (``python3 -m kelf.bench
benches/blocks/carray.sp --corner tt_27C_1v80``, schematic). The total holds
the array plus 0.35 pF for the output load and the wiring, which the testbench
adds as a fixed value.

==== ======== ============= ============
Code C (pF)   C(code)/C(0)  1 − m·code
==== ======== ============= ============
0    6.057    1.000         1.000
1    5.961    0.984         0.984
8    5.291    0.874         0.874
16   4.526    0.747         0.747
24   3.760    0.621         0.621
31   3.090    0.510         0.510
==== ======== ============= ============

The steps of C are equal within 0.01% on the block bench. In the extracted
core the floating bottom plates of the off bits couple to each other, which
moves single steps of f0 by about ±0.05% (see the note on the C array's plate
lines).

Centre frequency against code
-----------------------------

The codes bench runs the whole macro at all 32 codes and reads f0 and Q at the
gain peak of each AC run.

=============================== ========== =========== =========== ============ ======
Corner                          Code 0     Code 16     Code 31     Largest step Span
=============================== ========== =========== =========== ============ ======
tt_27C_1v80                     1.784 MHz  2.474 MHz   3.369 MHz   2.227%       1.889
ss_0C_1v62                      1.391 MHz  1.936 MHz   2.651 MHz   2.283%       1.906
ff_85C_1v98                     2.333 MHz  3.226 MHz   4.367 MHz   2.199%       1.872
tt_27C_1v80, 10 mismatch runs   1.750 to               3.296 to    2.217% to
                                1.805 MHz              3.416 MHz   2.280%
=============================== ========== =========== =========== ============ ======

The step is largest at the two ends of the code range and smallest near
code 16 (1.99% at tt), since the current term flattens and the capacitance term
steepens as the code rises. The passive corners move the steps because the MIM
moves while the load and the OTA's input on the output node do not. With res
and cap high the step from code 30 to 31 grows by 0.06% to 0.07% against tt.
DAC unit mismatch moves single steps by up to 0.14% at the binary carries
(codes 7 to 8 and 15 to 16), where the steps are small, and by up to 0.07% at
the low codes, where they are large. These two effects set the span, since
every step must stay at most 2.3% at the three corners and over the mismatch
runs.

Code 16 sits 1% below 2.5 MHz at tt, so that the two worst temperature
crossings below keep equal margins. It is re-centred on the extracted core.

After the production trim (``make trim``), the kept codes are:

============== ===== ========== ======
Corner         Code  f0         Q
============== ===== ========== ======
tt_27C_1v80    17    2.5236 MHz 1.632
ss_0C_1v62     28    2.5057 MHz 1.491
ff_85C_1v98    3     2.5102 MHz 1.672
============== ===== ========== ======

Over 10 mismatch runs at tt_27C_1v80 the trim kept codes 16 to 18, with f0 from
2.482 to 2.522 MHz and Q from 1.600 to 1.661.

Brackets over temperature
-------------------------

Code 0 must stay at or below 2.40 MHz and code 31 at or above 2.60 MHz (the
design budgets, 1% inside the specification's 2.425 and 2.575 MHz) at 0 C and
85 C of every corner, with the corner's own supply. The rows
code0_bracket_temps and code31_bracket_temps hold the limits at both
temperatures. The margin is the distance from the budget, and that from the
limit in parentheses.

=========== ====== ====== =========== =========== ===========================
Corner      Temp   Supply Code 0      Code 31     Margin of the nearer bracket
=========== ====== ====== =========== =========== ===========================
tt          0 C    1.80 V 1.7941 MHz  3.3802 MHz  25.3% (26.0%), code 0
tt          85 C   1.80 V 1.7465 MHz  3.3106 MHz  27.2% (28.0%), code 0
ss          0 C    1.62 V 1.3906 MHz  2.6511 MHz  2.0% (3.0%), code 31
ss          85 C   1.62 V 1.3561 MHz  2.6009 MHz  0.03% (1.00%), code 31
ff          0 C    1.98 V 2.3992 MHz  4.4639 MHz  0.03% (1.06%), code 0
ff          85 C   1.98 V 2.3328 MHz  4.3669 MHz  2.8% (3.8%), code 0
=========== ====== ====== =========== =========== ===========================

The two temperature crossings (ss at 85 C and ff at 0 C) meet their budgets
with almost nothing to spare. They gain about 1% each when the supply term of
f0 is cut, since ss runs at the low supply and ff at the high one, and more
when the temperature slope of untrimmed f0 is cut.

Untrimmed f0 over temperature at tt_27C_1v80 and 1.8 V:

==== ========== ========== ========== ==================
Code 0 C        27 C       85 C       Slope, 0 to 85 C
==== ========== ========== ========== ==================
0    1.7941 MHz 1.7838 MHz 1.7465 MHz −0.031 %/K
31   3.3802 MHz 3.3692 MHz 3.3106 MHz −0.024 %/K
==== ========== ========== ========== ==================

The slope is taken against the 27 C value. It is steeper above 27 C
(−0.036 %/K at code 0) than below (−0.021 %/K). The span widens slightly as
the die warms (1.884 at 0 C, 1.896 at 85 C).

Crossings
---------

``make crossings`` runs the codes, startup, buffer_loop and reference_loop
benches once at each crossing of the specification's ranges, each in its own
folder under build/crossings/. The startup, buffer_loop and reference_loop
decks do not exist yet, so the target stops on them. The codes part alone was
run with ``make crossings CROSSING_BENCHES=codes``:

============================== ========== ========== ============ ========= ===========================
Crossing                       Code 0     Code 31    Largest step Q at 2.5  Margin of the nearer bracket
============================== ========== ========== ============ ========= ===========================
ss_85C_1v62                    1.3561 MHz 2.6009 MHz 2.299%       1.469     0.03% (1.00%), code 31
ff_0C_1v98                     2.3992 MHz 4.4639 MHz 2.170%       1.680     0.03% (1.06%), code 0
ff_85C_1v62                    2.2791 MHz 4.2719 MHz 2.202%       1.662     5.0% (6.0%), code 0
ss_0C_1v62_passives_low        2.3681 MHz 4.4116 MHz 2.174%       1.644     1.3% (2.4%), code 0
ff_85C_1v98_passives_high      1.3694 MHz 2.6256 MHz 2.299%       1.496     1.0% (2.0%), code 31
============================== ========== ========== ============ ========= ===========================

Q at 2.5 is the Q of the code whose f0 lies nearest 2.5 MHz. Every crossing
meets the bracket and step limits.

Target phase
------------

The search keeps a bit when the output phase at the 40 mVpp tone is at most
the target phase. The target is the phase that a die whose small-signal gain
peak sits exactly on the tone shows at that amplitude. At 40 mVpp the OTA pair
compresses, which lowers the phase by about 1.3 degrees against a 4 mVpp tone,
so the target is taken from transients and not from the AC phase.
``python3 -m kelf.trim target --corner tt_27C_1v80`` measures codes 14 to 20,
fits the phase against ln(f0/2.5 MHz) and gives −3.32 degrees (slope 184.1
degrees, largest residual 0.06 degrees). The procedure uses −3.20 degrees,
taken before the span was widened. The difference moves a trim by about 0.06%
of f0, and the target is re-measured on the extracted core.

Source
------

The figures come from these commands, run from the project root::

   python3 -m kelf.bench benches/blocks/ota_gm.sp --corner CORNER
   python3 -m kelf.bench benches/blocks/carray.sp --corner CORNER
   signoff sim signoff/kelf.toml codes -j 2 --samples 0
   signoff sim signoff/kelf.toml codes --corner tt_27C_1v80 --samples 10 -j 2
   signoff sim signoff/kelf.toml trim --corner tt_27C_1v80 --samples 10 -j 2
   make trim CORNER=CORNER
   make crossings CROSSING_BENCHES=codes
   python3 -m kelf.trim target --corner tt_27C_1v80

The block testbenches print every code, the fits (k_dc, m_fit) and the largest
deviation from the straight line (law_error_pct). The codes bench prints f0 and
Q at every code. The fit of the law in the macro is a least-squares fit of the
printed f0 values at tt_27C_1v80.

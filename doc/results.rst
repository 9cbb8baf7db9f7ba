Results of the extracted macro
==============================

Every figure here comes from the whole macro with kelf_core extracted from its
layout (``make extract``) and kelf_bias and kelf_ref as schematics. The rows of
sign-off, at tt_27C_1v80, ss_0C_1v62 and ff_85C_1v98 and over the mismatch
samples, are in the README. This document holds the runs made outside CI.

Crossings
---------

``make crossings`` runs the codes, startup, buffer_loop and reference_loop
benches once at each crossing of the specification's ranges, each in its own
folder under build/crossings/. The margin is the distance of the nearer
bracket from the design budget (2.40 MHz for code 0, 2.60 MHz for code 31),
with the distance from the specification's limit (2.425 and 2.575 MHz) in
parentheses. Q at 2.5 is the Q of the code whose f0 lies nearest 2.5 MHz.
Start-up is the settle_us of the startup bench (the worse of the 1 µs and
100 µs ramps), and the margins are the pm_deg of the two loop benches.

============================== ========== ========== ============ ========= ===========================
Crossing                       Code 0     Code 31    Largest step Q at 2.5  Margin of the nearer bracket
============================== ========== ========== ============ ========= ===========================
ss_85C_1v62                    1.4080 MHz 2.6595 MHz 2.243%       1.501     2.29% (3.28%), code 31
ff_0C_1v98                     2.3527 MHz 4.3051 MHz 2.137%       1.606     1.97% (2.98%), code 0
ff_85C_1v62                    2.3720 MHz 4.3681 MHz 2.168%       1.652     1.17% (2.19%), code 0
ss_0C_1v62_passives_low        2.3903 MHz 4.3770 MHz 2.139%       1.595     0.40% (1.43%), code 0
ff_85C_1v98_passives_high      1.3902 MHz 2.6258 MHz 2.246%       1.491     0.99% (1.97%), code 31
============================== ========== ========== ============ ========= ===========================

============================== ========== ================ ===================
Crossing                       Start-up   Buffer margin    Reference margin
============================== ========== ================ ===================
ss_85C_1v62                    9.49 µs    76.1°            82.4°
ff_0C_1v98                     5.62 µs    63.1°            80.2°
ff_85C_1v62                    5.67 µs    62.5°            80.8°
ss_0C_1v62_passives_low        5.23 µs    63.7°            80.6°
ff_85C_1v98_passives_high      10.18 µs   75.9°            82.2°
============================== ========== ================ ===================

Every crossing meets the bracket, step, start-up and margin limits. The two
passive crossings keep the least, and code 0 at ss_0C_1v62 with passives low
keeps 0.40% to the budget.

Capture
-------

``make capture CORNER=CORNER`` trims to eight tones spread over one code step
on each side of 2.5 MHz (2.4438 to 2.5575 MHz) and reads where each lands.
The worst f0/tone − 1 is −0.92% at tt_27C_1v80 (tone 2.5409 MHz, code 17),
+1.13% at ss_0C_1v62 (tone 2.5081 MHz, code 29) and −0.85% at ff_85C_1v98
(tone 2.4438 MHz, code 1), each within the 1.5% of the trim.

Offset with the input moved
---------------------------

``make offset SHIFT=-0.05``, ``make offset`` and ``make offset SHIFT=0.05`` at
tt_27C_1v80:

============== =============
Input          Output offset
============== =============
VDD/2 − 50 mV  +0.26 mV
VDD/2          −0.62 mV
VDD/2 + 50 mV  −1.48 mV
============== =============

The output offset moves by about 1.7% of the input's move, against a limit of
±15 mV.

Supply term
-----------

``make supply-trace`` (tt_27C_1v80, code 16) gives −0.082% of f0 between
1.62 V and 1.98 V with every rail moved, made of −1.563% from kelf_bias,
+0.408% from kelf_ref and +1.107% from kelf_core, and a slope of +0.0132 %/K
from 0 C to 85 C. ``make supply-split`` (schematic core) puts +1.084% of the
core's share on the OTA, +0.019% on the DDA, +0.003% on the C array and
+0.002% on the DAC. Over the operate bench's corners and temperatures the
trimmed f0 moves at most 0.17% between the supply's ends (see the note on the
supply term of f0).

Results of the extracted macro
==============================

Every figure here comes from the whole macro with kelf_core extracted from its
layout (``make extract``) and kelf_bias and kelf_ref as schematics, unless it
says it comes from the model. The rows of sign-off, at tt_27C_1v80, ss_0C_1v62
and ff_85C_1v98 and over the mismatch samples, are in the README. This
document holds the runs made outside CI and the spread of the two bracket rows
under mismatch.

Crossings
---------

``make crossings`` runs the codes, startup, buffer_loop and reference_loop
benches once at each crossing of the specification's ranges, each in its own
folder under build/crossings/. The margin is the distance of the nearer
bracket from the design budget (2.40 MHz for code 0, 2.60 MHz for code 31),
with the distance from the specification's limit (2.425 and 2.575 MHz) in
parentheses, negative where the budget is missed. Q at 2.5 is the Q of the
code whose f0 lies nearest 2.5 MHz.

============================== ========== ========== ============ ========= ===========================
Crossing                       Code 0     Code 31    Largest step Q at 2.5  Margin of the nearer bracket
============================== ========== ========== ============ ========= ===========================
ss_85C_1v62                    1.4166 MHz 2.6335 MHz 2.214%       1.596     1.29% (2.27%), code 31
ff_0C_1v98                     2.3820 MHz 4.2800 MHz 2.099%       1.684     0.75% (1.77%), code 0
ff_85C_1v62                    2.3878 MHz 4.3020 MHz 2.125%       1.759     0.51% (1.53%), code 0
ss_0C_1v62_passives_low        2.4230 MHz 4.3591 MHz 2.121%       1.667     −0.96% (0.08%), code 0
ff_85C_1v98_passives_high      1.3966 MHz 2.5929 MHz 2.200%       1.592     −0.27% (0.70%), code 31
============================== ========== ========== ============ ========= ===========================

Start-up is the settle_us of the startup bench (the worse of the 1 µs and
100 µs ramps). The buffer's margin is pm_deg of buffer_loop, its worst falling
crossing over codes 0, 16 and 31. The rising crossing near f0 is the
resonator seen from the buffer's port and is listed for reference (see the
note on the rising crossing of the buffer's loop).

============================== ========== ================ ================= ===================
Crossing                       Start-up   Buffer margin    Rising crossing   Reference margin
============================== ========== ================ ================= ===================
ss_85C_1v62                    7.97 µs    78.5°            34.1°             78.3°
ff_0C_1v98                     4.70 µs    68.4°            32.7°             75.9°
ff_85C_1v62                    4.75 µs    67.8°            31.4°             74.8°
ss_0C_1v62_passives_low        4.38 µs    66.1°            32.6°             76.6°
ff_85C_1v98_passives_high      8.54 µs    80.4°            34.0°             77.9°
============================== ========== ================ ================= ===================

Every crossing meets the specification's bracket, step, start-up and margin
limits, and the plan's budgets of 10 µs for start-up and 65° at the falling
crossings of both loops. The plan reads its 65° at every 0 dB crossing; the
rising crossing of the buffer's loop, 31.4° to 34.1° here, stays open in
signoff/pending. The two passive crossings miss the 1% budget beyond the brackets.
Code 0 at ss_0C_1v62 with the passives low lies 0.08% inside 2.425 MHz, and
code 31 at ff_85C_1v98 with the passives high 0.70% above 2.575 MHz. The span
of the trim (1.83 at tt_27C_1v80) is short of the 1.877 that these crossings
need with the budget (see the note on widening the trim span).

Brackets under mismatch
-----------------------

The rows code31_bracket_ss_mismatch and code0_bracket_ff_mismatch hold each of
10 fixed-seed mismatch samples of sign-off to the specification's limit. From
the CI run recorded in Run times:

====================== ============ ============ ============ ========== ==================
Row                    Worst sample Mean         Sigma        Mean ± 3σ  Limit
====================== ============ ============ ============ ========== ==================
code 31 at ss_0C_1v62  2.5968 MHz   2.6183 MHz   0.0181 MHz   2.5640 MHz at least 2.575 MHz
code 0 at ff_85C_1v98  2.4042 MHz   2.3877 MHz   0.0121 MHz   2.4240 MHz at most 2.425 MHz
====================== ============ ============ ============ ========== ==================

Every sample holds its limit. Sigma is 0.69% of the mean for code 31 and
0.51% for code 0. Mean less 3σ of code 31 lies below 2.575 MHz: its mean is
2.39σ above the limit, so if the spread is normal about 0.8% of slow dice at
0 C miss the upper bracket. Code 0's mean is 3.08σ below its limit, about 0.1%
of fast dice at 85 C. The DDA's tails carry most of that spread (see the note on
brackets under mismatch).

Silicon reading
---------------

Magic counts the metal4 contact over each MIM's bottom plate although capm
shields it, so the extracted wiring holds capacitance that silicon does not
have (see the note on MIM top plates in extraction). ``make layout`` also
extracts each MIM size of the core alone (layout/mim_overlap.tcl), where all
that Magic reports between the plates is this term: 1.70 fF for a 6.8 µm unit,
10.23 fF for a 21.11 µm fixed unit and 13.85 fF for a 25.08 µm unit of C1,
about 83 fF on out and 55 fF on C1's plate in all. This is more than the area
term alone (about 43 fF and 41 fF) because the strip's side overlap is counted
too. ``make model-temperature`` fits the model at 0, 15, 27, 45, 65 and 85 C
of each corner and reads f0 against code twice, on the extracted wiring and
with the counted overlap taken out.

============= =========== ===================== ===================== ============ ============
Corner        Temperature Code 0, extracted     Code 31, extracted    Largest step Largest step
              and reading against silicon       against silicon       extracted    silicon
============= =========== ===================== ===================== ============ ============
tt_27C_1v80   0 C         1.8041 / 1.8247 MHz   3.2955 / 3.3265 MHz   2.158%       2.153%
tt_27C_1v80   85 C        1.8081 / 1.8288 MHz   3.3143 / 3.3455 MHz   2.179%       2.174%
ss_0C_1v62    0 C         1.4143 / 1.4288 MHz   2.6223 / 2.6446 MHz   2.202%       2.198%
ss_0C_1v62    85 C        1.4177 / 1.4323 MHz   2.6377 / 2.6601 MHz   2.221%       2.217%
ff_85C_1v98   0 C         2.3846 / 2.4149 MHz   4.2814 / 4.3264 MHz   2.100%       2.094%
ff_85C_1v98   85 C        2.3913 / 2.4217 MHz   4.3092 / 4.3545 MHz   2.122%       2.116%
============= =========== ===================== ===================== ============ ============

The silicon reading raises f0 by 0.85% to 1.27%, most at code 0 and at
ff_85C_1v98. At the specification's temperatures every bracket holds its
limit and every step stays within 2.3% under both readings. The model's
largest code 0 at ff_85C_1v98 falls at 45 C, 2.3995 MHz extracted and
2.4300 MHz in the silicon reading, 0.2% above 2.425 MHz. Under the silicon
reading the worst mismatch sample of code 0 at ff_85C_1v98 would also lie
above the limit, and code 31 at ss_0C_1v62 gains 0.85%. This is open in
signoff/pending.

Capture
-------

``make capture CORNER=CORNER`` trims to eight tones spread over one code step
on each side of 2.5 MHz (2.4438 to 2.5575 MHz) and reads where each lands.
The worst f0/tone − 1 is +0.81% at tt_27C_1v80 (tone 2.4597 MHz, code 16),
+0.97% at ss_0C_1v62 (tone 2.5575 MHz, code 30) and +0.95% at ff_85C_1v98
(tone 2.5245 MHz, code 3), each within the 1.5% of the trim.

Offset with the input moved
---------------------------

``make offset SHIFT=-0.05``, ``make offset`` and ``make offset SHIFT=0.05`` at
tt_27C_1v80:

============== =============
Input          Output offset
============== =============
VDD/2 − 50 mV  +1.33 mV
VDD/2          +0.42 mV
VDD/2 + 50 mV  −0.49 mV
============== =============

The output offset moves by about 1.8% of the input's move, against a limit of
±15 mV.

Supply term
-----------

``make supply-trace`` (tt_27C_1v80, code 16) gives −0.111% of f0 between
1.62 V and 1.98 V with every rail moved, made of −1.345% from kelf_bias,
+0.577% from kelf_ref and +0.743% from kelf_core, and a slope of
+0.0051 %/K from 0 C to 85 C. ``make supply-split`` (schematic core) puts
+0.728% of the core's share on the OTA, +0.035% on the DDA, +0.002% on the C
array and +0.002% on the DAC. Without Rx the supply term would be +2.34% (see
the note on the supply term of f0).

Supply ripple
-------------

``make ripple CORNER=CORNER`` puts 10 mV of ripple on vdd through 1 Ω with
1 nF across vdd, holds the input on a quiet VDD/2 and sets code 16. The
rejection is the ripple over what reaches out, read against VDD/2 and on out
alone.

=========== ====================== ====================== ================== ==================
Corner      Against VDD/2, 100 kHz Against VDD/2, 2.5 MHz Out alone, 100 kHz Out alone, 2.5 MHz
=========== ====================== ====================== ================== ==================
tt_27C_1v80 9.79 dB                6.62 dB                7.82 dB            28.12 dB
ss_0C_1v62  8.76 dB                6.31 dB                8.61 dB            31.09 dB
ff_85C_1v98 11.12 dB               6.53 dB                7.16 dB            30.95 dB
=========== ====================== ====================== ================== ==================

Against VDD/2 the 20 dB budget is missed, because the reference's filter holds
vref and out still while VDD/2 moves (see the note on supply ripple).

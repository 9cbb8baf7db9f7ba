Results of the extracted macro
==============================

Every figure here comes from the whole macro with kelf_core, kelf_bias and
kelf_ref each extracted from its layout (``make extract``) on the netlists of
commit cfb9d33, with 0.2 pF on out, unless it says otherwise. The rows of sign-off, at tt_27C_1v80, ss_0C_1v62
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
ss_85C_1v62                    1.4007 MHz 2.6758 MHz 2.292%       1.505     2.92% (3.92%), code 31
ff_0C_1v98                     2.3489 MHz 4.3321 MHz 2.166%       1.608     2.13% (3.14%), code 0
ff_85C_1v62                    2.3569 MHz 4.3611 MHz 2.193%       1.681     1.80% (2.81%), code 0
ss_0C_1v62_passives_low        2.3903 MHz 4.4139 MHz 2.192%       1.594     0.41% (1.43%), code 0
ff_85C_1v98_passives_high      1.3805 MHz 2.6332 MHz 2.298%       1.485     1.28% (2.26%), code 31
============================== ========== ========== ============ ========= ===========================

Start-up is the settle_us of the startup bench (the worse of the 1 µs and
100 µs ramps). The buffer's margin is pm_deg of buffer_loop, its worst falling
crossing over codes 0, 16 and 31. The rising crossing near f0 is the
resonator seen from the buffer's port and is listed for reference (see the
note on the rising crossing of the buffer's loop).

============================== ========== ================ ================= ===================
Crossing                       Start-up   Buffer margin    Rising crossing   Reference margin
============================== ========== ================ ================= ===================
ss_85C_1v62                    8.47 µs    77.9°            35.8°             77.2°
ff_0C_1v98                     4.99 µs    67.5°            34.5°             74.6°
ff_85C_1v62                    5.04 µs    67.0°            33.1°             73.5°
ss_0C_1v62_passives_low        4.64 µs    65.4°            34.5°             75.2°
ff_85C_1v98_passives_high      9.08 µs    79.8°            35.8°             76.8°
============================== ========== ================ ================= ===================

With 0.2 pF on out every crossing meets the specification's bracket, step,
start-up and margin limits and the plan's 1% bracket budget, and the plan's
budgets of 10 µs for start-up and 65° at the falling crossings of both loops,
the buffer's thinly at ss_0C_1v62 with the passives low (65.4°). The plan
reads its 65° at every 0 dB crossing; the rising crossing of the buffer's
loop, 33.1° to 35.8° here, stays open in signoff/pending.

Code 0 fails the specification's 2.425 MHz with slow transistors, low
passives and out lightly loaded. The codes bench at ss_0C_1v62_passives_low
with 1 fF on out reads 2.4338 MHz at 0 C and 1.62 V, 2.4475 MHz at 27 C and
1.8 V and 2.4435 MHz at 85 C and 1.98 V, and with 0.2 pF at the same
conditions 2.3903, 2.4038 and 2.3998 MHz (``python3 -m kelf.bench
benches/codes.sp --corner ss_0C_1v62_passives_low --temp T --vdd V --param
cload=1f --core build/extracted/kelf_core.spice``, then ``python3 -m
kelf.codes`` on its folder). The case stands in signoff/pending. The other
crossings were run with 0.2 pF only.

Power-down
----------

``make powerdown-records`` runs three power-down benches at the three corners
and the five crossings, each in its own folder under build/powerdown_records/.
The powerdown bench is the one of sign-off: ena falls at 2 µs and rises 25 µs
later on a steady supply, the off current is its mean from 20 µs after ena
falls, and the wake-up runs from ena rising until out stays within 5 mV of
VDD/2 and a unit copy of the bias within 10% of its live current. The ramp
bench raises the supply from 0 V in 1 µs with ena held low through 1 kΩ for
61 µs, and reads the supply current from 20 µs after the ramp to the end and
its peak after the ramp. The toggle bench holds a 40 mVpp tone at 2.5 MHz on
in at code 16, drops ena for 2 µs, and reads when each one-cycle window of out
comes back within 1% of the tone's amplitude and 0.5° of its phase before the
toggle.

========================== ========= ======== ========== ========= ========= ==========
Corner or crossing         Off       Wake-up  Off after  Peak      Tone back Mean while
                           current            a ramp     after a             low
                                                         ramp
========================== ========= ======== ========== ========= ========= ==========
tt_27C_1v80                0.053 µA  2.60 µs  0.004 µA   15.0 µA   7.03 µs   16.6 µA
ss_0C_1v62                 0.048 µA  3.09 µs  0.002 µA   14.4 µA   9.42 µs   15.9 µA
ff_85C_1v98                0.266 µA  2.59 µs  0.225 µA   16.1 µA   4.93 µs   20.0 µA
ss_85C_1v62                0.061 µA  3.29 µs  0.010 µA   13.7 µA   7.51 µs   18.2 µA
ff_0C_1v98                 0.054 µA  2.07 µs  0.006 µA   16.2 µA   6.06 µs   16.6 µA
ff_85C_1v62                0.185 µA  2.02 µs  0.135 µA   13.3 µA   4.60 µs   19.6 µA
ss_0C_1v62_passives_low    0.049 µA  1.80 µs  0.002 µA   14.5 µA   5.76 µs   17.8 µA
ff_85C_1v98_passives_high  0.262 µA  8.73 µs  0.221 µA   15.9 µA   8.60 µs   18.3 µA
========================== ========= ======== ========== ========= ========= ==========

Nothing starts on a ramp with ena low: the bias copy stays below 0.006 nA and
out below 0.27 mV at every corner and crossing. The peak after the ramp is the
reference's filter capacitor charging to vdd through the upper half of the
open divider: with the filter node saved at tt_27C_1v80, C·dV/dt gave 8.75 pF
and the current fell below 0.1 µA within 4 µs. The mean while ena is low for
2 µs is mostly the discharge of the macro's nodes when ena falls. The tone
comes back within 4.6 µs to 9.4 µs. In the waveforms read at tt_27C_1v80 and
ss_0C_1v62 the tone was back within its bands some microseconds earlier, and
the filter bypass letting go then moved vref and out by 0.2 mV to 0.3 mV,
which set the figure. Those waveforms come from the same benches at the
commit that drew the blocks, before Rb and the C array's fixed part changed.

The powerdown bench holds code 16. There out settles between −4.14 mV
(ss_0C_1v62 with the passives low) and +4.57 mV (ff_85C_1v98 with the
passives high) of VDD/2, and at −3.60 mV at ss_0C_1v62 and +3.76 mV at
ff_85C_1v98, mostly the OTA's own offset. Where it comes within a millivolt
of the 5 mV band, the bypass letting go sets the wake-up, as at ff_85C_1v98
with the passives high (8.73 µs). At a trimmed code out can settle more than
5 mV from VDD/2, so this wake-up is never reached although the macro runs:
the same bench with its trim pins at code 2 or code 3 at ff_85C_1v98, the
codes that a fast die keeps, ends with out 5.49 mV and 5.35 mV above VDD/2
and reads as never woken. A die whose mismatch offset adds a millivolt or
two at code 16 would read the same way (see the note on power-down and
wake-up).

Brackets under mismatch
-----------------------

The rows code31_bracket_ss_mismatch and code0_bracket_ff_mismatch hold each of
10 fixed-seed mismatch samples of sign-off to the specification's limit, with
0.2 pF on out. From the CI run recorded in Run times (commit f0e4d97):

====================== ============ ============ ============ ========== ==================
Row                    Worst sample Mean         Sigma        Mean ± 3σ  Limit
====================== ============ ============ ============ ========== ==================
code 31 at ss_0C_1v62  2.6037 MHz   2.6488 MHz   0.0201 MHz   2.5885 MHz at least 2.575 MHz
code 0 at ff_85C_1v98  2.3653 MHz   2.3489 MHz   0.0133 MHz   2.3887 MHz at most 2.425 MHz
====================== ============ ============ ============ ========== ==================

Every sample holds its limit, and so does mean ± 3σ. Sigma is 0.76% of the
mean for code 31 and 0.57% for code 0. Code 31's mean is 3.67σ above its limit
and code 0's 5.73σ below, so if the spread is normal about 0.01% of slow dice
at 0 C miss the upper bracket, and a fast die at 85 C with 0.2 pF almost
never misses the lower one. The drawn bias alone gives about 0.6% of one
sigma (see the note on the brackets under mismatch with the drawn blocks),
and the C array's fixed part was cut to widen the span for it.

With 1 fF on out the same 10 samples at ff with the passives low read code 0
at 2.4185 MHz at worst at 45 C and 1.8 V and 2.4165 MHz at 27 C and 1.8 V,
within 2.425 MHz (``signoff sim signoff/kelf.toml codes --corner ff_85C_1v98
--samples 10 --at temp=27,45 --at vdd=1.8 --at cload=1f``, outside CI).

Silicon reading
---------------

Magic counts the metal4 contact over each MIM's bottom plate although capm
shields it, so the extracted wiring holds capacitance that silicon does not
have (see the note on MIM top plates in extraction). ``make layout`` also
extracts each MIM size of the core alone (layout/mim_overlap.tcl), where all
that Magic reports between the plates is this term: 1.70 fF for a 6.8 µm unit,
9.32 fF for a 20.0 µm fixed unit and 13.85 fF for a 25.08 µm unit of C1,
about 81 fF on out and 55 fF on C1's plate in all. This is more than the area
term alone (about 43 fF and 41 fF) because the strip's side overlap is counted
too. ``make model-temperature`` fits the model at 0, 15, 27, 45, 65 and 85 C
of each corner and reads f0 against code twice with 0.2 pF on out, on the
extracted wiring and with the counted overlap taken out.

============= =========== ===================== ===================== ============ ============
Corner        Temperature Code 0, extracted     Code 31, extracted    Largest step Largest step
              and reading against silicon       against silicon       extracted    silicon
============= =========== ===================== ===================== ============ ============
tt_27C_1v80   0 C         1.7839 / 1.8044 MHz   3.3494 / 3.3808 MHz   2.240%       2.236%
tt_27C_1v80   85 C        1.7892 / 1.8097 MHz   3.3711 / 3.4026 MHz   2.262%       2.257%
ss_0C_1v62    0 C         1.3988 / 1.4132 MHz   2.6692 / 2.6918 MHz   2.287%       2.283%
ss_0C_1v62    85 C        1.4032 / 1.4177 MHz   2.6867 / 2.7094 MHz   2.307%       2.303%
ff_85C_1v98   0 C         2.3573 / 2.3874 MHz   4.3444 / 4.3899 MHz   2.180%       2.174%
ff_85C_1v98   85 C        2.3653 / 2.3955 MHz   4.3757 / 4.4215 MHz   2.202%       2.196%
============= =========== ===================== ===================== ============ ============

The silicon reading raises f0 by 0.85% to 1.28%, most at code 0 and at
ff_85C_1v98. With 0.2 pF every bracket holds its limit under both readings at
every temperature of the record. The model's largest code 0 at ff_85C_1v98
falls at 45 C, 2.3730 MHz extracted and 2.4033 MHz in the silicon reading.
The steps reach 2.307% at ss_0C_1v62 and 85 C, over the plan's 2.3%.

``python3 -m kelf.model temperature --load 1e-15`` reads the same record with
1 fF on out. Code 0 at ff_85C_1v98 is again highest at 45 C, 2.4163 MHz
extracted and 2.4479 MHz in the silicon reading, 0.94% above 2.425 MHz, and
the largest step is 2.391% at ss_0C_1v62. The model reads code 0 at ff with
1 fF at 45 C and 1.98 V 0.36% above the transistors (2.4163 against
2.4076 MHz, codes bench of code0_bracket_light_load), which may hold for its
silicon reading too; no run has separated the two. Code 0 with out lightly
loaded under the silicon reading is open in signoff/pending.

Capture
-------

``make capture CORNER=CORNER`` trims to eight tones spread over one code step
on each side of 2.5 MHz (2.4438 to 2.5575 MHz) and reads where each lands.
The worst f0/tone − 1 is +0.66% at tt_27C_1v80 (tone 2.5575 MHz, code 18),
−0.96% at ss_0C_1v62 (tone 2.4758 MHz, code 27) and +1.10% at ff_85C_1v98
(tone 2.4919 MHz, code 3), each within the 1.5% of the trim.

Offset with the input moved
---------------------------

``make offset SHIFT=-0.05``, ``make offset`` and ``make offset SHIFT=0.05`` at
tt_27C_1v80:

============== =============
Input          Output offset
============== =============
VDD/2 − 50 mV  +0.57 mV
VDD/2          −0.36 mV
VDD/2 + 50 mV  −1.27 mV
============== =============

The output offset moves by about 1.8% of the input's move, against a limit of
±15 mV.

Supply term
-----------

``make supply-trace`` (tt_27C_1v80, code 16) gives −0.179% of f0 between
1.62 V and 1.98 V with every rail moved, made of −1.426% from kelf_bias,
+0.580% from kelf_ref and +0.743% from kelf_core, and a slope of
+0.0058 %/K from 0 C to 85 C. Each block's rail drives its own ena through
1 kΩ. ``make supply-split`` (every block as a schematic) puts
+0.729% of the core's share on the OTA, +0.033% on the DDA, +0.003% on the C
array and +0.002% on the DAC. Without Rx the supply term was +2.34% when it was last measured (see
the note on the supply term of f0).

Supply ripple
-------------

``make ripple CORNER=CORNER`` puts 10 mV of ripple on vdd through 1 Ω with
1 nF across vdd, holds the input on a quiet VDD/2, drives ena from the rippled
vdd through 1 kΩ and sets code 16. The
rejection is the ripple over what reaches out, read against VDD/2 and on out
alone.

=========== ====================== ====================== ================== ==================
Corner      Against VDD/2, 100 kHz Against VDD/2, 2.5 MHz Out alone, 100 kHz Out alone, 2.5 MHz
=========== ====================== ====================== ================== ==================
tt_27C_1v80 9.52 dB                6.62 dB                8.04 dB            27.24 dB
ss_0C_1v62  8.54 dB                6.27 dB                8.90 dB            30.48 dB
ff_85C_1v98 10.82 dB               6.65 dB                7.31 dB            29.12 dB
=========== ====================== ====================== ================== ==================

Against VDD/2 the 20 dB budget is missed, because the reference's filter holds
vref and out still while VDD/2 moves (see the note on supply ripple).

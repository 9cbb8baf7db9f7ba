Supply term of f0
=================

Before this change f0 at code 16 moved 2.62% between 1.62 V and 1.98 V at
tt_27C_1v80. Since ss runs at the low supply and ff at the high one, the same
term spread untrimmed f0 over the corners and took trim span that the brackets
needed. The supply trace (benches/supply_trace.sp, ``make supply-trace``) puts
kelf_bias, kelf_ref and kelf_core each on a rail of its own and moves one rail
at a time between the supply's ends, at code 16 and tt_27C_1v80, reading f0 at
the gain peak of an AC run. The split bench (benches/core_supply_split.sp,
``make supply-split``) does the same for the blocks inside the core schematic.

Causes
------

kelf_bias (+1.11% of f0 before the change). The constant-gm loop holds Iu·Rb
near a fixed multiple of the thermal voltage only while both sides of the beta
multiplier see the same drain voltages. Their drains follow vdd unequally, so
Iu rose 2.4% from 1.62 V to 1.98 V and Gm with it.

kelf_core (+1.08%). The split gives the OTA +1.084%, the DDA +0.019%, the DAC
+0.002% and the C array +0.003% (schematic core). The OTA's pfet mirror diode
pins the mirror node at vdd minus its VSG (0.715 V at 1.62 V, 1.077 V at
1.98 V), while the loop holds z at mid-rail. The two drains of the
nfet_01v8_lvt pair (L = 1 um) then sit at different voltages, and their
unequal output conductance moves the pair's Gm by about 2% between the
supply's ends.

kelf_ref (+0.39%). vref follows VDD/2, and with it the OTA's common mode and
the voltage across its tail.

Fix
---

A resistor rx of about 4.6 MΩ (46 segments of res_high_po_0p69, l = 210 um)
runs from vdd into the degenerated node of the beta multiplier. Its current
rises with vdd and carries part of the drop on Rb, so Iu falls with the
supply instead of rising. Its size was chosen so that the bias share cancels
the core's and the reference's shares together rather than only its own. The
OTA's term itself was left in place. A cascode in the OTA was not tried,
because the specification keeps the OTA uncascoded for headroom at 1.62 V and
0 C. Rb went from l = 142 to l = 116 to keep Iu at 0.217 uA at tt.
Because rx and Rb are both high_po, the part of the current that rx takes
follows a resistor ratio and not the transistor corner. The same fixed part
steepens Iu's rise with temperature, which lifted the slope of Gm·Rb from
+0.034 %/K to between +0.095 and +0.109 %/K at every corner and at both passive
crossings (block bench benches/blocks/bias.sp, schematic).

Figures after the fix, with 8 units a side in the bias, from ``make
supply-trace`` on the extracted core at tt_27C_1v80, with the bias and
reference as schematics:

=============================== ============ ============ ========
Rail moved                      f0 at 1.62 V f0 at 1.98 V Change
=============================== ============ ============ ========
all                             2.46868 MHz  2.47422 MHz  +0.224%
kelf_bias only                  2.48765 MHz  2.45672 MHz  −1.243%
kelf_ref only                   2.46692 MHz  2.47655 MHz  +0.390%
kelf_core only                  2.45825 MHz  2.48547 MHz  +1.107%
=============================== ============ ============ ========

The same run gives f0 of 2.45631 MHz at 0 C, 2.47250 MHz at 27 C and
2.47221 MHz at 85 C, a slope of +0.0076 %/K against −0.034 %/K before.
Over the operate bench's corners and temperatures (``signoff sim
signoff/kelf.toml operate --samples 0``, extracted core) f0 moves 0.17% to
0.34% between the supply's ends. The worst, 0.34% at ff_85C_1v98 and 85 C,
misses the plan's budget of 0.3%. The term is cancelled and not removed, so
the residue is the difference of two shares of about 1.2% that follow the
corner and the temperature differently.

Retuning the compensation
-------------------------

The residue follows the temperature and the corner, so rx was moved on the
same supply trace run at three corners (``python3 -m kelf.bench
benches/supply_trace.sp --corner CORNER --core build/extracted/kelf_core.spice``,
then ``python3 -m kelf.supply``, code 16, every rail moved, extracted core,
bias and reference as schematics). The change is
that of f0 from 1.62 V to 1.98 V.

================================== ============ ============ ============ ===============
Bias                               tt_27C_1v80  ss_0C_1v62   ff_85C_1v98  f0, tt, 1.8 V
================================== ============ ============ ============ ===============
8 units, rx 46 × 210 um, Rb 116 um +0.224%      +0.206%      +0.299%      2.4725 MHz
8 units, rx 46 × 231 um (+10%)     +0.484%      +0.497%      +0.508%      2.5011 MHz
8 units, rx 46 × 189 um (−10%)     −0.110%      −0.173%      +0.032%      2.4370 MHz
8 units, rx 46 × 189 um, Rb 113.7  −0.049%      −0.104%      +0.081%      2.4724 MHz
32 units, rx 46 × 45.6, Rb 27.4    −0.078%      −0.139%      +0.063%      2.4724 MHz
================================== ============ ============ ============ ===============

A shorter rx takes more current and cancels more of the core's and the
reference's rise, but it also lowers Iu, and with it f0, by about 1.4%, so Rb
was shortened to bring Iu back to 0.217 uA. The operate bench at ff_85C_1v98
and 85 C (``python3 -m kelf.trim operate --corner ff_85C_1v98`` and
``--corner ff_85C_1v62``, extracted core) then moved from −1.358% at 1.62 V
and −1.018% at 1.98 V (0.340% apart) to −1.000% and −0.875% (0.125% apart).
The bias then took 32 units a side for mismatch (see the note on brackets
under mismatch), with Rb and rx scaled to keep the same ratio (last line of the table). With Rb at 27.4 um
the steeper temperature slope put code 0 at ff_85C_1v98 and 85 C at
2.3768 MHz, only 0.97% below the 2.40 MHz budget (``signoff sim
signoff/kelf.toml codes --corner tt_27C_1v80,ss_0C_1v62,ff_85C_1v98 --at
temp=0,85``, extracted core). Rb was then lengthened to 27.44 um, which lowers
f0 by about 0.1%, and the two brackets now keep 1.07% (code 0 at ff_85C_1v98)
and 1.02% (code 31 at ss_0C_1v62) to their budgets (see Trim law).

With the 32-unit bias, ``make supply-trace`` gives −0.082% with every rail
moved, made of −1.563% from kelf_bias, +0.408% from kelf_ref and +1.107% from
kelf_core, and f0 at code 16 moves from 2.44950 MHz at 0 C to 2.46989 MHz at
27 C and 2.47716 MHz at 85 C, a slope of +0.0132 %/K. Over the operate bench's
corners and temperatures (``signoff sim signoff/kelf.toml operate``, extracted
core) the trimmed f0 moves between the supply's ends by:

=========== ====== ============= ============= ========
Corner      Temp   f0 at 1.62 V  f0 at 1.98 V  Change
=========== ====== ============= ============= ========
tt_27C_1v80 0 C    −0.117%       −0.267%       −0.149%
tt_27C_1v80 85 C   +0.930%       +0.991%       +0.061%
ss_0C_1v62  0 C    −1.489%       −1.656%       −0.168%
ss_0C_1v62  85 C   −0.295%       −0.250%       +0.046%
ff_85C_1v98 0 C    −1.761%       −1.866%       −0.105%
ff_85C_1v98 85 C   −1.004%       −0.910%       +0.094%
=========== ====== ============= ============= ========

f0 is given against 2.5 MHz with the code kept at 27 C and 1.8 V. The worst
change, −0.168% at ss_0C_1v62 and 0 C, meets the plan's 0.3%. The steeper
temperature slope widens the drift over temperature, which runs from −1.87%
to +0.99% against ±3% for the stretch row.

Degenerated OTA mirror
----------------------

The OTA's mirror was then degenerated with res_high_po for its mismatch (see
the note on brackets under mismatch). Its output device now sees its own
source resistor, so its current depends less on the voltage between its drain
and vdd. The split bench (``make supply-split``, schematic core, tt_27C_1v80,
code 16) shows how much of the core's share the mirror carried:

======= ============ ==================
Block   Short mirror Degenerated mirror
======= ============ ==================
OTA     +1.084%      +0.733%
DDA     +0.019%      +0.019%
DAC     +0.002%      +0.002%
C array +0.003%      +0.003%
======= ============ ==================

About a third of the OTA's share came from the mirror. The rest stays with the
pair, whose two drains still sit at different voltages when vdd moves (see
Causes). On the extracted core ``make supply-trace`` then gave the shares
below. The reference's share rose from +0.41% to +0.61%. vref sets the OTA's
input common mode, and the degenerated OTA follows it more than the short
mirror did, but that part was not split further.

============================== ======= ========= ======== ========= =============
Bias                           Total   kelf_bias kelf_ref kelf_core f0 at code 16
============================== ======= ========= ======== ========= =============
short mirror, Rb 27.44 um      -0.082% -1.563%   +0.408%  +1.107%   2.4699 MHz
degenerated, Rb 27.44 um       -0.237% -1.508%   +0.606%  +0.733%   2.4241 MHz
degenerated, Rb 26.68 um       -0.160% -1.423%   +0.608%  +0.729%   2.4702 MHz
degenerated, no rx, Rb 32.0 um +2.343% +1.061%   +0.609%  +0.729%   2.5260 MHz
============================== ======= ========= ======== ========= =============

The degenerated mirror lowers Gm by about 3% (see the note on brackets under
mismatch), so Rb went from 27.44 um to 26.68 um to bring code 16 back to
2.470 MHz at tt_27C_1v80. The slope over temperature is now +0.0058 %/K.

The compensation resistor rx stays. Without it the bias's own share turns to
+1.06%, and the supply term reaches +2.34%, far over the plan's 0.5%. The
pair's part of the OTA's share would need a cascode, which the specification
rules out for headroom, so no change at the source that was tried removes the
need for rx. The
last row was run with rx removed and Rb lengthened until code 16 came close
to 2.5 MHz.

Supply ripple
-------------

The ripple bench (benches/supply_ripple.sp, ``make ripple CORNER=...``) puts
10 mV on vdd through 1 Ohm with 1 nF across vdd, holds the input on a quiet
VDD/2 and reads out against half the supply node at code 16. Rx has no filter
of its own, so a MIM capacitor of 30 um by 30 um (about 1.8 pF) was placed at
its middle, which turns its path into a low-pass near 0.3 MHz. The bench gives
on the extracted core, with the bias and reference as schematics:

=========== =============== ============= =============== =============
Corner      100 kHz, filter 100 kHz, none 2.5 MHz, filter 2.5 MHz, none
=========== =============== ============= =============== =============
tt_27C_1v80 8.99 dB         9.00 dB       6.68 dB         6.66 dB
ss_0C_1v62  8.13 dB         8.13 dB       6.36 dB         6.37 dB
ff_85C_1v98 10.16 dB        10.17 dB      6.64 dB         6.60 dB
=========== =============== ============= =============== =============

The filter hardly moves the figure, because rx is not the main path. With 10 mV
on the bias's rail alone at tt_27C_1v80, nbias carries 154 uV at 2.5 MHz
without the filter and 132 uV with it, and out moves by 148 uV and 127 uV.
The beta multiplier's own pfets, which sit on vdd, carry most of that. Both
figures miss the plan's 20 dB by far, for the reason given in the note on
supply ripple.

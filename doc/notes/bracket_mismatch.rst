Brackets under mismatch
=======================

The brackets of the corners keep about 1% to the design budgets, but a single
die adds its own mismatch on top of its corner. With 10 mismatch samples at
each corner and temperature (``signoff sim signoff/kelf.toml codes --corner
tt_27C_1v80,ss_0C_1v62,ff_85C_1v98 --at temp=0,85 --samples 10``, extracted
core, bias and reference as schematics), code 31 at ss_0C_1v62 and 0 C ran
from 2.5576 to 2.6812 MHz with the 8-unit bias. Samples 4 and 10 (2.5710 and
2.5576 MHz) fell below the specification's 2.575 MHz, and code 0 at
ff_85C_1v98 and 0 C rose to 2.4116 MHz, above the 2.40 MHz budget. The spread
of code 31 over those samples was 1.47% (one sigma of the 10 values against
their mean).

The attempts below ran the codes bench on samples 1 to 10 at ss_0C_1v62
(``python3 -m kelf.bench benches/codes.sp --corner ss_0C_1v62 --seed N --core
build/extracted/kelf_core.spice``, then ``python3 -m kelf.codes``). A change
that keeps the number and order of the instances keeps the draws of every
other device, so the samples compare one to one.

Bias units of four times the area
---------------------------------

Every unit of the beta multiplier went from W = 2 um, L = 8 um to W = 4 um,
L = 16 um, which keeps W/L and halves the bias's own mismatch. The spread of
code 31 fell from 1.47% to 1.03%, and the samples moved together with the
8-unit ones (correlation 0.95), so the bias carried about two thirds of the
variance. The longer units no longer match the DAC's W = 2 um, L = 8 um sinks,
so every code moved (code 31 fell to 2.386 MHz on average), and this version
was not kept.

Four times the units
--------------------

The bias then took 32 units a side in place of 8, of the DAC's size, with Rb
and the compensation resistor at a quarter of their length and trimmed back
to 0.217 uA a unit at tt_27C_1v80. The spread of code 31 fell to 0.93%, but
sample 6 still gave 2.5699 MHz. The bias draws 11.6 uA more (bias block
bench at tt_27C_1v80). This
version was kept, with the compensation resistor shortened by another 10% for
the supply term (see the note on the supply term of f0), which gives
Rb = 27.44 um and rx = 46 × 45.6 um.

Larger DAC sinks as well
------------------------

With the 32-unit bias, every bias unit and every DAC sink was made
W = 4 um, L = 16 um, so that the sinks still match the bias diode. On the
schematic core, where the 8-unit bias gives a spread of code 31 of 1.63% over
the same samples, this gave 0.97%, close to the 0.93% that the 32 units alone
gave on the extracted core. The DAC sinks carry little of the rest, so this
version was not kept.

Where the rest comes from
-------------------------

Each group of devices was then taken out of the mismatch on its own. Its
instances were given mult = 1e6, which the kit's models use only in their
mismatch terms (every MOSFET of the macro, the MIM capacitor and the high_po
resistors), so the currents stay and the draws of the other devices stay.
Code 31 at ss_0C_1v62, samples 1 to 10, extracted core, 32-unit bias with
Rb at 27.4 um:

=============================== ============== ============= ==================
Mismatch taken out              Spread         Worst sample  Share of variance
=============================== ============== ============= ==================
none                            0.934%         2.5707 MHz
OTA pfet mirror                 0.681%         2.5928 MHz    about 47%
OTA input pair                  0.925%         2.5716 MHz    about 2%
DDA                             0.849%         2.5811 MHz    about 18%
kelf_bias                       0.868%         2.5846 MHz    about 13%
DAC sinks and switches          0.939%         2.5708 MHz    none
C array and C1                  0.936%         2.5709 MHz    none
R1 and Rs                       0.936%         2.5767 MHz    none
kelf_ref                        0.933%         2.5711 MHz    none
=============================== ============== ============= ==================

Ten samples give each share to within about a third of itself. The OTA's pfet
mirror (12 fingers of W = 6 um, L = 0.5 um a side) is the largest share. A
mirror of four times the area at the same W/L (W = 24 um, L = 1 um, on
``benches/blocks/ota_gm.sp`` at tt_27C_1v80, schematic, ideal bias) raised the
lag of Gm at 2.5 MHz from 2.66° to 6.79° at code 16 and from 3.85° to 9.65° at
code 0, and moved the balance of z from −4.8 mV to −45.7 mV, because the
mirror's doublet already sets about half of the OTA's lag (see the note on the
OTA phase lag). It was not taken into the drawn core.

Degenerated mirror
------------------

The OTA's mirror then went from six devices a side (W = 12 um, L = 0.5 um) to
two (W = 16 um, L = 0.22 um), each with its source on its own chain of four
res_high_po_0p69 segments of l = 19.5 um (about 40 kOhm) from vdd. With a gm
of about 50 uS a device, the resistor divides the mirror's threshold mismatch
by about 3, and the shorter channel lowers VSG by about the resistor's drop,
which keeps the balance. The smaller gate area offsets the higher impedance of
the mirror node, so the lag of Gm rises by at most 0.28° (see the note on the
OTA phase lag). On ``benches/blocks/ota_gm.sp`` (tt_27C_1v80, schematic,
ideal bias) the balance of z against VDD/2 is +52, -15 and -69 mV at codes 0,
16 and 31 (+19, -5 and -21 mV before), and Gm times the output resistance is
48.7, 53.2 and 56.6 (56.8, 57.0 and 57.3 before). The output offset over 40
samples at tt_27C_1v80 (benches/offset.sp with ``--seed 1`` to ``40``,
extracted core) is -0.84 mV with a sigma of 1.76 mV, so mean and 3 sigma lie
between -6.11 and +4.43 mV.

The degenerated diode has a higher impedance than the short one, so more of
the pair's signal current is lost in the pair's own output resistance. Gm at
code 16 fell from 124.5 to 120.8 uS (ota_gm.sp, tt_27C_1v80), and more at
high codes than at low ones. Rb was shortened from 27.44 to 26.68 um to bring
code 16 back to 2.470 MHz at tt_27C_1v80 (see the note on the supply term of
f0), but the trim span at tt_27C_1v80 fell from 1.859 to 1.830 (codes bench,
extracted core, 1.8090 to 3.3099 MHz). Code 31 at ss_0C_1v62 went from 2.6265
to 2.6174 MHz, and code 0 at ff_85C_1v98 from 2.3743 to 2.3834 MHz. The
largest step is 2.127%, 2.180% and 2.091% at tt_27C_1v80, ss_0C_1v62 and
ff_85C_1v98.

The attribution above was then repeated on the new core with the same
samples. Drawing the mirror renumbers the devices of the extraction, so every
device draws anew and the samples do not compare one to one with the earlier
ones. Code 31 at ss_0C_1v62, samples 1 to 10, extracted core, Rb at 26.68 um:

============================ ====== ============ =================
Mismatch taken out           Spread Worst sample Share of variance
============================ ====== ============ =================
none                         0.759% 2.5750 MHz
OTA pfet mirror              0.721% 2.5768 MHz   about 10%
OTA mirror resistors         0.759% 2.5737 MHz   none
OTA mirror and its resistors 0.722% 2.5755 MHz   about 10%
OTA input pair               0.763% 2.5749 MHz   none
DDA                          0.344% 2.5956 MHz   about 79%
kelf_bias                    0.816% 2.5849 MHz   none
DAC sinks and switches       0.809% 2.5764 MHz   none
C array and C1               0.761% 2.5746 MHz   none
R1 and Rs                    0.729% 2.5803 MHz   about 8%
kelf_ref                     0.760% 2.5750 MHz   none
============================ ====== ============ =================

Sample 6 is the worst at 2.57503 MHz, just above the 2.575 MHz of the
specification. With these draws the DDA carries most of the spread, where it
carried about 18% before, so part of the drop of the total from 0.934% to
0.759% is the luck of the new draws. The mirror's own part is read better
with every other group taken out: with only the OTA's mirror and its
resistors left in the mismatch, the spread of code 31 is 0.368% against
0.755% for the short mirror on the earlier core, a quarter of the variance.
The runs used the codes deck cut down to code 31, with the groups' instances
given mult = 1e6 in copies of the extraction and of the bias and reference
netlists.

The DDA's tails
---------------

The extraction shares the DDA's draws among its groups in a way that a new
layout reshuffles, so the DDA's own groups were taken apart on the schematic
core, where the instance names hold still. Code 31 at ss_0C_1v62, samples 1
to 10 (the codes deck cut down to code 31, ``python3 -m kelf.bench`` with
``--seed``, the schematic core written into one file with the group's
instances given mult = 1e6, Rb at 25.87 um, spread as the standard deviation
of the 10 values over their mean):

============================ ====== ============ =================
Mismatch taken out           Spread Worst sample Share of variance
============================ ====== ============ =================
none                         0.787% 2.7034 MHz
the whole DDA                0.476% 2.7089 MHz   about 64%
its two tails                0.485% 2.7094 MHz   about 62%
its input pairs              0.763% 2.7028 MHz   about 6%
its mirror                   0.801% 2.7031 MHz   none
second stage, sinks, bias    0.787% 2.7034 MHz   none
============================ ====== ============ =================

The two tails (four nfet_01v8 of W = 8 um, L = 1 um each) set the ratio of the
two pairs' transconductance, which is the gain from z to w, and f0 goes with
its square root. Note that a nested .include of a copied core is not read
from the copy's folder, so such copies must be written into one file.

Every device of the sink row (the sink diode, both tails and the 18 output
sinks) was first made W = 16 um, L = 2 um, four times the area at the same
W/L. The spread of code 31 over samples 1 to 10 on the extraction fell to
about 0.52% (sample standard deviation), but buffer_loop fell to 55.2 deg at ff_85C_1v98 (from 68.1),
because of the larger sinks on w, so this version was not kept. The tails
alone at W = 16 um, L = 2 um on the W = 8 um, L = 1 um diode would carry
14.5 uA against 9.6 uA of the diode (op at tt_27C_1v80), since the short
device's threshold is lower, so the tails got a diode of their own at their
size, fed by six more pfet units from pd, and a row of their own in the
layout. This adds 10 uA. Over 30 samples on the schematic core the spread of
code 31 fell from 0.865% to 0.726% (sample standard deviation), and the buffer's margin stayed at
68.4 deg at ff_85C_1v98 (extracted core).

Result
------

The rows code31_bracket_ss_mismatch and code0_bracket_ff_mismatch of
signoff/kelf.toml judge the 10 samples of sign-off at ss_0C_1v62 and
ff_85C_1v98. Run with ``signoff sim signoff/kelf.toml codes --corner
ss_0C_1v62 --samples 10`` (and ff_85C_1v98) on the extracted core with Rb at
25.82 um, code 31 at ss_0C_1v62 ran from 2.6027 to 2.6507 MHz (sigma
0.0181 MHz) and code 0 at ff_85C_1v98 from 2.3776 to 2.4099 MHz (sigma
0.0121 MHz). Rb was then lengthened to 25.91 um to give both rows the same
margin. The figures of the final design, with the means and 3 sigma of each
row and the model's silicon reading, are in Results of the extracted macro.

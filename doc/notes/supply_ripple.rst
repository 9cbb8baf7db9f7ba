Supply ripple
=============

The plan asks for at least 20 dB of rejection of supply ripple at 2.5 MHz,
read at out against VDD/2. The ripple bench (benches/supply_ripple.sp,
``make ripple CORNER=...``) puts 10 mV on vdd through 1 Ohm with 1 nF across
vdd, holds the input on a quiet VDD/2 through 1 kOhm, sets code 16 and loads
out with 0.2 pF. It reads out less half the supply node (ripple_rej_2m5_db,
ripple_rej_100k_db) and out alone (out_rej_2m5_db, out_rej_100k_db), both as
ripple over residue. On the extracted core with the bias and reference as
schematics it gives:

=========== ====================== ====================== ================== ==================
Corner      Against VDD/2, 100 kHz Against VDD/2, 2.5 MHz Out alone, 100 kHz Out alone, 2.5 MHz
=========== ====================== ====================== ================== ==================
tt_27C_1v80 8.99 dB                6.68 dB                8.44 dB            27.61 dB
ss_0C_1v62  8.13 dB                6.36 dB                9.39 dB            30.74 dB
ff_85C_1v98 10.16 dB               6.64 dB                7.62 dB            29.24 dB
=========== ====================== ====================== ================== ==================

The budget is missed at every corner. At 2.5 MHz out itself moves by only
0.3 to 0.4 mV, but the reference's RC filter holds vref, and with it out,
still while VDD/2 moves by 5 mV, so the residue against VDD/2 is close to half
the ripple and the figure cannot pass about 6 dB. At 100 kHz vref follows the
supply through its filter with some lag and out follows vref, which gives 8 to
10 dB. To find the paths, the supply trace's deck was run with a 10 mV AC term
on one leaf's rail at a time (benches/supply_trace.sp with the AC source moved
by hand, tt_27C_1v80, quiet input, extracted core, Rb at 27.44 um and no
filter):

================ ============== ============== =============== ===============
Rail with ripple out at 100 kHz out at 2.5 MHz vref at 100 kHz vref at 2.5 MHz
================ ============== ============== =============== ===============
kelf_bias        6.6 uV         142 uV         4.1 uV          82 uV
kelf_ref         3660 uV        58 uV          3655 uV         35 uV
kelf_core        188 uV         506 uV         16 uV           192 uV
================ ============== ============== =============== ===============

The bias, rx among it, adds little, and the filter capacitor at rx's middle
changes every figure above by less than 0.1 dB (see the note on the supply
term of f0). Holding the input on half the supply node instead of a quiet
VDD/2 makes the figure worse (-0.2 dB at 2.5 MHz and tt_27C_1v80), because
the band-pass passes the input's share of the ripple inverted near f0.

The budget can only be met if vref follows VDD/2 to within a tenth up to
2.5 MHz, which the reference's filter is there to prevent, or if the figure is
read against a reference that the macro's user shares with it. The row stays
open in signoff/pending until the plan settles which.

The table above was run while the OTA's mirror and the ripple bench were
being built. The figures of the design with its three blocks drawn, from the
same bench at the three corners on their extractions, are in Results of the
extracted macro: 6.27 to 6.65 dB against VDD/2 and 27.1 to 30.4 dB on out
alone at 2.5 MHz.

Brackets under mismatch with the drawn blocks
=============================================

Once the bias and the reference were drawn and every row ran on the three
extractions, code31_bracket_ss_mismatch failed: sample 4 read 2.5503 MHz
against at least 2.575 MHz, and the other nine lay between 2.6056 and
2.6425 MHz (.ci/run on a clean clone at the commit that drew them). Sample 4
also read lowest at ff_85C_1v98 (2.3436 MHz at code 0). The drawn blocks carry
the same devices as their schematics, plus dummies, so they draw the fixed-seed
mismatch in another order, and each sample is another die.

The share of each block was found by switching off the kit's mismatch inside
one subcircuit at a time in that sample's deck (MC_MM_SWITCH=0 as a local
parameter, which keeps every other device's draw). Without the bias's mismatch
code 31 read 2.5917 MHz, without the core's 2.5798 MHz, and without the
reference's 2.5503 MHz, unchanged. With the bias's mismatch alone the ten
samples spread from −1.54% to +0.64% about the nominal 2.6201 MHz, with 0.62%
of one sigma, against 0.94% for all the mismatch together. The bracket rows
were already thin: mean less 3 sigma of code 31 at ss_0C_1v62 had read
2.5640 MHz with the schematic bias.

The fixed part of the C array went from three squares of 21.11 µm to three of
20.2 µm. That takes 3.6% off C at code 0, widens the span by 1.7% (1.8262 to
1.8579 at tt_27C_1v80) and raises the largest step at ss_0C_1v62 from 2.19% to
2.25% (codes bench, extracted blocks). Rb went from 25.83 µm to 26.64 µm,
which gives the worst samples of both rows the same margin: code 31 at
ss_0C_1v62 reads 2.6030 MHz at worst (1.09% above its limit) and code 0 at
ff_85C_1v98 2.3972 MHz (1.15% below), with the largest step over the samples
2.2838% (``signoff sim signoff/kelf.toml codes --corner CORNER --samples 10``).

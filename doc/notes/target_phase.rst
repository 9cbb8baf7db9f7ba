Target phase of the trim search
===============================

The first trim run at tt_27C_1v80 used a target phase of -1.5 degrees, the
plan's estimate of the phase at the gain peak. It kept code 18, whose gain peak
was at 2.547 MHz, 1.9% above the tone and outside the 1.5% window.

The AC phase at the gain peak was -1.9 degrees, close to the estimate, but the
search reads the phase from a transient at 40 mVpp. At that amplitude the OTA
pair compresses and the phase at the tone is about 1.3 degrees lower than with
a 4 mVpp tone (-0.97 against +0.35 degrees at code 17, same run). The target
must therefore describe the transient at the production amplitude, not the
small-signal response.

The target is now measured by ``python3 -m kelf.trim target``, which reads the
transient phase and the AC gain peak at codes 14 to 20 and interpolates the
phase at which the gain peak sits on the tone. It gave -3.20 degrees at
tt_27C_1v80 (schematic).

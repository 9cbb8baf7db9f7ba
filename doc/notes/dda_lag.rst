Buffer phase lag
================

At 160 µA (26 µA tails, 100 µA second stage, 0.39 pF Miller capacitor) the lag of w behind vref + z − v at 2.5 MHz was 1.58° at tt_27C_1v80. The lag follows the first stage's gm over the Miller capacitance, which was near 110 MHz.

The local mirror now sources six pfet units instead of four, which raises every current by 1.5 (40 µA tails, 150 µA second stage). This brought the lag to 1.12°, but the margin with w lightly loaded fell to 61° at ff_85C_1v98 because the nulling resistor is lower in the low-resistance corner. The Miller capacitor was then raised to 0.45 pF. The margin is now at least 67° at every corner and with either load, and the lag is 1.27° at tt_27C_1v80, 1.39° at ss_0C_1v62 and 1.25° at ff_85C_1v98. The supply current is 242 µA at tt_27C_1v80 and 248 µA at ff_85C_1v98, close to the 250 µA allowance.

A third attempt looked at the nulling resistor and the Miller capacitor
together on the block benches (``benches/blocks/dda.sp`` at ss_0C_1v62 for the
lag of w behind z, ``benches/blocks/dda_loop.sp`` at ff_85C_1v98 for the
margins, schematic, ideal bias). The resistor alone hardly moves the lag,
because the lag follows the loop's unity-gain frequency (115 MHz at
ff_85C_1v98) and not its zero. With the 0.45 pF capacitor the lag stayed at
1.387°, 1.387° and 1.386° for Rz of 6.4, 9 and 12 um of res_high_po_0p69,
while the margin with R1 as the load went from 74.6° to 80.2° and then 69.2°,
and with w lightly loaded from 68.3° to 68.6° and then 44.1°. With Rz at 9 um
the capacitor was then made smaller:

================ ============== ============= ==============
Miller capacitor Lag, ss_0C     Margin, R1    Margin, light
================ ============== ============= ==============
15 um (0.45 pF)  1.387°         80.2°         68.6°
14 um            1.221°         74.4°         62.2°
13 um            1.066°         68.1°         55.3°
12 um            0.923°         61.2°         47.9°
================ ============== ============= ==============

A lag near 1° costs the light-load margin, which falls below the 60° limit at
13 um and below the plan's 65° at 14 um. The 0.45 pF capacitor and 6.4 um
resistor are kept, Rs in the core cancels the lag at typical, and the budget
stays open in signoff/pending with 1.25° to 1.39°.

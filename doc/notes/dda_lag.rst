Buffer phase lag
================

At 160 µA (26 µA tails, 100 µA second stage, 0.39 pF Miller capacitor) the lag of w behind vref + z − v at 2.5 MHz was 1.58° at tt_27C_1v80. The lag follows the first stage's gm over the Miller capacitance, which was near 110 MHz.

The local mirror now sources six pfet units instead of four, which raises every current by 1.5 (40 µA tails, 150 µA second stage). This brought the lag to 1.12°, but the margin with w lightly loaded fell to 61° at ff_85C_1v98 because the nulling resistor is lower in the low-resistance corner. The Miller capacitor was then raised to 0.45 pF. The margin is now at least 67° at every corner and with either load, and the lag is 1.27° at tt_27C_1v80, 1.39° at ss_0C_1v62 and 1.25° at ff_85C_1v98. The supply current is 242 µA at tt_27C_1v80 and 248 µA at ff_85C_1v98, close to the 250 µA allowance.

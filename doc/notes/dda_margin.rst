Buffer compensation
===================

With the L = 1 um pfets and a 2 kOhm nulling resistor (res_high_po, 1 um by 5 um), the phase margin of kelf_dda was 61° with R1 into the 5.4 pF node and 56° with w lightly loaded, at tt_27C_1v80. The resistor was near 1/gm of the second stage, so its zero sat too far out to help against the output pole and the mirror doublet.

A larger resistor moves the zero down near the output pole. At the currents of that version, 4.3 kOhm gave 80° with the resonator load and 73° lightly loaded, while 6.9 kOhm gave 66° and 39°, so the light-load case sets the upper end. After the currents were raised by 1.5 (see the note on phase lag), the resistor became 3.6 kOhm (1 um by 10 um).

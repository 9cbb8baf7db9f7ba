Plate lines of the C array
==========================

Every switched unit has a bottom plate of its own (plate0_1 to plate4_16 in
the schematic) with its own switch, which sits under that plate and reaches
it through a via stack beside the top plate's contact strip. When a bit is off
its plates float, and every capacitance from a floating plate to vss or to a
plate that is switched on stays in series with its unit, so the bit removes
less than its units from C. With a switch under each unit a floating plate
carries only its own metal3, the switch's drain and a stub under a micron, in
the same proportion for every bit.

Shared plate nets
-----------------

The schematic first joined the bottom plates of all units of one bit into one
net (plate0 to plate4), so the layout ran a line from every unit's plate to its
bit's bus below the array, where one multi-finger switch a bit sat. The first
routing dropped each plate on metal2 under the units below it, four lines at a
0.48 um pitch in each column, onto metal3 buses at a 1 um pitch. The second
routing ran each line in a 3 um gap beside its column, one 0.6 um track per
row, put the buses at a 2 um pitch and placed each bit's switch under the
middle of its units. Both were extracted with ``signoff extract`` on
kelf_carray alone (configuration of kind analog listing the block, schematic
without its wire loads, ccov 20 top plates, Magic's nominal values):

+---------------------------+----------------+-----------------+
| Between                   | First routing  | Second routing  |
+===========================+================+=================+
| plate3 and plate4         | 36.4 fF        | 23.4 fF         |
+---------------------------+----------------+-----------------+
| plate2 and plate4         | 16.4 fF        | 11.5 fF         |
+---------------------------+----------------+-----------------+
| plate1 and plate4         | 7.6 fF         | 5.2 fF          |
+---------------------------+----------------+-----------------+
| plate0 and plate1         | 6.5 fF         | 3.0 fF          |
+---------------------------+----------------+-----------------+
| plate4 and vss            | 56.1 fF        | 57.5 fF         |
+---------------------------+----------------+-----------------+
| plate0 and vss            | 5.0 fF         | 3.4 fF          |
+---------------------------+----------------+-----------------+

Each floating plate still carried about 6 fF per unit (plate4) to 8 fF per
unit (plate0), most of it the lines that ran side by side below the array,
which the shared nets made unavoidable. The LSB lost the largest share, so the
steps of C were uneven and the low steps of f0 came out small.

A plate for every unit
----------------------

The drawing kept now places a single-finger switch with its own guard ring
under each unit's bottom plate. Its drain goes up on metal2 to the plate's
edge outside the capm, its source and ring go right on metal1 to a vss line,
and its gate drops below the ring and runs on metal1 to the gate line of its
bit. The 3 um gap right of each column carries that column's vss line, tied
to the dummy ring at both ends, and one metal2 gate line for each bit that
the column holds (at most three), which fall to five metal3 gate buses above
the inverters. The point-symmetric placement of each bit, the ring of 28
dummies and the inner dummy beside the LSB are unchanged. The C array shrank
from 118.6 um by 97.9 um to 118.6 um by 88.6 um, because the row of
multi-finger switches and the plate buses are gone.

In the extracted core each unit's plate now carries 2.3 fF to 3.3 fF to vss,
0.4 fF to 1.2 fF to the plates beside it and 0.2 fF to 0.4 fF to the gate
lines, about 3.8 fF in all, and 2.1 fF to 2.4 fF to out. Most of what is left
is the plate's own metal3 over the substrate. The part to out is the metal4
contact strip over the plate, which Magic counts although capm shields it
(see the note on MIM top plates).

The capacitance on out against code was solved nodally from the whole
extracted core (``python3 -m kelf.plates build/extracted/kelf_core.spice``):
every wiring capacitance and every MIM by the kit's law at typical, out
driven, the plates of the set bits floating and every other net at AC ground.
The switches' junctions are left out. "No plate wiring" drops every wiring
capacitance that touches a plate. An earlier solve with its own conventions
gave 1.994 against 2.089 for the shared nets; the table uses one method for
both drawings.

+----------------------------------+--------------+----------------+-----------------+
| Extracted core                   | Shared nets  | Plate per unit | No plate wiring |
+==================================+==============+================+=================+
| C(0)                             | 5.955 pF     | 5.955 pF       | 5.883 pF        |
+----------------------------------+--------------+----------------+-----------------+
| C(31)                            | 2.973 pF     | 2.947 pF       | 2.856 pF        |
+----------------------------------+--------------+----------------+-----------------+
| C(0)/C(31)                       | 2.003        | 2.021          | 2.060           |
+----------------------------------+--------------+----------------+-----------------+
| Largest over smallest step of C  | 1.163        | 1.043          | 1.000           |
+----------------------------------+--------------+----------------+-----------------+

The own plates recover about a third of what the plate wiring took, 0.45% of
f0 span, and make the steps of C nearly even.

Codes on the extracted core
---------------------------

``python3 -m kelf.bench benches/codes.sp --corner CORNER --core
build/extracted/kelf_core.spice`` and ``python3 -m kelf.codes`` on its
folder, extracted core with kelf_bias and kelf_ref as schematics, each corner
at its own temperature and supply. The rows for the shared nets at the three
corners are those of Trim law, and those at tt_27C_1v80 and ss_85C_1v62 were
run again on the earlier extraction with the same commands, which gave the
same tt figures.

+---------------+-------------+------------+------------+------------+--------------+--------+
| Corner        | Plates      | Code 0     | Code 16    | Code 31    | Largest step | Span   |
+===============+=============+============+============+============+==============+========+
| tt_27C_1v80   | shared nets | 1.7934 MHz | 2.4699 MHz | 3.3336 MHz | 2.186%, 0-1  | 1.859  |
+---------------+-------------+------------+------------+------------+--------------+--------+
| tt_27C_1v80   | per unit    | 1.7934 MHz | 2.4785 MHz | 3.3430 MHz | 2.219%, 0-1  | 1.864  |
+---------------+-------------+------------+------------+------------+--------------+--------+
| ss_0C_1v62    | shared nets | 1.3988 MHz |            | 2.6265 MHz | 2.229%       | 1.878  |
+---------------+-------------+------------+------------+------------+--------------+--------+
| ss_0C_1v62    | per unit    | 1.3988 MHz | 1.9404 MHz | 2.6330 MHz | 2.238%, 0-1  | 1.882  |
+---------------+-------------+------------+------------+------------+--------------+--------+
| ff_85C_1v98   | shared nets | 2.3743 MHz |            | 4.3694 MHz | 2.166%       | 1.840  |
+---------------+-------------+------------+------------+------------+--------------+--------+
| ff_85C_1v98   | per unit    | 2.3743 MHz | 3.2696 MHz | 4.3841 MHz | 2.203%, 0-1  | 1.847  |
+---------------+-------------+------------+------------+------------+--------------+--------+
| ss_85C_1v62   | shared nets | 1.4080 MHz | 1.9540 MHz | 2.6594 MHz | 2.241%, 30-31| 1.889  |
+---------------+-------------+------------+------------+------------+--------------+--------+
| ss_85C_1v62   | per unit    | 1.4080 MHz | 1.9602 MHz | 2.6660 MHz | 2.273%, 0-1  | 1.894  |
+---------------+-------------+------------+------------+------------+--------------+--------+
| ff_0C_1v98    | per unit    | 2.3527 MHz | 3.2281 MHz | 4.3189 MHz | 2.172%, 0-1  | 1.836  |
+---------------+-------------+------------+------------+------------+--------------+--------+

Code 0 does not move, since every plate is switched to vss there. Code 31
rises by 0.25% to 0.34%. The span gained goes to the low end of the law: the
LSB, which lost the most to its plate line, now removes its whole unit, so the
step from code 0 to 1 is the largest at every corner, and the step from 30 to
31 falls (2.176% to 2.145% at tt). The largest step rises by 0.01% to 0.04%
and stays within 2.3% at the three corners and at both temperature crossings,
with the least room at ss_85C_1v62. The mismatch samples were not run on this
drawing. On the shared nets their largest step at tt was 2.241%, 0.05% above
the nominal. The law is no longer balanced (2.219% at the
bottom against 2.145% at the top at tt). A least-squares fit of the law to the
tt figures gives k = 0.0290 and m = 0.0146, and the balanced law of the same
span (k = 0.0279, m = 0.0149) would hold every step to 2.149%. A base of 31
units would bring k near there but raise code 0 by about 1.5%, so it needs the
fixed part and the units resized with it and code 16 re-centred; it was not
tried.

The brackets gain on the code 31 side only: code 31 at ss_0C_1v62 is 2.25%
above 2.575 MHz (2.00% before), at ss_85C_1v62 3.53% (3.28%), and code 0 stays 2.09%
below 2.425 MHz at ff_85C_1v98 and 2.98% at ff_0C_1v98.

Code 16 at tt_27C_1v80 moved from 2.4699 MHz to 2.4785 MHz, 0.86% below
2.5 MHz, since the recovered span lifts every code above 0.

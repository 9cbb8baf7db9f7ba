Plate lines of the C array
==========================

The schematic joins the bottom plates of all units of one bit into one net
(plate0 to plate4) with one switch per unit in parallel. The layout must
therefore run a line from every unit's bottom plate to its bit's bus below
the array. When a bit is off its plate floats, and every capacitance from that
plate to vss or to a plate that is switched on stays in series with the bit's
units. The bit then removes less than its units from C, and the shortfall is
not binary, so it shrinks the trim span of C and makes the code steps uneven.

The first routing dropped each plate on metal2 under the units below it, four
lines at a 0.48 um pitch in each column, onto metal3 buses at a 1 um pitch. The
second routing, which is kept, runs each line in a 3 um gap beside its column,
one 0.6 um track per row, so that no line passes under another unit's plate,
puts the buses at a 2 um pitch and places each bit's switch under the middle of
its units. Both were extracted with ``signoff extract`` on kelf_carray alone
(configuration of kind analog listing the block, schematic without its wire
loads, ccov 20 top plates, Magic's nominal values):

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

Each floating plate still carries about 6 fF per unit (plate4) to 8 fF per
unit (plate0), against 0.5 fF per unit and 0.5 fF in the schematic's wire
loads. Most of what is left is the bottom plates' own metal3 and the lines that
run side by side below the array, which the shared nets make unavoidable.

This is open. A schematic that gives every unit a plate node of its own with
its own switch, as the single switch per unit already suggests, would let
each switch sit beside its unit, so that a floating plate carries only its own
plate and a short stub, in proportion to the bit's units.

In the whole extracted core the couplings between floating plates show as a
small irregularity of the code steps. At tt_27C_1v80 the steps of the codes
bench wander by about ±0.05% around the smooth law where plate3 and plate4
(23.6 fF between them) or plate0 and plate1 (3.0 fF) change state together.
Every step stays within its limit, so this is noted and not cured. Shielding
the plate lines from each other with vss tracks would remove it.

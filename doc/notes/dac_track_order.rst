Track order in the DAC array
============================

Each unit sink of kelf_dac takes its drain to one of seven metal2 tracks over
the right half of its gate: nbias, the five group nets and tail. The order of
the tracks decides which stubs cross which tracks and how close the tail stubs
run to the gate.

The first order put tail at the left end, farthest from the drain, and nbias at
the right end. ``signoff extract`` on kelf_dac alone (configuration of kind
analog, schematic without its wire loads, Magic's nominal values) gave 85.2 fF
on tail, 33.7 fF of it to nbias and 30.5 fF to vss. Each base unit's drain stub
then ran 4 um over its own gate and under the nbias track.

The order kept puts nbias at the left end and tail next to the drain. The same
extraction gave 64.2 fF on tail, 17.3 fF to nbias and 27.1 fF to vss, against
the 30 fF wire load of the schematic. What remains is mostly the tail tracks
over the unit rows and the tail bus under the array.

Metal over the gates
--------------------

The tracks sit over the right half of each unit's gate (W = 2 um, L = 8 um,
16 um²). Each drain track first ran from the highest unit of its net in the
column down to the buses, and each nbias track from the lowest unit up to its
bus, so the metal2 over a gate grew down the array and with the number of
nets in the column, and the top row of dummies was bare. Point symmetry
cancels a linear gradient of that cover, not the rest.

Every one of the seven slots is now drawn in every column, dummy columns
included, over the whole height of the array. A drain track still continues
down to its bus and the nbias track up to its bus, and a slot that no unit of
its column uses is tied to the vss strap below the array. Every unit and
every dummy then has the same seven tracks over its gate. The cover was
measured on build/layout/kelf_core.gds with KLayout (metal2 AND the poly over
diffusion of each 16 um² gate in kelf_dac, ``make layout``, drawn layout):

+------------------------------+------------------+--------------+
| Gates                        | Before           | Now          |
+==============================+==================+==============+
| 65 inside the ring           | 0.60 to 3.60 um² | 4.20 um²     |
+------------------------------+------------------+--------------+
| 40 of the ring               | 0 to 3.00 um²    | 4.20 um²     |
+------------------------------+------------------+--------------+
| top row of the ring          | 0 to 0.60 um²    | 4.20 um²     |
+------------------------------+------------------+--------------+

The longer tracks add wiring to the DAC's nets. In the extracted core
(``make extract``) tail carries 109.5 fF against 93.2 fF before, 51.7 fF of it
to vss, and group4 87.4 fF against 67.3 fF. The codes bench at tt_27C_1v80 on
the extracted core moved by at most 0.01% at any code (code 31 3.3430 MHz
against 3.3433 MHz with the C array's change alone).

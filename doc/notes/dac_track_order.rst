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

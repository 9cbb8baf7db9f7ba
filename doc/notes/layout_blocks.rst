Drawn blocks of the core
========================

The core is drawn by one Magic script with the kit's device generators and its
own wires, with no router. ``make layout`` runs

::

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/kelf_core.tcl

which empties build/layout, draws each block as a cell of its own, places them
in kelf_core and writes the .mag files and one GDS for each cell there
(build/layout/kelf_core.gds for the core). The log goes to build/layout.log, and
the target fails when the script stops or writes no GDS. ``make layout-picture``
writes a PNG of the core with KLayout.

Conventions
-----------

Every block is drawn by one procedure, ``kelf::draw_NAME`` in layout/NAME.tcl,
into a cell named as its schematic subcircuit, so that it can be matched alone
against its schematic. layout/common.tcl holds the shared procedures.

- Sizes are read from the netlists in spice/. ``kelf::netlist FILE SUBCKT``
  returns the instances, and ``kelf::sized`` makes the generator cell for a group
  of instances that must share their model, w and l. A resized schematic is
  drawn by running the script again.
- Devices come from ``magic::gencell_create``. Their own shapes (contacts,
  rings, plates) are read back from the generated .mag, so no device dimension
  is typed into the script.
- Pins are labelled ports on metal2, 0.6 um square, touching the edge of the
  cell's bounding box, and numbered in the order of the subcircuit's ports.
  ``kelf::pin INSTANCE NAME`` returns a pin's rectangle as seen from the parent,
  and ``kelf::bounds INSTANCE`` the instance's bounding box, so that the top
  level places and wires blocks without typed coordinates.
- A MIM's bottom plate is metal3 and its top plate is capm, reached through a
  central contact strip on metal4 (see the note on MIM top plates). Top plates
  that join run on metal5. Plate lines are metal2 and bit buses metal3. Any
  metal3 that is not a bottom plate keeps 1.34 um from capm.

Blocks
------

+--------------+----------------+------------+--------------------------------------------------------------+
| Cell         | Size (um)      | Pins       | Contents                                                     |
+==============+================+============+==============================================================+
| kelf_carray  | 117.8 x 98.0   | vdd vss    | 3 fixed MIM units and 31 switched units in a 4 by 8          |
|              |                | out        | common-centroid array inside a ring of 28 dummies, with one  |
|              |                | trim4..0   | inner dummy beside the LSB; 5 multi-finger switches and 5    |
|              |                |            | inverters below the array                                    |
+--------------+----------------+------------+--------------------------------------------------------------+
| kelf_c1      | 76.7 x 56.1    | z vss      | C1 as 2 by 2 MIM units, Rs as 4 res_high_po segments in      |
|              |                |            | parallel between 2 dummies                                   |
+--------------+----------------+------------+--------------------------------------------------------------+
| kelf_r1      | 12.5 x 27.5    | w out vss  | the 4 segments of R1 in series between 2 dummies, in one     |
|              |                |            | guard ring                                                   |
+--------------+----------------+------------+--------------------------------------------------------------+

In kelf_carray every bit's units are point-symmetric about the centre of the
array. The bottom plates of the switched units are on their bit's plate net and
the top plates on out, so out carries top plates only. Dummies have both plates
on vss, so the match drops them. The trim pins and switch gates are at the
bottom edge, away from out, which leaves at the top left.

Checks
------

Each block was checked alone with a configuration of kind analog that lists
that cell only, against a copy of its schematic without the estimated wire-load
capacitors (R1 as a subcircuit kelf_r1 w out vss with the four segments of
kelf_core), with ``signoff run CONFIG --only drc,lvs`` and
``signoff extract CONFIG CELL``.

+--------------+-----------------------------+--------------------+
| Cell         | DRC (KLayout and Magic)     | LVS                |
+==============+=============================+====================+
| kelf_carray  | no violation                | match              |
+--------------+-----------------------------+--------------------+
| kelf_c1      | no violation                | match              |
+--------------+-----------------------------+--------------------+
| kelf_r1      | no violation                | match              |
+--------------+-----------------------------+--------------------+

Magic extracts the wiring capacitances below from each block alone (nominal
values, extracted layout). Couplings under 2 fF are left out.

+--------------+---------------------------+-----------+------------------------+
| Cell         | Between                   | Extracted | Schematic wire load    |
+==============+===========================+===========+========================+
| kelf_carray  | out and vss               | 93.2 fF   | 20 fF                  |
+--------------+---------------------------+-----------+------------------------+
| kelf_carray  | out and plate0..plate4    | 2.4, 4.7, | none                   |
|              |                           | 9.1, 18.3,|                        |
|              |                           | 36.7 fF   |                        |
+--------------+---------------------------+-----------+------------------------+
| kelf_carray  | plate0..plate4 and vss    | 3.4, 8.5, | 1, 1.5, 2.5, 4.5,      |
|              |                           | 17.7,     | 8.5 fF                 |
|              |                           | 30.8,     |                        |
|              |                           | 57.5 fF   |                        |
+--------------+---------------------------+-----------+------------------------+
| kelf_carray  | plate3 and plate4         | 23.4 fF   | none                   |
+--------------+---------------------------+-----------+------------------------+
| kelf_carray  | plate2 and plate4         | 11.5 fF   | none                   |
+--------------+---------------------------+-----------+------------------------+
| kelf_carray  | plate1 and plate4         | 5.2 fF    | none                   |
+--------------+---------------------------+-----------+------------------------+
| kelf_carray  | plate0 and plate1         | 3.0 fF    | none                   |
+--------------+---------------------------+-----------+------------------------+
| kelf_c1      | plate and vss             | 80.5 fF   | 10 fF                  |
+--------------+---------------------------+-----------+------------------------+
| kelf_c1      | z and vss                 | 3.3 fF    | none                   |
+--------------+---------------------------+-----------+------------------------+
| kelf_r1      | w and vss, out and vss    | 1.0 fF    | none                   |
+--------------+---------------------------+-----------+------------------------+

The capacitance on out and on the C1 plate includes the metal4 contact strip
over each MIM's own bottom plate, which Magic counts although capm shields it in
silicon (see the note on MIM top plates). The plate-to-plate couplings come from
the shared plate nets, which are open (see the note on the C array's plate
lines).

signoff/kelf_core.toml lists kelf_core with this layout and spice/kelf_core.spice,
whose .include lines signoff reads in, relative to the file that holds them.
Its codes bench runs with kelf_bias and kelf_ref from their schematics through
``[spice] include``. The core's own match, extraction and row need the OTA, the
DDA and the DAC drawn, and the wire loads taken out of the core's schematics.

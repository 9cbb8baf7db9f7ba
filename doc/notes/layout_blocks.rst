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
- A matched group of transistors is one generator device, a row of fingers
  with a dummy finger at each end. Two fingers of one device share each drain
  column, and ``kelf::arrange`` places these pairs mirror-symmetric about the
  middle of the row. ``kelf::fingers`` splits an instance into the fewest
  fingers that allow such an order, and the match merges them again. Every
  terminal of a dummy is on the net of its outer column, so the match drops it.
- Each column and gate of a row reaches a horizontal metal3 rail of its net
  through a metal2 stub, the columns on one side of the row and the gates on
  the other. Rows keep rails of their own, and rails of one net are tied on
  metal2 beside the rows (see the note on shared rails). vss runs along the
  bottom edge and vdd across the whole width, both on metal3, so that the top
  level can join them at either end.
- Low-threshold devices get their LVTN layer from Magic's own device types when
  the GDS is written, so no implant is drawn by hand.

Blocks
------

+--------------+----------------+------------+--------------------------------------------------------------+
| Cell         | Size (um)      | Pins       | Contents                                                     |
+==============+================+============+==============================================================+
| kelf_carray  | 118.6 x 88.6   | vdd vss    | 3 fixed MIM units and 31 switched units in a 4 by 8          |
|              |                | out        | common-centroid array inside a ring of 28 dummies, with one  |
|              |                | trim4..0   | inner dummy beside the LSB; a switch under each unit's       |
|              |                |            | bottom plate, 5 inverters below the array                    |
+--------------+----------------+------------+--------------------------------------------------------------+
| kelf_c1      | 76.7 x 56.1    | z vss      | C1 as 2 by 2 MIM units, Rs as 4 res_high_po segments in      |
|              |                |            | parallel between 2 dummies                                   |
+--------------+----------------+------------+--------------------------------------------------------------+
| kelf_r1      | 12.5 x 27.5    | w out vss  | the 4 segments of R1 in series between 2 dummies, in one     |
|              |                |            | guard ring                                                   |
+--------------+----------------+------------+--------------------------------------------------------------+
| kelf_dac     | 69.7 x 68.7    | vdd vss    | 61 unit sinks (30 base, 31 switched) in a common-centroid    |
|              |                | nbias tail | array of 13 rows of 5 with 4 spare dummies outermost, inside |
|              |                | trim4..0   | a ring of 40 dummies; buses below the array, then one slice  |
|              |                |            | of switches and inverter for each bit                        |
+--------------+----------------+------------+--------------------------------------------------------------+
| kelf_ota     | 29.7 x 69.9    | vdd vss    | input pair as 16 fingers between 2 dummies, pfet mirror as   |
|              |                | vp vn z    | 4 two-finger cells between 2 dummy cells, and above them its |
|              |                | tail       | 16 degeneration segments between 2 dummies                   |
+--------------+----------------+------------+--------------------------------------------------------------+
| kelf_dda     | 96.1 x 84.6    | vdd vss    | bias units in 2 rows, the sinks in 1 row and the tails with  |
|              |                | nbias z v  | their diode in another, each input pair as 8 fingers, the    |
|              |                | fb vref w  | lvt mirror as 8 and the second stage as 4, every row between |
|              |                |            | 2 dummies, and the Miller MIM with Rz above it               |
+--------------+----------------+------------+--------------------------------------------------------------+

The pins of the three transistor blocks lie on these edges.

+--------------+----------------------------------------------+----------------------+
| Cell         | Left edge                                    | Other edges          |
+==============+==============================================+======================+
| kelf_dac     | vdd, vss (bottom rail), nbias (top bus)      | tail right, trim4 to |
|              |                                              | trim0 at the bottom  |
+--------------+----------------------------------------------+----------------------+
| kelf_ota     | vdd, vss (bottom rail), vp, vn, tail         | z right              |
+--------------+----------------------------------------------+----------------------+
| kelf_dda     | vdd (top rail), vss (bottom rail), nbias, z, | w right              |
|              | v, fb, vref                                  |                      |
+--------------+----------------------------------------------+----------------------+

In kelf_carray every bit's units are point-symmetric about the centre of the
array. Each switched unit has its top plate on out and its bottom plate on a
net of its own, with its own switch under the plate (see the note on the C
array's plate lines), so out carries top plates only. The gap beside each
column carries a vss line and the gate lines of the column's bits. Dummies
have both plates on vss, so the match drops them. The trim pins and gate
buses are at the bottom edge, away from out, which leaves at the top left.

In kelf_dac, bit 0 sits at the centre of the unit array and every other
group is placed in pairs point-symmetric about it, the pairs spread over the
distance from the centre. An odd base would pair its last unit with an inner
dummy next to the centre; the base of 30 needs none. Each unit's drain and
gate reach metal2 tracks over the right of the unit, the tail track nearest
the drain and the nbias track farthest from it (see the note on the DAC's
track order). All seven tracks run over every unit and dummy of every column,
so every gate has the same metal over it. The drain tracks continue down to
the buses and the nbias tracks up to theirs, and unused ones end on vss. Sources, dummies and the shared unit rings are tied by a metal1
strap under each row. The switch slices sit below the buses where no track
comes down, and each trim line ends at its switch gates, so it meets the tail
only at the on switch.

The OTA's pair is ABAB BABA by pairs of fingers, which share a drain, and its
end dummies sit on tail. Every mirror device has a source of its own, so each
is a cell of its own with its drain between its two sources, and the cells'
rings are laid onto each other in the order diode, output, output, diode
between two dummy cells on vdd. The degeneration resistors are one row of
res_high_po_0p69 segments above them, four in series for each device in the
same order, with a dummy segment on the ring at each end. Their ends reach a
second set of rails, which is joined to the rails over the mirror beside the
rows, so that no drop from the resistors crosses one from the mirror. In kelf_dda each input pair is ABBA, the lvt mirror ABBA, and
the sink row places the two tails and the output sinks symmetric about its
middle, with the sink diode at one end beside a dummy on nd. The Miller MIM has
w on its top plate, as written, and cm on its bottom plate, which reaches Rz
through a metal3 tab.

Rz was first written as the generic sky130_fd_pr__res_high_po with w = 1 um,
a width that the kit's generator does not offer. It is now
sky130_fd_pr__res_high_po_0p69 with l = 6.4 um (3.54 kohm at tt in a one-line
operating-point run against 3.55 kohm before), drawn by the generator like
every other resistor.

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
| kelf_dac     | no violation                | match              |
+--------------+-----------------------------+--------------------+
| kelf_ota     | no violation                | match              |
+--------------+-----------------------------+--------------------+
| kelf_dda     | no violation                | match              |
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
| kelf_dac     | tail, all                 | 64.2 fF   | 30 fF                  |
+--------------+---------------------------+-----------+------------------------+
| kelf_dac     | tail and vss              | 27.1 fF   |                        |
+--------------+---------------------------+-----------+------------------------+
| kelf_dac     | tail and nbias            | 17.3 fF   | none                   |
+--------------+---------------------------+-----------+------------------------+
| kelf_dac     | tail and group4..group0   | 7.2, 2.6, | none                   |
|              |                           | 3.1, 3.4, |                        |
|              |                           | 3.0 fF    |                        |
+--------------+---------------------------+-----------+------------------------+
| kelf_ota     | z, all                    | 28.2 fF   | 20 fF                  |
+--------------+---------------------------+-----------+------------------------+
| kelf_ota     | z and vdd, mirror, tail,  | 9.3, 7.4, | none                   |
|              | vn                        | 5.4,      |                        |
|              |                           | 4.4 fF    |                        |
+--------------+---------------------------+-----------+------------------------+
| kelf_ota     | mirror, all               | 46.0 fF   | 15 fF                  |
+--------------+---------------------------+-----------+------------------------+
| kelf_ota     | tail, all                 | 27.5 fF   | 20 fF                  |
+--------------+---------------------------+-----------+------------------------+
| kelf_dda     | w, all                    | 43.4 fF   | 10 fF                  |
+--------------+---------------------------+-----------+------------------------+
| kelf_dda     | w and vss, cm, nd, a,     | 15.3,     | none                   |
|              | vdd, t2                   | 8.0, 7.3, |                        |
|              |                           | 4.1, 4.0, |                        |
|              |                           | 2.7 fF    |                        |
+--------------+---------------------------+-----------+------------------------+
| kelf_dda     | fb, all                   | 12.0 fF   | none                   |
+--------------+---------------------------+-----------+------------------------+
| kelf_dda     | fb and vss, vref, t2      | 3.2, 3.1, | none                   |
|              |                           | 2.0 fF    |                        |
+--------------+---------------------------+-----------+------------------------+

The capacitance on out and on the C1 plate, and that between w and cm, includes
the metal4 contact strip over each MIM's own bottom plate, which Magic counts
although capm shields it in silicon (see the note on MIM top plates). The kelf_carray and kelf_dac figures
were taken with the shared plate nets of the C array and the DAC's earlier
tracks; the C array's plates now carry about 3.8 fF a unit besides out (see
the note on the C array's plate lines).

With the extracted kelf_ota and kelf_dac, or the extracted kelf_dda, in place
of their schematics, the block benches gave the figures below at tt_27C_1v80
(``python3 -m kelf.bench DECK --corner tt_27C_1v80`` on copies of
benches/blocks/ota_gm.sp, dda.sp and dda_loop.sp whose includes name the
extracted netlists, with ideal bias as in those benches). No other corner was
run on the extraction.

+----------------------------------------+-------------+-------------+
| Figure                                 | Schematic   | Extracted   |
+========================================+=============+=============+
| OTA Gm at code 0, 16, 31 (uS)          | 91.3, 131.9,| 91.3, 131.9,|
|                                        | 168.8       | 168.8       |
+----------------------------------------+-------------+-------------+
| OTA Gm phase at 2.5 MHz, code 0, 16,   | -3.65,      | -3.80,      |
| 31 (deg)                               | -2.59,      | -2.69,      |
|                                        | -2.05       | -2.13       |
+----------------------------------------+-------------+-------------+
| OTA Gm·Rz, code 16                     | 57.1        | 56.7        |
+----------------------------------------+-------------+-------------+
| OTA mirror balance against VDD/2,      | 14.0, -8.4, | 19.8, -2.6, |
| code 0, 16, 31 (mV)                    | -23.6       | -17.9       |
+----------------------------------------+-------------+-------------+
| DDA lag at 2.5 MHz from z, from v (deg)| 1.27, 1.28  | 1.31, 1.32  |
+----------------------------------------+-------------+-------------+
| DDA loop phase margin, R1 into 5.4 pF  | 82.8        | 80.0        |
| (deg)                                  |             |             |
+----------------------------------------+-------------+-------------+

The extra OTA lag comes from the mirror node, which carries 31 fF more than its
wire load, and the mirror balance moves by 6 mV because the mirror is drawn as
fingers of half width.

signoff/kelf_core.toml lists kelf_core with this layout and spice/kelf_core.spice,
whose .include lines signoff reads in, relative to the file that holds them.
Its codes bench runs with kelf_bias and kelf_ref from their schematics through
``[spice] include``. kelf_core places the DAC, the OTA and the DDA below the
other blocks but does not wire them yet. The core's own match, extraction and
row need that wiring and the wire loads taken out of the core's schematics.

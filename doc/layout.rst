Layout of the core
==================

kelf_core is drawn by one Magic script, layout/kelf_core.tcl, with the kit's
device generators and its own wires. ``make layout`` draws every block as a
cell of its own (see the note on the drawn blocks of the core), places them and
wires the core, and writes build/layout/kelf_core.gds. ``make extract`` runs
``signoff extract signoff/kelf_core.toml kelf_core``, which writes the flat
netlist with its wiring capacitance to build/extracted/kelf_core.spice. Every
macro bench of signoff/kelf.toml and every make target of a bench simulates
that netlist, with kelf_bias and kelf_ref as schematics. ``CORE=`` on a make
target runs the schematic core instead. Neither the GDS nor the extracted
netlist is committed.

.. image:: kelf_core_layout.png

The picture is written by ``make layout-picture PICTURE=doc/kelf_core_layout.png``.

Floor plan
----------

The core is 239.2 um by 199.4 um (47709 um² in ``signoff run
signoff/kelf_core.toml --only drc,lvs``). The DAC, the OTA and the DDA sit in a lower row, in
that order from the left, above a vss rail. A channel of horizontal metal3
tracks at a 1.3 um pitch runs over the row and carries vss, vdd, nbias, vref,
in, fb, w, out, z and the five trim lines. The C array, R1 and C1 sit above the
channel. The trim lines rise from the DAC's pins over the DAC and reach the C
array's switch pins below its left half, so they stay left of out, z and w,
which run between the C array, R1, C1 and the DDA on the right.

========= ====== ===================================================
Port      Layer  Place
========= ====== ===================================================
vdd       metal3 left edge, channel track
vss       metal3 left edge, rail under the lower row
in        metal3 left edge, channel track
out       metal2 top edge, above R1's out pin
vref      metal3 left edge, channel track
nbias     metal3 left edge, channel track
w         metal3 right edge, channel track
fb        metal3 right edge, channel track
trim4..0  metal2 bottom edge, below the DAC's switch slices
========= ====== ===================================================

fb and w are separate ports, joined in kelf, so that the buffer_loop bench can
break the DDA's loop between them on the extracted core.

Matching
--------

The DAC's unit sinks form a common-centroid array inside a ring of dummies,
with bit 0 at the centre. The seven metal2 tracks of each column run over
every unit and dummy of the array, so every gate has the same 4.2 um² of metal
over it (see the note on the DAC's track order). Each bit's C units are
point-symmetric about the centre of the C array, inside a ring of dummies.
Each switched unit has a bottom plate of its own with its own switch under
it, so a floating plate carries only its own metal and a short stub (see the
note on the C array's plate lines). The OTA's pair is
interdigitated ABAB BABA by pairs of fingers, the DDA's pairs ABBA, each row
with a dummy finger at each end. R1 is four res_high_po_1p41 segments side by
side between two dummies. The switched C units are written top plate first
("out plate") and drawn so, with the bottom plates on the switch side and only
top plates on out.

Extracted loads
---------------

The schematics carried estimated wire loads before the core was drawn. The
extraction replaces them. Totals are every capacitance in the extracted
netlist that touches the net (Magic's nominal values, ``make extract`` at the
commit of this document).

====== ================== ============= ====================================================
Net    Schematic estimate Extracted     Largest parts of the extraction
====== ================== ============= ====================================================
out    80 fF              206 fF        114 fF to vss, 71 fF to the 31 plate nets, 8 fF to vref
z      60 fF              57 fF         17 fF to vss, 9 fF to vdd, 7 fF to the OTA mirror
w      40 fF              69 fF         34 fF to vss, 8 fF to the DDA's cm node, 6 fF to fb
====== ================== ============= ====================================================

out carries 0.13 pF more than estimated. Part of it is the metal4 contact strip
over each MIM's own bottom plate, which Magic counts although capm shields it
in silicon (see the note on MIM top plates), so the extraction is pessimistic
on out. The extra capacitance on out lowered f0 at every code, and
code 16 was re-centred on the extraction by the fixed part of the
C array (three squares of 21.11 um) and the DAC base (30 units). Code 16 now
gives 2.4725 MHz at tt_27C_1v80 (``python3 -m kelf.trim target --core
build/extracted/kelf_core.spice``), 1.1% below 2.5 MHz, which gives the two
bracket crossings equal margins (see Trim law).

Checks
------

``signoff run signoff/kelf_core.toml`` passes: no DRC violation in KLayout or
Magic, an LVS match, capacitance-only extraction, and core_code_step met on the
extraction (2.189% at tt_27C_1v80, 2.231% at ss_0C_1v62 and 2.168% at
ff_85C_1v98 against at most 2.5%). Its planted layout slip, one DAC unit's
drain drawn onto the tail, is caught by the match. ``make check`` draws the
layout before it runs signoff.

Layout
======

KELF's three blocks are drawn by Magic scripts in layout/ with the kit's device
generators and wires of their own: layout/kelf_core.tcl, layout/kelf_bias.tcl
and layout/kelf_ref.tcl, each writing build/layout/BLOCK.gds with its cells in
build/layout/BLOCK/. ``make layout`` draws all three. ``make extract`` runs
``signoff extract signoff/BLOCK.toml BLOCK`` for each, which writes the flat
netlist with its wiring capacitance to build/extracted/BLOCK.spice. Every row
of signoff/kelf.toml simulates the three extractions, and every make target of
a macro bench does the same unless ``CORE=`` asks for the schematics. Neither
the GDS nor the extracted netlists are committed.

Floor plan of the macro
-----------------------

The macro's floor plan was set before the bias and the reference were drawn,
with outlines that those two blocks had to fit (``python3
layout/floorplan.py doc/floorplan.png``, which also checks every drawn block
against its outline).

.. image:: floorplan.png

The bias sits at the lower left and the reference above it, with a 10 um
corridor between them and another between them and the core. The bias's
ports ena, nbias and pbias are on its top edge and the reference's ena, nbias,
vref and fb on its bottom edge, so nbias and vref stay in the horizontal
corridor and reach the core's left edge, where its channel of tracks carries
vdd, vss, enb, in, ena, vref and nbias. A vdd ring and a vss ring, 3 um wide,
run round the three blocks, and each block meets them at its left edge. in,
ena, vdd and vss are pins on the left edge, out on the top edge above R1, and
trim4 to trim0 on the bottom edge below the DAC.

========== ================== ================== ===========
Block      Outline (um)       Drawn (um)         Area (um²)
========== ================== ================== ===========
kelf_core  255.61 x 202.01    255.61 x 200.90    51352
kelf_bias  150 x 115          147.88 x 109.66    16216
kelf_ref   150 x 80           122.18 x 76.54     9352
macro      437.61 x 227.00                       99337
========== ================== ================== ===========

The macro's plan is 0.0993 mm², within the 0.11 mm² budget of the review's
finding P4. The routes between the blocks, the ring and the pins are drawn
with the macro itself.

The core
--------

The DAC, the OTA, the DDA and the enable cell sit in a lower row, in that order
from the left, above a vss rail. A channel of horizontal metal3 tracks at a
1.3 um pitch runs over the row and carries vss, enb, vdd, nbias, vref, in, ena,
fb, w, out, z and the five trim lines. The C array, R1 and C1 sit above the
channel. The trim lines rise from the DAC's pins over the DAC and reach the C
array's switch pins below its left half, so they stay left of out, z and w,
which run between the C array, R1, C1 and the DDA on the right.

The enable cell holds the core's inverter (ena to enb) and the DDA's two
power-down clamps, which reach the DDA's second-stage gate a and its sink
diode nd through two pins on the DDA's right edge. out's hold transistor sits
in a cell of its own beside out's riser, above the channel, so that out gains
no route; enb reaches it along its own channel track between vss and vdd. With
the enable devices the core grew from 239.25 um to 255.61 um wide, and code 16
moved by less than 0.01% (codes bench at tt_27C_1v80 on the extraction before
and after).

.. image:: kelf_core_layout.png

========= ====== ===================================================
Port      Layer  Place
========= ====== ===================================================
vdd       metal3 left edge, channel track
vss       metal3 left edge, rail under the lower row
in        metal3 left edge, channel track
out       metal2 top edge, above R1's out pin
ena       metal3 left edge, channel track
vref      metal3 left edge, channel track
nbias     metal3 left edge, channel track
w         metal3 right edge, channel track
fb        metal3 right edge, channel track
trim4..0  metal2 bottom edge, below the DAC's switch slices
========= ====== ===================================================

fb and w are separate ports, joined in kelf, so that the buffer_loop bench can
break the DDA's loop between them on the extracted core.

The DAC's unit sinks form a common-centroid array inside a ring of dummies,
with bit 0 at the centre. The seven metal2 tracks of each column run over
every unit and dummy of the array, so every gate has the same 4.2 um² of metal
over it (see the note on the DAC's track order). Each bit's C units are
point-symmetric about the centre of the C array, inside a ring of dummies.
Each switched unit has a bottom plate of its own with its own switch under
it, so a floating plate carries only its own metal and a short stub (see the
note on the C array's plate lines). The OTA's pair is interdigitated ABAB BABA
by pairs of fingers, the DDA's pairs ABBA, each row with a dummy finger at
each end. R1 is four res_high_po_1p41 segments side by side between two
dummies. The switched C units are written top plate first ("out plate") and
drawn so, with the bottom plates on the switch side and only top plates on
out.

The bias
--------

.. image:: kelf_bias_layout.png

The 160 nfet units form 16 rows between a dummy row above and below. Each row
holds five islands of two fingers on a shared drain, one pair of nbias diodes
(mn) and four pairs of ratio units (mk), with a dummy finger at each end. The
diode pair moves two places from row to row, so the pattern is point-symmetric
about the array's centre and both sides share one centroid. The pbias and degen
tracks on metal2 run the length of every row, so every gate has the same metal
over it. The 64 pfet units form eight rows of one diffusion each on shared vdd
sources, in the order mp mr mr mp and mr mp mp mr, mirrored about the middle,
with dummy fingers and dummy rows. Rb lies between two dummies beside the
lower of Rx's two tiers of 23 segments, all in one guard ring, and Rx's filter
capacitor lies over the resistors. The start-up and enable devices stand in
a line of their own above the pfet array, drawn from the schematic's nodes, so
a changed connection there is followed rather than refused.

======= ====== ===================================================
Port    Layer  Place
======= ====== ===================================================
vdd     metal3 left edge, rail along the pfet array
vss     metal3 left edge, rail along the nfet array
ena     metal4 top edge
nbias   metal4 top edge
pbias   metal4 top edge
======= ====== ===================================================

The reference
-------------

.. image:: kelf_ref_layout.png

The buffer's rows run from the bottom: the ten tail units with the bypass's
unit sink, the pair ABBA with four fingers a side and end dummies beside its
two cascodes, then the mirror ABBA with the bypass, precharge and divider
switch. Every row is wired on metal1 and metal2, so that the capacitors can
lie over them. Each divider half is cut into ten equal pieces (21 um above the
tap and 20.95 um below it, the lengths of the schematic), interleaved ABBA
with a dummy at each end in one guard ring, so both halves carry the same
number of contact heads. The filter resistor is a row of ten pieces beside
it. The kit's MIM generator stops at 30 um a side, so the filter capacitor is
six units of 26 um and the buffer's output capacitor two of 22.57 um, each
within 0.12% of the single square it replaced by the kit's area and perimeter
terms.

======= ====== ===================================================
Port    Layer  Place
======= ====== ===================================================
vdd     metal4 left edge
vss     metal4 left edge
ena     metal2 bottom edge
nbias   metal2 bottom edge
fb      metal2 bottom edge, left
vref    metal2 bottom edge, right, apart from fb
======= ====== ===================================================

Extracted loads
---------------

The schematics of the bias and the reference carried estimated wire loads
until they were drawn, and the extractions replace them. Totals are every
capacitance of the extracted netlist that touches the net (Magic's nominal
values, ``make extract`` at the commit of this document). Most of the bias's
load is the gate poly and field of its 224 long units and the coupling of the
metal2 tracks over them, about the same per unit as in the core's DAC.

======== ========= ========== ===================================================
Net      Estimate  Extracted  Largest parts of the extraction
======== ========= ========== ===================================================
nbias    20 fF     669.5 fF   383 fF to vss, 168 fF to pbias, 81 fF to degen
pbias    20 fF     537.8 fF   179 fF to vdd, 168 fF to nbias, 137 fF to degen
degen    10 fF     294.9 fF   137 fF to pbias, 81 fF to nbias, 76 fF to vss
half     10 fF     21.4 fF    10.7 fF to vss, 4.7 fF to filtered
filtered 10 fF     161.6 fF   137 fF to vss, 6.1 fF to cascode
vref     40 fF     56.4 fF    46 fF to vss, 5.5 fF to the buffer's mirror
cascode  10 fF     39.8 fF    26 fF to vss, 6.1 fF to filtered
hold     5 fF      70.2 fF    55 fF to vss, 5.4 fF to the buffer's tail
out      80 fF     205.1 fF   112 fF to vss, 9.0 fF to vref, 5.1 fF to z
z        60 fF     51.7 fF    17.5 fF to vss, 5.5 fF to in
w        40 fF     85.5 fF    43 fF to vss, 9.0 fF to the DDA's nd node
======== ========= ========== ===================================================

vref's 40 fF counts the reference's own estimate and kelf's wire load, which
stays in spice/kelf.spice until the macro is drawn. The loads on the bias and
reference are small against the nodes' own capacitors and gates, but the
drawn reference lowered f0 by 0.20% at every corner (codes bench at the three
corners, schematic against extracted reference), because at 2.5 MHz, above the
buffer's loop crossing, vref is held by its output capacitor and the extra
load on the buffer's inner nodes changes its impedance there. The drawn bias
moved f0 by +0.04%. Rb was shortened from 25.91 um to 25.83 um, which put
code 16 back at 2.4797 MHz at tt_27C_1v80 and code 31 at ss_0C_1v62 and
code 0 at ff_85C_1v98 within 0.03% of where they were (codes bench on the
three extractions).

out carries 0.13 pF more than its first estimate. Part of it is the metal4
contact strip over each MIM's own bottom plate, which Magic counts although
capm shields it in silicon (see the note on MIM top plates), so the
extraction is pessimistic on out.

Checks
------

``signoff run`` on signoff/kelf_core.toml, kelf_bias.toml and kelf_ref.toml
passes for each block: no DRC violation in the kit's manufacturing KLayout
deck or in Magic, an LVS match, capacitance-only extraction and the block's
own row on its extraction (CI run of Run times, 0.2 pF on out).

=========== ================================= =============================================
Block       Row                               Figures (tt_27C_1v80, ss_0C_1v62, ff_85C_1v98)
=========== ================================= =============================================
kelf_core   largest code step, at most 2.5%   2.244%, 2.284%, 2.196%
kelf_bias   start-up of a unit copy to 10%    1.85 µs, 2.22 µs, 1.55 µs
            of its live current, at most 5 µs
kelf_ref    vref against VDD/2, ±2 mV         −0.11 mV, −0.50 mV, +0.63 mV
=========== ================================= =============================================

The bias's start-up is the worse of a 1 µs supply ramp with ena rising with it
and ena rising on a steady supply after 18 µs low (benches/blocks/bias_wakeup.sp
on an ideal 10 pF and 2 pF gate load). The reference's row drives it from an
ideal unit current into a diode (benches/blocks/ref_vref.sp). The core's
planted layout slip, one DAC unit's drain drawn onto the tail, is caught by
its match, and each circuit fault of signoff/kelf.toml redraws every block
before it runs.

The kit's full KLayout deck (sky130A.lydrc) is not part of sign-off. Run
outside CI on the three GDS files with its front-end checks switched on (a
copy of the deck with FEOL set and one thread, kelf_core's row run again on
its layout with 29 DAC base units and the 20.0 um fixed C part), it reports
markers that the manufacturing deck, which signoff runs, does not:

========= ========== ========= ========= ============================================================
Rule      kelf_core  kelf_bias kelf_ref  What it reads
========= ========== ========= ========= ============================================================
capm.10   2263       469       2473      a MIM straddling nwell, poly, diffusion, tap, li or metal1
licon.7   86         62        28        tap enclosure of a contact by two opposite edges
m3.3ab    65         0         8         spacing of 0.4 um to metal3 wider than 3 um
m4.5ab    1          1         11        spacing of 0.4 um to metal4 wider than 3 um
licon.12  5          0         0         diffusion wider than 5.7 um without a contact
capm.2b   0          0         88        spacing of MIM bottom plates
capm.8    0          0         3         MIM spacing to a via
========= ========== ========= ========= ============================================================

capm.6, the deck's largest MIM side, reports nothing since the reference's
MIMs were split. None of these markers has been cleared or shown to be false,
and the item stands open in signoff/pending.

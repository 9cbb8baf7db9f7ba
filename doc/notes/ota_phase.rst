OTA phase lag at 2.5 MHz
========================

The Gm of kelf_ota lags by 2.6 degrees at 2.5 MHz at code 16 (3.6 degrees at
code 0 and 2.1 degrees at code 31), measured with z held at VDD/2. About half of
it is the doublet of the pfet mirror, whose node carries about 0.3 pF against a
gm of 91 uS. A mirror at L = 0.35 um and half the area cut the lag to 1.9
degrees, but Gm·Rz fell from 57 to 43, so it was not kept. The pair at L = 0.5 um
lagged 2.2 degrees, so L = 1 um adds about 0.4 degrees for its gain. The lag
falls with code because both the mirror's gm and the pair's fT rise with the
tail current.

The 202 Ω lead resistor in kelf_c1 gives 0.91 degrees of lead with 5.0 pF, so it
cancels about a third of the OTA lag before the DDA's lag is added. This is
open. Rs near 580 Ω would cancel the OTA alone at code 16.

Degenerated mirror
------------------

The mirror now has two devices a side (W = 16 um, L = 0.22 um), each on a
40 kOhm chain of res_high_po_0p69 from vdd (see the note on brackets under
mismatch). Degeneration raises the impedance of the mirror node, and the
smaller gate area lowers its capacitance, so the two nearly cancel. On
``benches/blocks/ota_gm.sp`` (schematic, ideal bias) the lag of Gm at 2.5 MHz
is:

=========== ======================= ======================
Corner      Before, codes 0, 16, 31 After, codes 0, 16, 31
=========== ======================= ======================
tt_27C_1v80 3.85°, 2.66°, 2.08°     3.27°, 2.54°, 2.19°
ss_0C_1v62  3.83°, 2.63°, 2.06°     3.40°, 2.69°, 2.34°
ff_85C_1v98 3.97°, 2.77°, 2.18°     3.28°, 2.51°, 2.14°
=========== ======================= ======================

The lag now falls less with code, because the resistor's share of the node
impedance grows with the current. The largest rise is 0.28° at code 31 and
ss_0C_1v62.

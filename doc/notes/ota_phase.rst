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

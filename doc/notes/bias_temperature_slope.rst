Bias temperature slope
======================

The first cut ran the beta multiplier's diode at the unit density of the bias convention (eight W=2 L=8 units at Iu each, inversion coefficient near 2). Iu times Rb then rose almost exactly as the thermal voltage, and an nfet_01v8_lvt pair device at gm/ID 24 fed by 49 units gave Gm times Rb a slope of only +0.034 %/K at tt. Changing the ratio of the degenerated side from 2 to 16 did not move it.

A second cut ran the core diode as a single W=2 L=8 unit carrying 8 Iu, near strong inversion, with a third pfet branch copying the core current into the eight-unit nbias diode. The slope rose to +0.088 %/K at tt (+0.077 %/K at ss, +0.105 %/K at ff) on the bias block bench. In the whole macro, however, the strong-inversion diode made Iu follow the transistor corner far more than 1/Rb does. The codes bench gave 2.538 MHz at code 0 at ff_85C_1v98 (at most 2.425 MHz allowed) and 2.531 MHz at code 31 at ss_0C_1v62 (at least 2.575 MHz), both in `make check` (schematic).

The bias is back at unit density, with the nbias diode itself as the multiplier's diode and the degenerated side of 32 units on Rb (res_high_po_1p41, l=142). The codes bench then gives 2.388 MHz at code 0 at ff_85C_1v98 and 2.605 MHz at code 31 at ss_0C_1v62 (schematic). The slope stays at +0.034 %/K, so f0 falls at 85 C. The drift row is met (worst -3.6% at tt, 85 C and 1.62 V, operate bench), and the plan's +0.1 %/K stays open in signoff/pending.

While the core diode was removed, its wire-load capacitor was left on the now empty node. That node made the operating point singular, ngspice fell back to gmin stepping, and the codes bench showed irregular steps of up to 3.3%. Removing the capacitor restored steps of 2.08%.

The slope was later raised by a means that does not follow the transistor
corner. The supply compensation resistor rx (see the note on the supply term
of f0) takes a fixed part of the current in Rb as a ratio of two high_po
resistors, and Iu rises faster with temperature to make up for it. With
8 units a side the bias block bench gave +0.103 %/K for Gm·Rb at
tt_27C_1v80, and +0.095 to +0.109 %/K over the other corners and the two
passive crossings. The bias now has 32 units a side and a compensation
resistor that takes a slightly larger part (see the note on the supply term
of f0), and the same bench (``python3 -m kelf.bench benches/blocks/bias.sp
--corner CORNER``, schematic) gives +0.114 %/K at tt_27C_1v80, +0.115 %/K at
ss_0C_1v62, +0.111 %/K at ff_85C_1v98, +0.120 %/K at ss_0C_1v62 with passives
low and +0.106 %/K at ff_85C_1v98 with passives high. The brackets were then re-checked on the extracted core at 0 C and
85 C of every corner (see Trim law).

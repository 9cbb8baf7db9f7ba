Bias temperature slope
======================

The first cut ran the beta multiplier's diode at the unit density of the bias convention (eight W=2 L=8 units at Iu each, inversion coefficient near 2). Iu times Rb then rose almost exactly as the thermal voltage, and an nfet_01v8_lvt pair device at gm/ID 24 fed by 49 units gave Gm times Rb a slope of only +0.034 %/K at tt. Changing the ratio of the degenerated side from 2 to 16 did not move it.

The core diode is now a single W=2 L=8 unit carrying 8 Iu, so it sits near strong inversion, and a third pfet branch copies the core current into the eight-unit nbias diode. The slope is +0.088 %/K at tt, +0.077 %/K at ss and +0.105 %/K at ff. The extra branch raises the supply current from 3.7 uA to 5.4 uA at tt, and Rb grows from l=142 to l=262.

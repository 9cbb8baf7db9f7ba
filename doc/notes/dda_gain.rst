Buffer DC gain
==============

The first cut of kelf_dda used L = 0.5 um for the pfet_01v8_lvt mirror, the second-stage pfet and the nfet_01v8 current units. Its loop gain at 10 Hz was 48.8 dB at tt_27C_1v80, short of the 60 dB target. At L = 0.5 um the lvt pfet has an intrinsic gain near 25, so the mirror and the second-stage pfet set the output conductance of both stages.

The mirror, the second-stage pfet and every nfet current unit now use L = 1 um, and the pfets run in strong inversion (gm/ID near 6) to keep their gate capacitance small. The gain is 61.5 dB at tt_27C_1v80, 61.1 dB at ss_0C_1v62 and 60.8 dB at ff_85C_1v98 (dda_loop bench).

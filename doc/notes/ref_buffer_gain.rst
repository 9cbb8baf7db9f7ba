Reference buffer gain
=====================

With an nfet_01v8 pair of W=16 L=8 and a pfet_01v8 mirror of W=16 L=4, the buffer's open-loop gain was 287 at tt, short of 300. The pair's output conductance set it (65 nS against 9 nS for the mirror). A pair of L=16 raised the gain only to 296 and cost 10 degrees of phase margin. A mirror of L=8 dropped the gain to 202, because its larger VSG takes drain voltage from the pair.

Halving the pair width to W=8 L=8 moves the pair to a higher density, where its intrinsic gain is larger. The gain is 303 at tt, 310 at ff and 295 at ss (``python3 -m kelf.bench benches/blocks/ref.sp --corner CORNER``, schematic, ideal bias), so the ss corner remains just short. The systematic error that the gain leaves is 1.2 mV at ss.

Later sweeps on the same bench at ss_0C_1v62 looked for the last 1.5%. A pair
of W=8 with a longer channel gave 298.0 at L=10, 298.9 at L=12 (306.7 at tt,
314.1 at ff, margin at least 78.7° on ``benches/blocks/ref_loop.sp``), 298.7
at L=14 and 298.0 at L=16, so the gain has a flat top below 300. A denser pair
lost gain (293.6 at W=6 L=8, 286.6 at W=4 L=8), a tail of 8 units in place of
10 gave 291.0, and a mirror of W=32 L=8 gave 174.4. The design keeps W=8 L=8,
since the best of these gains 1.1% and does not reach 300.

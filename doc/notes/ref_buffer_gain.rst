Reference buffer gain
=====================

With an nfet_01v8 pair of W=16 L=8 and a pfet_01v8 mirror of W=16 L=4, the buffer's open-loop gain was 287 at tt, short of 300. The pair's output conductance set it (65 nS against 9 nS for the mirror). A pair of L=16 raised the gain only to 296 and cost 10 degrees of phase margin. A mirror of L=8 dropped the gain to 202, because its larger VSG takes drain voltage from the pair.

Halving the pair width to W=8 L=8 moves the pair to a higher density, where its intrinsic gain is larger. The gain is 303 at tt, 310 at ff and 295 at ss, so the ss corner remains just short. The systematic error that the gain leaves is 1.2 mV at ss.

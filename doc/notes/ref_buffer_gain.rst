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

Headroom and the cascoded pair
------------------------------

The nfet_01v8 pair needed so much gate voltage at ss_0C_1v62 that its tail
kept only 138 mV of drain voltage against a saturation voltage of 84 mV
(operating point of ``benches/blocks/ref.sp``'s reference, schematic, ideal
bias), 54 mV above saturation against the 0.15 V that start-up and gain want.
An nfet_01v8_lvt pair of W=8 L=8 raised that to 147 mV and W=16 L=8 to
178 mV, but the gain fell to 195 and 186. The lvt pair's output conductance
is near 87 nS at 1 µA whatever its length, so widths of 4 to 32 µm and
lengths of 4 to 16 µm all gave 146 to 199. A pfet_01v8_lvt mirror gives the
pair more drain voltage but did not help either, because its own output
conductance is larger (84 to 183 over W=8 to 32 and L=2 to 8). The headroom
was therefore not the cause of the 295.5.

The pair is now cascoded. nfet_01v8_lvt cascodes of W=8 L=2 sit between the
pair and the mirror, with their gates on a tap of the divider at 0.65 of the
supply. The mirror is pfet_01v8_lvt, since the pfet_01v8 mirror holds its
diode node at 0.47 V at ss_0C_1v62 and would leave the mirror-side cascode
no drain voltage. Both halves of the divider are two segments, so that their
end resistances match. A tap with one extra segment end in the upper half
moved vref by 2 mV. The mirror's size trades gain against margin (sweep at
the cascode's gate of 0.65 VDD, ideal bias, schematic):

=========== ============= ============= ============= =============
Mirror      Gain, ss      Gain, ff      Margin, ss    Margin, ff
=========== ============= ============= ============= =============
8/2         199           223           81.8°         80.1°
4/4         688           794           79.2°         76.8°
8/4         492           568           78.6°         75.6°
16/4        389           450           77.2°         73.5°
4/8         1306          1522          73.2°         69.4°
8/8         1177          1363          71.4°         66.8°
16/8        938           1095          69.3°         64.5°
=========== ============= ============= ============= =============

The mirror of W=16 L=4 is kept. It has the gate area of the former
pfet_01v8 mirror, because the kit gives pfet_01v8_lvt a Vth mismatch
coefficient of 10.9 mV·µm against 5.9 mV·µm for pfet_01v8 (and 5.5 mV·µm
for nfet_01v8_lvt against 3.4 mV·µm). With W=16 L=4 the block
benches give the figures below (``python3 -m kelf.bench
benches/blocks/ref.sp --corner CORNER`` and ``benches/blocks/ref_loop.sp``,
schematic, ideal bias, and the tail's margin from an operating point of the
same reference).

============ ================ ========== ============= ==========
Corner       Tail above Vdsat Gain       vref error    Margin
============ ================ ========== ============= ==========
ss_0C_1v62   0.178 V          389.1      +0.36 mV      77.2°
tt_27C_1v80  0.278 V          420.6      +0.89 mV      75.5°
ff_85C_1v98  0.384 V          450.1      +1.66 mV      73.5°
============ ================ ========== ============= ==========

In the macro on kelf_bias, an operating point of kelf at code 16 with the
extracted core puts the tail at 0.272 V against a Vdsat of 0.077 V at
ss_0C_1v62, 0.195 V above it, where the nfet_01v8 pair left 0.148 V against
0.077 V.

The former buffer gave 295.5, 303.1 and 309.8 with errors of −1.18, −0.65
and −0.00 mV and margins of about 80°. The error now comes from the mirror's
output conductance, since the mirror's diode and output sit at different
voltages at ff, and it spans 1.3 mV against 1.2 mV before.

In the macro the reference_loop bench (``python3 -m kelf.bench
benches/reference_loop.sp --corner CORNER --core
build/extracted/kelf_core.spice``, then ``python3 -m kelf.loop 16``) gives
77.8° at tt_27C_1v80, 79.5° at ss_0C_1v62 and 75.5° at ff_85C_1v98, and
78.7°, 76.3°, 75.2°, 76.9° and 78.3° at ss_85C_1v62, ff_0C_1v98,
ff_85C_1v62, ss_0C_1v62_passives_low and ff_85C_1v98_passives_high, each
with one falling crossing near 1 to 1.5 MHz.

Offset
------

Over mismatch seeds 1 to 8 at tt_27C_1v80 (``python3 -m kelf.bench
benches/offset.sp --corner tt_27C_1v80 --seed N --core
build/extracted/kelf_core.spice``, DDA of 18 sinks) the output offset has a
mean of +0.75 mV and a standard deviation of 2.15 mV with the W=16 L=4
mirror, and +0.48 mV and 2.24 mV with W=8 L=4. The former buffer and DDA
gave −0.36 mV and 1.33 mV on the same seeds. The seeds do not draw the same
devices once devices are added ahead of the core, so the OTA's draws differ
too, and the 40 samples of the sign-off run (−6.85 to +6.23 mV at three
sigma) put the former design's standard deviation near 2.2 mV. Eight samples therefore cannot tell the two apart,
and the offset row's 40 samples are the check.

Rising crossing of the buffer's loop
====================================

The buffer_loop bench breaks the DDA's loop at its fb port inside the whole
macro, so the return ratio that it reads also holds the resonator's own loop
through the Z input. With the DDA's gain A and the path from w back to z,
K(s) = Gm/(s·C1·(1 + s·R1·C)), the return ratio is

.. math::

   L(s) = \frac{A(s)}{1 + A(s)\,K(s)} \approx \frac{s C_1 (1 + s R_1 C)}{G_m}

below the DDA's own crossing. At DC the OTA's output resistance holds it at
1/(Gm·Rz), about −35 dB. It then rises through 0 dB near f0 and falls again
through 0 dB at the DDA's unity-gain frequency, near 140 MHz. At the rising
crossing its phase is 90° + atan(ω·R1·C), and ω·R1·C there is close to Q, so
its distance from 180° is about 90° − atan(Q), 34° at Q = 1.5. That crossing
is the resonator's pole pair seen from the buffer's port. It is set by the
specification's Q and is not a margin of the buffer.

kelf/loop.py reads the phase at every 0 dB crossing in both directions. A
falling crossing is judged against lag and a rising one against lead, each as
the distance from 180°. pm_deg is the worst falling crossing, the buffer's own
margin that buffer_stability holds to 60°. The worst rising crossing is printed
as rising_pm_deg with its frequency rising_mhz, and gates nothing. Q after trim
is held by its own rows.

On the extracted core at ff_85C_1v98 before R1 was lengthened (``python3 -m
kelf.bench benches/buffer_loop.sp --corner ff_85C_1v98 --core
build/extracted/kelf_core.spice``, then ``python3 -m kelf.loop 0 16 31``), the
loop rose through 0 dB at 2.10, 2.93 and 3.88 MHz at codes 0, 16 and 31, 35.0°,
33.2° and 35.5° from 180°, and fell through it at 143.2 MHz with 62.2°.

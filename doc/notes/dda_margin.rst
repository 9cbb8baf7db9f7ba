Buffer compensation
===================

With the L = 1 um pfets and a 2 kOhm nulling resistor (res_high_po, 1 um by 5 um), the phase margin of kelf_dda was 61° with R1 into the 5.4 pF node and 56° with w lightly loaded, at tt_27C_1v80. The resistor was near 1/gm of the second stage, so its zero sat too far out to help against the output pole and the mirror doublet.

A larger resistor moves the zero down near the output pole. At the currents of that version, 4.3 kOhm gave 80° with the resonator load and 73° lightly loaded, while 6.9 kOhm gave 66° and 39°, so the light-load case sets the upper end. After the currents were raised by 1.5 (see the note on phase lag), the resistor became 3.6 kOhm (1 um by 10 um).

Margin in the macro
-------------------

The block bench holds the far end of R1 at AC ground, so it read about 80° while the buffer_loop bench, which breaks the loop at the DDA's fb port inside the whole macro, read 62.1° at ff_85C_1v98 and 63.1° at ff_0C_1v98 with 14 sinks (150 µA) and a 46/1 second stage. The loop crosses 0 dB near 140 MHz, where the output pole on w and the gate load on a set the phase. Each try below was drawn and extracted (``make extract``), then run with ``python3 -m kelf.bench benches/buffer_loop.sp --corner CORNER --core build/extracted/kelf_core.spice`` and ``python3 -m kelf.loop 0 16 31``. The offset and the lag come from ``benches/blocks/dda.sp`` (schematic, ideal bias).

============================= ============ ============ =============== ============
Second stage                  ff_85C_1v98  ff_0C_1v98   Offset, tt, ss  Lag, tt
============================= ============ ============ =============== ============
14 sinks, 46/1, mirror 12/1   62.1°        63.1°        +0.24, +0.09 mV 1.274°
18 sinks, 46/1, mirror 12/1   65.2°        66.3°
18 sinks, 58/1, mirror 12/1   63.4°        64.8°
18 sinks, 40/1, mirror 12/1   66.2°        67.1°
18 sinks, 36/1, mirror 12/1   67.0°        67.7°        −2.53, −2.57 mV
18 sinks, 40/1, mirror 8.5/1  67.1°        67.7°        −0.03, −0.15 mV 1.266°
18 sinks, 36/1, mirror 7.6/1  68.1°        68.5°        +0.00, −0.12 mV 1.270°
============================= ============ ============ =============== ============

Four more sinks (about 43 µA) move the output pole out and give about 3°. A wider second stage loses margin, because its gate capacitance loads a, and a narrower one gains it. A narrower second stage alone runs at a higher density than the mirror, so a sits lower than m and the first stage takes a systematic offset of about 2.5 mV. The mirror is therefore narrowed with it to the same density (190 µA in 36 µm against 40 µA in 7.6 µm), which brings the offset back to the first cut's.

The last row is kept. With it the buffer_loop bench gives the figures below
at every corner and crossing (extracted core, worst of codes 0, 16 and 31,
with the cascoded reference and its mirror at W=8 L=4).
The rising crossing is the resonator seen from the DDA's port, near f0, and
its phase follows Q, so it is reported and not designed for.

=========================== =========== ========= ================= ============
Corner or crossing          Margin      Crossing  Rising crossing   Its phase
=========================== =========== ========= ================= ============
tt_27C_1v80                 75.0°       114 MHz   2.20 MHz          35.5°
ss_0C_1v62                  81.9°       91 MHz    1.70 MHz          37.2°
ff_85C_1v98                 68.1°       145 MHz   2.94 MHz          33.4°
ss_85C_1v62                 80.4°       102 MHz   1.74 MHz          36.0°
ff_0C_1v98                  68.5°       134 MHz   2.87 MHz          34.6°
ff_85C_1v62                 68.5°       137 MHz   2.93 MHz          33.5°
ss_0C_1v62_passives_low     67.8°       131 MHz   2.92 MHz          34.7°
ff_85C_1v98_passives_high   81.2°       105 MHz   1.72 MHz          35.9°
=========================== =========== ========= ================= ============

On the block benches (schematic, ideal bias) the lag at 2.5 MHz is 1.270°
at tt_27C_1v80, 1.391° at ss_0C_1v62 and 1.242° at ff_85C_1v98, against
1.274°, 1.387° and 1.25° before, and ``benches/blocks/dda_loop.sp`` gives
88.5°, 92.0° and 79.8° with R1 as the load and 82.3°, 80.9° and 74.7° with w
lightly loaded at the same corners. The macro draws 319.3 µA at
tt_27C_1v80 and code 16 against 277.5 µA before, measured over the last
5 µs of a 20 µs transient of kelf on the extracted core. Together with the
cascoded reference (its mirror then at W=8 L=4), the codes bench at
tt_27C_1v80 (``make codes``, extracted core) moves f0 up by 0.37% to 0.43%
at every code, and Q near 2.5 MHz from 1.604 to 1.600 (code 17). The
largest step is 2.194% against 2.187%.

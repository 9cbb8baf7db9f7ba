Reference start-up
==================

After a 1 µs supply ramp the bias is live by 1.5 µs, but vref can
follow its filtered input only once that input is above the pair's gate
voltage, and it then settles with the divider's RC filter. With the
nfet_01v8 pair vref stayed below 40 mV until 3.5 µs at ss_0C_1v62. With the
cascoded nfet_01v8_lvt pair (see the note on reference buffer gain) it
leaves 46 mV at 2.0 µs and tracks the filter from about 4 µs
(``benches/startup.sp`` with vref and the filter node saved, extracted core).
The settling time stayed at 9.05 µs at ss_0C_1v62, because
the last 5 mV is the filter's own tail. Its time constant is 1.5 times a
divider half times the filter capacitor, near 1.9 µs at ss_0C_1v62, and
vref needs about five of them.

With the 70 by 70 µm filter capacitor the startup bench gave the figures of
the first column, and ff_85C_1v98 with the passives high missed the 10 µs
budget, as it already did with the nfet_01v8 pair (10.18 µs). The capacitor
is now 64 by 64 µm, which moves the filter's pole from 106 kHz to 127 kHz
at tt_27C_1v80 (86 to 103 kHz at ss_0C_1v62). By hand, the thermal noise
of the divider and filter resistor (about 150 kΩ) reaches vref at f0 with
about 3 nV/√Hz, small beside the 60 to 100 nV/√Hz at out.

=========================== ============= =============
Corner or crossing          70 by 70 µm   64 by 64 µm
=========================== ============= =============
tt_27C_1v80                 7.39 µs       6.20 µs
ss_0C_1v62                  9.05 µs       7.60 µs
ff_85C_1v98                 5.95 µs       4.94 µs
ss_85C_1v62                 9.56 µs       7.97 µs
ff_0C_1v98                  5.67 µs       4.71 µs
ff_85C_1v62                 5.73 µs       4.76 µs
ss_0C_1v62_passives_low     5.28 µs       4.38 µs
ff_85C_1v98_passives_high   10.25 µs      8.55 µs
=========================== ============= =============

Each figure is settle_us of ``python3 -m kelf.bench benches/startup.sp
--corner CORNER --core build/extracted/kelf_core.spice`` and ``python3 -m
kelf.startup 1 100`` with SIGNOFF_DIR set to the run folder, on the
extracted core with the DDA of 18 sinks. The 1 µs ramp sets every figure
(the 100 µs ramp settles within 2.2 µs). The second column was run with the
reference's mirror at W=8 L=4. Its four slowest rows were repeated with the
mirror at W=16 L=4, as kept, and moved by less than 0.01 µs.

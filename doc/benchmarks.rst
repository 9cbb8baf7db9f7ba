Run times
=========

These are measured figures, not gates. They come from one run of .ci/run in a
fresh clone with an empty HOME on the 8-core development machine.

========================================= ==========
Step                                      Wall time
========================================= ==========
whole .ci/run (packages, pytest, signoff) 2 min 37 s
signoff run signoff/kelf.toml, spec group 150 s
========================================= ==========

The spec group ran the trim, operate, codes and offset benches at the three
corners, the operate bench at the four supply and temperature combinations of
each corner, and 10 (trim, codes) or 40 (offset) mismatch samples at typical.
The CPU time of the whole run was 19 min 20 s.

Run times
=========

These are measured figures, not gates. They come from one run of .ci/run in a
fresh clone with an empty HOME on the 8-core development machine, at commit
100b554, with the core drawn and extracted. Three other simulation jobs shared
the machine during the run, so the wall times are longer than on an idle
machine.

========================================== ===========
Step                                       Wall time
========================================== ===========
whole .ci/run (packages, layout, pytest,   17 min 56 s
signoff on both configurations)
pytest                                     15 s
signoff run signoff/kelf.toml, spec group  857 s
signoff run signoff/kelf.toml, faults      128 s
signoff run signoff/kelf_core.toml         about 90 s
========================================== ===========

The spec group ran the trim, operate, codes, offset, buffer_loop,
reference_loop and startup benches at the three corners, the operate bench at
the four supply and temperature combinations of each corner, the codes bench
at 0 C and 85 C of each corner, and 10 (trim, codes) or 40 (offset) mismatch
samples at typical. The core's configuration ran DRC in KLayout and Magic, LVS,
the extraction and core_code_step. The CPU time of the whole run was
100 min 34 s.

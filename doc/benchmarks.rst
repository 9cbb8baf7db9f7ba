Run times
=========

These are measured figures, not gates. They come from one run of .ci/run in a
fresh clone with an empty HOME on an 8-core machine, at commit f0e4d97, with
kelf_core, kelf_bias and kelf_ref drawn and extracted, the trim logic in the
loop of the trim bench, the model bench, the stock flow of kelf_trim, the
power-down bench, the two bracket rows over mismatch at the slow and fast
corners and the two rows with 1 fF on out. Beside it ran a few single-thread
simulations of at most about a minute each and one pytest run of 31 s. The
run's folder was /tmp/ci.GRWp; its wall time is the difference of two ``date
+%s`` stamps taken before and after .ci/run.

========================================== ===========
Step                                       Wall time
========================================== ===========
whole .ci/run (packages, layout, pytest,   20 min 24 s
signoff on four configurations)
pytest (278 tests)                         33 s
signoff run signoff/kelf.toml, spec group  874 s
signoff run signoff/kelf.toml, faults      230 s
signoff run signoff/kelf_core.toml         pex 4 s, lvs 4 s, drc 8 s, spec 45 s,
                                           faults 9 s
signoff run signoff/kelf_bias.toml         pex 4 s, lvs 4 s, drc 11 s, spec 15 s
signoff run signoff/kelf_ref.toml          pex 1 s, lvs 1 s, drc 5 s, spec 2 s
========================================== ===========

The spec group ran 31 rows: the trim bench (kelf_trim in the loop through
d_cosim), the operate, codes, offset, buffer_loop, reference_loop, startup,
powerdown and model benches at the three corners, the operate bench at the
four supply and temperature combinations of each corner, the codes bench at
0 C and 85 C of each corner, with 1 fF on out at each corner and at six
temperature and supply points of ff_85C_1v98, 10 (trim, codes) or 40
(offset) mismatch samples at typical, 10 mismatch samples of the codes bench
at ss_0C_1v62 and at ff_85C_1v98, and the logic benches and the flow once
each. The faults group reran the rows of four planted faults. Every
configuration ended in SIGNOFF PASS. The CPU time of this run was not
measured. The plan's budget for CI on 8 cores is at most 25 minutes.

At commit 28ac919, before the two rows with 1 fF, the whole .ci/run took
18 min 52 s (spec group 812 s, faults 226 s), and at commit 4bc5f32 with the
same netlists and the former target phase 21 min 48 s (spec group 1034 s,
faults 170 s); that difference was not traced. The spec group at 28ac919 took
2.1 times as long as at commit a45e63c. Every macro bench since simulates the
extracted bias (224 long units with 1.6 pF of wiring) and reference, and the
power-down bench adds a 67 µs transient at each corner; how the time divides
between them was not measured.

Run at commit a45e63c, with the core drawn and the bias and reference as
schematics:

========================================== ===========
Step                                       Wall time
========================================== ===========
whole .ci/run (packages, layout, pytest,   8 min 51 s
signoff on both configurations)
pytest (209 tests)                         17 s
signoff run signoff/kelf.toml, spec group  396 s
signoff run signoff/kelf.toml, faults      78 s
signoff run signoff/kelf_core.toml         about 38 s (pex 2 s, lvs 2 s,
                                           drc 5 s, spec 25 s, faults 4 s)
========================================== ===========

At commit 615ca3c the whole .ci/run took 12 min 42 s in a fresh clone; the
times of its steps were not kept in this checkout.

Earlier run at commit 5b234e0, before the review's repairs and the bracket
rows over mismatch:

========================================== ===========
Step                                       Wall time
========================================== ===========
whole .ci/run (packages, layout, pytest,   11 min 20 s
signoff on both configurations)
pytest (197 tests)                         23 s
signoff run signoff/kelf.toml, spec group  480 s
signoff run signoff/kelf.toml, faults      128 s
signoff run signoff/kelf_core.toml         about 55 s (pex 3 s, lvs 3 s,
                                           drc 8 s, spec 35 s, faults 6 s)
========================================== ===========

The spec group ran the trim bench (kelf_trim in the loop through d_cosim),
the operate, codes, offset, buffer_loop, reference_loop, startup and model
benches at the three corners, the operate bench at the four supply and
temperature combinations of each corner, the codes bench at 0 C and 85 C of
each corner, and 10 (trim, codes) or 40 (offset) mismatch samples at typical,
together with the logic benches and the flow once each. The faults group
reran the rows of three planted faults. The core's configuration ran DRC in
KLayout and Magic, LVS, the extraction and core_code_step, and its one
planted fault. The CPU time of the whole run was 60 min 39 s (user 59 min 10 s,
system 1 min 29 s). Both configurations ended in SIGNOFF PASS.

The bias has had 32 units a side since commit 32d3bb1, against 8 before. On
this machine the operate bench at tt_27C_1v80 (``python3 -m kelf.trim operate
--core build/extracted/kelf_core.spice``) took 58 s with the 32-unit bias and
47 s with the 8-unit bias of commit 6ad6c43, the two run side by side, so the
larger bias costs about a quarter more simulation time.

Earlier runs: at commit 0b6f3cc the whole .ci/run took 7 min 0 s (spec group
301 s, faults 66 s, CPU time 32 min 5 s), measured before this checkout, on a
machine whose speed was not compared with this one. At commit 66aedf8 the same
steps took 17 min 35 s (spec group 826 s, faults 152 s, CPU time 91 min 53 s),
and at commit 100b554, before the logic, the model and the flow were added,
17 min 56 s while three other simulation jobs shared the machine.

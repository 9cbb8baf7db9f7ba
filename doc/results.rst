Results of the extracted macro
==============================

Every figure here comes from the whole macro with kelf_core extracted from its
layout (``make extract``) and kelf_bias and kelf_ref as schematics. The rows of
sign-off, at tt_27C_1v80, ss_0C_1v62 and ff_85C_1v98 and over the mismatch
samples, are in the README. This document holds the runs made outside CI.

Crossings
---------

``make crossings`` runs the codes, startup, buffer_loop and reference_loop
benches once at each crossing of the specification's ranges, each in its own
folder under build/crossings/. The margin is the distance of the nearer
bracket from the design budget (2.40 MHz for code 0, 2.60 MHz for code 31),
with the distance from the specification's limit (2.425 and 2.575 MHz) in
parentheses. Q at 2.5 is the Q of the code whose f0 lies nearest 2.5 MHz.

============================== ========== ========== ============ ========= ===========================
Crossing                       Code 0     Code 31    Largest step Q at 2.5  Margin of the nearer bracket
============================== ========== ========== ============ ========= ===========================
ss_85C_1v62                    1.4032 MHz 2.6522 MHz 2.245%       1.496     2.01% (3.00%), code 31
ff_0C_1v98                     2.3625 MHz 4.3248 MHz 2.138%       1.611     1.56% (2.58%), code 0
ff_85C_1v62                    2.3633 MHz 4.3554 MHz 2.171%       1.654     1.53% (2.54%), code 0
ss_0C_1v62_passives_low        2.3922 MHz 4.3836 MHz 2.142%       1.594     0.33% (1.35%), code 0
ff_85C_1v98_passives_high      1.3889 MHz 2.6246 MHz 2.247%       1.490     0.95% (1.93%), code 31
============================== ========== ========== ============ ========= ===========================

Every crossing meets the bracket and step limits. The two passive crossings
keep the least, and code 0 at ss_0C_1v62 with passives low keeps 0.33% to the
budget.

============================== =============
Input          Output offset
============== =============
VDD/2 − 50 mV  +0.25 mV
VDD/2          −0.62 mV
VDD/2 + 50 mV  −1.48 mV
============== =============

The output offset moves by about 1.7% of the input's move, against a limit of
±15 mV.

Supply term
-----------

``make supply-trace`` (tt_27C_1v80, code 16) gives +0.224% of f0 between
1.62 V and 1.98 V with every rail moved, made of −1.243% from kelf_bias,
+0.390% from kelf_ref and +1.107% from kelf_core, and a slope of +0.0076 %/K
from 0 C to 85 C (see the note on the supply term of f0).

Model
=====

kelf/model.py holds the resonator as a small nodal network of its fitted
blocks. The OTA pushes Gm(s)·(vref − out) into z, with
Gm(s) = Gm0(code)/(1 + s·τ), and z carries the OTA's output resistance Rz,
its port capacitances (Cz among them) and Rs in series with C1. The DDA is a
source β+(s)·z − β−(s)·in + βref(s)·vref behind Ro + s·Lo at w, with each
β(s) = β/(1 + s·τβ). R1 runs from w to out, which carries C(code), the OTA's
inverting input and the 0.2 pF load. The units of each bit of the C array
share one plate node, with the switches' on resistance or off capacitance
below it; in the layout every unit has a plate and a switch of its own, and
the extracted wiring of a bit's plates is summed onto its node. vref
is the output of kelf_ref, an admittance s·Cref + Gref/(1 + s·τref). The
extracted capacitance on out, z, w, vref and the plates, and between them, is
read from the extracted kelf_core. With ideal blocks (β+ = β− = 1, Rz
infinite, τ = 0, no port or wiring capacitance, vref an AC ground) the
network reduces to

.. math::

   H(s) = \frac{-s/(R_1 C)}{s^2 + s/(R_1 C) + G_m/(R_1 C_1 C)}

which tests/test_model.py checks within 0.1%, together with the move of f0
and Q when a single parameter is doubled. f0 is the peak of \|H\|.

The output noise at f0 sums the OTA's current noise into z, the DDA's
voltage noise at w and kelf_ref's noise, each from a .noise run of its block,
and the thermal noise of R1, Rs and the 1 kΩ source. The offset comes from
.op runs of the blocks, closed through the loop's DC gain.

The reference in the resonator
------------------------------

vref is not an AC ground. kelf_ref's output impedance is about 55 kΩ at DC
and 29 kΩ at 2.5 MHz, and the gates of the OTA and of the DDA's reference
pair couple about 8% of out onto it at f0. In the macro at tt_27C_1v80, vref
held at AC ground moves f0 by +0.4% to +2.2% over the codes and lowers Q from
about 1.60 to 1.40. A model with vref at ground missed the transistors by up
to 2.04%, so vref is a node of the network. Q therefore depends in part on
the reference buffer's output impedance, which its 2.2 µA tail and its output
capacitor set.

Fit
---

``make model-fit CORNER=ss_0C_1v62`` runs the block benches
benches/blocks/model_ota.sp, model_dda.sp, model_carray.sp and model_ref.sp
on the blocks at that corner, biased by kelf_bias, fits the parameters and
writes build/model/CORNER/fit.json. The command bench ``model`` of
signoff/kelf.toml runs the same fit at each corner of sign-off on the
extracted blocks, then simulates the whole macro on the transistors at codes
0, 16 and 31. It prints f0_error_pct, the
worst f0_model/f0_transistors − 1, and every fitted parameter.

Agreement, from the model bench of ``signoff run signoff/kelf.toml`` in the
CI run of Run times at commit f0e4d97 (model against the extracted blocks):

============ ======== ======== ======== ============ =======================
Corner       Code 0   Code 16  Code 31  f0_error_pct Q at code 16, model
                                                     against transistors
============ ======== ======== ======== ============ =======================
tt_27C_1v80  +0.273%  +0.402%  +0.383%  0.4018       1.594 against 1.613
ss_0C_1v62   +0.172%  +0.273%  +0.313%  0.3125       1.517 against 1.532
ff_85C_1v98  +0.340%  +0.441%  +0.327%  0.4413       1.706 against 1.730
============ ======== ======== ======== ============ =======================

The model reads f0 0.17% to 0.44% high and its Q at code 16 1.0% to 1.4% low.
At commit a45e63c, with the bias and the reference as schematics, it read
0.07% to 0.13% high. Drawing the reference lowered the transistors' f0 by about 0.2%
(see Layout), and the model's form of the reference's output, s·Cref +
Gref/(1 + s·τref), now fits the extracted buffer within 1.35% to 3.01% up to
5 MHz rather than closely, which is the likely share of the difference; no run
has separated it. Before the review's repairs the error grew towards code 31
(−0.25% at ff_85C_1v98, commit 5b234e0); it no longer does.

Fitted parameters from the same runs:

====================== ============ ============ ============
Parameter              tt_27C_1v80  ss_0C_1v62   ff_85C_1v98
====================== ============ ============ ============
Gm0 at code 0          81.3 µS      69.2 µS      99.0 µS
Gm0 at code 16         121.3 µS     103.2 µS     148.0 µS
Gm0 at code 31         157.4 µS     133.7 µS     192.2 µS
τ at code 16           2.61 ns      3.07 ns      2.13 ns
Rz at code 16          439 kΩ       507 kΩ       358 kΩ
Cz at code 16          66.5 fF      71.9 fF      61.2 fF
β+                     0.99940      0.99949      0.99928
β−                     0.99905      0.99903      0.99892
R1                     20.00 kΩ     22.30 kΩ     17.75 kΩ
Rs                     860 Ω        959 Ω        763 Ω
C1                     5.10 pF      5.73 pF      4.51 pF
C array, fixed part    2.44 pF      2.74 pF      2.15 pF
C array, unit          96.6 fF      110.7 fF     83.6 fF
Output noise, code 16  73.9 nV/√Hz  71.0 nV/√Hz  82.7 nV/√Hz
Output offset, code 16 −0.39 mV     −3.66 mV     +3.68 mV
====================== ============ ============ ============

The extracted wiring of the core adds 205 fF on out, 52 fF on z and 86 fF on
w, and vref carries the reference's own extracted wiring with the 30 fF wire
load of kelf, which stays estimated until the macro is drawn.

Target phase and compression
----------------------------

The trim's target phase is a figure of a transistor transient at the 40 mVpp
tone, because the OTA pair compresses at that amplitude and the linear model
cannot give that term. ``python3 -m kelf.trim target --core
build/extracted/kelf_core.spice --corner CORNER --codes FIRST-LAST`` fits the
transient phase of seven codes around the tone against ln(f0/2.5 MHz). The
model's small-signal phase at its own peak sits beside it, and the
difference is the compression offset, which the model's records add to the
model's phase.

============ ========== ======================= ====================== ===================
Corner       Codes      Transient target        Model phase at peak    Compression offset
============ ========== ======================= ====================== ===================
tt_27C_1v80  14 to 20   −2.775 deg              −1.577 deg (code 16)   +1.198 deg
ss_0C_1v62   25 to 31   −2.928 deg              −1.738 deg (code 28)   +1.190 deg
ff_85C_1v98  0 to 6     −2.858 deg              −1.779 deg (code 2)    +1.079 deg
============ ========== ======================= ====================== ===================

All three at 27 C and 1.8 V, on the three extracted blocks (the transient
targets from ``python3 -m kelf.trim target``, the model's phase from ``make
model-yield``). The procedure uses −2.77 degrees at every corner. The targets
of ss and ff differ from it by −0.16 and −0.09 degrees, which moves their
trims by about 0.09% and 0.05% of f0 against the 1.1% of half a step.

Records
-------

These use the model and run outside CI.

``make model-temperature`` fits the model at 0, 15, 27, 45, 65 and 85 C of each
corner at its own supply and gives f0 against code with 0.2 pF on out (model,
with the wiring of the extracted core):

=========== ====== =========== =========== ===========
Corner      Temp   Code 0      Code 16     Code 31
=========== ====== =========== =========== ===========
tt_27C_1v80 0 C    1.7839 MHz  2.4703 MHz  3.3494 MHz
tt_27C_1v80 27 C   1.7933 MHz  2.4858 MHz  3.3722 MHz
tt_27C_1v80 85 C   1.7892 MHz  2.4836 MHz  3.3711 MHz
ss_0C_1v62  0 C    1.3988 MHz  1.9515 MHz  2.6692 MHz
ss_0C_1v62  45 C   1.4079 MHz  1.9671 MHz  2.6927 MHz
ss_0C_1v62  85 C   1.4032 MHz  1.9621 MHz  2.6867 MHz
ff_85C_1v98 0 C    2.3573 MHz  3.2342 MHz  4.3444 MHz
ff_85C_1v98 45 C   2.3730 MHz  3.2608 MHz  4.3843 MHz
ff_85C_1v98 65 C   2.3714 MHz  3.2602 MHz  4.3842 MHz
ff_85C_1v98 85 C   2.3653 MHz  3.2531 MHz  4.3757 MHz
=========== ====== =========== =========== ===========

No code moves by more than 0.71% against 27 C, and the largest step is
2.307% (ss_0C_1v62 at 85 C). Untrimmed f0 peaks inside the range, near 45 C,
and not at either end. Code 0 at ff_85C_1v98 is highest there (2.3730 MHz),
1.13% below the 2.40 MHz budget and 2.14% below the specification's
2.425 MHz. Code 31 is lowest at ss_0C_1v62 and 0 C (2.6692 MHz). The same
record reads every corner and temperature again with the MIM overlap that
Magic counts taken out (the silicon reading), and ``--load 1e-15`` reads it
with 1 fF on out (see Results of the extracted macro).

``make model-yield`` trims 1000 model dice (seed 1) with the production search
on the model's phase less the compression offset, and counts the share whose
trimmed f0 lies within 2.5 MHz ±1.5%. Each die draws three process variables
(transistors, resistors and capacitors) from a normal distribution with σ of
a third of the corner, so that ±1 is the kit's ss or ff corner with its
passives, and moves each parameter from the tt fit towards the ss or ff fit.
R1 and Rs follow the resistor draw, C1 and the MIM units the capacitor draw,
and Gm follows 1/R of the bias times its transistor share. Mismatch is drawn
per unit device with the spread of 16 samples of the kit's tt_mm section
(1.63% for a DAC sink, 0.43% for an R1 segment, 0.49% for an Rs segment,
0.06% for a C unit and 1.36% for the bias current). All 1000 dice trim within
±1.5%: trimmed f0 runs from −1.02% to +1.05% (σ 0.55%), at codes 7 to 25.
The DDA's tails and the OTA's mirror, which carry most of the spread of
untrimmed f0 over the transistor samples (see the note on brackets under
mismatch), are not among the drawn units, so the model's dice spread less
before the trim than the transistor samples do.
The dice reach the corners' own codes (3 and 28) only at 3σ, so the corners
themselves stay the rows of the trim bench.

``make logic-dice`` writes the phase words that the logic bench feeds to
kelf_trim, tests/cases/logic_model_dice.txt, with ``python3 -m kelf.model
dice``. Its 240 dice (seed 3) are drawn as above, but with the three process
variables moving together (each with a scatter of a tenth of a corner),
evenly from 1.3 times the ss corner to 1.3 times the ff corner, so that the search keeps every code from 0 to 31. Each word is
the model's phase at the tone at one code, less the compression offset and
the target phase, in steps of 0.1 degree and saturated at ±12.7 degrees.

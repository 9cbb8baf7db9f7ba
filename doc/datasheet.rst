KELF datasheet
==============

KELF is a second-order band-pass filter at 2.5 MHz, built as a hard macro in
SKY130 for the monitor-photodiode path of an optical-link transceiver, where
it picks out the supervisory pilot tone. It runs from 1.62 V to 1.98 V over
0 C to 85 C. The resonator is the grounded parallel R-L simulator of Fig. 5 in
"Compact Lossy Inductance Simulators With Electronic Control", made of one
VDDIBA (a five-transistor OTA and a two-stage differential-difference buffer),
the floating resistor R1, the capacitor C1 with its lead resistor Rs, and the
grounded capacitor C. A constant-gm bias makes the OTA's transconductance
follow 1/R, so untrimmed f0 follows 1/(R·C). A 5-bit code, set once in
production at 27 C, trims f0 to 2.5 MHz ±1.5%.

Every figure below names its run and whether it comes from the model, the
schematic or the extracted layout. Macro figures are from the whole macro with
kelf_core, kelf_bias and kelf_ref each extracted from its layout (capacitance
only) and kelf's own routes between them as estimated wire loads.

Block diagram
-------------

::

    in ──────────────────► V ┐
                             │ DDA: W = vref + Z − V ──► R1 (20 k) ──┬──► out
    vref ──► V+ ┐     Z ──►  ┘                                       │
                │ OTA ──► Z ──Rs──┤C1                                ├──┤C array
    out ───► V− ┘                                                    │
    trim[4:0] ──► current DAC ──► OTA tail, and C array switches      (0.2 pF load)
    ena ──► kelf_bias ──► DAC, DDA, kelf_ref (mid-rail reference) ──► vref

With ideal blocks

.. math::

   \frac{out}{in} = \frac{-s/(R_1 C)}{s^2 + s/(R_1 C) + G_m/(R_1 C_1 C)}

so ω0² = Gm/(R1·C1·C), Q = R1·C·ω0 and the gain at f0 is −1. Each trim bit
raises the OTA's tail current by its binary group of DAC units and takes a
binary group of MIM units out of C, so that

.. math::

   f_0(\mathrm{code}) = f_0(0)\,\sqrt{\frac{1 + k\,\mathrm{code}}{1 - m\,\mathrm{code}}}

with k = 0.0285 and m = 0.0150 in the macro (codes bench at tt_27C_1v80 with
0.2 pF on out, extracted blocks).

Pins
----

======= ========= ==============================================================
Pin     Direction Function
======= ========= ==============================================================
vdd     supply    1.62 V to 1.98 V
vss     supply    ground
in      input     signal input, DC at VDD/2 within ±50 mV
out     output    band-pass output, DC at VDD/2, load at most 0.2 pF and no DC path; held at vss while ena is low
ena     input     enable, active high, full-swing logic level; low powers the macro down
trim4   input     trim code, most significant bit, full-swing logic level
trim3   input     trim code
trim2   input     trim code
trim1   input     trim code
trim0   input     trim code, least significant bit
======= ========= ==============================================================

Operating conditions
--------------------

============================ ======================================
Quantity                     Range
============================ ======================================
Supply                       1.62 V to 1.98 V
Junction temperature         0 C to 85 C
Input common mode            VDD/2 ± 50 mV
Output load                  at most 0.2 pF, no DC path
Trim                         once, at 27 C and 1.8 V
============================ ======================================

Characteristics
---------------

From ``signoff run`` in the CI run of Run times at commit f0e4d97, at
tt_27C_1v80, ss_0C_1v62 (res and cap high) and ff_85C_1v98 (res and cap low),
with 10 fixed-seed mismatch samples at typical (40 for the offset) and 10 at
ss_0C_1v62 and ff_85C_1v98 for the brackets under mismatch, every block
extracted. out carries 0.2 pF, the heaviest load allowed, unless a row names
1 fF, the lightest. The specification's limit is in the second column, and
the rows of the power-down mode are the project's own.

================================================ ==================== ============================= ==================
Quantity                                         Limit                Measured                      Source
================================================ ==================== ============================= ==================
f0 after trim, every corner                      2.4625 to 2.5375 MHz 2.4759 to 2.5193 MHz          extracted
f0 after trim, 10 mismatch samples               2.4625 to 2.5375 MHz 2.4782 to 2.5239 MHz          extracted
Kept code                                                             3 (ff), 16 (tt), 28 (ss)      extracted
Q after trim                                     1.2 to 2.0           1.464 to 1.638                extracted
f0 at code 0, 0 C and 85 C, 0.2 pF               at most 2.425 MHz    at most 2.3573 MHz            extracted
f0 at code 0, ff, 27 C to 85 C, 1 fF             at most 2.425 MHz    at most 2.4093 MHz            extracted
f0 at code 31, 0 C and 85 C, 0.2 pF              at least 2.575 MHz   at least 2.6608 MHz           extracted
f0 at code 0, ff, 10 mismatch samples, 0.2 pF    at most 2.425 MHz    2.3220 to 2.3653 MHz          extracted
f0 at code 31, ss, 10 mismatch samples, 0.2 pF   at least 2.575 MHz   2.6037 to 2.6745 MHz          extracted
Largest code step, 0.2 pF                        at most 2.5%         2.284%                        extracted
Largest code step, 1 fF                          at most 2.5%         2.382%                        extracted
Largest code step, 10 mismatch samples, 0.2 pF   at most 2.5%         2.282%                        extracted
Gain at 2.5 MHz after trim                       −1.5 to 1.5 dB       0.739 to 1.211 dB             extracted
f0 over 0 to 85 C and 1.62 to 1.98 V             ±5% (stretch ±3%)    −0.62% to +0.85%              extracted
THD, 40 mVpp at f0                               at most −40 dBc      −61.4 to −60.8 dBc            extracted
Supply current, tt, trimmed                      at most 450 µA       344.1 µA                      extracted
Supply current, ena low, code 16                 at most 1 µA         0.048 to 0.266 µA             extracted
Wake-up from ena rising, code 16                 at most 20 µs        2.59 to 3.09 µs               extracted
Output noise at f0 (stretch, .noise)             at most 150 nV/√Hz   58.8 to 93.8 nV/√Hz           extracted
Output offset, 3σ of 40 samples                  ±15 mV               −6.48 mV, +6.68 mV            extracted
Buffer phase margin                              at least 60 deg      67.6 to 78.9 deg              extracted
Reference phase margin                           at least 60 deg      73.9 to 78.0 deg              extracted
Start-up after 1 µs and 100 µs ramps             at most 20 µs        5.23 to 8.08 µs               extracted
Model f0 against transistors                     ±2%                  +0.172% to +0.441%            model
Supply ripple at 2.5 MHz, against VDD/2                               6.27 to 6.65 dB               extracted
Supply ripple at 2.5 MHz, on out alone                                27.2 to 30.5 dB               extracted
================================================ ==================== ============================= ==================

The two supply ripple lines come from ``make ripple`` at the three corners
(10 mV on vdd through 1 Ω with 1 nF to vss, code 16), outside sign-off; the
specification sets no limit on them, and the plan's 20 dB against VDD/2 is
missed (see Results of the extracted macro). The brackets under mismatch
keep every sample within the limit; their mean and 3σ are in the same
document.

With 0.2 pF on out the crossings of the specification's ranges (ss at 85 C
and 1.62 V, ff at 0 C and 1.98 V, ff at 85 C and 1.62 V, ss_0C_1v62 with the
passives low and ff_85C_1v98 with the passives high) meet the bracket and step
limits (``make crossings``), and so does code 0 with slow transistors and low
passives at 27 C and 1.8 V and at 85 C and 1.98 V (2.4038 MHz at most). With
out lightly loaded code 0 fails 2.425 MHz with slow transistors and low
passives at 0 C, 27 C and 85 C (2.4475 MHz at 27 C and 1.8 V with 1 fF, codes
bench outside CI). That case stands in signoff/pending, and Results of the
extracted macro gives the runs.

Curves
------

.. image:: datasheet_gain.png

Gain against frequency at codes 0, 16 and 31 (codes bench at tt_27C_1v80 with
0.2 pF on out, extracted blocks). The peaks sit at 1.79, 2.48 and 3.36 MHz,
and the dotted line marks 2.5 MHz.

.. image:: datasheet_f0_codes.png

f0 against code at the three corners (codes bench with 0.2 pF on out,
extracted blocks). The band marks 2.5 MHz ±1.5%.

.. image:: datasheet_trim_trace.png

A production trim at tt_27C_1v80 with kelf_trim in the loop (``make
trim-logic``, extracted blocks). The search measures codes 16, 24, 20, 18 and
17 and keeps 16, whose word (−1.8° against the target) ties with code 17's
(+1.8°), and a tie keeps the lower code. The dotted line is the target phase.

The plots are written by ``make plots``.

Power-down
----------

ena is active high and full-swing on the macro's own supply. With ena low the
bias clamps nbias to vss and pbias to vdd and opens its start-up bleed and its
supply compensation resistor, the reference opens its divider, the buffer's
second-stage gate is clamped to vdd and its sink diode to vss, and out is held
at vss. The trim pins keep their code, so no trim is needed after wake-up.
When ena rises the bias's kick fires from the zero-current state, exactly as on
a supply ramp, and the reference's filter resistor stays bypassed for about
5 µs so that its capacitor, left at vdd by the open divider, settles through
the divider alone.

============================================ ==================== ==========================================
Quantity                                     Limit                Measured
============================================ ==================== ==========================================
Supply current, ena low, code 16             at most 1 µA         0.053 µA (tt), 0.048 µA (ss), 0.266 µA (ff)
Wake-up, ena rising to out within 5 mV of    at most 20 µs        2.60 µs (tt), 3.09 µs (ss), 2.59 µs (ff)
VDD/2 and the bias within 10%, code 16
============================================ ==================== ==========================================

The current is read from a transient 20 µs to 25 µs after ena falls, and the
wake-up after ena has been low for 25 µs with the supply steady (powerdown
bench in the CI run above, extracted blocks). At a trimmed code out can
settle more than 5 mV from VDD/2, where this wake-up is never reached
although the macro runs: at ff_85C_1v98 out ends 5.35 mV above VDD/2 at
code 3, the code that the trim keeps there, and 5.49 mV above it at code 2
(the same bench with its trim pins at code 3 or 2, outside sign-off). Outside sign-off ``make
powerdown-records`` runs the same bench at the five crossings, a supply ramp
of 1 µs with ena held low, and a 2 µs power-down in the middle of a trim tone
(see Results of the extracted macro).

Trim procedure
--------------

The tester drives a 40 mVpp tone at 2.5 MHz into in at 27 C and 1.8 V. After
each code change it waits 2 µs and measures the phase of out against the tone
over 8 whole cycles, φ = arg(out/in) + 180°. φ is positive when f0 lies above
the tone, and one degree is about 0.55% of f0. The search sets the bits from
the most significant one and keeps a bit when φ is at most the target phase
φt = −2.77°. It then keeps whichever of the last code c and c + 1 gives the
smaller \|φ − φt\|, c on a tie. φt is the phase of a die whose small-signal gain
peak sits on the tone, taken from a transient on the extracted blocks because
the OTA pair compresses at this amplitude (see Model). The kept code is stored
off the macro and loaded into stored_code of kelf_trim at every power-up.

Trimmed to eight tones spread over one code step on each side of 2.5 MHz, the
worst f0/tone − 1 is +0.66% at tt, −0.96% at ss and +1.10% at ff (``make
capture``, extracted blocks).

Trim logic
----------

kelf_trim (rtl/kelf_trim.sv) runs the search on chip for sky130_fd_sc_hd. It is
designed for a 50 MHz clock (parameter CLOCK_HZ), so the 2 µs settling time is
100 clocks.

============== ========= ==========================================================
Port           Direction Function
============== ========= ==========================================================
clk            input     clock, 50 MHz
rst_n          input     asynchronous reset, active low, released on clk after two clocks
start          input     a rising edge begins a search at code 16, also during a search
stored_code    input     code that trim follows out of reset, until a search begins
phase          input     signed phase word less φt, 0.1° a step, saturated at ±12.7°
phase_code     input     code on trim when the word was measured
phase_valid    input     the word and its code are valid
measure        output    one-clock pulse 2 µs after each code change
trim           output    trim code to the macro's trim pins
done           output    asserted once the code is kept; trim holds it
timeout        output    asserted with done when a phase word never came; trim follows stored_code
============== ========= ==========================================================

All inputs but rst_n are synchronous to clk. kelf_trim takes a phase word only
when phase_valid arrives after the measure pulse of the present code and
phase_code equals the code on trim, so a word that is stale or measured at
the previous code is ignored. The search measures at most six codes. The
phase word saturates and never wraps, so a code far from the tone reads full
scale with its own sign. A word must come within 1000 clocks (20 µs, parameter
TIMEOUT_NS) of its measure pulse. Otherwise the search ends with done and
timeout high and trim back on stored_code, so a dead die or a lost word cannot
hang the tester. The wait has its own 10-bit counter, well beyond the 3.2 µs
read of 8 cycles and the tester's latency.

The logic bench of signoff feeds kelf_trim the model's phase words of 240
dice spread evenly over the three corners and a little beyond them, so that
every code from 0 to 31 is kept, and 13 dice made with exact ties, the tone on
a code and saturated words. Stale and late words, a second start and a reset
in mid-search are drawn over them. 18 more dice get their word at the last
clock that is still taken, never, or one clock after it, at one of their
measurements. It finds no failure against the Python
search, and the reset test finds no unknown output. The stock OpenROAD flow at the slow
(ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5% derate
routes with no violation, with 6.277 ns of setup slack and 0.135 ns of hold
slack (flow rows of the CI run of Run times). The fast corner is the kit's 1.95 V Liberty view with nominal RC, the
fastest view the kit has, so hold is not timed at the 1.98 V end of the
macro's supply or at minimum RC. In the trim bench kelf_trim runs in the loop with the transistors
through ngspice's d_cosim, and the bench fails unless its kept code is the one
that the Python search gives on the same phase words. Both agree at every
corner and mismatch sample of sign-off.

Layout
------

.. image:: floorplan.png

The macro's floor plan is 437.6 µm by 227.0 µm (0.0993 mm² with its supply
ring and pins), with the bias and the reference in a column left of the core.
kelf_core is 255.6 µm by 200.9 µm (51352 µm²), kelf_bias 147.9 µm by
109.7 µm (16216 µm²) and kelf_ref 122.2 µm by 76.5 µm (9352 µm²), as drawn
(signoff's area figures in the CI run). The DAC units and the C units are
common-centroid arrays with dummies, the OTA and DDA pairs are interdigitated
with end dummies, R1 is four matched segments side by side, the bias's two
sides share one centroid, and the reference's divider halves are interleaved
with dummies (see Layout). The blocks are not yet assembled into one layout
with their ring and pins.

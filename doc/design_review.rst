Design review
=============

The plan of KELF was read against its specification before design work, by
hand calculation from the kit's model files and without simulation. A second
reading of the plan followed, with five more cases (R1 to R5 below). The
assembled schematics were then simulated at their corners and at the crossings
of the specification's ranges, and the plan read again, which gave E1 to E10.
The landed macro with its core drawn was measured and read once more, which
gave F1 to F15, and the plan's additions for it gave P1 to P4. Each
finding gives its failing case, its severity, the fix or the reason for none,
and the test or run that covers it. A covering test that does not exist yet is
marked as not built, and its item stands in signoff/pending.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The passive corners move untrimmed f0 by a span of 1.66 at 27 C (1.73
       for the brackets at the corners' own temperatures). A current-only DAC
       with a first step of 2.5% or less spans at most 1.60, so the brackets
       miss at ss and ff.
     - blocks f0_trim and both brackets
     - The same bits raise the OTA tail and take binary MIM units out of C, so
       f0 follows the law of the note Trim law, with k = 0.0275 and m = 0.0151
       on the block benches. The whole macro spans 1.813 at tt with steps of
       at most 2.10% over the corners (codes bench, schematic).
     - codes bench at every corner, trim bench, OTA and C-array block benches
   * - DR2
     - At gm/ID near 20, Gm follows the tail current to a power of about 0.8
       and the current half of the law loses about a tenth of its span.
     - blocks the trim law
     - The OTA pair runs at gm/ID 24.8 to 26.0 over the codes at tt. k was
       taken from the measured Gm against tail current (0.0275, not the 0.03
       of the plan) before the C array was sized.
     - OTA block bench (ota_gm, recorded in the trim-law note), codes bench
   * - DR3
     - The OTA's output conductance and the buffer's lag put the gain peak away
       from the phase zero, so a trim to zero phase leaves f0 high at every
       corner.
     - blocks f0_trim
     - f0 is the gain peak of an AC run everywhere. The search tests
       phi <= phi_t, where phi_t is the phase at the gain peak at typical, a
       constant of the procedure.
     - trim bench (f0_mhz at the gain peak), phase-reader tests, model bench
       (f0 of the model against the transistors at codes 0, 16 and 31)
   * - DR4
     - With an 8% OTA loss, Q is 1.47 at tt and 1.14 at ff after trim. R·C
       spans more than the Q window.
     - blocks q_trim
     - Q is centred at typical by the ratio of C to C1 (C1 = 5.5 pF). Switching
       the trim units out of C rather than C1 (R4 below) keeps R1·C nearly
       constant after trim. The trim bench gives Q from 1.486 to 1.659 over
       the corners (extracted blocks, CI run of Run times).
     - trim bench (q at every corner)
   * - DR5
     - A two-stage Miller buffer cannot give the 0.9 GHz that a 0.4° excess
       phase budget needs once the OTA mirror's doublet is counted.
     - risks q_trim
     - A res_high_po Rs in series with C1 leads against the net lag and tracks
       R·C. The OTA alone lags 2.6° at code 16, more than the plan's estimate,
       so Rs is 800 Ω, whose 4.0° lead cancels the OTA and buffer lags at
       typical (note Trim span and Q of the first assembled core).
     - q_trim on the trim bench, buffer_loop bench
   * - DR6
     - Half a step at the ff code plus res_high_po's -3.3% at 85 C and 0.7% for
       the rest gives -5.2% of drift.
     - blocks f0_drift at ff, 85 C
     - The trim residual is 1.1% with the finer steps. The bias's supply
       compensation resistor raises the slope of Gm·Rb to +0.103 %/K at tt
       (bias block bench, schematic; see the note Bias temperature slope), so
       the drift after the trim runs from -1.69% (ff_85C_1v98 at 0 C and
       1.62 V) to +0.92% (operate bench in ``signoff run signoff/kelf.toml``,
       extracted core), inside the row and inside the stretch goal of ±3%.
     - operate bench at 0 and 85 C, 1.62 and 1.98 V, every corner
   * - DR7
     - A five-transistor OTA balances at VDD minus its mirror's VSG while the
       loop holds its output at the input's level, so the gap divided by the
       gain reaches the output. The reference buffer has the same term.
     - blocks offset
     - The OTA mirror balances within 60 mV of mid-rail at tt (23.6 mV
       measured), the reference buffer's gain is at least 300, and each
       source's sigma is budgeted at 2.5 mV.
     - offset bench (40 samples), and one run each with the input at
       VDD/2 − 50 mV and + 50 mV (recorded in Results of the extracted macro)
   * - DR8
     - 1° of phase is about 0.55% of f0 at Q = 1.6, and the third harmonic is
       divided by 8 or more.
     - minor
     - Both corrected in the budgets.
     - phase-reader tests, operate bench (thd_dbc)

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Every transistor row but the core's code step judges schematics. If the
       drawn core adds 0.3 pF at out and z, f0 falls by about 5.5% at every
       code and code 31 at ss misses its bracket, while the steps still pass.
     - blocks release
     - Fixed: kelf_core is drawn, and the trim, operate, codes, offset, loop
       and start-up benches run on its extraction with the bias and reference
       as schematics. The extraction puts 205 fF on out against an estimate
       of 80 fF, and code 16 was re-centred on it (see Layout).
     - every macro row of signoff/kelf.toml, and signoff/kelf_core.toml
   * - R2
     - The trim logic resets to code 16 and has no input for a stored code, so
       a die trimmed to code 1 comes back 34% high after a power cycle.
     - blocks the trim logic
     - Fixed: kelf_trim has a stored_code input that drives trim[4:0] out of
       reset. Code 16 is only the first trial once start rises.
     - reset test and search bench of the logic bench (rows logic_reset and
       logic_bench)
   * - R3
     - The start-up figure is the time to settle within 5 mV of the output's
       own final value, so a bias that stays in its zero-current state settles
       at once near vss and passes.
     - blocks startup
     - Fixed: the start-up bench times from the end of each supply ramp until
       out stays within 15 mV of VDD/2 while a copy of the bias unit current
       stays within 10% of its live value, and a run in which either never
       holds has no time and fails.
     - startup bench, and the planted fault that removes the start-up kick
       device from kelf_bias
   * - R4
     - With the trim units switched out of C1, R1·C after trim grows with R·C
       of the corner. With the f0 residual and the net phase, Q spans 1.69
       against a window of 1.667.
     - blocks q_trim
     - Fixed: the binary MIM units are switched out of C. The f0 law is
       unchanged and Q after trim varies with (1 + k·code)(1 - m·code), under
       10% over the codes.
     - trim bench (q at every corner, and the project's row q_trim_mismatch over
       10 mismatch samples), C-array block bench
   * - R5
     - kelf_trim has only a phase word and a valid strobe, so a free-running
       detector can hand it a word measured at the previous code. A die whose
       right code is 12 then ends at code 7.
     - blocks the trim logic
     - Fixed: kelf_trim pulses measure for one clock 2 us after each code
       change and takes only a phase_valid that arrives after that pulse.
     - logic bench (stale words before the pulse, late words), trim bench with
       kelf_trim in the loop

Review of the assembled macro
-----------------------------


.. list-table::
   :header-rows: 1
   :widths: 6 28 12 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With a span of 1.80 to 1.83, code 31 at ss_85C_1v62 and code 0 at
       ff_0C_1v98 miss their brackets, and the passive crossings sit on them.
       The drawn core's capacitance lowers every code further.
     - blocks both brackets at the crossings
     - The untrimmed corner spread was cut by the supply compensation of the
       bias (E4) and the raised temperature slope (E3), and the trim re-sized
       on the extracted core (30 base units, 6.80 um C units, fixed part of
       21.11 um), later re-sized again with the C array's own plates (F7)
       and for out lightly loaded (F15).
       In the CI run of Run times (commit a45e63c, extracted core, bias and
       reference as schematics) code 0 stays at or below
       2.40 MHz and code 31 at or above 2.60 MHz at tt, ss and ff at 0 C and
       85 C, with 0.45% to spare at the least (code 0 at ff_85C_1v98, 85 C),
       and every step is at most 2.1987% at the corners and 2.2007% over the
       10 mismatch samples at typical. Code 16 is re-centred on the
       extraction. Mismatch on top of the ss and ff corners spreads the
       brackets beyond the corners' own; the rows of F6 hold every sample
       within the specification, and what is left open is in
       signoff/pending (budget_bracket_light_load, budget_bracket_silicon,
       crossing_code0_light_load).
     - codes bench with ``at`` temperatures 0 C and 85 C (rows
       code0_bracket_temps and code31_bracket_temps), ``make crossings``,
       ``make capture`` at the three corners (see Results of the extracted
       macro)
   * - E2
     - The switched C units had their bottom plates on out, so their plate
       capacitance to the substrate stayed on out at every code.
     - risks the span once drawn
     - Fixed: top plates on out, bottom plates on the switch side.
     - codes bench on the extracted core, LVS of signoff/kelf_core.toml
   * - E3
     - res_high_po rises +514 ppm/K in the kit's model while Gm·Rb rose only
       +0.034 %/K, so f0 fell about 2% from 27 C to 85 C.
     - risks f0_drift, missed the stretch row
     - Fixed: the supply compensation resistor of the bias takes a fixed share
       of the current in Rb as a ratio of two high_po resistors, which raises
       the slope of Gm·Rb to +0.106 to +0.120 %/K at every corner and at both
       passive crossings (bias block bench, schematic). Untrimmed f0 at code 16
       now moves +0.013 %/K at tt (supply trace, extracted core).
     - operate bench at 0 C and 85 C, bias block bench at the corners and the
       crossings, ``make crossings``
   * - E4
     - f0 moved 2.62% between 1.62 V and 1.98 V at tt, split into kelf_bias
       1.11%, kelf_core 1.08% and kelf_ref 0.40%.
     - risks f0_drift, widened the corner spread behind E1
     - The core's share is the OTA's (mirror diode against mid-rail on the
       pair's drains, see the note on the supply term of f0). The bias's new
       resistor turns its own share to −1.56%, which cancels the others. The
       whole term is −0.08% at tt (extracted core), and the trimmed f0 moves
       at most 0.17% between the supply's ends over the operate bench's
       corners and temperatures (ss_0C_1v62 at 0 C), within the plan's 0.3%.
     - ``make supply-trace``, ``make supply-split``, operate bench
   * - E5
     - make check built nothing, so a typed-out netlist could drift from its
       generator unseen.
     - blocks the CI check
     - Fixed: make check regenerates kelf_bias, kelf_dac and kelf_carray into
       build/spice, where signoff compares them with the committed netlists,
       and draws the layout before sign-off. The DDA's unused pbias port is
       gone.
     - CI (``make check``)
   * - E6
     - Units written "plate out" and drawn with bottom plates on the switch
       side fail LVS, since netgen does not permute a MIM's plates.
     - blocks every row on the extracted core
     - Fixed: every switched unit is written "out plate" and drawn so.
     - LVS of signoff/kelf_core.toml
   * - E7
     - fb and w were one net inside kelf_core, so the buffer's loop could not
       be broken on the extracted core.
     - blocks buffer_stability on the extracted core
     - Fixed: fb and w are ports of kelf_core, joined in kelf.
     - buffer_loop bench
   * - E8
     - An 8-bit phase word at 0.1 degree spans ±12.8 degrees, while code 24 at
       tt reads about +24 degrees after the target. Wrapped, it reads negative
       and the search ends near 2.9 MHz. A word measured one code late moves
       the kept code too (code 16 judged on code 24's word ends at code 15).
     - risks f0_trim through the logic
     - Fixed: the phase word saturates at ±12.7 degrees and carries
       phase_code, the code it was measured at. kelf_trim takes only a word
       whose phase_code equals the code on trim.
     - logic bench (saturated words, late words tagged with the previous
       code), trim bench with kelf_trim in the loop (code 24 at tt reads
       +21.6 degrees and is held at +12.7)
   * - E9
     - The target phase is a 40 mVpp transient figure, about 1.5 degrees below
       the small-signal phase at the peak because the OTA pair compresses.
       Taken from the linear model, it would move every trim up by about
       0.8%, and with half a 2.3% step a die would land near +2%.
     - risks f0_trim
     - Fixed: the target stays a figure of a transistor transient, measured on
       the extracted blocks (−2.775 degrees at tt). The model's records add
       the compression offset measured at each corner (+1.08 to +1.20 degrees).
     - trim bench on the extracted core, ``make capture``, model records (see
       Model)
   * - E10
     - Once the core is drawn, a patch to a core schematic changes nothing
       that the rows simulate, so such a fault is never caught.
     - blocks the faults check
     - Fixed: the circuit faults are planted in kelf_bias, which stays
       schematic. One removes the start-up kick device and is caught by the
       startup row (out ends at 1.325 V, not within 15 mV of 0.900 V). The
       other types Rb 10% short, which raises the fitted Gm0 and moves code 0
       at ff_85C_1v98 from 2.3743 to 2.5550 MHz (codes bench), past the
       code0_bracket row. The layout fault
       draws one DAC unit's drain onto the wrong net, and its build redraws
       the core, so the match of signoff/kelf_core.toml catches it.
     - the faults checks of signoff/kelf.toml and signoff/kelf_core.toml

Review of the macro with its core drawn
---------------------------------------

F9, P1 and P2 belong to the power-down mode, and F12 and P4 to the drawn
macro. The assembled macro with its ring, pins and LEF is not built yet and
stands in signoff/pending as macro_layout.

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The reference buffer's nfet_01v8 pair needed 0.662 V of Vgs at
       ss_0C_1v62, which left its tail 148 mV of Vds against 77 mV of Vdsat.
       vref stayed below 40 mV until 3.5 µs after a 1 µs ramp, and the same
       headroom held the buffer's gain at 295.5.
     - risks startup and offset
     - Fixed: a nfet_01v8_lvt pair (16/8) under nfet_01v8_lvt cascodes, whose
       gates sit on a tap of the divider at 0.65 VDD, with a pfet_01v8_lvt
       mirror. An lvt pair alone gave the headroom but only about 195 of
       gain. The tail now keeps 0.195 V above Vdsat at ss_0C_1v62 in the
       macro, the gain is 389 to 450 over the corners, and the filter
       capacitor went to 64 by 64 µm (six units of 26 µm once drawn), so
       start-up is at most 9.08 µs at every corner and crossing (startup
       bench in the CI run of Run times and ``make crossings``, extracted
       blocks; see the notes on reference buffer gain and reference
       start-up).
     - startup and reference_loop at every corner, ``make crossings``,
       benches/blocks/ref.sp
   * - F2
     - The buffer's margin in the macro was 62.2° at ff_85C_1v98 and 63.1° at
       ff_0C_1v98, under the 65° budget. The loop gain also rises back
       through 0 dB near f0, which the loop reader did not report.
     - risks buffer_stability
     - Fixed: 18 output sinks in place of 14 (about 43 µA more) and a
       narrower second stage and mirror. buffer_loop gives at least 65.4° at
       every corner and crossing (ss_0C_1v62 with the passives low, extracted
       blocks). The sinks took the supply current to 358.2 µA at tt_27C_1v80
       (commit a45e63c), over the plan's 350 µA; with the longer Rb of the
       drawn blocks it is 344.1 µA (CI run of Run times). The loop reader
       reports every crossing in both directions. The rising one is the resonator's pole pair seen
       from the buffer's port, about 90° − atan(Q) from 180°, so it is
       printed apart from pm_deg and gates nothing (see the note on the
       rising crossing of the buffer's loop). Against the plan's 65° read at
       every crossing it gives 33.1° to 37.1° (buffer_loop in the CI run of
       Run times and ``make crossings``, extracted blocks), which stays open
       in signoff/pending.
     - buffer_loop at every corner, ``make crossings``, loop-reader tests
       with a loop gain that rises back through 0 dB
   * - F3
     - The OTA's pfet mirror (6 × 12/0.5 a side) carried about 47% of the
       variance of code 31 at ss_0C_1v62, and a mirror of four times the area
       raised the lag of Gm from 2.66° to 6.79°.
     - risks both brackets under mismatch and the supply term
     - Fixed: a mirror of 2 × 16/0.22 a side, each device on its own
       res_high_po source chain of about 40 kΩ. Its own spread of code 31
       fell from 0.755% to 0.368% and the lag of Gm rose by at most 0.28°.
       The OTA's share of the supply term fell from +1.08% to +0.73%. The
       degeneration costs about 3% of Gm and a little of the trim span (see
       the notes on brackets under mismatch and on the supply term).
     - the two bracket rows under mismatch, the attribution run,
       ``make supply-split``
   * - F4
     - Rx put 20% to 25% of Rb's current in from the supply with no filter,
       and supply ripple was never measured.
     - risks f0_drift and supply rejection
     - Measured: without Rx the trimmed supply term is +2.34%, against
       −0.111% with it, so Rx stays, with a MIM filter at its middle. The
       ripple bench gives 27.2 to 30.5 dB at out and 6.27 to 6.65 dB against
       VDD/2 at 2.5 MHz on the three extracted blocks, because the
       reference's filter holds vref still
       while VDD/2 moves. The filter on Rx changes these by less than 0.1 dB.
       The 20 dB budget against VDD/2 stays open in signoff/pending (see the
       notes on the supply term and on supply ripple).
     - ``make ripple``, ``make supply-trace``
   * - F5
     - R1's four segments of l = 19.5 µm were 4.77 kΩ each by the kit's model
       with its end resistance, so R1 was 19.1 kΩ against 20 kΩ.
     - risks q_trim
     - Fixed: segments of l = 20.5 µm, 5.00 kΩ each at tt_27C_1v80 (op of one
       segment at 50 mV), and code 16 re-centred with Rb.
     - q_trim, codes
   * - F6
     - With 10 mismatch samples at ss_0C_1v62, code 31 fell to 2.5682 MHz in
       one of them, and the rows sampled mismatch at typical only.
     - blocks code31_bracket on a slow die
     - Rows code31_bracket_ss_mismatch and code0_bracket_ff_mismatch hold
       every one of 10 samples at ss_0C_1v62 and ff_85C_1v98 to the
       specification's brackets. The DDA's tails, which carried about 62% of
       the spread, now have four times the area on a diode of their own, and
       code 16 is centred between the two rows. Once the bias was drawn a
       new sample read 2.5503 MHz, with the bias's mismatch alone giving
       about 0.6% of one sigma, so the C array's fixed part was cut to widen
       the span by 1.7% (see the note on the brackets under mismatch with the
       drawn blocks). Every sample and mean ± 3σ of both rows now hold their
       limits (Results of the extracted macro). With 0.2 pF on out code 0 at
       the passive crossing with the passives low meets the 1% budget, and
       with 1 fF it misses the limit (see signoff/pending).
     - the two rows in signoff/kelf.toml
   * - F7
     - Each floating plate carried its bit's plate line, about 2% of the
       span.
     - risks the span and both brackets
     - Fixed: every switched unit has its own plate net and its own switch
       under it. C(0)/C(31) on the extraction went from 2.003 to 2.021
       against 2.060 with no plate wiring, about 0.45% of f0 span (see the
       note on the C array's plate lines).
     - codes on the extraction, LVS of signoff/kelf_core.toml
   * - F8
     - The DAC's metal2 tracks covered 0.6 to 3.6 µm² of a unit's gate,
       unevenly down the array, and the top dummies were bare.
     - risks code steps under mismatch
     - Fixed: all seven track slots run over every column, dummies included,
       so every gate has 4.2 µm² of metal2 over it (see the note on the DAC's
       track order).
     - code_step_mismatch, LVS
   * - F10
     - kelf_trim waited for ever for a phase word that never came.
     - risks production
     - Fixed: a counter of its own ends the search 1000 clocks (20 µs) after
       the measure pulse with done and timeout high and trim back on
       stored_code.
     - logic bench (a word that never comes, one at the last clock that is
       taken and one a clock later), reset test, flow bench
   * - F11
     - Magic counts the metal4 contact over each MIM's bottom plate although
       capm shields it, so every extracted f0 reads low.
     - risks code0_bracket in silicon
     - Bounded: layout/mim_overlap.tcl extracts each MIM size alone, and the
       model's temperature record reads f0 against code both on the
       extracted wiring and with that overlap taken out. The silicon reading
       raises f0 by 0.85% to 1.28%. With 0.2 pF on out both brackets hold
       under both readings at every temperature of the record (code 0 at
       ff_85C_1v98 2.4033 MHz at 45 C in the silicon reading), but with 1 fF
       code 0 reaches 2.4479 MHz there (see Results of the extracted macro
       and signoff/pending).
     - ``make model-temperature``, model tests
   * - F13
     - Comments that disagreed with the design: the DAC's base count, the
       start-up bleed, the DAC's unit count in the layout note, and a planted
       Rb fault that rewrote Rb's comment.
     - minor
     - Fixed: the comments give the DAC's base count and a bleed of 0.15 µA at
       ss_0C_1v62 to 0.42 µA at ff_85C_1v98 (op of the bias alone), the
       layout note gives 61 units, and the planted Rb fault changes only
       Rb's value.
     - reading
   * - F14
     - kelf_trim's hold slack is timed in the kit's 1.95 V view with nominal
       RC only, and the main bench checked reset 1 ns after it, which fails
       at gate level.
     - minor
     - Fixed: the datasheet names the fast view, and the bench checks reset
       three clocks after it.
     - flow bench, logic bench
   * - F15
     - With 1 fF on out, code 0 at ff read 2.4343 MHz (45 C).
     - misses code0_bracket
     - Fixed: 29 DAC base units and a 20.0 µm fixed part lower code 0 by 1%,
       code 31 held (2.4093 MHz).
     - code0_bracket_light_load, code_step_light_load
   * - F9
     - A power-down must leave no branch drawing current and wake on ena.
     - new mode
     - Fixed: ena low clamps nbias and pbias, opens the bleed, Rx and the
       reference's divider, holds the kick's gate low and out at vss, and
       ena rising lets the kick fire from the zero state. The supply current
       with ena low is 0.048 µA to 0.266 µA and the wake-up 2.59 µs to
       3.09 µs at the three corners at code 16 (powerdown bench, extracted
       blocks), and
       the planted slip that types the kick's hold on ena never wakes.
     - powerdown bench (idd_pd_ua, wake_us), enable_slip fault, ``make
       powerdown-records``
   * - F12
     - Only the core is drawn, and there is no macro layout, pin placement or
       LEF.
     - blocks use as a hard macro
     - Partly fixed: kelf_bias and kelf_ref are drawn with configurations of
       their own, and every row of signoff/kelf.toml runs on the three
       extractions. The assembled macro, its pins and LEF are not built.
     - signoff/kelf_bias.toml, kelf_ref.toml; not built (kelf_macro.toml)
   * - P1
     - With nbias low the DDA's second-stage gate floats and would drive
       about 45 µA through R1 into the switch that holds out at vss.
     - blocks the power-down current row
     - Fixed: the DDA's second-stage gate is clamped to vdd and its sink
       diode to vss while ena is low, and the current is read 20 µs to 25 µs
       after ena falls (0.266 µA at ff_85C_1v98, the most).
     - powerdown bench (idd_pd_ua) at every corner
   * - P2
     - The reference's filter capacitor starts from a rail after power-down
       and needs about 10 µs at ss_0C_1v62 to come within 5 mV.
     - risks wake-up
     - Fixed: a transmission gate bypasses the filter resistor until a unit
       current has discharged a precharged node, about 5 µs after the bias
       runs, and the bench holds ena low for 25 µs. Wake-up is 3.09 µs at
       ss_0C_1v62 and at most 8.73 µs at the crossings (see the note on
       power-down and wake-up).
     - powerdown bench (wake_us) at every corner, ``make powerdown-records``
       at the crossings
   * - P3
     - The law is balanced at both ends, so span gained raises the largest
       step.
     - risks code_step
     - The span that F7 recovered went to the code 31 end. The span later
       widened for the brackets under mismatch and for out lightly loaded
       (F15) raised the largest step at ss_0C_1v62 to 2.284% with 0.2 pF and
       2.382% with 1 fF on out (codes bench, extracted blocks), within the
       specification's 2.5%. The 2.3% budget is missed with 1 fF and over the
       mismatch samples at ss_0C_1v62, and stays open in signoff/pending.
     - codes at every corner, code_step_mismatch, code_step_light_load,
       ``make model-temperature``
   * - P4
     - The drawn macro needs about 0.10 to 0.11 mm², over the 0.09 mm² first
       budgeted.
     - minor
     - The floor plan, drawn before the bias and the reference, gives
       0.0993 mm² with its ring and pins, and both blocks fit their outlines
       (0.0162 mm² and 0.0094 mm²). The assembled macro is not built.
     - ``make floorplan``; not built (kelf_macro.toml's area)

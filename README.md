# KELF

KELF is a trimmed 2.5 MHz second-order band-pass hard macro in SKY130. It picks
the supervisory pilot tone out of the monitor-photodiode path of an optical-link
transceiver and runs from 1.62 V to 1.98 V over 0 C to 85 C. Its resonator is
the grounded parallel R-L simulator of Fig. 5 in "Compact Lossy Inductance
Simulators With Electronic Control" (M. Srivastava and K. Bhardwaj), built from
one VDDIBA, completed by a grounded capacitor C. A constant-gm bias makes the
transconductance follow 1/R, and a 5-bit code, set once in production at 27 C,
trims the centre frequency. Each bit raises the OTA's tail current and takes a
binary group of MIM units out of C, so that

    f0(code) = f0(0)·sqrt((1 + k·code)/(1 − m·code))

with k = 0.0285 and m = 0.0150 in the macro with its blocks extracted (see Trim law).

```
 in ──────────────────► V ┐
                          │ DDA: W = vref + Z − V ──► R1 (20 k) ──┬──► out
 vref ──► V+ ┐     Z ──►  ┘                                       │
             │ OTA ──► Z ──Rs──┤C1                                ├──┤C array
 out ───► V− ┘                                                    │
 trim[4:0] ──► current DAC ──► OTA tail, and C array switches      (0.2 pF load)
 ena ──► bias (nbias) ──► DAC, DDA, reference ──► vref; with ena low every branch is off and out is held at vss
```

## Results

The figures below come from `signoff run` in the CI run of Run times at
commit f0e4d97, with kelf_core, kelf_bias and kelf_ref each extracted from its
layout (`make extract`, capacitance only) and kelf's own routes between them
as estimated wire loads, at tt_27C_1v80, ss_0C_1v62 and ff_85C_1v98 and
fixed-seed mismatch samples at typical, and at ss_0C_1v62 and ff_85C_1v98 for
the two bracket rows under mismatch. out carries 0.2 pF, the heaviest load
allowed, except in the two rows with 1 fF, the lightest. The trim bench runs the trim logic
kelf_trim in the loop with the transistors through ngspice's d_cosim, and its
kept code is compared with the Python procedure's. The rows of the core, the
bias and the reference alone come from signoff/kelf_core.toml,
kelf_bias.toml and kelf_ref.toml on the same extractions. The model row
compares the Python model (see Model) with the transistors, and the logic and
flow rows judge the RTL and its stock OpenROAD flow.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| f0 after trim, every process corner | 2.4625 to 2.5375 MHz | 2.4759 MHz | tt_27C_1v80, code 16 (range 2.4759 to 2.5193) | met, extracted |
| f0 after trim, 10 mismatch samples | 2.4625 to 2.5375 MHz | 2.5239 MHz | tt_27C_1v80 sample 8, codes 16 and 17 (range 2.4782 to 2.5239) | met, extracted |
| Q after trim | 1.2 to 2.0 | 1.4640 | ss_0C_1v62 (range 1.4640 to 1.6375) | met, extracted |
| Q after trim, 10 mismatch samples | 1.2 to 2.0 | 1.5809 | tt_27C_1v80 sample 4 (range 1.5809 to 1.6213) | met, extracted |
| f0 at code 0, at 0 C and 85 C, 0.2 pF on out | at most 2.425 MHz | 2.3573 MHz | ff_85C_1v98, 85 C | met, extracted |
| f0 at code 0, 1 fF on out, ff at 27, 45 and 85 C and 1.8 and 1.98 V (code0_bracket_light_load) | at most 2.425 MHz | 2.4093 MHz | ff, 45 C, 1.8 V (from 2.4000) | met, extracted |
| f0 at code 31, at 0 C and 85 C, 0.2 pF on out | at least 2.575 MHz | 2.6608 MHz | ss_0C_1v62, 0 C | met, extracted |
| f0 at code 31, 10 mismatch samples at ss_0C_1v62, 0.2 pF on out (code31_bracket_ss_mismatch) | at least 2.575 MHz | 2.6037 MHz | sample 4 (range 2.6037 to 2.6745) | met, extracted |
| f0 at code 0, 10 mismatch samples at ff_85C_1v98, 0.2 pF on out (code0_bracket_ff_mismatch) | at most 2.425 MHz | 2.3653 MHz | sample 6 (range 2.3220 to 2.3653) | met, extracted |
| largest code step, 0.2 pF on out | at most 2.5% | 2.2841% | ss_0C_1v62 | met, extracted |
| largest code step, 1 fF on out (code_step_light_load) | at most 2.5% | 2.3822% | ss_0C_1v62 (2.2758 at ff_85C_1v98) | met, extracted |
| largest code step, 10 mismatch samples | at most 2.5% | 2.2820% | tt_27C_1v80, sample 4 | met, extracted |
| core code step (kelf_core.toml) | at most 2.5% | 2.2841% | ss_0C_1v62 | met, extracted |
| gain at 2.5 MHz, typical (function_tt) | -1.5 to 1.5 dB | 0.9970 dB | tt_27C_1v80 | met, extracted |
| gain at 2.5 MHz, every corner | -1.5 to 1.5 dB | 1.2106 dB | ff_85C_1v98 (range 0.7393 to 1.2106 dB) | met, extracted |
| f0 over 0 to 85 C and 1.62 to 1.98 V | -5% to 5% | +0.855% | tt_27C_1v80 trimmed to code 17, 85 C, 1.62 V (range -0.617 to +0.855) | met, extracted |
| f0 over supply and temperature (stretch) | -3% to 3% | +0.855% | as above | met, extracted |
| THD, 40 mVpp at f0 | at most -40 dBc | -60.80 dBc | tt_27C_1v80 (range -61.40 to -60.80) | met, extracted |
| supply current, typical, trimmed | at most 450 uA | 344.1 uA | tt_27C_1v80 | met, extracted |
| output noise at f0 (stretch, .noise) | at most 150 nV/rtHz | 93.8 nV/rtHz | ff_85C_1v98 (range 58.8 to 93.8) | met, extracted |
| output offset, 3 sigma of 40 samples | -15 to 15 mV | +6.68 mV | tt_27C_1v80 (-6.48 on the other side) | met, extracted |
| buffer phase margin, in the macro | at least 60 deg | 67.6 deg | ff_85C_1v98 (up to 78.9) | met, extracted |
| reference phase margin, in the macro | at least 60 deg | 73.9 deg | ff_85C_1v98 (up to 78.0) | met, extracted |
| start-up after 1 us and 100 us ramps | at most 20 us | 8.08 us | ss_0C_1v62 (from 5.23) | met, extracted |
| supply current with ena low, code 16 (idd_pd_ua) | at most 1 uA | 0.266 uA | ff_85C_1v98 (0.053 at tt_27C_1v80, 0.048 at ss_0C_1v62) | met, extracted |
| wake-up from ena rising, code 16 (wake_us) | at most 20 us | 3.09 us | ss_0C_1v62 (from 2.59) | met, extracted |
| bias start-up to 10% of its unit current (kelf_bias.toml) | at most 5 us | 2.22 us | ss_0C_1v62 (from 1.55) | met, extracted |
| vref against VDD/2 (kelf_ref.toml) | -2 to 2 mV | +0.63 mV | ff_85C_1v98 (-0.50 at ss_0C_1v62, -0.11 at tt_27C_1v80) | met, extracted |
| model f0 against transistors, codes 0, 16 and 31 | -2% to 2% | +0.441% | ff_85C_1v98, code 16 (+0.172 to +0.441) | met, model against extracted blocks |
| trim logic bench, 271 dice (logic_bench) | 0 failures | 0 | RTL in Icarus | met |
| trim logic outputs unknown after reset (logic_reset) | 0 | 0 | RTL in Icarus | met |
| flow violations (routing DRC and antenna) | 0 | 0 | stock OpenROAD flow, sky130_fd_sc_hd | met |
| flow setup slack, slow and fast, 5% derate | at least 0 ns | 6.277 ns | slow Liberty (ss_100C_1v60), 50 MHz clock | met |
| flow hold slack, slow and fast, 5% derate | at least 0 ns | 0.135 ns | fast Liberty (ff_n40C_1v95) | met |

The verdict of that run is SIGNOFF PASS for all four configurations, with
the five planted faults caught. The power-down rows hold code 16. At a
trimmed code out can settle more than 5 mV from VDD/2 (5.35 mV above it at
ff_85C_1v98 at code 3, the code kept there), where that wake-up is never
reached although the macro runs. The plan's own budgets that are still missed
stay listed in signoff/pending, with the assembled macro, which is not built.
The KELF datasheet gathers these figures with the pins, the power-down mode
and the trim logic's interface. The crossings, the power-down records, the
capture sweep, the offset with the input moved by 50 mV and the supply term
are in Results of the extracted macro, and the drawn blocks in Layout.

## Blocks

| Cell | Ports | Contents |
|---|---|---|
| kelf | vdd vss in out ena trim4 trim3 trim2 trim1 trim0 | bias, reference and core |
| kelf_bias | vdd vss ena nbias pbias | beta multiplier of 32 units a side on res_high_po with a self-disabling start-up that ena re-arms and a filtered supply compensation resistor; drawn |
| kelf_ref | vdd vss ena nbias vref fb | res_high_po divider with a tap for the cascodes that ena opens, RC filter bypassed for a few microseconds after wake-up, unity-gain buffer with a cascoded nfet_01v8_lvt pair; drawn |
| kelf_core | vdd vss in out ena vref nbias w fb trim4 trim3 trim2 trim1 trim0 | OTA, DDA, trim DAC, C1 with Rs, R1, the C array and out's hold to vss; drawn |
| kelf_ota | vdd vss vp vn z tail | five-transistor OTA, nfet_01v8_lvt pair at gm/ID near 25, pfet mirror degenerated in res_high_po |
| kelf_dda | vdd vss ena enb nbias z v fb vref w | two-stage Miller differential-difference buffer, its tails on a diode of their own, its second-stage gate and sink diode clamped while ena is low |
| kelf_dac | vdd vss nbias tail trim4 trim3 trim2 trim1 trim0 | 29 base units and binary groups of 1 to 16 units steered to the tail |
| kelf_c1 | z vss | Rs (860 Ω) in series with C1 (5.1 pF) |
| kelf_carray | vdd vss out trim4 trim3 trim2 trim1 trim0 | fixed MIM part and 31 switched 96 fF units, top plates on out, each with its own plate and switch |
| kelf_trim | clk rst_n start stored_code[4:0] phase[7:0] phase_code[4:0] phase_valid measure trim[4:0] done timeout | trim search in synthesisable SystemVerilog (rtl/kelf_trim.sv), 50 MHz clock, run through the stock OpenROAD flow on sky130_fd_sc_hd |

The input must sit within 50 mV of VDD/2, and the output may be loaded by at
most 0.2 pF and no DC path. The circuits are hand-written SPICE in spice/,
except kelf_bias, kelf_dac and kelf_carray, which are typed out by the script
of the same name beside them. The three leaf blocks are drawn by the scripts
layout/kelf_core.tcl, kelf_bias.tcl and kelf_ref.tcl with the kit's device
generators (see Layout), and every macro bench simulates their extractions.
Only kelf's own routes (nbias, vref and ena between the blocks) are still
estimated wire loads in spice/kelf.spice. Sizes come from the gm/ID tables
that `make gmid` builds from kit sweeps.

## Use

    make trim CORNER=tt_27C_1v80    production trim: each step (code, phase), the kept code and its f0
    make layout                     draw kelf_core, kelf_bias and kelf_ref into build/layout
                                    (make extract: their extracted netlists)
    make check                      regenerate the typed-out netlists, draw the blocks, run the tests,
                                    then signoff run on each configuration in signoff/

`make operate`, `make codes`, `make offset SHIFT=0.05` and `make capture` run
the other macro benches at one corner (CORNER=) outside signoff, on the
extracted core unless `CORE=` is given. `make trim-logic` runs the production
trim with kelf_trim in the loop through d_cosim. `make crossings` runs the
codes, startup and both loop benches at the five crossings of the
specification's ranges. `make powerdown` runs the power-down bench at one
corner, and `make powerdown-records` runs it, a supply ramp with ena low and a
power-down during a trim tone at the corners and crossings. `make floorplan`
draws the macro's floor plan and checks each drawn block against its outline.
`make supply-trace` and `make supply-split` split the
supply term of f0, `make ripple` reads supply ripple at out, and `python3 -m
kelf.trim target --codes FIRST-LAST` measures the target phase of the search. `make model-fit` fits the model at
one corner, and `make model-temperature` and `make model-yield` make its
records. `make logic` runs the trim logic's benches in Icarus and `make flow`
its stock OpenROAD flow, both of which signoff also runs as benches. `make
plots` makes the datasheet's plots. The corners of sign-off are tt_27C_1v80,
ss_0C_1v62 (res and cap high) and ff_85C_1v98 (res and cap low).

## Sign-off

The project needs `signoff`, the installed sign-off command (`signoff help`),
which runs the benches of signoff/kelf.toml at every corner and mismatch
sample and holds each figure to the locked limits. Only its last line
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the
pending list. signoff/pending holds every row not met yet and every part not
built yet, with its reason, and `make check` prints it.

The macro also needs ngspice (with its d_cosim code model for Icarus), Magic,
the SKY130 kit under PDK_ROOT, Icarus Verilog, Yosys, OpenROAD with its stock
flow under FLOW_HOME, and NumPy, Matplotlib and pytest from PyPI
(requirements.txt). .ci/run installs the packages, checks for the tools and
calls `make check`, which builds the layout and, through signoff's flow bench,
the flow.

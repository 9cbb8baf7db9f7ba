"""Production trim with the trim logic kelf_trim in the loop, run through ngspice's d_cosim and Icarus.

`python3 -m kelf.cosim --corner tt_27C_1v80` runs the search on the transistors and an AC run at the kept code.
Under signoff the header, netlist and folder come from the SIGNOFF_ variables, as for kelf.trim.
"""

import argparse
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import corners, measure, ngspice
from .search import BITS, search
from .trim import (AMPLITUDE, CYCLES, STEP, TARGET_PHASE, TEMPERATURE, TONE, TRIM_TEMP, TRIM_VDD, Conditions, Macro,
                   centre)

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "kelf_trim.sv"
TOP = "kelf_trim_cosim"

CLOCK_PERIOD = 20e-9
RESET_RELEASE = 100e-9
START = 200e-9
# a search takes five or six measurements of about 5.4 us each
STOP = 36e-6

LSB = 0.1
FULL_SCALE = 127
SCALE = 1e-5
# the tester withholds phase_valid when either tone is below 1% of the source's
HEARD = 0.01
# the word is set up 20 ns after the window closes and phase_valid follows 100 ns after it
READY = 0.02e-6
VALID = 0.1e-6

INPUTS = ["rst_n", "start"] + [f"stored{bit}" for bit in reversed(range(BITS))] \
    + [f"phase{bit}" for bit in reversed(range(8))] + [f"tag{bit}" for bit in reversed(range(BITS))] + ["phase_valid"]
OUTPUTS = ["measure"] + [f"trim{bit}" for bit in reversed(range(BITS))] + ["done"]

TRACE = ["measured", "valid", "finished", "degrees", "word"] \
    + [f"drive{bit}" for bit in range(BITS)] + [f"tagged{bit}" for bit in range(BITS)]


COSIM_FAILURE = re.compile(r"d_cosim failed.*|Cannot open shared library.*|Icarus shim failed.*|no entry function.*")


class LogicError(RuntimeError):
    pass


@dataclass
class Reading:
    code: int
    tag: int
    word: int
    degrees: float
    time: float


def _connections(names, vector, ports):
    """Port connections to slices of a vector port whose first listed bit is its most significant."""
    top = len(names) - 1
    lines = []
    for port, stem in ports:
        indices = [top - index for index, name in enumerate(names) if name.rstrip("0123456789") == stem or name == stem]
        where = f"{indices[0]}" if len(indices) == 1 else f"{indices[0]}:{indices[-1]}"
        lines.append(f"      .{port}({vector}[{where}])")
    return ",\n".join(lines)


# The clock runs inside the wrapper, so that its edges never become analog breakpoints.
# timeout is left open: a timed-out search ends on the stored code, which the kept-code check catches.
# d_cosim numbers the bits of a vector port from its most significant end.
WRAPPER = f"""// written by kelf/cosim.py for d_cosim, which wants one input and one output vector
`timescale 1ns/1ps
module {TOP} (
    input  logic [{len(INPUTS) - 1}:0] inputs,
    output logic [{len(OUTPUTS) - 1}:0] outputs
);
  logic clock = 1'b0;

  always #{CLOCK_PERIOD / 2 * 1e9:g} clock = ~clock;

  kelf_trim #(.CLOCK_HZ({round(1 / CLOCK_PERIOD)})) trim_logic (
      .clk(clock),
{_connections(INPUTS, "inputs", [("rst_n", "rst_n"), ("start", "start"), ("stored_code", "stored"),
                                  ("phase", "phase"), ("phase_code", "tag"), ("phase_valid", "phase_valid")])},
{_connections(OUTPUTS, "outputs", [("measure", "measure"), ("trim", "trim"), ("done", "done")])},
      .timeout()
  );
endmodule
"""


def build_logic(folder, source=RTL):
    """Compiles kelf_trim under its wrapper for Icarus's vvp, which d_cosim loads by name."""
    if not source.exists():
        raise FileNotFoundError(f"{source} is missing")
    if not shutil.which("iverilog"):
        raise FileNotFoundError("iverilog is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = folder / f"{TOP}.sv"
    wrapper.write_text(WRAPPER)
    done = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", TOP, wrapper.name, str(source)],
                          cwd=folder, capture_output=True, text=True, timeout=120)
    if done.returncode != 0 or not (folder / TOP).exists():
        raise LogicError(f"iverilog failed on {source}: {done.stderr.strip()}")
    return TOP


def tester(target=TARGET_PHASE, tone=TONE, mid=TRIM_VDD / 2, amplitude=AMPLITUDE, cycles=CYCLES):
    """The tester's phase reading as a subcircuit, from the fall of each measure pulse over whole cycles."""
    span = cycles / tone * 1e6
    heard = (HEARD * SCALE * amplitude / 2 * cycles / tone / 1e-12) ** 2
    lines = [
        ".subckt kelf_tester in out measured valid bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 degrees word",
        "",
        "* window start in microseconds, held from each measure pulse",
        "cbegan began 0 1p",
        "rbegan began 0 1e12",
        "bbegan 0 began i = v(measured) > 0.5 ? 1m*(1e6*time - v(began)) : 0",
        "carmed armed 0 1p",
        "rarmed armed 0 1e12",
        "barmed 0 armed i = v(measured) > 0.5 ? 1m*(1 - v(armed)) : 0",
        "bage age 0 v = v(armed) > 0.5 && v(measured) < 0.5 ? 1e6*time - v(began) : -1",
        "",
        "* i/q integrators, cleared by the measure pulse",
    ]
    for node, name in (("in", "in"), ("out", "out")):
        for part, function in (("sin", "sin"), ("cos", "cos")):
            lines += [
                f"c{part}_{name} {part}_{name} 0 1p",
                f"r{part}_{name} {part}_{name} 0 1e12",
                f"b{part}_{name} 0 {part}_{name} i = v(measured) > 0.5 ? -1m*v({part}_{name}) : "
                f"(v(age) > 0 && v(age) < {span:.6g} ? {SCALE:g}*(v({node}) - {mid:.6g})*{function}(2*pi*{tone:.9g}*time) : 0)",
            ]
    lines += [
        "",
        "* phase of out against in, plus 180 degrees",
        "bre re 0 v = -(v(sin_out)*v(sin_in) + v(cos_out)*v(cos_in))",
        "bim im 0 v = v(sin_out)*v(cos_in) - v(cos_out)*v(sin_in)",
        "bdegrees degrees 0 v = 180/pi*(v(re) > 0 ? atan(v(im)/max(v(re), 1e-30)) : "
        "(v(im) >= 0 ? pi : -pi) + atan(v(im)/min(v(re), -1e-30)))",
        f"bheard heard 0 v = v(sin_in)*v(sin_in) + v(cos_in)*v(cos_in) > {heard:.6g} && "
        f"v(sin_out)*v(sin_out) + v(cos_out)*v(cos_out) > {heard:.6g} ? 1 : 0",
        f"bready ready 0 v = v(heard) > 0.5 && v(age) > {span + READY * 1e6:.6g} ? 1 : 0",
        f"bvalid valid 0 v = v(heard) > 0.5 && v(age) > {span + VALID * 1e6:.6g} ? 1 : 0",
        "",
        "* word less the target, quantised and saturated, then its bits in two's complement",
        "* the word is held at zero until the window closes, to avoid quantiser steps inside Newton's iterations",
        f"bword word 0 v = v(ready) > 0.5 ? max({-FULL_SCALE}, min({FULL_SCALE}, "
        f"floor({1 / LSB:g}*(v(degrees) - ({target:.6g})) + 0.5))) : 0",
        "bunsigned unsigned 0 v = floor(v(word) + 0.5) + (v(word) < -0.5 ? 256 : 0)",
    ]
    for bit in range(8):
        weight = 2 ** bit
        quotient = f"floor((v(unsigned) + 0.5)/{weight})"
        lines.append(f"bbit{bit} bit{bit} 0 v = v(ready) > 0.5 ? {quotient} - 2*floor({quotient}/2) : 0")
    lines.append(".ends kelf_tester")
    return "\n".join(lines) + "\n"


def bridges():
    """The XSPICE bridge models, each with explicit delays and edges."""
    return "\n".join([
        ".model sense adc_bridge in_low=0.5 in_high=0.5 rise_delay=1n fall_delay=1n",
        f".model pins dac_bridge out_low=0 out_high={TRIM_VDD:g} t_rise=1n t_fall=1n",
        ".model flags dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n",
        ".model capture d_dff clk_delay=1n set_delay=1n reset_delay=1n ic=0",
    ]) + "\n"


def deck(conditions, stop=STOP):
    lines = ["* kelf macro with the trim logic kelf_trim in the loop", f".include {conditions.header}"]
    lines += [f".include {path}" for path in conditions.netlist]
    lines += [
        "",
        "* macro at the trim supply and tone",
        f"vdd vdd 0 {TRIM_VDD:g}",
        f"vtone source 0 dc {TRIM_VDD / 2:g} sin({TRIM_VDD / 2:g} {AMPLITUDE:g} {TONE:g})",
        "rsource source in 1k",
        f"vena enable 0 dc {TRIM_VDD:g}",
        "rena enable ena 1k",
        "xkelf vdd 0 in out ena trim4 trim3 trim2 trim1 trim0 kelf",
        "cload out 0 0.2p",
        *[f"rtrim{bit} drive{bit} trim{bit} 1k" for bit in range(BITS)],
        "",
    ]
    return "\n".join(lines + loop(stop))


def loop(stop=STOP):
    """Everything around the die: reset and start, the logic, its bridges and the tester, and the run."""
    return [
        "* reset, start and the stored code",
        f"vreset reset 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + 1e-9:.6g} 1)",
        f"vstart begin 0 pwl(0 0 {START:.6g} 0 {START + 1e-9:.6g} 1)",
        "vstored stored 0 0",
        "acontrol [reset begin stored stored stored stored stored] "
        "[rst_n start stored4 stored3 stored2 stored1 stored0] sense",
        "",
        "* trim logic",
        f"alogic [{' '.join(INPUTS)}] [{' '.join(OUTPUTS)}] trimlogic",
        f".model trimlogic d_cosim simulation=\"ivlng\" sim_args=[\"{TOP}\"] delay=1n",
        f"apins [{' '.join(f'trim{bit}' for bit in reversed(range(BITS)))}] "
        f"[{' '.join(f'drive{bit}' for bit in reversed(range(BITS)))}] pins",
        "aflags [measure done] [measured finished] flags",
        "* the run stops about 120 ns after done, once the kept code is on the pins",
        "rfinished finished finished_late 50k",
        "cfinished finished_late 0 1p",
        "",
        "* tester: phase reading, tagged with the code on trim at the measure pulse",
        f"xtester in out measured valid {' '.join(f'bit{bit}' for bit in reversed(range(8)))} degrees word kelf_tester",
        f"aword [valid {' '.join(f'bit{bit}' for bit in reversed(range(8)))}] "
        f"[phase_valid {' '.join(f'phase{bit}' for bit in reversed(range(8)))}] sense",
        *[f"atag{bit} trim{bit} measure null null tag{bit} null capture" for bit in range(BITS)],
        f"atagged [{' '.join(f'tag{bit}' for bit in range(BITS))}] [{' '.join(f'tagged{bit}' for bit in range(BITS))}] flags",
        "",
        tester(),
        bridges(),
        ".control",
        f"option temp={TRIM_TEMP:g}",
        f"save {' '.join(f'v({node})' for node in TRACE)} v(finished_late)",
        "stop when v(finished_late) > 0.9",
        f"tran {STEP:g} {stop:g} 0 {STEP:g}",
        f"wrdata trace.txt {' '.join(f'v({node})' for node in TRACE)}",
        ".endc",
        ".end",
        "",
    ]


def _rising(values, level=0.5):
    high = np.asarray(values) > level
    return np.nonzero(high[1:] & ~high[:-1])[0] + 1


def _code(columns, index):
    return sum(int(columns[bit][index] > 0.5) << bit for bit in range(BITS))


def read_trace(path, vdd=TRIM_VDD):
    """The tester's readings at each rise of phase_valid and the code kept when done rose."""
    time, vectors = measure.read_wrdata(path, len(TRACE))
    measured, valid, finished, degrees, words = vectors[:5]
    drives = [vector / vdd for vector in vectors[5:5 + BITS]]
    tags = vectors[5 + BITS:]
    pulses = _rising(measured)
    rises = _rising(valid)
    if not len(pulses):
        raise measure.MeasurementError(f"{path}: the logic never pulsed measure")
    readings = []
    for index in rises:
        word = float(words[index])
        if abs(word - round(word)) > 0.01 or abs(word) > FULL_SCALE:
            raise measure.MeasurementError(f"{path}: the phase word {word} at {time[index]:.4g} s is not a word")
        readings.append(Reading(_code(drives, index), _code(tags, index), int(round(word)), float(degrees[index]),
                                float(time[index])))
    if len(readings) != len(pulses):
        raise measure.MeasurementError(f"{path}: {len(pulses)} measure pulses but {len(readings)} readings")
    ends = _rising(finished)
    if not len(ends):
        raise LogicError(f"{path}: done never rose by {time[-1] * 1e6:.2f} us")
    if any(0.1 < drive[-1] < 0.9 for drive in drives):
        raise measure.MeasurementError(f"{path}: the trim pins are between levels at the end of the run")
    return readings, _code(drives, -1), float(time[ends[0]])


def reference(readings):
    """The Python procedure replayed on the same words, which must keep the same code as the logic."""
    words = {}
    for reading in readings:
        words.setdefault(reading.code, reading.word * LSB)

    def measured(code):
        if code not in words:
            raise LogicError(f"the reference search reads code {code}, which the logic never measured")
        return words[code]

    return search(measured, 0.0)


def run(conditions, log=print):
    started = time.monotonic()
    folder = conditions.folder
    build_logic(folder)
    log_text = ngspice.run(deck(conditions), folder, "trim_logic")
    if COSIM_FAILURE.search(log_text):
        raise ngspice.SimulationError(f"d_cosim could not run the logic: {COSIM_FAILURE.search(log_text)[0]}")
    temperatures = {float(value) for value in TEMPERATURE.findall(log_text)}
    if temperatures != {float(TRIM_TEMP)}:
        raise ngspice.SimulationError(f"the run reported temperatures {sorted(temperatures)} C, not {TRIM_TEMP} C")
    readings, kept, finished = read_trace(folder / "trace.txt")
    log(f"trim logic in the loop at {TRIM_TEMP} C and {TRIM_VDD} V, target phase {TARGET_PHASE:+.2f} deg, "
        f"LSB {LSB} deg")
    for reading in readings:
        log(f"  code {reading.code:2d} (tag {reading.tag:2d}): phase {reading.degrees:+7.2f} deg, "
            f"word {reading.word:+4d} at {reading.time * 1e6:6.2f} us")
    mistagged = [reading for reading in readings if reading.tag != reading.code]
    if mistagged:
        raise LogicError(f"the tester tagged a word with code {mistagged[0].tag} while trim held {mistagged[0].code}")
    log(f"done at {finished * 1e6:.2f} us, kept code {kept}")
    expected, _ = reference(readings)
    log(f"reference search on the same words keeps code {expected}")
    if expected != kept:
        raise LogicError(f"the logic kept code {kept} where its reference keeps {expected}")
    log(f"search with the logic took {time.monotonic() - started:.0f} s")

    macro = Macro(conditions)
    try:
        f0, q, _, _ = centre(macro, kept, TRIM_VDD, TRIM_TEMP)
    finally:
        macro.close()
    log(f"temperature during the search and AC run: {sorted(temperatures | set(macro.temperatures))} C")
    log(f"f0_mhz = {f0 / 1e6:.5f}")
    log(f"q = {q:.4f}")
    log(f"code = {kept}")
    log(f"wall time {time.monotonic() - started:.0f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description="production trim of the KELF macro with kelf_trim in the loop")
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--seed", type=int, help="mismatch sample (kit's _mm section)")
    parser.add_argument("--folder", help="run folder (default build/cosim/CORNER)")
    parser.add_argument("--core", help="netlist of kelf_core to use in place of the schematic, such as its extraction, with kelf_bias.spice and kelf_ref.spice beside it")
    args = parser.parse_args(argv)
    try:
        folder = args.folder or ROOT / "build/cosim" / (args.corner + (f"_seed{args.seed}" if args.seed else ""))
        conditions = Conditions(args.corner, args.seed, folder, args.core)
        run(conditions, lambda text: print(text, flush=True))
    except (corners.UnknownCorner, FileNotFoundError) as error:
        sys.exit(f"error: {error}")
    except (ngspice.SimulationError, measure.MeasurementError, LogicError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()

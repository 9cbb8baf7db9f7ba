"""Production trim of the whole macro in one ngspice process, and the trimmed macro at its own supply and temperature.

`python3 -m kelf.trim trim --corner tt_27C_1v80` runs the search and an AC run at the kept code.
`python3 -m kelf.trim operate` trims at 27 C and 1.8 V, then measures at the run's own supply and temperature.
Under signoff the header, netlist, folder, supply and temperature come from the SIGNOFF_ variables.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import corners, measure, ngspice
from .bench import SPICE, leaves
from .search import BITS, search

ROOT = Path(__file__).resolve().parent.parent

TONE = 2.5e6
AMPLITUDE = 0.02
SETTLE = 2e-6
CYCLES = 8
STEP = 2e-9
TRIM_TEMP = 27
TRIM_VDD = 1.8

# Output phase at the 40 mVpp tone when the small-signal gain peak sits on it, for each
# process at 27 C and 1.8 V, from `python3 -m kelf.trim target --core
# build/extracted/kelf_core.spice` over seven codes around the one that sits on the tone
# (--codes 14-20 at tt, 25-31 at ss, 0-6 at ff), on the three extracted blocks. It holds
# the pair's compression at this amplitude as well as the lags, so it differs from the AC
# phase. The procedure uses the tt figure.
TRANSIENT_TARGETS = {"tt_27C_1v80": -2.775, "ss_0C_1v62": -2.928, "ff_85C_1v98": -2.858}
TARGET_PHASE = round(TRANSIENT_TARGETS["tt_27C_1v80"], 2)

# eight tones over one 2.3% code step on each side of the nominal tone
CAPTURE_TONES = [TONE * 1.023 ** share for share in np.linspace(-1, 1, 8)]

TEMPERATURE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


class Conditions:
    """Where a run stands: header and netlist files, folder, and its own supply and temperature."""

    def __init__(self, corner_name=None, seed=None, folder=None, core=None):
        if "SIGNOFF_HEADER" in os.environ:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = [Path(os.environ["SIGNOFF_NETLIST"]), SPICE / "kelf.spice"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.name = os.environ.get("SIGNOFF_CORNER", "signoff")
            for path in [self.header, *self.netlist]:
                if not path.exists():
                    raise FileNotFoundError(f"{path} is missing")
            return
        point = corners.corner(corner_name)
        self.name = point.name + (f"_seed{seed}" if seed else "")
        self.folder = Path(folder or ROOT / "build/trim" / self.name).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = self.folder / "header.spice"
        self.header.write_text(corners.header(point, seed))
        self.netlist = leaves(core) + [SPICE / "kelf.spice"]
        self.vdd = point.vdd
        self.temp = point.temp


def deck(conditions):
    lines = ["* kelf macro with its trim pins", f".include {conditions.header}"]
    lines += [f".include {path}" for path in conditions.netlist]
    lines.append(f".param tone={TONE} amplitude={AMPLITUDE}")
    lines.append(".param " + " ".join(f"b{bit}=0 p{bit}=0" for bit in range(BITS)))
    lines.append("vdd vdd 0 {vdd}")
    lines.append("vtone source 0 dc {vdd/2} ac 1 sin({vdd/2} {amplitude} {tone})")
    lines.append("rsource source in 1k")
    # each pin moves from the previous code at 10 ns with a 1 ns edge
    for bit in range(BITS):
        lines.append(f"vtrim{bit} drive{bit} 0 dc {{b{bit}*vdd}} pwl(0 {{p{bit}*vdd}} 10n {{p{bit}*vdd}} 11n {{b{bit}*vdd}})")
        lines.append(f"rtrim{bit} drive{bit} trim{bit} 1k")
    lines.append("vena enable 0 dc {vdd}")
    lines.append("rena enable ena 1k")
    lines.append("xkelf vdd 0 in out ena trim4 trim3 trim2 trim1 trim0 kelf")
    lines.append("cload out 0 0.2p")
    return "\n".join(lines) + "\n.end\n"


class Macro:
    """The macro in one ngspice session: the code, supply and temperature are set by alterparam and reset."""

    def __init__(self, conditions):
        self.conditions = conditions
        self.session = ngspice.Session(deck(conditions), conditions.folder, "macro")
        self.code = 0
        self.vdd = None
        self.temp = None
        self.temperatures = []

    def close(self):
        self.session.close()

    def set(self, code, vdd, temp, tone=TONE, edge=True):
        """Load a code, supply, temperature and tone. With edge the pins step from the previous code."""
        previous = self.code if edge else code
        commands = [f"alterparam vdd={vdd}", f"alterparam tone={tone}"]
        for bit in range(BITS):
            commands.append(f"alterparam b{bit}={(code >> bit) & 1}")
            commands.append(f"alterparam p{bit}={(previous >> bit) & 1}")
        commands += ["reset", f"option temp={temp}"]
        self.session.send(*commands)
        self.code, self.vdd, self.temp = code, vdd, temp

    def _run(self, *commands):
        text = self.session.send(*commands)
        found = TEMPERATURE.findall(text)
        if not found:
            raise ngspice.SimulationError(f"ngspice reported no temperature for {commands[0]!r}")
        self.temperatures.append(float(found[-1]))
        return text

    def transient(self, tone, currents=False):
        """The input and output over the settling time and whole cycles of the tone set last."""
        stop = SETTLE + CYCLES / tone
        saves = "v(in) v(out)" + (" i(vdd)" if currents else "")
        self._run(f"save {saves}", f"tran {STEP} {stop} 0 {STEP}", f"wrdata tran.txt {saves}")
        time, vectors = measure.read_wrdata(self.conditions.folder / "tran.txt", 3 if currents else 2)
        return time, vectors

    def phase(self, code, tone=TONE):
        self.set(code, TRIM_VDD, TRIM_TEMP, tone=tone)
        time, (vin, vout) = self.transient(tone)
        return measure.phase(time, vin, vout, tone, CYCLES)

    def response(self, start=0.5e6, stop=12e6, points=400):
        self._run("save v(in) v(out)", f"ac dec {points} {start} {stop}", "let gain = mag(v(out)/v(in))",
                  "let angle = 180 / pi * cph(v(out)/v(in))", "wrdata ac.txt gain angle")
        frequency, (gain, angle) = measure.read_wrdata(self.conditions.folder / "ac.txt", 2)
        return frequency, gain, angle

    def noise(self, frequency):
        text = self._run("delete all", f"noise v(out) vtone lin 1 {frequency} {frequency}",
                         "print onoise_spectrum")
        found = re.findall(r"onoise_spectrum\s*=\s*([-+0-9.eE]+)", text)
        if not found:
            raise ngspice.SimulationError("no output noise was printed")
        return float(found[-1])


def trim(macro, log, tone=TONE):
    log(f"trim at 27 C and 1.8 V, tone {tone / 1e6:.4f} MHz, target phase {TARGET_PHASE:+.2f} deg")

    def measured(code):
        value = macro.phase(code, tone)
        log(f"  code {code:2d}: phase {value:+7.2f} deg")
        return value

    kept, steps = search(measured, TARGET_PHASE)
    log(f"kept code {kept} after {len(steps)} transients")
    return kept


def centre(macro, code, vdd, temp):
    macro.set(code, vdd, temp, edge=False)
    frequency, gain, angle = macro.response()
    f0, q, _ = measure.peak(frequency, gain)
    at_tone = float(np.interp(math.log(TONE), np.log(frequency), 20 * np.log10(gain)))
    phase_at_peak = float(np.interp(math.log(f0), np.log(frequency), np.unwrap(angle, period=360))) + 180
    return f0, q, at_tone, (phase_at_peak + 180) % 360 - 180


def run_trim(conditions, log=print):
    macro = Macro(conditions)
    try:
        code = trim(macro, log)
        f0, q, _, phase_at_peak = centre(macro, code, TRIM_VDD, TRIM_TEMP)
    finally:
        macro.close()
    log(f"temperature during the search and AC run: {sorted(set(macro.temperatures))} C")
    log(f"phase at the gain peak {phase_at_peak:+.2f} deg")
    log(f"f0_mhz = {f0 / 1e6:.5f}")
    log(f"q = {q:.4f}")
    log(f"code = {code}")


def run_target(conditions, log=print, codes=range(14, 21)):
    """The output phase at the tone for a die whose gain peak sits exactly on it, by interpolation over codes."""
    macro = Macro(conditions)
    try:
        rows = []
        for code in codes:
            value = macro.phase(code)
            f0 = centre(macro, code, TRIM_VDD, TRIM_TEMP)[0]
            rows.append((f0, value))
            log(f"  code {code:2d}: f0 {f0 / 1e6:.4f} MHz, phase {value:+7.2f} deg")
    finally:
        macro.close()
    centres, phases = np.array(rows).T
    slope, offset = np.polyfit(np.log(centres / TONE), phases, 1)
    log(f"phase against ln(f0/tone): slope {slope:.1f} deg, largest residual {np.max(np.abs(np.polyval([slope, offset], np.log(centres / TONE)) - phases)):.2f} deg")
    log(f"target phase {offset:+.3f} deg")


def run_capture(conditions, log=print):
    """Trims to tones moved across one code step on either side of 2.5 MHz and reads where each lands."""
    macro = Macro(conditions)
    landings = []
    try:
        for tone in CAPTURE_TONES:
            code = trim(macro, log, tone)
            f0 = centre(macro, code, TRIM_VDD, TRIM_TEMP)[0]
            landings.append((tone, f0))
            log(f"  tone {tone / 1e6:.4f} MHz: code {code}, f0 {f0 / 1e6:.4f} MHz, {100 * (f0 / tone - 1):+.3f}%")
    finally:
        macro.close()
    log(f"capture_worst_pct = {measure.worst_landing(landings):.4f}")


def run_operate(conditions, log=print):
    macro = Macro(conditions)
    try:
        code = trim(macro, log)
        log(f"temperature during the search: {sorted(set(macro.temperatures))} C")
        macro.temperatures.clear()
        f0, q, gain_db, _ = centre(macro, code, conditions.vdd, conditions.temp)
        macro.set(code, conditions.vdd, conditions.temp, tone=f0, edge=False)
        time, (vin, vout, supply) = macro.transient(f0, currents=True)
        distortion = measure.thd(time, vout, f0, CYCLES)
        window = time >= time[-1] - CYCLES / f0
        current = -float(np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0]))
        density = macro.noise(f0)
    finally:
        macro.close()
    log(f"operating at {conditions.vdd} V, temperature reported {sorted(set(macro.temperatures))} C, code {code}")
    log(f"f0 {f0 / 1e6:.5f} MHz, q {q:.4f}")
    log(f"gain_db = {gain_db:.4f}")
    log(f"drift_pct = {100 * (f0 / TONE - 1):.4f}")
    log(f"thd_dbc = {distortion:.3f}")
    log(f"idd_ua = {current * 1e6:.3f}")
    log(f"noise_nv = {density * 1e9:.3f}")


def code_range(text):
    """FIRST-LAST as a range of codes, at least three of them."""
    match = re.fullmatch(r"(\d+)-(\d+)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not FIRST-LAST")
    first, last = int(match[1]), int(match[2])
    if not 0 <= first < last - 1 < last <= (1 << BITS) - 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not three or more codes from 0 to {(1 << BITS) - 1}")
    return range(first, last + 1)


def main(argv=None):
    parser = argparse.ArgumentParser(description="production trim of the KELF macro")
    parser.add_argument("job", choices=["trim", "operate", "target", "capture"])
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--seed", type=int, help="mismatch sample (kit's _mm section)")
    parser.add_argument("--folder", help="run folder (default build/trim/CORNER)")
    parser.add_argument("--core", help="netlist of kelf_core to use in place of the schematic, such as its extraction, with kelf_bias.spice and kelf_ref.spice beside it")
    parser.add_argument("--codes", type=code_range, default=range(14, 21), metavar="FIRST-LAST",
                        help="codes whose f0 lies around the tone, for target (default 14-20, which suits tt)")
    args = parser.parse_args(argv)
    try:
        conditions = Conditions(args.corner, args.seed, args.folder, args.core)
        log = lambda text: print(text, flush=True)  # noqa: E731
        if args.job == "target":
            run_target(conditions, log, args.codes)
        else:
            {"trim": run_trim, "operate": run_operate, "capture": run_capture}[args.job](conditions, log)
    except corners.UnknownCorner as error:
        sys.exit(f"error: {error}")
    except (ngspice.SimulationError, measure.MeasurementError, FileNotFoundError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()

"""The model's block benches, the fit of its parameters from them, and its bench against the transistors."""

import math
import os
from pathlib import Path

import numpy as np

from . import corners, ngspice, trim
from .bench import INCLUDE
from .model import BITS, CODES, Model, on_node, save, wiring

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "blocks"
EXTRACTED = ROOT / "build" / "extracted" / "kelf_core.spice"
TOP = ROOT / "spice" / "kelf.spice"

BENCH_FREQUENCY = 2.5e6
OMEGA = 2 * math.pi * BENCH_FREQUENCY
NOISE_FREQUENCIES = [1.5e6, 2.5e6, 3.5e6]
DDA_FREQUENCIES = [1e3, 1.25e6, 2.5e6, 3.75e6, 5e6]
COMPARED = (0, 16, 31)

# the bias is alive when a unit copy carries at least this share of its 0.218 uA
LIVE_UNIT = 0.5 * 0.218e-6


class FitError(RuntimeError):
    pass


def block_deck(path, header):
    """A block bench with the run's header after its title and its includes made absolute."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing")
    title, _, body = path.read_text().partition("\n")

    def absolute(match):
        name = match[2].strip("\"'")
        return match[0] if Path(name).is_absolute() else f"{match[1]} {(path.parent / name).resolve()}"

    return f"{title}\n{header}{INCLUDE.sub(absolute, body)}"


def run_blocks(header, folder):
    """Each model bench in a folder of its own, and the figures that it printed."""
    figures = {}
    for name in ["model_ota", "model_dda", "model_carray", "model_ref"]:
        log = ngspice.run(block_deck(BLOCKS / f"{name}.sp", header), Path(folder) / name, name)
        figures[name] = ngspice.values(log)
    return figures


def require(values, name, bench):
    if name not in values:
        raise FitError(f"the {bench} bench printed no {name}")
    value = values[name]
    if not math.isfinite(value):
        raise FitError(f"the {bench} bench printed {name} = {value}")
    return value


# each block

def fit_ota(values):
    """Gm and τ of each input, Rz, and the capacitances among v+, v− and z at every code.

    The capacitive part of the transconductances is taken as that of the reverse couplings, which
    carry no transconductance, so that the lag of Gm is not confused with the gate-drain feedthrough.
    """
    def get(name):
        return require(values, name, "model_ota")

    def port(row, column, code):
        return complex(get(f"y_{row}{column}_re_{code}"), get(f"y_{row}{column}_im_{code}"))

    if get("unit_ua") * 1e-6 < LIVE_UNIT:
        raise FitError(f"the bias of the model_ota bench is dead: unit copy {get('unit_ua'):.4g} uA")
    names = ["gm0", "tau", "gm0_vref", "tau_vref", "rz", "itail", "vos_ota", "noise_ota",
             "ota_capacitance_re", "ota_capacitance_im"]
    table = {name: [] for name in names}
    ports = "pnz"
    for code in range(CODES):
        rz = 1 / get(f"y_zz_re_lo_{code}")
        capacitance = np.zeros((3, 3), dtype=complex)
        for row, first in enumerate(ports):
            for column, second in enumerate(ports):
                if first == "z" and second != "z":
                    continue
                low = 1 / rz if first == second == "z" else 0.0
                capacitance[row, column] = (port(first, second, code) - low) / (1j * OMEGA)
        capacitance[2, 0], capacitance[2, 1] = capacitance[0, 2], capacitance[1, 2]

        # current into z is Gm·out − Gm_vref·vref less the couplings
        minus = port("z", "n", code) - 1j * OMEGA * capacitance[2, 1]
        plus = -(port("z", "p", code) - 1j * OMEGA * capacitance[2, 0])
        gm0, gm0_vref = get(f"y_zn_re_lo_{code}"), -get(f"y_zp_re_lo_{code}")
        if min(gm0, gm0_vref, minus.real, plus.real) <= 0:
            raise FitError(f"the OTA has no forward gain at code {code}")
        table["gm0"].append(gm0)
        table["tau"].append(-minus.imag / minus.real / OMEGA)
        table["gm0_vref"].append(gm0_vref)
        table["tau_vref"].append(-plus.imag / plus.real / OMEGA)
        table["rz"].append(rz)
        table["itail"].append(get(f"itail_ua_{code}") * 1e-6)
        table["vos_ota"].append(get(f"iz_na_{code}") * 1e-9 / gm0)
        table["noise_ota"].append([get(f"inoise_{part}_{code}") for part in ("lo", "mid", "hi")])
        table["ota_capacitance_re"].append(capacitance.real.tolist())
        table["ota_capacitance_im"].append(capacitance.imag.tolist())
    return table


def fit_dda(values):
    """The DDA as a source E behind Zo at w, and the admittances of its z, in and vref inputs.

    The test current into w gives Zo and how each input's current follows w. Each input driven in
    turn gives its gain to E, once the drop on Zo is put back, and its row of admittances.
    """
    def point(name, index):
        return complex(require(values, f"{name}_re_{index}", "model_dda"),
                       require(values, f"{name}_im_{index}", "model_dda"))

    points = range(len(DDA_FREQUENCIES))
    middle = DDA_FREQUENCIES.index(BENCH_FREQUENCY)
    r1 = (point("iw_w", 0) / point("iw_r1", 0)).real
    impedance = [point("iw_w", index) / (1 - point("iw_r1", index)) for index in points]
    gains = {}
    for name, drive, sign in (("plus", "vz", 1), ("minus", "vv", -1), ("ref", "vref", 1)):
        gains[name] = [sign * (point(f"{drive}_w", index) + impedance[index] * point(f"{drive}_r1", index))
                       for index in points]

    fit = {"r1": r1, "ro": impedance[0].real, "lo": impedance[middle].imag / OMEGA}
    departures = []
    for name, measured in gains.items():
        gain, lag = measured[0].real, math.tan(-np.angle(measured[middle])) / OMEGA
        fit[f"beta_{name}"], fit[f"tau_{name}"] = gain, lag
        for index, frequency in enumerate(DDA_FREQUENCIES):
            departures.append(abs(measured[index] * (1 + 2j * math.pi * frequency * lag) / gain - 1))

    # rows z, in and vref against z, in, vref and w
    capacitance = np.zeros((3, 4), dtype=complex)
    drives = ["vz", "vv", "vref"]
    for row, port in enumerate(["yz", "yv", "yref"]):
        follow = point(f"iw_{port}", middle) / point("iw_w", middle)
        for column, drive in enumerate(drives):
            driven = point(f"{drive}_{port}", middle) - follow * point(f"{drive}_w", middle)
            capacitance[row, column] = driven / (1j * OMEGA)
        capacitance[row, 3] = follow / (1j * OMEGA)
    fit.update({
        "dda_capacitance_re": capacitance.real.tolist(), "dda_capacitance_im": capacitance.imag.tolist(),
        "vos_dda": require(values, "offset_mv", "model_dda") * 1e-3,
        "noise_dda": [require(values, f"enoise_{part}", "model_dda") for part in ("lo", "mid", "hi")],
    })
    return fit, max(departures)


def fit_array(values):
    """C1 and Rs, and the C array as a fixed part and one group of units, switches and plate a bit.

    With every bit on, each plate divides out through its units against its switches (p). With one
    bit off, its plate divides out through its units against the off switches' junctions (r). The
    step of the out admittance between the two is the units' admittance times (r − p).
    """
    def admittance(code):
        return complex(require(values, f"yout_re_{code}", "model_carray"),
                       require(values, f"yout_im_{code}", "model_carray"))

    def plate(bit, code):
        return complex(require(values, f"plate{bit}_re_{code}", "model_carray"),
                       require(values, f"plate{bit}_im_{code}", "model_carray"))

    fit = {name: [] for name in ["c_unit", "c_off", "r_switch", "c_switch"]}
    rest = admittance(0)
    for bit in range(BITS):
        on, off = plate(bit, 0), plate(bit, 1 << bit)
        units = (admittance(0) - admittance(1 << bit)) / (off - on)
        switch = units * (1 - on) / on
        junction = units * (1 - off) / off
        if units.imag <= 0 or switch.real <= 0:
            raise FitError(f"the C array bench gives no units or switches for bit {bit}")
        fit["c_unit"].append(units.imag / OMEGA)
        fit["c_off"].append(junction.imag / OMEGA)
        fit["r_switch"].append(1 / switch.real)
        fit["c_switch"].append(switch.imag / OMEGA)
        rest -= units * (1 - on)
    fit["c_fixed"] = rest.imag / OMEGA

    c1 = 1 / complex(require(values, "yc1_re", "model_carray"), require(values, "yc1_im", "model_carray"))
    fit["rs"] = c1.real
    fit["c1"] = -1 / (OMEGA * c1.imag)
    return fit, [admittance(code) for code in range(CODES)]


def fit_ref(values):
    """kelf_ref's output admittance as s·C + G/(1 + s·τ), from DC and the bench frequency."""
    def admittance(index):
        return 1 / complex(require(values, f"zref_re_{index}", "model_ref"),
                           require(values, f"zref_im_{index}", "model_ref"))

    middle = DDA_FREQUENCIES.index(BENCH_FREQUENCY)
    conductance = admittance(0).real
    measured = admittance(middle)
    if conductance <= 0 or measured.imag <= 0:
        raise FitError("kelf_ref's output admittance is not that of a buffer with an output capacitor")
    lag = math.sqrt(max(conductance / measured.real - 1, 0.0)) / OMEGA
    fall = conductance / (1 + 1j * OMEGA * lag)
    fit = {
        "ref_g": conductance, "ref_tau": lag, "ref_c": (measured - fall).imag / OMEGA,
        "vref_error": require(values, "vref_error_mv", "model_ref") * 1e-3,
        "noise_ref": [require(values, f"enoise_{part}", "model_ref") for part in ("lo", "mid", "hi")],
    }
    departure = max(abs((1j * 2 * math.pi * frequency * fit["ref_c"]
                         + conductance / (1 + 2j * math.pi * frequency * lag)) / admittance(index) - 1)
                    for index, frequency in enumerate(DDA_FREQUENCIES))
    return fit, departure


def schematic_array(fit, code):
    """The array's admittance at the bench frequency from the fitted parts alone, for the check."""
    s = 1j * OMEGA
    value = s * fit["c_fixed"]
    for bit in range(BITS):
        units = s * fit["c_unit"][bit]
        if (code >> bit) & 1:
            ground = s * fit["c_off"][bit]
        else:
            ground = 1 / fit["r_switch"][bit] + s * fit["c_switch"][bit]
        value += units * ground / (units + ground)
    return value


def fit_blocks(figures, vdd, temp, core, log=print):
    """The model's parameters from the block benches' figures and the wiring of the extracted core."""
    ota = fit_ota(figures["model_ota"])
    dda, dda_departure = fit_dda(figures["model_dda"])
    array, measured = fit_array(figures["model_carray"])
    ref, ref_departure = fit_ref(figures["model_ref"])
    fit = {"vdd": vdd, "temp": temp, "noise_frequencies": NOISE_FREQUENCIES,
           **ota, **dda, **array, **ref, "wiring": wiring(core, TOP)}
    array_departure = max(abs(schematic_array(fit, code) / measured[code] - 1) for code in range(CODES))
    log(f"fit: DDA gains within {100 * dda_departure:.3f}% of one pole and kelf_ref's output within "
        f"{100 * ref_departure:.2f}% of its form up to 5 MHz, C array within {100 * array_departure:.4f}% at every code")
    return fit


def fit_corner(header, folder, vdd, temp, core, log=print):
    folder = Path(folder)
    fit = fit_blocks(run_blocks(header, folder / "blocks"), vdd, temp, core, log)
    save(fit, folder / "fit.json")
    return fit


# printed parameters

def parameters(fit):
    model = Model(fit)
    lines = [
        ("r1_kohm", fit["r1"] / 1e3), ("rs_ohm", fit["rs"]), ("c1_pf", fit["c1"] * 1e12),
        ("beta_plus", fit["beta_plus"]), ("tau_plus_ns", fit["tau_plus"] * 1e9),
        ("beta_minus", fit["beta_minus"]), ("tau_minus_ns", fit["tau_minus"] * 1e9),
        ("beta_ref", fit["beta_ref"]), ("tau_ref_ns", fit["tau_ref"] * 1e9),
        ("ro_ohm", fit["ro"]), ("lo_uh", fit["lo"] * 1e6),
        ("cin_dda_ff", fit["dda_capacitance_re"][0][0] * 1e15),
        ("ref_g_us", fit["ref_g"] * 1e6), ("ref_c_pf", fit["ref_c"] * 1e12), ("ref_tau_ns", fit["ref_tau"] * 1e9),
        ("c_fixed_pf", fit["c_fixed"] * 1e12),
    ]
    lines += [(f"c_unit_ff_{bit}", fit["c_unit"][bit] * 1e15) for bit in range(BITS)]
    lines += [(f"c_off_ff_{bit}", fit["c_off"][bit] * 1e15) for bit in range(BITS)]
    lines += [(f"r_switch_ohm_{bit}", fit["r_switch"][bit]) for bit in range(BITS)]
    lines += [(f"c_wire_{node}_ff", on_node(fit["wiring"], node) * 1e15) for node in ["out", "z", "w", "vref"]]
    for code in COMPARED:
        ports = fit["ota_capacitance_re"][code]
        lines += [
            (f"gm0_us_{code}", fit["gm0"][code] * 1e6), (f"tau_ns_{code}", fit["tau"][code] * 1e9),
            (f"gm0_vref_us_{code}", fit["gm0_vref"][code] * 1e6), (f"rz_kohm_{code}", fit["rz"][code] / 1e3),
            (f"cz_ff_{code}", ports[2][2] * 1e15), (f"cin_ff_{code}", ports[1][1] * 1e15),
            (f"cx_ff_{code}", -ports[1][2] * 1e15),
        ]
    lines += [("vref_error_mv", fit["vref_error"] * 1e3), ("vos_dda_mv", fit["vos_dda"] * 1e3),
              ("vos_ota_mv_16", fit["vos_ota"][16] * 1e3), ("offset_mv_16", model.offset(16) * 1e3),
              ("noise_nv_16", model.noise(16, model.f0(16)) * 1e9)]
    return lines


# the model bench

def agreement(model_f0, transistor_f0):
    """Signed |f0_model/f0_transistors − 1| in percent at the code where it is largest."""
    errors = []
    for code in transistor_f0:
        if code not in model_f0:
            raise FitError(f"the model has no f0 at code {code}")
        model, transistors = model_f0[code], transistor_f0[code]
        if not (math.isfinite(model) and math.isfinite(transistors)) or model <= 0 or transistors <= 0:
            raise FitError(f"f0 at code {code} is not a positive number")
        errors.append(100 * (model / transistors - 1))
    if not errors:
        raise FitError("no code was compared")
    return max(errors, key=abs)


def run_bench(conditions, header, core, log=print):
    fit = fit_corner(header, conditions.folder / "model", conditions.vdd, conditions.temp, core, log)
    model = Model(fit)
    macro = trim.Macro(conditions)
    transistors, factors = {}, {}
    try:
        for code in COMPARED:
            transistors[code], factors[code], _, _ = trim.centre(macro, code, conditions.vdd, conditions.temp)
    finally:
        macro.close()
    found = sorted(set(macro.temperatures))
    if any(abs(temperature - conditions.temp) > 0.01 for temperature in found):
        raise FitError(f"the macro ran at {found} C against {conditions.temp} C")
    predicted = {code: model.f0(code) for code in COMPARED}
    for code in COMPARED:
        log(f"code {code:2d}: model {predicted[code] / 1e6:.5f} MHz, transistors {transistors[code] / 1e6:.5f} MHz, "
            f"{100 * (predicted[code] / transistors[code] - 1):+.3f}%, Q {model.q(code):.3f} against {factors[code]:.3f}")
    log(f"f0_error_pct = {agreement(predicted, transistors):.4f}")
    for name, value in parameters(fit):
        log(f"{name} = {value:.6g}")


def fit_job(args, log=print):
    point = corners.at_conditions(args.corner, args.temp, args.vdd)
    folder = Path(args.out or ROOT / "build" / "model" / point.name)
    fit = fit_corner(corners.header(point), folder, point.vdd, point.temp, args.core, log)
    log(f"fit of {point.name} ({point.process}, {point.vdd:g} V, {point.temp:g} C): {folder / 'fit.json'}")
    for name, value in parameters(fit):
        log(f"{name} = {value:.6g}")


def bench_job(args, log=print):
    if "SIGNOFF_HEADER" in os.environ:
        conditions = trim.Conditions()
        header = f".include {conditions.header}\n"
        core = Path(os.environ["SIGNOFF_NETLIST"])
    else:
        folder = Path(args.out or ROOT / "build" / "model" / "bench" / args.corner).resolve()
        conditions = trim.Conditions(args.corner, folder=folder, core=args.core)
        header = corners.header(corners.corner(args.corner))
        core = Path(args.core)
    run_bench(conditions, header, core, log)

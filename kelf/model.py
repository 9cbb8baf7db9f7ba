"""Small-signal model of the KELF resonator, fitted from block benches, with its output noise and offset."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from .trim import TARGET_PHASE, TONE, TRANSIENT_TARGETS, TRIM_TEMP, TRIM_VDD

BITS = 5
CODES = 1 << BITS
LOAD = 0.2e-12
SOURCE = 1e3
BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    pass


def kelvin(celsius):
    return celsius + 273.15


# wiring capacitance

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# nets of the extracted kelf_core and of kelf that are nodes of the model; fb is joined to w in kelf
# Every switched unit has a plate net of its own, and the units of one bit share one node of the model.
NODES = ["in", "out", "z", "w", "vref", "c1_plate"] + [f"plate{bit}" for bit in range(BITS)]
NETS = {"in": "in", "out": "out", "z": "z", "w": "w", "fb": "w", "vref": "vref", "xc1_plate": "c1_plate"}
PLATE_NAME = re.compile(r"^xc_plate(\d)(?:_\d+)?$")
SWITCH_GATE = re.compile(r"^xc_on(\d)$")


def spice_number(text):
    found = NUMBER.match(text)
    if not found:
        raise ModelError(f"{text!r} is not a SPICE number")
    return float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)


def read_capacitors(path, cell):
    """Every capacitor of one subcircuit as {(net, net): farads}, with both orders summed into one."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} is missing")
    inside, found, pairs = False, False, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, found = True, True
        elif head == ".ends" and inside:
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise ModelError(f"{path}:{number}: a capacitor needs two nets and a value: {line!r}")
            value = spice_number(words[3])
            if not math.isfinite(value) or value < 0:
                raise ModelError(f"{path}:{number}: {words[3]!r} is not a capacitance")
            key = tuple(sorted(words[1:3]))
            pairs[key] = pairs.get(key, 0.0) + value
    if not found:
        raise ModelError(f"{path} holds no subcircuit {cell}")
    if inside:
        raise ModelError(f"{path}: {cell} has no .ends")
    return pairs


def plates(path):
    """The C array's plate nets of an extracted kelf_core as {net: bit}.

    An extraction names a unit's plate only where the match can tell it apart, so a plate is also
    found as the MIM terminal facing out whose switch takes its gate from xc_on of the bit.
    """
    found, units, switches = {}, set(), {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        if any("cap_mim" in word for word in words) and words[1] == "out" and words[2] != "vss":
            units.add(words[2])
        elif any("nfet" in word for word in words) and len(words) > 4 and SWITCH_GATE.match(words[2]):
            for net in (words[1], words[3]):
                switches[net] = int(SWITCH_GATE.match(words[2])[1])
    for net in units:
        if net in switches:
            found[net] = switches[net]
    for first, second in read_capacitors(path, "kelf_core"):
        for net in (first, second):
            if PLATE_NAME.match(net):
                found[net] = int(PLATE_NAME.match(net)[1])
    return found


def wiring(core, top):
    """The wiring capacitance that touches the model's nodes, from the extracted core and kelf's wire loads.

    Every net that is not a node of the model counts as ground. The result holds the capacitance
    from each node to ground and each coupling between two nodes.
    """
    pairs = read_capacitors(core, "kelf_core")
    for net in NETS:
        if not any(net in pair for pair in pairs):
            raise ModelError(f"{core}: kelf_core carries no extracted capacitance on {net}")
    nets = dict(NETS)
    for net, bit in plates(core).items():
        nets[net] = f"plate{bit}"
    for bit in range(BITS):
        if f"plate{bit}" not in nets.values():
            raise ModelError(f"{core}: kelf_core has no plate of bit {bit}")
    for pair, value in read_capacitors(top, "kelf").items():
        pairs[pair] = pairs.get(pair, 0.0) + value
    ground = {node: 0.0 for node in NODES}
    couplings = {}
    for (first, second), value in pairs.items():
        first, second = nets.get(first), nets.get(second)
        if first and second and first != second:
            key = tuple(sorted((first, second)))
            couplings[key] = couplings.get(key, 0.0) + value
        elif first and not second:
            ground[first] += value
        elif second and not first:
            ground[second] += value
    return {"ground": ground, "couplings": [[first, second, value] for (first, second), value in sorted(couplings.items())]}


def on_node(extracted, node):
    """All wiring capacitance on one node, to ground and to the other nodes."""
    return extracted["ground"][node] + sum(value for first, second, value in extracted["couplings"]
                                           if node in (first, second))


# the counted MIM overlap

SPICE = Path(__file__).resolve().parent.parent / "spice"
OVERLAP = Path(__file__).resolve().parent.parent / "build" / "mim_overlap"
MIM_CELLS = [(SPICE / "kelf_carray.spice", {"out": "out"}), (SPICE / "kelf_c1.spice", {"plate": "c1_plate"})]


def mim_size(words):
    """Width and length in um of a MIM instance, from the words of its line."""
    sizes = dict(word.split("=") for word in words if "=" in word)
    return float(sizes["w"]), float(sizes["l"])


def mim_overlap(folder=OVERLAP):
    """Plate-to-plate capacitance that Magic reports for each lone MIM size, as {(w, l): farads}.

    layout/mim_overlap.tcl extracts each size of the core alone, so all of it is the metal4 contact
    over the MIM's own bottom plate, which capm shields in silicon and the kit's model already holds.
    """
    folder = Path(folder)
    found = {}
    for path in sorted(folder.glob("mim_*.spice")):
        device, counted = None, 0.0
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if "sky130_fd_pr__cap_mim_m3_1" in words:
                device = mim_size(words)
            elif words[0].lower().startswith("c") and len(words) >= 4 and set(words[1:3]) == {"top", "bottom"}:
                counted += spice_number(words[3])
        if device is None or counted <= 0:
            raise ModelError(f"{path} holds no MIM or no capacitance between its plates")
        found[device] = counted
    if not found:
        raise ModelError(f"no extracted MIM sizes in {folder}; run make layout")
    return found


def mim_node(net, tops):
    """The model node of a MIM plate's net in its cell; vss and unlisted nets are ground."""
    if net in tops:
        return tops[net]
    plate = re.fullmatch(r"plate(\d)(?:_\d+)?", net)
    return f"plate{plate[1]}" if plate else GROUND


def silicon(extracted, overlap, cells=MIM_CELLS):
    """The wiring with the counted MIM overlap taken out of the pair of nodes each MIM joins."""
    ground = dict(extracted["ground"])
    couplings = {(first, second): value for first, second, value in extracted["couplings"]}
    for path, tops in cells:
        for line in Path(path).read_text().splitlines():
            words = line.split("$")[0].split()
            if len(words) < 4 or "sky130_fd_pr__cap_mim_m3_1" not in words:
                continue
            key = mim_size(words)
            if key not in overlap:
                raise ModelError(f"no counted overlap for the {key[0]:g} x {key[1]:g} um MIM of {Path(path).name}")
            top, bottom = mim_node(words[1], tops), mim_node(words[2], tops)
            if top is GROUND:
                raise ModelError(f"{Path(path).name}: the top plate of {words[0]} is on {words[1]}, not a node of the model")
            if bottom is GROUND:
                ground[top] -= overlap[key]
            else:
                pair = tuple(sorted((top, bottom)))
                couplings[pair] = couplings.get(pair, 0.0) - overlap[key]
    if any(value < -1e-18 for value in [*ground.values(), *couplings.values()]):
        raise ModelError("taking the counted MIM overlap out leaves a negative capacitance")
    return {"ground": ground, "couplings": [[first, second, value] for (first, second), value in sorted(couplings.items())]}


# fit file

SHAPES = {
    **{name: () for name in ["vdd", "temp", "r1", "rs", "c1", "beta_plus", "tau_plus", "beta_minus", "tau_minus",
                             "beta_ref", "tau_ref", "ro", "lo", "vos_dda", "vref_error", "ref_g", "ref_tau",
                             "ref_c", "c_fixed"]},
    **{name: (CODES,) for name in ["gm0", "tau", "gm0_vref", "tau_vref", "rz", "itail", "vos_ota"]},
    **{name: (BITS,) for name in ["c_unit", "c_off", "r_switch", "c_switch"]},
    **{name: (3,) for name in ["noise_frequencies", "noise_dda", "noise_ref"]},
    "noise_ota": (CODES, 3),
    "ota_capacitance_re": (CODES, 3, 3), "ota_capacitance_im": (CODES, 3, 3),
    "dda_capacitance_re": (3, 4), "dda_capacitance_im": (3, 4),
}
POSITIVE = ["r1", "rs", "c1", "ro", "gm0", "gm0_vref", "rz", "c_unit", "r_switch", "ref_g", "ref_c"]


def _plain(value):
    """A number or nested lists of numbers, as JSON gives them (no text, no booleans)."""
    if isinstance(value, list):
        return all(_plain(item) for item in value)
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _numbers(value, shape, source, name):
    array = np.asarray(value, dtype=float) if value is not None and _plain(value) else None
    if array is None or array.shape != shape or not np.all(np.isfinite(array)):
        raise ModelError(f"{source}: {name} is missing, garbled or not of shape {shape}")
    return array


def check(fit, source="fit"):
    """A fit as written by kelf.fit, with every value present, finite and of its shape."""
    if not isinstance(fit, dict):
        raise ModelError(f"{source} is not a table of parameters")
    for name, shape in SHAPES.items():
        _numbers(fit.get(name), shape, source, name)
    extracted = fit.get("wiring")
    if not isinstance(extracted, dict) or not isinstance(extracted.get("ground"), dict):
        raise ModelError(f"{source}: the wiring is missing")
    for node in NODES:
        _numbers(extracted["ground"].get(node), (), source, f"wiring to ground on {node}")
    couplings = extracted.get("couplings")
    if not isinstance(couplings, list):
        raise ModelError(f"{source}: the wiring's couplings are missing")
    for entry in couplings:
        if not (isinstance(entry, list) and len(entry) == 3 and entry[0] in NODES and entry[1] in NODES):
            raise ModelError(f"{source}: the coupling {entry!r} is garbled")
        _numbers(entry[2], (), source, f"coupling {entry[0]}-{entry[1]}")
    for name in POSITIVE:
        if np.any(np.asarray(fit[name], dtype=float) <= 0):
            raise ModelError(f"{source}: {name} must be positive")
    if np.any(np.diff(fit["noise_frequencies"]) <= 0):
        raise ModelError(f"{source}: the noise frequencies do not rise")
    return fit


def load(path):
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} is missing")
    try:
        fit = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is garbled: {error}") from None
    return check(fit, str(path))


def save(fit, path):
    check(fit)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(fit, indent=1) + "\n")


# the resonator

GROUND = None
INDEX = {node: index for index, node in enumerate(NODES)}
OTA_PORTS = ["vref", "out", "z"]
DDA_INPUTS = ["z", "in", "vref"]
DDA_PORTS = DDA_INPUTS + ["w"]


class Model:
    """out/in of the macro as a nodal network of its fitted blocks and the extracted wiring.

    With ideal blocks the network reduces to the architecture's
    H(s) = −(s/(R1·C)) / (s² + s/(R1·C) + Gm/(R1·C1·C)).
    The OTA pushes Gm(s)·(vref − out) into z with Gm(s) = Gm0(code)/(1 + s·τ), and z carries Rz,
    the port capacitances and Rs in series with C1. The DDA is a source
    E = β+(s)·z − β−(s)·in + βref(s)·vref behind Zo = Ro + s·Lo at w, with β(s) = β/(1 + s·τ).
    R1 runs from w to out, which carries C(code), the OTA's v− input and the load (0.2 pF unless
    given). vref is the output of kelf_ref, s·Cref + Gref/(1 + s·τref), which the gates of the OTA
    and the DDA pull on. The input is driven through the 1 kΩ source resistance.
    """

    def __init__(self, fit, load=LOAD):
        self.fit = check(fit)
        self.load = load

    def value(self, name, code=None):
        value = self.fit[name]
        return float(value[code]) if code is not None else float(value)

    def gm(self, s, code):
        return self.value("gm0", code) / (1 + s * self.value("tau", code))

    def gm_vref(self, s, code):
        return self.value("gm0_vref", code) / (1 + s * self.value("tau_vref", code))

    def beta(self, s, name):
        return self.value(f"beta_{name}") / (1 + s * self.value(f"tau_{name}"))

    def reference(self, s):
        return s * self.value("ref_c") + self.value("ref_g") / (1 + s * self.value("ref_tau"))

    def network(self, s, code):
        """The nodal admittance matrix at s, with the input source as a unit current through 1 kΩ."""
        matrix = np.zeros((len(NODES), len(NODES)), dtype=complex)

        def branch(first, second, admittance):
            for node, other in ((first, second), (second, first)):
                if node is not GROUND:
                    matrix[INDEX[node], INDEX[node]] += admittance
                    if other is not GROUND:
                        matrix[INDEX[node], INDEX[other]] -= admittance

        def into(row, column, admittance):
            matrix[INDEX[row], INDEX[column]] += admittance

        # source, R1, C1 with Rs, output load
        branch("in", GROUND, 1 / SOURCE)
        branch("w", "out", 1 / self.value("r1"))
        branch("z", "c1_plate", 1 / self.value("rs"))
        branch("c1_plate", GROUND, s * self.value("c1"))
        branch("out", GROUND, s * self.load)

        # C array: each bit's units to its plate, and its switches from the plate to vss
        branch("out", GROUND, s * self.value("c_fixed"))
        for bit in range(BITS):
            plate = f"plate{bit}"
            branch("out", plate, s * self.fit["c_unit"][bit])
            if (code >> bit) & 1:
                branch(plate, GROUND, s * self.fit["c_off"][bit])
            else:
                branch(plate, GROUND, 1 / self.fit["r_switch"][bit] + s * self.fit["c_switch"][bit])

        # OTA: Gm(s)·(vref − out) into z, Rz, and the capacitances among its ports
        into("z", "out", self.gm(s, code))
        into("z", "vref", -self.gm_vref(s, code))
        branch("z", GROUND, 1 / self.value("rz", code))
        ports = (np.array(self.fit["ota_capacitance_re"][code]) + 1j * np.array(self.fit["ota_capacitance_im"][code]))
        for row, first in enumerate(OTA_PORTS):
            for column, second in enumerate(OTA_PORTS):
                into(first, second, s * ports[row, column])

        # DDA: E behind Zo at w, and the admittances of its inputs
        impedance = self.value("ro") + s * self.value("lo")
        into("w", "w", 1 / impedance)
        into("w", "z", -self.beta(s, "plus") / impedance)
        into("w", "in", self.beta(s, "minus") / impedance)
        into("w", "vref", -self.beta(s, "ref") / impedance)
        ports = np.array(self.fit["dda_capacitance_re"]) + 1j * np.array(self.fit["dda_capacitance_im"])
        for row, first in enumerate(DDA_INPUTS):
            for column, second in enumerate(DDA_PORTS):
                into(first, second, s * ports[row, column])

        # kelf_ref and the wiring
        branch("vref", GROUND, self.reference(s))
        extracted = self.fit["wiring"]
        for node, value in extracted["ground"].items():
            branch(node, GROUND, s * value)
        for first, second, value in extracted["couplings"]:
            branch(first, second, s * value)
        return matrix

    def nodes(self, s, code, currents):
        """Node voltages for currents injected at nodes, as {node: current}."""
        drive = np.zeros(len(NODES), dtype=complex)
        for node, current in currents.items():
            drive[INDEX[node]] += current
        return np.linalg.solve(self.network(s, code), drive)

    def response(self, frequency, code):
        """out/in, where in is the node behind the 1 kΩ source resistance, as the benches read it."""
        voltages = self.nodes(2j * math.pi * frequency, code, {"in": 1 / SOURCE})
        return voltages[INDEX["out"]] / voltages[INDEX["in"]]

    def magnitude(self, frequency, code):
        return abs(self.response(frequency, code))

    def f0(self, code):
        return peak(lambda frequency: self.magnitude(frequency, code))

    def q(self, code):
        return quality(lambda frequency: self.magnitude(frequency, code), self.f0(code))

    def phase(self, code, tone):
        """arg(out/in) + 180 degrees at the tone, wrapped to (−180, 180]: positive when f0 lies above it."""
        angle = math.degrees(np.angle(self.response(tone, code))) + 180
        return angle - 360 if angle > 180 else angle

    def noise(self, code, frequency):
        """Output noise density in V/√Hz from the block benches' noise and the resistors' thermal noise.

        Each source is a current between two nodes: the OTA's into z, the DDA's voltage behind Zo,
        kelf_ref's open-circuit noise times its output admittance, and R1, Rs and the source resistance.
        """
        s = 2j * math.pi * frequency
        thermal = 4 * BOLTZMANN * kelvin(self.value("temp"))
        spot = self.fit["noise_frequencies"]
        impedance = self.value("ro") + s * self.value("lo")
        sources = [
            ({"z": 1}, np.interp(frequency, spot, self.fit["noise_ota"][code])),
            ({"w": 1 / impedance}, np.interp(frequency, spot, self.fit["noise_dda"])),
            ({"vref": 1}, np.interp(frequency, spot, self.fit["noise_ref"]) * abs(self.reference(s))),
            ({"out": 1, "w": -1}, math.sqrt(thermal / self.value("r1"))),
            ({"c1_plate": 1, "z": -1}, math.sqrt(thermal / self.value("rs"))),
            ({"in": 1}, math.sqrt(thermal / SOURCE)),
        ]
        power = 0.0
        for currents, density in sources:
            power += (abs(self.nodes(s, code, currents)[INDEX["out"]]) * density) ** 2
        return math.sqrt(power)

    def offset(self, code):
        """DC of out against VDD/2: the loop holds out near vref plus the OTA's offset.

        With out = w at DC, w − VDD/2 = βref·e + β+·Rz·(Gm_vref·e − Gm·x + Gm·vos_ota) + vos_dda,
        where e is vref's error and x the offset.
        """
        loop = self.value("beta_plus") * self.value("gm0", code) * self.value("rz", code)
        reference = (self.value("beta_ref")
                     + self.value("beta_plus") * self.value("gm0_vref", code) * self.value("rz", code))
        return ((self.value("vref_error") * reference + loop * self.value("vos_ota", code) + self.value("vos_dda"))
                / (1 + loop))


# peak of a response

def peak(magnitude, low=0.3e6, high=20e6, points=60, tolerance=1e-9):
    """Frequency of the largest value of magnitude(frequency) between low and high.

    A log grid finds the highest sample, and a golden-section search refines it between its neighbours.
    """
    if not 0 < low < high:
        raise ModelError("the search range must be positive and rising")
    grid = np.geomspace(low, high, points)
    values = np.array([magnitude(frequency) for frequency in grid], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ModelError("the response is not finite over the search range")
    top = int(np.argmax(values))
    if top in (0, points - 1):
        raise ModelError("the response has no peak inside the search range")

    golden = (math.sqrt(5) - 1) / 2
    left, right = math.log(grid[top - 1]), math.log(grid[top + 1])
    first, second = right - golden * (right - left), left + golden * (right - left)
    upper_first, upper_second = magnitude(math.exp(first)), magnitude(math.exp(second))
    while right - left > tolerance:
        if upper_first > upper_second:
            right, second, upper_second = second, first, upper_first
            first = right - golden * (right - left)
            upper_first = magnitude(math.exp(first))
        else:
            left, first, upper_first = first, second, upper_second
            second = left + golden * (right - left)
            upper_second = magnitude(math.exp(second))
    if not (math.isfinite(upper_first) and math.isfinite(upper_second)):
        raise ModelError("the response is not finite at its peak")
    return math.exp((left + right) / 2)


def quality(magnitude, centre, span=10.0, tolerance=1e-9):
    """Centre frequency over the bandwidth between the points 3 dB below the peak."""
    level = magnitude(centre) / math.sqrt(2)

    def crossing(inner, outer):
        if not magnitude(outer) < level:
            raise ModelError("the response does not fall 3 dB on both sides of its peak")
        inner, outer = math.log(inner), math.log(outer)
        while abs(outer - inner) > tolerance:
            middle = (inner + outer) / 2
            if magnitude(math.exp(middle)) >= level:
                inner = middle
            else:
                outer = middle
        return math.exp((inner + outer) / 2)

    return centre / (crossing(centre, centre * span) - crossing(centre, centre / span))


# records

WINDOW = 0.015
RECORD_CORNERS = ["tt_27C_1v80", "ss_0C_1v62", "ff_85C_1v98"]
RECORD_TEMPS = [0, 15, 27, 45, 65, 85]


# mismatch samples of the unit devices, each an ngspice run of the kit's tt_mm section
UNIT_SEEDS = range(1, 17)
UNIT_COUNTS = {"sink": 32, "r1": 8, "rs": 8, "cunit": 16, "c1": 4, "cfixed": 3}


# each unit device's netlist and instance, whose sizes the deck of units takes
UNIT_SOURCES = {"r1": ("kelf_core.spice", "xr1a"), "rs": ("kelf_c1.spice", "xrsa"),
                "cunit": ("kelf_carray.spice", "xunit0_1"), "c1": ("kelf_c1.spice", "xc1a"),
                "cfixed": ("kelf_carray.spice", "xfixed1")}


def unit_sizes(folder):
    """The w=, l= words of each unit device of UNIT_SOURCES, as its netlist in folder gives them."""
    sizes = {}
    for name, (netlist, instance) in UNIT_SOURCES.items():
        path = Path(folder) / netlist
        for line in path.read_text().splitlines():
            words = line.split("$")[0].split()
            if words and words[0] == instance:
                sizes[name] = " ".join(word for word in words if word.startswith(("w=", "l=")))
                break
        else:
            raise ModelError(f"{path} has no {instance}")
    return sizes


def units_deck(bias):
    """A deck of unit devices, each on a sense source of its own, as the core draws them."""
    sizes = unit_sizes(Path(bias).parent)
    lines = ["* unit devices of kelf_core for their mismatch", f".include {bias}",
             "vsup vdd 0 {vdd}", "vena enable 0 {vdd}", "rena enable ena 1k",
             "xbias vdd 0 ena nbias pbias kelf_bias", "vdrive drive 0 dc 0 ac 1", "vone one 0 1"]
    for index in range(UNIT_COUNTS["sink"]):
        lines += [f"vsink{index} sink{index} 0 {{vdd/2}}",
                  f"xsink{index} sink{index} nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58"]
    for name in ("r1", "rs"):
        for index in range(UNIT_COUNTS[name]):
            lines += [f"v{name}{index} {name}{index} 0 0",
                      f"x{name}{index} one {name}{index} 0 sky130_fd_pr__res_high_po_1p41 {sizes[name]}"]
    for name in ("cunit", "c1", "cfixed"):
        for index in range(UNIT_COUNTS[name]):
            lines += [f"v{name}{index} {name}{index} 0 0",
                      f"x{name}{index} drive {name}{index} sky130_fd_pr__cap_mim_m3_1 {sizes[name]}"]
    lines += [".control", "op"]
    for name in ("sink", "r1", "rs"):
        lines += [f"print i(v{name}{index})" for index in range(UNIT_COUNTS[name])]
    lines.append("ac lin 1 2.5meg 2.5meg")
    for name in ("cunit", "c1", "cfixed"):
        lines += [f"print imag(i(v{name}{index}))" for index in range(UNIT_COUNTS[name])]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_spread(folder, log=print):
    """Relative sigma of each unit device from the seeds, and of the bias current from seed to seed."""
    from . import corners, ngspice
    from .bench import SPICE

    point = corners.corner("tt_27C_1v80")
    samples = {name: [] for name in UNIT_COUNTS}
    bias = []
    for seed in UNIT_SEEDS:
        title, _, body = units_deck(SPICE / "kelf_bias.spice").partition("\n")
        log_text = ngspice.run(f"{title}\n{corners.header(point, seed)}{body}", Path(folder) / f"seed{seed}", "units")
        printed = {}
        for name, value in re.findall(r"(?m)^\s*(?:imag\()?i\(v(\w+?)\)\)?\s*=\s*([-+0-9.eE]+)", log_text):
            printed[name] = abs(float(value))
        for name, count in UNIT_COUNTS.items():
            values = np.array([printed.get(f"{name}{index}", math.nan) for index in range(count)])
            if not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise ModelError(f"the unit run of seed {seed} printed no {name} for every device")
            samples[name].append(values / values.mean() - 1)
            if name == "sink":
                bias.append(values.mean())
    spread = {name: float(np.std(np.concatenate(values), ddof=1)) for name, values in samples.items()}
    spread["bias"] = float(np.std(bias, ddof=1) / np.mean(bias))
    log("unit mismatch, relative sigma over " + f"{len(UNIT_SEEDS)} seeds: "
        + ", ".join(f"{name} {100 * value:.3f}%" for name, value in spread.items()))
    return spread


def blend(centre, side, weight):
    """A parameter moved from the typical fit towards a corner's: geometric where both are positive."""
    centre, side = np.asarray(centre, dtype=float), np.asarray(side, dtype=float)
    if np.all(centre > 0) and np.all(side > 0):
        return np.exp(np.log(centre) + weight * (np.log(side) - np.log(centre)))
    return centre + weight * (side - centre)


RES = ["r1", "rs"]
CAP = ["c1", "c_unit", "c_fixed"]
GM = ["gm0", "gm0_vref"]


def process_die(fits, draws):
    """One die's parameters from the fits at tt, ss and ff with a MOS, a resistor and a capacitor draw.

    Each draw is in units of the kit's corners (−1 at ss or high, +1 at ff or low). Gm follows
    1/R of the bias besides its MOS share, which is what the ss and ff fits leave once their
    resistor corner is divided out.
    """
    typical = fits["tt_27C_1v80"]
    die = json.loads(json.dumps(typical))

    def toward(name, draw):
        side = fits["ss_0C_1v62" if draw < 0 else "ff_85C_1v98"][name]
        return blend(typical[name], side, abs(draw))

    for name in SHAPES:
        if name in ("vdd", "temp", "noise_frequencies"):
            continue
        group = "res" if name in RES else "cap" if name in CAP else "mos"
        moved = toward(name, draws[group])
        if name in GM:
            side = fits["ss_0C_1v62" if draws["mos"] < 0 else "ff_85C_1v98"]
            resistor = side["r1"] / typical["r1"]
            own = blend(np.asarray(typical[name]), np.asarray(side[name]) * resistor, abs(draws["mos"]))
            moved = own * typical["r1"] / toward("r1", draws["res"])
        die[name] = moved.tolist()
    return die


def mismatch_die(die, spread, rng):
    """Unit mismatch on one die: DAC sinks, C units, R1 and Rs segments, C1 and the bias current."""
    itail = np.asarray(die["itail"])
    slope, intercept = np.polyfit(np.arange(CODES), itail, 1)
    if slope <= 0 or intercept <= 0:
        raise ModelError("the tail current does not rise with the code")
    base = max(int(round(intercept / slope)), 1)

    # tail current of each code against its share of units, and Gm to the power that the fit shows
    sinks = 1 + spread["sink"] * rng.standard_normal(base + CODES - 1)
    groups = np.split(sinks[base:], np.cumsum([1 << bit for bit in range(BITS - 1)]))
    power = np.polyfit(np.log(itail), np.log(die["gm0"]), 1)[0]
    share = []
    for code in range(CODES):
        units = sinks[:base].sum() + sum(groups[bit].sum() for bit in range(BITS) if (code >> bit) & 1)
        share.append(units / (base + code))
    share = np.array(share) ** power * (1 + spread["bias"] * rng.standard_normal()) ** power
    for name in GM:
        die[name] = (np.asarray(die[name]) * share).tolist()

    def mean_of(name, count):
        return float(np.mean(spread[name] * rng.standard_normal(count)))

    die["c_unit"] = [value * (1 + mean_of("cunit", 1 << bit)) for bit, value in enumerate(die["c_unit"])]
    die["c_fixed"] = die["c_fixed"] * (1 + mean_of("cfixed", UNIT_COUNTS["cfixed"]))
    die["r1"] = die["r1"] * (1 + mean_of("r1", 4))
    die["rs"] = die["rs"] / (1 + mean_of("rs", 4))
    die["c1"] = die["c1"] * (1 + mean_of("c1", 4))
    return die


def phase_at_peak(model, tone=TONE):
    """The small-signal output phase at the gain peak, for the code whose peak lies nearest the tone."""
    centres = [model.f0(code) for code in range(CODES)]
    code = int(np.argmin(np.abs(np.log(np.array(centres) / tone))))
    return model.phase(code, centres[code]), code


def trim_die(model, offset, tone=TONE):
    """The production search on the model's phase at the tone, less the compression offset."""
    from .search import search

    kept, steps = search(lambda code: model.phase(code, tone) - offset, TARGET_PHASE)
    return kept, len(steps)


def trim_fits(folder, core, log=print):
    from . import corners, fit as fitting

    fits = {}
    for name in RECORD_CORNERS:
        point = corners.at_conditions(name, temp=TRIM_TEMP, vdd=TRIM_VDD)
        fits[name] = fitting.fit_corner(corners.header(point), Path(folder) / point.name, point.vdd, point.temp,
                                        core, log)
    return fits


def compression_offsets(fits, targets, log=print):
    """The model's phase at its peak less the transient target, at each corner."""
    offsets = {}
    for name, fit in fits.items():
        phase, code = phase_at_peak(Model(fit))
        offsets[name] = phase - targets[name]
        log(f"{name} at 27 C and 1.8 V: model phase at the peak {phase:+.3f} deg (code {code}), "
            f"transient target {targets[name]:+.3f} deg, compression offset {offsets[name]:+.3f} deg")
    return offsets


def virtual_die(fits, offsets, spread, rng, draws):
    """One die's model and compression offset from its process draws and its own unit mismatch."""
    die = mismatch_die(process_die(fits, draws), spread, rng)
    side = "ss_0C_1v62" if draws["mos"] < 0 else "ff_85C_1v98"
    offset = offsets["tt_27C_1v80"] + abs(draws["mos"]) * (offsets[side] - offsets["tt_27C_1v80"])
    return Model(die), offset


def record_yield(dice, seed, targets, folder, core, log=print):
    folder = Path(folder)
    fits = trim_fits(folder, core, log)
    offsets = compression_offsets(fits, targets, log)
    spread = unit_spread(folder / "units", log)

    rng = np.random.default_rng(seed)
    rows = []
    for index in range(dice):
        draws = {group: float(np.clip(rng.standard_normal() / 3, -1, 1)) for group in ("mos", "res", "cap")}
        model, offset = virtual_die(fits, offsets, spread, rng, draws)
        code, _ = trim_die(model, offset)
        f0 = model.f0(code)
        rows.append((index, draws["mos"], draws["res"], draws["cap"], model.f0(0), model.f0(CODES - 1), code, f0))

    table = np.array(rows)
    errors = 100 * (table[:, 7] / TONE - 1)
    inside = np.abs(errors) <= 100 * WINDOW
    np.savetxt(folder / "dice.csv", np.column_stack([table, errors]), delimiter=",", fmt="%.6g",
               header="die,mos,res,cap,f0_code0_hz,f0_code31_hz,code,f0_hz,error_pct")
    untrimmable = np.sum((table[:, 4] > TONE) | (table[:, 5] < TONE))
    log(f"{dice} dice, seed {seed}: trimmed f0 from {errors.min():+.3f}% to {errors.max():+.3f}%, "
        f"sigma {errors.std(ddof=1):.3f}%, codes {int(table[:, 6].min())} to {int(table[:, 6].max())}, "
        f"{int(untrimmable)} dice with 2.5 MHz outside codes 0 to 31")
    log(f"dice: {folder / 'dice.csv'}")
    log(f"yield_pct = {100 * inside.mean():.2f}")
    log(f"worst_trimmed_pct = {errors[np.argmax(np.abs(errors))]:.4f}")


# the logic bench's dice run a little beyond the corners, so that codes 0 and 31 are kept too
REACH = 1.3
WORD_LSB = 0.1
WORD_LIMIT = 127


def phase_word(degrees):
    """The tester's phase word: 0.1 deg a step, saturated, never wrapped."""
    return max(-WORD_LIMIT, min(WORD_LIMIT, round(degrees / WORD_LSB)))


def record_words(count, seed, targets, folder, core, out, log=print):
    """Phase words at every code of model dice spread evenly over the corners, for the logic bench."""

    folder = Path(folder)
    fits = trim_fits(folder, core, log)
    offsets = compression_offsets(fits, targets, log)
    spread = unit_spread(folder / "units", log)

    rng = np.random.default_rng(seed)
    lines = [f"# written by `python3 -m kelf.model dice --count {count} --seed {seed}` from the model fitted on the",
             "# extracted core: each line holds one die's phase words at codes 0 to 31, less the target phase"]
    kept = []
    for index in range(count):
        corner = REACH * (2 * (index + rng.random()) / count - 1)
        draws = {group: float(np.clip(corner + 0.1 * rng.standard_normal(), -REACH, REACH))
                 for group in ("mos", "res", "cap")}
        model, offset = virtual_die(fits, offsets, spread, rng, draws)
        words = [phase_word(model.phase(code, TONE) - offset - TARGET_PHASE) for code in range(CODES)]
        kept.append(trim_die(model, offset)[0])
        lines.append(" ".join(str(word) for word in words))
    Path(out).write_text("\n".join(lines) + "\n")
    log(f"{count} dice, seed {seed}: kept codes {min(kept)} to {max(kept)}, {len(set(kept))} of {CODES} codes kept")
    log(f"words: {out}")


def record_temperature(names, temps, folder, core, log=print, load=LOAD):
    """f0 against code at each corner and temperature with this load on out, read on the extracted
    wiring and again with the counted MIM overlap taken out (the silicon reading)."""
    from . import corners, fit as fitting

    folder = Path(folder)
    overlap = mim_overlap()
    readings = {"extracted": {}, "silicon": {}}
    for name in names:
        for temp in temps:
            point = corners.at_conditions(name, temp=temp)
            fit = fitting.fit_corner(corners.header(point), folder / point.name, point.vdd, temp, core, log)
            for reading, model in (("extracted", Model(fit, load)),
                                   ("silicon", Model({**fit, "wiring": silicon(fit["wiring"], overlap)}, load))):
                centres = np.array([model.f0(code) for code in range(CODES)])
                readings[reading][name, temp] = centres
                log(f"{name} at {temp:g} C, {reading}: code 0 {centres[0] / 1e6:.4f} MHz, code 16 "
                    f"{centres[16] / 1e6:.4f} MHz, code 31 {centres[-1] / 1e6:.4f} MHz, largest step "
                    f"{100 * np.max(np.abs(np.diff(centres) / centres[:-1])):.3f}%")
        table = readings["extracted"]
        reference = TRIM_TEMP if (name, TRIM_TEMP) in table else temps[0]
        drift = max(np.max(np.abs(table[name, temp] / table[name, reference] - 1)) for temp in temps)
        log(f"{name}: largest move of any code over {min(temps):g} to {max(temps):g} C, "
            f"against {reference:g} C: {100 * drift:.3f}%")

    header = "temp_c," + ",".join(f"f0_code{code}_hz" for code in range(CODES))
    for reading, table in readings.items():
        suffix = "" if reading == "extracted" else "_silicon"
        for name in names:
            np.savetxt(folder / f"{name}{suffix}.csv", np.array([[key[1], *table[key]] for key in table if key[0] == name]),
                       delimiter=",", fmt="%.6g", header=header)
        code0 = max(table, key=lambda key: table[key][0])
        code31 = min(table, key=lambda key: table[key][-1])
        step = max(np.max(np.abs(np.diff(values) / values[:-1])) for values in table.values())
        log(f"{reading}: f0_code0_max_mhz = {table[code0][0] / 1e6:.5f}  ({code0[0]} at {code0[1]:g} C)")
        log(f"{reading}: f0_code31_min_mhz = {table[code31][-1] / 1e6:.5f}  ({code31[0]} at {code31[1]:g} C)")
        log(f"{reading}: step_max_pct = {100 * step:.4f}")
    for key in readings["extracted"]:
        ratio = readings["silicon"][key] / readings["extracted"][key] - 1
        log(f"silicon against extracted, {key[0]} at {key[1]:g} C: code 0 {100 * ratio[0]:+.3f}%, "
            f"code 31 {100 * ratio[-1]:+.3f}%")


def main(argv=None):
    from . import corners, fit, ngspice, measure

    parser = argparse.ArgumentParser(description="the KELF model: its fit, its bench and its records")
    jobs = parser.add_subparsers(dest="job", required=True)
    job = jobs.add_parser("fit", help="fit the model from block benches at one corner")
    job.add_argument("--corner", default="tt_27C_1v80")
    job.add_argument("--temp", type=float, help="temperature in place of the corner's own")
    job.add_argument("--vdd", type=float, help="supply in place of the corner's own")
    job.add_argument("--core", default=str(fit.EXTRACTED), help="extracted netlist of kelf_core, for its wiring")
    job.add_argument("--out", help="run folder (default build/model/CORNER)")
    job = jobs.add_parser("bench", help="the model against the transistors at codes 0, 16 and 31")
    job.add_argument("--corner", default="tt_27C_1v80", help="corner outside signoff")
    job.add_argument("--core", default=str(fit.EXTRACTED), help="extracted netlist of kelf_core outside signoff")
    job.add_argument("--out", help="run folder outside signoff (default build/model/bench/CORNER)")
    job = jobs.add_parser("temperature", help="record: f0 against code over temperature at the three corners")
    job.add_argument("--corners", default=",".join(RECORD_CORNERS))
    job.add_argument("--temps", default=",".join(str(temp) for temp in RECORD_TEMPS))
    job.add_argument("--core", default=str(fit.EXTRACTED))
    job.add_argument("--load", type=float, default=LOAD, help="capacitance on out in farads (default 0.2 pF, the largest allowed)")
    job.add_argument("--out", default=str(fit.ROOT / "build" / "model" / "temperature"))
    job = jobs.add_parser("yield", help="record: trim of model dice drawn across process and mismatch")
    job.add_argument("--dice", type=int, default=1000)
    job.add_argument("--seed", type=int, default=1)
    job.add_argument("--target", action="append", default=[], metavar="CORNER=DEG",
                     help="transient target phase in place of the recorded one")
    job.add_argument("--core", default=str(fit.EXTRACTED))
    job.add_argument("--out", default=str(fit.ROOT / "build" / "model" / "yield"))
    job = jobs.add_parser("dice", help="phase words of model dice over the corners, for the logic bench")
    job.add_argument("--count", type=int, default=240)
    job.add_argument("--seed", type=int, default=3)
    job.add_argument("--core", default=str(fit.EXTRACTED))
    job.add_argument("--folder", default=str(fit.ROOT / "build" / "model" / "dice"))
    job.add_argument("--out", default=str(fit.ROOT / "tests" / "cases" / "logic_model_dice.txt"))
    args = parser.parse_args(argv)

    def log(text):
        print(text, flush=True)

    try:
        if args.job == "temperature":
            names = args.corners.split(",")
            for name in names:
                corners.corner(name)
            temps = [float(temp) for temp in args.temps.split(",")]
            record_temperature(names, temps, args.out, args.core, log, args.load)
        elif args.job == "yield":
            targets = dict(TRANSIENT_TARGETS)
            for entry in args.target:
                name, _, value = entry.partition("=")
                if name not in targets:
                    raise ModelError(f"--target names {name!r}, not one of {', '.join(targets)}")
                targets[name] = float(value)
            record_yield(args.dice, args.seed, targets, args.out, args.core, log)
        elif args.job == "dice":
            record_words(args.count, args.seed, TRANSIENT_TARGETS, args.folder, args.core, args.out, log)
        else:
            {"fit": fit.fit_job, "bench": fit.bench_job}[args.job](args, log)
    except (corners.UnknownCorner, ngspice.SimulationError, measure.MeasurementError, ModelError, fit.FitError,
            FileNotFoundError, ValueError, np.linalg.LinAlgError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()

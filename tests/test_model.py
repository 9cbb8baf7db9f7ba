import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kelf import fit, model
from kelf.trim import TARGET_PHASE

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
GM, R1, C1, C = 125e-6, 20e3, 5e-12, 5e-12
TINY = 1e-30


def ideal(gm=GM, r1=R1, c1=C1, c=C):
    """Ideal blocks: unit buffer gains, no lags, Rz infinite, no port or wiring capacitance, vref held."""
    return {
        "vdd": 1.8, "temp": 27.0, "r1": r1, "rs": 1e-3, "c1": c1,
        "beta_plus": 1.0, "tau_plus": 0.0, "beta_minus": 1.0, "tau_minus": 0.0, "beta_ref": 1.0, "tau_ref": 0.0,
        "ro": 1e-3, "lo": 0.0, "vos_dda": 0.0, "vref_error": 0.0, "ref_g": 1e3, "ref_tau": 0.0, "ref_c": TINY,
        "c_fixed": c - model.LOAD - 5 * TINY,
        "gm0": [gm] * 32, "tau": [0.0] * 32, "gm0_vref": [gm] * 32, "tau_vref": [0.0] * 32, "rz": [1e30] * 32,
        "itail": [1e-6 * (30 + code) for code in range(32)], "vos_ota": [0.0] * 32,
        "c_unit": [TINY] * 5, "c_off": [0.0] * 5, "r_switch": [1e-3] * 5, "c_switch": [0.0] * 5,
        "noise_frequencies": [1.5e6, 2.5e6, 3.5e6], "noise_dda": [0.0] * 3, "noise_ref": [0.0] * 3,
        "noise_ota": [[0.0] * 3] * 32,
        "ota_capacitance_re": [[[0.0] * 3] * 3] * 32, "ota_capacitance_im": [[[0.0] * 3] * 3] * 32,
        "dda_capacitance_re": [[0.0] * 4] * 3, "dda_capacitance_im": [[0.0] * 4] * 3,
        "wiring": {"ground": {node: 0.0 for node in model.NODES}, "couplings": []},
    }


def closed_form(gm=GM, r1=R1, c1=C1, c=C):
    omega = math.sqrt(gm / (r1 * c1 * c))
    return omega / (2 * math.pi), r1 * c * omega


def band_pass(centre, quality):
    def magnitude(frequency):
        s = 1j * frequency / centre
        return abs((s / quality) / (s * s + s / quality + 1))
    return magnitude


# the resonator against its closed form

def test_ideal_blocks_give_the_closed_form():
    resonator = model.Model(ideal())
    centre, quality = closed_form()
    assert resonator.f0(0) == pytest.approx(centre, rel=1e-3)
    assert resonator.q(0) == pytest.approx(quality, rel=1e-3)
    assert resonator.response(centre, 0) == pytest.approx(-1, abs=1e-3)
    assert resonator.phase(0, centre) == pytest.approx(0, abs=0.05)
    assert resonator.phase(0, 0.9 * centre) > 5
    assert resonator.phase(0, 1.1 * centre) < -5


@pytest.mark.parametrize("change, f0_factor, q_factor", [
    ("c", 1 / math.sqrt(2), math.sqrt(2)),
    ("gm", math.sqrt(2), math.sqrt(2)),
    ("c1", 1 / math.sqrt(2), 1 / math.sqrt(2)),
    ("r1", 1 / math.sqrt(2), math.sqrt(2)),
])
def test_doubling_one_part_moves_f0_and_q_as_the_law_says(change, f0_factor, q_factor):
    base = model.Model(ideal())
    doubled = model.Model(ideal(**{change: 2 * {"c": C, "gm": GM, "c1": C1, "r1": R1}[change]}))
    assert doubled.f0(0) / base.f0(0) == pytest.approx(f0_factor, rel=1e-3)
    assert doubled.q(0) / base.q(0) == pytest.approx(q_factor, rel=1e-3)


def test_a_lighter_load_raises_f0_as_the_law_says():
    # 0.2 pF of the 5 pF taken off out leaves 4.8 pF
    light = model.Model(ideal(), load=0.0)
    centre, _ = closed_form(c=C - model.LOAD)
    assert light.f0(0) == pytest.approx(centre, rel=1e-3)
    assert light.f0(0) / model.Model(ideal()).f0(0) == pytest.approx(math.sqrt(5 / 4.8), rel=1e-3)


def test_switched_units_leave_c_when_their_bit_is_set():
    parts = ideal()
    parts["c_fixed"] = C / 2 - model.LOAD
    parts["c_unit"] = [C / 2 / 31 * (1 << bit) for bit in range(5)]
    resonator = model.Model(parts)
    assert resonator.f0(31) / resonator.f0(0) == pytest.approx(math.sqrt(2), rel=1e-3)
    assert resonator.f0(16) / resonator.f0(0) == pytest.approx(math.sqrt(C / (C - C / 2 * 16 / 31)), rel=1e-3)


def test_the_lag_of_gm_raises_q():
    lagging = ideal()
    lagging["tau"] = [3e-9] * 32
    assert model.Model(lagging).q(0) > 1.05 * model.Model(ideal()).q(0)


def test_noise_of_r1_and_the_source_reaches_out_unchanged_at_f0():
    resonator = model.Model(ideal())
    centre = resonator.f0(0)
    thermal = math.sqrt(4 * model.BOLTZMANN * model.kelvin(27) * (R1 + model.SOURCE))
    assert resonator.noise(0, centre) == pytest.approx(thermal, rel=1e-3)
    loud = ideal()
    loud["noise_ota"] = [[2e-12] * 3] * 32
    expected = math.hypot(thermal, 2e-12 / (2 * math.pi * centre * C1))
    assert model.Model(loud).noise(0, centre) == pytest.approx(expected, rel=1e-3)


def test_offset_follows_the_ota_and_the_reference():
    parts = ideal()
    parts["rz"] = [1e6] * 32
    parts["vos_ota"] = [2e-3] * 32
    parts["vref_error"] = -1e-3
    loop = GM * 1e6
    assert model.Model(parts).offset(5) == pytest.approx((-1e-3 * (1 + loop) + loop * 2e-3) / (1 + loop))


# the peak finder

@pytest.mark.parametrize("centre, quality", [(2.5e6, 1.6), (1.8e6, 0.8), (4.4e6, 3.0)])
def test_peak_finds_a_known_centre(centre, quality):
    assert model.peak(band_pass(centre, quality)) == pytest.approx(centre, rel=1e-6)
    assert model.quality(band_pass(centre, quality), centre) == pytest.approx(quality, rel=1e-5)


@pytest.mark.parametrize("first, second", [(1.0, 1.3), (1.3, 1.0)])
def test_peak_takes_the_higher_of_two(first, second):
    low, high = band_pass(1.5e6, 8), band_pass(4.0e6, 8)

    def magnitude(frequency):
        return first * low(frequency) + second * high(frequency)

    found = model.peak(magnitude)
    assert found == pytest.approx(1.5e6 if first > second else 4.0e6, rel=0.01)


def test_peak_fails_on_a_garbled_response():
    with pytest.raises(model.ModelError, match="not finite"):
        model.peak(lambda frequency: math.nan if frequency > 3e6 else 1.0)
    with pytest.raises(model.ModelError, match="no peak"):
        model.peak(lambda frequency: frequency)
    with pytest.raises(model.ModelError):
        model.peak(band_pass(2.5e6, 1.6), low=5e6, high=1e6)
    with pytest.raises(model.ModelError, match="3 dB"):
        model.quality(lambda frequency: 1.0, 2.5e6)


# the fit file

def test_fit_file_round_trip(tmp_path):
    model.save(ideal(), tmp_path / "fit.json")
    assert model.Model(model.load(tmp_path / "fit.json")).f0(0) == pytest.approx(closed_form()[0], rel=1e-3)


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.load(tmp_path / "fit.json")


@pytest.mark.parametrize("garble", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace('"r1": 20000.0', '"r1": NaN'),
    lambda text: text.replace('"r1": 20000.0', '"r1": "20000"'),
    lambda text: text.replace('"r1": 20000.0', '"r1": -20000.0'),
    lambda text: text.replace('"r1": 20000.0', '"rone": 20000.0'),
    lambda text: text.replace('"c_unit": [', '"c_unit": [1e-30, '),
    lambda text: text.replace('"couplings": []', '"couplings": [["out", "nowhere", 1e-15]]'),
])
def test_garbled_fit_file_fails(tmp_path, garble):
    text = json.dumps(ideal())
    assert '"r1": 20000.0' in text
    (tmp_path / "fit.json").write_text(garble(text))
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "fit.json")


# the capacitance reader

def test_spice_numbers():
    assert model.spice_number("3.11157e-15") == pytest.approx(3.11157e-15)
    assert model.spice_number("5f") == pytest.approx(5e-15)
    assert model.spice_number("2.2P") == pytest.approx(2.2e-12)
    assert model.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(model.ModelError):
        model.spice_number("1x5f")


def test_wiring_of_a_known_core():
    found = model.wiring(CASES / "model_extracted.spice", CASES / "model_top.spice")
    femto = {node: value * 1e15 for node, value in found["ground"].items()}
    couplings = {(first, second): value * 1e15 for first, second, value in found["couplings"]}
    assert femto["out"] == pytest.approx(110)
    assert femto["w"] == pytest.approx(80)
    assert femto["z"] == pytest.approx(20)
    assert femto["vref"] == pytest.approx(30)
    assert femto["in"] == pytest.approx(10)
    assert femto["c1_plate"] == pytest.approx(76)
    assert femto["plate0"] == pytest.approx(4.4)
    assert couplings == pytest.approx({("out", "z"): 5, ("out", "plate4"): 40, ("out", "vref"): 8,
                                       ("in", "vref"): 8, ("plate3", "plate4"): 23})
    assert model.on_node(found, "out") * 1e15 == pytest.approx(163)


@pytest.mark.parametrize("old, new, message", [
    ("Cw0 out vss 100f\n", "Cw0 out vss 1x0f\n", "SPICE number"),
    ("Cw0 out vss 100f\n", "Cw0 out vss\n", "two nets and a value"),
    ("Cw9 z vss 17f\n", "Cw9 z vss -17f\n", "capacitance"),
    (".subckt kelf_core vdd", ".subckt kelf_corex vdd", "no subcircuit"),
    (".ends kelf_core\n", "", "no .ends"),
    ("Cw11 xc1_plate vss 76f\n", "", "xc1_plate"),
])
def test_garbled_extraction_fails(tmp_path, old, new, message):
    text = (CASES / "model_extracted.spice").read_text()
    assert old in text
    (tmp_path / "core.spice").write_text(text.replace(old, new))
    with pytest.raises(model.ModelError, match=message):
        model.wiring(tmp_path / "core.spice", CASES / "model_top.spice")


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.wiring(tmp_path / "kelf_core.spice", CASES / "model_top.spice")


# the fit from the benches' figures

OMEGA = 2 * math.pi * 2.5e6


def test_array_fit_recovers_known_parts():
    fixed, unit, junction, switch, gate = 2.7e-12, 96.6e-15, 0.93e-15, 815.0, 0.4e-15
    parts = {"c_fixed": fixed, "c_unit": [unit * (1 << bit) for bit in range(5)],
             "c_off": [junction * (1 << bit) for bit in range(5)], "r_switch": [switch / (1 << bit) for bit in range(5)],
             "c_switch": [gate * (1 << bit) for bit in range(5)]}
    values = {}
    s = 1j * OMEGA
    for code in range(32):
        total = fit.schematic_array(parts, code)
        values[f"yout_re_{code}"], values[f"yout_im_{code}"] = total.real, total.imag
        for bit in range(5):
            units = s * parts["c_unit"][bit]
            if (code >> bit) & 1:
                ground = s * parts["c_off"][bit]
            else:
                ground = 1 / parts["r_switch"][bit] + s * parts["c_switch"][bit]
            plate = units / (units + ground)
            values[f"plate{bit}_re_{code}"], values[f"plate{bit}_im_{code}"] = plate.real, plate.imag
    branch = 1 / (860 + 1 / (s * 5.1e-12))
    values["yc1_re"], values["yc1_im"] = branch.real, branch.imag
    found, _ = fit.fit_array(values)
    assert found["c_fixed"] == pytest.approx(fixed, rel=1e-6)
    assert found["c_unit"] == pytest.approx(parts["c_unit"], rel=1e-6)
    assert found["c_off"] == pytest.approx(parts["c_off"], rel=1e-6)
    assert found["r_switch"] == pytest.approx(parts["r_switch"], rel=1e-6)
    assert found["rs"] == pytest.approx(860, rel=1e-9)
    assert found["c1"] == pytest.approx(5.1e-12, rel=1e-9)
    del values["plate3_re_8"]
    with pytest.raises(fit.FitError, match="plate3_re_8"):
        fit.fit_array(values)


def test_reference_fit_recovers_a_known_output():
    conductance, lag, capacitance = 18e-6, 26e-9, 2.4e-12
    values = {"vref_error_mv": -0.65, "enoise_lo": 5e-8, "enoise_mid": 4e-8, "enoise_hi": 3e-8}
    for index, frequency in enumerate(fit.DDA_FREQUENCIES):
        s = 2j * math.pi * frequency
        impedance = 1 / (s * capacitance + conductance / (1 + s * lag))
        values[f"zref_re_{index}"], values[f"zref_im_{index}"] = impedance.real, impedance.imag
    found, departure = fit.fit_ref(values)
    assert found["ref_g"] == pytest.approx(conductance, rel=1e-6)
    assert found["ref_tau"] == pytest.approx(lag, rel=1e-3)
    assert found["ref_c"] == pytest.approx(capacitance, rel=1e-4)
    assert found["vref_error"] == pytest.approx(-0.65e-3)
    assert departure < 1e-4
    values["zref_re_2"] = math.nan
    with pytest.raises(fit.FitError):
        fit.fit_ref(values)


def dda_bench(gains, lags, r1=19e3, ro=34.0, lo=2.2e-6, ports=None):
    """What the DDA bench prints for a known source, Zo and input admittances (rows z, v, vref)."""
    ports = np.zeros((3, 4)) if ports is None else ports
    values = {"offset_mv": 0.2, "enoise_lo": 1.9e-8, "enoise_mid": 1.9e-8, "enoise_hi": 1.9e-8}
    for index, frequency in enumerate(fit.DDA_FREQUENCIES):
        s = 2j * math.pi * frequency
        impedance = ro + s * lo
        for drive in ("iw", "vz", "vv", "vref"):
            inputs = np.array([drive == "vz", drive == "vv", drive == "vref"], dtype=float)
            source = sum(inputs[column] * gains[column] / (1 + s * lags[column]) for column in range(3))
            w = (source / impedance + (drive == "iw")) / (1 / impedance + 1 / r1)
            values[f"{drive}_w_re_{index}"], values[f"{drive}_w_im_{index}"] = w.real, w.imag
            values[f"{drive}_r1_re_{index}"], values[f"{drive}_r1_im_{index}"] = (w / r1).real, (w / r1).imag
            for row, port in enumerate(("z", "v", "ref")):
                current = s * (ports[row, :3] @ inputs + ports[row, 3] * w)
                values[f"{drive}_y{port}_re_{index}"], values[f"{drive}_y{port}_im_{index}"] = current.real, current.imag
    return values


def test_dda_fit_tells_the_inputs_apart():
    ports = np.array([[97e-15, -40e-15, 1e-15, 60e-15], [-40e-15, 90e-15, 2e-15, 5e-15], [1e-15, 2e-15, 180e-15, -110e-15]])
    values = dda_bench([0.9995, -0.990, 0.998], [1.30e-9, 1.45e-9, 1.20e-9], ports=ports)
    found, departure = fit.fit_dda(values)
    assert found["beta_plus"] == pytest.approx(0.9995, rel=1e-6)
    assert found["beta_minus"] == pytest.approx(0.990, rel=1e-6)
    assert found["beta_ref"] == pytest.approx(0.998, rel=1e-6)
    assert found["tau_plus"] == pytest.approx(1.30e-9, rel=1e-4)
    assert found["tau_minus"] == pytest.approx(1.45e-9, rel=1e-4)
    assert found["r1"] == pytest.approx(19e3, rel=1e-6)
    assert found["ro"] == pytest.approx(34.0, rel=1e-4)
    assert found["lo"] == pytest.approx(2.2e-6, rel=1e-4)
    assert np.array(found["dda_capacitance_re"]) == pytest.approx(ports, rel=1e-6, abs=1e-20)
    assert departure < 1e-6
    del values["vv_w_im_2"]
    with pytest.raises(fit.FitError, match="vv_w_im_2"):
        fit.fit_dda(values)


def ota_bench(gm0, lag, gm0_vref, lag_vref, rz, ports, unit=0.218):
    """What the OTA bench prints at every code for a known OTA (ports over v+, v−, z, couplings reciprocal)."""
    values = {"unit_ua": unit}
    names = "pnz"
    for code in range(32):
        values[f"itail_ua_{code}"] = 6.4 + 0.21 * code
        values[f"iz_na_{code}"] = 10.0
        for part in ("lo", "mid", "hi"):
            values[f"inoise_{part}_{code}"] = 2.6e-12
        for frequency, suffix in ((1e3, "_lo"), (2.5e6, "")):
            s = 2j * math.pi * frequency
            matrix = s * ports.astype(complex)
            matrix[2, 1] += gm0 / (1 + s * lag)
            matrix[2, 0] -= gm0_vref / (1 + s * lag_vref)
            matrix[2, 2] += 1 / rz
            for row, first in enumerate(names):
                for column, second in enumerate(names):
                    values[f"y_{first}{second}_re{suffix}_{code}"] = matrix[row, column].real
                    if not suffix:
                        values[f"y_{first}{second}_im_{code}"] = matrix[row, column].imag
    return values


def test_ota_fit_recovers_gm_and_its_lag():
    ports = np.array([[240e-15, -130e-15, -2e-15], [-130e-15, 225e-15, -22e-15], [-2e-15, -22e-15, 87e-15]])
    found = fit.fit_ota(ota_bench(122.6e-6, 2.8e-9, 121.0e-6, 3.1e-9, 465e3, ports))
    assert found["gm0"][16] == pytest.approx(122.6e-6, rel=1e-6)
    assert found["gm0_vref"][16] == pytest.approx(121.0e-6, rel=1e-6)
    assert found["tau"][16] == pytest.approx(2.8e-9, rel=1e-3)
    assert found["tau_vref"][16] == pytest.approx(3.1e-9, rel=1e-3)
    assert found["rz"][16] == pytest.approx(465e3, rel=1e-6)
    assert np.array(found["ota_capacitance_re"][16]) == pytest.approx(ports, rel=1e-6)
    assert found["vos_ota"][0] == pytest.approx(10e-9 / 122.6e-6, rel=1e-6)


def test_ota_fit_fails_on_a_dead_bias_or_a_missing_figure():
    ports = np.diag([240e-15, 225e-15, 87e-15])
    with pytest.raises(fit.FitError, match="dead"):
        fit.fit_ota(ota_bench(122.6e-6, 2.8e-9, 121e-6, 3.1e-9, 465e3, ports, unit=0.001))
    values = ota_bench(122.6e-6, 2.8e-9, 121e-6, 3.1e-9, 465e3, ports)
    del values["y_zn_re_lo_31"]
    with pytest.raises(fit.FitError, match="y_zn_re_lo_31"):
        fit.fit_ota(values)
    values = ota_bench(-122.6e-6, 2.8e-9, 121e-6, 3.1e-9, 465e3, ports)
    with pytest.raises(fit.FitError, match="no forward gain"):
        fit.fit_ota(values)


@pytest.mark.parametrize("first, second", [(0.5, -1.5), (-1.5, 0.5)])
def test_agreement_keeps_the_sign_of_the_worst_code(first, second):
    transistors = {0: 1.8e6, 16: 2.5e6, 31: 3.3e6}
    predicted = {0: 1.8e6 * (1 + first / 100), 16: 2.5e6, 31: 3.3e6 * (1 + second / 100)}
    assert fit.agreement(predicted, transistors) == pytest.approx(-1.5)


def test_agreement_fails_on_a_missing_or_garbled_f0():
    with pytest.raises(fit.FitError):
        fit.agreement({0: 1.8e6}, {0: 1.8e6, 16: 2.5e6})
    with pytest.raises(fit.FitError):
        fit.agreement({0: math.nan}, {0: 1.8e6})
    with pytest.raises(fit.FitError):
        fit.agreement({}, {})


def test_block_deck_puts_the_header_after_the_title(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\n.include ../spice/block.spice\nv1 a 0 1\n.end\n")
    text = fit.block_deck(deck, ".include header.spice\n")
    lines = text.splitlines()
    assert lines[:2] == ["* title", ".include header.spice"]
    assert lines[2] == f".include {(tmp_path / '../spice/block.spice').resolve()}"
    with pytest.raises(FileNotFoundError):
        fit.block_deck(tmp_path / "none.sp", "")


# records

def test_blend_is_geometric_for_positive_and_straight_for_signed():
    assert model.blend(1.0, 4.0, 0.5) == pytest.approx(2.0)
    assert model.blend([-1.0, 1.0], [1.0, 3.0], 0.5) == pytest.approx([0.0, 2.0])


def test_process_die_divides_the_resistor_out_of_gm():
    typical, slow, fast = ideal(), ideal(gm=0.8 * GM, r1=1.1 * R1), ideal(gm=1.3 * GM, r1=0.9 * R1)
    fits = {"tt_27C_1v80": typical, "ss_0C_1v62": slow, "ff_85C_1v98": fast}
    same = model.process_die(fits, {"mos": 0.0, "res": 0.0, "cap": 0.0})
    assert same["gm0"][3] == pytest.approx(GM) and same["r1"] == pytest.approx(R1)
    resistor = model.process_die(fits, {"mos": 0.0, "res": -1.0, "cap": 0.0})
    assert resistor["r1"] == pytest.approx(1.1 * R1)
    assert resistor["gm0"][3] == pytest.approx(GM / 1.1)
    transistors = model.process_die(fits, {"mos": 1.0, "res": 0.0, "cap": 0.0})
    assert transistors["r1"] == pytest.approx(R1)
    assert transistors["gm0"][3] == pytest.approx(1.3 * 0.9 * GM)


def test_trim_of_a_model_die_lands_on_the_tone():
    # the trim law with the tone between codes 13 and 14
    parts = ideal()
    parts["c_fixed"] = C * (1 - 0.0148 * 31) - model.LOAD
    parts["c_unit"] = [C * 0.0148 * (1 << bit) for bit in range(5)]
    scale = (2.5e6 / closed_form()[0]) ** 2 * (1 - 0.0148 * 13.4) / (1 + 0.028 * 13.4)
    parts["gm0"] = [GM * scale * (1 + 0.028 * code) for code in range(32)]
    resonator = model.Model(parts)
    offset = model.phase_at_peak(resonator)[0] - TARGET_PHASE
    code, steps = model.trim_die(resonator, offset)
    assert steps in (5, 6)
    centres = [resonator.f0(candidate) for candidate in range(32)]
    assert code == int(np.argmin(np.abs(np.log(np.array(centres) / 2.5e6))))
    assert abs(centres[code] / 2.5e6 - 1) < 0.012


# the commands

def run(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "kelf.model", *arguments], cwd=ROOT, capture_output=True,
                          text=True, timeout=60, env=environment)


def test_bench_fails_without_its_signoff_files(tmp_path):
    import os
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt_27C_1v80")
    done = run("bench", environment=environment)
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert "f0_error_pct" not in done.stdout


def test_fit_stops_on_an_unknown_corner():
    done = run("fit", "--corner", "nokit_27C_1v80")
    assert done.returncode != 0
    assert "unknown corner" in done.stderr


# the counted MIM overlap
def test_lone_mim_extractions_give_their_plate_to_plate_capacitance():
    overlap = model.mim_overlap(CASES / "mim_overlap")
    assert overlap == {(6.8, 6.8): pytest.approx(1.70051e-15), (21.11, 21.11): pytest.approx(10.2281e-15)}


def test_missing_or_garbled_lone_mim_extraction_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no extracted MIM"):
        model.mim_overlap(tmp_path)
    text = (CASES / "mim_overlap" / "mim_6p8_6p8.spice").read_text()
    (tmp_path / "mim_6p8_6p8.spice").write_text(text.replace("C0 bottom top", "C0 bottom VSUBS"))
    with pytest.raises(model.ModelError, match="no capacitance between its plates"):
        model.mim_overlap(tmp_path)


def test_counted_overlap_leaves_the_pair_that_each_mim_joins():
    overlap = {(6.8, 6.8): 2e-15, (21.11, 21.11): 10e-15}
    extracted = {"ground": {"out": 50e-15, "plate1": 3e-15}, "couplings": [["out", "plate1", 9e-15], ["out", "z", 1e-15]]}
    cells = [(CASES / "mim_cells.spice", {"out": "out"})]
    result = model.silicon(extracted, overlap, cells)
    assert result["ground"] == {"out": pytest.approx(40e-15), "plate1": pytest.approx(3e-15)}
    couplings = {(first, second): value for first, second, value in result["couplings"]}
    assert couplings == {("out", "plate1"): pytest.approx(5e-15), ("out", "z"): pytest.approx(1e-15)}
    assert extracted["ground"]["out"] == 50e-15


def test_overlap_larger_than_the_extracted_wiring_fails():
    extracted = {"ground": {"out": 5e-15}, "couplings": [["out", "plate1", 9e-15]]}
    with pytest.raises(model.ModelError, match="negative"):
        model.silicon(extracted, {(6.8, 6.8): 2e-15, (21.11, 21.11): 10e-15}, [(CASES / "mim_cells.spice", {"out": "out"})])


def test_mim_size_without_a_lone_extraction_fails():
    extracted = {"ground": {"out": 50e-15}, "couplings": [["out", "plate1", 9e-15]]}
    with pytest.raises(model.ModelError, match="no counted overlap"):
        model.silicon(extracted, {(6.8, 6.8): 2e-15}, [(CASES / "mim_cells.spice", {"out": "out"})])


def test_unnamed_unit_plates_join_their_bit(tmp_path):
    text = (CASES / "model_extracted.spice").read_text()
    units = "".join(f"X{10 + index} out net_{index} sky130_fd_pr__cap_mim_m3_1 l=6.8 w=6.8\n"
                    f"X{20 + index} vss xc_on4 net_{index} vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                    f"Cw{30 + index} net_{index} vss 2f\n" for index in range(2))
    text = text.replace("Cw18 xc_plate4 vss 58f\n", units + "Cw40 net_0 net_1 1f\nCw41 net_1 xc_plate3 3f\n")
    (tmp_path / "core.spice").write_text(text)
    assert model.plates(tmp_path / "core.spice")["net_1"] == 4
    found = model.wiring(tmp_path / "core.spice", CASES / "model_top.spice")
    couplings = {(first, second): value * 1e15 for first, second, value in found["couplings"]}
    assert found["ground"]["plate4"] * 1e15 == pytest.approx(4)
    assert couplings[("plate3", "plate4")] == pytest.approx(26)

from pathlib import Path

import numpy as np
import pytest

from kelf import cosim, measure, ngspice

CASES = Path(__file__).parent / "cases"
TARGET = cosim.TARGET_PHASE
PULSE_END = 1.02e-6
READ_AT = 4.5e-6
BITS = [f"bit{bit}" for bit in range(8)]


def simulate_tester(folder, phase=None, source_amplitude=0.02, gain=0.95):
    """The tester alone on ideal tones with out leading in by phase + 180 degrees, and its outputs."""
    lines = ["* tester on ideal tones", f"vin in 0 sin(0.9 {source_amplitude:g} 2.5e6)"]
    if phase is None:
        lines.append("vout out 0 0.9")
    else:
        lines.append(f"vout out 0 sin(0.9 {0.02 * gain:g} 2.5e6 0 0 {180 + phase:.6g})")
    lines += [
        "vmeasure measured 0 pwl(0 0 1u 0 1.001u 1 1.02u 1 1.021u 0)",
        "xtester in out measured valid " + " ".join(reversed(BITS)) + " degrees word kelf_tester",
        cosim.tester(),
        ".control",
        "tran 2n 4.6u 0 2n",
        "wrdata tester.txt v(valid) v(degrees) v(word) " + " ".join(f"v({bit})" for bit in BITS),
        ".endc",
        ".end",
    ]
    ngspice.run("\n".join(lines) + "\n", folder, "tester")
    time, vectors = measure.read_wrdata(Path(folder) / "tester.txt", 11)
    return time, vectors


def reading(folder, phase, **options):
    time, (valid, degrees, word, *bits) = simulate_tester(folder, phase, **options)
    at = int(np.searchsorted(time, READ_AT))
    levels = [int(bit[at] > 0.5) for bit in bits]
    unsigned = sum(level << index for index, level in enumerate(levels))
    return {
        "valid": valid[at] > 0.5,
        "valid_time": time[np.argmax(valid > 0.5)] if np.any(valid > 0.5) else None,
        "degrees": float(degrees[at]),
        "word": float(word[at]),
        "bits": unsigned - 256 if unsigned >= 128 else unsigned,
    }


@pytest.mark.parametrize("phase, word", [(5.0, 78), (-7.3, -45), (-2.8, 0), (-3.4, -6)])
def test_tester_reads_known_phases(tmp_path, phase, word):
    found = reading(tmp_path, phase)
    assert found["valid"]
    assert found["degrees"] == pytest.approx(phase, abs=0.01)
    assert found["word"] == word
    assert found["bits"] == word


def test_tester_raises_valid_after_the_window(tmp_path):
    found = reading(tmp_path, 5.0)
    window = cosim.CYCLES / cosim.TONE
    assert PULSE_END + window < found["valid_time"] < PULSE_END + window + 2 * cosim.VALID


def test_tester_is_blind_to_the_tone_level(tmp_path):
    assert reading(tmp_path / "low", 5.0, gain=0.3)["word"] == 78
    assert reading(tmp_path / "high", 5.0, gain=2.0)["word"] == 78


@pytest.mark.parametrize("phase, word", [(20.0, 127), (-20.0, -127), (120.0, 127), (-120.0, -127)])
def test_tester_saturates_at_both_ends(tmp_path, phase, word):
    found = reading(tmp_path, phase)
    assert found["valid"]
    assert found["word"] == word
    assert found["bits"] == word


def test_tester_withholds_valid_without_an_output_tone(tmp_path):
    found = reading(tmp_path, None)
    assert not found["valid"]
    assert found["valid_time"] is None


def test_tester_withholds_valid_without_an_input_tone(tmp_path):
    found = reading(tmp_path, 5.0, source_amplitude=1e-5)
    assert not found["valid"]


def trace(path, steps, kept, done=True, vdd=cosim.TRIM_VDD):
    """A trace table as wrdata writes it: pulses, then a reading per step, then done."""
    rows = []
    code = 0
    clock = 0.0
    for step, (measured_code, degrees) in enumerate(steps):
        word = max(-127, min(127, round(10 * (degrees - TARGET))))
        for measured, valid, held in ((0, 0, 0), (1, 0, 0), (0, 0, 0), (0, 1, word)):
            clock += 1e-7
            code = measured_code
            rows.append((clock, measured, valid, 0, degrees, held, code, code))
    clock += 1e-7
    rows.append((clock, 0, 0, 1 if done else 0, 0, 0, kept, code))
    lines = []
    for clock, measured, valid, finished, degrees, word, drive, tag in rows:
        values = [measured, valid, finished, degrees, word]
        values += [vdd * ((drive >> bit) & 1) for bit in range(cosim.BITS)]
        values += [(tag >> bit) & 1 for bit in range(cosim.BITS)]
        lines.append(" ".join(f"{clock:.9e} {value:.9e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_trace_gives_each_reading_and_the_kept_code(tmp_path):
    # phases against the target, so that the words do not move with its measured value
    steps = [(code, TARGET + offset) for code, offset in [(16, -2.43), (24, 24.52), (20, 11.63), (18, 4.63), (17, 1.12)]]
    readings, kept, _ = cosim.read_trace(trace(tmp_path / "trace.txt", steps, 17))
    assert [(item.code, item.word) for item in readings] == [(16, -24), (24, 127), (20, 116), (18, 46), (17, 11)]
    assert [item.tag for item in readings] == [16, 24, 20, 18, 17]
    assert kept == 17
    assert cosim.reference(readings)[0] == 17


def test_reference_keeps_the_nearer_of_the_last_two_codes():
    readings = [cosim.Reading(code, code, word, word / 10, 0.0)
                for code, word in [(16, -23), (24, 127), (20, 118), (18, 48), (17, 13)]]
    assert cosim.reference(readings)[0] == 17
    readings[-1].word = 25
    assert cosim.reference(readings)[0] == 16
    readings[3].word = 20
    readings[-1].word = -25
    assert cosim.reference(readings)[0] == 18


def test_reference_fails_on_a_code_the_logic_skipped():
    readings = [cosim.Reading(16, 16, -21, -5.25, 0.0), cosim.Reading(24, 24, 127, 21.7, 0.0)]
    with pytest.raises(cosim.LogicError):
        cosim.reference(readings)


def test_trace_fails_when_done_never_rises(tmp_path):
    with pytest.raises(cosim.LogicError):
        cosim.read_trace(trace(tmp_path / "trace.txt", [(16, -5.25)], 16, done=False))


def test_trace_fails_when_missing(tmp_path):
    with pytest.raises(measure.MeasurementError, match="missing"):
        cosim.read_trace(tmp_path / "trace.txt")


def test_trace_fails_when_garbled():
    with pytest.raises(measure.MeasurementError):
        cosim.read_trace(CASES / "cosim_garbled_trace.txt")


def test_trace_fails_on_a_word_that_is_not_whole(tmp_path):
    path = trace(tmp_path / "trace.txt", [(16, -5.25)], 16)
    lines = path.read_text().split("\n")
    columns = lines[3].split()
    columns[9] = "-2.05e+01"
    lines[3] = " ".join(columns)
    path.write_text("\n".join(lines))
    with pytest.raises(measure.MeasurementError, match="not a word"):
        cosim.read_trace(path)


def test_logic_build_fails_without_its_source(tmp_path):
    with pytest.raises(FileNotFoundError):
        cosim.build_logic(tmp_path, tmp_path / "kelf_trim.sv")


def ideal_die(folder, centre, level=0.019):
    """The loop around a die whose phase rises 3.6 degrees a code and meets the target at code centre."""
    cosim.build_logic(folder)
    code = " + ".join(f"{1 << bit}*(v(trim{bit}) > 0.9)" for bit in range(cosim.BITS))
    lines = [
        "* trim logic in the loop around an ideal die",
        "vtone source 0 dc 0.9 sin(0.9 0.02 2.5e6)",
        "rsource source in 1k",
        f"bdie out 0 v = 0.9 + {level:g}*sin(2*pi*2.5e6*time + pi + pi/180*(3.6*(({code}) - {centre}) + ({TARGET})))",
        *[f"rtrim{bit} drive{bit} trim{bit} 1k" for bit in range(cosim.BITS)],
        "",
    ]
    ngspice.run("\n".join(lines + cosim.loop()), folder, "ideal")
    return cosim.read_trace(Path(folder) / "trace.txt")


@pytest.mark.parametrize("centre, kept, codes", [
    (17.3, 17, [16, 24, 20, 18, 17]),
    (17.6, 18, [16, 24, 20, 18, 17]),
    (9.2, 9, [16, 8, 12, 10, 9]),
    (-3.0, 0, [16, 8, 4, 2, 1, 0]),
    (40.0, 31, [16, 24, 28, 30, 31]),
])
def test_loop_keeps_the_code_of_an_ideal_die(tmp_path, centre, kept, codes):
    readings, found, _ = ideal_die(tmp_path, centre)
    assert [item.code for item in readings] == codes
    assert all(item.tag == item.code for item in readings)
    assert found == kept
    assert cosim.reference(readings)[0] == kept


def test_loop_words_follow_the_die(tmp_path):
    readings, _, _ = ideal_die(tmp_path, 17.3)
    words = {item.code: item.word for item in readings}
    assert words[16] == -47
    assert words[18] == 25
    assert words[24] == 127


def test_trace_fails_when_the_pins_are_between_levels(tmp_path):
    path = trace(tmp_path / "trace.txt", [(16, -5.25)], 16)
    lines = path.read_text().rstrip().split("\n")
    columns = lines[-1].split()
    columns[11] = f"{cosim.TRIM_VDD / 2:.6e}"
    lines[-1] = " ".join(columns)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError, match="between levels"):
        cosim.read_trace(path)


def test_logic_build_fails_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setattr(cosim.shutil, "which", lambda name: None)
    with pytest.raises(FileNotFoundError, match="iverilog"):
        cosim.build_logic(tmp_path)


def test_logic_build_fails_on_broken_source(tmp_path):
    source = tmp_path / "kelf_trim.sv"
    source.write_text("module kelf_trim (input logic clk\n")
    with pytest.raises(cosim.LogicError):
        cosim.build_logic(tmp_path / "build", source)


def test_loop_fails_on_a_dead_die(tmp_path):
    with pytest.raises((measure.MeasurementError, cosim.LogicError)):
        ideal_die(tmp_path, 17.3, level=0)

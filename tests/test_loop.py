import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kelf import loop
from kelf.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = np.logspace(0, 9, 721)


def two_pole(gain, first, second):
    s = 2j * math.pi * FREQUENCY
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def exact_margin(gain, first, second):
    """Crossing and margin of the two-pole loop by bisection on its magnitude."""
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        size = gain / math.hypot(1, middle / first) / math.hypot(1, middle / second)
        low, high = (middle, high) if size > 1 else (low, middle)
    return low, 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


def nested_loop(frequency, first=1e3, second=1.5e8, corner=1e6):
    """A buffer's loop seen through a second loop that holds its DC, so it rises back through 0 dB."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    amplifier = 1e4 / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))
    outer = 56 / ((1 + s / (2 * math.pi * 5e4)) * (1 + s / (2 * math.pi * corner)))
    return amplifier / (1 + amplifier * outer)


def exact_nested(**shape):
    """Both crossings of the nested loop by bisection on its magnitude, each with its margin."""
    peak = FREQUENCY[np.argmax(np.abs(nested_loop(FREQUENCY, **shape)))]
    found = {}
    for direction, low, high in (("rising", 1.0, peak), ("falling", peak, 1e9)):
        for _ in range(200):
            middle = math.sqrt(low * high)
            above = abs(nested_loop([middle], **shape)[0]) > 1
            low, high = (middle, high) if above == (direction == "falling") else (low, middle)
        angle = math.degrees(np.angle(nested_loop([low], **shape)[0]))
        found[direction] = (low, 180 - (angle if direction == "rising" else -angle) % 360)
    return found


def probe_runs(gain, gate=0.2e-12, output=10e-6, wire=0.5e-12):
    """The two probe runs of a unilateral loop whose driving node also carries the driven gate."""
    s = 2j * math.pi * FREQUENCY
    y11 = output + s * wire
    y22 = s * gate
    y12 = gain * (y11 + y22)
    total = y11 + y12 + y22
    driving = -(y12 + y22) / total
    driven = y11 / total
    probe_current = (y11 + y12) / total
    return driving, driven, probe_current


def write_case(folder, case, gain):
    driving, driven, probe_current = probe_runs(gain)
    columns = []
    for vector in (driving, driven):
        columns += [FREQUENCY, vector.real, vector.imag]
    np.savetxt(folder / f"voltage_{case}.txt", np.column_stack(columns))
    np.savetxt(folder / f"current_{case}.txt", np.column_stack([FREQUENCY, probe_current.real, probe_current.imag]))


def run(folder, *cases):
    return subprocess.run([sys.executable, "-m", "kelf.loop", *cases, "--folder", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_two_pole_loop_reads_its_exact_margin():
    gain = two_pole(1000, 1e3, 1.5e6)
    crossing, margin = loop.margin(FREQUENCY, loop.loop_gain(*probe_runs(gain)))
    expected_crossing, expected_margin = exact_margin(1000, 1e3, 1.5e6)
    assert margin == pytest.approx(expected_margin, abs=0.1)
    assert crossing == pytest.approx(expected_crossing, rel=0.005)
    assert 50 < margin < 70


def test_probe_counts_the_gate_load_that_a_plain_break_drops():
    gain = two_pole(1000, 1e3, 1.5e6)
    driving, driven, _ = probe_runs(gain)
    plain = loop.margin(FREQUENCY, -driving / driven)[1]
    assert loop.margin(FREQUENCY, loop.loop_gain(*probe_runs(gain)))[1] == pytest.approx(
        exact_margin(1000, 1e3, 1.5e6)[1], abs=0.1)
    assert abs(plain - exact_margin(1000, 1e3, 1.5e6)[1]) > 1


def test_phase_turning_through_180_below_the_crossing_reads_modulo_360():
    gain = two_pole(1000, 1e3, 1.5e6) * np.exp(2j * math.pi / (1 + (1e3 / FREQUENCY) ** 4))
    assert loop.margin(FREQUENCY, gain)[1] == pytest.approx(exact_margin(1000, 1e3, 1.5e6)[1], abs=0.1)


def test_rising_crossing_is_read_apart_from_the_falling_one():
    gain = nested_loop(FREQUENCY)
    exact = exact_nested()
    directions = [direction for _, _, direction in loop.crossings(FREQUENCY, gain)]
    assert directions == ["rising", "falling"]
    for direction in ("rising", "falling"):
        crossing, margin = loop.margin(FREQUENCY, gain, direction)
        assert margin == pytest.approx(exact[direction][1], abs=0.1)
        assert crossing == pytest.approx(exact[direction][0], rel=0.005)
    assert 25 < exact["rising"][1] < 35 and 80 < exact["falling"][1] < 90


def test_loop_that_only_falls_has_no_rising_crossing():
    assert loop.margin(FREQUENCY, two_pole(1000, 1e3, 1.5e6), "rising") is None


@pytest.mark.parametrize("order", [("narrow", "wide"), ("wide", "narrow")])
def test_worst_of_each_direction_is_printed_in_either_order(tmp_path, order):
    narrow = {"corner": 1e6}
    wide = {"corner": 4e6, "second": 6e7}
    write_case(tmp_path, "narrow", nested_loop(FREQUENCY, **narrow))
    write_case(tmp_path, "wide", nested_loop(FREQUENCY, **wide))
    done = run(tmp_path, *order)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    falling = exact_nested(**wide)["falling"]
    rising = exact_nested(**narrow)["rising"]
    assert float(printed["pm_deg"]) == pytest.approx(falling[1], abs=0.1)
    assert float(printed["ugf_mhz"]) == pytest.approx(falling[0] / 1e6, rel=0.005)
    assert float(printed["rising_pm_deg"]) == pytest.approx(rising[1], abs=0.1)
    assert float(printed["rising_mhz"]) == pytest.approx(rising[0] / 1e6, rel=0.005)
    assert done.stdout.count("through 0 dB") == 4


def test_swapped_sign_fails():
    with pytest.raises(MeasurementError, match="not negative"):
        loop.margin(FREQUENCY, -two_pole(1000, 1e3, 1.5e6))


def test_loop_below_0_db_fails():
    with pytest.raises(MeasurementError, match="never falls"):
        loop.margin(FREQUENCY, two_pole(0.5, 1e3, 1.5e6))


def test_loop_above_0_db_at_the_end_fails():
    with pytest.raises(MeasurementError, match="end of the sweep"):
        loop.margin(FREQUENCY, two_pole(1e12, 1e3, 1e12))


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_case_is_printed_in_either_order(tmp_path, order):
    write_case(tmp_path, "slow", two_pole(1000, 1e3, 0.6e6))
    write_case(tmp_path, "fast", two_pole(1000, 1e3, 5e6))
    done = run(tmp_path, *order)
    assert done.returncode == 0, done.stderr
    worst_crossing, worst_margin = exact_margin(1000, 1e3, 0.6e6)
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(printed["pm_deg"]) == pytest.approx(worst_margin, abs=0.1)
    assert float(printed["ugf_mhz"]) == pytest.approx(worst_crossing / 1e6, rel=0.005)


def test_missing_case_fails(tmp_path):
    write_case(tmp_path, "16", two_pole(1000, 1e3, 1.5e6))
    done = run(tmp_path, "16", "31")
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert "pm_deg" not in done.stdout


def test_garbled_case_fails(tmp_path):
    write_case(tmp_path, "16", two_pole(1000, 1e3, 1.5e6))
    (tmp_path / "current_16.txt").write_text("1 0.5 nan\n2 0.5\n")
    done = run(tmp_path, "16")
    assert done.returncode != 0
    assert "pm_deg" not in done.stdout

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kelf import powerdown_toggle
from kelf.measure import MeasurementError
from kelf.startup import NeverSettled

ROOT = Path(__file__).resolve().parent.parent
TONE = 2.5e6
MID = 0.9
SIZE = 0.021
ANGLE = -3.0
FALL = 20e-6
RISE = 22e-6
STOP = 44e-6


def record(gap=0.0, size_tau=0.0, angle_tau=0.0, angle_start=5.0, final_size=1.0, final_angle=0.0,
           idle=50e-9, live=280e-6):
    """A tone at out of SIZE and ANGLE against in, held at 0 V while ena is low and for gap after it rises.

    Its amplitude then returns from zero with time constant size_tau and its phase from angle_start degrees
    off with angle_tau, towards final_size of SIZE and final_angle degrees off.
    """
    # uneven steps, as a transient gives them
    rng = np.random.default_rng(5)
    time = np.concatenate([[0.0], np.cumsum(rng.uniform(1e-9, 3e-9, 30000))])
    # ena's edges fall on samples, as at ngspice's breakpoints
    time = np.union1d(time[time <= STOP], [FALL, RISE])
    after = np.clip(time - RISE - gap, 0, None)
    size = np.where(time < FALL, SIZE, SIZE * final_size * (1 - np.exp(-after / size_tau) if size_tau else 1))
    angle = np.where(time < FALL, ANGLE,
                     ANGLE + final_angle + (angle_start * np.exp(-after / angle_tau) if angle_tau else 0))
    omega = 2 * math.pi * TONE
    vin = MID + 0.02 * np.sin(omega * time)
    # the band-pass inverts, and its phase is read against in plus 180 degrees
    vout = MID - size * np.sin(omega * time + np.radians(angle))
    low = (time >= FALL) & (time < RISE + gap)
    vout = np.where(low, 0.0, vout)
    drawn = np.where((time >= FALL) & (time <= RISE), idle, live)
    return time, vin, vout, drawn


def write(folder, toggle=(TONE, FALL, RISE), **options):
    time, vin, vout, drawn = record(**options)
    columns = []
    # ngspice's sign: the supply source's current flows into its positive end
    for vector in (vin, vout, -drawn):
        columns += [time, vector]
    np.savetxt(folder / "powerdown_toggle.txt", np.column_stack(columns))
    (folder / "toggle.txt").write_text(" ".join(f"{value:g}" for value in toggle) + "\n")


def run(folder):
    return subprocess.run([sys.executable, "-m", "kelf.powerdown_toggle", "--folder", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def figures(done):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in done.stdout.splitlines() if " = " in line)}


def recovered(**options):
    time, vin, vout, _ = record(**options)
    return powerdown_toggle.recovery(time, vin, vout, TONE, FALL, RISE)


def test_reference_reads_the_tone_before_the_toggle():
    time, vin, vout, _ = record()
    size, angle = powerdown_toggle.reference(time, vin, vout, TONE, FALL)
    assert size == pytest.approx(SIZE, rel=1e-3)
    assert angle == pytest.approx(ANGLE, abs=0.02)


def test_a_tone_back_after_a_gap_reads_the_gap():
    assert recovered(gap=3e-6) == pytest.approx(3e-6, abs=0.03e-6)


def test_a_tone_back_at_once_reads_zero():
    assert recovered() == pytest.approx(0, abs=0.03e-6)


def test_an_amplitude_returning_exponentially():
    # one cycle's mean of the envelope enters the band up to one cycle before the envelope itself
    value = recovered(size_tau=1e-6)
    assert 1e-6 * math.log(100) - 1 / TONE <= value <= 1e-6 * math.log(100) + 0.02e-6


@pytest.mark.parametrize("start", [5.0, -5.0])
def test_a_phase_returning_exponentially_from_either_side(start):
    value = recovered(angle_tau=1e-6, angle_start=start)
    expected = 1e-6 * math.log(abs(start) / powerdown_toggle.PHASE)
    assert expected - 1 / TONE <= value <= expected + 0.02e-6


@pytest.mark.parametrize("size_tau, angle_tau", [(0.5e-6, 2e-6), (2e-6, 0.5e-6)])
def test_the_later_of_amplitude_and_phase_is_taken_in_either_order(size_tau, angle_tau):
    value = recovered(size_tau=size_tau, angle_tau=angle_tau)
    slower = max(size_tau * math.log(100), angle_tau * math.log(5 / powerdown_toggle.PHASE))
    assert slower - 1 / TONE <= value <= slower + 0.03e-6


@pytest.mark.parametrize("options", [{"final_size": 0.985}, {"final_size": 1.015}, {"final_angle": 0.7},
                                     {"final_angle": -0.7}])
def test_a_tone_that_ends_off_its_reference_never_returns(options):
    with pytest.raises(NeverSettled, match="before the toggle"):
        recovered(**options)


@pytest.mark.parametrize("options", [{"final_size": 0.995}, {"final_angle": 0.3}, {"final_angle": -0.3}])
def test_a_tone_that_ends_inside_its_bands_returns(options):
    assert recovered(**options) == pytest.approx(0, abs=0.03e-6)


def test_a_tone_still_returning_at_the_end_never_returns():
    with pytest.raises(NeverSettled):
        recovered(gap=STOP - RISE - 2e-6)


def test_low_current_is_the_mean_over_the_power_down():
    time, _, _, drawn = record(idle=50e-9)
    stepped = drawn + np.where((time >= FALL) & (time <= (FALL + RISE) / 2), 1e-6, 0.0)
    assert powerdown_toggle.low_current(time, drawn, FALL, RISE) == pytest.approx(50e-9, rel=0.01)
    assert powerdown_toggle.low_current(time, stepped, FALL, RISE) == pytest.approx(550e-9, rel=0.01)


def test_too_short_a_record_after_the_toggle_cannot_be_read():
    time, vin, vout, _ = record()
    short = time < RISE + powerdown_toggle.QUIET
    with pytest.raises(MeasurementError, match="long enough"):
        powerdown_toggle.recovery(time[short], vin[short], vout[short], TONE, FALL, RISE)


def test_command_prints_every_figure(tmp_path):
    write(tmp_path, gap=2e-6, idle=50e-9)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done)
    assert values["amplitude_mv"] == pytest.approx(SIZE * 1e3, rel=1e-3)
    assert values["phase_deg"] == pytest.approx(ANGLE, abs=0.02)
    assert values["recover_us"] == pytest.approx(2.0, abs=0.03)
    assert values["idd_low_ua"] == pytest.approx(0.05, rel=0.01)
    assert values["idd_on_ua"] == pytest.approx(280, rel=1e-3)


def test_command_reads_inf_for_a_tone_that_never_returns(tmp_path):
    write(tmp_path, final_size=0.9)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "never returned" in done.stdout
    assert math.isinf(figures(done)["recover_us"])


@pytest.mark.parametrize("damage", ["powerdown_toggle.txt", "toggle.txt"])
def test_command_fails_on_a_missing_file(tmp_path, damage):
    write(tmp_path)
    (tmp_path / damage).unlink()
    done = run(tmp_path)
    assert done.returncode != 0
    assert "missing" in done.stderr


def test_command_fails_on_a_garbled_record(tmp_path):
    write(tmp_path)
    lines = (tmp_path / "powerdown_toggle.txt").read_text().splitlines()
    lines[100] = "1.0e-6 garbled"
    (tmp_path / "powerdown_toggle.txt").write_text("\n".join(lines) + "\n")
    done = run(tmp_path)
    assert done.returncode != 0
    assert "garbled" in done.stderr


@pytest.mark.parametrize("toggle", [(TONE, RISE, FALL), (0, FALL, RISE), (TONE, FALL)])
def test_command_fails_on_a_garbled_toggle(tmp_path, toggle):
    write(tmp_path, toggle=toggle)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "toggle.txt" in done.stderr

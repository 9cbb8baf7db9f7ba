import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kelf import startup
from kelf.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SUPPLY = 1.8
LIVE = 0.22e-6


def record(ramp, delay, tau, start=0.0, length=60e-6, ringing=0.0):
    """A supply ramp and an output that leaves start at ramp + delay and settles on VDD/2 with time constant tau."""
    time = np.linspace(0, ramp + length, 40001)
    supply = SUPPLY * np.clip(time / ramp, 0, 1)
    after = np.clip(time - ramp - delay, 0, None)
    envelope = (start - SUPPLY / 2) * np.exp(-after / tau)
    out = SUPPLY / 2 + envelope * np.cos(ringing * after)
    copy = LIVE * np.clip(time / ramp, 0, 1)
    return time, out, supply, copy


def expected(delay, tau, start=0.0):
    return delay + tau * math.log(abs(start - SUPPLY / 2) / startup.BAND)


def write(folder, ramp_us, *arguments, live=LIVE, **options):
    time, out, supply, copy = record(ramp_us * 1e-6, *arguments, **options)
    columns = []
    for vector in (out, supply, copy):
        columns += [time, vector]
    np.savetxt(folder / f"ramp_{ramp_us:g}.txt", np.column_stack(columns))
    (folder / "live.txt").write_text(f"{live:.6e}\n")


def run(folder, *ramps):
    return subprocess.run([sys.executable, "-m", "kelf.startup", *ramps, "--folder", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figures(done):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in done.stdout.splitlines() if " = " in line)}


@pytest.mark.parametrize("start", [0.0, SUPPLY])
def test_exponential_settling_from_either_rail(start):
    time, out, supply, copy = record(1e-6, 2e-6, 1.5e-6, start=start)
    value = startup.settling(time, out, supply, copy, LIVE, 1e-6)
    assert value == pytest.approx(expected(2e-6, 1.5e-6, start), rel=0.01)


def test_ringing_reads_its_last_exit_from_the_band():
    time, out, supply, copy = record(1e-6, 0, 3e-6, ringing=2 * math.pi * 1e6)
    value = startup.settling(time, out, supply, copy, LIVE, 1e-6)
    assert expected(0, 3e-6) - 0.6e-6 < value <= expected(0, 3e-6)


def test_output_settled_before_the_ramp_ends_reads_zero():
    time, out, supply, copy = record(100e-6, -90e-6, 1e-6)
    assert startup.settling(time, out, supply, copy, LIVE, 100e-6) == 0.0


@pytest.mark.parametrize("order", [("1", "100"), ("100", "1")])
def test_worse_ramp_is_printed_in_either_order(tmp_path, order):
    write(tmp_path, 1, 6e-6, 1e-6)
    write(tmp_path, 100, 1e-6, 0.5e-6)
    done = run(tmp_path, *order)
    assert done.returncode == 0, done.stderr
    assert figures(done)["settle_us"] == pytest.approx(expected(6e-6, 1e-6) * 1e6, rel=0.01)


@pytest.mark.parametrize("order", [("1", "100"), ("100", "1")])
def test_dead_bias_reads_inf_in_either_order(tmp_path, order):
    write(tmp_path, 100, 1e-6, 0.5e-6)
    write(tmp_path, 1, 2e-6, 1e-6)
    time, out, supply, copy = record(1e-6, 2e-6, 1e-6)
    columns = []
    for vector in (out, supply, copy * 1e-5):
        columns += [time, vector]
    np.savetxt(tmp_path / "ramp_1.txt", np.column_stack(columns))
    done = run(tmp_path, *order)
    assert done.returncode == 0, done.stderr
    assert "never settled, the bias copy" in done.stdout
    assert figures(done)["settle_us"] == math.inf


def test_output_away_from_mid_rail_never_settles():
    time, out, supply, copy = record(1e-6, 2e-6, 1e-6)
    with pytest.raises(startup.NeverSettled, match="not within"):
        startup.settling(time, out + 0.02, supply, copy, LIVE, 1e-6)


def test_output_still_moving_at_the_end_never_settles():
    time, out, supply, copy = record(1e-6, 2e-6, 1e-6)
    drift = 500 * (time - time[-1])
    with pytest.raises(startup.NeverSettled, match="still moves"):
        startup.settling(time, out + drift, supply, copy, LIVE, 1e-6)


def test_dead_live_point_fails():
    time, out, supply, copy = record(1e-6, 2e-6, 1e-6)
    with pytest.raises(MeasurementError, match="live operating point"):
        startup.settling(time, out, supply, copy, 0.0, 1e-6)


def test_missing_run_fails(tmp_path):
    write(tmp_path, 1, 2e-6, 1e-6)
    done = run(tmp_path, "1", "100")
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert "settle_us" not in done.stdout


def test_garbled_live_value_fails(tmp_path):
    write(tmp_path, 1, 2e-6, 1e-6)
    (tmp_path / "live.txt").write_text("nothing\n")
    done = run(tmp_path, "1")
    assert done.returncode != 0
    assert "settle_us" not in done.stdout


@pytest.mark.parametrize("late", [4e-6, 12e-6])
def test_a_late_bias_copy_sets_the_time(late):
    # out settles about 4.7 us after a 1 us ramp; the copy reaches its live value only at ramp + late
    time, out, supply, copy = record(1e-6, 0, 1e-6)
    copy = LIVE * np.clip((time - 1e-6) / late, 0, 1)
    value = startup.settling(time, out, supply, copy, LIVE, 1e-6)
    assert value == pytest.approx(max(expected(0, 1e-6), 0.9 * late), rel=0.01)

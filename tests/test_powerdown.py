import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kelf import powerdown
from kelf.measure import MeasurementError
from kelf.startup import NeverSettled

ROOT = Path(__file__).resolve().parent.parent
SUPPLY = 1.8
LIVE = 0.24e-6
FALL = 2e-6
RISE = 27e-6
STOP = 67e-6


def record(delay=1e-6, tau=0.5e-6, copy_delay=0.3e-6, idle=40e-9, live_current=350e-6, final=SUPPLY / 2):
    """ena low from FALL to RISE; out held at 0 V, then settling on final with time constant tau after
    RISE + delay; the bias copy off while ena is low and back at its live value copy_delay after RISE."""
    time = np.linspace(0, STOP, 67001)
    low = (time > FALL) & (time < RISE)
    after = np.clip(time - RISE - delay, 0, None)
    out = np.where(time < FALL, SUPPLY / 2, final - final * np.exp(-after / tau))
    out = np.where(low | (time < RISE + delay) & (time >= FALL), 0.0, out)
    copy = np.where(low | (time >= RISE) & (time < RISE + copy_delay), 0.0, LIVE)
    # ngspice's sign: the supply source's current flows into its positive end
    current = -np.where(low, idle, live_current)
    supply = np.full_like(time, SUPPLY)
    return time, out, supply, copy, current


def settled(delay, tau, start=SUPPLY / 2):
    return delay + tau * math.log(start / powerdown.BAND)


def write(folder, *arguments, live=LIVE, edges=(FALL, RISE), **options):
    time, *vectors = record(*arguments, **options)
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(folder / "powerdown.txt", np.column_stack(columns))
    (folder / "live.txt").write_text(f"{live:.6e}\n")
    (folder / "edges.txt").write_text(" ".join(f"{edge:g}" for edge in edges) + "\n")


def run(folder):
    return subprocess.run([sys.executable, "-m", "kelf.powerdown", "--folder", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figures(done):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in done.stdout.splitlines() if " = " in line)}


def test_wake_of_an_exponential_return():
    time, out, supply, copy, _ = record(delay=1e-6, tau=0.5e-6)
    value = powerdown.wake(time, out, supply, copy, LIVE, RISE)
    assert value == pytest.approx(settled(1e-6, 0.5e-6), rel=0.01)


@pytest.mark.parametrize("out_delay, copy_delay", [(1e-6, 6e-6), (6e-6, 1e-6)])
def test_wake_takes_the_later_of_out_and_the_bias_copy(out_delay, copy_delay):
    time, out, supply, copy, _ = record(delay=out_delay, tau=0.2e-6, copy_delay=copy_delay)
    value = powerdown.wake(time, out, supply, copy, LIVE, RISE)
    assert value == pytest.approx(max(settled(out_delay, 0.2e-6), copy_delay), rel=0.01)


def test_an_output_that_settles_off_mid_rail_never_wakes():
    time, out, supply, copy, _ = record(final=SUPPLY / 2 + 8e-3)
    with pytest.raises(NeverSettled, match="not within"):
        powerdown.wake(time, out, supply, copy, LIVE, RISE)


def test_a_dead_bias_never_wakes():
    time, out, supply, copy, _ = record()
    with pytest.raises(NeverSettled, match="bias copy"):
        powerdown.wake(time, out, supply, copy * 0.5, LIVE, RISE)


def test_off_current_is_the_mean_of_its_window():
    time, _, _, _, current = record(idle=40e-9)
    # a step of 1 uA over the first half of the window reads 0.5 uA more
    start, end = FALL + powerdown.DISCHARGE, RISE - powerdown.GUARD
    window = (time >= start) & (time < (start + end) / 2)
    stepped = current - np.where(window, 1e-6, 0.0)
    assert -powerdown.off_current(time, current, FALL, RISE) == pytest.approx(40e-9, rel=1e-3)
    assert -powerdown.off_current(time, stepped, FALL, RISE) == pytest.approx(540e-9, rel=0.01)


def test_off_current_ignores_the_discharge_after_ena_falls():
    time, _, _, _, current = record(idle=40e-9)
    spike = (time > FALL) & (time < FALL + powerdown.DISCHARGE - 1e-6)
    current = current - np.where(spike, 5e-6, 0.0)
    assert -powerdown.off_current(time, current, FALL, RISE) == pytest.approx(40e-9, rel=1e-3)


def test_too_short_a_power_down_cannot_be_read():
    time, _, _, _, current = record()
    with pytest.raises(MeasurementError, match="too short"):
        powerdown.off_current(time, current, FALL, FALL + powerdown.DISCHARGE + 0.5e-6)


def test_command_prints_both_figures(tmp_path):
    write(tmp_path, delay=1e-6, tau=0.5e-6, idle=40e-9)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done)
    assert values["idd_pd_ua"] == pytest.approx(0.04, rel=1e-3)
    assert values["wake_us"] == pytest.approx(settled(1e-6, 0.5e-6) * 1e6, rel=0.01)


def test_command_reads_inf_for_a_macro_that_never_wakes(tmp_path):
    write(tmp_path, final=0.0)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "never woke" in done.stdout
    assert math.isinf(figures(done)["wake_us"])


@pytest.mark.parametrize("damage", ["record", "live", "edges"])
def test_command_fails_on_a_missing_file(tmp_path, damage):
    write(tmp_path)
    (tmp_path / {"record": "powerdown.txt", "live": "live.txt", "edges": "edges.txt"}[damage]).unlink()
    done = run(tmp_path)
    assert done.returncode != 0
    assert "missing" in done.stderr


def test_command_fails_on_a_garbled_record(tmp_path):
    write(tmp_path)
    lines = (tmp_path / "powerdown.txt").read_text().splitlines()
    lines[100] = "1.0e-6 garbled"
    (tmp_path / "powerdown.txt").write_text("\n".join(lines) + "\n")
    done = run(tmp_path)
    assert done.returncode != 0
    assert "garbled" in done.stderr


def test_command_fails_on_edges_out_of_order(tmp_path):
    write(tmp_path, edges=(RISE, FALL))
    done = run(tmp_path)
    assert done.returncode != 0
    assert "rises" in done.stderr

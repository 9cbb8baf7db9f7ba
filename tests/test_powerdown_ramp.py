import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kelf import powerdown_ramp
from kelf.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SUPPLY = 1.8
RAMP = 1e-6
STOP = 61e-6


def record(idle=3e-9, charging=16e-6, spikes=(), copy_end=2e-12, out_end=1e-6):
    """The supply ramps over RAMP while drawing charging; after it the macro draws idle, plus each (time, current)
    spike of 0.2 us."""
    time = np.linspace(0, STOP, 61001)
    supply = SUPPLY * np.clip(time / RAMP, 0, 1)
    drawn = np.where(time <= RAMP, charging, idle)
    for moment, current in spikes:
        drawn = drawn + np.where((time >= moment) & (time < moment + 0.2e-6), current, 0.0)
    copy = np.full_like(time, copy_end)
    out = np.full_like(time, out_end)
    return time, out, supply, copy, drawn


def write(folder, ramp=RAMP, **options):
    time, out, supply, copy, drawn = record(**options)
    columns = []
    # ngspice's sign: the supply source's current flows into its positive end
    for vector in (out, supply, copy, -drawn):
        columns += [time, vector]
    np.savetxt(folder / "powerdown_ramp.txt", np.column_stack(columns))
    (folder / "ramp.txt").write_text(f"{ramp:g}\n")


def run(folder):
    return subprocess.run([sys.executable, "-m", "kelf.powerdown_ramp", "--folder", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figures(done):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in done.stdout.splitlines() if " = " in line)}


def test_mean_of_a_step_in_its_window():
    time, _, _, _, drawn = record(idle=3e-9)
    # 1 uA over the first half of the window reads 0.5 uA more
    start = RAMP + powerdown_ramp.QUIET
    stepped = drawn + np.where((time >= start) & (time < (start + STOP) / 2), 1e-6, 0.0)
    assert powerdown_ramp.after_ramp(time, drawn, RAMP)[0] == pytest.approx(3e-9, rel=1e-3)
    assert powerdown_ramp.after_ramp(time, stepped, RAMP)[0] == pytest.approx(503e-9, rel=0.01)


def test_mean_ignores_the_current_soon_after_the_ramp():
    time, _, _, _, drawn = record(idle=3e-9, spikes=[(5e-6, 10e-6)])
    assert powerdown_ramp.after_ramp(time, drawn, RAMP)[0] == pytest.approx(3e-9, rel=1e-3)


@pytest.mark.parametrize("early, late", [(12e-6, 5e-6), (5e-6, 12e-6), (-12e-6, 5e-6), (5e-6, -12e-6)])
def test_peak_takes_the_larger_magnitude_with_its_sign_in_either_order(early, late):
    time, _, _, _, drawn = record(spikes=[(2e-6, early), (30e-6, late)])
    larger = early if abs(early) > abs(late) else late
    assert powerdown_ramp.after_ramp(time, drawn, RAMP)[1] == pytest.approx(larger, rel=1e-3)


def test_peak_leaves_out_the_ramp_itself():
    time, _, _, _, drawn = record(idle=3e-9, charging=50e-6, spikes=[(3e-6, 2e-6)])
    assert powerdown_ramp.after_ramp(time, drawn, RAMP)[1] == pytest.approx(2.003e-6, rel=1e-4)


def test_too_short_a_record_cannot_be_read():
    time, _, _, _, drawn = record()
    short = time < RAMP + powerdown_ramp.QUIET + 0.5e-6
    with pytest.raises(MeasurementError, match="too soon"):
        powerdown_ramp.after_ramp(time[short], drawn[short], RAMP)


def test_command_prints_every_figure(tmp_path):
    write(tmp_path, idle=3e-9, spikes=[(4e-6, 7e-6)], copy_end=2e-12, out_end=-4e-3)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done)
    assert values["idd_pd_ua"] == pytest.approx(0.003, rel=1e-3)
    assert values["idd_peak_ua"] == pytest.approx(7.003, rel=1e-3)
    assert values["copy_na"] == pytest.approx(0.002, rel=1e-3)
    assert values["out_mv"] == pytest.approx(-4.0, rel=1e-3)


@pytest.mark.parametrize("damage", ["powerdown_ramp.txt", "ramp.txt"])
def test_command_fails_on_a_missing_file(tmp_path, damage):
    write(tmp_path)
    (tmp_path / damage).unlink()
    done = run(tmp_path)
    assert done.returncode != 0
    assert "missing" in done.stderr


def test_command_fails_on_a_garbled_record(tmp_path):
    write(tmp_path)
    lines = (tmp_path / "powerdown_ramp.txt").read_text().splitlines()
    lines[100] = "1.0e-6 garbled"
    (tmp_path / "powerdown_ramp.txt").write_text("\n".join(lines) + "\n")
    done = run(tmp_path)
    assert done.returncode != 0
    assert "garbled" in done.stderr


@pytest.mark.parametrize("text", ["", "1e-6 2e-6", "soon", "0"])
def test_command_fails_on_a_garbled_ramp(tmp_path, text):
    write(tmp_path)
    (tmp_path / "ramp.txt").write_text(text)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "ramp" in done.stderr

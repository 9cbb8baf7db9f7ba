import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CODES = np.arange(32)


def band_pass(frequency, centre, quality):
    s = 1j * frequency / centre
    return np.abs((s / quality) / (s * s + s / quality + 1))


def write_runs(folder, centres, factors):
    frequency = np.logspace(np.log10(0.5e6), np.log10(12e6), 1 + 400 * 2)
    for code, (centre, quality) in enumerate(zip(centres, factors)):
        np.savetxt(folder / f"ac_{code}.txt", np.column_stack([frequency, band_pass(frequency, centre, quality)]))


def post(folder):
    done = subprocess.run([sys.executable, "-m", "kelf.codes", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    figures = dict((name, float(value)) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    lines = re.findall(r"(?m)^code\s+(\d+): f0 (\S+) MHz, Q (\S+)$", done.stdout)
    return figures, {int(code): (float(centre), float(quality)) for code, centre, quality in lines}


@pytest.mark.parametrize("rising", [True, False])
def test_codes_post_step_reads_a_known_law(tmp_path, rising):
    centres = 1.8e6 * np.sqrt((1 + 0.0285 * CODES) / (1 - 0.0152 * CODES))
    if not rising:
        centres = centres[::-1].copy()
    factors = np.full(32, 1.6)
    factors[20] = 1.3
    write_runs(tmp_path, centres, factors)
    figures, lines = post(tmp_path)

    assert figures["f0_code0_mhz"] == pytest.approx(centres[0] / 1e6, rel=2e-4)
    assert figures["f0_code31_mhz"] == pytest.approx(centres[31] / 1e6, rel=2e-4)
    steps = np.abs(centres[1:] / centres[:-1] - 1) * 100
    assert figures["step_max_pct"] == pytest.approx(steps.max(), abs=0.02)
    assert lines[20][1] == pytest.approx(1.3, rel=0.01)
    assert lines[21][1] == pytest.approx(1.6, rel=0.01)
    assert len(lines) == 32


def test_codes_post_step_finds_one_large_step(tmp_path):
    centres = 2.0e6 * 1.02 ** CODES
    centres[17:] *= 1.03
    write_runs(tmp_path, centres, np.full(32, 1.6))
    figures, _ = post(tmp_path)
    assert figures["step_max_pct"] == pytest.approx(100 * (1.02 * 1.03 - 1), abs=0.02)


def test_codes_post_step_fails_on_a_missing_code(tmp_path):
    write_runs(tmp_path, np.full(32, 2.5e6), np.full(32, 1.6))
    (tmp_path / "ac_31.txt").unlink()
    done = subprocess.run([sys.executable, "-m", "kelf.codes", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "ac_31.txt is missing" in done.stderr
    assert "step_max_pct" not in done.stdout

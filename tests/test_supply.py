import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = np.logspace(np.log10(0.5e6), np.log10(12e6), 1 + 400 * 2)


def band_pass(centre, quality=1.6):
    s = 1j * FREQUENCY / centre
    return np.abs((s / quality) / (s * s + s / quality + 1))


def write(folder, name, centre):
    np.savetxt(folder / f"ac_{name}.txt", np.column_stack([FREQUENCY, band_pass(centre)]))


def write_trace(folder, moves, temperatures, nominal=2.5e6):
    """Runs whose f0 at the low and high supply are nominal times (1 -+ half the move) for each case."""
    for case, move in moves.items():
        write(folder, f"{case}_low", nominal * (1 - move / 200))
        write(folder, f"{case}_high", nominal * (1 + move / 200))
    write(folder, "nominal", nominal)
    for temperature, centre in temperatures.items():
        write(folder, f"{temperature}c", centre)


def post(folder):
    done = subprocess.run([sys.executable, "-m", "kelf.supply", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    return done, dict((name, float(value)) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))


def expected(move):
    return 100 * ((1 + move / 200) / (1 - move / 200) - 1)


@pytest.mark.parametrize("moves", [
    {"all": 2.6, "bias": 1.1, "ref": 0.4, "core": -1.1},
    {"all": -2.6, "bias": -1.1, "ref": 1.1, "core": 0.4},
])
def test_supply_trace_reads_each_share_with_its_sign(tmp_path, moves):
    write_trace(tmp_path, moves, {0: 2.49e6, 27: 2.5e6, 85: 2.51e6})
    done, figures = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["total_pct"] == pytest.approx(expected(moves["all"]), abs=0.01)
    for case in ["bias", "ref", "core"]:
        assert figures[f"share_{case}_pct"] == pytest.approx(expected(moves[case]), abs=0.01)
    assert figures["share_sum_pct"] == pytest.approx(sum(expected(moves[case]) for case in ["bias", "ref", "core"]),
                                                     abs=0.03)
    assert figures["f0_mhz"] == pytest.approx(2.5, rel=2e-4)


@pytest.mark.parametrize("rising", [True, False])
def test_supply_trace_reads_the_temperature_slope(tmp_path, rising):
    # f0 moves 0.85% from 0 C to 85 C against 2.5 MHz at 27 C: 0.01 %/K
    ends = (2.49e6, 2.51125e6) if rising else (2.51125e6, 2.49e6)
    write_trace(tmp_path, {"all": 1.0, "bias": 0.5, "ref": 0.2, "core": 0.3},
                {0: ends[0], 27: 2.5e6, 85: ends[1]})
    done, figures = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["slope_pct_per_k"] == pytest.approx(0.01 if rising else -0.01, abs=5e-4)


def test_supply_trace_fails_on_a_missing_run(tmp_path):
    write_trace(tmp_path, {"all": 1.0, "bias": 0.5, "ref": 0.2, "core": 0.3}, {0: 2.5e6, 27: 2.5e6, 85: 2.5e6})
    (tmp_path / "ac_ref_high.txt").unlink()
    done, figures = post(tmp_path)
    assert done.returncode != 0
    assert "total_pct" not in figures


def test_supply_trace_fails_on_a_garbled_run(tmp_path):
    write_trace(tmp_path, {"all": 1.0, "bias": 0.5, "ref": 0.2, "core": 0.3}, {0: 2.5e6, 27: 2.5e6, 85: 2.5e6})
    (tmp_path / "ac_85c.txt").write_text("1e6 0.5\n2e6 nonsense\n")
    done, figures = post(tmp_path)
    assert done.returncode != 0
    assert "slope_pct_per_k" not in figures


def test_supply_trace_fails_without_a_folder():
    done = subprocess.run([sys.executable, "-m", "kelf.supply"], cwd=ROOT, capture_output=True, text=True,
                          timeout=60, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "no run folder" in done.stderr


def test_supply_split_reads_the_named_parts_only(tmp_path):
    moves = {"ota": 1.08, "dac": -0.4}
    for part, move in moves.items():
        write(tmp_path, f"{part}_low", 2.5e6 * (1 - move / 200))
        write(tmp_path, f"{part}_high", 2.5e6 * (1 + move / 200))
    done = subprocess.run([sys.executable, "-m", "kelf.supply", str(tmp_path), "--parts", "ota,dac"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    figures = dict((name, float(value)) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert figures == pytest.approx({"share_ota_pct": expected(1.08), "share_dac_pct": expected(-0.4)}, abs=0.01)


@pytest.mark.parametrize("parts", ["", "ota,dda"])
def test_supply_split_fails_on_no_part_or_a_missing_run(tmp_path, parts):
    write(tmp_path, "ota_low", 2.49e6)
    write(tmp_path, "ota_high", 2.51e6)
    done = subprocess.run([sys.executable, "-m", "kelf.supply", str(tmp_path), "--parts", parts], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "share_" not in done.stdout

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run(*arguments):
    return subprocess.run([sys.executable, "-m", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_trim_stops_on_an_unknown_corner():
    done = run("kelf.trim", "trim", "--corner", "tt_99C_9v99")
    assert done.returncode != 0
    assert "unknown corner 'tt_99C_9v99'" in done.stderr
    for name in ("tt_27C_1v80", "ss_0C_1v62", "ff_85C_1v98"):
        assert name in done.stderr


def test_codes_post_step_fails_without_its_runs(tmp_path):
    done = run("kelf.codes", str(tmp_path))
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert "f0_code0_mhz" not in done.stdout


def test_codes_post_step_fails_on_a_garbled_run(tmp_path):
    for code in range(32):
        (tmp_path / f"ac_{code}.txt").write_text("1e6 0.5\n2e6 nan\n")
    done = run("kelf.codes", str(tmp_path))
    assert done.returncode != 0
    assert "step_max_pct" not in done.stdout


def test_bench_param_follows_the_decks_own(tmp_path, monkeypatch):
    from kelf import bench, corners
    monkeypatch.setattr(corners, "model_cards", lambda point, mismatch=False: "* models")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.param shift=0\nv1 a 0 {shift}\n.end\n")
    text = bench.prepare(deck, corners.corner("tt_27C_1v80"), params=["shift=0.05"])
    assert text.index(".param shift=0\n") < text.index(".param shift=0.05") < text.rindex(".end")


def test_bench_param_needs_a_closing_end(tmp_path, monkeypatch):
    from kelf import bench, corners
    monkeypatch.setattr(corners, "model_cards", lambda point, mismatch=False: "* models")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.param shift=0\nv1 a 0 {shift}\n")
    with pytest.raises(ValueError):
        bench.prepare(deck, corners.corner("tt_27C_1v80"), params=["shift=0.05"])


def test_a_moved_corner_keeps_its_process_and_passives(monkeypatch):
    from kelf import corners
    monkeypatch.setattr(corners, "model_cards", lambda point, mismatch=False: f"* {point.process} {point.res}")
    point = corners.at_conditions("ss_0C_1v62_passives_low", temp=85, vdd=1.98)
    assert (point.process, point.res, point.cap, point.temp, point.vdd) == ("ss", "low", "low", 85, 1.98)
    assert point.name == "ss_0C_1v62_passives_low_at_ss_85C_1.98V"
    text = corners.header(point)
    assert ".temp 85\n" in text and ".param vdd=1.98\n" in text and "* ss low" in text
    assert corners.at_conditions("ss_0C_1v62") == corners.corner("ss_0C_1v62")


def test_bench_stops_on_an_unknown_corner_before_moving_it():
    done = run("kelf.bench", "benches/codes.sp", "--corner", "tt_99C_9v99", "--temp", "27")
    assert done.returncode != 0
    assert "unknown corner" in done.stderr


def test_an_extracted_core_brings_the_blocks_beside_it(tmp_path):
    from kelf import bench
    for leaf in bench.LEAVES:
        (tmp_path / leaf).write_text(f"* {leaf}\n")
    assert bench.leaves(tmp_path / "kelf_core.spice") == [tmp_path / leaf for leaf in bench.LEAVES]
    assert bench.leaves() == [bench.SPICE / leaf for leaf in bench.LEAVES]


def test_an_extracted_core_without_its_blocks_fails(tmp_path):
    from kelf import bench
    (tmp_path / "kelf_core.spice").write_text("* kelf_core\n")
    with pytest.raises(FileNotFoundError, match="kelf_bias.spice"):
        bench.leaves(tmp_path / "kelf_core.spice")


def test_target_codes_read_as_a_range():
    from kelf.trim import code_range

    assert list(code_range("25-31")) == [25, 26, 27, 28, 29, 30, 31]
    assert list(code_range("0-2")) == [0, 1, 2]


@pytest.mark.parametrize("text", ["17", "5-5", "6-4", "30-32", "a-b", "1-2"])
def test_target_stops_on_garbled_codes(text):
    done = run("kelf.trim", "target", "--codes", text)
    assert done.returncode != 0
    assert "--codes" in done.stderr

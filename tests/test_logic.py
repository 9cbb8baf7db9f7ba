import math
import subprocess
import sys
from pathlib import Path

import pytest

from kelf import logic
from kelf.logic import BenchError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def words_at(*degrees):
    return logic.phase_words([logic.TONE * math.exp(value / logic.PHASE_SLOPE) for value in degrees])


# phase words
def test_words_count_tenths_of_a_degree_with_the_sign_of_f0_against_the_tone():
    assert words_at(1.0, -0.5, 0.0, 6.35) == [10, -5, 0, 64]


def test_words_saturate_and_never_wrap():
    assert words_at(12.7, 13.0, 90.0, -12.7, -13.0, -90.0) == [127, 127, 127, -127, -127, -127]


def test_one_degree_is_about_half_a_percent_of_f0():
    assert logic.phase_words([logic.TONE * 1.0055])[0] == 10


# dice
def test_dice_are_fixed_and_cover_every_kept_code():
    first, second = logic.dice(), logic.dice()
    assert first == second
    assert len(first) >= 200
    kept = [logic.expected(words)[0] for words in first]
    assert set(kept) == set(range(32))


def test_model_dice_come_from_the_model_file():
    dice = logic.read_dice()
    assert len(dice) >= 200
    assert all(len(words) == 32 for words in dice)
    assert logic.dice()[:len(dice)] == dice


def test_model_dice_missing_fail(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        logic.read_dice(tmp_path / "none.txt")


@pytest.mark.parametrize("line", ["1 2 3", " ".join(["0"] * 31 + ["x"]), " ".join(["0"] * 31 + ["128"])])
def test_model_dice_garbled_fail(tmp_path, line):
    path = tmp_path / "dice.txt"
    path.write_text("# dice\n" + " ".join(["0"] * 32) + "\n" + line + "\n")
    with pytest.raises(BenchError):
        logic.read_dice(path)


def test_model_dice_empty_fail(tmp_path):
    path = tmp_path / "dice.txt"
    path.write_text("# no die\n")
    with pytest.raises(BenchError, match="no die"):
        logic.read_dice(path)


def test_dice_hold_ties_zeros_and_saturated_words():
    phase_lists = logic.dice()
    ties = [words for words in phase_lists
            if any(words[code] == -words[code + 1] != 0 for code in range(31))]
    assert len(ties) >= 7
    assert any(0 in words for words in phase_lists)
    assert any(all(word == 127 for word in words) for words in phase_lists)
    assert any(all(word == -127 for word in words) for words in phase_lists)


def test_expected_keeps_the_lower_code_of_a_tie():
    words = [-127] * 20 + [-4, 4] + [127] * 10
    assert logic.expected(words) == (20, [16, 24, 20, 22, 21])


def test_expected_keeps_the_upper_code_when_it_is_nearer():
    words = [-127] * 20 + [-5, 4] + [127] * 10
    assert logic.expected(words)[0] == 21
    words = [-127] * 20 + [-4, 5] + [127] * 10
    assert logic.expected(words)[0] == 20


def test_vectors_carry_every_die():
    phase_lists = logic.dice()
    lines = logic.vectors(phase_lists).splitlines()
    assert lines[0].startswith("#")
    assert int(lines[1]) == len(phase_lists) + logic.TIMEOUT_DICE
    assert all(len(line.split()) == 5 + logic.STEPS + 32 for line in lines[2:])
    assert len(lines) == 2 + len(phase_lists) + logic.TIMEOUT_DICE


def test_timed_out_dice_end_at_their_silent_measurement_on_the_stored_code():
    phase_lists = logic.dice()
    rows = [[int(field) for field in line.split()] for line in logic.vectors(phase_lists).splitlines()[2:]]
    timed = rows[len(phase_lists):]
    kinds = [flags & (logic.SILENT | logic.EDGE | logic.PAST) for _, flags, *_ in timed]
    assert {kinds.count(kind) for kind in (logic.SILENT, logic.EDGE, logic.PAST)} == {logic.TIMEOUT_DICE // 3}
    for (stored, flags, _, kept, count, *rest), words in zip(timed, phase_lists):
        full_kept, full_steps = logic.expected(words)
        steps = [step for step in rest[:logic.STEPS] if step >= 0]
        assert len(steps) == count
        if flags & logic.EDGE:
            assert (kept, steps) == (full_kept, full_steps)
        else:
            assert kept == stored and steps == full_steps[:count]
    assert not any(flags & (logic.SILENT | logic.EDGE | logic.PAST) for _, flags, *_ in rows[:len(phase_lists)])


# the search bench's output
def test_bench_failures_are_counted_from_its_lines():
    assert logic.read_bench((CASES / "logic_bench_two_failures.txt").read_text(), 3) == 2


def test_bench_without_output_fails():
    with pytest.raises(BenchError, match="no summary"):
        logic.read_bench("", 3)


def test_bench_with_an_unparsed_line_fails():
    text = (CASES / "logic_bench_two_failures.txt").read_text()
    with pytest.raises(BenchError, match="unparsed"):
        logic.read_bench(text.replace("die 1 kept 23", "die 1 kept x23"), 3)
    with pytest.raises(BenchError, match="unparsed"):
        logic.read_bench("error die 0 in dice.txt is short\n" + text, 3)


def test_bench_that_stopped_early_or_skipped_a_die_fails():
    text = (CASES / "logic_bench_two_failures.txt").read_text()
    with pytest.raises(BenchError, match="no summary"):
        logic.read_bench(text.rsplit("dice", 1)[0], 3)
    with pytest.raises(BenchError, match="written"):
        logic.read_bench(text, 4)


def test_bench_whose_total_disagrees_fails():
    text = (CASES / "logic_bench_two_failures.txt").read_text()
    with pytest.raises(BenchError, match="counts 1"):
        logic.read_bench(text.replace("failures 2", "failures 1"), 3)


# the reset test's output
def test_reset_unknowns_are_counted_from_its_lines():
    assert logic.read_reset((CASES / "logic_reset_one_unknown.txt").read_text()) == 1
    assert logic.read_reset("samples 10 unknown_outputs 0\n") == 0


def test_reset_without_output_or_samples_fails():
    with pytest.raises(BenchError, match="no summary"):
        logic.read_reset("")
    with pytest.raises(BenchError, match="no outputs"):
        logic.read_reset("samples 0 unknown_outputs 0\n")


def test_reset_with_a_garbled_or_repeated_line_fails():
    text = (CASES / "logic_reset_one_unknown.txt").read_text()
    with pytest.raises(BenchError, match="unparsed"):
        logic.read_reset(text.replace("done", "dome"))
    with pytest.raises(BenchError, match="twice"):
        logic.read_reset("unknown done at 10 ns\n" + text)
    with pytest.raises(BenchError, match="counts 1"):
        logic.read_reset(text.replace("unknown done at 10 ns\n", ""))


# the command
def test_command_fails_without_icarus(tmp_path):
    done = subprocess.run([sys.executable, "-m", "kelf.logic"], cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": "/nonexistent", "SIGNOFF_DIR": str(tmp_path)}, timeout=60)
    assert done.returncode != 0
    assert "iverilog is not installed" in done.stderr
    assert "failures =" not in done.stdout


def test_bench_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module kelf_trim_tb; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(BenchError, match="did not compile"):
        logic.simulate(tmp_path, "broken", [broken], "kelf_trim_tb")

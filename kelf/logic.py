"""The trim logic's benches in Icarus: the search against kelf.search on the model's dice, and the reset test."""

import math
import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .search import BITS, search

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "kelf_trim.sv"
BENCH = ROOT / "tb" / "kelf_trim_tb.sv"
RESET_BENCH = ROOT / "tb" / "kelf_trim_reset_tb.sv"
MODEL_DICE = ROOT / "tests" / "cases" / "logic_model_dice.txt"

CODES = 1 << BITS
TONE = 2.5e6
K = 0.0285
M = 0.0150

# output phase per unit of ln(f0/tone) near the tone, so that 1 deg is about 0.55% of f0
PHASE_SLOPE = 181.3
WORD_LSB = 0.1
WORD_LIMIT = 127

SEED = 2500
STEPS = BITS + 1

# scenario flags, as tb/kelf_trim_tb.sv reads them
STALE = 1
LATE = 2
RESTART = 4
RESET = 8
HELD_START = 16
AGAIN = 32
FLAGS = [STALE, LATE, RESTART, RESET, HELD_START, AGAIN]

# dice whose tester answers at the last clock before the timeout (EDGE), never (SILENT) or one clock
# after it (PAST) at one of their measurements
SILENT = 64
EDGE = 128
PAST = 256
TIMEOUT_DICE = 18


class BenchError(Exception):
    """A bench that could not run, or whose output cannot be read."""


def trim_law(f0_zero, k=K, m=M):
    """f0 at every code by the trim law."""
    return [f0_zero * math.sqrt((1 + k * code) / (1 - m * code)) for code in range(CODES)]


def phase_words(centres, tone=TONE):
    """Phase words of one die, 0.1 deg a step and saturated as the tester delivers them."""
    words = []
    for centre in centres:
        word = round(PHASE_SLOPE * math.log(centre / tone) / WORD_LSB)
        words.append(max(-WORD_LIMIT, min(WORD_LIMIT, word)))
    return words


def read_dice(path=None):
    """Phase words of the model's dice, one die a line of 32 words (see `python3 -m kelf.model dice`)."""
    path = Path(path or MODEL_DICE)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    result = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            words = [int(field) for field in line.split()]
        except ValueError:
            raise BenchError(f"{path}:{number}: {line!r} is not a list of words") from None
        if len(words) != CODES or any(abs(word) > WORD_LIMIT for word in words):
            raise BenchError(f"{path}:{number}: a die needs {CODES} words within +-{WORD_LIMIT}")
        result.append(words)
    if not result:
        raise BenchError(f"{path} holds no die")
    return result


def special_dice(law=trim_law):
    """Dice made on purpose: exact ties, the tone exactly on a code, and words saturated at every code."""
    unit = law(1.0, K, M)
    result = []

    # the tone at the geometric mean of two codes gives words of equal size and opposite sign
    for code in [0, 1, 7, 15, 16, 23, 30]:
        words = phase_words(law(TONE / math.sqrt(unit[code] * unit[code + 1]), K, M))
        if words[code] != -words[code + 1]:
            raise ValueError(f"the tie at codes {code} and {code + 1} did not quantise to equal words")
        result.append(words)

    # the tone on a code reads zero there
    for code in [0, 5, 16, 31]:
        result.append(phase_words(law(TONE / unit[code], K, M)))

    # far beyond either end every word is saturated
    result.append(phase_words(law(1.2 * TONE / unit[0], K, M)))
    result.append(phase_words(law(TONE / (1.2 * unit[-1]), K, M)))
    return result


def dice(path=None):
    """The model's dice and the special ones."""
    return read_dice(path) + special_dice()


def expected(words):
    """The kept code and the measured codes by the reference search, target already taken off."""
    kept, steps = search(lambda code: words[code] * WORD_LSB, 0.0)
    return kept, [code for code, _ in steps]


def vectors(phase_lists, seed=SEED):
    """The bench's input: a stored code, scenario flags and tester latency for each die, with its
    expected kept code, measured codes and phase words."""
    generator = random.Random(seed + 1)
    dies = []
    for words in phase_lists:
        kept, steps = expected(words)
        flags = sum(flag for flag in FLAGS if generator.random() < 0.3)
        latency = generator.randint(2 if flags & LATE else 1, 12)
        dies.append((generator.randrange(CODES), flags, latency, kept, steps, words))

    # a timed-out search ends at its unanswered measurement with trim back at the stored code
    for index, (_, _, _, kept, steps, words) in enumerate(dies[:TIMEOUT_DICE]):
        kind = (EDGE, SILENT, PAST)[index % 3]
        flags = kind | (STALE if index % 2 else 0)
        stored = generator.randrange(CODES)
        if kind != EDGE:
            steps = steps[:1 + index % len(steps)]
            kept = stored
        dies.append((stored, flags, 1, kept, steps, words))

    lines = ["# written by kelf.logic at run time", str(len(dies))]
    for stored, flags, latency, kept, steps, words in dies:
        padded = steps + [-1] * (STEPS - len(steps))
        fields = [stored, flags, latency, kept, len(steps), *padded, *words]
        lines.append(" ".join(str(field) for field in fields))
    return "\n".join(lines) + "\n"


BENCH_DIE = re.compile(r"die (\d+) kept (\d+) expected (\d+) measured((?: \d+)*)")
BENCH_FAIL = re.compile(r"fail die (\d+) \S.*")
BENCH_SUMMARY = re.compile(r"dice (\d+) failures (\d+)")
RESET_UNKNOWN = re.compile(r"unknown (trim\[[0-4]\]|measure|done|timeout) at \d+ ns")
RESET_SUMMARY = re.compile(r"samples (\d+) unknown_outputs (\d+)")


def read_bench(text, count):
    """Failed checks of the search bench, counted from its own lines. Every die must report once, in
    order, and the bench's own total must agree."""
    reported, failures, summary = [], 0, None
    for line in text.splitlines():
        if not line.strip():
            continue
        if summary is not None:
            raise BenchError(f"output after the summary: {line!r}")
        if match := BENCH_DIE.fullmatch(line):
            reported.append(int(match[1]))
        elif BENCH_FAIL.fullmatch(line):
            failures += 1
        elif match := BENCH_SUMMARY.fullmatch(line):
            summary = int(match[1]), int(match[2])
        else:
            raise BenchError(f"unparsed line: {line!r}")
    if summary is None:
        raise BenchError("the bench printed no summary, so it did not finish")
    if reported != list(range(count)) or summary[0] != count:
        raise BenchError(f"{count} dice were written, {len(reported)} reported and {summary[0]} counted")
    if summary[1] != failures:
        raise BenchError(f"the bench counts {summary[1]} failures but printed {failures}")
    return failures


def read_reset(text):
    """Output bits that were unknown after reset, counted from the reset test's own lines."""
    unknown, summary = set(), None
    for line in text.splitlines():
        if not line.strip():
            continue
        if summary is not None:
            raise BenchError(f"output after the summary: {line!r}")
        if match := RESET_UNKNOWN.fullmatch(line):
            if match[1] in unknown:
                raise BenchError(f"{match[1]} is reported twice")
            unknown.add(match[1])
        elif match := RESET_SUMMARY.fullmatch(line):
            summary = int(match[1]), int(match[2])
        else:
            raise BenchError(f"unparsed line: {line!r}")
    if summary is None:
        raise BenchError("the reset test printed no summary, so it did not finish")
    if summary[0] == 0:
        raise BenchError("the reset test sampled no outputs")
    if summary[1] != len(unknown):
        raise BenchError(f"the reset test counts {summary[1]} unknown outputs but printed {len(unknown)}")
    return len(unknown)


def simulate(folder, name, sources, top, *plusargs):
    """Compile and run one bench in Icarus and return its standard output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    for source in sources:
        if not source.exists():
            raise BenchError(f"{source} is missing")
    image = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    (folder / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{name} did not compile:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or run.stderr.strip():
        raise BenchError(f"{name} stopped with code {run.returncode}:\n{run.stderr}")
    return run.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        phase_lists = dice()
        count = len(phase_lists) + TIMEOUT_DICE
        (folder / "dice.txt").write_text(vectors(phase_lists))
        text = simulate(folder, "bench", [RTL, BENCH], "kelf_trim_tb", f"+vectors={folder / 'dice.txt'}")
        failures = read_bench(text, count)
        text = simulate(folder, "reset", [RTL, RESET_BENCH], "kelf_trim_reset_tb")
        unknown = read_reset(text)
    except BenchError as error:
        sys.exit(f"error: {error}")
    print(f"dice: {count}, bench log {folder / 'bench.log'}, reset log {folder / 'reset.log'}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()

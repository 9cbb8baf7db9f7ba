import csv
import math
from pathlib import Path

import pytest

from kelf.search import search

CASES = Path(__file__).parent / "cases"
TONE = 2.5


def curves():
    with open(CASES / "search_curves.csv") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    return {name: [float(row[name]) for row in rows] for name in rows[0] if name != "code"}


def phase_of(curve, offset=0.0, quality=1.6):
    def measure(code):
        centre = curve[code]
        return math.degrees(math.atan(quality * (centre / TONE - TONE / centre))) + offset
    return measure


def test_tone_below_code_0_keeps_code_0():
    kept, steps = search(phase_of(curves()["below_code0"]), 0.0)
    assert kept == 0
    assert [code for code, _ in steps] == [16, 8, 4, 2, 1, 0]


def test_tone_above_code_31_keeps_code_31():
    kept, steps = search(phase_of(curves()["above_code31"]), 0.0)
    assert kept == 31
    assert [code for code, _ in steps] == [16, 24, 28, 30, 31]


def test_tone_exactly_on_a_code():
    kept, steps = search(phase_of(curves()["on_code12"]), 0.0)
    assert kept == 12
    assert len(steps) <= 6
    assert dict(steps)[12] == pytest.approx(0.0, abs=1e-9)


def test_tie_keeps_the_lower_code():
    measure = phase_of(curves()["tie_20_21"])
    assert measure(20) == pytest.approx(-measure(21), abs=1e-9)
    kept, steps = search(measure, 0.0)
    assert kept == 20
    assert len(steps) <= 6


def test_target_phase_shifts_the_decision():
    curve = curves()["tie_20_21"]
    assert search(phase_of(curve, offset=-1.5), -1.5)[0] == 20
    # the same die read without its target lands a code low
    assert search(phase_of(curve, offset=-1.5), 0.0)[0] == 21


@pytest.mark.parametrize("share, expected", [(0.3, 9), (0.7, 10)])
def test_nearer_of_the_last_two_codes(share, expected):
    curve = curves()["on_code12"]
    # tone between codes 9 and 10, nearer one or the other
    scale = TONE / math.exp(math.log(curve[9]) + share * (math.log(curve[10]) - math.log(curve[9])))
    kept, steps = search(phase_of([value * scale for value in curve]), 0.0)
    assert kept == expected
    assert len(steps) <= 6

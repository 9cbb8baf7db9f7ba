import math
from pathlib import Path

import numpy as np
import pytest

from kelf import measure

CASES = Path(__file__).parent / "cases"
TONE = 2.5e6


def resonator(centre, quality, frequency):
    """Gain and phase of the inverting band-pass at one frequency."""
    s = 2j * math.pi * frequency
    omega = 2 * math.pi * centre
    answer = -(s * omega / quality) / (s * s + s * omega / quality + omega * omega)
    return abs(answer), math.degrees(np.angle(answer))


def expected_phase(centre, quality, frequency):
    return math.degrees(math.atan(quality * (centre / frequency - frequency / centre)))


def waveforms(centre, quality=1.6, frequency=TONE, length=5.2e-6):
    # uneven steps, as a transient gives them
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(1e-9, 4e-9, 4000))
    time = time[time <= length]
    gain, angle = resonator(centre, quality, frequency)
    vin = 0.9 + 0.02 * np.sin(2 * math.pi * frequency * time)
    vout = 0.9 + 0.02 * gain * np.sin(2 * math.pi * frequency * time + math.radians(angle))
    return time, vin, vout


@pytest.mark.parametrize("centre", [2.6e6, 2.4e6, 2.52e6, 2.47e6])
def test_phase_of_known_resonators(centre):
    time, vin, vout = waveforms(centre)
    found = measure.phase(time, vin, vout, TONE)
    assert found == pytest.approx(expected_phase(centre, 1.6, TONE), abs=0.02)


def test_phase_sign_follows_centre():
    above = measure.phase(*waveforms(2.6e6), TONE)
    below = measure.phase(*waveforms(2.4e6), TONE)
    assert above == pytest.approx(7.16, abs=0.02)
    assert below == pytest.approx(-7.44, abs=0.02)


def test_phase_reads_the_last_whole_cycles():
    time, vin, vout = waveforms(2.6e6)
    # a start-up error before the window must not reach the reading
    vout = np.where(time < 1e-6, vout + 0.05, vout)
    assert measure.phase(time, vin, vout, TONE) == pytest.approx(expected_phase(2.6e6, 1.6, TONE), abs=0.02)


def test_phase_fails_on_a_short_record():
    time, vin, vout = waveforms(2.6e6, length=2e-6)
    with pytest.raises(measure.MeasurementError):
        measure.phase(time, vin, vout, TONE, cycles=8)


def test_phase_fails_on_garbled_waveforms():
    time, vin, vout = waveforms(2.6e6)
    broken = vout.copy()
    broken[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.phase(time, vin, broken, TONE)
    with pytest.raises(measure.MeasurementError):
        measure.phase(time, vin, vout[:-5], TONE)
    with pytest.raises(measure.MeasurementError):
        measure.phase(time, np.full_like(vin, 0.9), vout, TONE)


def test_amplitude_of_known_resonators():
    for centre in (2.6e6, 2.5e6):
        time, _, vout = waveforms(centre)
        assert measure.amplitude(time, vout, TONE) == pytest.approx(0.02 * resonator(centre, 1.6, TONE)[0], rel=1e-3)


def test_amplitude_reads_the_last_whole_cycles():
    time, _, vout = waveforms(2.5e6)
    # the tone doubles one cycle before the end
    doubled = np.where(time > time[-1] - 1 / TONE, 2 * vout - 0.9, vout)
    assert measure.amplitude(time, doubled, TONE, cycles=1) == pytest.approx(0.04, rel=1e-3)
    assert measure.amplitude(time, doubled, TONE, cycles=2) == pytest.approx(0.03, rel=0.01)


def test_amplitude_of_a_level_is_zero():
    time, vin, _ = waveforms(2.5e6)
    assert measure.amplitude(time, np.full_like(vin, 0.9), TONE) == pytest.approx(0, abs=1e-9)


def test_amplitude_fails_on_garbled_waveforms():
    time, vin, _ = waveforms(2.5e6)
    broken = vin.copy()
    broken[100] = np.inf
    with pytest.raises(measure.MeasurementError):
        measure.amplitude(time, broken, TONE)
    with pytest.raises(measure.MeasurementError):
        measure.amplitude(time, vin[:-5], TONE)
    with pytest.raises(measure.MeasurementError):
        measure.amplitude(time[time < 2e-6], vin[time < 2e-6], TONE, cycles=8)


def test_average_of_a_step_and_a_ramp():
    time = np.array([0.0, 1.0, 1.0 + 1e-9, 3.0, 4.0])
    values = np.array([2.0, 2.0, 0.0, 0.0, 4.0])
    # the window starts and ends between samples
    assert measure.average(time, values, 0.5, 3.5) == pytest.approx((1.5 + 1e-9) / 3, rel=1e-6)
    assert measure.average(time, -values, 3.0, 4.0) == pytest.approx(-2.0)


def test_average_fails_outside_its_trace_or_on_garbage():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasurementError):
        measure.average(time, time, 0.5, 1.5)
    with pytest.raises(measure.MeasurementError):
        measure.average(time, time, 0.6, 0.4)
    with pytest.raises(measure.MeasurementError):
        measure.average(time, time[:-1], 0.2, 0.4)
    with pytest.raises(measure.MeasurementError):
        measure.average(time, np.where(time > 0.5, np.nan, time), 0.2, 0.4)


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError, match="missing"):
        measure.read_wrdata(tmp_path / "tran.txt", 2)


def test_wrdata_garbled_file_fails():
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(CASES / "garbled_wave.txt", 2)


def test_wrdata_reads_columns(tmp_path):
    time, vin, vout = waveforms(2.4e6)
    path = tmp_path / "tran.txt"
    np.savetxt(path, np.column_stack([time, vin, time, vout]))
    scale, (first, second) = measure.read_wrdata(path, 2)
    assert measure.phase(scale, first, second, TONE) == pytest.approx(expected_phase(2.4e6, 1.6, TONE), abs=0.02)
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(path, 3)


@pytest.mark.parametrize("centre, quality", [(2.5e6, 1.6), (2.3e6, 1.9), (2.71e6, 1.25)])
def test_peak_and_q_of_known_responses(centre, quality):
    frequency = np.logspace(np.log10(0.5e6), np.log10(12e6), 700)
    magnitude = [resonator(centre, quality, value)[0] for value in frequency]
    found, q, gain = measure.peak(frequency, magnitude)
    assert found == pytest.approx(centre, rel=5e-4)
    assert q == pytest.approx(quality, rel=5e-3)
    assert gain == pytest.approx(0, abs=0.01)


def test_peak_fails_at_the_edge_or_on_garbage():
    frequency = np.logspace(6, 7, 100)
    magnitude = [resonator(0.5e6, 1.6, value)[0] for value in frequency]
    with pytest.raises(measure.MeasurementError):
        measure.peak(frequency, magnitude)
    magnitude = [resonator(2.5e6, 1.6, value)[0] for value in frequency]
    with pytest.raises(measure.MeasurementError):
        measure.peak(frequency, magnitude[:-1])
    broken = np.array(magnitude)
    broken[50] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.peak(frequency, broken)


def test_steps_pick_the_largest_in_either_order():
    rising = [2.0, 2.06, 2.09, 2.11]
    assert measure.steps(rising) == pytest.approx(3.0, abs=1e-9)
    assert measure.steps(rising[::-1]) == pytest.approx(100 * (1 - 2.0 / 2.06), abs=1e-9)
    assert measure.steps([2.0, 2.02, 2.03, 2.1]) == pytest.approx(100 * (2.1 / 2.03 - 1), abs=1e-9)
    assert measure.steps([2.0, 2.05, 2.0]) == pytest.approx(2.5, abs=1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.steps([2.0])
    with pytest.raises(measure.MeasurementError):
        measure.steps([2.0, float("nan")])


def test_thd_of_known_harmonics():
    time = np.linspace(0, 4e-6, 20001)
    omega = 2 * math.pi * TONE
    wave = 0.9 + 0.02 * np.sin(omega * time) + 2e-4 * np.sin(2 * omega * time) + 1e-4 * np.sin(3 * omega * time + 0.3)
    assert measure.thd(time, wave, TONE) == pytest.approx(20 * math.log10(math.hypot(0.01, 0.005)), abs=0.05)
    wave = 0.9 + 0.02 * np.sin(omega * time) + 1e-4 * np.sin(2 * omega * time) + 2e-4 * np.sin(3 * omega * time)
    assert measure.thd(time, wave, TONE) == pytest.approx(20 * math.log10(math.hypot(0.005, 0.01)), abs=0.05)
    wave = 0.9 + 0.02 * np.sin(omega * time) + 4e-4 * np.sin(5 * omega * time)
    assert measure.thd(time, wave, TONE) == pytest.approx(20 * math.log10(0.02), abs=0.05)


def test_thd_fails_without_a_tone():
    time = np.linspace(0, 4e-6, 2001)
    with pytest.raises(measure.MeasurementError):
        measure.thd(time, np.full_like(time, 0.9), TONE)


def test_worst_landing_reads_the_error_of_one_tone():
    assert measure.worst_landing([(2.5e6, 2.525e6)]) == pytest.approx(1.0, abs=1e-9)
    assert measure.worst_landing([(2.5e6, 2.475e6)]) == pytest.approx(-1.0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_landing_picks_the_largest_magnitude_in_either_order(order):
    landings = [(2.5e6, 2.52e6), (2.45e6, 2.4206e6), (2.55e6, 2.56e6)][::order]
    assert measure.worst_landing(landings) == pytest.approx(-1.2, abs=1e-9)


@pytest.mark.parametrize("landings", [[], [(2.5e6, float("nan"))], [(2.5e6,)], [(2.5e6, 0.0)]])
def test_worst_landing_fails_on_missing_or_garbled_landings(landings):
    with pytest.raises(measure.MeasurementError):
        measure.worst_landing(landings)


def test_read_numbers_takes_exactly_its_count(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("2E-06 2.7E-05\n")
    assert measure.read_numbers(path, 2) == [2e-6, 2.7e-5]
    with pytest.raises(measure.MeasurementError, match="2 numbers where 3 belong"):
        measure.read_numbers(path, 3)
    path.write_text("2E-06 rise\n")
    with pytest.raises(measure.MeasurementError, match="garbled"):
        measure.read_numbers(path, 2)
    with pytest.raises(measure.MeasurementError, match="missing"):
        measure.read_numbers(tmp_path / "none.txt", 1)

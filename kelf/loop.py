"""Post step of the loop benches: loop gain from a two-run probe, and the phase margin at each of its 0 dB crossings.

The deck breaks the loop with a series voltage source from the driving node to the driven one and a
current source into the driven node, and runs AC once with each (the double injection of Middlebrook,
in the form that Tian gives for a simulator). Each case writes voltage_CASE.txt (driving node, then
driven node, voltage run) and current_CASE.txt (current through the series source, current run).
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .measure import MeasurementError, read_table


def read_complex(path, vectors):
    """Frequency and complex vectors of an ngspice wrdata file of an AC plot."""
    data = read_table(path, 3 * vectors, rows=5)
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError(f"{path}: the frequencies do not rise")
    return frequency, [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(vectors)]


def loop_gain(driving, driven, probe_current):
    """Return ratio from the voltage run (driving and driven node) and the current run.

    probe_current is ngspice's current through the series source, which flows from the driven node
    to the driving one, while a unit current is injected into the driven node.
    """
    driving, driven, probe_current = (np.asarray(value, dtype=complex) for value in (driving, driven, probe_current))
    if np.any(driven == 0) or np.any(probe_current == 1):
        raise MeasurementError("the probe runs are degenerate")
    voltage_ratio = -driving / driven
    current_ratio = probe_current / (1 - probe_current)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def crossings(frequency, gain):
    """Every 0 dB crossing of the loop gain, falling or rising, as (frequency, phase margin, direction)."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 5:
        raise MeasurementError("the loop gain is missing, too short or garbled")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))) or np.any(gain == 0):
        raise MeasurementError("the loop gain holds values that are not finite or zero")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the frequencies do not rise")

    # the phase is read modulo 360 at each crossing, because a loop nested in another one (the
    # buffer inside the resonator) can rise through +180 deg below its crossing
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasurementError(f"the loop gain starts at {phase[0]:.1f} deg, so the feedback is not negative")
    decibels = 20 * np.log10(np.abs(gain))
    if decibels[-1] >= 0:
        raise MeasurementError("the loop gain is still above 0 dB at the end of the sweep")
    above = decibels >= 0
    if not np.any(above[:-1] & ~above[1:]):
        raise MeasurementError("the loop gain never falls through 0 dB")

    found = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        share = decibels[index] / (decibels[index] - decibels[index + 1])
        low, high = math.log(frequency[index]), math.log(frequency[index + 1])
        crossing = math.exp(low + share * (high - low))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        # lag is the hazard at a falling crossing and lead at a rising one
        if above[index]:
            found.append((crossing, 180 - (-angle) % 360, "falling"))
        else:
            found.append((crossing, 180 - angle % 360, "rising"))
    return found


def worst(found, direction):
    """Frequency and phase margin of the crossing of one direction with the least margin, or None."""
    found = [item for item in found if item[2] == direction]
    if not found:
        return None
    crossing, phase_margin, _ = min(found, key=lambda item: item[1])
    return crossing, phase_margin


def margin(frequency, gain, direction="falling"):
    """Frequency and phase margin at the worst 0 dB crossing of one direction, or None if it has none."""
    return worst(crossings(frequency, gain), direction)


def case_margin(folder, case):
    frequency, (driving, driven) = read_complex(Path(folder) / f"voltage_{case}.txt", 2)
    current_frequency, (probe_current,) = read_complex(Path(folder) / f"current_{case}.txt", 1)
    if current_frequency.shape != frequency.shape or not np.allclose(current_frequency, frequency, rtol=1e-9):
        raise MeasurementError(f"the two runs of case {case} have different frequencies")
    return crossings(frequency, loop_gain(driving, driven, probe_current))


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase margin from the runs of a loop bench")
    parser.add_argument("cases", nargs="+", help="case names that the deck wrote")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        sys.exit("error: no run folder (--folder or SIGNOFF_DIR)")
    try:
        results = {case: case_margin(args.folder, case) for case in args.cases}
    except MeasurementError as error:
        sys.exit(f"error: {error}")
    for case, found in results.items():
        for crossing, phase_margin, direction in found:
            print(f"case {case}: {direction} through 0 dB at {crossing / 1e6:.3f} MHz, margin {phase_margin:.2f} deg")
    every = [item for found in results.values() for item in found]

    # a falling crossing is the amplifier's own unity-gain crossing. The buffer's loop also rises back
    # through 0 dB near f0, where it is the resonator seen from the buffer's port and its phase is set by Q.
    crossing, phase_margin = worst(every, "falling")
    print(f"pm_deg = {phase_margin:.3f}")
    print(f"ugf_mhz = {crossing / 1e6:.4f}")
    rising = worst(every, "rising")
    if rising:
        print(f"rising_pm_deg = {rising[1]:.3f}")
        print(f"rising_mhz = {rising[0] / 1e6:.4f}")


if __name__ == "__main__":
    main()

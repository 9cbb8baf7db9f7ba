"""Post step of the power-down toggle bench: the return of the tone at out after a short power-down, and the
supply current while ena was low. A tone that never returns within the record reads inf, with the reason."""

import math
import sys

import numpy as np

from . import measure
from .measure import MeasurementError, average, folder_parser, read_numbers, read_wrdata, run_folder
from .powerdown import checked
from .startup import NeverSettled

AMPLITUDE = 0.01
PHASE = 0.5
# the reference is read as the trim reads, the return over single cycles
REFERENCE_CYCLES = 8
STEP = 10e-9
QUIET = 5e-6


def reference(time, vin, vout, tone, fall):
    """Amplitude and phase of the tone at out over the whole cycles before ena falls."""
    before = time <= fall
    return (measure.amplitude(time[before], vout[before], tone, REFERENCE_CYCLES),
            measure.phase(time[before], vin[before], vout[before], tone, REFERENCE_CYCLES))


def readings(time, vin, vout, tone, start, floor):
    """Start, amplitude and phase of each one-cycle window that begins after start, on a grid of STEP.

    A window whose amplitude is below floor is given no phase.
    """
    period = 1 / tone
    rows = []
    for end in np.arange(start + period, time[-1] + STEP / 2, STEP):
        last = np.searchsorted(time, end, side="right")
        first = max(np.searchsorted(time, end - 2 * period) - 1, 0)
        span = slice(first, last)
        size = measure.amplitude(time[span], vout[span], tone, 1)
        angle = measure.phase(time[span], vin[span], vout[span], tone, 1) if size > floor else math.nan
        rows.append((time[last - 1] - period, size, angle))
    return np.array(rows).T


def recovery(time, vin, vout, tone, fall, rise):
    """Time from ena rising to the start of the first one-cycle window from which every later window reads the
    tone within AMPLITUDE of its amplitude and PHASE degrees of its phase before ena fell.

    The tone must stay within both bands over the last QUIET of the record, or else it never returned.
    """
    time, (vin, vout) = checked(time, vin, vout)
    if not (tone > 0 and 0 <= fall < rise):
        raise MeasurementError(f"tone {tone:g} Hz, ena falling at {fall:g} s and rising at {rise:g} s")
    if time[-1] - rise < QUIET + 2 / tone:
        raise MeasurementError("the record does not run on long enough after ena rises")

    size, angle = reference(time, vin, vout, tone, fall)
    starts, sizes, angles = readings(time, vin, vout, tone, rise, size / 2)
    shift = (angles - angle + 180) % 360 - 180
    good = (np.abs(sizes / size - 1) <= AMPLITUDE) & (np.abs(shift) <= PHASE)

    bad = np.nonzero(~good)[0]
    if not len(bad):
        return max(starts[0] - rise, 0.0)
    last = bad[-1]
    if starts[last] > time[-1] - QUIET - 1 / tone:
        raise NeverSettled(f"a cycle {(time[-1] - starts[last]) * 1e6:.2f} us before the end reads "
                           f"{sizes[last] / size:.4f} of the amplitude and {shift[last]:+.2f} deg from the phase "
                           f"before the toggle")
    return starts[last + 1] - rise


def low_current(time, supply_current, fall, rise):
    """Mean drawn current while ena is low, weighted by time."""
    time, (supply_current,) = checked(time, supply_current)
    if time[0] > fall or time[-1] < rise:
        raise MeasurementError("the record does not cover the power-down")
    return average(time, supply_current, fall, rise)


def read_toggle(path):
    tone, fall, rise = read_numbers(path, 3)
    if not (tone > 0 and 0 <= fall < rise):
        raise MeasurementError(f"{path}: tone {tone:g} Hz, ena falling at {fall:g} s and rising at {rise:g} s")
    return tone, fall, rise


def main(argv=None):
    args = folder_parser("return of the tone and supply current of the power-down toggle bench").parse_args(argv)
    folder = run_folder(args)
    try:
        tone, fall, rise = read_toggle(folder / "toggle.txt")
        time, (vin, vout, current) = read_wrdata(folder / "powerdown_toggle.txt", 3)
        # ngspice gives a source's current flowing into its positive end
        idle = low_current(time, -current, fall, rise)
        live = average(time, -current, fall - REFERENCE_CYCLES / tone, fall)
        size, angle = reference(time, vin, vout, tone, fall)
        try:
            back = recovery(time, vin, vout, tone, fall, rise)
        except NeverSettled as error:
            print(f"never returned: {error}")
            back = math.inf
    except MeasurementError as error:
        sys.exit(f"error: {error}")
    print(f"amplitude_mv = {size * 1e3:.6g}")
    print(f"phase_deg = {angle:.4f}")
    print(f"recover_us = {back * 1e6:.4f}")
    print(f"idd_low_ua = {idle * 1e6:.6g}")
    print(f"idd_on_ua = {live * 1e6:.6g}")


if __name__ == "__main__":
    main()

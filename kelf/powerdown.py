"""Post step of the power-down bench: the supply current with ena low and the wake-up time after ena rises.
A macro that never wakes within the record has no wake-up time and reads inf, with the reason."""

import math
import sys

import numpy as np

from .measure import MeasurementError, average, folder_parser, read_numbers, read_wrdata, run_folder
from .startup import NeverSettled, entry, read_live

BAND = 5e-3
CURRENT = 0.10
QUIET = 5e-6
# the current is read from DISCHARGE after ena falls until GUARD before it rises
DISCHARGE = 20e-6
GUARD = 0.1e-6
WINDOW = 1e-6


def checked(time, *values):
    time = np.asarray(time, dtype=float)
    values = [np.asarray(value, dtype=float) for value in values]
    if time.ndim != 1 or len(time) < 10 or any(value.shape != time.shape for value in values):
        raise MeasurementError("the power-down record is missing, too short or garbled")
    if not all(np.all(np.isfinite(value)) for value in (time, *values)) or np.any(np.diff(time) <= 0):
        raise MeasurementError("the power-down record is garbled")
    return time, values


def off_current(time, supply_current, fall, rise):
    """Mean supply current from DISCHARGE after ena falls until GUARD before ena rises, weighted by time."""
    time, (supply_current,) = checked(time, supply_current)
    start = fall + DISCHARGE
    end = rise - GUARD
    if end - start < WINDOW:
        raise MeasurementError(f"ena is low for {(rise - fall) * 1e6:.3g} us, too short to read the current "
                               f"{DISCHARGE * 1e6:.0f} us after it falls")
    if time[0] > start or time[-1] < rise:
        raise MeasurementError("the record does not cover the power-down window")
    return average(time, supply_current, start, end)


def wake(time, out, supply, copy, live, rise):
    """Time from ena rising until out stays within BAND of half the supply while the bias copy stays
    within CURRENT of its live value.

    out must end within BAND of half the supply and be still over the last QUIET of the record, and the
    copy must end within CURRENT of its live value, or else the macro never woke.
    """
    time, (out, supply, copy) = checked(time, out, supply, copy)
    if not (np.isfinite(live) and live > 0):
        raise MeasurementError(f"the live operating point has no bias current ({live:.3g} A)")
    if time[0] > rise or time[-1] - rise < 2 * QUIET:
        raise MeasurementError("the record does not run on long enough after ena rises")
    after = time >= rise
    time, out, supply, copy = time[after], out[after], supply[after], copy[after]

    if abs(out[-1] - supply[-1] / 2) > BAND:
        raise NeverSettled(f"out ends at {out[-1]:.4f} V, not within {BAND * 1e3:.0f} mV of {supply[-1] / 2:.4f} V")
    if abs(copy[-1] / live - 1) > CURRENT:
        raise NeverSettled(f"the bias copy ends at {copy[-1] * 1e6:.4f} uA against {live * 1e6:.4f} uA live")
    tail = time >= time[-1] - QUIET
    if np.ptp(out[tail]) > BAND / 5:
        raise NeverSettled(f"out still moves {np.ptp(out[tail]) * 1e3:.2f} mV over the last {QUIET * 1e6:.0f} us")

    # the later of the two entries into their bands
    return max(entry(time, out, supply / 2, BAND), entry(time, copy / live, 1.0, CURRENT)) - rise


def read_edges(path):
    fall, rise = read_numbers(path, 2)
    if not 0 <= fall < rise:
        raise MeasurementError(f"{path}: ena falls at {fall:g} s and rises at {rise:g} s")
    return fall, rise


def main(argv=None):
    args = folder_parser("supply current with ena low and wake-up time of the power-down bench").parse_args(argv)
    folder = run_folder(args)
    try:
        live = read_live(folder / "live.txt")
        fall, rise = read_edges(folder / "edges.txt")
        time, (out, supply, copy, current) = read_wrdata(folder / "powerdown.txt", 4)
        # ngspice gives a source's current flowing into its positive end
        idle = -off_current(time, current, fall, rise)
        try:
            woke = wake(time, out, supply, copy, live, rise)
        except NeverSettled as error:
            print(f"never woke: {error}")
            woke = math.inf
    except MeasurementError as error:
        sys.exit(f"error: {error}")
    print(f"idd_pd_ua = {idle * 1e6:.6g}")
    print(f"wake_us = {woke * 1e6:.4f}")


if __name__ == "__main__":
    main()

"""Post step of the power-down ramp bench: the supply ramps from zero with ena held low, and nothing may start."""

import sys

import numpy as np

from .measure import MeasurementError, average, folder_parser, read_numbers, read_wrdata, run_folder
from .powerdown import checked

# the mean is read from QUIET after the ramp to the end of the record
QUIET = 20e-6
WINDOW = 1e-6


def after_ramp(time, supply_current, ramp):
    """Mean drawn current from QUIET after the ramp to the end, weighted by time, and the drawn current of
    largest magnitude after the ramp, with its sign."""
    time, (supply_current,) = checked(time, supply_current)
    if not ramp > 0:
        raise MeasurementError(f"the ramp lasts {ramp:g} s")
    start = ramp + QUIET
    if time[0] > 0 or time[-1] - start < WINDOW:
        raise MeasurementError(f"the record ends {(time[-1] - ramp) * 1e6:.3g} us after the ramp, too soon to read "
                               f"the current {QUIET * 1e6:.0f} us after it")
    mean = average(time, supply_current, start, time[-1])

    # the sample at the end of the ramp still carries the ramp's own charging current
    after = supply_current[time > ramp]
    peak = float(after[np.argmax(np.abs(after))])
    return mean, peak


def read_ramp(path):
    return read_numbers(path, 1)[0]


def main(argv=None):
    args = folder_parser("supply current, bias copy and out after a supply ramp with ena low").parse_args(argv)
    folder = run_folder(args)
    try:
        ramp = read_ramp(folder / "ramp.txt")
        time, (out, _, copy, current) = read_wrdata(folder / "powerdown_ramp.txt", 4)
        # ngspice gives a source's current flowing into its positive end
        mean, peak = after_ramp(time, -current, ramp)
    except MeasurementError as error:
        sys.exit(f"error: {error}")
    print(f"idd_pd_ua = {mean * 1e6:.6g}")
    print(f"idd_peak_ua = {peak * 1e6:.6g}")
    print(f"copy_na = {copy[-1] * 1e9:.6g}")
    print(f"out_mv = {out[-1] * 1e3:.6g}")


if __name__ == "__main__":
    main()

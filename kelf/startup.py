"""Post step of the start-up bench: the settling time after each supply ramp. A macro that never comes up within
the record has no such time and reads inf, with the reason, and a record that cannot be read is an error."""

import math
import sys

import numpy as np

from .measure import MeasurementError, folder_parser, read_numbers, read_wrdata, run_folder


class NeverSettled(Exception):
    """The record is sound, but out or the bias copy does not end where a live macro would."""

BAND = 5e-3
MID_RAIL = 15e-3
CURRENT = 0.10
QUIET = 5e-6


def settling(time, out, supply, copy, live, ramp):
    """Time from the end of the ramp until out stays within BAND of its final value and MID_RAIL of half
    the supply while the bias copy stays within CURRENT of its live value.

    The final value must lie within MID_RAIL of half the final supply, the bias copy must end within
    CURRENT of its live value, and out must be still over the last QUIET of the record, or else the
    macro never settled.
    """
    time, out, supply, copy = (np.asarray(value, dtype=float) for value in (time, out, supply, copy))
    if time.ndim != 1 or len(time) < 10 or any(value.shape != time.shape for value in (out, supply, copy)):
        raise MeasurementError("the start-up record is missing, too short or garbled")
    if not all(np.all(np.isfinite(value)) for value in (time, out, supply, copy)) or np.any(np.diff(time) <= 0):
        raise MeasurementError("the start-up record is garbled")
    if not (np.isfinite(live) and live > 0):
        raise MeasurementError(f"the live operating point has no bias current ({live:.3g} A)")
    if time[-1] - ramp < 2 * QUIET:
        raise MeasurementError("the record ends too soon after the ramp")

    final = out[-1]
    if abs(final - supply[-1] / 2) > MID_RAIL:
        raise NeverSettled(f"out ends at {final:.4f} V, not within {MID_RAIL * 1e3:.0f} mV of "
                               f"{supply[-1] / 2:.4f} V")
    if abs(copy[-1] / live - 1) > CURRENT:
        raise NeverSettled(f"the bias copy ends at {copy[-1] * 1e6:.4f} uA against {live * 1e6:.4f} uA live")
    tail = time >= time[-1] - QUIET
    if np.ptp(out[tail]) > BAND / 5:
        raise NeverSettled(f"out still moves {np.ptp(out[tail]) * 1e3:.2f} mV over the last "
                               f"{QUIET * 1e6:.0f} us, so its final value is not known")

    # the run settles once out stays near its final value and near mid-rail and the copy near its live value
    bands = [
        (out, final, BAND),
        (out, supply / 2, MID_RAIL),
        (copy / live, 1.0, CURRENT),
    ]
    return max(max(entry(time, value, centre, band) for value, centre, band in bands) - ramp, 0.0)


def entry(time, value, centre, band):
    """Time after which value stays within band of centre (a number or a trace), interpolated."""
    centre = np.broadcast_to(centre, value.shape)
    offset = value - centre
    outside = np.nonzero(np.abs(offset) > band)[0]
    if not len(outside):
        return time[0]
    last = outside[-1]
    # interpolate the return into the band between the last sample outside it and the next one
    edge = np.sign(offset[last]) * band
    share = (offset[last] - edge) / (offset[last] - offset[last + 1])
    return time[last] + share * (time[last + 1] - time[last])


def read_live(path):
    return read_numbers(path, 1)[0]


def main(argv=None):
    parser = folder_parser("settling time from the runs of the start-up bench")
    parser.add_argument("ramps", nargs="+", type=float, help="ramp times in us, one run each (ramp_T.txt)")
    args = parser.parse_args(argv)
    folder = run_folder(args)
    try:
        live = read_live(folder / "live.txt")
        results = {}
        for ramp in args.ramps:
            name = f"{ramp:g}"
            time, (out, supply, copy) = read_wrdata(folder / f"ramp_{name}.txt", 3)
            try:
                results[name] = settling(time, out, supply, copy, live, ramp * 1e-6)
            except NeverSettled as error:
                results[name] = error
            except MeasurementError as error:
                raise MeasurementError(f"ramp of {name} us: {error}") from None
    except MeasurementError as error:
        sys.exit(f"error: {error}")

    # a run that never settled has no time, so the worst figure is unbounded
    for name, value in results.items():
        if isinstance(value, NeverSettled):
            print(f"ramp of {name} us: never settled, {value}")
        else:
            print(f"ramp of {name} us: out settled {value * 1e6:.3f} us after the ramp")
    worst = [math.inf if isinstance(value, NeverSettled) else value * 1e6 for value in results.values()]
    print(f"settle_us = {max(worst):.4f}")


if __name__ == "__main__":
    main()

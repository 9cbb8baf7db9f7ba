"""Post step of the supply trace: how far f0 at code 16 moves between the supply's ends, for every rail
together and for each leaf's rail alone, and its slope over temperature at the corner's supply.
With --parts it reads the split of kelf_core instead: one rail moved at a time, and no temperature runs."""

import argparse
import os
import sys
from pathlib import Path

from . import measure

LEAVES = ["bias", "ref", "core"]
TEMPERATURES = [0, 27, 85]


def centre(folder, name):
    frequency, (gain,) = measure.read_wrdata(Path(folder) / f"ac_{name}.txt", 1)
    return measure.peak(frequency, gain)[0]


def shares(folder, cases):
    """Low and high f0 and the change from low to high in percent, for each case of moved rails."""
    found = {}
    for case in cases:
        low, high = centre(folder, f"{case}_low"), centre(folder, f"{case}_high")
        found[case] = (low, high, 100 * (high / low - 1))
    return found


def slope(folder):
    """f0 at each temperature and the slope from 0 C to 85 C against the 27 C value, in %/K."""
    centres = {temperature: centre(folder, f"{temperature}c") for temperature in TEMPERATURES}
    change = 100 * (centres[85] - centres[0]) / centres[27] / (85 - 0)
    return centres, change


def main(argv=None):
    parser = argparse.ArgumentParser(description="f0 against supply and temperature from the supply trace")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--parts", help="names of the split's runs, with commas between them")
    args = parser.parse_args(argv)
    if not args.folder:
        sys.exit("error: no run folder (argument or SIGNOFF_DIR)")
    if args.parts is not None:
        parts = [part for part in args.parts.split(",") if part]
        if not parts:
            sys.exit("error: --parts names no run")
        try:
            found = shares(args.folder, parts)
        except measure.MeasurementError as error:
            sys.exit(f"error: {error}")
        for part, (low, high, moved) in found.items():
            print(f"{part}: f0 {low / 1e6:.5f} MHz low, {high / 1e6:.5f} MHz high, {moved:+.3f}%")
        for part in parts:
            print(f"share_{part}_pct = {found[part][2]:.4f}")
        return
    try:
        found = shares(args.folder, ["all", *LEAVES])
        nominal = centre(args.folder, "nominal")
        centres, change = slope(args.folder)
    except measure.MeasurementError as error:
        sys.exit(f"error: {error}")

    for case, (low, high, moved) in found.items():
        print(f"{case:4s}: f0 {low / 1e6:.5f} MHz low, {high / 1e6:.5f} MHz high, {moved:+.3f}%")
    for temperature, value in centres.items():
        print(f"{temperature:2d} C: f0 {value / 1e6:.5f} MHz")
    print(f"f0_mhz = {nominal / 1e6:.5f}")
    print(f"total_pct = {found['all'][2]:.4f}")
    for case in LEAVES:
        print(f"share_{case}_pct = {found[case][2]:.4f}")
    print(f"share_sum_pct = {sum(found[case][2] for case in LEAVES):.4f}")
    print(f"slope_pct_per_k = {change:.5f}")


if __name__ == "__main__":
    main()

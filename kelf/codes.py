"""Post step of the codes bench: the centre frequency at each code from its AC runs, and its figures."""

import os
import sys
from pathlib import Path

from kelf import measure

CODES = 32


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    centres, factors = [], []
    for code in range(CODES):
        frequency, (gain,) = measure.read_wrdata(folder / f"ac_{code}.txt", 1)
        centre, quality, _ = measure.peak(frequency, gain)
        centres.append(centre)
        factors.append(quality)
    for code, (centre, quality) in enumerate(zip(centres, factors)):
        print(f"code {code:2d}: f0 {centre / 1e6:.4f} MHz, Q {quality:.3f}")
    print(f"f0_code0_mhz = {centres[0] / 1e6:.5f}")
    print(f"f0_code31_mhz = {centres[-1] / 1e6:.5f}")
    print(f"step_max_pct = {measure.steps(centres):.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        sys.exit(f"error: {error}")

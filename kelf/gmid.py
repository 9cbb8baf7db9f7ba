"""gm/ID tables of the four MOSFETs that KELF uses, from kit sweeps in ngspice.

Each table is a VGS sweep at |VDS| = VDD/2 and VSB = 0 for several channel lengths, with W = 5 um.
Run as `python3 -m kelf.gmid --corner tt_27C_1v80`; the tables land in build/gmid/CORNER/DEVICE.csv.
"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from . import corners, ngspice

WIDTH = 5.0
DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.5, 1, 2, 4, 8]),
    "nfet_01v8_lvt": ("n", [0.15, 0.5, 1, 2, 4, 8]),
    "pfet_01v8": ("p", [0.15, 0.5, 1, 2, 4, 8]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1, 2, 4, 8]),
}
COLUMNS = ["l", "vgs", "id", "gm", "gds", "cgg"]


def junction(width):
    """Drain and source areas and perimeters of a one-finger device (0.29 um diffusion ends)."""
    area = width * 0.29
    return f"ad={area:.4g} as={area:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def deck(device, point):
    polarity, lengths = DEVICES[device]
    sign = 1 if polarity == "n" else -1
    bulk = "0" if polarity == "n" else "vb"
    lines = [f"* gm/ID sweep of {device}", corners.header(point)]
    lines.append(f"vb vb 0 {{vdd}}")
    lines.append(f"vg g {'0' if polarity == 'n' else 'vb'} 0")
    saves = []
    for index, length in enumerate(lengths):
        lines.append(f"vd{index} d{index} {'0' if polarity == 'n' else 'vb'} {{{sign}*vdd/2}}")
        lines.append(f"xm{index} d{index} g {bulk} {bulk} sky130_fd_pr__{device} w={WIDTH} l={length} {junction(WIDTH)}")
        inner = f"@m.xm{index}.msky130_fd_pr__{device}"
        saves.append(f"i(vd{index}) {inner}[gm] {inner}[gds] {inner}[cgg]")
    lines.append(".control")
    lines.append("save " + " ".join(saves))
    lines.append(f"dc vg 0 {sign * point.vdd} {sign * 0.005}")
    for index in range(len(lengths)):
        lines.append(f"wrdata sweep{index}.txt {saves[index]}")
    lines.append(".endc")
    return "\n".join(lines) + "\n.end\n"


def read_table(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 8:
        raise ValueError(f"{path}: expected 8 columns of wrdata output, found shape {data.shape}")
    return data


def sweep(device, point, folder):
    folder = Path(folder)
    ngspice.run(deck(device, point), folder, device)
    polarity, lengths = DEVICES[device]
    rows = []
    for index, length in enumerate(lengths):
        data = read_table(folder / f"sweep{index}.txt")
        vgs, current, gm, gds, cgg = abs(data[:, 0]), abs(data[:, 1]), data[:, 3], data[:, 5], data[:, 7]
        rows += [[length, *row] for row in zip(vgs, current, gm, gds, cgg)]
    return rows


def write(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(COLUMNS)
        out.writerows([f"{value:.6g}" for value in row] for row in rows)


def load(device, corner_name="tt_27C_1v80", root="build/gmid"):
    path = Path(root, corner_name, f"{device}.csv")
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run make gmid")
    with open(path) as handle:
        reader = csv.reader(handle)
        if next(reader) != COLUMNS:
            raise ValueError(f"{path}: unexpected header")
        return np.array([[float(value) for value in row] for row in reader])


def lookup(device, length, gm_id, corner_name="tt_27C_1v80", root="build/gmid"):
    """Current density (A/um), VGS, intrinsic gain and fT at a gm/ID for one tabulated length."""
    table = load(device, corner_name, root)
    rows = table[np.isclose(table[:, 0], length)]
    if not len(rows):
        raise ValueError(f"{device} has no table at L = {length} um")
    rows = rows[rows[:, 2] > 1e-12]
    ratio = rows[:, 3] / rows[:, 2]
    # keep the branch above the gm/ID peak, where gm/ID falls as VGS rises
    rows, ratio = rows[np.argmax(ratio):], ratio[np.argmax(ratio):]
    if not rows[0, 3] / rows[0, 2] >= gm_id >= ratio[-1]:
        raise ValueError(f"gm/ID {gm_id} is outside the table of {device} at L = {length} um")
    order = np.argsort(ratio)
    pick = lambda column: float(np.interp(gm_id, ratio[order], column[order]))
    return {
        "id_per_um": pick(rows[:, 2] / WIDTH),
        "vgs": pick(rows[:, 1]),
        "gm_gds": pick(rows[:, 3] / rows[:, 4]),
        "ft_hz": pick(rows[:, 3] / (2 * np.pi * rows[:, 5])),
    }


def summary(device, corner_name, root):
    lines = [f"{device} at {corner_name}: per um of W at gm/ID 8, 16, 24"]
    for length in DEVICES[device][1]:
        cells = []
        for ratio in (8, 16, 24):
            try:
                found = lookup(device, length, ratio, corner_name, root)
                cells.append(f"{ratio}: {found['id_per_um'] * 1e6:.3g} uA/um vgs {found['vgs']:.3f} gain {found['gm_gds']:.0f} ft {found['ft_hz'] / 1e6:.0f} MHz")
            except ValueError:
                cells.append(f"{ratio}: out of range")
        lines.append(f"  L={length:<5} " + " | ".join(cells))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables from kit sweeps")
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args(argv)
    try:
        point = corners.corner(args.corner)
    except corners.UnknownCorner as error:
        sys.exit(str(error))
    for device in DEVICES:
        rows = sweep(device, point, Path(args.out, args.corner, "runs", device))
        write(rows, Path(args.out, args.corner, f"{device}.csv"))
        print(summary(device, args.corner, args.out))


if __name__ == "__main__":
    main()

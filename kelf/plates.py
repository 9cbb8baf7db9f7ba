"""Capacitance of the C array on out, by a nodal solve of an extracted netlist of kelf_core."""

import argparse
import sys
from pathlib import Path

import numpy as np

from .model import ModelError, mim_size, spice_number
from .model import plates as model_plates

# the kit's MIM at typical, per um² and per um of edge
MIM_AREA = 2.0e-15
MIM_EDGE = 0.19e-15


def capacitors(path):
    """Every capacitance of the netlist as (node, node, farads, drawn), MIMs by the kit's law."""
    parts = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Cc" and len(words) >= 4:
            parts.append((words[1], words[2], spice_number(words[3]), False))
        elif words[0][0] in "Xx" and any("cap_mim" in word for word in words):
            width, length = mim_size(words)
            parts.append((words[1], words[2], MIM_AREA * width * length + MIM_EDGE * 2 * (width + length), True))
    return parts


def array_capacitance(parts, bits, code, ideal=False):
    """C on out with the plates of the set bits floating and every other node at AC ground.

    bits maps each plate net to its bit. With ideal, every wiring capacitance that touches a plate
    is left out.
    """
    floating = sorted(net for net, bit in bits.items() if code >> bit & 1)
    index = {node: position for position, node in enumerate(floating)}
    matrix = np.zeros((len(floating), len(floating)))
    drive = np.zeros(len(floating))
    kept = []
    for a, b, value, drawn in parts:
        if a == b or (ideal and not drawn and (a in bits or b in bits)):
            continue
        kept.append((a, b, value))
        for near, far in ((a, b), (b, a)):
            if near in index:
                matrix[index[near], index[near]] += value
                if far in index:
                    matrix[index[near], index[far]] -= value
                elif far == "out":
                    drive[index[near]] += value
    voltage = dict(zip(floating, np.linalg.solve(matrix, drive))) if floating else {}
    total = 0.0
    for a, b, value in kept:
        for near, far in ((a, b), (b, a)):
            if near == "out" and far != "out":
                total += value * (1.0 - voltage.get(far, 0.0))
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="C on out against code from an extracted kelf_core")
    parser.add_argument("netlist", nargs="?", default="build/extracted/kelf_core.spice")
    args = parser.parse_args(argv)
    try:
        parts = capacitors(args.netlist)
        bits = model_plates(args.netlist)
    except (OSError, KeyError, ValueError, ModelError) as error:
        sys.exit(f"{args.netlist}: {error}")
    if sorted(set(bits.values())) != list(range(5)):
        sys.exit(f"{args.netlist} lacks plates of some bits of the C array")
    print(f"plates = {len(bits)}")
    for name, ideal in (("extracted", False), ("ideal", True)):
        values = np.array([array_capacitance(parts, bits, code, ideal) for code in range(32)])
        steps = values[:-1] - values[1:]
        print(f"{name}_c0_pf = {values[0] * 1e12:.4f}")
        print(f"{name}_c31_pf = {values[31] * 1e12:.4f}")
        print(f"{name}_ratio = {values[0] / values[31]:.4f}")
        print(f"{name}_step_ratio = {steps.max() / steps.min():.4f}")


if __name__ == "__main__":
    main()

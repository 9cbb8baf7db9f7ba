"""Block benches: a plain deck run at one corner with the kit's models in front of it."""

import argparse
import re
import sys
from pathlib import Path

from . import corners, ngspice

INCLUDE = re.compile(r"^(\.include|\.inc)\s+(\S+)", re.M | re.I)
SPICE = Path(__file__).resolve().parent.parent / "spice"
LEAVES = ["kelf_bias.spice", "kelf_ref.spice", "kelf_core.spice"]


def leaves(core=None):
    """The leaf cells' netlists: the schematics, or, given another netlist of kelf_core (such as its
    extraction), that netlist and the bias's and the reference's of the same name beside it."""
    paths = [SPICE / leaf for leaf in LEAVES]
    if core:
        core = Path(core).resolve()
        paths = [core if leaf == "kelf_core.spice" else core.parent / leaf for leaf in LEAVES]
    for path in paths:
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing")
    return paths


def prepare(path, point, seed=None, params=(), core=None):
    """The deck with the corner's header after its title and its includes made absolute.

    Each NAME=VALUE of params is written after the deck's own .param lines, so it takes their place.
    """
    path = Path(path).resolve()
    text = path.read_text()
    title, _, body = text.partition("\n")

    def absolute(match):
        name = match[2].strip("\"'")
        return f"{match[1]} {(path.parent / name).resolve()}" if not Path(name).is_absolute() else match[0]

    body = INCLUDE.sub(absolute, body)

    # signoff supplies the leaf cells under the top level; a run outside it includes them here
    if str(SPICE / "kelf.spice") in body:
        body = "".join(f".include {leaf}\n" for leaf in leaves(core)) + body
    if params:
        lines = body.rstrip().split("\n")
        if lines[-1].strip().lower() != ".end":
            raise ValueError(f"{path} does not end with .end")
        body = "\n".join(lines[:-1] + [f".param {param}" for param in params] + [".end"]) + "\n"
    return f"{title}\n{corners.header(point, seed)}{body}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a block bench at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--temp", type=float, help="temperature in place of the corner's own")
    parser.add_argument("--vdd", type=float, help="supply in place of the corner's own")
    parser.add_argument("--seed", type=int, help="mismatch sample (kit's _mm section)")
    parser.add_argument("--out", help="run folder (default build/blocks/DECK/CORNER)")
    parser.add_argument("--core", help="netlist of kelf_core to use in place of the schematic, such as its extraction, with kelf_bias.spice and kelf_ref.spice beside it")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE", help="override a .param of the deck")
    args = parser.parse_args(argv)
    try:
        point = corners.at_conditions(args.corner, args.temp, args.vdd)
    except corners.UnknownCorner as error:
        sys.exit(str(error))
    name = Path(args.deck).stem
    folder = args.out or f"build/blocks/{name}/{point.name}" + (f"_s{args.seed}" if args.seed else "")
    try:
        log = ngspice.run(prepare(args.deck, point, args.seed, args.param, args.core), folder, name)
    except (ngspice.SimulationError, ValueError, FileNotFoundError) as error:
        sys.exit(str(error))
    for key, value in ngspice.values(log).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()

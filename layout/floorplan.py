"""The macro's floor plan: block outlines, route corridors, the supply ring and the pins, with its area.

`python3 layout/floorplan.py [PNG]` prints the plan and its area, checks every drawn block in build/layout
against its outline when its GDS is there, and draws the plan into PNG if given.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUDGET_MM2 = 0.11

# ring, from the macro's edge inwards: space, vdd, space, vss, space to the blocks
EDGE_SPACE = 1.5
RING_WIDTH = 3.0
RING_SPACE = 1.5
INNER_SPACE = 2.0
BAND = EDGE_SPACE + RING_WIDTH + RING_SPACE + RING_WIDTH + INNER_SPACE
CORRIDOR = 10.0


@dataclass
class Outline:
    name: str
    width: float
    height: float
    x: float = 0.0
    y: float = 0.0


# kelf_core as drawn when the plan was made; kelf_bias and kelf_ref as budgeted before they were drawn
CORE = Outline("kelf_core", 255.61, 202.01)
BIAS = Outline("kelf_bias", 150.0, 115.0)
REF = Outline("kelf_ref", 150.0, 80.0)


def plan():
    """Places the blocks: bias below ref in a left column, the core right of a vertical corridor."""
    BIAS.x, BIAS.y = BAND, BAND
    REF.x, REF.y = BAND, BAND + BIAS.height + CORRIDOR
    CORE.x, CORE.y = BAND + max(BIAS.width, REF.width) + CORRIDOR, BAND
    width = CORE.x + CORE.width + BAND
    height = max(REF.y + REF.height, CORE.y + CORE.height) + BAND
    return width, height


# pins by side, each reached from its block across the corridors
PINS = {
    "left": ["vdd", "vss", "in", "ena"],
    "bottom": ["trim4", "trim3", "trim2", "trim1", "trim0"],
    "top": ["out"],
}

# routes in the corridors between the blocks
ROUTES = [
    ("nbias", "kelf_bias top edge, up the corridor to kelf_ref and across to kelf_core's left edge, shielded by vss"),
    ("vref", "kelf_ref bottom edge to kelf_core's left edge, shielded by vss"),
    ("ena", "left pin along the corridor to all three blocks"),
    ("in", "left pin along the corridor to kelf_core's left edge"),
    ("vdd, vss", "ring to each block's left edge, and to kelf_core's channel"),
]


def drawn_size(name):
    """The drawn block's width and height from its GDS, or None if it is not drawn yet."""
    path = ROOT / "build" / "layout" / f"{name}.gds"
    if not path.exists():
        return None
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    box = layout.cell(name).dbbox()
    return box.width(), box.height()


def draw(path, width, height):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    figure, axes = plt.subplots(figsize=(6.4, 6.4 * height / width + 1.0), dpi=100)
    axes.add_patch(Rectangle((0, 0), width, height, fill=False, linewidth=1.2))
    for offset, colour, label in ((EDGE_SPACE, "tab:red", "vdd"),
                                  (EDGE_SPACE + RING_WIDTH + RING_SPACE, "tab:blue", "vss")):
        axes.add_patch(Rectangle((offset, offset), width - 2 * offset, height - 2 * offset, fill=False,
                                 edgecolor=colour, linewidth=2.5, label=f"{label} ring"))
    for block in (CORE, BIAS, REF):
        axes.add_patch(Rectangle((block.x, block.y), block.width, block.height, facecolor="0.9", edgecolor="k"))
        axes.text(block.x + block.width / 2, block.y + block.height / 2, block.name, ha="center", va="center")
    corridor = dict(facecolor="tab:green", alpha=0.25, edgecolor="none")
    axes.add_patch(Rectangle((BIAS.x, BIAS.y + BIAS.height), BIAS.width + CORRIDOR, CORRIDOR, **corridor,
                             label="routes: nbias, vref, ena, in"))
    axes.add_patch(Rectangle((CORE.x - CORRIDOR, BAND), CORRIDOR, CORE.height, **corridor))
    marks = {"left": lambda index, count: (0, REF.y - CORRIDOR / 2 - 12 * (index - (count - 1) / 2)),
             "bottom": lambda index, count: (CORE.x + 20 + 12 * index, 0),
             "top": lambda index, count: (CORE.x + 140, height)}
    for side, names in PINS.items():
        for index, name in enumerate(names):
            x, y = marks[side](index, len(names))
            axes.plot(x, y, "ks", markersize=4)
            shift = {"left": (-4, 0), "bottom": (0, -8), "top": (0, 4)}[side]
            axes.text(x + shift[0], y + shift[1], name, fontsize=7, ha="right" if side == "left" else "center",
                      va="center", rotation=90 if side == "bottom" else 0)
    axes.set_xlim(-40, width + 10)
    axes.set_ylim(-30, height + 15)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.18), ncol=3, fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(path)


def main(argv):
    width, height = plan()
    area = width * height / 1e6
    print(f"{'block':10s} {'x':>7s} {'y':>7s} {'width':>7s} {'height':>7s}  drawn")
    failed = False
    for block in (BIAS, REF, CORE):
        size = drawn_size(block.name)
        if size is None:
            state = "not drawn"
        else:
            fits = size[0] <= block.width + 1e-6 and size[1] <= block.height + 1e-6
            failed |= not fits
            state = f"{size[0]:.2f} x {size[1]:.2f} um, {'fits' if fits else 'does not fit'}"
        print(f"{block.name:10s} {block.x:7.2f} {block.y:7.2f} {block.width:7.2f} {block.height:7.2f}  {state}")
    print(f"macro {width:.2f} x {height:.2f} um, {area:.4f} mm2 against {BUDGET_MM2} mm2")
    if len(argv) > 1:
        draw(argv[1], width, height)
    if area > BUDGET_MM2 or failed:
        sys.exit("error: the floor plan does not hold its budget or a drawn block does not fit its outline")


if __name__ == "__main__":
    main(sys.argv)

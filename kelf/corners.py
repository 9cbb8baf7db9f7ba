"""Corners of KELF and the kit model cards that load them."""

import dataclasses
import os
import re
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "typ"
    cap: str = "typ"


# signoff corners, then the crossings that are run outside CI
CORNERS = {
    corner.name: corner
    for corner in (
        Corner("tt_27C_1v80", "tt", 27, 1.8),
        Corner("ss_0C_1v62", "ss", 0, 1.62, "high", "high"),
        Corner("ff_85C_1v98", "ff", 85, 1.98, "low", "low"),
        Corner("ss_85C_1v62", "ss", 85, 1.62, "high", "high"),
        Corner("ff_0C_1v98", "ff", 0, 1.98, "low", "low"),
        Corner("ff_85C_1v62", "ff", 85, 1.62, "low", "low"),
        Corner("ss_0C_1v62_passives_low", "ss", 0, 1.62, "low", "low"),
        Corner("ff_85C_1v98_passives_high", "ff", 85, 1.98, "high", "high"),
    )
}

PASSIVE_FILES = {"typ": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}


class UnknownCorner(ValueError):
    pass


def corner(name):
    if name not in CORNERS:
        raise UnknownCorner(f"unknown corner {name!r}; the corners are: {', '.join(CORNERS)}")
    return CORNERS[name]


def at_conditions(name, temp=None, vdd=None):
    """The named corner with its temperature or supply moved, and a name that says so."""
    point = corner(name)
    changes = {}
    if temp is not None:
        changes["temp"] = temp
    if vdd is not None:
        changes["vdd"] = vdd
    if changes:
        label = f"{point.process}_{changes.get('temp', point.temp):g}C_{changes.get('vdd', point.vdd):g}V"
        point = dataclasses.replace(point, name=f"{name}_at_{label}", **changes)
    return point


def library():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.exists():
        raise FileNotFoundError(f"no SKY130 model library at {path}; set PDK_ROOT")
    return path


def _section(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise ValueError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = line.split()
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1].strip("\"'"), words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1].strip(chr(34) + chr(39))}"
        elif line.startswith("."):
            yield line


def model_cards(point, mismatch=False):
    """The kit's section for the process, with the passive files of the corner swapped in."""
    lines = "\n".join(_section(library(), point.process + ("_mm" if mismatch else "")))
    res_param, res_file = PASSIVE_FILES[point.res]
    cap_param, cap_file = PASSIVE_FILES[point.cap]
    lines = lines.replace("parameters_res_nom", f"parameters_res_{res_param}")
    lines = lines.replace("parameters_cap_nom", f"parameters_cap_{cap_param}")
    lines = lines.replace("res_typical__cap_typical", f"res_{res_file}__cap_{cap_file}")
    return lines


def header(point, seed=None):
    lines = [model_cards(point, seed is not None)]
    lines.append(f".option seed={seed or 1}")
    lines.append(f".temp {point.temp}")
    lines.append(f".param vdd={point.vdd}")
    return "\n".join(lines) + "\n"

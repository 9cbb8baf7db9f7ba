"""The stock flow on kelf_trim, and its routing violations and worst slacks at the slow and fast corners."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
PLACE = Path("sky130hd") / "kelf_trim" / "base"
CORNERS = ("slow", "fast")

# the corner report prints slack to 1 ps
ROUNDING = 0.0006


class ReportError(Exception):
    """A report that is missing, garbled or at odds with another."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


DRC_ENTRY = re.compile(r"violation type: \S.*")
DRC_DETAIL = re.compile(r"\s+(srcs:.*|bbox = .*)")


def route_drc(path):
    """Violations in the detailed router's DRC report, which is empty when there are none."""
    count = 0
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        if DRC_ENTRY.fullmatch(line.strip()):
            count += 1
        elif not (count and DRC_DETAIL.fullmatch(line)):
            raise ReportError(f"{path}: unparsed line {line!r}")
    return count


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is garbled: {error}") from None


def route_metrics(path):
    """DRC errors and antenna nets after detailed routing, from the flow's metrics of that step."""
    metrics = read_json(path)
    counts = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{path} has no count {key}")
        counts.append(value)
    return tuple(counts)


def violations(reports, logs):
    """Routing DRC plus antenna violations. The DRC report must agree with the metrics, and the
    antenna report must be empty when no net violates."""
    drc, antenna = route_metrics(Path(logs) / "5_2_route.json")
    listed = route_drc(Path(reports) / "5_route_drc.rpt")
    if listed != drc:
        raise ReportError(f"the DRC report lists {listed} violations and the metrics count {drc}")
    if antenna == 0 and read_text(Path(reports) / "drt_antennas.log").strip():
        raise ReportError("the antenna report is not empty but the metrics count no violating net")
    return drc + antenna


CORNER_LINE = re.compile(r"corner (\w+) (max|min) (-?\d+\.\d+)")


def corner_slacks(path):
    """Worst setup and hold slack of each corner: {corner: {"max": ns, "min": ns}}."""
    slacks = {}
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        match = CORNER_LINE.fullmatch(line.strip())
        if not match:
            raise ReportError(f"{path}: unparsed line {line!r}")
        corner, check, value = match[1], match[2], float(match[3])
        if check in slacks.setdefault(corner, {}):
            raise ReportError(f"{path}: {corner} {check} is given twice")
        slacks[corner][check] = value
    for corner in CORNERS:
        for check in ("max", "min"):
            if check not in slacks.get(corner, {}):
                raise ReportError(f"{path} has no {check} slack for the {corner} corner")
    return slacks


def stock_slacks(path):
    """Worst setup and hold slack over every corner from the flow's metrics of its final report."""
    metrics = read_json(path)
    found = {}
    for check, key in (("max", "finish__timing__setup__ws"), ("min", "finish__timing__hold__ws")):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ReportError(f"{path} has no {key}")
        found[check] = float(value)
    return found


def slacks(reports, logs):
    """Worst setup and hold slack over the slow and fast corners, checked against the flow's own worst."""
    per_corner = corner_slacks(Path(reports) / "6_corner_slack.rpt")
    stock = stock_slacks(Path(logs) / "6_report.json")
    worst = {}
    for check in ("max", "min"):
        worst[check] = min(per_corner[corner][check] for corner in CORNERS)
        if abs(worst[check] - stock[check]) > ROUNDING:
            raise ReportError(f"the corners' worst {check} slack {worst[check]:.3f} ns differs from the "
                              f"flow's {stock[check]:.4f} ns")
    return per_corner, worst["max"], worst["min"]


def run(folder):
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise ReportError(f"{tool} is not installed")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise ReportError(f"{name} is not set")

    # the flow's make would keep results from an earlier run in this folder
    for name in ("results", "logs", "reports", "objects"):
        shutil.rmtree(folder / name, ignore_errors=True)

    began = time.monotonic()
    with open(folder / "flow.log", "w") as log:
        done = subprocess.run(["bash", str(SCRIPT), str(folder)], stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - began
    if done.returncode != 0:
        raise ReportError(f"the flow stopped with code {done.returncode}, see {folder / 'flow.log'}")
    return seconds


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        seconds = run(folder)
        reports = folder / "reports" / PLACE
        count = violations(reports, folder / "logs" / PLACE)
        per_corner, setup, hold = slacks(reports, folder / "logs" / PLACE)
    except ReportError as error:
        sys.exit(f"error: {error}")
    print(f"flow: {seconds / 60:.1f} min in {folder}")
    for corner in CORNERS:
        print(f"{corner}: setup slack {per_corner[corner]['max']:.3f} ns, hold slack {per_corner[corner]['min']:.3f} ns")
    print(f"violations = {count}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")


if __name__ == "__main__":
    main()

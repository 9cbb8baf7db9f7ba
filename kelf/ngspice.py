"""Batch ngspice runs in a folder of their own."""

import re
import subprocess
from pathlib import Path

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                   r"no such vector|Unable to open|could not find a valid modelname", re.M)


class SimulationError(RuntimeError):
    pass


def run(deck, folder, name="run", timeout=1800):
    """Run a deck in batch mode and return its log. Any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck.rstrip() + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = ERROR.search(log)
    if done.returncode != 0 or found:
        where = found[0] if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {path}: {where}")
    return log


def values(log):
    """The last value printed for each 'name = number' line of a log."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\b", log):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            pass
    return found

"""Batch ngspice runs in a folder of their own."""

import re
import subprocess
from pathlib import Path

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                   r"no such vector|Unable to open|could not find a valid modelname", re.M)


class SimulationError(RuntimeError):
    pass


def write_deck(deck, folder, name):
    """The deck and a one-thread .spiceinit in a run folder of its own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck.rstrip() + "\n.end\n")
    return path


def run(deck, folder, name="run", timeout=1800):
    """Run a deck in batch mode and return its log. Any ngspice error raises."""
    path = write_deck(deck, folder, name)
    folder = path.parent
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


class Session:
    """One interactive ngspice process, so that a search loads the kit's models once."""

    MARK = "kelf-session-mark"

    def __init__(self, deck, folder, name="session"):
        path = write_deck(deck, folder, name)
        self.folder = path.parent
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.send(f"source {path.name}")

    def send(self, *commands):
        """Run commands and return what ngspice printed. Any error stops the session."""
        for command in commands:
            self.log.write(f"> {command}\n")
            self.process.stdin.write(command + "\n")
        self.process.stdin.write(f"echo {self.MARK}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.close()
                raise SimulationError(f"ngspice stopped in {self.folder}: {''.join(lines[-5:])}")
            if line.strip() == self.MARK:
                break
            lines.append(line)
        text = "".join(lines)
        self.log.write(text)
        self.log.flush()
        found = ERROR.search(text)
        if found:
            self.close()
            raise SimulationError(f"ngspice failed in {self.folder}: {found[0]} after {commands[-1]!r}")
        return text

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

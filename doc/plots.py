"""Datasheet plots from the codes bench and the trim with the logic in the loop, on the extracted core.

`python3 doc/plots.py` reads the runs under build/ and makes any that are missing first.
"""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kelf import cosim, measure  # noqa: E402
from kelf.trim import TARGET_PHASE, TONE  # noqa: E402

CORE = ROOT / "build/extracted/kelf_core.spice"
CORNERS = ["tt_27C_1v80", "ss_0C_1v62", "ff_85C_1v98"]
GAIN_CODES = [0, 16, 31]
CODES = 32
LIMIT_KB = 60


def codes_folder(corner):
    return ROOT / "build/plots/codes" / corner


def trace_path():
    return ROOT / "build/cosim/tt_27C_1v80/trace.txt"


def made_with(deck, core):
    """Whether a run's deck exists, included this netlist of kelf_core and is newer than it and every schematic."""
    if not deck.exists() or str(Path(core).resolve()) not in deck.read_text():
        return False
    sources = [Path(core), *(ROOT / "spice").glob("*.spice"), ROOT / "kelf" / "trim.py"]
    return deck.stat().st_mtime >= max(source.stat().st_mtime for source in sources)


def ensure(core):
    """Runs the codes bench at each corner and the trim with the logic at tt, unless their runs on this core exist."""
    for corner in CORNERS:
        folder = codes_folder(corner)
        complete = all((folder / f"ac_{code}.txt").exists() for code in range(CODES))
        if not (complete and made_with(folder / "codes.sp", core)):
            subprocess.run([sys.executable, "-m", "kelf.bench", "benches/codes.sp", "--corner", corner,
                            "--out", str(folder), "--core", str(core)], cwd=ROOT, check=True)
    if not (trace_path().exists() and made_with(trace_path().parent / "trim_logic.sp", core)):
        subprocess.run([sys.executable, "-m", "kelf.cosim", "--corner", "tt_27C_1v80", "--core", str(core)],
                       cwd=ROOT, check=True)


def response(corner, code):
    frequency, (gain,) = measure.read_wrdata(codes_folder(corner) / f"ac_{code}.txt", 1)
    return frequency, gain


def centres(corner):
    return [measure.peak(*response(corner, code))[0] for code in range(CODES)]


def save(figure, name):
    path = ROOT / "doc" / name
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    size = path.stat().st_size / 1024
    print(f"{path.relative_to(ROOT)}: {size:.0f} kB")
    if size > LIMIT_KB:
        raise SystemExit(f"error: {path.name} is {size:.0f} kB, above {LIMIT_KB} kB")


def plot_gain(pyplot):
    figure, axes = pyplot.subplots(figsize=(4.8, 3.2))
    for code in GAIN_CODES:
        frequency, gain = response("tt_27C_1v80", code)
        axes.semilogx(frequency / 1e6, 20 * np.log10(gain), label=f"code {code}")
    axes.axvline(TONE / 1e6, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(-25, 3)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, "datasheet_gain.png")
    pyplot.close(figure)


def plot_centres(pyplot):
    figure, axes = pyplot.subplots(figsize=(4.8, 3.2))
    for corner, marker in zip(CORNERS, "os^"):
        axes.plot(range(CODES), np.array(centres(corner)) / 1e6, marker=marker, markersize=3, linewidth=0.8,
                  label=corner)
    axes.axhspan(TONE * 0.985 / 1e6, TONE * 1.015 / 1e6, color="grey", alpha=0.25, linewidth=0)
    axes.set_xlabel("trim code")
    axes.set_ylabel("f0 (MHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, "datasheet_f0_codes.png")
    pyplot.close(figure)


def plot_trace(pyplot):
    readings, kept, _ = cosim.read_trace(trace_path())
    steps = range(1, len(readings) + 1)
    figure, phase_axes = pyplot.subplots(figsize=(4.8, 3.2))
    phase_axes.plot(steps, [item.degrees for item in readings], marker="o", markersize=4, color="tab:blue")
    phase_axes.axhline(TARGET_PHASE, color="tab:blue", linewidth=0.8, linestyle=":")
    phase_axes.set_xlabel("search step")
    phase_axes.set_ylabel("phase (deg)", color="tab:blue")
    phase_axes.set_xticks(list(steps))
    code_axes = phase_axes.twinx()
    code_axes.step(steps, [item.code for item in readings], where="mid", color="tab:orange")
    code_axes.plot(steps, [item.code for item in readings], "s", markersize=3, color="tab:orange")
    code_axes.set_ylabel(f"code (kept {kept})", color="tab:orange")
    code_axes.set_ylim(0, 31)
    phase_axes.grid(True, linewidth=0.3)
    save(figure, "datasheet_trim_trace.png")
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots of KELF")
    parser.add_argument("--core", default=str(CORE), help="netlist of kelf_core for any run that is missing")
    args = parser.parse_args(argv)
    try:
        import matplotlib
    except ImportError:
        sys.exit("error: matplotlib is not installed (requirements.txt)")
    matplotlib.use("Agg")
    from matplotlib import pyplot

    try:
        ensure(args.core)
        plot_gain(pyplot)
        plot_centres(pyplot)
        plot_trace(pyplot)
    except subprocess.CalledProcessError as error:
        sys.exit(f"error: {error}")
    except (measure.MeasurementError, cosim.LogicError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()

# Datasheet plots from signoff run folders

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .waves import read_wrdata

CORNERS = ("tt", "slow", "fast")


def find(root, bench, corner, name):
    """The newest file of a bench at a corner below root."""
    found = sorted(Path(root).glob(f"**/{bench}/{corner}/{name}"), key=lambda path: path.stat().st_mtime)
    if not found:
        raise FileNotFoundError(f"no {name} of bench {bench} at {corner} below {root}")
    return found[-1]


def finish(figure, axes, xlabel, ylabel, title, path):
    """Label, grid and save one plot."""
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def lna_gain(root, out):
    """LNA gain over the band at each corner."""
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        data = read_wrdata(find(root, "lna_ac", corner, "lna_gain.txt"), ["frequency", "gain"])
        axes.plot(data["frequency"] / 1e6, data["gain"], label=corner)
    axes.axhline(14, color="grey", linestyle="--", linewidth=1, label="limit")
    finish(figure, axes, "frequency (MHz)", "differential gain (dB)", "LNA loaded by the extracted mixint and latch", out / "lna_gain.png")


def tap_sweep(root, out):
    """Integrator output at the decision against tap, transistors and model, one pulse a tap."""
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        data = np.loadtxt(find(root, "model", corner, "compare.csv"), delimiter=",", skiprows=1, ndmin=2)
        pulses = data[:, 1] == 1
        order = np.argsort(data[pulses, 0])
        taps = data[pulses, 0][order]
        axes.plot(taps, data[pulses, 2][order], color=colour, marker="o", markersize=3, label=f"{corner} extracted core")
        axes.plot(taps, data[pulses, 3][order], color=colour, linestyle="--", label=f"{corner} model")
    axes.axhline(20, color="grey", linestyle=":", linewidth=1, label="threshold")
    finish(figure, axes, "tap", "outp - outn at decision (mV)", "Tap sweep about the aligned tap", out / "tap_sweep.png")


def offset_samples(root):
    """Offsets of every mismatch sample of the offset bench at tt, from each run's log."""
    logs = sorted(Path(root).glob("**/offset/tt_sample_*/run.log"))
    if not logs:
        raise FileNotFoundError(f"no offset samples below {root}")
    values = []
    for log in logs:
        found = re.findall(r"^offset_mv\s*=\s*(\S+)\s*$", log.read_text(errors="replace"), re.M)
        if len(found) != 1:
            raise ValueError(f"{log}: {len(found)} offset_mv lines, not one")
        values.append(float(found[0]))
    return np.array(values)


def offset_histogram(root, out):
    """Offset referred to the integrator output over the mismatch samples at tt."""
    values = offset_samples(root)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.hist(values, bins=np.arange(-16, 16.1, 2), color="C0", label=f"{len(values)} samples, sigma {values.std(ddof=1):.2f} mV")
    axes.axvline(values.mean(), color="grey", linestyle="--", linewidth=1, label=f"mean {values.mean():.2f} mV")
    finish(figure, axes, "offset at the integrator output (mV)", "samples", "Integrator and latch offset, extracted core, tt",
           out / "offset_histogram.png")


def main():
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("root", help="folder that holds signoff's run folders")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    options = parser.parse_args()
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)

    # Draw each plot from the newest runs
    for draw in (lna_gain, tap_sweep, offset_histogram):
        print(f"drawing {draw.__name__}", flush=True)
        draw(options.root, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Plot spike.txt files of the spike testbench against the spike the core was sized for, rest + I0 / (1 + t/t0)."""

import argparse
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_spike(path):
    with open(path) as file:
        lines = [line.split() for line in file if line.strip()]
    header, trailer = lines[0], lines[-1]
    if header != ["time", "itail"]:
        sys.exit(f"{path}: header is not `time itail`")
    if len(trailer) != 2 or trailer[0] != "samples":
        sys.exit(f"{path}: no `samples N` line at the end")
    data = np.array([[float(field) for field in line] for line in lines[1:-1]])
    if len(data) != int(trailer[1]):
        sys.exit(f"{path}: the trailer states {trailer[1]} samples but the file holds {len(data)}")
    return data[:, 0], data[:, 1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png", help="the image to write")
    parser.add_argument("caption", help="the runs that wrote the spikes, printed small at the foot of the image")
    parser.add_argument("spikes", nargs="+", help="LABEL=PATH of each spike.txt")
    parser.add_argument("--i0", type=float, default=20e-3, help="nominal I0 in amperes")
    parser.add_argument("--t0", type=float, default=95e-12, help="nominal t0 in seconds at 27 C")
    arguments = parser.parse_args()

    figure, axes = plt.subplots(1, 1, figsize=(7.0, 4.6), dpi=100)
    for item in arguments.spikes:
        label, _, path = item.partition("=")
        time, values = read_spike(path)
        rest = values[:100].mean()
        peak = int(np.argmax(values))
        picoseconds = (time - time[peak]) * 1e12
        axes.plot(picoseconds, values * 1e3, linewidth=1.0, label=label)

    # nominal spike from its peak, at the last file's rest current
    after_peak = np.linspace(0.0, 2300.0, 600)
    axes.plot(after_peak, (rest + arguments.i0 / (1.0 + after_peak * 1e-12 / arguments.t0)) * 1e3, color="black",
              linewidth=1.2, linestyle="dashed",
              label=f"nominal, {arguments.i0 * 1e3:.0f} mA / (1 + t / {arguments.t0 * 1e12:.0f} ps)")
    axes.set_xlim(-300, 2600)
    axes.set_xlabel("time from the peak (ps)")
    axes.set_ylabel("tail current (mA)")
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(arguments.caption, 120)), fontsize=6, va="bottom")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(arguments.png)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Plot one pulse.txt of the core's pulse testbench: the pulse with its envelope, and its energy spectrum."""

import argparse
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_pulse(path):
    with open(path) as file:
        lines = [line.split() for line in file if line.strip()]
    header, trailer = lines[0], lines[-1]
    if len(header) != 2 or header[0] != "time":
        sys.exit(f"{path}: header is not `time NAME`")
    if len(trailer) != 2 or trailer[0] != "samples":
        sys.exit(f"{path}: no `samples N` line at the end")
    data = np.array([[float(field) for field in line] for line in lines[1:-1]])
    if len(data) != int(trailer[1]):
        sys.exit(f"{path}: the trailer states {trailer[1]} samples but the file holds {len(data)}")
    return header[1], data[:, 0], data[:, 1]


def power_of_two(least):
    return 1 << int(np.ceil(np.log2(least)))


def envelope(values):
    # padded to twice the window so the wrap of the inverse transform stays in the padding
    points = power_of_two(2 * len(values))
    spectrum = np.fft.fft(values, points)
    spectrum[1:points // 2] *= 2.0
    spectrum[points // 2 + 1:] = 0.0
    return np.abs(np.fft.ifft(spectrum)[:len(values)])


def crossing(values, index, toward, threshold):
    """Fractional index where the run from index toward one side falls below threshold."""
    while 0 <= index + toward < len(values) and values[index + toward] >= threshold:
        index += toward
    outside = index + toward
    if not 0 <= outside < len(values):
        sys.exit("a run above its threshold reaches the end of the data")
    return index + toward * (values[index] - threshold) / (values[index] - values[outside])


def band(values, step):
    """Energy spectrum and its contiguous -10 dB band around the peak, as wellsizer measures it."""
    points = power_of_two(max(16384, 4 * len(values)))
    power = np.abs(np.fft.rfft(values, points)) ** 2
    frequency = np.fft.rfftfreq(points, step)
    peak = int(np.argmax(power))
    threshold = 0.1 * power[peak]
    resolution = frequency[1]
    low = crossing(power, peak, -1, threshold) * resolution
    high = crossing(power, peak, 1, threshold) * resolution
    return frequency, power / power[peak], low, high


def half_width(values, step):
    peak = int(np.argmax(values))
    threshold = 0.5 * values[peak]
    return (crossing(values, peak, 1, threshold) - crossing(values, peak, -1, threshold)) * step


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pulse", help="pulse.txt written by the pulse testbench")
    parser.add_argument("png", help="the image to write")
    parser.add_argument("caption", help="the run that wrote the pulse, printed small at the foot of the image")
    arguments = parser.parse_args()

    name, time, values = read_pulse(arguments.pulse)
    step = (time[-1] - time[0]) / (len(time) - 1)
    outline = envelope(values)
    frequency, power, low, high = band(values, step)
    centre = (low + high) / 2.0
    fwhm = half_width(outline, step)
    swing = values.max() - values.min()
    print(f"fc_ghz = {centre / 1e9:.4g}\nbw10_mhz = {(high - low) / 1e6:.4g}\n"
          f"fwhm_ns = {fwhm / 1e-9:.4g}\nvpp_mv = {swing / 1e-3:.4g}")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7.0, 6.2), dpi=100)

    # pulse and envelope
    nanoseconds = time * 1e9
    upper.plot(nanoseconds, values * 1e3, color="tab:blue", linewidth=0.8, label=f"{name} (differential output)")
    upper.plot(nanoseconds, outline * 1e3, color="tab:red", linewidth=1.2, label="envelope")
    upper.plot(nanoseconds, -outline * 1e3, color="tab:red", linewidth=1.2)
    peak = int(np.argmax(outline))
    half = 0.5 * outline[peak]
    edges = [nanoseconds[0] + crossing(outline, peak, toward, half) * step * 1e9 for toward in (-1, 1)]
    upper.hlines(half * 1e3, *edges, color="black", linewidth=1.0, linestyles="dashed",
                 label=f"FWHM {fwhm * 1e9:.3f} ns")
    # the pulse itself, not the small ring where the spike is cut at the falling clock edge
    first, last = peak, peak
    while first > 0 and outline[first - 1] >= 0.01 * outline[peak]:
        first -= 1
    while last < len(outline) - 1 and outline[last + 1] >= 0.01 * outline[peak]:
        last += 1
    margin = int(0.15e-9 / step)
    upper.set_xlim(nanoseconds[max(0, first - margin)], nanoseconds[min(len(time) - 1, last + margin)])
    upper.set_xlabel("time (ns)")
    upper.set_ylabel("voltage (mV)")
    upper.set_title(f"vpp {swing * 1e3:.1f} mV, FWHM {fwhm * 1e9:.3f} ns", fontsize=10)
    upper.legend(loc="upper right", fontsize=8)
    upper.grid(alpha=0.3)

    # energy spectrum
    gigahertz = frequency / 1e9
    decibels = 10.0 * np.log10(np.maximum(power, 1e-12))
    lower.plot(gigahertz, decibels, color="tab:blue", linewidth=1.0)
    lower.axvspan(low / 1e9, high / 1e9, color="tab:green", alpha=0.15,
                  label=f"-10 dB band, {(high - low) / 1e6:.0f} MHz wide")
    lower.axhline(-10.0, color="tab:green", linewidth=0.8, linestyle="dashed")
    lower.axvline(centre / 1e9, color="black", linewidth=1.0, label=f"centre {centre / 1e9:.3f} GHz")
    lower.set_xlim(0.0, 15.0)
    lower.set_ylim(-40.0, 3.0)
    lower.set_xlabel("frequency (GHz)")
    lower.set_ylabel("energy spectrum (dB)")
    lower.legend(loc="upper right", fontsize=8)
    lower.grid(alpha=0.3)

    figure.text(0.01, 0.008, textwrap.fill(arguments.caption, 130), fontsize=6.5, color="dimgray")
    figure.tight_layout(rect=(0.0, 0.04, 1.0, 1.0))
    figure.savefig(arguments.png, pil_kwargs={"optimize": True})


if __name__ == "__main__":
    main()

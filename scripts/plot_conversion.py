"""Plot of one conversion from the convert bench"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from waveform import BenchError, crossings, first_after, read_wrdata  # noqa: E402
from convert import COLUMNS  # noqa: E402

LSB = 1.6 / 1024


def main(argv):
    if len(argv) != 4:
        print("usage: plot_conversion.py CONVERT_TXT VDD OUTPUT_PNG", file=sys.stderr)
        return 2
    path, vdd, output = argv[1], float(argv[2]), argv[3]
    try:
        time, signals = read_wrdata(path, COLUMNS)
        falls = crossings(time, signals["clk"], vdd / 2, rising=False)
        start = first_after(falls, 0.0)
        end = first_after(crossings(time, signals["eoc"], vdd / 2, rising=True), start)
    except BenchError as error:
        print(f"plot_conversion: {error}", file=sys.stderr)
        return 1

    # Select the first conversion
    print(f"plot_conversion: conversion from {1e9 * start:.1f} to {1e9 * end:.1f} ns", flush=True)
    window = (time >= start - 2e-9) & (time <= end + 5e-9)
    t = 1e9 * (time[window] - start)
    residue = signals["topp"][window] - signals["topn"][window]

    # Draw the residue on a linear and a log scale
    figure, (linear, logarithmic) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    linear.plot(t, 1e3 * residue, linewidth=1)
    linear.set_ylabel("VTOPP - VTOPN (mV)")
    logarithmic.semilogy(t, abs(residue) / LSB, linewidth=1)
    logarithmic.axhline(0.5, color="grey", linewidth=0.8, linestyle="--")
    logarithmic.set_ylabel("|residue| (LSB)")
    logarithmic.set_xlabel("time after CLK falls (ns)")
    linear.set_title("One conversion at tt, extracted core and arrays, other blocks schematic")
    figure.tight_layout()
    figure.savefig(output, dpi=100, metadata={"Software": "scripts/plot_conversion.py, generated from a convert bench record"})
    print(f"plot_conversion: wrote {output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Supply bench analysis"""

import os
import sys

import numpy as np

from waveform import BenchError, crossings, first_after, read_wrdata, run_post

BLOCKS = ["control", "sampler", "comparator", "ready", "timer", "loopgate", "cells", "drivers", "bias"]
COLUMNS = ["clk", "eoc", "vdd"] + BLOCKS
PERIOD = 200e-9
RATE = 5e6
# the sum of the blocks must account for the whole supply
SUM_TOLERANCE = 1e-3
# ngspice's note when it gives up the operating point and starts from a ramp, which can leave latches metastable
FAILED_OPERATING_POINT = "Transient op started"


def check_log(path):
    """Fail a run whose operating point fell back to a transient one."""
    log = os.path.join(os.path.dirname(os.path.abspath(path)), "run.log")
    if os.path.exists(log):
        with open(log, errors="replace") as handle:
            if FAILED_OPERATING_POINT in handle.read():
                raise BenchError("the operating point failed and ngspice started from a transient one")


def integrate(time, current, start, stop):
    """Charge that flows between start and stop, trapezoids on the simulator's own time points."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


def analyse(path, vdd):
    check_log(path)
    time, signals = read_wrdata(path, COLUMNS)
    half = vdd / 2
    start = first_after(crossings(time, signals["clk"], half, rising=False), 0.0)
    stop = start + PERIOD
    if time[-1] < stop:
        raise BenchError(f"the record ends at {time[-1] * 1e9:.1f} ns, before the period ends at {stop * 1e9:.1f} ns")
    eoc = first_after(crossings(time, signals["eoc"], half, rising=True), start)
    if eoc > stop:
        raise BenchError("no EOC within the period")
    print(f"period from {start * 1e9:.2f} to {stop * 1e9:.2f} ns, EOC {1e9 * (eoc - start):.2f} ns after CLK falls",
          flush=True)
    # ngspice gives a source's current from its positive node through it. Each block's 0 V source has
    # VDD on its positive node, so its current is the block's, and the supply's own is the negative.
    figures = {f"charge_{block}_pc": 1e12 * integrate(time, signals[block], start, stop) for block in BLOCKS}
    total = sum(figures.values())
    whole = -1e12 * integrate(time, signals["vdd"], start, stop)
    if abs(whole - total) > SUM_TOLERANCE * abs(whole):
        raise BenchError(f"the blocks draw {total:.4f} pC and the supply {whole:.4f} pC")
    figures["charge_total_pc"] = total
    figures["power_uw"] = 1e6 * total * 1e-12 * vdd * RATE
    figures["eoc_ns"] = 1e9 * (eoc - start)
    return figures


def main(argv):
    return run_post("supply", "supply.txt", analyse, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))

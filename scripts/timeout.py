"""Forced time-out bench analysis"""

import os
import sys

import numpy as np

from waveform import BenchError, crossings, first_after, read_wrdata, sample, run_post

BITS = list(range(9, -1, -1))
WEIGHTS = list(range(8, -1, -1))
COLUMNS = (["clk", "eoc", "vcm"] + [f"d{bit}" for bit in BITS] + [f"to{bit}" for bit in BITS]
           + [f"botp{k}" for k in WEIGHTS] + [f"botn{k}" for k in WEIGHTS])
TAPS = ["00", "01", "10", "11"]
LOOP_COLUMNS = ["clkc", "tout"]
CYCLES = 10
READ_BEFORE_EDGE = 0.5e-9
# a bottom plate driven to a reference moves 0.45 V, coupling moves it a few millivolts
PLATE_LIMIT = 0.05


def check_conversion(time, signals, half, start, end, read):
    """Errors of one forced conversion and its EOC delay, with the outputs read at time read."""
    errors = []
    for bit in BITS:
        if sample(time, signals[f"d{bit}"], read) > half:
            errors.append(f"D{bit} is set")
        if sample(time, signals[f"to{bit}"], read) < half:
            errors.append(f"TO{bit} is not set")
    window = (time >= start) & (time <= read)
    for name in COLUMNS:
        if name.startswith("bot"):
            deviation = np.max(np.abs(signals[name][window] - signals["vcm"][window]))
            if deviation > PLATE_LIMIT:
                errors.append(f"{name} left VCM by {1e3 * deviation:.0f} mV")
    eoc = crossings(time, signals["eoc"], half, rising=True)
    eoc = eoc[(eoc > start) & (eoc <= end)]
    if len(eoc) == 0:
        errors.append("no EOC")
        return errors, None
    return errors, float(eoc[0]) - start


def loop_cycles(time, signals, half, start, end):
    """Mean CLKC-high time and mean rest of the forced cycles of one conversion.

    The high time runs from CLKC rising to TOUT rising, and the rest from TOUT rising to the
    next CLKC rising. The last cycle has no rest within the conversion.
    """
    rises = crossings(time, signals["clkc"], half, rising=True)
    rises = rises[(rises > start) & (rises < end)]
    touts = crossings(time, signals["tout"], half, rising=True)
    if len(rises) != CYCLES:
        return None, None, f"{len(rises)} CLKC cycles instead of {CYCLES}"
    highs = []
    for rise in rises:
        later = touts[touts > rise]
        if len(later) == 0:
            return None, None, "a cycle without TOUT"
        highs.append(float(later[0]) - rise)
    rests = np.diff(rises) - np.array(highs[:-1])
    return float(np.mean(highs)), float(np.mean(rests)), None


def analyse(folder, vdd):
    """Each tap's forced conversion, one record a tap in the bench's folder."""
    half = vdd / 2
    figures = {}
    total = 0
    for tap in TAPS:
        time, signals = read_wrdata(os.path.join(folder, f"timeout_tm{tap}.txt"), COLUMNS)
        falls = crossings(time, signals["clk"], half, rising=False)
        rises = crossings(time, signals["clk"], half, rising=True)
        if len(falls) < 1:
            raise BenchError(f"no conversion in the record of TM{tap}")
        start = float(falls[0])
        # A run stopped at EOC ends just past its crossing, and its outputs are read at that last point.
        if np.any(rises > start):
            end = first_after(rises, start)
            read = end - READ_BEFORE_EDGE
        else:
            end = read = float(time[-1])
        errors, delay = check_conversion(time, signals, half, start, end, read)
        for error in errors:
            print(f"tap TM{tap}: {error}", flush=True)
        total += len(errors)
        if delay is not None:
            print(f"tap TM{tap}: EOC {1e9 * delay:.3f} ns after CLK falls", flush=True)
            figures[f"eoc_ns_tm{tap}"] = 1e9 * delay
        # CLKC-high time and rest of each cycle, on the raw points
        loop_time, loop_signals = read_wrdata(os.path.join(folder, f"loop_tm{tap}.txt"), LOOP_COLUMNS)
        high, rest, error = loop_cycles(loop_time, loop_signals, half, start, end)
        if error is not None:
            print(f"tap TM{tap}: {error}", flush=True)
            total += 1
            continue
        print(f"tap TM{tap}: CLKC high {1e9 * high:.4f} ns, rest of the cycle {1e9 * rest:.4f} ns", flush=True)
        figures[f"high_ns_tm{tap}"] = 1e9 * high
        figures[f"rest_ns_tm{tap}"] = 1e9 * rest
    figures["timeout_errors"] = total
    return figures


def main(argv):
    return run_post("timeout", ".", analyse, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Conversion-time budget from the budget bench"""

import sys

import numpy as np

from waveform import BenchError, crossings, first_after, read_wrdata, sample, run_post

BITS = [9, 8, 7, 6, 5, 4, 3, 2, 1]
COLUMNS = ["clk", "eoc", "clkc", "tout"] + [f"rdy{bit}" for bit in BITS] + ["topp", "topn"]
PERIOD_NS = 200.0
# the longest CLK high time that the port table allows
SAMPLING_NS = 70.0
CYCLES = 10
HALF_LSB = 1.6 / 1024 / 2
UNITS = 576
REFERENCE_SPAN = 0.9
# a step is read only up to this long before the next ready pulse
WINDOW_GUARD = 0.5e-9
# and must have settled this long before the end of its window
SETTLED_GUARD = 1e-9
STEP_TOLERANCE = 0.25
# the specification's least margin before the next sample
MARGIN_LIMIT_NS = 20.0
# the deck's .tran step
GRID = 50e-12


def on_grid(time, signals):
    """Raw simulator points put on the deck's uniform grid, as ngspice's linearize does."""
    steps = np.diff(time)
    if np.allclose(steps, steps[0], rtol=1e-6, atol=0):
        return time, signals
    grid = GRID * np.arange(int(np.floor(time[-1] / GRID * (1 + 1e-9))) + 1)
    # keep the last point, where a stopped run ends just past EOC's crossing
    if time[-1] - grid[-1] > 1e-3 * GRID:
        grid = np.append(grid, time[-1])
    return grid, {name: np.interp(grid, time, values) for name, values in signals.items()}


def loop_times(time, signals, half):
    """Forced conversion, time-out and settle window of the loop rig, in seconds."""
    clk_fall = first_after(crossings(time, signals["clk"], half, rising=False), 0.0)
    ends = crossings(time, signals["eoc"], half, rising=True)
    if np.any(ends > clk_fall):
        eoc = first_after(ends, clk_fall)
    else:
        # A conversion that outlasts the run is at least the run long. That bound is
        # reported only where it already leaves less than the least margin.
        eoc = time[-1]
        if 1e9 * (eoc - clk_fall) < PERIOD_NS - SAMPLING_NS - MARGIN_LIMIT_NS:
            raise BenchError(f"EOC did not rise in the {1e9 * (eoc - clk_fall):.2f} ns after CLK fell")
        print(f"budget: EOC did not rise before the run ended, so the forced conversion "
              f"is at least {1e9 * (eoc - clk_fall):.2f} ns", flush=True)
    clkc_rises = crossings(time, signals["clkc"], half, rising=True)
    first_compare = first_after(clkc_rises, clk_fall)
    timeout = first_after(crossings(time, signals["tout"], half, rising=True), first_compare)
    next_compare = first_after(clkc_rises, timeout)
    return {
        "start": first_compare - clk_fall,
        "forced_conversion": eoc - clk_fall,
        "timeout": timeout - first_compare,
        "settle": next_compare - timeout,
    }


def dac_steps(time, signals, half):
    """Settling time and size of each weight's differential step, from its ready pulse."""
    difference = signals["topp"] - signals["topn"]
    starts = [first_after(crossings(time, signals[f"rdy{bit}"], half, rising=True), 0.0) for bit in BITS]
    steps = {}
    previous = None
    for k, bit in enumerate(BITS):
        start = starts[k]
        end = (starts[k + 1] if k + 1 < len(BITS) else time[-1]) - WINDOW_GUARD
        if end <= start:
            raise BenchError(f"bit {bit} has no settling window")
        before = sample(time, difference, start)
        final = sample(time, difference, end)
        window = (time >= start) & (time <= end)
        outside = np.nonzero(np.abs(difference[window] - final) > HALF_LSB)[0]
        times = time[window]
        settled = times[min(outside[-1] + 1, len(times) - 1)] if len(outside) else start
        if settled > end - SETTLED_GUARD:
            raise BenchError(f"bit {bit} was still moving {1e9 * (end - settled):.2f} ns before its window ended")
        if previous is not None and abs(before - previous) > HALF_LSB:
            raise BenchError(f"the top plates moved {1e3 * (before - previous):.2f} mV before bit {bit} switched")
        steps[bit] = {"time": settled - start, "size": final - before}
        previous = final
    return steps


def check_sizes(steps):
    """Each step must be near its ideal size and sign, so that a weight that never switched cannot pass."""
    for bit, step in steps.items():
        # the rig decides P on bits 9, 7, 5, 3 and 1, which lowers TOPP against TOPN
        sign = -1 if (9 - bit) % 2 == 0 else 1
        ideal = sign * REFERENCE_SPAN * 2 ** (bit - 1) / UNITS
        if abs(step["size"] - ideal) > STEP_TOLERANCE * abs(ideal):
            raise BenchError(f"bit {bit} stepped {1e3 * step['size']:+.3f} mV, expected about {1e3 * ideal:.3f} mV")


def budget(loop, slowest_step):
    """Conversion time and margin before the next sample, in nanoseconds."""
    forced = loop["forced_conversion"] + CYCLES * max(0.0, slowest_step - loop["settle"])
    counted = loop["start"] + CYCLES * (loop["timeout"] + slowest_step)
    conversion = 1e9 * max(forced, counted)
    return conversion, PERIOD_NS - SAMPLING_NS - conversion


def analyse(path, vdd):
    half = vdd / 2
    time, signals = on_grid(*read_wrdata(path, COLUMNS))
    print(f"budget: {len(time)} points up to {1e9 * time[-1]:.2f} ns, reading the loop rig", flush=True)
    loop = loop_times(time, signals, half)
    print("budget: reading the DAC rig", flush=True)
    steps = dac_steps(time, signals, half)
    for bit, step in steps.items():
        print(f"bit {bit}: weight {2 ** (bit - 1)}, step {1e3 * step['size']:+.3f} mV, "
              f"settled in {1e9 * step['time']:.3f} ns", flush=True)
    check_sizes(steps)
    slowest = max(step["time"] for step in steps.values())
    conversion, margin = budget(loop, slowest)
    return {
        "timeout_ns": 1e9 * loop["timeout"],
        "settle_ns": 1e9 * loop["settle"],
        "forced_conversion_ns": 1e9 * loop["forced_conversion"],
        "dac_step_ns": 1e9 * slowest,
        "settle_margin_ns": 1e9 * (loop["settle"] - slowest),
        "conversion_ns": conversion,
        "margin_ns": margin,
    }


def main(argv):
    return run_post("budget", "budget.txt", analyse, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))

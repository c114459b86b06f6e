"""DAC linearity from the measured weights"""

import os
import re
import sys

import numpy as np

from waveform import BenchError, run_post

BITS = 10
WEIGHTS = BITS - 1
ARRAYS = ("p", "n")
# top-plate capacitance in units of the drawn array, with its wiring, sampler and comparator
UNITS = 556
# a weight this far from its ideal ratio means a plate that never moved
SIZE_TOLERANCE = 0.25
LINE = re.compile(r"^array (\S+) bit (\S+): weight ratio (\S+)\s*$")


def read_weights(path, arrays=ARRAYS):
    """Weight ratios of the named arrays from a bench's log, one per array and bit."""
    if not os.path.exists(path):
        raise BenchError(f"no log {path}")
    ratios = {}
    with open(path) as log:
        for line in log:
            match = LINE.match(line)
            if not match:
                continue
            array, bit, value = match.groups()
            if array not in arrays or not bit.isdigit() or int(bit) >= WEIGHTS:
                raise BenchError(f"unexpected weight line: {line.strip()}")
            try:
                ratio = float(value)
            except ValueError as error:
                raise BenchError(f"unreadable weight in: {line.strip()}") from error
            key = (array, int(bit))
            if key in ratios:
                raise BenchError(f"weight of array {array} bit {bit} printed twice")
            ratios[key] = ratio
    missing = [f"{array}{bit}" for array in arrays for bit in range(WEIGHTS) if (array, bit) not in ratios]
    if missing:
        raise BenchError(f"no weight for {', '.join(missing)}")
    for (array, bit), ratio in sorted(ratios.items()):
        ideal = 2 ** bit / UNITS
        if not np.isfinite(ratio) or abs(ratio - ideal) > SIZE_TOLERANCE * ideal:
            raise BenchError(f"array {array} bit {bit} has ratio {ratio:g}, expected about {ideal:g}")
    return {array: np.array([ratios[(array, bit)] for bit in range(WEIGHTS)]) for array in arrays}


def transitions(weights):
    """Input of each code transition 1 to 1023, in units of the differential weights.

    Comparison k sees the input less the weights already switched, and code c first differs
    from c - 1 in its lowest set bit, so that comparison alone places the transition.
    """
    codes = range(1, 2 ** BITS)
    levels = np.zeros(len(codes))
    for index, code in enumerate(codes):
        lowest = (code & -code).bit_length() - 1
        for bit in range(lowest + 1, BITS):
            sign = 1.0 if (code >> bit) & 1 else -1.0
            levels[index] += sign * weights[bit - 1]
    return levels


def linearity(weights):
    """DNL of codes 1 to 1022 and INL of transitions 1 to 1023, endpoint fit, in LSB."""
    levels = transitions(weights)
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb <= 0:
        raise BenchError("the transitions do not rise with the code")
    dnl = np.diff(levels) / lsb - 1
    inl = (levels - levels[0]) / lsb - np.arange(len(levels))
    return dnl, inl


def analyse(path):
    print("linearity: reading the weights", flush=True)
    ratios = read_weights(path)
    for array in ARRAYS:
        units = ratios[array] / ratios[array][0]
        print(f"array {array}: weights in units of its own LSB capacitor "
              + " ".join(f"{value:.4f}" for value in units[::-1]), flush=True)
    # each comparison moves both arrays, so the differential weight is their mean
    weights = (ratios["p"] + ratios["n"]) / 2
    dnl, inl = linearity(weights)
    worst = int(np.argmin(dnl)) + 1
    print(f"linearity: most negative DNL {dnl.min():+.4f} LSB at code {worst}", flush=True)
    print(f"linearity: DNL of code 511 {dnl[510]:+.4f} LSB", flush=True)
    return {
        "dnl_min_lsb": float(dnl.min()),
        "dnl_max_lsb": float(dnl.max()),
        "inl_lsb": float(np.max(np.abs(inl))),
    }


def main(argv):
    return run_post("linearity", "run.log", analyse, argv, supply=False)


if __name__ == "__main__":
    sys.exit(main(sys.argv))

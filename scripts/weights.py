"""Weight errors of one capacitor array"""

import os
import re
import sys

import numpy as np

from waveform import BenchError, run_post

WEIGHTS = 9
LINE = re.compile(r"^bit (\S+): weight ratio (\S+)\s*$")


def read_ratios(path):
    """Top-plate ratio of each weight from the bench's log, bit 0 first."""
    if not os.path.exists(path):
        raise BenchError(f"no log {path}")
    ratios = {}
    with open(path) as log:
        for line in log:
            match = LINE.match(line)
            if not match:
                continue
            bit, value = match.groups()
            if not bit.isdigit() or int(bit) >= WEIGHTS:
                raise BenchError(f"unexpected weight line: {line.strip()}")
            try:
                ratio = float(value)
            except ValueError as error:
                raise BenchError(f"unreadable weight in: {line.strip()}") from error
            if int(bit) in ratios:
                raise BenchError(f"weight of bit {bit} printed twice")
            if not np.isfinite(ratio) or ratio <= 0:
                raise BenchError(f"bit {bit} has ratio {ratio:g}, a plate that never moved")
            ratios[int(bit)] = ratio
    missing = [str(bit) for bit in range(WEIGHTS) if bit not in ratios]
    if missing:
        raise BenchError(f"no weight for bit {', '.join(missing)}")
    return np.array([ratios[bit] for bit in range(WEIGHTS)])


def weight_errors(ratios):
    """Error of each weight against 2^k LSB, the LSB being the nine weights' sum over 511."""
    lsb = ratios.sum() / (2 ** WEIGHTS - 1)
    return ratios / lsb - 2.0 ** np.arange(WEIGHTS)


def analyse(path):
    print("weights: reading the ratios", flush=True)
    errors = weight_errors(read_ratios(path))
    for bit, error in enumerate(errors):
        print(f"weights: bit {bit} error {error:+.4f} LSB", flush=True)
    return {"weight_error_lsb": float(np.max(np.abs(errors)))}


def main(argv):
    return run_post("weights", "run.log", analyse, argv, supply=False)


if __name__ == "__main__":
    sys.exit(main(sys.argv))

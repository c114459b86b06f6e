"""Weight errors of one capacitor array"""

import sys

import numpy as np

from linearity import WEIGHTS, read_weights
from waveform import run_post

# the bench's log names its one array "a"
ARRAY = "a"


def read_ratios(path):
    """Top-plate ratio of each weight from the bench's log, bit 0 first."""
    return read_weights(path, arrays=(ARRAY,))[ARRAY]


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

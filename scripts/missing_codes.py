"""Missing-code yield from the linearity bench's mismatch samples"""

import glob
import math
import os
import sys

import numpy as np

import linearity
from waveform import BenchError

# code 511 sits on the 256-unit transition, where the DNL spreads most
MAJOR_CODE = 511


def sample_dnl(folder):
    """DNL of codes 1 to 1022 in each sample run of the linearity bench under folder."""
    logs = sorted(glob.glob(os.path.join(folder, "spec", "linearity", "*", "run.log")))
    if not logs:
        raise BenchError(f"no linearity runs under {folder}")
    rows = []
    for path in logs:
        print(f"missing codes: reading {path}", flush=True)
        ratios = linearity.read_weights(path)
        dnl, _ = linearity.linearity((ratios["p"] + ratios["n"]) / 2)
        rows.append(dnl)
    return np.array(rows)


def missing_code_fraction(dnl):
    """Expected fraction of dies with a missing code, one Gaussian a code, union bound.

    Each code's DNL is taken as normal with the mean and sample sigma of the runs, and the
    chances of its falling below -1 LSB are added, which bounds the chance of any code missing.
    """
    if dnl.ndim != 2 or dnl.shape[0] < 2:
        raise BenchError("a yield needs at least two samples")
    mean = dnl.mean(axis=0)
    sigma = dnl.std(axis=0, ddof=1)
    if np.any(~np.isfinite(sigma)) or np.any(sigma <= 0):
        raise BenchError("a code's DNL does not spread over the samples")
    tails = [0.5 * math.erfc((1 + m) / (s * math.sqrt(2))) for m, s in zip(mean, sigma)]
    return min(1.0, float(sum(tails)))


def summary(folder):
    dnl = sample_dnl(folder)
    fraction = missing_code_fraction(dnl)
    major = dnl[:, MAJOR_CODE - 1]
    return {
        "samples": dnl.shape[0],
        "dnl_min_lsb": float(dnl.min()),
        "missing_samples": int(np.sum(dnl.min(axis=1) <= -1)),
        "dnl_sigma_511_lsb": float(major.std(ddof=1)),
        "missing_code_fraction": fraction,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: missing_codes.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        figures = summary(argv[1])
    except BenchError as error:
        print(f"missing codes: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

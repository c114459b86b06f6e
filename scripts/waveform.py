"""Waveform records written by ngspice"""

import os
import sys

import numpy as np


class BenchError(Exception):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file of (time, value) column pairs."""
    if not os.path.exists(path):
        raise BenchError(f"no data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"unreadable data in {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise BenchError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, "
                         f"expected {2 * len(names)} columns")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"time in {path} does not increase")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def crossings(time, values, level, rising):
    """Times where values cross level in the given direction, interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_after(times, start):
    later = times[times > start]
    if len(later) == 0:
        raise BenchError(f"no edge after {start * 1e9:.2f} ns")
    return float(later[0])


def sample(time, values, at):
    return float(np.interp(at, time, values))


def supply_voltage():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError("SIGNOFF_VDD is not set to a number") from error


def run_post(name, record, analyse, argv, supply=True):
    """Entry of a post script: analyse the bench's record and print its figures."""
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), record)
    try:
        figures = analyse(path, supply_voltage()) if supply else analyse(path)
    except BenchError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0

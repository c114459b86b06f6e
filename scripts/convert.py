"""Convert bench analysis"""

import sys

import numpy as np

from waveform import BenchError, crossings, read_wrdata, sample, run_post

COLUMNS = (["clk", "srcp", "srcn", "eoc", "topp", "topn"]
           + [f"d{bit}" for bit in range(9, -1, -1)]
           + [f"to{bit}" for bit in range(9, -1, -1)])
BITS = 10
# the deck converts eight inputs, and a record with fewer is a failed run
CONVERSIONS = 8
IDEAL_FULL_SCALE = 1.6
READ_BEFORE_EDGE = 0.5e-9
DROOP_START = 1e-9


def conversions(time, signals, vdd):
    """One record for each sampling phase followed by a whole conversion period."""
    half = vdd / 2
    falls = crossings(time, signals["clk"], half, rising=False)
    rises = crossings(time, signals["clk"], half, rising=True)
    records = []
    for start in falls:
        later = rises[rises > start]
        if len(later) == 0:
            break
        end = later[0]
        read = end - READ_BEFORE_EDGE
        bits = [sample(time, signals[f"d{bit}"], read) > half for bit in range(9, -1, -1)]
        flags = [sample(time, signals[f"to{bit}"], read) > half for bit in range(9, -1, -1)]
        code = sum(1 << (9 - k) for k, bit in enumerate(bits) if bit)
        eoc_rises = crossings(time, signals["eoc"], half, rising=True)
        eoc_rises = eoc_rises[(eoc_rises > start) & (eoc_rises < end)]
        record = {
            "sampled_at": start,
            "input": sample(time, signals["srcp"], start) - sample(time, signals["srcn"], start),
            "code": code,
            "timeouts": [9 - k for k, flag in enumerate(flags) if flag],
            "eoc": float(eoc_rises[0]) if len(eoc_rises) else None,
        }
        if record["eoc"] is not None:
            first = record["eoc"] + DROOP_START
            residue = lambda at: sample(time, signals["topp"], at) - sample(time, signals["topn"], at)
            record["droop"] = residue(read) - residue(first)
        records.append(record)
    return records


def fit(records):
    """Gain and offset fit of code against input; the largest residue in LSB."""
    inputs = np.array([record["input"] for record in records])
    codes = np.array([record["code"] for record in records], dtype=float)
    if len(records) < 3 or np.ptp(inputs) == 0:
        raise BenchError("too few distinct inputs to fit gain and offset")
    gain, offset = np.polyfit(inputs, codes, 1)
    residue = codes - (gain * inputs + offset)
    return gain, offset, residue


def ideal_code(volts):
    """Code of an ideal converter with the nominal 1.6 V full scale."""
    lsb = IDEAL_FULL_SCALE / (1 << BITS)
    return int(np.clip(np.floor(volts / lsb + (1 << (BITS - 1))), 0, (1 << BITS) - 1))


def analyse(path, vdd):
    time, signals = read_wrdata(path, COLUMNS)
    records = conversions(time, signals, vdd)
    if not records:
        raise BenchError("no whole conversion in the record")
    for number, record in enumerate(records, 1):
        eoc = "no EOC" if record["eoc"] is None else f"EOC {1e9 * (record['eoc'] - record['sampled_at']):.1f} ns"
        print(f"conversion {number}: input {record['input']:+.6f} V, code {record['code']}, "
              f"time-outs {record['timeouts'] or 'none'}, {eoc}", flush=True)
    gain, offset, residue = fit(records)
    raw = [abs(record["code"] - ideal_code(record["input"])) for record in records]
    figures = {"code_error_lsb": float(np.max(np.abs(residue))),
               "raw_code_error_lsb": float(max(raw)),
               "full_scale_v": (1 << BITS) / gain}
    if any(record["eoc"] is None for record in records):
        print("a conversion did not reach EOC, so its code is not valid", flush=True)
        figures["code_error_lsb"] = figures["raw_code_error_lsb"] = float(1 << BITS)
    if len(records) != CONVERSIONS:
        print(f"{len(records)} conversions in the record, expected {CONVERSIONS}", flush=True)
        figures["code_error_lsb"] = figures["raw_code_error_lsb"] = float(1 << BITS)
    ends = [record for record in records if record["eoc"] is not None]
    if ends:
        largest = max(abs(record["input"]) for record in ends)
        extremes = [record for record in ends if abs(record["input"]) > 0.9 * largest]
        figures["hold_droop_mv"] = 1e3 * max(abs(record["droop"]) for record in extremes)
    figures["timeouts"] = sum(len(record["timeouts"]) for record in records)
    return figures


def main(argv):
    return run_post("convert", "convert.txt", analyse, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))

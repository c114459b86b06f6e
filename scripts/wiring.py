#!/usr/bin/env python3
"""Timer bench with scaled ramp wiring."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# The extracted netlist has the same wiring at every corner, since the corners move only the
# kit's models. This reruns the timer deck of each run with Magic's capacitors on the ramp nodes
# scaled, and leaves the MIM capacitors and the devices to the corner.
CONFIG = "signoff/sar.toml"
BENCH = "timer"
CELL = "sar_timer"
RAMPS = ("rampt", "ramps", "rampq")
FIGURES = ("timeout_ns", "settle_ns", "cycle_ns", "reset_ns")
JOBS = 2


class WiringError(Exception):
    pass


def scale_wiring(text, factor, cell=CELL, nets=RAMPS):
    """Scale the capacitors of one subcircuit that touch the given nets.

    Returns the new netlist and each net's capacitance as extracted, in fF.
    """
    lines = []
    inside = False
    wiring = dict.fromkeys(nets, 0.0)
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            inside = words[1:2] == [cell]
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] in "Cc":
            touched = [net for net in nets if net in (word.lower() for word in words[1:3])]
            if touched:
                if len(words) != 4:
                    raise WiringError(f"capacitor line not understood: {line}")
                try:
                    value = float(words[3])
                except ValueError:
                    raise WiringError(f"{words[0]} value is not a number: {words[3]}")
                if not math.isfinite(value) or value < 0:
                    raise WiringError(f"{words[0]} value is out of range: {words[3]}")
                for net in touched:
                    wiring[net] += value * 1e15
                line = f"{words[0]} {words[1]} {words[2]} {value * factor:.6g}"
        lines.append(line)
    missing = [net for net in nets if wiring[net] == 0]
    if missing:
        raise WiringError(f"no capacitor on {', '.join(missing)} in {cell}")
    return "\n".join(lines) + "\n", wiring


def read_figures(log, names=FIGURES):
    """The last 'name = number' line of each figure in an ngspice log, which must be finite."""
    if re.search(r"Timestep too small|simulation\(s\) aborted|^\s*Error|no such vector", log, re.M | re.I):
        raise WiringError("ngspice reported an error")
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.M)
        if not found:
            raise WiringError(f"no {name} in the log")
        try:
            figures[name] = float(found[-1])
        except ValueError:
            raise WiringError(f"{name} is not a number: {found[-1]}")
        if not math.isfinite(figures[name]):
            raise WiringError(f"{name} is not finite: {found[-1]}")
    return figures


def rerun(folder, factor, env):
    """Run one run's deck again on its netlist with the ramp wiring scaled."""
    scaled, wiring = scale_wiring((folder / "cells.spice").read_text(), factor)
    (folder / "cells_wiring.spice").write_text(scaled)
    deck = (folder / "run.sp").read_text()
    if deck.count(".include cells.spice\n") != 1:
        raise WiringError(f"{folder.name}: the deck does not include cells.spice once")
    (folder / "run_wiring.sp").write_text(deck.replace(".include cells.spice\n", ".include cells_wiring.spice\n"))
    result = subprocess.run(["ngspice", "-b", "run_wiring.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run_wiring.log").write_text(log)
    if result.returncode != 0:
        raise WiringError(f"{folder.name}: ngspice failed (exit {result.returncode})")
    print(f"wiring: {folder.name} done", flush=True)
    return wiring, read_figures(log)


def spread(values):
    """A figure's range over the runs, as the signoff tables print it."""
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def main(argv):
    if len(argv) != 4:
        print("usage: wiring.py CORNER FACTOR OUT", file=sys.stderr)
        return 2
    corner, out = argv[1], Path(argv[3]).resolve()
    try:
        factor = float(argv[2])
    except ValueError:
        print(f"wiring: factor {argv[2]} is not a number", file=sys.stderr)
        return 2

    # the bench as extracted, which also writes each run's deck and netlist
    print(f"wiring: {BENCH} bench at {corner} as extracted", flush=True)
    status = subprocess.run(["signoff", "sim", CONFIG, BENCH, "--corner", corner, "-j", str(JOBS),
                             "--out", str(out)]).returncode
    runs = out / "spec" / BENCH
    folders = sorted([runs / corner] + list(runs.glob(f"{corner}_sample_*")),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]) if "_sample_" in path.name else 0)
    if not (runs / corner).is_dir():
        print(f"wiring: signoff sim exited {status} and left no run in {runs}", file=sys.stderr)
        return 1

    # the same decks with the ramp wiring scaled, one thread each
    print(f"wiring: {len(folders)} runs again with the ramp wiring scaled by {factor:g}", flush=True)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(out / "spice"), OMP_NUM_THREADS="1")
    try:
        extracted = [read_figures((folder / "run.log").read_text()) for folder in folders]
        with ThreadPoolExecutor(JOBS) as pool:
            results = list(pool.map(lambda folder: rerun(folder, factor, env), folders))
    except (WiringError, OSError) as error:
        print(f"wiring: failed, {error}", file=sys.stderr)
        return 1

    # figures, nominal run first, then the range over the mismatch samples
    wiring = results[0][0]
    print(f"wiring: {corner}, ramp wiring as extracted " +
          ", ".join(f"{net.upper()} {value:.2f} fF" for net, value in wiring.items()) + f", scaled by {factor:g}")
    print(f"{'figure':<12} {'extracted':>10} {'scaled':>10}   samples extracted   samples scaled")
    for name in FIGURES:
        before = [figures[name] for figures in extracted]
        after = [figures[name] for _, figures in results]
        print(f"{name:<12} {before[0]:>10.4g} {after[0]:>10.4g}   {spread(before[1:]) if before[1:] else 'none':<19} "
              f"{spread(after[1:]) if after[1:] else 'none'}")
    print(f"wiring: {len(folders) - 1} mismatch samples, logs in {runs}/*/run_wiring.log")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

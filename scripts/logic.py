#!/usr/bin/env python3
"""Test logic bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "sar_test.sv"
BENCHES = ROOT / "tests" / "logic"
SEED = 20261223

# Each simulation, its top file, the figure that it prints and the prefix of its progress lines
RUNS = [
    ("bench", "sar_test_bench.sv", "failures", "bench:"),
    ("reset", "sar_test_reset.sv", "unknown_outputs", "reset:"),
]
LATCH_CELLS = "t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_* t:$sr t:$_SR_*"


class LogicError(Exception):
    pass


def read_count(text, name):
    """The one 'name = N' line of a simulation's output, as a count of zero or more."""
    lines = re.findall(rf"^\s*{name}\s*=(.*)$", text, re.M)
    if not lines:
        raise LogicError(f"no {name} in the output")
    if len(lines) > 1:
        raise LogicError(f"{name} is printed {len(lines)} times")
    value = lines[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise LogicError(f"{name} is not a count: '{value}'")
    return int(value)


def check_finished(text, returncode, top):
    """A simulation must end at its own $finish with exit code 0."""
    if returncode != 0:
        raise LogicError(f"{top} exited with {returncode}")
    if not re.search(r"\$finish called", text):
        raise LogicError(f"{top} did not reach its $finish")
    for line in text.splitlines():
        if re.match(r"\s*(ERROR|FATAL|Error)\b", line) or "$fatal" in line:
            raise LogicError(f"{top}: {line.strip()}")


def tool(command, log, cwd, prefix=None):
    """Run one tool, keep its output in a log, show its progress lines as they come, and return the output."""
    lines = []
    with subprocess.Popen(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            lines.append(line)
            if prefix and line.startswith(prefix):
                print(f"logic: {line.rstrip()}", flush=True)
    output = "".join(lines)
    Path(log).write_text(output)
    return process.returncode, output


def check_latches(work):
    """Yosys elaborates the design and must find no latch."""
    print(f"logic: elaborating {DESIGN.name} in Yosys", flush=True)
    script = f"read_slang {DESIGN}; hierarchy -check -top sar_test; proc; check -assert; select -assert-none {LATCH_CELLS}"
    code, output = tool(["yosys", "-q", "-p", script], work / "yosys.log", work)
    if code != 0:
        raise LogicError(f"Yosys failed or found a latch, see {work / 'yosys.log'}:\n{output[-2000:]}")
    print("logic: no latch and no problem in the elaborated design", flush=True)


def simulate(work, name, top, figure, prefix):
    """Compile one bench with Icarus, run it and read its figure."""
    print(f"logic: compiling {top}", flush=True)
    program = work / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(BENCHES), "-o", str(program),
               str(BENCHES / top), str(DESIGN)]
    code, output = tool(command, work / f"{name}_compile.log", work)
    if code != 0:
        raise LogicError(f"iverilog failed on {top}:\n{output[-2000:]}")
    print(f"logic: running {top} with seed {SEED}", flush=True)
    code, output = tool(["vvp", "-n", str(program), f"+seed={SEED}"], work / f"{name}.log", work, prefix)
    check_finished(output, code, top)
    return read_count(output, figure)


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        print("logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        check_latches(work)
        for name, top, figure, prefix in RUNS:
            figures[figure] = simulate(work, name, top, figure, prefix)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

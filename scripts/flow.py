#!/usr/bin/env python3
"""Test logic through the OpenROAD flow"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "sar_test.sdc"
DESIGN = "sar_test"
PLATFORM = "sky130hd"
THREADS = 2
CORNERS = ["slow", "fast"]
# Tools that the flow calls by name
TOOLS = ["make", "yosys", "openroad", "klayout"]
# A slack beyond this is the timer's answer for a path that it did not find
LARGEST_SLACK_NS = 1e4

# One corner of the routed design, its own Liberty alone, with the committed SDC and its derate
STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
puts "sta: corner {corner}"
puts "sta: check_setup begin"
check_setup -verbose
puts "sta: check_setup end"
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


def run_flow(work):
    """The kit's stock flow from RTL to a routed block, its results and logs in work."""
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME is not set or has no Makefile")
    missing = [name for name in TOOLS if not shutil.which(name)]
    if missing:
        raise FlowError(f"the flow needs {', '.join(missing)}, which is not on PATH")
    # The flow reads its defaults through PYTHON_EXE in a make $(shell), so a Python without PyYAML leaves them unset unnoticed.
    python = os.environ.get("PYTHON_EXE") or "python3"
    if subprocess.run([python, "-c", "import yaml"], capture_output=True).returncode != 0:
        raise FlowError(f"{python}, the flow's Python, cannot import yaml")
    command = ["make", "-f", str(Path(home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}"]
    print(f"flow: {' '.join(command)}", flush=True)
    log = work / "flow.log"
    with open(log, "w") as output, subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE,
                                                      stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            output.write(line)
            stage = re.match(r"Running (\S+), stage (\S+)", line)
            if stage:
                print(f"flow: stage {stage.group(2)}", flush=True)
    if process.returncode != 0:
        raise FlowError(f"the flow failed with exit code {process.returncode}, see {log}")


def count_route_violations(report, log):
    """Violations left after detailed routing, from the router's DRC report and its log, which must agree."""
    listed = len(re.findall(r"^violation type:", report, re.M))
    if listed == 0 and report.strip():
        raise FlowError("the routing DRC report lists no violation but is not empty")
    if "Complete detail routing" not in log:
        raise FlowError("the routing log does not say that detailed routing completed")
    counts = re.findall(r"Number of violations = (\d+)\.?\s*$", log, re.M)
    if not counts:
        raise FlowError("the routing log gives no count of violations")
    if int(counts[-1]) != listed:
        raise FlowError(f"the routing log ends with {counts[-1]} violations and its report lists {listed}")
    return listed


def read_slacks(text, corner):
    """Worst setup and hold slack in ns from the timer's output at one corner, whose constraints must be whole."""
    check = re.search(r"^sta: check_setup begin\n(.*?)^sta: check_setup end$", text, re.M | re.S)
    if not check:
        raise FlowError(f"the timer's output at the {corner} corner has no constraint check")
    if check.group(1).strip():
        raise FlowError(f"the constraint check at the {corner} corner found:\n{check.group(1).strip()}")
    slacks = []
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"the timer printed {len(found)} worst {kind} slacks at the {corner} corner")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"the worst {kind} slack at the {corner} corner is not a number: {found[0]}")
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise FlowError(f"the worst {kind} slack at the {corner} corner is {found[0]}, so no path was timed")
        slacks.append(value)
    return tuple(slacks)


def worst(slacks):
    """Worst setup and hold slack over the corners, from a mapping of corner to (setup, hold)."""
    if not slacks:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def corner_libraries(config, pdk):
    """Each corner's Liberty file as the flow's configuration names it in SLOW_LIB_FILES and FAST_LIB_FILES."""
    libraries = {}
    for corner in CORNERS:
        found = re.findall(rf"^\s*(?:export\s+)?{corner.upper()}_LIB_FILES\s*:?=\s*(\S+)\s*$", config, re.M)
        if len(found) != 1:
            raise FlowError(f"the flow's configuration names {len(found)} single Liberty files for the {corner} corner")
        libraries[corner] = Path(found[0].replace("$(PDK_ROOT)", pdk))
    return libraries


def time_corner(work, results, corner, liberty):
    """OpenSTA in OpenROAD on the routed database at one corner."""
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef, liberty):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, odb=odb, sdc=SDC, spef=spef, corner=corner))
    print(f"flow: timing the routed block at the {corner} corner with {liberty.name}", flush=True)
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                            cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (work / f"sta_{corner}.log").write_text(result.stdout)
    if result.returncode != 0:
        raise FlowError(f"OpenROAD failed at the {corner} corner, see {work / f'sta_{corner}.log'}")
    setup, hold = read_slacks(result.stdout, corner)
    print(f"flow: {corner} corner, setup slack {setup:.3f} ns, hold slack {hold:.3f} ns", flush=True)
    return setup, hold


def main():
    work = os.environ.get("SIGNOFF_DIR")
    pdk = os.environ.get("PDK_ROOT")
    if not work or not pdk:
        print("flow: SIGNOFF_DIR and PDK_ROOT must be set", file=sys.stderr)
        return 1
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    try:
        run_flow(work)
        for path in (reports / "5_route_drc.rpt", logs / "5_2_route.log"):
            if not path.is_file():
                raise FlowError(f"{path} is missing")
        violations = count_route_violations((reports / "5_route_drc.rpt").read_text(),
                                            (logs / "5_2_route.log").read_text())
        print(f"flow: {violations} violations left after detailed routing", flush=True)
        libraries = corner_libraries(CONFIG.read_text(), pdk)
        slacks = {corner: time_corner(work, results, corner, liberty) for corner, liberty in libraries.items()}
        setup, hold = worst(slacks)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
